import re

import numpy as np
import pytest

from pll import model

TARGET = 10e9
REF_PERIOD = 3.2e-9


def even_bank(step=0.012, bottom=9.5e9):
    return [bottom * (1 + step * band) for band in range(16)]


# BAND SEARCH

def test_search_halves_then_lands():
    visited, failed = model.search(even_bank(), TARGET, 0.0075, 8)
    assert visited == [8, 0, 4]
    assert not failed
    visited, failed = model.search(even_bank(), TARGET, 0.0075, 15)
    assert visited == [15, 7, 3, 5]
    assert not failed


def test_search_stops_on_reversal():
    bank = [9e9 + 0.1e9 * band for band in range(16)]
    visited, failed = model.search(bank, 9.55e9, 0.003, 8)
    assert visited == [8, 0, 4, 6, 5]
    assert not failed


def test_search_fails_at_either_end():
    visited, failed = model.search(even_bank(), 12e9, 0.0075, 8)
    assert visited == [8, 15]
    assert failed
    visited, failed = model.search(even_bank(), 9e9, 0.0075, 8)
    assert visited == [8, 0]
    assert failed


def test_worst_preset_takes_the_most_readings():
    bank = even_bank()
    worst = model.worst_preset(bank, TARGET, 0.0075)
    lengths = [len(model.search(bank, TARGET, 0.0075, preset)[0]) for preset in range(16)]
    assert len(model.search(bank, TARGET, 0.0075, worst)[0]) == max(lengths)
    assert max(lengths) > min(lengths)


def test_worst_preset_follows_the_target():
    low = model.worst_preset(even_bank(), 9.6e9, 0.0075)
    high = model.worst_preset(even_bank(), 11.0e9, 0.0075)
    assert low != high


def test_search_rejects_bad_input():
    with pytest.raises(ValueError):
        model.search(even_bank()[:15], TARGET, 0.0075, 8)
    with pytest.raises(ValueError):
        model.search(even_bank()[:15] + [float("nan")], TARGET, 0.0075, 8)
    with pytest.raises(ValueError):
        model.search(even_bank(), TARGET, 0.0075, 16)


# READING WINDOW

def detector(vpre=0.6, low=0.5, high=0.7, slope=14e6):
    return {"vpre": vpre, "window": (low, high), "up": (slope, -slope), "dn": (-slope, slope)}


def test_window_from_slope_and_thresholds():
    # 14 mV/ns over 256 reference periods at 312.5 MHz is 11.47 V per unit of frequency error.
    assert model.reading_window(detector()) == pytest.approx(0.1 / 11.4688, rel=1e-4)
    assert model.reading_window(detector(slope=28e6)) == pytest.approx(0.1 / 22.9376, rel=1e-4)


def test_window_takes_the_nearer_threshold():
    near_high = model.reading_window(detector(high=0.65))
    near_low = model.reading_window(detector(low=0.55))
    assert near_high == pytest.approx(0.05 / 11.4688, rel=1e-4)
    assert near_low == pytest.approx(near_high, rel=1e-9)


# PRINTED FIGURES

def test_figures_read_the_last_value():
    text = "vpreset_v = 0.5\nnoise\nvpreset_v = 0.576\nvctrl_cap_f = 7.1e-13\n"
    found = model.figures(text, ["vpreset_v", "vctrl_cap_f"])
    assert found == {"vpreset_v": 0.576, "vctrl_cap_f": 7.1e-13}


def test_figures_fail_when_missing_or_not_numbers():
    with pytest.raises(RuntimeError):
        model.figures("vpreset_v = 0.5\n", ["vpreset_v", "vctrl_cap_f"])
    with pytest.raises(RuntimeError):
        model.figures("vpreset_v = nan\n", ["vpreset_v"])
    with pytest.raises(RuntimeError):
        model.figures("vpreset_v = \nvctrl_cap_f = 1e-12\n", ["vpreset_v"])
    with pytest.raises(RuntimeError):
        model.figures("vpreset_v = high\n", ["vpreset_v"])


def test_vector_rows_in_index_order():
    text = "pump_up 1 2.5e-4\npump_up 0 2.6e-4\npump_dn 0 5e-4\n"
    assert np.allclose(model.vector_rows(text, "pump_up"), [2.6e-4, 2.5e-4])
    with pytest.raises(RuntimeError):
        model.vector_rows(text, "cal_slope")


# PHASE ERROR OF EACH CYCLE

def test_cycle_errors_sign_and_size():
    ref = np.arange(10) * REF_PERIOD
    leading = model.cycle_errors(ref, ref + 100e-12, 10, REF_PERIOD)
    assert np.allclose(leading, -100e-12, rtol=0, atol=1e-16)
    lagging = model.cycle_errors(ref, ref - 40e-12, 6, REF_PERIOD)
    assert lagging.size == 6
    assert np.allclose(lagging, 40e-12, rtol=0, atol=1e-16)


def test_cycle_errors_track_a_decaying_step():
    ref = np.arange(12) * REF_PERIOD
    step = 300e-12 * 0.7 ** np.arange(12)
    errors = model.cycle_errors(ref, ref + step, 12, REF_PERIOD)
    assert np.allclose(errors, -step, rtol=0, atol=1e-16)


def test_cycle_errors_fail_without_edges():
    ref = np.arange(10) * REF_PERIOD
    with pytest.raises(RuntimeError):
        model.cycle_errors(ref, ref + 0.6 * REF_PERIOD, 10, REF_PERIOD)
    with pytest.raises(RuntimeError):
        model.cycle_errors(ref[:4], ref, 10, REF_PERIOD)
    with pytest.raises(RuntimeError):
        model.cycle_errors(ref, [], 5, REF_PERIOD)


# RUN RECORD

def write_record(path, locked_at=None, failed=0, band=5, vdd=1.2):
    t = np.arange(0, 3e-6, 1e-9)
    locked = np.zeros_like(t) if locked_at is None else (t >= locked_at).astype(float)
    columns = {"v(vctrl)": np.full_like(t, 0.58), "v(vc)": np.full_like(t, 0.6)}
    for bit in range(4):
        columns[f"v(b{bit})"] = np.full_like(t, vdd * ((band >> bit) & 1))
    columns.update({"v(locked_a)": locked, "v(caldone_a)": np.zeros_like(t),
                    "v(calfail_a)": np.full_like(t, float(failed)), "v(div_reset)": np.zeros_like(t)})
    names = ["time"] + list(columns)
    rows = np.column_stack([t] + list(columns.values()))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")


def test_read_run_finds_lock_and_band(tmp_path):
    write_record(tmp_path / "model.dat", locked_at=2.5005e-6, band=11)
    found = model.read_run(tmp_path, 1.2, 3e-6)
    assert found["lock_s"] == pytest.approx(2.5005e-6, abs=1.1e-9)
    assert found["band"] == 11
    assert found["cal_failed"] == 0
    assert found["cal_done_s"] is None


def test_read_run_without_lock(tmp_path):
    write_record(tmp_path / "model.dat", failed=1, band=15)
    found = model.read_run(tmp_path, 1.2, 3e-6)
    assert found["lock_s"] is None
    assert found["cal_failed"] == 1
    assert found["band"] == 15


def test_read_run_ignores_the_grid_after_the_stop(tmp_path):
    # Past the stop, linearize leaves zeros, which must not turn band 11 into band 0.
    write_record(tmp_path / "model.dat", locked_at=1.2e-6, band=11)
    text = (tmp_path / "model.dat").read_text().splitlines()
    rows = [line.split() for line in text[1:]]
    for row in rows[2000:]:
        row[1:] = ["0"] * (len(row) - 1)
    (tmp_path / "model.dat").write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    found = model.read_run(tmp_path, 1.2, 1.9995e-6)
    assert found["band"] == 11
    assert found["lock_s"] == pytest.approx(1.2e-6, abs=1.1e-9)
    with pytest.raises(RuntimeError):
        model.read_run(tmp_path, 1.2, -1.0)


def test_read_run_fails_on_a_missing_record(tmp_path, cases):
    with pytest.raises(Exception):
        model.read_run(tmp_path, 1.2, 3e-6)
    (tmp_path / "model.dat").write_text((cases / "wrdata_garbled.txt").read_text())
    with pytest.raises(Exception):
        model.read_run(tmp_path, 1.2, 3e-6)


# DECK

DELAYS = {
    "d_inverter": ["rise_delay", "fall_delay"], "d_and": ["rise_delay", "fall_delay"],
    "d_or": ["rise_delay", "fall_delay"], "d_buffer": ["rise_delay", "fall_delay"],
    "d_dff": ["clk_delay", "set_delay", "reset_delay", "rise_delay", "fall_delay"],
    "adc_bridge": ["rise_delay", "fall_delay"], "dac_bridge": ["t_rise", "t_fall"], "d_cosim": ["delay"],
}


def fake_blocks(tmp_path):
    volts = np.arange(0, 1.2001, 0.02)
    oscillator = {"c0": 1.16, "d": [0.021, 0.042, 0.084, 0.169], "a": 0.071, "vm": 0.574, "vw": 0.30,
                  "fast": 1.0, "tau": 40e-9}
    return {
        "oscillator": oscillator,
        "pump": {"volts": volts, "up": np.full(volts.size, 525e-6), "down": np.full(volts.size, 510e-6),
                 "vpreset": 0.5765, "cap": 0.57e-12, "preset_ohm": 150.0},
        "filter": {"r": 3.37e3, "c1": 18.6e-12, "c2": 0.85e-12, "switch": 1.05e3},
        "divider": {"release_delay": 0.92e-9, "release_spread": 0.1e-9, "logic_delay": 0.325e-9},
        "detector": {"vpre": 0.6, "up": (14.3e6, -13.7e6), "dn": (-13.7e6, 14.3e6),
                     "window": (0.5, 0.7), "monitor_window": (0.467, 0.733)},
        "phase_detector": {"reset_pulse": 270e-12, "wide_delay": 463e-12},
        "osdi": tmp_path / "osc.osdi", "library": tmp_path / "larkpll_cosim.so",
    }


def model_lines(text):
    """Each .model card of a deck, with its continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    return [line for line in joined.splitlines() if line.lower().startswith(".model")]


def test_every_digital_delay_is_set(tmp_path):
    blocks = fake_blocks(tmp_path)
    text = model.model_deck(blocks, 1.2, blocks["library"], 5, model.F_REF, 1e-6, "locked_a")
    text += (model.ROOT / "model" / "digital.sp").read_text()
    checked = 0
    for line in model_lines(text):
        kind = line.split()[2].split("(")[0]
        for key in DELAYS.get(kind, []):
            assert re.search(rf"\b{key}\s*=", line), f"{key} missing in {line}"
            checked += 1
    assert checked > 30


def test_deck_carries_the_detector_timing(tmp_path):
    blocks = fake_blocks(tmp_path)
    text = model.model_deck(blocks, 1.2, blocks["library"], 5, model.F_REF, 1e-6, "locked_a")
    assert ".param t_pulse = 2.7000e-10" in text and ".param t_wide_delay = 4.6300e-10" in text
    assert text.index(".param t_pulse") < text.index("digital.sp")


def test_deck_carries_the_preset_and_tables(tmp_path):
    blocks = fake_blocks(tmp_path)
    text = model.model_deck(blocks, 1.2, blocks["library"], 5, model.F_REF, 1e-6, "locked_a")
    assert "vpb0 pb0 0 1.2" in text and "vpb1 pb1 0 0" in text and "vpb2 pb2 0 1.2" in text
    assert "vpb3 pb3 0 0" in text
    assert re.search(r"larkpll_osc .*delay=9\.2e-10", text)
    assert "stop when v(locked_a) > 0.5" in text
    assert "5.250000e-04" in text and "5.100000e-04" in text

