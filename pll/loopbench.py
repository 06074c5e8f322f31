"""Whole-loop bench: from a preset band and control voltage with a phase error to settled lock."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from pll import edges, phase, spur, wave

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
BLOCKS = ["bias", "screfi", "follower", "pfd", "cp", "loop_filter", "coil", "vco", "iqdiv", "buf1",
          "obuf", "half", "c2c", "tspc4", "calpump", "ccal", "wincmp"]

F_REF = 312.5e6
RATIO = 32
VPRESET = 0.575
PHASE_STEP = 300e-12
SETTLE_BAND = 5e-12
SIGN_DEADBAND = 20e-12
T_RELEASE = 6e-9
T_TIMED = 20e-9
T_SETTLE = 230e-9
SPUR_CYCLES = 16
STAND_IN_CENTRE = 10.0e9
STAND_IN_GAIN = 0.9e9
STAND_IN_ICP = 0.53e-3


# NETLISTS

def kit_header(corner):
    """Models for runs outside signoff, typical corner only."""
    if corner != "tt":
        raise ValueError(f"outside signoff only the typical corner is set up, not {corner}")
    models = KIT / "models"
    lines = [f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerRES.lib res_typ",
             f".lib {models}/cornerCAP.lib cap_typ", f".lib {models}/cornerHBT.lib hbt_typ",
             ".option method=trap", ".temp 27", ".param vdd=1.2"]
    return "\n".join(lines) + "\n"


def block_netlist(stand_ins):
    parts = []
    for block in BLOCKS:
        folder = ROOT / "model" / "stand_in" if block in stand_ins else ROOT / "ip"
        parts.append((folder / f"{block}.sp").read_text())
    volts, freqs = stand_in_tuning()
    text = "\n".join(parts).replace("CONTROL_VOLTS", " ".join(f"{v:g}" for v in volts))
    return text.replace("FREQUENCIES", " ".join(f"{f:.6g}" for f in freqs))


class Setup:
    def __init__(self, folder, stand_ins, corner):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.stand_ins = stand_ins
        if os.environ.get("SIGNOFF_HEADER"):
            self.header = f'.include "{os.environ["SIGNOFF_HEADER"]}"\n'
            self.netlist = f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n'
            self.env = dict(os.environ)
        else:
            (self.folder / "header.spice").write_text(kit_header(corner))
            (self.folder / "cells.spice").write_text(block_netlist(stand_ins))
            self.header = f'.include "{self.folder / "header.spice"}"\n'
            self.netlist = f'.include "{self.folder / "cells.spice"}"\n'
            init = self.folder / "init"
            init.mkdir(exist_ok=True)
            text = (KIT / ".spiceinit").read_text()
            (init / ".spiceinit").write_text(text + "\nset num_threads=1\n")
            self.env = dict(os.environ, SPICE_USERINIT_DIR=str(init), PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parents[2]))
        if stand_ins:
            self.header += f".param icp = {STAND_IN_ICP}\n"

    def run(self, name, body):
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"{name}\n{self.header}{self.netlist}{body}\n.end\n")
        log = self.folder / f"{name}.log"
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=self.env, stdout=stream,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        text = log.read_text(errors="replace")
        if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|aborted", text):
            raise RuntimeError(f"ngspice failed on {deck}; see {log}")
        return text


def stand_in_tuning():
    """Frequency against control voltage for the stand-in oscillator, band 8 at typical."""
    volts = [0.0, 0.35, 0.575, 0.8, 1.2]
    freqs = [STAND_IN_CENTRE + STAND_IN_GAIN * (v - VPRESET) for v in volts]
    return volts, freqs


# OSCILLATOR SEARCH

def band_bits(band):
    return {f"b{bit}": (band >> bit) & 1 for bit in range(4)}


def oscillator_frequency(setup, band, vctrl):
    """Free-running frequency of the tank in one band at one control voltage, oscillator and its loads only."""
    bits = "\n".join(f"v{name} {name} 0 {{{value} * vdd}}" for name, value in band_bits(band).items())
    body = f"""
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vctl vctrl 0 {vctrl}
{bits}
xbias vdd 0 en itail vbase icml_iq icml_bi icml_bq icml_oi icml_oq icml_h1 icml_h2 icml_h3 icml_c2c
+ icp ifol_cp ifol_cal ifol_pre iwin bias
xcoil p n vdd 0 coil
xvco vdd 0 vctrl b3 b2 b1 b0 p n itail vbase vco
xiq vdd 0 p n ip in qp qn icml_iq iqdiv
.ic v(p)={{vdd + 0.05}} v(n)={{vdd - 0.05}}
.tran 2p 6n
.control
run
meas tran t1 when v(p)=v(n) rise=20
meas tran t2 when v(p)=v(n) rise=40
let f_hz = 20 / (t2 - t1)
echo "oscfreq = $&f_hz"
.endc
"""
    text = setup.run(f"osc_b{band}_{vctrl:.3f}", body)
    found = re.search(r"(?m)^oscfreq = (\S+)", text)
    if not found:
        raise RuntimeError(f"no oscillation measured in band {band} at {vctrl} V")
    return float(found[1])


def start_point(setup, target):
    """Band nearest the target at VPRESET, then the control voltage that gives the target in it."""
    if setup.stand_ins and "vco" in setup.stand_ins:
        return 8, VPRESET + (target - STAND_IN_CENTRE) / STAND_IN_GAIN
    band, seen = 8, {}
    for _ in range(6):
        seen[band] = oscillator_frequency(setup, band, VPRESET)
        step = 1 if seen[band] < target else -1
        if band + step in seen or not 0 <= band + step <= 15:
            break
        band += step
    band = min(seen, key=lambda b: abs(seen[b] - target))
    low, high = 0.45, 0.70
    f_low, f_high = oscillator_frequency(setup, band, low), oscillator_frequency(setup, band, high)
    vctrl = low + (target - f_low) * (high - low) / (f_high - f_low)
    return band, float(np.clip(vctrl, 0.35, 0.80))


# WHOLE DECK

def loop_body(params, tstop, tsave):
    deck = (ROOT / "benches" / "loop.sp").read_text().replace("$ROOT", str(ROOT))
    lines = deck.splitlines()[1:]
    lines = [line for line in lines if not re.match(r"(?i)^\.(tran|end)\b", line.strip())]
    overrides = "\n".join(f".param {name} = {value}" for name, value in params.items())
    probes = "v(ref) v(xdut.div) v(xdut.vctrl) v(xdut.xlf.nz) v(xdut.p) v(xdut.n) v(out_ip) v(out_in) i(vdd)"
    control = f"""
{overrides}
.param tstop = {tstop}
.tran 2p {tstop} {tsave}
.control
save {probes}
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata loop.dat {probes}
.endc
"""
    return "\n".join(lines) + control


def timed_run(setup, params):
    text = setup.run("loop_timed", loop_body(params, T_TIMED, 0))
    points = timepoints(setup.folder / "loop.dat")
    seconds = analysis_seconds(text)
    data = wave.read_wrdata(setup.folder / "loop.dat")
    shutil.move(setup.folder / "loop.dat", setup.folder / "loop_timed.dat")
    return data, 1e3 * seconds / points, seconds


def timepoints(path):
    with open(path) as stream:
        return sum(1 for _ in stream) - 1


def analysis_seconds(text):
    found = re.findall(r"(?im)^\s*(?:Total analysis time|Total elapsed time)\s*\(seconds\)\s*=\s*(\S+)", text)
    if not found:
        raise RuntimeError("ngspice printed no analysis time")
    return float(found[0])


# MEASUREMENTS

def measure(data, t_release, vdd):
    t = data["time"]
    half = vdd / 2
    ref = edges.crossings(t, data["v(ref)"], half, "fall", hyst=0.1)
    div = edges.crossings(t, data["v(xdut.div)"], half, "fall", hyst=0.1)
    ref, div = ref[ref > t_release], div[div > t_release]
    times, errors = phase.phase_errors(ref, div)
    settle = phase.settle_time(times, errors, SETTLE_BAND) - times[0]
    tank = edges.differential_crossings(t, data["v(xdut.p)"], data["v(xdut.n)"], "rise")
    counts = phase.count_errors(tank[tank > div[0]], div, RATIO)
    samples = np.interp(times - 50e-12, t, data["v(xdut.xlf.nz)"] + data["v(xdut.vctrl)"] / 15)
    corrections = np.diff(samples)
    signs = phase.sign_errors(errors[:-1], corrections, SIGN_DEADBAND)
    window = (t >= div[-1] - SPUR_CYCLES / F_REF) & (t <= div[-1])
    supply = -np.trapezoid(data["i(vdd)"][window], t[window]) / (t[window][-1] - t[window][0])
    spur_level = spur.spur_dbc(t[window], data["v(out_ip)"][window] - data["v(out_in)"][window], RATIO * F_REF / 2, F_REF)
    return {
        "settle_ns": settle * 1e9,
        "initial_error_ps": errors[0] * 1e12,
        "final_error_ps": float(np.mean(errors[-8:])) * 1e12,
        "count_errors": counts,
        "sign_errors": signs,
        "cycles_judged": int(np.sum(np.abs(errors[:-1]) > SIGN_DEADBAND)),
        "power_mw": supply * vdd * 1e3,
        "spur_dbc": spur_level,
    }


# BENCH

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stand-in", default="", help="blocks replaced by their behavioural stand-ins, comma separated")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/loop"))
    parser.add_argument("--settle-ns", type=float, default=T_SETTLE * 1e9)
    args = parser.parse_args(argv)
    stand_ins = [name for name in args.stand_in.split(",") if name]
    unknown = set(stand_ins) - set(BLOCKS)
    if unknown:
        parser.error(f"no such block: {', '.join(sorted(unknown))}")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    setup = Setup(args.folder, stand_ins, args.corner)
    target = RATIO * F_REF

    band, vstart = start_point(setup, target)
    print(f"start_band = {band}")
    print(f"start_vctrl_v = {vstart:.4f}")
    params = {"vstart": f"{vstart:.5f}", "t_release": T_RELEASE, "pump_on": 0, **band_bits(band)}

    data, ms_per_step, seconds = timed_run(setup, params)
    print(f"timed_ms_per_step = {ms_per_step:.3f}")
    t = data["time"]
    div = edges.crossings(t, data["v(xdut.div)"], vdd / 2, "fall", hyst=0.1)
    ref = edges.crossings(t, data["v(ref)"], vdd / 2, "fall", hyst=0.1)
    div = div[div > T_RELEASE]
    if div.size == 0:
        raise RuntimeError("the divider gave no edge in the timed run")
    # REF starts low and its first falling edge leads the first DIV edge by the phase step, so no earlier
    # REF edge after the release can open an UP pulse of a whole period.
    driver = ref[0] - (0.5e-9 + 0.5 / F_REF)
    delay = div[0] - PHASE_STEP - driver - 0.5 / F_REF
    if delay <= 0:
        raise RuntimeError("the divider's first edge comes too early to place the phase step")
    params["ref_delay"] = f"{delay:.6e}"
    params["pump_on"] = 1

    tstop = div[0] + args.settle_ns * 1e-9
    text = setup.run("loop_settle", loop_body(params, tstop, T_RELEASE))
    data = wave.read_wrdata(setup.folder / "loop.dat")
    figures = measure(data, T_RELEASE, vdd)
    figures["settle_cpu_min"] = analysis_seconds(text) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
