import re

import numpy as np
import pytest

from pll import loopbench, wave


def test_step_error_is_largest_difference_over_step():
    transistors = np.array([100e-12, 60e-12, 20e-12, -5e-12])
    model = np.array([100e-12, 70e-12, 18e-12, -5e-12, 1e-12])
    assert loopbench.step_error_pct(model, transistors, 100e-12) == pytest.approx(10.0)
    assert loopbench.step_error_pct(transistors, model, 100e-12) == pytest.approx(10.0)
    assert loopbench.step_error_pct(model, transistors, -100e-12) == pytest.approx(10.0)


def test_step_error_rejects_garbled_input():
    with pytest.raises(ValueError):
        loopbench.step_error_pct([1e-12], [1e-12, 2e-12], 100e-12)
    with pytest.raises(ValueError):
        loopbench.step_error_pct([1e-12, float("nan")], [1e-12, 2e-12], 100e-12)


def test_settling_top_keeps_transistor_blocks_and_replaces_the_oscillator():
    text = loopbench.settling_top(".model oscillator larkpll_osc c0=1")
    assert text.startswith(".model oscillator larkpll_osc")
    instances = [line.split() for line in text.splitlines() if line[:1].lower() == "x"]
    cells = [words[-1] for words in instances]
    for kept in ("pfd", "cp", "loop_filter", "bias", "follower"):
        assert kept in cells
    for dropped in ("vco", "coil", "iqdiv", "half", "c2c", "obuf", "buf1", "tspc4", "calpump", "screfi", "wincmp"):
        assert dropped not in cells
    assert cells.count("follower") == 1
    assert "nosc vctrl B3 B2 B1 B0 DIV_RESET div OUT_IP oscillator" in text
    assert ".subckt larkpll_settle" in text


def timed_record(div_edges, ref_fall=None, tank_hz=10e9, stop=20e-9):
    t = np.arange(0, stop, 1e-12)
    period = 1 / loopbench.F_REF
    vdd = 1.2
    ref = np.full_like(t, vdd)
    if ref_fall is not None:
        ref[(t >= ref_fall) & (t < ref_fall + period / 2)] = 0.0
    div = np.full_like(t, vdd)
    for edge in div_edges:
        div[(t >= edge) & (t < edge + period / 2)] = 0.0
    swing = 0.3 * np.sin(2 * np.pi * tank_hz * t)
    return {"time": t, "v(ref)": ref, "v(xdut.div)": div, "v(xdut.p)": vdd + swing, "v(xdut.n)": vdd - swing}


def test_place_step_lines_up_the_first_pair_and_steps_the_second():
    period = 1 / loopbench.F_REF
    driver = 40e-12
    div_edges = np.array([7.1e-9, 7.1e-9 + 0.95 * period])
    data = timed_record(div_edges, loopbench.T_REF_PROBE + driver)
    placed, quiet, start = loopbench.place_step(data, 1.2, 100e-12, 0.97 * period)
    assert quiet == pytest.approx(div_edges[0], abs=3e-12)
    assert start == pytest.approx(div_edges[0] + 0.97 * period - 100e-12, abs=3e-12)
    first = float(placed["ref_first"]) + driver
    assert first == pytest.approx(div_edges[0], abs=3e-12)
    assert first + period - float(placed["ref_step"]) == pytest.approx(start, abs=3e-12)
    assert float(placed["ref_step"]) == pytest.approx(100e-12 + 0.03 * period, abs=3e-12)
    assert placed["pump_on"] == 1 and placed["t_pump"] == "1p"

    slow, _, _ = loopbench.place_step(data, 1.2, 100e-12, 1.03 * period)
    assert float(slow["ref_step"]) == pytest.approx(100e-12 - 0.03 * period, abs=3e-12)
    later, _, _ = loopbench.place_step(timed_record(div_edges + 50e-12, loopbench.T_REF_PROBE + driver), 1.2,
                                       100e-12, 0.97 * period)
    assert float(later["ref_first"]) == pytest.approx(float(placed["ref_first"]) + 50e-12, abs=3e-12)


def test_place_step_fails_without_room():
    period = 1 / loopbench.F_REF
    div_edges = np.array([7.1e-9, 7.1e-9 + period])
    with pytest.raises(RuntimeError):
        loopbench.place_step(timed_record(div_edges), 1.2, 100e-12, period)
    with pytest.raises(RuntimeError):
        loopbench.place_step(timed_record([], loopbench.T_REF_PROBE), 1.2, 100e-12, period)
    with pytest.raises(RuntimeError):
        loopbench.place_step(timed_record(div_edges, loopbench.T_REF_PROBE), 1.2, 100e-12, 0.6 * period)
    late = timed_record(np.array([loopbench.T_REF_PROBE + 0.1e-9]), loopbench.T_REF_PROBE)
    with pytest.raises(RuntimeError):
        loopbench.place_step(late, 1.2, 100e-12, period)


def test_place_step_takes_a_given_first_fall():
    period = 1 / loopbench.F_REF
    div_edges = np.array([7.1e-9, 7.1e-9 + 0.95 * period])
    data = timed_record(div_edges, 7.1e-9 - 40e-12)
    placed, quiet, start = loopbench.place_step(data, 1.2, 100e-12, div_edges[1] - div_edges[0],
                                                driver=7.1e-9 - 40e-12)
    assert float(placed["ref_first"]) == pytest.approx(7.1e-9 - 40e-12)
    assert start == pytest.approx(div_edges[1] - 100e-12, abs=1e-12)
    assert float(placed["ref_step"]) == pytest.approx(100e-12 + 0.05 * period, abs=1e-15)


def test_quiet_error_is_div_minus_ref_at_the_first_pair():
    period = 1 / loopbench.F_REF
    div_edges = np.array([6.9e-9, 6.9e-9 + period])
    late = timed_record(div_edges, ref_fall=6.9e-9 + 12e-12)
    early = timed_record(div_edges, ref_fall=6.9e-9 - 12e-12)
    assert loopbench.quiet_error(late, 1.2, div_edges[0]) == pytest.approx(-12e-12, abs=2e-12)
    assert loopbench.quiet_error(early, 1.2, div_edges[0]) == pytest.approx(12e-12, abs=2e-12)
    with pytest.raises(RuntimeError):
        loopbench.quiet_error(late, 1.2, div_edges[0] + 0.4 * period)


def test_model_spur_of_sinusoidal_ripple():
    params = {"c0": 1.10, "d": [0.0105, 0.021, 0.042, 0.084], "a": 0.045, "vm": 0.52, "vw": 0.22,
              "fast": 1.0, "tau": 1e-9}
    from pll import oscfit
    band, centre = oscfit.lock_point(params, loopbench.RATIO * loopbench.F_REF)
    period = 1 / loopbench.F_REF
    t = np.linspace(0, 20 * period, 40001)
    ripple = 1e-3
    vctrl = centre + ripple * np.sin(2 * np.pi * loopbench.F_REF * t)
    deviation = oscfit.kvco(params, band, centre) / 2 * ripple
    expected = 20 * np.log10(deviation / loopbench.F_REF / 2)
    found = loopbench.model_spur({"time": t, "v(xdut.vctrl)": vctrl}, params, band)
    assert found == pytest.approx(expected, abs=0.3)
    quieter = loopbench.model_spur({"time": t, "v(xdut.vctrl)": centre + 0.5 * (vctrl - centre)}, params, band)
    assert quieter == pytest.approx(found - 6.02, abs=0.3)


def deck_pulses(values):
    """REF's two pulse sources in benches/loop.sp, evaluated with the given parameters."""
    text = (loopbench.ROOT / "benches" / "loop.sp").read_text()
    found = {}
    for name in ("vrefa", "vrefb"):
        line = next(line for line in text.splitlines() if line.startswith(name + " "))
        fields = re.findall(r"\{[^}]*\}|\S+", line.split("pulse(", 1)[1].rsplit(")", 1)[0])
        numbers = []
        for field in fields:
            expression = re.sub(r"(\d)p\b", r"\1e-12", field.strip("{}"))
            numbers.append(float(eval(expression, {}, dict(values))))
        found[name] = numbers
    return found


def alter_vectors(commands):
    found = {}
    for command in commands:
        match = re.match(r"alter @(\w+)\[pulse\] = \[ (.*) \]$", command)
        assert match, command
        found[match.group(1)] = [float(field.replace("p", "e-12")) for field in match.group(2).split()]
    return found


def test_alters_give_the_deck_sources():
    values = {"vdd": 1.14, "tref": 1 / loopbench.F_REF, "ref_first": 6.8207e-09, "ref_step": 1.276743e-10}
    expected = deck_pulses(values)
    found = alter_vectors([loopbench.quiet_alter(1.14, 6.8207e-09),
                           loopbench.step_alter(1.14, 6.8207e-09, 1.276743e-10)])
    assert found.keys() == expected.keys()
    for name in expected:
        assert found[name] == pytest.approx(expected[name], rel=1e-9, abs=1e-18)
    later = found["vrefb"][2]
    assert later == pytest.approx(6.8207e-09 + 1 / loopbench.F_REF - 1.276743e-10, abs=1e-18)
    assert later < 6.8207e-09 + 1 / loopbench.F_REF

    quiet = alter_vectors([loopbench.quiet_alter(1.2, 7.1e-09)])
    assert quiet["vrefa"][:3] == pytest.approx([1.2, 0.0, 7.1e-09])


def test_paused_deck_leaves_recording_to_the_session():
    paused = loopbench.loop_body({"pump_on": 1}, 50e-9, 6e-9, "v(ref)", pause=6.3e-9)
    control = paused.split(".control", 1)[1]
    assert "stop when time > 6.300000e-09\nrun" in control
    assert "wrdata" not in control and "rusage" not in control
    whole = loopbench.loop_body({"pump_on": 1}, 50e-9, 6e-9, "v(ref)")
    assert "wrdata loop.dat v(ref)" in whole and "stop when" not in whole


def test_step_change_is_relative_to_the_reference_step():
    assert loopbench.step_change(200.0, 210.0) == pytest.approx(0.05)
    assert loopbench.step_change(-0.8, -0.9) == pytest.approx(0.125)
    assert loopbench.step_change(-52.0, -50.0) == pytest.approx(2 / 52)
    with pytest.raises(ValueError):
        loopbench.step_change(0.0, 1.0)


def test_stop_times_come_from_the_log_in_order():
    log = ("6 : condition met: stop  when time > 1.92e-07\ndoAnalyses: pause requested\n"
           "7 : condition met: stop  when time > 2.56003e-07\n")
    assert loopbench.stop_times(log) == pytest.approx([1.92e-7, 2.56003e-7])
    with pytest.raises(RuntimeError):
        loopbench.stop_times("Total analysis time (seconds) = 1.0\n")


def test_stop_moves_give_each_distance_once():
    plain = timed_record([7e-9, 10.2e-9, 13.4e-9])
    plain["v(xdut.vctrl)"] = 0.6 + 1e6 * plain["time"] * 1e-3
    plain["v(xdut.xlf.nz)"] = np.full_like(plain["time"], 0.59)
    stopped = timed_record([7e-9, 10.2e-9 + 3e-12, 13.4e-9])
    stopped["v(xdut.vctrl)"] = plain["v(xdut.vctrl)"] + 0.2e-3
    stopped["v(xdut.xlf.nz)"] = plain["v(xdut.xlf.nz)"] - 0.05e-3
    moved = loopbench.stop_moves(stopped, plain, 1.2, 9e-9)
    assert moved["vctrl_mv"] == pytest.approx(0.2, abs=1e-6)
    assert moved["zero_mv"] == pytest.approx(0.05, abs=1e-6)
    assert moved["div_ps"] == pytest.approx(3.0, abs=0.01)
    assert loopbench.stop_moves(plain, stopped, 1.2, 9e-9)["div_ps"] == pytest.approx(3.0, abs=0.01)
    with pytest.raises(RuntimeError):
        loopbench.stop_moves(stopped, plain, 1.2, 15e-9)


def test_lock_transient_files_read_back(tmp_path):
    data = timed_record([7e-9, 10.2e-9], ref_fall=7e-9, stop=12e-9)
    data = {"time": data["time"], "v(ref)": data["v(ref)"], "v(xdut.div)": data["v(xdut.div)"]}
    loopbench.write_lock_transient(tmp_path, data, 10.1e-9)
    back = wave.read_wrdata(tmp_path / "loop.dat")
    assert list(back) == list(data)
    assert back["v(xdut.div)"] == pytest.approx(data["v(xdut.div)"])
    assert float((tmp_path / "step_time.txt").read_text()) == pytest.approx(10.1e-9)


def test_fitted_tuning_table_has_every_band(tmp_path):
    params = {"c0": 1}
    rising = lambda params, band, v: 9.4e9 + 0.1e9 * band + 1.2e9 * (v - 0.575)
    original = loopbench.oscfit.model_frequency
    loopbench.oscfit.model_frequency = rising
    try:
        loopbench.write_tuning(tmp_path / "tuning_fit.csv", params)
    finally:
        loopbench.oscfit.model_frequency = original
    lines = (tmp_path / "tuning_fit.csv").read_text().splitlines()
    assert lines[0].startswith("#") and lines[1] == "band,vctrl,f_ghz"
    rows = [line.split(",") for line in lines[2:]]
    assert sorted({int(row[0]) for row in rows}) == list(range(16))
    assert [float(row[2]) for row in rows if row[0] == "8" and row[1] == "0.600"] == [pytest.approx(10.23)]


# OPERATING POINT RETRY

class Folder:
    def __init__(self, path):
        self.folder = path


def failing_then(text):
    """A run that fails once, leaving `text` in a look-ahead's log, and then returns what it was given."""
    calls = []

    def run(extra, folder):
        calls.append(extra)
        if len(calls) == 1:
            (folder / "deck_ahead_1.log").write_text(text)
            raise RuntimeError("ngspice failed")
        return extra

    return calls, run


def test_shunted_retry_runs_again_with_the_shunt_after_a_failed_operating_point(tmp_path):
    calls, run = failing_then(f"Warning: source stepping failed\nError: {loopbench.OP_FAILED}.\n")
    assert loopbench.shunted_retry(Folder(tmp_path), "deck", lambda extra: run(extra, tmp_path)) == loopbench.SHUNT
    assert calls == ["", loopbench.SHUNT]
    assert (tmp_path / "deck_ahead_1.noshunt.log").exists()


def test_shunted_retry_passes_other_failures_on(tmp_path):
    calls, run = failing_then("Error: Timestep too small at 12 ns\n")
    with pytest.raises(RuntimeError):
        loopbench.shunted_retry(Folder(tmp_path), "deck", lambda extra: run(extra, tmp_path))
    assert calls == [""]


def test_shunted_retry_leaves_a_good_run_alone(tmp_path):
    assert loopbench.shunted_retry(Folder(tmp_path), "deck", lambda extra: "done") == "done"
