import json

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


# BANK SAMPLE

def sample_of(params):
    return {band: float(oscfit.model_frequency(params, band, oscfit.VPRESET))
            for group in oscfit.BANK_SAMPLE for band in group}


def test_bank_sample_is_half_the_bank_with_balanced_bits():
    bands = [band for group in oscfit.BANK_SAMPLE for band in group]
    assert sorted(bands) == [0, 3, 5, 6, 9, 10, 12, 15]
    bits = np.array([oscfit.band_bits(band) for band in bands])
    assert np.all(bits.sum(axis=0) == 4)
    assert 0 in bands and 15 in bands


def test_fit_from_the_sample_recovers_parameters():
    _, volts, curve = synthetic(TRUE)
    found = oscfit.fit_static(sample_of(TRUE), 8, volts, curve)
    assert found["c0"] == pytest.approx(TRUE["c0"], rel=1e-4)
    assert found["d"] == pytest.approx(TRUE["d"], rel=1e-3)
    assert found["a"] == pytest.approx(TRUE["a"], rel=1e-3)
    assert found["vw"] == pytest.approx(TRUE["vw"], rel=1e-3)


def test_bank_estimate_fills_the_unmeasured_bands():
    estimate = oscfit.bank_estimate(sample_of(TRUE))
    truth = [float(oscfit.model_frequency(TRUE, band, oscfit.VPRESET)) for band in range(16)]
    assert estimate == pytest.approx(truth, rel=1e-9)
    assert estimate[8] < estimate[7] * 1.2 and estimate[15] > estimate[0]


def test_bank_points_accept_a_list_in_band_order():
    bank, _, _ = synthetic(TRUE)
    bands, bits, freqs = oscfit.bank_points(bank)
    assert bands == list(range(16))
    assert list(bits[5]) == [1, 0, 1, 0]
    assert freqs[15] == bank[15]


def test_bank_points_reject_a_bank_that_hides_a_bit():
    sample = sample_of(TRUE)
    with pytest.raises(ValueError):
        oscfit.bank_points({band: sample[band] for band in (0, 3, 5, 6)})
    with pytest.raises(ValueError):
        oscfit.bank_points({0: 9e9, 1: 9.1e9, 2: 9.2e9, 3: 9.3e9, 5: 9.5e9, 7: 9.6e9})
    with pytest.raises(ValueError):
        oscfit.bank_points({**sample, 16: 11e9})
    broken = dict(sample)
    broken[6] = float("nan")
    with pytest.raises(ValueError):
        oscfit.bank_points(broken)
    with pytest.raises(ValueError):
        oscfit.bank_points([1e10] * 15)


def test_bank_error_takes_the_worst_band_in_either_order():
    truth = sample_of(TRUE)
    for first, second in ((0, 15), (15, 0)):
        bank = dict(truth)
        bank[first] *= 1.001
        bank[second] *= 0.997
        assert oscfit.bank_error(TRUE, bank) == pytest.approx(0.003 / 0.997, rel=1e-6)


# FIT CHANGE

def test_fit_change_is_zero_for_the_same_fit():
    change = oscfit.fit_change(TRUE, dict(TRUE))
    assert change == {"frequency": 0.0, "kvco": 0.0, "tau": 0.0, "fast": 0.0}


def test_fit_change_finds_the_worst_band():
    # A heavier top bit moves bands 8 to 15 only, and band 15 most.
    heavy = dict(TRUE, d=TRUE["d"][:3] + [TRUE["d"][3] * 1.01], tau=1.1e-9, fast=0.95)
    change = oscfit.fit_change(TRUE, heavy)
    expected = max(abs(float(oscfit.model_frequency(heavy, 15, v) / oscfit.model_frequency(TRUE, 15, v)) - 1)
                   for v in oscfit.CHECK_VOLTS)
    assert change["frequency"] == pytest.approx(expected, rel=1e-9)
    assert change["frequency"] > 1e-4
    assert change["tau"] == pytest.approx(0.1)
    assert change["fast"] == pytest.approx(-0.05)
    back = oscfit.fit_change(heavy, TRUE)
    assert back["tau"] == pytest.approx(1 / 1.1 - 1)
    assert back["frequency"] == pytest.approx(expected, rel=0.01)


def test_fit_change_sees_a_steeper_varactor():
    steep = dict(TRUE, a=TRUE["a"] * 1.05)
    assert oscfit.fit_change(TRUE, steep)["kvco"] > 0.04


def test_read_params_fails_on_missing_or_garbled_files(tmp_path):
    good = tmp_path / "good.json"
    good.write_text(json.dumps({"params": TRUE}))
    assert oscfit.read_params(good)["vw"] == TRUE["vw"]
    partial = tmp_path / "partial.json"
    partial.write_text(json.dumps({k: v for k, v in TRUE.items() if k != "tau"}))
    with pytest.raises(ValueError):
        oscfit.read_params(partial)
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"params\": ")
    with pytest.raises(ValueError):
        oscfit.read_params(garbled)
    with pytest.raises(FileNotFoundError):
        oscfit.read_params(tmp_path / "absent.json")


def test_compare_prints_each_change(tmp_path, capsys):
    before, after = tmp_path / "before.json", tmp_path / "after.json"
    before.write_text(json.dumps({"params": TRUE}))
    after.write_text(json.dumps(dict(TRUE, tau=1.02e-9)))
    assert oscfit.main(["compare", str(before), str(after)]) == 0
    printed = capsys.readouterr().out
    assert "tau_change_pct = 2\n" in printed
    assert "frequency_change_pct = 0\n" in printed
    with pytest.raises(SystemExit):
        oscfit.main(["compare", str(before)])
