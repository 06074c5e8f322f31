import numpy as np
import pytest
from conftest import cml, uneven_time

from pll.iq import duty_cycles_pct, duty_extremes, duty_pct, iq_error_deg, iq_phase_errors_deg

F_OUT = 5e9


def quadrature(lag_deg, stop=4e-9, duty=0.5):
    t = uneven_time(stop, 0.5e-12)
    ip, in_ = cml(t, F_OUT, 30.0, duty)
    qp, qn = cml(t, F_OUT, 30.0 + lag_deg, duty)
    return t, ip, in_, qp, qn


def test_q_lagging_92_degrees_reads_2():
    waves = quadrature(92.0)
    assert iq_error_deg(*waves) == pytest.approx(2.0, abs=0.05)
    signed = iq_phase_errors_deg(*waves)
    assert signed.size >= 18
    assert np.allclose(signed, 2.0, atol=0.05)


def test_q_lagging_88_degrees_reads_minus_2():
    assert np.allclose(iq_phase_errors_deg(*quadrature(88.0)), -2.0, atol=0.05)
    assert iq_error_deg(*quadrature(88.0)) == pytest.approx(2.0, abs=0.05)


def test_q_leading_is_a_large_error():
    assert iq_error_deg(*quadrature(-90.0)) == pytest.approx(180.0, abs=0.05)
    assert iq_error_deg(*quadrature(-88.0)) > 150.0


def test_signed_error_wraps_to_half_a_turn():
    assert np.allclose(iq_phase_errors_deg(*quadrature(-10.0)), -100.0, atol=0.05)
    assert np.allclose(iq_phase_errors_deg(*quadrature(-100.0)), 170.0, atol=0.05)


def test_swapped_q_polarity_is_a_large_error():
    t, ip, in_, qp, qn = quadrature(90.0)
    assert iq_error_deg(t, ip, in_, qp, qn) < 0.05
    assert iq_error_deg(t, ip, in_, qn, qp) == pytest.approx(180.0, abs=0.05)


def test_unequal_duty_does_not_move_iq():
    assert iq_error_deg(*quadrature(91.0, duty=0.47)) == pytest.approx(1.0, abs=0.05)


def test_iq_raises_on_short_or_bad_record():
    t, ip, in_, qp, qn = quadrature(90.0, stop=0.15e-9)
    with pytest.raises(ValueError):
        iq_error_deg(t, ip, in_, qp, qn)
    t, ip, in_, qp, qn = quadrature(90.0)
    qp = qp.copy()
    qp[100] = np.nan
    with pytest.raises(ValueError):
        iq_error_deg(t, ip, in_, qp, qn)
    with pytest.raises(ValueError):
        iq_error_deg(t, ip, in_, np.full_like(qp, 1.2), qn)


def test_duty_45_percent():
    t = uneven_time(4e-9, 0.5e-12)
    vp, vn = cml(t, F_OUT, 10.0, duty=0.45)
    low, high = duty_pct(t, vp, vn)
    assert low == pytest.approx(45.0, abs=0.1)
    assert high == pytest.approx(45.0, abs=0.1)
    low, high = duty_pct(t, vn, vp)
    assert low == pytest.approx(55.0, abs=0.1)
    assert high == pytest.approx(55.0, abs=0.1)


def test_duty_does_not_depend_on_where_the_record_starts():
    for phase in (10.0, 100.0, 200.0, 300.0):
        t = uneven_time(4e-9, 0.5e-12)
        vp, vn = cml(t, F_OUT, phase, duty=0.45)
        assert np.allclose(duty_cycles_pct(t, vp, vn), 45.0, atol=0.1)


def test_duty_reports_the_spread():
    t = uneven_time(4e-9, 0.5e-12)
    vp, vn = cml(t, F_OUT, 10.0, duty=0.49)
    late = t > 2e-9
    vp2, vn2 = cml(t, F_OUT, 10.0, duty=0.515)
    vp = np.where(late, vp2, vp)
    vn = np.where(late, vn2, vn)
    low, high = duty_pct(t, vp, vn)
    assert low == pytest.approx(49.0, abs=0.1)
    assert high == pytest.approx(51.5, abs=0.1)


def test_duty_follows_a_frequency_step():
    t = uneven_time(4e-9, 0.5e-12)
    phase = np.where(t < 2e-9, 5e9 * t, 10.0 + 4e9 * (t - 2e-9))
    vp, vn = cml(phase, 1.0, 0.0, duty=0.48)
    assert np.allclose(duty_cycles_pct(t, vp, vn), 48.0, atol=0.1)


def test_duty_extremes_in_both_orders():
    t = uneven_time(3e-9, 0.5e-12)
    first = (t, *cml(t, F_OUT, 0.0, duty=0.485))
    second = (t, *cml(t, F_OUT, 90.0, duty=0.512))
    for outputs in ({"out_i": first, "out_q": second}, {"out_q": second, "out_i": first}):
        low, high, low_name, high_name = duty_extremes(outputs)
        assert low == pytest.approx(48.5, abs=0.1)
        assert high == pytest.approx(51.2, abs=0.1)
        assert (low_name, high_name) == ("out_i", "out_q")


def test_duty_raises():
    with pytest.raises(ValueError):
        duty_extremes({})
    t = uneven_time(0.15e-9, 0.5e-12)
    with pytest.raises(ValueError):
        duty_pct(t, *cml(t, F_OUT, 0.0))
