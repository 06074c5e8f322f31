"""Second-order passive filter for a charge-pump loop, from the measured oscillator gain."""

import argparse
import math
import sys

import numpy as np


def design(icp, kvco_hz_per_v, ratio, crossover_hz, zero_fraction=0.25, c1_over_c2=15.0):
    """R, C1 and C2 for the crossover, the zero at zero_fraction of it and C1 = c1_over_c2 C2.

    With C1 = 15 C2 the pole sits at (1 + 15) wz, four times the crossover when the zero is at a quarter.
    """
    wc = 2 * math.pi * crossover_hz
    wz = zero_fraction * wc
    total = icp * kvco_hz_per_v / (ratio * wc**2) * magnitude_factor(wc, wz, (1 + c1_over_c2) * wz)
    c2 = total / (1 + c1_over_c2)
    c1 = total - c2
    return {"r_ohm": 1 / (wz * c1), "c1_f": c1, "c2_f": c2, "ctotal_f": total}


def magnitude_factor(wc, wz, wp):
    """|(1 + s/wz) / (1 + s/wp)| at the crossover, which sets Ctot for unity gain there."""
    return math.hypot(1, wc / wz) / math.hypot(1, wc / wp)


def open_loop(frequencies, icp, kvco_hz_per_v, ratio, r, c1, c2, detector_gain=1.0, fast=1.0, tau=0.0, delay=0.0):
    """Open-loop gain Icp Kvco Z(s) / (N s) with the filter's impedance Z.

    fast and tau give the varactor gates' slow bias, which passes only the share fast of a quick control step
    and the rest with the time constant tau. delay is the detector's sampling delay.
    """
    s = 2j * math.pi * np.asarray(frequencies, dtype=float)
    z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    gate = (1 + s * tau * fast) / (1 + s * tau)
    return detector_gain * icp * kvco_hz_per_v * gate * z * np.exp(-s * delay) / (ratio * s)


def crossover_and_margin(icp, kvco_hz_per_v, ratio, r, c1, c2, detector_gain=1.0, fast=1.0, tau=0.0, delay=0.0):
    frequencies = np.logspace(5, 9, 4001)
    gain = open_loop(frequencies, icp, kvco_hz_per_v, ratio, r, c1, c2, detector_gain, fast, tau, delay)
    index = int(np.argmin(np.abs(np.abs(gain) - 1)))
    return frequencies[index], 180 + math.degrees(np.angle(gain[index]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--icp", type=float, required=True, help="pump current, A")
    parser.add_argument("--kvco", type=float, required=True, help="oscillator gain at the lock point, Hz/V")
    parser.add_argument("--ratio", type=int, default=32)
    parser.add_argument("--crossover", type=float, default=10e6)
    parser.add_argument("--parasitic-c2", type=float, default=0.0, help="varactor and pump capacitance on VCTRL, F")
    args = parser.parse_args(argv)
    values = design(args.icp, args.kvco, args.ratio, args.crossover)
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    print(f"drawn_c2_f = {values['c2_f'] - args.parasitic_c2:.4g}")
    frequency, margin = crossover_and_margin(args.icp, args.kvco, args.ratio, values["r_ohm"], values["c1_f"], values["c2_f"])
    print(f"crossover_hz = {frequency:.4g}")
    print(f"phase_margin_deg = {margin:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
