import math

import numpy as np
import pytest

from pll import loopdesign, noise

LOW, HIGH = noise.BAND
F_OUT = 5e9


def first_order_lock(crossover=2e6):
    """A loop that reduces to G = wc / s: C1 so large that Z is R alone, and almost no shunt capacitance."""
    icp, kvco, ratio = 0.5e-3, 1e9, 32
    return {"band": 8, "vctrl": 0.58, "f_osc": 2 * F_OUT, "kvco": kvco, "icp": icp,
            "r": 2 * math.pi * ratio * crossover / (icp * kvco), "c1": 1.0, "c2": 1e-25, "c_vctrl": 1e-25,
            "reset_pulse": 270e-12, "f_ref": 312.5e6, "ratio": ratio}


def design_lock():
    values = loopdesign.design(0.53e-3, 900e6, 32, 10e6)
    return {"band": 8, "vctrl": 0.575, "f_osc": 2 * F_OUT, "kvco": 900e6, "icp": 0.53e-3, "r": values["r_ohm"],
            "c1": values["c1_f"], "c2": 0.6 * values["c2_f"], "c_vctrl": 0.4 * values["c2_f"],
            "reset_pulse": 270e-12, "f_ref": 312.5e6, "ratio": 32}


def flat(name, kind, level, low=1e4, high=1e9, points=51):
    freqs = np.logspace(math.log10(low), math.log10(high), points)
    return {"name": name, "kind": kind, "freqs": freqs, "psd": np.full(points, level), "note": "flat test source"}


def arctan_band(corner):
    return math.atan(HIGH / corner) - math.atan(LOW / corner)


# KNOWN ANSWERS

def test_flat_output_phase_against_hand_arithmetic():
    # 1e-14 rad^2/Hz over 99.9 MHz is 9.99e-7 rad^2, 999.5 urad, 31.82 fs at 5 GHz.
    result = noise.combine(first_order_lock(), [flat("buffers", "output_phase", 1e-14)])
    assert result["jitter_s"] == pytest.approx(31.815e-15, rel=1e-4)
    assert result["jitter_s"] == pytest.approx(math.sqrt(1e-14 * (HIGH - LOW)) / (2 * math.pi * F_OUT), rel=1e-5)


def test_white_frequency_noise_is_high_passed_at_the_crossover():
    crossover, level = 2e6, 400.0
    result = noise.combine(first_order_lock(crossover), [flat("tail", "vco_frequency", level)])
    expected = level / crossover * arctan_band(crossover) / 4
    assert result["variance"]["tail"] == pytest.approx(expected, rel=1e-4)


def test_pump_current_is_low_passed_with_the_detector_gain():
    crossover, level, lock = 2e6, 1e-23, first_order_lock(2e6)
    result = noise.combine(lock, [flat("pump", "pump_current", level)])
    scale = (2 * math.pi * lock["ratio"] / lock["icp"]) ** 2
    expected = scale * level * crossover * arctan_band(crossover) / 4
    assert result["variance"]["pump"] == pytest.approx(expected, rel=1e-4)


def test_filter_voltage_reaches_the_oscillator_through_its_gain():
    crossover, level, lock = 2e6, 1e-16, first_order_lock(2e6)
    result = noise.combine(lock, [flat("resistor", "filter_voltage", level)])
    expected = lock["kvco"] ** 2 * level / crossover * arctan_band(crossover) / 4
    assert result["variance"]["resistor"] == pytest.approx(expected, rel=1e-4)


def test_output_is_the_oscillator_phase_divided_by_two():
    lock = first_order_lock(1e3)
    inside = noise.combine(lock, [flat("osc", "vco_phase", 1e-14)])
    after = noise.combine(lock, [flat("buffers", "output_phase", 1e-14)])
    assert inside["variance"]["osc"] == pytest.approx(after["variance"]["buffers"] / 4, rel=1e-4)
    assert noise.transfer(lock, "vco_phase", [1e9])[0] == pytest.approx(0.25, rel=1e-6)
    assert noise.transfer(lock, "output_phase", [1e9])[0] == 1.0


def test_detector_phase_is_low_passed_and_multiplied_by_the_ratio():
    crossover, level, lock = 2e6, 1e-16, first_order_lock(2e6)
    inside, outside = noise.transfer(lock, "detector_phase", [1e3, 1e9])
    assert inside == pytest.approx(lock["ratio"] ** 2 / 4, rel=1e-5)
    assert outside == pytest.approx(lock["ratio"] ** 2 * (crossover / 1e9) ** 2 / 4, rel=1e-5)
    assert noise.transfer(lock, "detector_phase", [2e9])[0] == pytest.approx(outside / 4, rel=1e-5)

    result = noise.combine(lock, [flat("edges", "detector_phase", level)])
    expected = lock["ratio"] ** 2 * level * crossover * arctan_band(crossover) / 4
    assert result["variance"]["edges"] == pytest.approx(expected, rel=1e-4)
    doubled = noise.combine(dict(lock, ratio=2 * lock["ratio"], r=2 * lock["r"]), [flat("edges", "detector_phase", level)])
    assert doubled["variance"]["edges"] == pytest.approx(4 * expected, rel=1e-4)


def test_detector_phase_counts_in_the_total():
    lock = first_order_lock(2e6)
    sources = [flat("buffers", "output_phase", 1e-14), flat("edges", "detector_phase", 1e-16)]
    result = noise.combine(lock, sources)
    assert set(result["shares"]) == {"buffers", "edges"}
    assert result["variance"]["edges"] > 0
    assert sum(result["shares"].values()) == pytest.approx(1, rel=1e-12)


def test_reference_stays_out_of_the_total():
    crossover, level, lock = 2e6, 1e-16, first_order_lock(2e6)
    sources = [flat("buffers", "output_phase", 1e-14)]
    without = noise.combine(lock, sources)
    found = noise.combine(lock, sources, reference=flat("reference", "reference_phase", level))
    assert found["jitter_s"] == without["jitter_s"]
    assert set(found["shares"]) == {"buffers"}
    variance = lock["ratio"] ** 2 * level * crossover * arctan_band(crossover) / 4
    assert found["reference_jitter_s"] == pytest.approx(math.sqrt(variance) / (2 * math.pi * F_OUT), rel=1e-4)


# LOOP FIGURES

def test_first_order_loop_figures():
    figures = noise.loop_figures(first_order_lock(2e6))
    assert figures["crossover_hz"] == pytest.approx(2e6, rel=1e-6)
    assert figures["phase_margin_deg"] == pytest.approx(90, abs=1e-3)
    assert figures["bandwidth_hz"] == pytest.approx(2e6, rel=1e-6)
    assert figures["peaking_db"] == pytest.approx(0, abs=1e-6)


def test_designed_loop_crosses_at_ten_megahertz_with_its_margin():
    # Zero at a quarter and pole at four times the crossover give atan(4) - atan(1/4).
    lock = design_lock()
    figures = noise.loop_figures(lock)
    assert figures["crossover_hz"] == pytest.approx(10e6, rel=1e-3)
    assert figures["phase_margin_deg"] == pytest.approx(math.degrees(math.atan(4) - math.atan(0.25)), abs=0.05)
    grid = np.logspace(5, 9, 200001)
    gain = noise.open_loop(lock, grid)
    closed = np.abs(gain / (1 + gain))
    assert figures["peaking_db"] == pytest.approx(20 * math.log10(closed.max()), abs=1e-3)
    assert figures["peaking_db"] > 0.5
    last = grid[np.nonzero(closed >= 1 / math.sqrt(2))[0][-1]]
    assert figures["bandwidth_hz"] == pytest.approx(last, rel=1e-3)
    assert figures["bandwidth_hz"] > figures["crossover_hz"]


# SHARES

def test_shares_add_to_one_and_follow_a_swap():
    lock = design_lock()
    first = [flat("pump", "output_phase", 3e-14), flat("tail", "output_phase", 1e-14)]
    swapped = [flat("pump", "output_phase", 1e-14), flat("tail", "output_phase", 3e-14)]
    one, two = noise.combine(lock, first), noise.combine(lock, swapped)
    assert sum(one["shares"].values()) == pytest.approx(1, abs=1e-12)
    assert one["shares"]["pump"] == pytest.approx(0.75, rel=1e-9)
    assert two["shares"]["pump"] == pytest.approx(0.25, rel=1e-9)
    assert one["shares"]["tail"] == pytest.approx(two["shares"]["pump"], rel=1e-9)
    assert one["jitter_s"] == pytest.approx(two["jitter_s"], rel=1e-12)
    assert one["source_jitter_s"]["pump"] == pytest.approx(math.sqrt(3) * one["source_jitter_s"]["tail"], rel=1e-9)


def test_interpolation_is_log_log_between_points():
    freqs = np.array([1e4, 1e9])
    psd = np.array([1e-10, 1e-20])
    assert noise.on_grid(freqs, psd, [1e6])[0] == pytest.approx(1e-14, rel=1e-9)
    assert np.isnan(noise.on_grid(np.array([1e5, 1e8]), np.array([1.0, 1.0]), [1e4])[0])


# BAD INPUT

@pytest.mark.parametrize("broken", [
    lambda source: source.pop("psd"),
    lambda source: source.update(psd=source["psd"][:-1]),
    lambda source: source["psd"].__setitem__(20, np.nan),
    lambda source: source["psd"].__setitem__(20, 0.0),
    lambda source: source.update(freqs=source["freqs"][::-1]),
    lambda source: source.update(kind="tail_current"),
    lambda source: source.update(psd=["a"] * len(source["psd"])),
])
def test_garbled_source_fails(broken):
    source = flat("tail", "vco_frequency", 100.0)
    broken(source)
    with pytest.raises(ValueError):
        noise.combine(design_lock(), [source])


@pytest.mark.parametrize("low, high", [(2e5, 1e9), (1e4, 5e7)])
def test_uncovered_band_fails(low, high):
    with pytest.raises(ValueError, match="covers"):
        noise.combine(design_lock(), [flat("tail", "vco_frequency", 100.0, low, high)])


def test_exact_band_is_covered():
    found = noise.combine(design_lock(), [flat("buffers", "output_phase", 1e-14, LOW, HIGH)])
    assert found["jitter_s"] == pytest.approx(31.815e-15, rel=1e-4)
    assert np.isnan(found["total_psd"][0])


def test_no_sources_or_repeated_names_fail():
    with pytest.raises(ValueError):
        noise.combine(design_lock(), [])
    with pytest.raises(ValueError, match="repeat"):
        noise.combine(design_lock(), [flat("tail", "vco_frequency", 1.0), flat("tail", "vco_phase", 1e-14)])


def test_bad_lock_point_fails():
    lock = design_lock()
    del lock["kvco"]
    with pytest.raises(ValueError, match="kvco"):
        noise.combine(lock, [flat("tail", "vco_frequency", 1.0)])
    with pytest.raises(ValueError):
        noise.loop_figures(dict(design_lock(), icp=float("nan")))
    with pytest.raises(ValueError):
        noise.loop_figures(dict(design_lock(), r=-1.0))


# SPECTRA FILE

def test_spectra_file_round_trip(tmp_path):
    result = noise.combine(design_lock(), [flat("pump", "pump_current", 1e-23), flat("buffers", "output_phase", 1e-15)])
    path = tmp_path / "budget_spectra.csv"
    noise.write_spectra(path, result)
    freqs, columns = noise.read_spectra(path)
    assert list(columns) == ["total", "pump", "buffers"]
    assert freqs == pytest.approx(result["grid"], rel=1e-6)
    assert columns["total"] == pytest.approx(columns["pump"] + columns["buffers"], rel=1e-5)


@pytest.mark.parametrize("name", ["spectra_garbled.csv", "spectra_ragged.csv", "spectra_no_header.csv",
                                  "spectra_missing.csv"])
def test_bad_spectra_file_fails(cases, name):
    with pytest.raises((ValueError, OSError)):
        noise.read_spectra(cases / name)


def test_high_pass_at_the_crossover_follows_the_margin():
    lock = design_lock()
    figures = noise.loop_figures(lock)
    margin = math.radians(figures["phase_margin_deg"])
    expected = 1 / (2 - 2 * math.cos(margin)) / 4
    assert noise.transfer(lock, "vco_phase", [figures["crossover_hz"]])[0] == pytest.approx(expected, rel=1e-6)
