import argparse
import math
import os
import resource
import sys

import numpy as np

from pll import loopnoise, noise, oscfit, oscnoise
from pll.decks import Setup, side_by_side
from pll.model import F_REF, RATIO, measure_filter, measure_phase_detector, measure_pump

# Assumed reference floor, printed with its own jitter and kept out of the row. No bench measures the
# reference, which comes from off the chip.
REFERENCE_FLOOR_DBC = -150.0

ESTIMATE = ("# estimate: ngspice has no periodic noise analysis and its devices are silent in a transient, "
            "so the jitter comes from simulated sensitivities and device noise")


# LOCK POINT

def measure_oscillator(setup, target):
    """Band and VCTRL of lock and Kvco there, from the bank and the lock band's tuning curve."""
    bank = oscfit.read_bank(setup, oscfit.BANK_SAMPLE)
    band = int(np.argmin(np.abs(oscfit.bank_estimate(bank) - target)))
    curves = {}

    # The fit can place lock in a band next to the one nearest the target at VPRESET, whose curve is then
    # measured and the fit repeated on it.
    for _ in range(2):
        decks = [oscfit.curve_deck(setup, band, volts) for volts in oscfit.CURVE_VOLTS]
        curves[band] = [oscfit.curve_frequency(rises) for rises in oscfit.run_decks(setup, decks)]
        params = oscfit.fit_static(bank, band, oscfit.CURVE_VOLTS, curves[band])
        lock_band, vctrl = oscfit.lock_point(params, target)
        if lock_band == band:
            return {"params": params, "band": band, "vctrl": vctrl, "curve_hz": curves[band],
                    "kvco": float(oscfit.kvco(params, band, vctrl))}
        band = lock_band
    raise RuntimeError(f"the fitted lock band moved from one measured curve to another ({sorted(curves)})")


def lock_point(oscillator, pump, loop_filter, detector):
    vctrl = oscillator["vctrl"]
    up = float(np.interp(vctrl, pump["volts"], pump["up"]))
    down = float(np.interp(vctrl, pump["volts"], pump["down"]))
    return {"band": oscillator["band"], "vctrl": vctrl, "f_osc": RATIO * F_REF, "kvco": oscillator["kvco"],
            "icp": (up + down) / 2, "icp_up": up, "icp_down": down, "r": loop_filter["r"], "c1": loop_filter["c1"],
            "c2": loop_filter["c2"], "c_vctrl": pump["cap"], "reset_pulse": detector["reset_pulse"],
            "f_ref": F_REF, "ratio": RATIO}


def measure_lock(setup):
    tasks = {"oscillator": lambda: measure_oscillator(setup, RATIO * F_REF), "pump": lambda: measure_pump(setup),
             "filter": lambda: measure_filter(setup), "detector": lambda: measure_phase_detector(setup)}
    found = side_by_side(tasks)
    lock = lock_point(found["oscillator"], found["pump"], found["filter"], found["detector"])
    fit_error = max(abs(float(oscfit.model_frequency(found["oscillator"]["params"], lock["band"], volts)) / hz - 1)
                    for volts, hz in zip(oscfit.CURVE_VOLTS, found["oscillator"]["curve_hz"]))
    return lock, fit_error


def reference_source(floor_dbc=REFERENCE_FLOOR_DBC):
    freqs = np.array(noise.PLOT_RANGE)
    return {"name": "reference", "kind": "reference_phase", "freqs": freqs,
            "psd": np.full(2, 2 * 10 ** (floor_dbc / 10)), "note": "assumed flat floor at 312.5 MHz"}


# PRINTOUT

def checked_figures(figures, owner, earlier):
    if not isinstance(figures, dict):
        raise RuntimeError(f"{owner} returned figures of type {type(figures).__name__}")
    for name, value in figures.items():
        if not isinstance(name, str) or not name.replace("_", "").isalnum():
            raise RuntimeError(f"{owner} returned a figure named {name!r}")
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
                or not math.isfinite(value):
            raise RuntimeError(f"{owner} returned {name} = {value!r}")
        if name in earlier:
            raise RuntimeError(f"{owner} returned {name}, which another module gave as well")
    return figures


def lock_lines(lock, fit_error):
    return [f"lock_band = {lock['band']}", f"lock_vctrl_v = {lock['vctrl']:.4f}",
            f"kvco_mhz_per_v = {lock['kvco'] / 1e6:.5g}", f"curve_fit_error_pct = {100 * fit_error:.3g}",
            f"icp_ua = {lock['icp'] * 1e6:.4g}", f"icp_up_ua = {lock['icp_up'] * 1e6:.4g}",
            f"icp_dn_ua = {lock['icp_down'] * 1e6:.4g}", f"filter_r_kohm = {lock['r'] / 1e3:.4g}",
            f"filter_c1_pf = {lock['c1'] * 1e12:.4g}", f"filter_c2_pf = {lock['c2'] * 1e12:.4g}",
            f"vctrl_cap_pf = {lock['c_vctrl'] * 1e12:.4g}", f"pfd_reset_pulse_ps = {lock['reset_pulse'] * 1e12:.4g}"]


def result_lines(result, loop, sources):
    lines = [ESTIMATE, f"jitter_rms_ps = {result['jitter_s'] * 1e12:.4g}"]
    for source in sources:
        name = source["name"]
        note = " ".join(str(source["note"]).split())
        lines += [f"# {name} ({source['kind']}): {note}",
                  f"jitter_{name}_fs = {result['source_jitter_s'][name] * 1e15:.4g}",
                  f"share_{name}_pct = {100 * result['shares'][name]:.4g}"]
    lines += [f"loop_crossover_mhz = {loop['crossover_hz'] / 1e6:.4g}",
              f"loop_phase_margin_deg = {loop['phase_margin_deg']:.3g}",
              f"loop_bandwidth_mhz = {loop['bandwidth_hz'] / 1e6:.4g}",
              f"loop_peaking_db = {loop['peaking_db']:.3g}"]
    return lines


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# BENCH

def main(argv=None):
    parser = argparse.ArgumentParser(description="Jitter budget of the 5 GHz output at the loop's lock point.")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/budget"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    args = parser.parse_args(argv)
    setup = Setup(args.out, args.corner)

    start = child_cpu()
    lock, fit_error = measure_lock(setup)
    print("\n".join(lock_lines(lock, fit_error)), flush=True)
    cpu = {"lock": child_cpu() - start}

    sources, figures = [], {}
    for name, module in (("osc_noise", oscnoise), ("loop_noise", loopnoise)):
        start = child_cpu()
        found, printed = module.measure(setup, lock)
        cpu[name] = child_cpu() - start
        sources += list(found)
        figures.update(checked_figures(printed, module.__name__, figures))

    result = noise.combine(lock, sources, reference=reference_source())
    loop = noise.loop_figures(lock)
    noise.write_spectra(setup.folder / "budget_spectra.csv", result)

    lines = [f"{name} = {value:.6g}" for name, value in figures.items()] + result_lines(result, loop, sources)
    lines += ["# assumed reference floor, not in jitter_rms_ps",
              f"reference_floor_assumed_dbc_hz = {REFERENCE_FLOOR_DBC:g}",
              f"reference_jitter_assumed_fs = {result['reference_jitter_s'] * 1e15:.4g}"]
    lines += [f"{name}_cpu_s = {seconds:.4g}" for name, seconds in cpu.items()]
    names = [line.split(" = ")[0] for line in lock_lines(lock, fit_error) + lines if not line.startswith("#")]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise RuntimeError(f"figures printed twice: {', '.join(repeated)}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
