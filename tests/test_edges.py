import numpy as np
import pytest
from conftest import cml, uneven_time

from pll.edges import crossings, differential_crossings, frequency, periods
from pll.wave import read_wrdata


def test_sine_rise_and_fall():
    t = uneven_time(10e-9, 2e-12)
    v = 0.6 + 0.5 * np.sin(2 * np.pi * 1e9 * t)
    rise = crossings(t, v, 0.6, "rise")
    fall = crossings(t, v, 0.6, "fall")
    assert np.allclose(rise, np.arange(1, 10) * 1e-9, rtol=0, atol=1e-15)
    assert np.allclose(fall, np.arange(0, 10) * 1e-9 + 0.5e-9, rtol=0, atol=1e-15)
    assert np.allclose(crossings(t, v, 0.6, "rise", hyst=0.2), rise, rtol=0, atol=1e-18)
    assert np.allclose(crossings(t, v, 0.6, "fall", hyst=0.2), fall, rtol=0, atol=1e-18)


def test_level_above_middle():
    t = np.linspace(0, 4e-9, 4001)
    v = np.abs(((t * 1e9) % 2) - 1)          # triangle, 0 to 1, period 2 ns, falling from t = 0
    rise = crossings(t, v, 0.75, "rise")
    fall = crossings(t, v, 0.75, "fall")
    assert np.allclose(rise, [1.75e-9, 3.75e-9], rtol=0, atol=1e-15)
    assert np.allclose(fall, [0.25e-9, 2.25e-9], rtol=0, atol=1e-15)


def test_hysteresis_ignores_ringing():
    sample = np.arange(2950)
    t = sample * 1e-12
    phase = sample % 1000
    v = np.where(phase < 500, 1.0, 0.0)
    ring = (phase >= 500) & (phase < 600)
    v[ring] += 0.55 * np.sin(2 * np.pi * 0.04 * (phase[ring] - 500))
    assert crossings(t, v, 0.5, "fall").size > 3
    fall = crossings(t, v, 0.5, "fall", hyst=0.2)
    assert np.allclose(fall, [0.4995e-9, 1.4995e-9, 2.4995e-9], rtol=0, atol=1e-15)
    assert np.allclose(crossings(t, v, 0.5, "rise", hyst=0.2), [0.9995e-9, 1.9995e-9], rtol=0, atol=1e-15)


def test_edge_starting_beyond_level_is_not_counted():
    t = np.linspace(0, 1e-9, 101)
    v = np.cos(2 * np.pi * 1e9 * t)
    assert crossings(t, v, 0.0, "rise").tolist() == pytest.approx([0.75e-9], abs=1e-13)
    assert crossings(t, v, 0.0, "fall").tolist() == pytest.approx([0.25e-9], abs=1e-13)


def test_differential_polarity():
    t = uneven_time(2e-9, 0.5e-12)
    vp, vn = cml(t, 5e9, phase_deg=45)
    rise = differential_crossings(t, vp, vn, "rise")
    assert np.allclose(rise, (np.arange(10) + 45 / 360) / 5e9, rtol=0, atol=1e-14)
    assert np.allclose(differential_crossings(t, vn, vp, "fall"), rise, rtol=0, atol=1e-18)


def test_ngspice_file_crossing(cases):
    data = read_wrdata(cases / "wrdata_ngspice_sine.txt")
    fall = crossings(data["time"], data["v(a)"], 0.0, "fall")
    assert fall.tolist() == pytest.approx([0.5e-9], abs=0.05e-12)


def test_frequency_and_periods():
    edges = np.arange(11) * 200e-12 + 17e-12
    assert frequency(edges) == pytest.approx(5e9, rel=1e-9)
    assert np.allclose(periods(edges), 200e-12, rtol=1e-9, atol=0)
    with pytest.raises(ValueError):
        frequency([1e-9])
    with pytest.raises(ValueError):
        periods([1e-9, 3e-9, 2e-9])


@pytest.mark.parametrize("args", [
    ([0, 1, 2], [0, 1], 0.5, "rise"),
    ([0, 1, 2], [0, np.nan, 1], 0.5, "rise"),
    ([0], [0], 0.5, "rise"),
    ([0, 1, 2], [0, 1, 0], 0.5, "up"),
    ([0, 2, 1], [0, 1, 0], 0.5, "rise"),
])
def test_bad_input_raises(args):
    with pytest.raises(ValueError):
        crossings(*args)
    with pytest.raises(ValueError):
        crossings([0, 1, 2], [0, 1, 0], 0.5, "rise", hyst=-0.1)
