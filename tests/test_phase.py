import numpy as np
import pytest

from pll.phase import count_errors, cycle_counts, phase_errors, settle_time, sign_errors, static_error

REF_PERIOD = 3.2e-9


def test_div_lagging_is_positive():
    ref = np.arange(20) * REF_PERIOD
    times, errors = phase_errors(ref, ref + 20e-12)
    assert np.allclose(times, ref, rtol=0, atol=1e-15)
    assert np.allclose(errors, 20e-12, rtol=0, atol=1e-15)
    _, errors = phase_errors(ref, ref - 35e-12)
    assert np.allclose(errors, -35e-12, rtol=0, atol=1e-15)


def test_unpaired_edges_are_dropped():
    ref = np.arange(10) * REF_PERIOD
    div = np.concatenate((ref[:4] + 0.1e-9, ref[6:] - 0.2e-9, [ref[5] + 0.55 * REF_PERIOD]))
    times, errors = phase_errors(ref, np.sort(div))
    assert np.allclose(times, np.concatenate((ref[:4], ref[6:])), rtol=0, atol=1e-15)
    assert np.allclose(errors, [0.1e-9] * 4 + [-0.2e-9] * 4, rtol=0, atol=1e-15)


def test_phase_errors_raise():
    ref = np.arange(10) * REF_PERIOD
    with pytest.raises(ValueError):
        phase_errors(ref, [ref[-1] + 5 * REF_PERIOD])
    with pytest.raises(ValueError):
        phase_errors(ref, [])
    with pytest.raises(ValueError):
        phase_errors([0.0], [0.0])
    with pytest.raises(ValueError):
        phase_errors(ref[::-1], ref)


def test_settle_time_of_exponential():
    times = np.arange(200) * REF_PERIOD
    errors = 5e-12 + 300e-12 * np.exp(-times / 50e-9)
    settled = settle_time(times, errors, band=10e-12)
    inside = np.abs(errors - errors[-50:].mean()) <= 10e-12
    expected = times[np.argmax(inside)]
    assert settled == expected
    assert settled == pytest.approx(50e-9 * np.log(300 / 10), abs=REF_PERIOD)


def test_settle_time_uses_the_final_mean():
    times = np.arange(100) * REF_PERIOD
    errors = 5e-12 + np.where(np.arange(100) % 2, 4e-12, -4e-12)
    errors[:40] = 50e-12
    assert settle_time(times, errors, band=5e-12) == times[40]


def test_settle_time_counts_from_start():
    times = np.arange(100) * REF_PERIOD
    errors = np.where(times < 100e-9, 200e-12, 0.0)
    errors[:5] = 0.0
    assert settle_time(times, errors, 10e-12) == times[np.argmax(times >= 100e-9)]
    assert settle_time(times, errors, 10e-12, start=110e-9) == times[np.argmax(times >= 110e-9)]


def test_settle_time_raises():
    times = np.arange(100) * REF_PERIOD
    with pytest.raises(ValueError):
        settle_time(times, np.linspace(0, 1e-9, 100), band=10e-12)
    late = np.zeros(100)
    late[93] = 1e-9
    with pytest.raises(ValueError):
        settle_time(times, late, band=50e-12)
    late[93] = 0.0
    late[90] = 1e-9
    assert settle_time(times, late, band=50e-12) == times[91]
    with pytest.raises(ValueError):
        settle_time(times, np.zeros(99), band=10e-12)
    with pytest.raises(ValueError):
        settle_time(times, np.zeros(100), band=0)


def test_static_error():
    errors = np.concatenate((np.full(10, 50e-12), np.full(8, -3e-12)))
    assert static_error(errors, 8) == pytest.approx(-3e-12)
    with pytest.raises(ValueError):
        static_error(errors[:5], 8)


def test_one_short_interval_is_one_count_error():
    slow = np.arange(11) * REF_PERIOD
    fast = np.arange(320) * REF_PERIOD / 32 + 10e-12
    assert count_errors(fast, slow, 32) == 0
    assert cycle_counts(fast, slow).tolist() == [32] * 10
    missing = np.delete(fast, 100)
    assert cycle_counts(missing, slow).tolist().count(31) == 1
    assert count_errors(missing, slow, 32) == 1
    extra = np.sort(np.append(fast, 5.5 * REF_PERIOD + 1e-12))
    assert count_errors(extra, slow, 32) == 1
    assert count_errors(fast, slow, 16) == 10


def test_edge_on_a_slow_edge_opens_the_interval():
    slow = np.arange(11) * 32.0
    fast = np.arange(320) * 1.0
    assert cycle_counts(fast, slow).tolist() == [32] * 10


def test_counts_raise():
    with pytest.raises(ValueError):
        cycle_counts(np.arange(10.0), [1.0])
    with pytest.raises(ValueError):
        cycle_counts([3.0, 1.0, 2.0], [0.0, 4.0])


def test_wrong_sign_is_counted_and_deadband_is_not():
    errors = np.array([5e-12, -5e-12, 5e-12, 0.5e-12, -8e-12, 3e-12])
    corrections = np.array([1e-3, -1e-3, -1e-3, -1e-3, 0.0, 2e-3])
    assert sign_errors(errors, corrections, deadband=1e-12) == 2
    assert sign_errors(errors, corrections, deadband=0) == 3
    assert sign_errors(errors, -corrections, deadband=1e-12) == 4


def test_sign_errors_raise():
    with pytest.raises(ValueError):
        sign_errors([1.0, 2.0], [1.0], 0.1)
    with pytest.raises(ValueError):
        sign_errors([], [], 0.1)
    with pytest.raises(ValueError):
        sign_errors([1.0, np.nan], [1.0, 1.0], 0.1)
