import os

import pytest

from pll import decks


def test_kit_header_follows_each_corner():
    typical = decks.kit_header("tt")
    assert "cornerMOSlv.lib mos_tt" in typical and "cornerRES.lib res_typ" in typical
    assert ".temp 27" in typical and ".param vdd=1.2" in typical
    slow = decks.kit_header("ss_lv_hot")
    assert "mos_ss" in slow and "hbt_wcs" in slow and ".temp 125" in slow and ".param vdd=1.14" in slow
    fast = decks.kit_header("ff_hv_cold")
    assert "mos_ff" in fast and "cap_bcs" in fast and ".temp -40" in fast and ".param vdd=1.26" in fast


def test_kit_header_rejects_an_unknown_corner():
    with pytest.raises(ValueError):
        decks.kit_header("nokit")


def test_setup_takes_signoff_files_when_given(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    setup = decks.Setup(tmp_path / "run", "ss_lv_hot")
    assert setup.vdd == pytest.approx(1.14)
    assert str(tmp_path / "header.spice") in setup.header
    assert not (tmp_path / "run" / "cells.spice").exists()


def test_side_by_side_keeps_each_result_under_its_name():
    found = decks.side_by_side({"first": lambda: 1, "second": lambda: "two"})
    assert found == {"first": 1, "second": "two"}


def test_side_by_side_passes_a_failure_on():
    def broken():
        raise RuntimeError("ngspice failed")

    with pytest.raises(RuntimeError):
        decks.side_by_side({"good": lambda: 1, "bad": broken})


def fake_ngspice(folder, monkeypatch, failing=""):
    """An ngspice stand-in on PATH that echoes each command from stdin, until quit."""
    tools = folder / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f"""#!/bin/sh
while read -r line; do
  echo "ngspice -> $line"
  case "$line" in {failing or "never-matched"}) echo "Error: $line";; quit) exit 0;; esac
done
exit 3
""")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")


def test_session_sends_commands_in_order_and_quits(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    setup = decks.Setup(tmp_path / "run", "tt")
    session = setup.start("paused", "* body")
    session.send("delete all", "resume")
    text = session.finish("wrdata paused.dat v(ref)")
    lines = [line for line in text.splitlines() if line.startswith("ngspice ->")]
    assert lines == ["ngspice -> delete all", "ngspice -> resume", "ngspice -> wrdata paused.dat v(ref)",
                     "ngspice -> quit"]
    assert (tmp_path / "run" / "paused.sp").read_text().startswith("paused\n")


def test_session_fails_on_an_error_or_an_early_end(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, failing="resume")
    setup = decks.Setup(tmp_path / "run", "tt")
    session = setup.start("broken", "* body")
    with pytest.raises(RuntimeError):
        session.finish("resume")
    session.stop()

    ended = setup.start("ended", "* body")
    ended.process.stdin.close()
    ended.process.wait()
    with pytest.raises(RuntimeError):
        ended.send("resume")
    ended.stop()
