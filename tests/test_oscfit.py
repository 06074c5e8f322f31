import numpy as np
import pytest

from pll import oscfit

TRUE = {"c0": 1.25, "d": [0.0105, 0.021, 0.042, 0.084], "a": 0.045, "vm": 0.52, "vw": 0.22,
        "fast": 1.0, "tau": 1e-9}


def synthetic(params, curve_band=8):
    bank = [float(oscfit.model_frequency(params, band, oscfit.VPRESET)) for band in range(16)]
    volts = np.array(oscfit.CURVE_VOLTS)
    curve = oscfit.model_frequency(params, curve_band, volts)
    return bank, volts, curve


def test_band_bits_are_binary_and_bounded():
    assert oscfit.band_bits(0) == [0, 0, 0, 0]
    assert oscfit.band_bits(8) == [0, 0, 0, 1]
    assert oscfit.band_bits(5) == [1, 0, 1, 0]
    with pytest.raises(ValueError):
        oscfit.band_bits(16)
    with pytest.raises(ValueError):
        oscfit.band_bits(-1)


def test_higher_band_and_higher_control_are_faster():
    assert oscfit.model_frequency(TRUE, 15, 0.575) > oscfit.model_frequency(TRUE, 0, 0.575)
    assert oscfit.model_frequency(TRUE, 8, 0.7) > oscfit.model_frequency(TRUE, 8, 0.45)


def test_fit_recovers_parameters():
    bank, volts, curve = synthetic(TRUE)
    found = oscfit.fit_static(bank, 8, volts, curve)
    assert found["c0"] == pytest.approx(TRUE["c0"], rel=1e-4)
    assert found["d"] == pytest.approx(TRUE["d"], rel=1e-3)
    assert found["a"] == pytest.approx(TRUE["a"], rel=1e-3)
    assert found["vm"] == pytest.approx(TRUE["vm"], abs=1e-3)
    assert found["vw"] == pytest.approx(TRUE["vw"], rel=1e-3)


def test_kvco_of_fitted_curve():
    bank, volts, curve = synthetic(TRUE)
    found = oscfit.fit_static(bank, 8, volts, curve)
    slope = (curve[4] - curve[2]) / (volts[4] - volts[2])
    assert oscfit.kvco(found, 8, 0.575) == pytest.approx(slope, rel=0.05)
    assert oscfit.kvco(found, 8, 0.575) > 0


def test_fit_rejects_garbled_input():
    bank, volts, curve = synthetic(TRUE)
    with pytest.raises(ValueError):
        oscfit.fit_static(bank[:15], 8, volts, curve)
    with pytest.raises(ValueError):
        oscfit.fit_static(bank, 8, volts[:-1], curve)
    broken = list(bank)
    broken[3] = float("nan")
    with pytest.raises(ValueError):
        oscfit.fit_static(broken, 8, volts, curve)
    with pytest.raises(ValueError):
        oscfit.fit_static(bank, 8, volts, curve[::-1])


def test_gate_fit_recovers_share_and_time_constant():
    times = np.arange(1.4e-9, 40e-9, 2e-9)
    gate = oscfit.STEP_TO - (oscfit.STEP_TO - oscfit.STEP_FROM) * np.exp(-times / 40e-9)
    truth = dict(TRUE, fast=0.92)
    freqs = oscfit.model_frequency(truth, 8, oscfit.STEP_TO, gate)
    found = oscfit.fit_gate(TRUE, 8, oscfit.STEP_FROM, oscfit.STEP_TO, times, freqs)
    assert found["fast"] == pytest.approx(0.92, abs=0.01)
    assert found["tau"] == pytest.approx(40e-9, rel=0.1)


def test_gate_fit_rejects_short_record():
    with pytest.raises(ValueError):
        oscfit.fit_gate(TRUE, 8, 0.5, 0.6, [1e-9, 2e-9], [1e10, 1e10])


def test_lock_point_picks_band_nearest_vpreset():
    target = float(oscfit.model_frequency(TRUE, 6, 0.60))
    band, vctrl = oscfit.lock_point(TRUE, target)
    assert band == 6
    assert vctrl == pytest.approx(0.60, abs=2e-3)
    with pytest.raises(ValueError):
        oscfit.lock_point(TRUE, 30e9)


def test_window_frequency():
    rises = np.arange(100) * 0.1e-9
    assert oscfit.window_frequency(rises, 1e-9, 3e-9) == pytest.approx(10e9)
    with pytest.raises(RuntimeError):
        oscfit.window_frequency(rises, 20e-9, 21e-9)


def test_model_card_lists_every_parameter():
    card = oscfit.model_card(TRUE, "oscillator", vdd=1.14)
    for name in ("c0=", "d0=", "d3=", " a=", "vm=", "vw=", "fast=", "tau=", "vdd=1.14"):
        assert name in card
    assert card.startswith(".model oscillator larkpll_osc ")
