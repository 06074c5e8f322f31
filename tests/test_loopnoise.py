import numpy as np
import pytest
from conftest import uneven_time
from scipy.signal import welch

from pll import loopnoise


class FakeSetup:
    """Stands in for pll.decks.Setup: run returns a stored log and writes no data."""

    def __init__(self, folder, text="", corner="tt"):
        self.folder, self.text, self.corner = folder, text, corner
        self.decks = []

    def run(self, name, body):
        self.decks.append((name, body))
        return self.text


LOCK = {"band": 8, "vctrl": 0.5917, "kvco": 1229e6, "icp": 512e-6, "r": 3367, "c1": 18.63e-12, "c2": 0.8518e-12,
        "c_vctrl": 0.588e-12, "reset_pulse": 270e-12, "f_osc": 10e9, "f_ref": 312.5e6, "ratio": 32}


# PUMP DUTY

def test_duty_is_reset_pulse_over_reference_period():
    assert loopnoise.pump_duty(270e-12, 312.5e6) == pytest.approx(0.084375, rel=1e-12)
    assert loopnoise.pump_duty(540e-12, 312.5e6) == pytest.approx(0.16875, rel=1e-12)


def test_duty_outside_zero_to_one_fails():
    for pulse in (0.0, -270e-12, 3.2e-9, float("nan")):
        with pytest.raises(ValueError):
            loopnoise.pump_duty(pulse, 312.5e6)


# PUMP WINDOW FOLD

F_REF = 312.5e6
DUTY = 0.084375


def sweep(stop=45e9):
    return np.logspace(4, np.log10(stop), 200)


def slow_psd(freqs, corner=1e6):
    """White 1e-22 A^2/Hz with 1/f^3 noise below the corner."""
    return 1e-22 * (1 + (corner / freqs) ** 3)


def fold(freqs, psd, duty=DUTY, offsets=loopnoise.OFFSETS):
    return loopnoise.gated_psd(freqs, psd, duty, F_REF, offsets, loopnoise.fold_harmonics(duty))


def test_harmonic_count_reaches_the_duty():
    for duty, count in ((DUTY, 122), (2 * DUTY, 61)):
        assert loopnoise.fold_harmonics(duty) == count
        k = np.arange(-count, count + 1)
        total = np.sum((duty * np.sinc(k * duty)) ** 2)
        short = total - 2 * (duty * np.sinc(count * duty)) ** 2
        assert 0.99 * duty <= total <= duty
        assert short < 0.99 * duty


def test_white_noise_comes_out_as_duty_times_psd():
    freqs = sweep()
    folded = fold(freqs, np.full(freqs.size, 4e-20))
    assert np.allclose(folded / (DUTY * 4e-20), 1, rtol=0, atol=0.01)
    assert np.all(folded <= DUTY * 4e-20)


def test_slow_noise_comes_out_as_duty_squared_times_psd():
    freqs = sweep()
    offsets = np.array([1e4, 3e4, 1e5])
    folded = fold(freqs, slow_psd(freqs), offsets=offsets)
    assert folded / (DUTY ** 2 * slow_psd(offsets)) == pytest.approx([1, 1, 1], abs=0.02)
    high = fold(freqs, slow_psd(freqs), offsets=[1e8])
    assert high / (DUTY * slow_psd(np.array([1e8]))) == pytest.approx([1], abs=0.01)


def test_coarse_sweep_is_interpolated_on_log_axes():
    freqs = np.logspace(4, np.log10(45e9), 20)
    offsets = np.array([1.5e4, 4e4])
    folded = fold(freqs, slow_psd(freqs), offsets=offsets)
    assert folded / (DUTY ** 2 * slow_psd(offsets)) == pytest.approx([1, 1], abs=0.02)


def test_band_limited_noise_comes_out_as_duty_squared_times_psd():
    freqs = sweep()
    psd = 1e-20 / (1 + (freqs / 3e6) ** 4) + 1e-30
    folded = fold(freqs, psd, offsets=[1e5, 1e6])
    expected = DUTY ** 2 * 1e-20 / (1 + (np.array([1e5, 1e6]) / 3e6) ** 4)
    assert folded / expected == pytest.approx([1, 1], abs=0.01)


def test_double_duty_doubles_white_and_quadruples_slow_noise():
    freqs = sweep()
    white = np.full(freqs.size, 4e-20)
    assert fold(freqs, white, 2 * DUTY) / fold(freqs, white) == pytest.approx(2.0, rel=0.01)
    offsets = [1e4, 1e5]
    ratio = fold(freqs, slow_psd(freqs), 2 * DUTY, offsets) / fold(freqs, slow_psd(freqs), DUTY, offsets)
    assert ratio == pytest.approx(4.0, rel=0.03)


def test_short_sweep_fails():
    for freqs in (sweep(1e9), sweep(30e9), np.logspace(5, np.log10(45e9), 200)):
        with pytest.raises(ValueError):
            fold(freqs, np.full(freqs.size, 4e-20))


def test_offset_on_a_harmonic_fails():
    freqs = sweep()
    with pytest.raises(ValueError):
        fold(freqs, np.full(freqs.size, 4e-20), offsets=[F_REF])


def test_garbled_spectrum_fails():
    freqs = sweep()
    good = np.full(freqs.size, 4e-20)
    bad = [(freqs, np.where(freqs > 1e6, np.nan, good)), (freqs, -good), (freqs, good[:-1]),
           (freqs[::-1], good), (np.where(freqs > 1e8, np.nan, freqs), good), (freqs, ["x"] * freqs.size)]
    for freqs_in, psd in bad:
        with pytest.raises(ValueError):
            fold(freqs_in, psd)
    for duty in (0.0, 1.0, float("nan")):
        with pytest.raises(ValueError):
            loopnoise.gated_psd(freqs, good, duty, F_REF, [1e6], 10)


# THERMAL NOISE

def test_resistor_noise_against_hand_figure():
    # 1 kohm at 27 C is 4.071 nV/rtHz.
    assert np.sqrt(loopnoise.resistor_psd(1e3, 27)) == pytest.approx(4.071e-9, rel=1e-3, abs=0)
    assert loopnoise.resistor_psd(3367, 27) == pytest.approx(5.581e-17, rel=1e-3, abs=0)
    assert loopnoise.resistor_psd(1e3, 125) / loopnoise.resistor_psd(1e3, 27) == pytest.approx(398.15 / 300.15)


def test_resistor_noise_rejects_bad_values():
    for ohms, celsius in ((0, 27), (-1e3, 27), (1e3, -300), (float("nan"), 27)):
        with pytest.raises(ValueError):
            loopnoise.resistor_psd(ohms, celsius)


# EDGE JITTER TO PHASE NOISE

def test_edge_phase_floor_hand_figure():
    # 100 fs on both edges of 5 GHz: (2 pi 5e9 1e-13)^2 / 5e9 = 1.974e-15 rad^2/Hz.
    both = loopnoise.edge_phase_psd(100e-15, 5e9, 10e9)
    rising = loopnoise.edge_phase_psd(100e-15, 5e9, 5e9)
    assert both == pytest.approx(1.9739e-15, rel=1e-4, abs=0)
    assert rising == pytest.approx(2 * both, rel=1e-12, abs=0)


def test_edge_phase_floor_matches_a_sampled_sequence():
    rate, f_out, sigma_t = 10e9, 5e9, 100e-15
    rng = np.random.default_rng(3)
    phase = 2 * np.pi * f_out * sigma_t * rng.standard_normal(2 ** 16)
    freqs, psd = welch(phase, fs=rate, nperseg=1024, detrend=False)
    measured = np.mean(psd[1:-1])
    assert measured == pytest.approx(loopnoise.edge_phase_psd(sigma_t, f_out, rate), rel=0.05, abs=0)


def test_edge_phase_floor_rejects_bad_values():
    for args in ((-1e-15, 5e9, 10e9), (1e-15, 0, 10e9), (1e-15, 5e9, 0), (float("nan"), 5e9, 10e9)):
        with pytest.raises(ValueError):
            loopnoise.edge_phase_psd(*args)


def test_chain_adds_in_power():
    assert loopnoise.chain_jitter([30e-15, 40e-15]) == pytest.approx(50e-15, rel=1e-9, abs=0)
    assert loopnoise.chain_jitter([40e-15, 30e-15]) == pytest.approx(50e-15, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        loopnoise.chain_jitter([30e-15, -40e-15])
    with pytest.raises(ValueError):
        loopnoise.chain_jitter([])


# CROSSING SLEW

def sine_pair(amplitude, common=0.9, frequency=5e9, stop=2e-9):
    t = uneven_time(stop, 0.5e-12)
    half = amplitude / 2 * np.sin(2 * np.pi * frequency * t + 0.3)
    return t, common + half, common - half


def test_slew_of_a_sine_is_two_pi_f_a():
    slew, common = loopnoise.crossing_slew(*sine_pair(0.4), start=0.5e-9)
    assert slew == pytest.approx(2 * np.pi * 5e9 * 0.4, rel=0.01)
    assert common == pytest.approx(0.9, abs=1e-6)


def test_slew_follows_amplitude_and_not_polarity():
    t, vp, vn = sine_pair(0.4)
    small, _ = loopnoise.crossing_slew(t, vp, vn, 0.5e-9)
    swapped, _ = loopnoise.crossing_slew(t, vn, vp, 0.5e-9)
    large, _ = loopnoise.crossing_slew(*sine_pair(0.8), start=0.5e-9)
    assert swapped == pytest.approx(small, rel=1e-9)
    assert large == pytest.approx(2 * small, rel=0.01)


def test_slew_needs_crossings():
    t, vp, vn = sine_pair(0.4)
    with pytest.raises(ValueError):
        loopnoise.crossing_slew(t, vp, vn, 1.9e-9)
    with pytest.raises(ValueError):
        loopnoise.crossing_slew(t, vp, vp, 0.5e-9)


def test_log_interpolation_is_exact_on_a_power_law():
    freqs = np.array([1e4, 1e5, 1e7, 1e9])
    assert loopnoise.at_frequency(freqs, 1e-12 / freqs, 1e6) == pytest.approx(1e-18, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        loopnoise.at_frequency(freqs, 1e-12 / freqs, 2e9)


# LOGS

def test_pump_spectrum_is_read(cases, tmp_path):
    setup = FakeSetup(tmp_path, (cases / "loop_noise_pump_good.log").read_text())
    freqs, psd = loopnoise.pump_noise(setup, 0.5917, 39.125e9)
    assert np.array_equal(freqs, [1e4, 1e6, 1e9])
    assert psd == pytest.approx([1.03852e-19, 3.1e-21, 1.67107e-22], rel=1e-6, abs=0)
    assert "vhold hold 0 dc 0.59170 ac 1" in setup.decks[0][1]
    stop = float(setup.decks[0][1].split("noise v(sense) vhold dec 10 10k ")[1].split()[0])
    assert 39.125e9 * 10 ** 0.1 == pytest.approx(stop, rel=1e-3)


@pytest.mark.parametrize("case", ["garbled", "no_psd", "negative", "short"])
def test_bad_pump_log_fails(cases, tmp_path, case):
    setup = FakeSetup(tmp_path, (cases / f"loop_noise_pump_{case}.log").read_text())
    with pytest.raises(RuntimeError):
        loopnoise.pump_noise(setup, 0.5917, 39.125e9)


def test_stage_noise_is_read(cases, tmp_path):
    setup = FakeSetup(tmp_path, (cases / "loop_noise_stage_good.log").read_text())
    found = loopnoise.stage_noise(setup, "obuf", "out_ip", "out_in", "vinp", {"icml_oi"}, "")
    assert found["noise_v"] == pytest.approx(442.288e-6, rel=1e-6, abs=0)


def test_stage_without_total_fails(cases, tmp_path):
    setup = FakeSetup(tmp_path, (cases / "loop_noise_stage_no_total.log").read_text())
    with pytest.raises(RuntimeError):
        loopnoise.stage_noise(setup, "obuf", "out_ip", "out_in", "vinp", {"icml_oi"}, "")


def test_iq_transient_without_data_fails(tmp_path):
    with pytest.raises(RuntimeError):
        loopnoise.iq_transient(FakeSetup(tmp_path), LOCK)


# FEEDBACK EDGES

def test_stage_noise_counts_only_its_own_devices(cases):
    text = (cases / "loop_noise_edge_good.txt").read_text()
    own, total = loopnoise.block_noise(text, "xc2c", ("xpinv1", "xninv1"))
    assert own == pytest.approx(3e-3, rel=1e-6)
    assert total == pytest.approx(np.sqrt(21) * 1e-3, rel=1e-6)
    assert loopnoise.block_noise(text, "xc2c")[0] == pytest.approx(np.sqrt(12) * 1e-3, rel=1e-6)
    assert loopnoise.block_noise(text, "xdiv", ("xpcki",))[0] == pytest.approx(3e-3, rel=1e-6)


def test_stage_noise_without_its_devices_or_total_fails(cases):
    text = (cases / "loop_noise_edge_good.txt").read_text()
    for block, devices in (("xc2c", ("xpinv1", "xpinv2")), ("xpfd", None)):
        with pytest.raises(ValueError):
            loopnoise.block_noise(text, block, devices)
    broken = (text.replace("onoise_total = 4.582576e-03", "onoise_total = 9.165152e-03"),
              text.replace("onoise_total = 4.582576e-03\n", ""), "", text.replace("e-03\n", "e-0x\n"))
    for garbled in broken:
        with pytest.raises(ValueError):
            loopnoise.block_noise(garbled, "xc2c")


def test_edge_slew_of_a_ramp_and_a_pair():
    t = uneven_time(100e-12, 0.5e-12)
    data = {"time": t, "v(a)": 0.6 + 20e9 * (t - 50e-12), "v(b)": 0.6 - 5e9 * (t - 50e-12)}
    assert loopnoise.edge_slew(data, "a", None, 50e-12) == pytest.approx(20e9, rel=1e-6)
    assert loopnoise.edge_slew(data, "a", "b", 50e-12) == pytest.approx(25e9, rel=1e-6)
    assert loopnoise.edge_slew(data, "b", None, 50e-12) == pytest.approx(5e9, rel=1e-6)
    for instant in (0.5e-12, 99.5e-12, 200e-12):
        with pytest.raises(ValueError):
            loopnoise.edge_slew(data, "a", None, instant)


def instants(step=30e-12):
    names = ([edge[0] for edge in loopnoise.FEEDBACK_EDGES[2:]] + [edge[0] for edge in loopnoise.DIV_EDGES]
             + [edge[0] for edge in loopnoise.REF_EDGES])
    found = {name: 1.2e-9 + step * index for index, name in enumerate(names)}
    return dict(found, half1=found["tspc4_out"] + 10e-12, half2=found["tspc4_out"] + 40e-12)


def test_edges_in_order_pass_and_swapped_edges_fail():
    loopnoise.checked_instants(instants())
    for first, second in (("c2c_pair", "tspc4_out"), ("tspc4_out", "pfd_dn"), ("pfd_ref_in", "pfd_up"),
                          ("half1", "half2")):
        found = instants()
        found[first], found[second] = found[second], found[first]
        with pytest.raises(RuntimeError):
            loopnoise.checked_instants(found)
    with pytest.raises(RuntimeError):
        loopnoise.checked_instants(dict(instants(), pfd_up=5e-9))
    with pytest.raises(RuntimeError):
        loopnoise.checked_instants(dict(instants(), half1=1.1e-9, half2=1.15e-9))
    with pytest.raises(RuntimeError):
        loopnoise.checked_instants({name: time - 1e-9 for name, time in instants().items()})


# SOURCES

def fake_pump(setup, vctrl, stop):
    freqs = np.logspace(4, np.log10(stop), 120)
    return freqs, 400 * slow_psd(freqs)


def fake_measure(monkeypatch, tmp_path, lock, pump=fake_pump):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.setattr(loopnoise, "pump_noise", pump)
    stages = {"iqdiv": (300e-6, 3e-15), "buf1": (200e-6, 4e-15), "obuf": (100e-6, 12e-15)}
    found = {stage: {"noise_v": jitter * 1e10, "offset_v": 0.0, "slew": 1e10, "jitter": jitter}
             for stage, (_, jitter) in stages.items()}
    monkeypatch.setattr(loopnoise, "iq_transient", lambda setup, lock: ({}, {}))
    monkeypatch.setattr(loopnoise, "iq_path", lambda setup, slews: found)
    edges = {name: {"noise_v": 1e-3, "total_v": 2e-3, "slew": 1e10, "jitter": 100e-15 if name == "c2c_pair" else 0.0}
             for name in loopnoise.edge_names()}
    monkeypatch.setattr(loopnoise, "feedback_edges", lambda setup, lock, transient: edges)
    return loopnoise.measure(FakeSetup(tmp_path), lock)


def test_measure_folds_the_pump_through_its_window(monkeypatch, tmp_path):
    sources, figures = fake_measure(monkeypatch, tmp_path, LOCK)
    pump = {source["name"]: source for source in sources}["pump"]
    assert pump["kind"] == "pump_current"
    assert np.array_equal(pump["freqs"], loopnoise.OFFSETS)
    psd = 400 * slow_psd(pump["freqs"])
    assert pump["psd"][0] / (DUTY ** 2 * psd[0]) == pytest.approx(1, abs=0.01)
    assert pump["psd"][-11] / (DUTY * psd[-11]) == pytest.approx(1, abs=0.01)
    assert "122 harmonics" in pump["note"]
    assert figures["pump_noise_pa_per_rthz_1mhz"] == pytest.approx(np.sqrt(8e-20) * 1e12, rel=1e-3)
    assert figures["pump_duty"] == pytest.approx(DUTY)

    # At 1 MHz the slow half of S comes out as d^2 S and the white half as d S.
    k = np.arange(-122, 123)
    total = np.sum((DUTY * np.sinc(k * DUTY)) ** 2)
    expected = DUTY + (total - DUTY ** 2) / (2 * DUTY)
    assert figures["pump_fold_ratio_1mhz"] == pytest.approx(expected, rel=5e-3)


def test_measure_fails_on_a_short_pump_sweep(monkeypatch, tmp_path):
    with pytest.raises(RuntimeError):
        fake_measure(monkeypatch, tmp_path, LOCK, lambda setup, vctrl, stop: fake_pump(setup, vctrl, stop / 2))


def test_measure_gives_every_source(monkeypatch, tmp_path):
    sources, figures = fake_measure(monkeypatch, tmp_path, LOCK)
    by_name = {source["name"]: source for source in sources}
    assert {name: source["kind"] for name, source in by_name.items()} == {
        "pump": "pump_current", "filter_resistor": "filter_voltage", "iq_path": "output_phase",
        "feedback_edges": "detector_phase"}
    assert np.allclose(by_name["filter_resistor"]["psd"], 5.581e-17, rtol=1e-3, atol=0)
    assert figures["iq_edge_jitter_fs"] == pytest.approx(13.0)
    assert np.allclose(by_name["iq_path"]["psd"], loopnoise.edge_phase_psd(13e-15, 5e9, 10e9), rtol=1e-9, atol=0)

    # 100 fs once a reference period is (2 pi 312.5 MHz 100 fs)^2 spread over 156.25 MHz.
    assert figures["feedback_edge_jitter_fs"] == pytest.approx(100.0)
    assert figures["c2c_edge_jitter_fs"] == pytest.approx(100.0) and figures["tspc4_edge_jitter_fs"] == 0
    assert np.allclose(by_name["feedback_edges"]["psd"], 2.4674e-16, rtol=1e-4, atol=0)
    for source in sources:
        assert source["freqs"][0] <= 10e3 and source["freqs"][-1] >= 1e9
        assert source["freqs"].size == source["psd"].size and np.all(source["psd"] > 0)
        assert source["note"]


def test_measure_needs_the_lock_point(monkeypatch, tmp_path):
    for key in ("vctrl", "r", "reset_pulse", "f_osc"):
        lock = {name: value for name, value in LOCK.items() if name != key}
        with pytest.raises(ValueError):
            fake_measure(monkeypatch, tmp_path, lock)
    with pytest.raises(ValueError):
        fake_measure(monkeypatch, tmp_path, dict(LOCK, r=-3367))


def test_stage_off_its_crossing_fails(cases, tmp_path):
    setup = FakeSetup(tmp_path, (cases / "loop_noise_stage_latched.log").read_text())
    with pytest.raises(RuntimeError):
        loopnoise.stage_noise(setup, "iqdiv", "ip", "in", "vtankp", {"icml_iq"}, "")
