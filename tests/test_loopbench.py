import numpy as np
import pytest

from pll import loopbench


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


def test_place_step_puts_ref_ahead_of_the_second_div_fall():
    t = np.linspace(0, 20e-9, 20001)
    period = 1 / loopbench.F_REF
    vdd = 1.2
    ref_fall = 0.5e-9 + 40e-12
    ref = np.where(((t - ref_fall) % period) < period / 2, 0.0, vdd)
    ref[t < ref_fall] = vdd
    div_edges = 6.4e-9 + np.array([0, 1.03, 2.03, 3.03]) * period
    div = np.full_like(t, vdd)
    for edge in div_edges:
        div[(t >= edge) & (t < edge + period / 2)] = 0.0
    data = {"time": t, "v(ref)": ref, "v(xdut.div)": div}
    placed, start = loopbench.place_step(data, vdd, 100e-12)
    assert start == pytest.approx(div_edges[1] - 100e-12, abs=3e-12)
    assert float(placed["ref_delay"]) + 40e-12 + period == pytest.approx(start, abs=3e-12)
    assert float(placed["t_pump"]) == pytest.approx(start - period / 2, abs=3e-12)
    early = dict(data, **{"v(xdut.div)": np.where(t < 6.5e-9, div, vdd)})
    with pytest.raises(RuntimeError):
        loopbench.place_step(early, vdd, 100e-12)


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
