"""Bank curves of the transistor oscillator at one corner, fitted to the parameters of model/osc.va."""

import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from pll import edges, wave

VPRESET = 0.575
F_SCALE = 10e9
BAND_ORDER = (8, 9, 10, 11, 12, 13, 14, 15, 7, 6, 5, 4, 3, 2, 1, 0)
CURVE_VOLTS = (0.30, 0.40, 0.50, 0.575, 0.65, 0.75, 0.85)
T_START = 2.5e-9
T_SEGMENT = 1.6e-9
T_WINDOW = 0.6e-9
BIT_EDGE = 100e-12
STEP_FROM = 0.545
STEP_TO = 0.605
STEP_AT = 3e-9
STEP_WINDOW = 2e-9
STEP_WINDOWS = 13
STEP_FIRST = STEP_AT + 0.4e-9
STEP_STOP = STEP_FIRST + STEP_WINDOWS * STEP_WINDOW + 0.1e-9
BANK_GROUPS = 4
# Bands of even parity, in which each bit is open in half the bands and every pair of bits is balanced,
# so the bit weights come out as from the whole bank. Each band keeps the deck position that it has in
# the whole bank's decks, after a neighbour of the band it followed there.
BANK_SAMPLE = ((9, 12, 6, 3), (10, 15, 5, 0))
CHECK_VOLTS = (0.35, VPRESET, 0.80)
WORKERS = max(1, min(8, os.cpu_count() or 1))


# The I/Q divider and its buffers, each buffer output carrying an estimate of the output buffer's pair
# and the halver's coupled clock gates.
IQ_LOAD = """xiq vdd 0 p n ip in qp qn icml_iq iqdiv
xbufi vdd 0 ip in bip bin icml_bi buf1
xbufq vdd 0 qp qn bqp bqn icml_bq buf1
cobip bip 0 50f
cobin bin 0 50f
cobqp bqp 0 50f
cobqn bqn 0 50f
"""


# TRANSISTOR OSCILLATOR

def band_bits(band):
    if not 0 <= int(band) <= 15:
        raise ValueError(f"band {band} is outside 0 to 15")
    return [(int(band) >> bit) & 1 for bit in range(4)]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.5e} {v:.5f}" for t, v in points) + ")"


def bit_sources(bands, vdd):
    """One PWL source a bit, holding each band for one segment after the start."""
    lines = []
    for bit in range(4):
        points = [(0.0, vdd * band_bits(bands[0])[bit])]
        for index in range(1, len(bands)):
            at = T_START + index * T_SEGMENT
            points += [(at, points[-1][1]), (at + BIT_EDGE, vdd * band_bits(bands[index])[bit])]
        lines.append(f"vb{bit} b{bit} 0 {pwl(points)}")
    return "\n".join(lines)


def oscillator_deck(bits, control, stop, output, filtered=True):
    """Oscillator, coil, bias, the I/Q divider and its two buffers, with the given bit and control sources.

    The buffers matter: without them the divider's latch nodes sit higher and the tank runs 0.5 % fast. Each
    buffer output carries an estimate of the output buffer's pair and the halver's coupled clock gates.

    With filtered set, VCTRL is fed through the loop filter's zero resistor and carries its drawn shunt
    capacitor, as in the loop. The varactors' RF current on a stiff VCTRL raised the tank 0.33 %.
    """
    if filtered:
        feed = f"""vctl vsrc 0 {control}
xrfeed vsrc vctrl 0 rppd w=2u l=26u b=0
xcfeed vctrl 0 cap_cmim w=23.6u l=23.6u"""
    else:
        feed = f"vctl vctrl 0 {control}"
    return f"""
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
{feed}
{bits}
xbias vdd 0 en itail vbase icml_iq icml_bi icml_bq icml_oi icml_oq icml_h1 icml_h2 icml_h3 icml_c2c
+ icp ifol_cp ifol_cal ifol_pre iwin bias
xcoil p n vdd 0 coil
xvco vdd 0 vctrl b3 b2 b1 b0 p n itail vbase vco
{IQ_LOAD}.ic v(p)={{vdd + 0.05}} v(n)={{vdd - 0.05}}
.tran 2p {stop:.5e}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {output}.dat v(p) v(n)
.endc
"""


def run_decks(setup, decks):
    """Run (name, body) decks side by side, one ngspice thread each, and return the tank rises of each."""
    def one(job):
        name, body = job
        setup.run(name, body)
        return tank_edges(setup, name)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(one, decks))


def tank_edges(setup, name):
    data = wave.read_wrdata(setup.folder / f"{name}.dat")
    return edges.differential_crossings(data["time"], data["v(p)"], data["v(n)"], "rise", hyst=0.05)


def window_frequency(rises, start, stop):
    inside = rises[(rises >= start) & (rises <= stop)]
    if inside.size < 3:
        raise RuntimeError(f"fewer than 3 tank cycles between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return (inside.size - 1) / (inside[-1] - inside[0])


def read_bank(setup, groups, vctrl=VPRESET):
    """Frequency of each band in groups at one static control voltage, a deck a group stepping through it."""
    decks = []
    for index, bands in enumerate(groups):
        name = f"osc_bank_{vctrl:.3f}_{index}"
        stop = T_START + len(bands) * T_SEGMENT
        decks.append((name, oscillator_deck(bit_sources(bands, setup.vdd), vctrl, stop, name)))
    found = {}
    for bands, rises in zip(groups, run_decks(setup, decks)):
        for index, band in enumerate(bands):
            end = T_START + (index + 1) * T_SEGMENT
            found[band] = window_frequency(rises, end - T_WINDOW, end)
    return found


def band_frequencies(setup, vctrl=VPRESET):
    """Every band's frequency at one static control voltage."""
    found = read_bank(setup, [BAND_ORDER[index::BANK_GROUPS] for index in range(BANK_GROUPS)], vctrl)
    return [found[band] for band in range(16)]


def curve_deck(setup, band, vctrl):
    name = f"osc_b{band}_{vctrl:.3f}"
    return name, oscillator_deck(bit_sources([band], setup.vdd), vctrl, T_START + T_SEGMENT, name)


def curve_frequency(rises):
    return window_frequency(rises, T_START + T_SEGMENT - T_WINDOW, T_START + T_SEGMENT)


def tuning_curve(setup, band, volts=CURVE_VOLTS):
    """Free-running frequency in one band at each static control voltage."""
    found = run_decks(setup, [curve_deck(setup, band, v) for v in volts])
    return [curve_frequency(rises) for rises in found]


def step_deck(setup, band, low=STEP_FROM, high=STEP_TO):
    name = f"osc_step_b{band}"
    ramp = pwl([(0, low), (STEP_AT, low), (STEP_AT + 0.2e-9, high), (STEP_STOP, high)])
    return name, oscillator_deck(bit_sources([band], setup.vdd), ramp, STEP_STOP, name, filtered=False)


def step_windows(rises):
    """Frequency in windows after a control step, which shows the varactor gates' slow bias."""
    starts = STEP_FIRST + STEP_WINDOW * np.arange(STEP_WINDOWS)
    times = starts + 0.5 * STEP_WINDOW - STEP_AT
    freqs = [window_frequency(rises, start, start + STEP_WINDOW) for start in starts]
    return times, np.array(freqs)


# FREQUENCY EQUATION

def bit_levels(band):
    return np.array(band_bits(band), dtype=float)


def model_frequency(params, band, vctrl, gate=None):
    """The equation of model/osc.va: (F_SCALE / f)^2 = c0 - sum(bit d) - a tanh((v - vm) / vw).

    gate is the varactors' slow control level, which equals vctrl when the bias has settled.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    gate = vctrl if gate is None else np.asarray(gate, dtype=float)
    bank = float(np.dot(bit_levels(band), params["d"]))
    coupled = params["fast"] * vctrl + (1 - params["fast"]) * gate
    varactor = params["a"] * np.tanh((coupled - params["vm"]) / params["vw"])
    return F_SCALE / np.sqrt(params["c0"] - bank - varactor)


def bank_points(band_freqs):
    """Bands and frequencies from a mapping of band to frequency, or a sequence of all 16 in band order."""
    if not isinstance(band_freqs, dict):
        band_freqs = list(band_freqs)
        if len(band_freqs) != 16:
            raise ValueError("a bank given in band order must hold 16 frequencies")
        band_freqs = dict(enumerate(band_freqs))
    bands = sorted(band_freqs)
    for band in bands:
        band_bits(band)
    freqs = np.array([band_freqs[band] for band in bands], dtype=float)
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise ValueError("band frequencies must be positive numbers")
    bits = np.array([bit_levels(band) for band in bands])
    if np.linalg.matrix_rank(np.column_stack([np.ones(len(bands)), bits])) < 5:
        raise ValueError(f"bands {bands} do not separate the four bit weights")
    return bands, bits, freqs


def bank_estimate(band_freqs):
    """Every band's frequency at the bank's control voltage from the bit weights of the measured bands."""
    _, bits, freqs = bank_points(band_freqs)
    columns = np.column_stack([np.ones(len(bits)), -bits])
    solution, *_ = np.linalg.lstsq(columns, (F_SCALE / freqs) ** 2, rcond=None)
    levels = np.column_stack([np.ones(16), -np.array([bit_levels(band) for band in range(16)])])
    return F_SCALE / np.sqrt(levels @ solution)


def fit_static(band_freqs, curve_band, curve_volts, curve_freqs):
    """c0, the four bit weights and the varactor's tanh from the bank at VPRESET and one band's curve.

    band_freqs maps each measured band to its frequency, or lists all 16 in band order.
    """
    _, bank_bits, bank_freqs = bank_points(band_freqs)
    curve_freqs = np.asarray(curve_freqs, dtype=float)
    curve_volts = np.asarray(curve_volts, dtype=float)
    if curve_freqs.size != curve_volts.size or curve_volts.size < 4:
        raise ValueError("the tuning curve needs at least 4 points with one frequency each")
    if not np.all(np.isfinite(curve_freqs)) or np.any(curve_freqs <= 0):
        raise ValueError("tuning curve frequencies must be positive")

    curve_bits = np.tile(bit_levels(curve_band), (curve_volts.size, 1))
    bits = np.vstack([bank_bits, curve_bits])
    volts = np.concatenate([np.full(len(bank_bits), VPRESET), curve_volts])
    target = np.concatenate([(F_SCALE / bank_freqs) ** 2, (F_SCALE / curve_freqs) ** 2])

    def residual(shape):
        vm, vw = shape
        columns = np.column_stack([np.ones(volts.size), -bits, -np.tanh((volts - vm) / vw)])
        solution, *_ = np.linalg.lstsq(columns, target, rcond=None)
        return columns @ solution - target, solution

    found = least_squares(lambda shape: residual(shape)[0], x0=[0.55, 0.25],
                          bounds=([0.2, 0.05], [1.0, 1.5]))
    _, solution = residual(found.x)
    params = {"c0": solution[0], "d": solution[1:5].tolist(), "a": solution[5],
              "vm": found.x[0], "vw": found.x[1], "fast": 1.0, "tau": 1e-9}
    if params["a"] <= 0:
        raise ValueError("the fitted varactor term does not raise frequency with VCTRL")
    return params


def fit_gate(params, band, low, high, times, freqs):
    """Share of a control step that reaches the varactors at once, and the gate bias time constant.

    The response is fitted as f_end - A exp(-t / tau), and A is taken against the static step.
    """
    times = np.asarray(times, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if times.size < 4 or times.size != freqs.size:
        raise ValueError("the step response needs at least 4 windows with one frequency each")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(freqs))):
        raise ValueError("the step response holds a value that is not finite")
    static = float(model_frequency(params, band, high) - model_frequency(params, band, low))
    if static <= 0:
        raise ValueError("the static step does not raise frequency")

    def residual(x):
        end, lag, tau = x
        return (end - lag * static * np.exp(-times / tau) - freqs) / static

    found = least_squares(residual, x0=[freqs[-1], 0.1, 30e-9],
                          bounds=([freqs[-1] - static, -0.2, 1e-9], [freqs[-1] + static, 0.7, 500e-9]),
                          x_scale=[0.01 * static, 0.05, 10e-9])
    _, lag, tau = found.x
    return dict(params, fast=float(1 - lag), tau=float(tau))


def kvco(params, band, vctrl, dv=5e-3):
    return (model_frequency(params, band, vctrl + dv) - model_frequency(params, band, vctrl - dv)) / (2 * dv)


def lock_point(params, target, low=0.35, high=0.80):
    """Band whose lock voltage lies nearest VPRESET, and that voltage, from the fitted equation."""
    best = None
    for band in range(16):
        volts = np.linspace(low, high, 451)
        freqs = model_frequency(params, band, volts)
        if not freqs[0] <= target <= freqs[-1]:
            continue
        vctrl = float(np.interp(target, freqs, volts))
        if best is None or abs(vctrl - VPRESET) < abs(best[1] - VPRESET):
            best = (band, vctrl)
    if best is None:
        raise ValueError(f"no band reaches {target / 1e9:.4f} GHz inside {low} to {high} V")
    return best


# MODEL CARD

def model_card(params, name="oscillator", **extra):
    """ngspice .model line for the osc.va module, with every fitted parameter."""
    values = {"c0": params["c0"], "a": params["a"], "vm": params["vm"], "vw": params["vw"],
              "fast": params["fast"], "tau": params["tau"]}
    for bit, weight in enumerate(params["d"]):
        values[f"d{bit}"] = weight
    values.update(extra)
    fields = " ".join(f"{key}={value:.8g}" for key, value in values.items())
    return f".model {name} larkpll_osc {fields}"


def measure(setup, target=None, band=None):
    """Every transistor run and both fits at the setup's corner; returns the parameters and the raw data."""
    bank = read_bank(setup, BANK_SAMPLE)
    if band is None:
        centre = target if target is not None else F_SCALE
        band = int(np.argmin(np.abs(bank_estimate(bank) - centre)))
    decks = [curve_deck(setup, band, v) for v in CURVE_VOLTS] + [step_deck(setup, band)]
    found = run_decks(setup, decks)
    curve = [curve_frequency(rises) for rises in found[:-1]]
    params = fit_static(bank, band, CURVE_VOLTS, curve)
    times, freqs = step_windows(found[-1])
    params = fit_gate(params, band, STEP_FROM, STEP_TO, times, freqs)
    return params, {"bank": bank, "curve_band": band, "curve_volts": list(CURVE_VOLTS), "curve_hz": curve,
                    "step_s": times.tolist(), "step_hz": freqs.tolist()}


def bank_error(params, bank):
    """Largest error of the fitted equation against the measured bands at VPRESET, as a fraction."""
    return max(abs(float(model_frequency(params, band, VPRESET)) / hz - 1) for band, hz in bank.items())


def fit_change(before, after, volts=CHECK_VOLTS):
    """Largest relative change from one fit to another of the frequency and of Kvco over every band at
    each of volts, and the relative change of tau and fast."""
    freq = kvco_change = 0.0
    for band in range(16):
        for v in volts:
            freq = max(freq, abs(float(model_frequency(after, band, v) / model_frequency(before, band, v)) - 1))
            kvco_change = max(kvco_change, abs(float(kvco(after, band, v) / kvco(before, band, v)) - 1))
    return {"frequency": freq, "kvco": kvco_change, "tau": after["tau"] / before["tau"] - 1,
            "fast": after["fast"] / before["fast"] - 1}


def read_params(path):
    """Fitted parameters from a JSON file that holds them alone or under "params"."""
    found = json.loads(Path(path).read_text())
    params = found.get("params", found)
    missing = {"c0", "d", "a", "vm", "vw", "fast", "tau"} - set(params)
    if missing:
        raise ValueError(f"{path} lacks {', '.join(sorted(missing))}")
    if len(params["d"]) != 4:
        raise ValueError(f"{path} does not hold four bit weights")
    return params


def compare_main(before, after):
    change = fit_change(read_params(before), read_params(after))
    for name, value in change.items():
        print(f"{name}_change_pct = {100 * value:.4g}")
    return 0


def main(argv=None):
    from pll.decks import Setup

    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["compare"]:
        if len(argv) != 3:
            raise SystemExit("usage: python3 -m pll.oscfit compare BEFORE.json AFTER.json")
        return compare_main(*argv[1:])

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default="build/oscfit")
    parser.add_argument("--band", type=int, help="band of the tuning curve; default nearest 10 GHz")
    args = parser.parse_args(argv)
    setup = Setup(args.folder, args.corner)
    params, raw = measure(setup, band=args.band)
    (setup.folder / "oscfit.json").write_text(json.dumps({"params": params, "raw": raw}, indent=1))
    print(model_card(params))
    print(f"bank_fit_error_pct = {100 * bank_error(params, raw['bank']):.4g}")
    curve = model_frequency(params, raw["curve_band"], np.array(raw["curve_volts"]))
    print(f"curve_fit_error_pct = {100 * np.max(np.abs(curve / np.array(raw['curve_hz']) - 1)):.4g}")
    for v in CHECK_VOLTS:
        print(f"kvco_mhz_per_v_{v:.3f} = {kvco(params, raw['curve_band'], v) / 1e6:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
