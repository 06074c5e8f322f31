import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

CASES = Path(__file__).resolve().parent / "cases"


def cml(t, frequency, phase_deg=0.0, duty=0.5, vdd=1.2, swing=0.3):
    """Differential CML pair (vp, vn) with rounded edges, rising through zero at phase_deg."""
    threshold = np.cos(np.pi * duty)
    angle = 2 * np.pi * frequency * t - np.radians(phase_deg) - np.pi * duty
    shape = np.tanh(8.0 * (np.cos(angle) - threshold))
    middle = vdd - swing / 2
    return middle + swing / 2 * shape, middle - swing / 2 * shape


def uneven_time(stop, step, seed=7):
    """Strictly increasing times from 0 to stop with steps between 0.5 and 1.5 of step."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * stop / step) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


@pytest.fixture
def cases():
    return CASES
