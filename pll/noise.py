import csv
import math
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid
from scipy.optimize import brentq

BAND = 100e3, 100e6
PLOT_RANGE = 10e3, 1e9
POINTS_PER_DECADE = 200
OUTPUT_DIVIDE = 2
LOOP_KINDS = ("pump_current", "filter_voltage", "vco_frequency", "vco_phase", "detector_phase")
KINDS = LOOP_KINDS + ("output_phase",)
LOCK_KEYS = ("band", "vctrl", "f_osc", "kvco", "icp", "r", "c1", "c2", "c_vctrl", "reset_pulse", "f_ref", "ratio")
SOURCE_KEYS = ("name", "kind", "freqs", "psd", "note")

# A source must reach the band edges to within this fraction, so a grid that stops at 99.99999 MHz passes.
EDGE_TOLERANCE = 1e-6


# INPUT CHECKS

def checked_lock(lock):
    missing = [key for key in LOCK_KEYS if key not in lock]
    if missing:
        raise ValueError(f"the lock point lacks {', '.join(missing)}")
    for key in LOCK_KEYS:
        value = lock[key]
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise ValueError(f"lock point {key} is {value!r}, not a number")
        if not math.isfinite(value):
            raise ValueError(f"lock point {key} is not finite")
    for key in ("f_osc", "kvco", "icp", "r", "c1", "c2", "c_vctrl", "f_ref", "ratio"):
        if lock[key] <= 0:
            raise ValueError(f"lock point {key} must be positive, not {lock[key]}")
    return lock


def checked_source(source, kinds=KINDS):
    """A source's frequencies and PSD as float arrays, after every check of the interface."""
    if not isinstance(source, dict):
        raise ValueError(f"a source must be a dict, not {type(source).__name__}")
    missing = [key for key in SOURCE_KEYS if key not in source]
    if missing:
        raise ValueError(f"source {source.get('name', '?')} lacks {', '.join(missing)}")
    name = source["name"]
    if not isinstance(name, str) or not name or not name.replace("_", "").isalnum():
        raise ValueError(f"source name {name!r} must be a word of letters, digits and underscores")
    if source["kind"] not in kinds:
        raise ValueError(f"source {name} has kind {source['kind']!r}, not one of {', '.join(kinds)}")
    try:
        freqs = np.asarray(source["freqs"], dtype=float)
        psd = np.asarray(source["psd"], dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"source {name} holds a value that is not a number") from None
    if freqs.ndim != 1 or psd.ndim != 1 or freqs.size != psd.size:
        raise ValueError(f"source {name} has {freqs.size} frequencies and {psd.size} PSD values")
    if freqs.size < 2:
        raise ValueError(f"source {name} needs at least two points")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(psd))):
        raise ValueError(f"source {name} holds a value that is not finite")
    if np.any(freqs <= 0) or np.any(np.diff(freqs) <= 0):
        raise ValueError(f"source {name} needs positive, strictly ascending frequencies")
    # Log-log interpolation needs every value above zero.
    if np.any(psd <= 0):
        raise ValueError(f"source {name} has a PSD value at or below zero")
    if freqs[0] > BAND[0] * (1 + EDGE_TOLERANCE) or freqs[-1] < BAND[1] * (1 - EDGE_TOLERANCE):
        raise ValueError(f"source {name} covers {freqs[0]:.4g} to {freqs[-1]:.4g} Hz, not "
                         f"{BAND[0]:.4g} to {BAND[1]:.4g} Hz")
    return freqs, psd


def log_grid(low, high, per_decade=POINTS_PER_DECADE):
    decades = math.log10(high / low)
    count = int(round(decades * per_decade)) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def on_grid(freqs, psd, grid):
    """psd interpolated log-log onto grid, NaN where the grid leaves the source's own range."""
    grid = np.asarray(grid, dtype=float)
    inside = (grid >= freqs[0] * (1 - EDGE_TOLERANCE)) & (grid <= freqs[-1] * (1 + EDGE_TOLERANCE))
    values = np.full(grid.size, np.nan)
    clipped = np.clip(grid[inside], freqs[0], freqs[-1])
    values[inside] = np.exp(np.interp(np.log(clipped), np.log(freqs), np.log(psd)))
    return values


# LOOP

def filter_impedance(lock, s):
    """R in series with C1, in parallel with C2 and what the blocks add on VCTRL."""
    shunt = lock["c2"] + lock["c_vctrl"]
    series = lock["r"] + 1 / (s * lock["c1"])
    return series / (1 + s * shunt * series)


def open_loop(lock, freqs):
    s = 2j * np.pi * np.asarray(freqs, dtype=float)
    detector = lock["icp"] / (2 * np.pi)
    oscillator = 2 * np.pi * lock["kvco"]
    return detector * filter_impedance(lock, s) * oscillator / s / lock["ratio"]


def transfer(lock, kind, freqs):
    """|H|^2 from a source of the given kind to the phase of the 5 GHz output."""
    checked_lock(lock)
    freqs = np.asarray(freqs, dtype=float)
    s = 2j * np.pi * freqs
    gain = open_loop(lock, freqs)
    high_pass = 1 / (1 + gain)
    oscillator = 2 * np.pi * lock["kvco"] / s
    if kind == "pump_current":
        response = filter_impedance(lock, s) * oscillator * high_pass
    elif kind == "filter_voltage":
        # The resistor's voltage reaches VCTRL through the divider of its own branch and the shunt capacitance.
        shunt = lock["c2"] + lock["c_vctrl"]
        series = lock["r"] + 1 / (s * lock["c1"])
        response = (1 / (s * shunt)) / (1 / (s * shunt) + series) * oscillator * high_pass
    elif kind == "vco_frequency":
        response = 2 * np.pi / s * high_pass
    elif kind == "vco_phase":
        response = high_pass
    elif kind == "output_phase":
        return np.ones(freqs.size)
    elif kind in ("detector_phase", "reference_phase"):
        # Phase at the detector input, in reference cycles, is multiplied by N inside the loop's bandwidth.
        response = lock["ratio"] * gain * high_pass
    else:
        raise ValueError(f"no transfer for kind {kind!r}")
    return np.abs(response) ** 2 / OUTPUT_DIVIDE**2


def loop_figures(lock):
    """Crossover, phase margin, closed-loop -3 dB bandwidth and peaking of the loop at the lock point."""
    checked_lock(lock)

    def log_gain(log_f):
        return math.log(abs(complex(open_loop(lock, [math.exp(log_f)])[0])))

    low, high = math.log(1e3), math.log(10e9)
    if log_gain(low) < 0 or log_gain(high) > 0:
        raise ValueError("the open-loop gain does not cross unity between 1 kHz and 10 GHz")
    crossover = math.exp(brentq(log_gain, low, high, xtol=1e-12))
    margin = 180 + math.degrees(np.angle(open_loop(lock, [crossover])[0]))

    def closed(freqs):
        gain = open_loop(lock, freqs)
        return np.abs(gain / (1 + gain))

    grid = log_grid(1e3, 10e9)
    response = closed(grid)
    peak = int(np.argmax(response))
    below = np.nonzero(response[peak:] < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise ValueError("the closed loop does not fall 3 dB below 10 GHz")
    edge = peak + int(below[0])
    bandwidth = math.exp(brentq(lambda x: closed([math.exp(x)])[0] - 1 / math.sqrt(2),
                                math.log(grid[edge - 1]), math.log(grid[edge]), xtol=1e-12))
    return {"crossover_hz": crossover, "phase_margin_deg": margin, "bandwidth_hz": bandwidth,
            "peaking_db": 20 * math.log10(max(float(response[peak]), 1.0))}


# COMBINATION

def integrate(freqs, values):
    """Integral over frequency of values on a log grid, trapezoidal in log frequency."""
    return float(trapezoid(values * freqs, np.log(freqs)))


def combine(lock, sources, reference=None):
    """Each source's PSD at the 5 GHz output, its variance over BAND, the total and the rms jitter.

    reference is an optional phase noise of the reference (a source of kind reference_phase), which is
    carried through the loop and reported on its own, outside the total.
    """
    checked_lock(lock)
    if not sources:
        raise ValueError("no noise source was given")
    names = [source.get("name") if isinstance(source, dict) else None for source in sources]
    if len(set(names)) != len(names):
        raise ValueError(f"source names repeat: {names}")
    f_out = lock["f_osc"] / OUTPUT_DIVIDE
    grid = log_grid(*PLOT_RANGE)
    band = (grid >= BAND[0] * (1 - EDGE_TOLERANCE)) & (grid <= BAND[1] * (1 + EDGE_TOLERANCE))

    spectra, variance = {}, {}
    for source in sources:
        freqs, psd = checked_source(source)
        spectra[source["name"]] = on_grid(freqs, psd, grid) * transfer(lock, source["kind"], grid)
        inside = spectra[source["name"]][band]
        if np.any(np.isnan(inside)):
            raise ValueError(f"source {source['name']} has no value somewhere in the band")
        variance[source["name"]] = integrate(grid[band], inside)
    total = sum(variance.values())
    if not total > 0:
        raise ValueError("the sources give no phase noise in the band")

    result = {
        "grid": grid, "spectra": spectra, "variance": variance, "f_out": f_out,
        "total_psd": np.sum(list(spectra.values()), axis=0),
        "jitter_s": math.sqrt(total) / (2 * math.pi * f_out),
        "source_jitter_s": {name: math.sqrt(value) / (2 * math.pi * f_out) for name, value in variance.items()},
        "shares": {name: value / total for name, value in variance.items()},
    }
    if reference is not None:
        freqs, psd = checked_source(reference, kinds=("reference_phase",))
        shaped = on_grid(freqs, psd, grid) * transfer(lock, "reference_phase", grid)
        result["reference_jitter_s"] = math.sqrt(integrate(grid[band], shaped[band])) / (2 * math.pi * f_out)
    return result


# SPECTRA FILE

def write_spectra(path, result):
    names = list(result["spectra"])
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["freq_hz", "total", *names])
        for index, freq in enumerate(result["grid"]):
            row = [result["total_psd"][index], *(result["spectra"][name][index] for name in names)]
            writer.writerow([f"{freq:.6e}", *(f"{value:.6e}" for value in row)])


def read_spectra(path):
    """Frequencies and each column of a spectra file, in rad^2/Hz at the 5 GHz output."""
    path = Path(path)
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if len(rows) < 3 or rows[0][:2] != ["freq_hz", "total"] or len(rows[0]) < 3:
        raise ValueError(f"{path} is not a spectra file with a header, a total and a source")
    header = rows[0]
    if any(len(row) != len(header) for row in rows[1:]):
        raise ValueError(f"{path} has rows of the wrong length")
    try:
        table = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError:
        raise ValueError(f"{path} holds a value that is not a number") from None
    freqs = table[:, 0]
    if not np.all(np.isfinite(freqs)) or np.any(np.diff(freqs) <= 0):
        raise ValueError(f"{path} needs finite, ascending frequencies")
    return freqs, {name: table[:, column] for column, name in enumerate(header[1:], start=1)}
