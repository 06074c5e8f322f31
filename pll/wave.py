from pathlib import Path

import numpy as np


def series(t, *signals, minimum=2):
    """Return time and signals as float arrays, checked for length, finiteness and increasing time."""
    time = _vector(t, "time")
    if time.size < minimum:
        raise ValueError(f"record has {time.size} samples, needs at least {minimum}")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    arrays = [time]
    for index, signal in enumerate(signals):
        values = _vector(signal, f"signal {index + 1}")
        if values.size != time.size:
            raise ValueError(f"signal {index + 1} has {values.size} samples, time has {time.size}")
        arrays.append(values)
    return arrays


def numbers(x, name, minimum=1):
    """Return a finite 1-D float array of at least minimum entries."""
    array = _vector(x, name)
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} entries, needs at least {minimum}")
    return array


def _vector(x, name):
    try:
        array = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    names = lines[0]
    if names[0].lower() != "time" or any(_is_number(name) for name in names):
        raise ValueError(f"{path}: first line is not a header starting with time")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column names (complex vectors are not supported)")

    rows = lines[1:]
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, needs at least 2")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise ValueError(f"{path}: line {number} has {len(row)} fields, header has {len(names)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError(f"{path}: non-numeric field in data") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite value in data")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise ValueError(f"{path}: time goes backwards")

    # ngspice writes a breakpoint twice, before and after the step: keep the later row.
    keep = np.append(steps > 0, True)
    data = data[keep]
    if len(data) < 2:
        raise ValueError(f"{path}: fewer than 2 distinct time points")
    return {name: data[:, column] for column, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
