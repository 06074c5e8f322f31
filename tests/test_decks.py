import re

import numpy as np
import pytest

from pll import decks, wave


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


ROWS_BODY = """r1 a 0 1k
v1 a 0 1
.control
op
let n = 0
while n < 300
echo "row $&n 0.000123456789"
let n = n + 1
end
shell echo "Note: written to stderr" >&2
.endc"""


def test_run_keeps_printed_rows_whole_around_stderr_notes(tmp_path):
    setup = decks.Setup(tmp_path / "run", "tt")
    setup.header = setup.netlist = ""
    text = setup.run("rows", ROWS_BODY)
    rows = [int(index) for index in re.findall(r"(?m)^row (\d+) 0\.000123456789$", text)]
    assert rows == list(range(300))
    assert re.search(r"(?m)^Note: written to stderr$", text)


RC_BODY = """v1 a 0 pulse(0 1 1n 50p 50p 1n 1)
r1 a b 1k
c1 b 0 1p
.tran 1p 10n
.control
set wr_singlescale
set wr_vecnames
stop when time > 3e-9
run
.endc"""


def rc_setup(folder):
    setup = decks.Setup(folder, "tt")
    setup.header = setup.netlist = ""
    return setup


def settled(path, at):
    data = wave.read_wrdata(path)
    return float(np.interp(at, data["time"], data["v(b)"])), float(data["time"][-1])


def test_look_ahead_goes_on_from_the_stop_and_leaves_the_run_alone(tmp_path):
    setup = rc_setup(tmp_path / "run")
    session = setup.start("rc", RC_BODY)
    try:
        session.ahead("rc_ahead", "delete all", "stop when time > 6e-9", "resume", "wrdata rc_ahead.dat v(b)")
        text = session.finish("alter v1 pulse = [ 0 1 3.5e-9 50p 50p 1n 1 ]", "delete all", "resume",
                              "wrdata rc.dat v(b)")
    finally:
        session.stop()
    assert "condition met" in text

    # The copy keeps the first pulse alone and ends at its own stop.
    ahead, ahead_end = settled(tmp_path / "run" / "rc_ahead.dat", 5.9e-9)
    assert 6e-9 < ahead_end < 6.1e-9
    assert ahead == pytest.approx((1 - np.exp(-1)) * np.exp(-(5.9e-9 - 2.075e-9) / 1e-9), rel=0.05)

    # The run itself takes the altered pulse from its stop on.
    before, _ = settled(tmp_path / "run" / "rc.dat", 2.9e-9)
    later, end = settled(tmp_path / "run" / "rc.dat", 4.5e-9)
    assert end == pytest.approx(10e-9)
    assert before == pytest.approx(settled(tmp_path / "run" / "rc_ahead.dat", 2.9e-9)[0], abs=1e-6)
    assert later > 0.5


def test_session_fails_on_a_failed_command_or_an_early_end(tmp_path):
    setup = rc_setup(tmp_path / "run")
    session = setup.start("broken", RC_BODY)
    with pytest.raises(RuntimeError):
        session.finish("source no_such_deck.sp", "resume")
    session.stop()

    failing = setup.start("failing", RC_BODY)
    with pytest.raises(RuntimeError):
        failing.ahead("failing_ahead", "source no_such_deck.sp")
    failing.stop()

    ended = setup.start("ended", RC_BODY)
    ended.process.stdin.close()
    ended.process.wait()
    with pytest.raises(RuntimeError):
        ended.send("resume")
    ended.stop()


def test_session_fails_on_a_deck_that_does_not_run(tmp_path):
    setup = rc_setup(tmp_path / "run")
    session = setup.start("garbled", "v1 a 0 pulse(0 1\n.tran 1p\n")
    with pytest.raises(RuntimeError):
        session.finish("resume")
    session.stop()
