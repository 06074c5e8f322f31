import numpy as np
import pytest
from conftest import uneven_time

from pll.spur import spur_dbc

F_CARRIER = 10e9
F_REF = 312.5e6


def tone(t, upper_dbc, lower_dbc, carrier=F_CARRIER):
    upper, lower = 10 ** (upper_dbc / 20), 10 ** (lower_dbc / 20)
    return (0.6 + 0.3 * np.cos(2 * np.pi * carrier * t)
            + 0.3 * upper * np.cos(2 * np.pi * (carrier + F_REF) * t + 0.3)
            + 0.3 * lower * np.cos(2 * np.pi * (carrier - F_REF) * t + 1.1))


@pytest.fixture(scope="module")
def time():
    return uneven_time(20e-9, 1e-12)


def test_larger_sideband_in_both_orders(time):
    assert spur_dbc(time, tone(time, -40, -46), F_CARRIER, F_REF) == pytest.approx(-40, abs=0.5)
    assert spur_dbc(time, tone(time, -46, -40), F_CARRIER, F_REF) == pytest.approx(-40, abs=0.5)


def test_level_scales(time):
    assert spur_dbc(time, tone(time, -34, -70), F_CARRIER, F_REF) == pytest.approx(-34, abs=0.5)
    assert spur_dbc(time, tone(time, -70, -60), F_CARRIER, F_REF) == pytest.approx(-60, abs=0.5)


def test_carrier_between_bins(time):
    carrier = F_CARRIER + 0.4 * F_REF / 6
    assert spur_dbc(time, tone(time, -40, -46, carrier), F_CARRIER, F_REF) == pytest.approx(-40, abs=0.5)


def test_phase_modulated_square_wave(time):
    beta = 2 * 10 ** (-50 / 20)
    phase = 2 * np.pi * 5e9 * time + beta * np.sin(2 * np.pi * F_REF * time)
    square = 0.9 + 0.3 * np.tanh(6 * np.cos(phase))
    assert spur_dbc(time, square, 5e9, F_REF) == pytest.approx(-50, abs=0.5)


def test_short_record_raises():
    t = uneven_time(3.5 / F_REF, 1e-12)
    with pytest.raises(ValueError):
        spur_dbc(t, tone(t, -40, -46), F_CARRIER, F_REF)


def test_carrier_must_be_the_largest_line(time):
    with pytest.raises(ValueError):
        spur_dbc(time, tone(time, 6, -40), F_CARRIER, F_REF)
    with pytest.raises(ValueError):
        spur_dbc(time, tone(time, -40, -46), 8e9, F_REF)
    with pytest.raises(ValueError):
        spur_dbc(time, 0.6 + 1e-3 * np.sin(2 * np.pi * 3e9 * time), F_CARRIER, F_REF)


def test_bad_input_raises(time):
    v = tone(time, -40, -46)
    v[10] = np.nan
    with pytest.raises(ValueError):
        spur_dbc(time, v, F_CARRIER, F_REF)
    with pytest.raises(ValueError):
        spur_dbc(time, tone(time, -40, -46), F_REF, F_CARRIER)
    with pytest.raises(ValueError):
        spur_dbc(time[:-1], tone(time, -40, -46), F_CARRIER, F_REF)
