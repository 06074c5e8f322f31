import math

import numpy as np
from scipy.signal.windows import blackmanharris

from pll.wave import series

MINIMUM_OFFSET_PERIODS = 4
OVERSAMPLING = 16   # resampled rate against carrier plus offset, at least
MAXIMUM_RATE = 64   # the same, at most, however fine the simulator steps


def spur_dbc(t, v, f_carrier, f_offset):
    """Larger of the two sidebands at f_carrier +- f_offset against the carrier, in dBc.

    The last whole number of offset periods is resampled uniformly, windowed (Blackman-Harris)
    and transformed. The span holds a whole number of offset periods, so each sideband lies a
    whole number of bins from the carrier and both read the same scalloping, which cancels.
    """
    t, v = series(t, v)
    f_carrier, f_offset = float(f_carrier), float(f_offset)
    if not (np.isfinite(f_carrier) and np.isfinite(f_offset)) or not 0 < f_offset < f_carrier:
        raise ValueError("frequencies must satisfy 0 < f_offset < f_carrier")

    # WHOLE OFFSET PERIODS
    cycles = math.floor((t[-1] - t[0]) * f_offset * (1 + 1e-9))
    if cycles < MINIMUM_OFFSET_PERIODS:
        raise ValueError(f"record holds {cycles} offset periods, needs {MINIMUM_OFFSET_PERIODS}")
    span = cycles / f_offset
    step = np.median(np.diff(t))
    rate = min(max(OVERSAMPLING, 1.0 / (step * (f_carrier + f_offset))), MAXIMUM_RATE)
    points = 2 * math.ceil(0.5 * span * rate * (f_carrier + f_offset))
    grid = t[-1] - span + np.arange(points) * (span / points)
    samples = np.interp(grid, t, v)

    # SPECTRUM
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * blackmanharris(points, sym=False)))
    expected = int(round(f_carrier * span))
    near = slice(max(expected - 2 * cycles, 1), min(expected + 2 * cycles + 1, spectrum.size))
    carrier = near.start + int(np.argmax(spectrum[near]))
    if abs(carrier - expected) > cycles // 2:
        raise ValueError("the carrier is not the largest line near f_carrier")
    if carrier - cycles < 1 or carrier + cycles >= spectrum.size:
        raise ValueError("a sideband falls outside the resampled spectrum")
    if spectrum[carrier] <= 10 * np.median(spectrum[near]):
        raise ValueError("no carrier line stands out near f_carrier")

    sideband = max(spectrum[carrier - cycles], spectrum[carrier + cycles])
    return 20.0 * math.log10(sideband / spectrum[carrier])
