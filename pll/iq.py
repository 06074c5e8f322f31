import numpy as np

from pll.edges import differential_crossings
from pll.wave import series


def _one_per_cycle(starts, edges, name):
    """For each whole cycle [starts_k, starts_k+1), the single edge that falls inside it."""
    if starts.size < 2:
        raise ValueError(f"{starts.size} rising crossings, needs 2 for one whole cycle")
    first = np.searchsorted(edges, starts[:-1], side="left")
    last = np.searchsorted(edges, starts[1:], side="left")
    count = last - first
    if np.any(count != 1):
        cycle = int(np.nonzero(count != 1)[0][0])
        raise ValueError(f"cycle starting at {starts[cycle]:.6g} s holds {count[cycle]} {name} edges, not 1")
    return edges[first]


# I/Q PHASE

def iq_phase_errors_deg(t, ip, in_, qp, qn, hyst=0.0):
    """Per I cycle, the phase by which Q lags I minus 90 degrees, wrapped to (-180, 180]."""
    t, ip, in_, qp, qn = series(t, ip, in_, qp, qn)
    i_rise = differential_crossings(t, ip, in_, "rise", hyst)
    q_rise = differential_crossings(t, qp, qn, "rise", hyst)
    q_edge = _one_per_cycle(i_rise, q_rise, "Q rising")
    lag = 360.0 * (q_edge - i_rise[:-1]) / np.diff(i_rise)
    error = lag - 90.0
    return np.where(error > 180.0, error - 360.0, error)


def iq_error_deg(t, ip, in_, qp, qn, hyst=0.0):
    """Worst absolute I/Q phase error over whole cycles, in degrees."""
    return float(np.max(np.abs(iq_phase_errors_deg(t, ip, in_, qp, qn, hyst))))


# DUTY CYCLE

def duty_cycles_pct(t, vp, vn, hyst=0.0):
    """Per whole cycle, the percentage of the period where vp > vn."""
    t, vp, vn = series(t, vp, vn)
    rise = differential_crossings(t, vp, vn, "rise", hyst)
    fall = differential_crossings(t, vp, vn, "fall", hyst)
    fall = _one_per_cycle(rise, fall, "falling")
    return 100.0 * (fall - rise[:-1]) / np.diff(rise)


def duty_pct(t, vp, vn, hyst=0.0):
    """(lowest, highest) duty cycle over whole cycles, in percent."""
    duty = duty_cycles_pct(t, vp, vn, hyst)
    return float(duty.min()), float(duty.max())


def duty_extremes(outputs, hyst=0.0):
    """Over several outputs {name: (t, vp, vn)}: (lowest, highest, name of lowest, name of highest)."""
    if not outputs:
        raise ValueError("no outputs given")
    lowest = highest = None
    for name, (t, vp, vn) in outputs.items():
        low, high = duty_pct(t, vp, vn, hyst)
        if lowest is None or low < lowest[0]:
            lowest = (low, name)
        if highest is None or high > highest[0]:
            highest = (high, name)
    return lowest[0], highest[0], lowest[1], highest[1]
