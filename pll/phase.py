import numpy as np

from pll.edges import periods
from pll.wave import numbers


def _edges(times, name, minimum=1):
    times = numbers(times, name, minimum)
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{name} are not strictly increasing")
    return times


# PHASE ERROR

def phase_errors(ref_edges, div_edges):
    """Pair each REF edge with the nearest DIV edge within half a reference period.

    Returns (times, errors) with times the REF edges and errors t_div - t_ref, positive when DIV lags.
    """
    ref = _edges(ref_edges, "REF edges", minimum=2)
    div = _edges(div_edges, "DIV edges")
    half = 0.5 * np.median(periods(ref))

    after = np.clip(np.searchsorted(div, ref), 0, div.size - 1)
    before = np.clip(after - 1, 0, div.size - 1)
    nearest = np.where(np.abs(div[before] - ref) <= np.abs(div[after] - ref), before, after)
    errors = div[nearest] - ref
    paired = np.abs(errors) < half
    if not np.any(paired):
        raise ValueError("no REF edge has a DIV edge within half a reference period")
    return ref[paired], errors[paired]


def settle_time(times, errors, band, start=0.0):
    """Time of the first sample from which every later sample stays within band of the final value.

    The final value is the mean of the last quarter of the samples at or after start.
    """
    times = _edges(times, "times")
    errors = numbers(errors, "errors")
    if errors.size != times.size:
        raise ValueError(f"{errors.size} errors for {times.size} times")
    band = float(band)
    if not np.isfinite(band) or band <= 0:
        raise ValueError("band must be positive")

    keep = times >= start
    times, errors = times[keep], errors[keep]
    if times.size < 9:
        raise ValueError(f"{times.size} samples after start, needs at least 9")
    final = errors[-(times.size // 4):].mean()
    outside = np.nonzero(np.abs(errors - final) > band)[0]
    if outside.size and outside[-1] == times.size - 1:
        raise ValueError("last sample is outside the band, not settled")
    first = outside[-1] + 1 if outside.size else 0
    following = times.size - 1 - first
    if following < 8:
        raise ValueError(f"only {following} samples follow the settling point, needs 8")
    return times[first]


def static_error(errors, last):
    """Mean of the last `last` phase errors."""
    last = int(last)
    if last < 1:
        raise ValueError("last must be at least 1")
    errors = numbers(errors, "errors", minimum=last)
    return errors[-last:].mean()


# CYCLE COUNTS

def cycle_counts(fast_edges, slow_edges):
    """Fast edges in each interval [slow_i, slow_i+1)."""
    slow = _edges(slow_edges, "slow edges", minimum=2)
    fast = np.asarray(fast_edges, dtype=float)
    if fast.size:
        fast = _edges(fast, "fast edges")
    positions = np.searchsorted(fast, slow, side="left")
    return np.diff(positions)


def count_errors(fast_edges, slow_edges, ratio):
    return int(np.count_nonzero(cycle_counts(fast_edges, slow_edges) != int(ratio)))


# CORRECTION SIGN

def sign_errors(errors, corrections, deadband):
    """Cycles outside the deadband whose correction does not share the sign of the phase error.

    A positive error (DIV lagging) must raise the control voltage. A zero correction counts as wrong.
    """
    errors = numbers(errors, "errors")
    corrections = numbers(corrections, "corrections")
    if errors.size != corrections.size:
        raise ValueError(f"{errors.size} errors for {corrections.size} corrections")
    deadband = float(deadband)
    if not np.isfinite(deadband) or deadband < 0:
        raise ValueError("deadband must be zero or positive")
    judged = np.abs(errors) > deadband
    wrong = np.sign(corrections) != np.sign(errors)
    return int(np.count_nonzero(judged & wrong))
