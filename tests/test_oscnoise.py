import numpy as np
import pytest

from pll import oscnoise

F0 = 10e9
AMPLITUDE = 0.65
GAIN = 3.5e12                  # rad/C at the peak
LAG = 0.4                      # rad


def true_isf(theta):
    return GAIN * np.cos(theta - LAG) + 0.1 * GAIN


def kicked_wave(kicks, charges, step=0.5e-12, drift=2e15):
    """P and N of a sine whose phase steps by the true sensitivity at each kick and drifts slowly."""
    time = np.arange(0, kicks[-1] + 1.2e-9, step)
    phase = 2 * np.pi * F0 * time + drift * time ** 2
    for at, charge in zip(kicks, charges):
        theta = np.interp(at, time, phase)
        phase = phase + np.where(time > at, true_isf(np.mod(theta, 2 * np.pi)) * charge, 0.0)
    difference = AMPLITUDE * np.sin(phase)
    return time, 0.9 + difference / 2, 0.9 - difference / 2


def schedule(count=20, charge=2e-15):
    period = 1 / F0
    kicks = 1e-9 + np.arange(count) * (oscnoise.KICK_SPACING + 1 / count) * period
    return kicks, np.full(count, charge)


# IMPULSE SENSITIVITY

def test_kick_response_recovers_amplitude_phase_and_sign():
    kicks, charges = schedule()
    time, vp, vn = kicked_wave(kicks, charges)
    isf, theta, frequency = oscnoise.kick_response(time, vp, vn, kicks, charges, 0.5e-9)
    assert frequency == pytest.approx(F0, rel=1e-3)
    assert isf == pytest.approx(true_isf(theta), abs=0.02 * GAIN)
    coefficients = oscnoise.fit_isf(theta, isf)
    assert coefficients[0] == pytest.approx(0.1 * GAIN, abs=0.02 * GAIN)
    assert np.hypot(coefficients[1], coefficients[2]) == pytest.approx(GAIN, rel=0.02)
    assert np.arctan2(coefficients[2], coefficients[1]) == pytest.approx(LAG, abs=0.02)


def test_kick_charge_sign_and_size_count():
    kicks, charges = schedule()
    time, vp, vn = kicked_wave(kicks, charges)
    doubled, _, _ = oscnoise.kick_response(time, vp, vn, kicks, charges / 2, 0.5e-9)
    negative, _, _ = oscnoise.kick_response(time, vp, vn, kicks, -charges, 0.5e-9)
    single, _, _ = oscnoise.kick_response(time, vp, vn, kicks, charges, 0.5e-9)
    assert doubled == pytest.approx(2 * single)
    assert negative == pytest.approx(-single)


def test_phase_zero_is_the_rising_crossing():
    time = np.arange(0, 2e-9, 0.5e-12)
    difference = np.sin(2 * np.pi * F0 * time)
    theta = oscnoise.phase_at(time, 0.9 + difference / 2, 0.9 - difference / 2, [1.0e-9, 1.025e-9], 0.2e-9)
    assert theta[0] == pytest.approx(0, abs=1e-3) or theta[0] == pytest.approx(2 * np.pi, abs=1e-3)
    assert theta[1] == pytest.approx(np.pi / 2, abs=1e-3)


def test_kicks_too_close_or_garbled_fail():
    kicks, charges = schedule()
    time, vp, vn = kicked_wave(kicks, charges)
    with pytest.raises(ValueError):
        oscnoise.kick_response(time, vp, vn, kicks[::-1], charges, 0.5e-9)
    with pytest.raises(ValueError):
        oscnoise.kick_response(time, vp, vn, kicks, charges[:-1], 0.5e-9)
    crowded = 1e-9 + np.arange(5) * 1.5 / F0
    with pytest.raises(ValueError):
        oscnoise.kick_response(time, vp, vn, crowded, np.full(5, 2e-15), 0.5e-9)
    broken = vp.copy()
    broken[1000] = np.nan
    with pytest.raises(ValueError):
        oscnoise.kick_response(time, broken, vn, kicks, charges, 0.5e-9)


def test_fit_needs_more_kicks_than_coefficients():
    with pytest.raises(ValueError):
        oscnoise.fit_isf(np.linspace(0, 6, 7), np.ones(7))


# PHASE NOISE ARITHMETIC

def test_white_noise_with_constant_sensitivity():
    freqs = np.array([1e5, 1e6, 1e7])
    count = 12
    theta = 2 * np.pi * np.arange(count) / count
    weights = oscnoise.circle_weights(theta)
    s_phi = oscnoise.phase_noise(freqs, np.full(count, 2e12), weights, np.full(count, 1e-22),
                                 np.zeros((count, 3)), np.where(np.sin(theta) >= 0, 1, -1))
    assert s_phi == pytest.approx((2e12) ** 2 * 1e-22 / (2 * np.pi * freqs) ** 2, rel=1e-9)


def test_stationary_baseband_noise_counts_through_the_dc_term():
    freqs = np.array([1e5, 1e6])
    count = 8
    theta = 2 * np.pi * (np.arange(count) + 0.5) / count
    weights = oscnoise.circle_weights(theta)
    sides = np.where(np.sin(theta) >= 0, 1, -1)
    isf = 1e12 * np.cos(theta) + 1e10
    s_phi = oscnoise.phase_noise(freqs, isf, weights, np.zeros(count), np.full((count, 2), 4e-20), sides)
    assert s_phi == pytest.approx((1e10) ** 2 * 4e-20 / (2 * np.pi * freqs) ** 2, rel=1e-6)


def test_steered_baseband_noise_follows_the_conducting_side():
    freqs = np.array([1e5, 1e6])
    count = 8
    theta = 2 * np.pi * (np.arange(count) + 0.5) / count
    weights = oscnoise.circle_weights(theta)
    sides = np.where(np.sin(theta) >= 0, 1, -1)
    baseband = np.full((count, 2), 4e-20)
    baseband[0] = 0.0
    steered = 1e12 * sides
    s_phi = oscnoise.phase_noise(freqs, steered, weights, np.zeros(count), baseband, sides)
    assert s_phi == pytest.approx((7 / 8 * 1e12 * 2e-10) ** 2 / (2 * np.pi * freqs) ** 2, rel=1e-9)
    # a sensitivity that is the same on both sides cancels apart from the quiet point
    even = oscnoise.phase_noise(freqs, np.full(count, 1e12), weights, np.zeros(count), baseband, sides)
    assert even == pytest.approx((1 / 8 * 1e12 * 2e-10) ** 2 / (2 * np.pi * freqs) ** 2, rel=1e-9)


def test_circle_weights_follow_the_gaps():
    weights = oscnoise.circle_weights([0.0, 1.0, 3.0, 5.0])
    assert weights.sum() == pytest.approx(1.0)
    gaps = np.array([1.0, 2.0, 2.0, 2 * np.pi - 5.0])
    assert weights == pytest.approx(0.5 * (gaps + np.roll(gaps, 1)) / (2 * np.pi))
    assert oscnoise.circle_weights([5.0, 3.0, 1.0, 0.0]) == pytest.approx(weights[::-1])


def test_phase_noise_rejects_mismatched_input():
    with pytest.raises(ValueError):
        oscnoise.phase_noise([1e6], np.ones(3), np.ones(3) / 3, np.ones(3), np.ones((3, 2)), [1, -1, 1])
    with pytest.raises(ValueError):
        oscnoise.phase_noise([1e6, 1e7], np.ones(3), np.ones(3) / 3, -np.ones(3), np.ones((3, 2)), [1, -1, 1])
    with pytest.raises(ValueError):
        oscnoise.phase_noise([1e6, 1e7], np.ones(3), np.ones(3) / 3, np.ones(3), np.ones((3, 2)), [1, 0, 1])


# TANK AND BIAS SENSITIVITY

def test_tank_of_a_series_coil():
    freqs = np.linspace(8e9, 12e9, 401)
    inductance, resistance = 0.6e-9, 3.0
    impedance = resistance + 2j * np.pi * freqs * inductance
    q, r_parallel, capacitance = oscnoise.tank(freqs, impedance.real, impedance.imag, F0)
    reactance = 2 * np.pi * F0 * inductance
    assert q == pytest.approx(reactance / resistance, rel=1e-3)
    assert r_parallel == pytest.approx((resistance ** 2 + reactance ** 2) / resistance, rel=1e-3)
    assert capacitance == pytest.approx(1 / ((2 * np.pi * F0) ** 2 * inductance), rel=2e-3)
    with pytest.raises(RuntimeError):
        oscnoise.tank(freqs, impedance.real, impedance.imag, 13e9)


def test_leeson_by_hand():
    value = oscnoise.leeson(1e6, 10e9, 10.0, 0.5, 400.0, 2.0, 300.0)
    power = 0.25 / 800
    expected = 10 * np.log10(2 * 2 * 1.380649e-23 * 300 / power * (1 + (10e9 / (2 * 10 * 1e6)) ** 2))
    assert value == pytest.approx(expected, abs=1e-9)


def test_hadamard_slopes_with_unequal_steps():
    names = ["a", "b", "c", "d", "e", "f", "g"]
    signs = oscnoise.sign_table(names)
    assert signs.shape == (8, 7)
    assert np.all(signs.T @ signs == 8 * np.eye(7))
    true = np.array([3e12, -1e9, 2e8, 5e8, 5e8, -7e8, 1e8])
    deltas = np.array([2e-6, 1e-5, 4e-7, 2.5e-7, 2.5e-7, 3e-7, 3e-7])
    freqs = 10e9 + signs @ (true * deltas)
    assert oscnoise.slopes(signs, freqs, deltas) == pytest.approx(true, rel=1e-6)
    with pytest.raises(ValueError):
        oscnoise.slopes(signs, freqs[:-1], deltas)


def test_node_sensitivities_undo_the_transfer():
    transfer = np.array([[2e4, 1e2], [5e1, 1e2]])
    per_volt = np.array([3e8, -1e9])
    per_unit = transfer.T @ per_volt
    assert oscnoise.node_sensitivities(per_unit, transfer) == pytest.approx(per_volt)


def test_frequency_noise_of_one_net():
    transfer = np.array([[1e3, 1e3 / (1 + 1j)], [0.0, 10.0]])
    psd = oscnoise.frequency_noise([2e8, 1e6], transfer, np.array([1e-24, 4e-24]))
    assert psd == pytest.approx([(2e11) ** 2 * 1e-24, abs(2e11 / (1 + 1j) + 1e7) ** 2 * 4e-24])


# READING

def test_spectrum_file_reads_and_checks(cases):
    data = oscnoise.read_spectrum(cases / "osc_noise_spectrum_good.dat", ["inoise_spectrum"])
    assert data["frequency"] == pytest.approx([1e3, 1e4, 1e5])
    assert data["inoise_spectrum"][1] == pytest.approx(2e-12)
    with pytest.raises(RuntimeError):
        oscnoise.read_spectrum(cases / "osc_noise_spectrum_good.dat", ["inoise_spectrum", "missing"])
    for name in ("osc_noise_spectrum_garbled.dat", "osc_noise_spectrum_descending.dat", "no_such_file.dat"):
        with pytest.raises(RuntimeError):
            oscnoise.read_spectrum(cases / name, ["inoise_spectrum"])


def test_bias_points_must_all_be_present(cases):
    text = (cases / "osc_noise_points_short.txt").read_text()
    table = oscnoise.read_snapshots(text, ["p", "n"], 1)
    assert table == pytest.approx(np.array([[1.2, 0.95]]))
    with pytest.raises(RuntimeError):
        oscnoise.read_snapshots(text, ["p", "n"], 2)


def test_node_list_leaves_out_driven_and_coil_nodes():
    text = "b0 = 0.0\np = 1.2\nvdd = 1.2\nxcoil.tp = 1.2\nxvco.base1 = 0.9\nl.xcoil.l1#branch = 1e-3\n"
    assert oscnoise.node_names(text) == ["p", "xvco.base1"]
    with pytest.raises(RuntimeError):
        oscnoise.node_names("vdd = 1.2\n")
