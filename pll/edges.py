import numpy as np

from pll.wave import numbers, series


def crossings(t, v, level, edge, hyst=0.0):
    """Times where v crosses level on the given edge ('rise' or 'fall'), linearly interpolated.

    With hyst > 0 an edge counts only once the signal has been beyond level - hyst (rise) or
    level + hyst (fall) and then reaches the far side of the band. The time given is that of the
    last crossing of level before the far side is reached, so ringing inside the band adds no edge.
    """
    t, v = series(t, v)
    level, hyst = float(level), float(hyst)
    if not np.isfinite(level):
        raise ValueError("level is not finite")
    if not np.isfinite(hyst) or hyst < 0:
        raise ValueError("hyst must be zero or positive")
    if edge == "fall":
        v, level = -v, -level
    elif edge != "rise":
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    # SCHMITT STATE
    state = np.zeros(v.size, dtype=int)
    state[v < level - hyst] = -1
    state[v >= level + hyst] = 1
    known = np.where(state != 0, np.arange(v.size), 0)
    np.maximum.accumulate(known, out=known)
    state = state[known]
    arrivals = np.nonzero((state[:-1] == -1) & (state[1:] == 1))[0] + 1

    # INTERPOLATED LEVEL CROSSINGS
    upward = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    chosen = upward[np.searchsorted(upward, arrivals, side="left") - 1]
    v0, v1 = v[chosen], v[chosen + 1]
    t0, t1 = t[chosen], t[chosen + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def differential_crossings(t, vp, vn, edge, hyst=0.0):
    """Crossings of vp - vn through zero."""
    t, vp, vn = series(t, vp, vn)
    return crossings(t, vp - vn, 0.0, edge, hyst)


def periods(times):
    times = numbers(times, "edge times", minimum=2)
    spacing = np.diff(times)
    if np.any(spacing <= 0):
        raise ValueError("edge times are not strictly increasing")
    return spacing


def frequency(times):
    """Mean frequency over the whole periods between the first and last edge."""
    times = numbers(times, "edge times", minimum=2)
    periods(times)
    return (times.size - 1) / (times[-1] - times[0])
