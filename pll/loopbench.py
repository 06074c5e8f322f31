"""Loop bench: settling with the behavioural oscillator and dividers, then the whole transistor deck."""

import argparse
import importlib
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from pll import edges, oscfit, phase, spur, wave

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
BLOCKS = ["bias", "screfi", "follower", "pfd", "cp", "loop_filter", "coil", "vco", "iqdiv", "buf1",
          "obuf", "half", "c2c", "tspc4", "calpump", "ccal", "wincmp"]
SETTLING_CELLS = {"bias", "pfd", "cp", "loop_filter"}
SETTLING_STAND_INS = [
    "* BEHAVIOURAL OSCILLATOR AND DIVIDERS",
    "nosc vctrl B3 B2 B1 B0 DIV_RESET div OUT_IP oscillator",
    "* IDLE BLOCKS",
    "* Input loads of the calibration pump on the detector outputs, and of screfi and the logic clock on REF.",
    "ccalup up VSS 5f", "ccalupb upb VSS 5f", "ccaldn dn VSS 5f", "ccaldnb dnb VSS 5f", "crefload REF VSS 6f",
    "* The preset switch is open, so the preset follower is replaced by a divider at VPRESET.",
    "rpreu VDD vpreset 104k", "rpred vpreset VSS 96k",
    "rtiein OUT_IN VSS 1k", "rtieqp OUT_QP VSS 1k", "rtieqn OUT_QN VSS 1k",
    "rtiehi CMP_HI VSS 1k", "rtielo CMP_LO VSS 1k", "rtieclk CLK_LOGIC VSS 1k",
]

F_REF = 312.5e6
RATIO = 32
VPRESET = 0.575
PHASE_STEP = 300e-12          # run 1 and the whole settling run
TRANSISTOR_STEP = 100e-12     # run 2
SETTLE_BAND = 5e-12
SIGN_DEADBAND = 20e-12
T_RELEASE = 6e-9
T_SETTLE = 230e-9             # whole transistor settling, outside CI
T_LIMIT = 1000e-9             # the rows' settling limit
T_MODEL_STEP = 100e-12
FIRST_CHECK = 192e-9
FLAT_WINDOW = 64e-9
FLAT_VOLTS = 0.3e-3
TRANSISTOR_CYCLES = 10
SPUR_CYCLES = 16
STAND_IN_CENTRE = 10.0e9
STAND_IN_GAIN = 0.9e9
STAND_IN_ICP = 0.53e-3


# NETLISTS

CORNERS = {
    "tt": ("tt", "typ", 27, 1.2),
    "ss_lv_hot": ("ss", "wcs", 125, 1.14),
    "ff_hv_cold": ("ff", "bcs", -40, 1.26),
}


def kit_header(corner):
    """Models, temperature and supply for runs outside signoff, matching its three corners."""
    if corner not in CORNERS:
        raise ValueError(f"no corner named {corner}")
    process, passive, temp, vdd = CORNERS[corner]
    models = KIT / "models"
    lines = [f".lib {models}/cornerMOSlv.lib mos_{process}", f".lib {models}/cornerRES.lib res_{passive}",
             f".lib {models}/cornerCAP.lib cap_{passive}", f".lib {models}/cornerHBT.lib hbt_{passive}",
             ".option method=trap", f".temp {temp}", f".param vdd={vdd}"]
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
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.stand_ins = stand_ins
        self.corner = corner
        if os.environ.get("SIGNOFF_HEADER"):
            self.header = f'.include "{os.environ["SIGNOFF_HEADER"]}"\n'
            self.netlist = f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n'
            self.env = dict(os.environ)
            self.vdd = float(os.environ["SIGNOFF_VDD"])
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
            self.vdd = CORNERS[corner][3]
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


def band_bits(band):
    return {f"b{bit}": value for bit, value in enumerate(oscfit.band_bits(band))}


def compile_model(folder):
    """Build model/osc.va into the run's own folder."""
    target = Path(folder) / "osc.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "osc.va"), "-o", str(target)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise RuntimeError(f"openvaf failed on model/osc.va:\n{done.stdout}{done.stderr}")
    return target


def settling_top(card):
    """The top level for run 1: the loop's own transistor blocks around model/osc.va.

    The bias, phase detector, main pump with its dump follower and the loop filter stay as in ip/larkpll.sp. The
    oscillator, coil, I/Q path and feedback dividers become the model, which drives DIV and gives its I output on
    OUT_IP. The calibration detector, the preset follower and the logic clock divider sit idle through a settling
    run, so they are replaced by the loads that they put on REF and on the detector's outputs.
    """
    text = Path(TOP_COPY).read_text()
    statements = re.sub(r"\n\+", " ", text).splitlines()
    kept, cells = [], []
    for line in statements:
        words = line.split()
        if words and words[0].lower().startswith("x"):
            cell = words[-1].lower()
            loop_follower = cell == "follower" and words[3].lower() == "vctrl"
            if cell not in SETTLING_CELLS and not loop_follower:
                continue
            cells.append(cell)
        if words and words[0].lower() == ".subckt":
            line = line.replace(words[1], "larkpll_settle", 1)
        if words and words[0].lower() == ".ends":
            kept += SETTLING_STAND_INS + [".ends larkpll_settle"]
            continue
        kept.append(line)
    missing = (SETTLING_CELLS | {"follower"}) - set(cells)
    if missing:
        raise RuntimeError(f"ip/larkpll.sp has no {', '.join(sorted(missing))} for the settling run")
    return card + "\n" + "\n".join(kept) + "\n"


# TOP LEVEL

TOP_COPY = ROOT / "ip" / "larkpll.sp"


def snapshot_top(folder):
    """Copy the top level into the run's folder once, so that every deck of the run reads one version of it."""
    global TOP_COPY
    TOP_COPY = Path(folder) / "larkpll.sp"
    shutil.copy(ROOT / "ip" / "larkpll.sp", TOP_COPY)


# OPERATING POINT

BIAS_NODES = ("vn", "vp", "rs", "na", "nb", "nq2", "vpb", "tailb", "dba", "g", "col", "vbq", "qve", "vz")


def operating_hints(setup):
    """.nodeset lines for the whole deck, which otherwise fails its operating point at ss_lv_hot.

    The bias block's nodes come from an operating point of the bias alone at the corner. The logic clock
    divider is dynamic TSPC logic with its reset released, so with REF low its q1 and q2 float, and they are
    set to the state that reset would leave.
    """
    body = f"""
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
xbias vdd 0 en itail vbase icml_iq icml_bi icml_bq icml_oi icml_oq icml_h1 icml_h2 icml_h3 icml_c2c
+ icp ifol_cp ifol_cal ifol_pre iwin bias
.control
op
{chr(10).join(f"echo hint {node} $&v(xbias.{node})" for node in BIAS_NODES)}
echo hint vbase $&v(vbase)
.endc
"""
    text = setup.run("bias_op", body)
    found = dict(re.findall(r"(?m)^hint (\S+) (\S+)\s*$", text))
    if len(found) != len(BIAS_NODES) + 1:
        raise RuntimeError("the bias operating point gave no value for every node")
    values = [f"v(xdut.xbias.{node})={float(found[node]):.5f}" for node in BIAS_NODES]
    values.append(f"v(xdut.vbase)={float(found['vbase']):.5f}")
    values += ["v(xdut.xlogclk.q1)=0", "v(xdut.xlogclk.q2)={vdd}"]
    return ".nodeset " + " ".join(values)


# DECKS

def loop_body(params, tstop, tsave, probes, tstep=2e-12, top=None, initial=None, early=False, hints=""):
    """benches/loop.sp with parameter overrides, its own control block and, for run 1, the model's top level.

    With early set, the run stops once the filter's zero node has moved less than FLAT_VOLTS over the last
    FLAT_WINDOW, checked every FLAT_WINDOW from FIRST_CHECK on. A moving zero node means the pump still delivers
    net charge, so the loop is not settled.
    """
    deck = (ROOT / "benches" / "loop.sp").read_text().replace("$ROOT/ip/larkpll.sp", str(TOP_COPY))
    deck = deck.replace("$ROOT", str(ROOT))
    lines = deck.splitlines()[1:]
    lines = [line for line in lines if not re.match(r"(?i)^\.(tran|end)\b", line.strip())]
    if top is not None:
        lines = [line for line in lines if not re.match(r"(?i)^\.(include|ic)\b", line.strip())]
        lines = [re.sub(r"\blarkpll$", "larkpll_settle", line) for line in lines]
        lines.insert(0, top)
    if initial is not None:
        lines = [line for line in lines if not re.match(r"(?i)^\.ic\b", line.strip())]
        lines.append(".ic " + " ".join(f"v({node})={value}" for node, value in initial.items()))
    if hints:
        lines.append(hints)
    overrides = "\n".join(f".param {name} = {value}" for name, value in params.items())
    osdi = "pre_osdi osc.osdi" if top is not None else ""
    if early:
        run = f"""stop when time > {FIRST_CHECK:.4e}
run
while 1
  let tnow = time[length(time) - 1]
  if tnow > {tstop - 1e-12:.6e}
    break
  end
  let tfrom = tnow - {FLAT_WINDOW:.4e}
  meas tran zerohigh max v(xdut.xlf.nz) from=$&tfrom to=$&tnow
  meas tran zerolow min v(xdut.xlf.nz) from=$&tfrom to=$&tnow
  if zerohigh - zerolow < {FLAT_VOLTS:.4e}
    echo "stopped_flat_at = $&tnow"
    break
  end
  let tnext = tnow + {FLAT_WINDOW:.4e}
  delete all
  stop when time > $&tnext
  resume
end"""
    else:
        run = "run"
    control = f"""
{overrides}
.param tstop = {tstop}
.tran {tstep} {tstop} {tsave}
.control
{osdi}
save {probes}
{run}
rusage time
set wr_singlescale
set wr_vecnames
wrdata loop.dat {probes}
.endc
"""
    return "\n".join(lines) + control


def timepoints(path):
    with open(path) as stream:
        return sum(1 for _ in stream) - 1


def analysis_seconds(text):
    found = re.findall(r"(?im)^\s*(?:Total analysis time|Total elapsed time)\s*\(seconds\)\s*=\s*(\S+)", text)
    if not found:
        raise RuntimeError("ngspice printed no analysis time")
    return float(found[0])


def simulate(setup, name, body):
    text = setup.run(name, body)
    path = setup.folder / f"{name}.dat"
    shutil.move(setup.folder / "loop.dat", path)
    return wave.read_wrdata(path), analysis_seconds(text), timepoints(path)


def falling(data, name, vdd, after):
    found = edges.crossings(data["time"], data[name], vdd / 2, "fall", hyst=0.1)
    return found[found > after]


def place_step(data, vdd, error):
    """Reference delay and pump enable time for a REF fall `error` ahead of the second DIV fall.

    The first DIV fall after the release comes out of the dividers' reset state, so the first period is not one
    of the running chain. The step is placed on the second fall, and the pump is enabled half a reference period
    before it. The reference starts high and first falls at the source's delay, and that fall pairs with the
    first DIV fall while the pump is still off.
    """
    ref = falling(data, "v(ref)", vdd, 0)
    div = falling(data, "v(xdut.div)", vdd, T_RELEASE)
    if ref.size == 0 or div.size < 2:
        raise RuntimeError(f"the timed run gave {ref.size} REF and {div.size} DIV falls, needs 1 and 2")
    driver = ref[0] - 0.5e-9
    step_at = div[1] - error
    delay = step_at - driver - 1 / F_REF
    if step_at - 1 / F_REF <= T_RELEASE or delay <= 0:
        raise RuntimeError("the divider's edges come too early to place the phase step")
    return {"ref_delay": f"{delay:.6e}", "t_pump": f"{step_at - 0.5 / F_REF:.6e}"}, step_at


# MEASUREMENTS

def cycle_errors(data, vdd, start):
    """Phase error of every REF fall from the step at `start` on, and the DIV falls from the one before it."""
    ref = falling(data, "v(ref)", vdd, T_RELEASE)
    div = falling(data, "v(xdut.div)", vdd, T_RELEASE)
    times, errors = phase.phase_errors(ref, div)
    keep = times >= start - 0.25 / F_REF
    if not np.any(keep):
        raise RuntimeError("no REF fall at or after the phase step")
    return times[keep], errors[keep], div[div >= start - 0.75 / F_REF]


def corrections(data, times):
    """Charge on the filter just before each REF edge, as a voltage on C1, and its change a cycle."""
    t = data["time"]
    samples = np.interp(times - 50e-12, t, data["v(xdut.xlf.nz)"] + data["v(xdut.vctrl)"] / 15)
    return np.diff(samples)


def supply_power(data, start, stop, vdd):
    t = data["time"]
    window = (t >= start) & (t <= stop)
    current = -np.trapezoid(data["i(vdd)"][window], t[window]) / (t[window][-1] - t[window][0])
    return current * vdd


def measure_settling(data, vdd, start):
    times, errors, div = cycle_errors(data, vdd, start)
    t = data["time"]
    return {
        "settle_ns": (phase.settle_time(times, errors, SETTLE_BAND) - times[0]) * 1e9,
        "initial_error_ps": errors[0] * 1e12,
        "overshoot_ps": float(max(0.0, -np.min(errors * np.sign(errors[0])))) * 1e12,
        "final_error_ps": float(np.mean(errors[-8:])) * 1e12,
        "vctrl_max_v": float(np.max(data["v(xdut.vctrl)"][t >= times[0]])),
        "vctrl_min_v": float(np.min(data["v(xdut.vctrl)"][t >= times[0]])),
    }


def measure_transistors(data, vdd, start):
    """Counts, signs, power and per-cycle errors of the whole deck from the step at `start` on.

    Counting starts at the DIV fall paired with the step, after the first period of the released chain.
    """
    times, errors, counted = cycle_errors(data, vdd, start)
    t = data["time"]
    tank = edges.differential_crossings(t, data["v(xdut.p)"], data["v(xdut.n)"], "rise")
    counts = phase.cycle_counts(tank[tank > counted[0] - 0.5 / F_REF], counted)
    signs = phase.sign_errors(errors[:-1], corrections(data, times), SIGN_DEADBAND)
    every = falling(data, "v(xdut.div)", vdd, T_RELEASE)
    return {
        "count_errors": int(np.count_nonzero(counts != RATIO)),
        "cycles_counted": int(counts.size),
        "first_period_cycles": int(phase.cycle_counts(tank, every[:2])[0]),
        "sign_errors": signs,
        "cycles_judged": int(np.sum(np.abs(errors[:-1]) > SIGN_DEADBAND)),
        "power_mw": supply_power(data, counted[0], counted[-1], vdd) * 1e3,
    }, times, errors


def measure_whole(data, vdd, start):
    """The single whole-transistor settling run of `make loop`."""
    figures = measure_settling(data, vdd, start)
    more, _, _ = measure_transistors(data, vdd, start)
    figures.update(more)
    t = data["time"]
    window = t >= t[-1] - SPUR_CYCLES / F_REF
    output = data["v(out_ip)"][window] - data["v(out_in)"][window]
    figures["spur_dbc"] = spur.spur_dbc(t[window], output, RATIO * F_REF / 2, F_REF)
    return figures


# MODEL COMPARISON

def model_step(band, vctrl, zero_node, step, cycles, corner, folder):
    """Per-cycle phase errors (DIV minus REF) of the behavioural loop from run 2's start.

    pll.model.phase_step gives REF minus DIV, so its errors are negated here. Returns None while pll/model.py
    offers no phase_step.
    """
    try:
        model = importlib.import_module("pll.model")
    except ImportError:
        return None
    function = getattr(model, "phase_step", None)
    if function is None:
        return None
    errors = -np.asarray(function(band=band, vstart=vctrl, step=step, cycles=cycles, folder=folder, corner=corner,
                                  zero_node=zero_node), dtype=float)
    if errors.size == 0 or abs(errors[0] - step) > 0.25 * abs(step):
        raise RuntimeError(f"the model's first error is not the {step * 1e12:.0f} ps step")
    return errors


def step_error_pct(model_errors, transistor_errors, step):
    """Largest difference between the two per-cycle responses, as a share of the step."""
    model_errors = wave.numbers(model_errors, "model errors", minimum=2)
    transistor_errors = wave.numbers(transistor_errors, "transistor errors", minimum=2)
    length = min(model_errors.size, transistor_errors.size)
    return 100 * float(np.max(np.abs(model_errors[:length] - transistor_errors[:length]))) / abs(step)


# RUNS

def settling_run(setup, vdd, target):
    """Run 1: fit the oscillator at this corner, then settle from a 300 ps step on the model."""
    params, raw = oscfit.measure(setup, target=target)
    band, vstart = oscfit.lock_point(params, target)
    print(f"run1_band = {band}")
    print(f"run1_start_vctrl_v = {vstart:.4f}")
    print(f"run1_kvco_mhz_per_v = {oscfit.kvco(params, band, vstart) / 1e6:.5g}")
    print(f"run1_fit_bank_error_pct = {100 * max(abs(oscfit.model_frequency(params, b, VPRESET) / f - 1) for b, f in enumerate(raw['bank_hz'])):.3g}")
    compile_model(setup.folder)
    card = oscfit.model_card(params, "oscillator", vdd=vdd, ratio=RATIO)
    top = settling_top(card)
    probes = "v(ref) v(xdut.div) v(xdut.vctrl) v(xdut.xlf.nz) i(vdd)"
    settings = {"vstart": f"{vstart:.5f}", "t_release": T_RELEASE, "pump_on": 0, **band_bits(band)}
    initial = {"xdut.vctrl": f"{vstart:.5f}", "xdut.xlf.nz": f"{vstart:.5f}"}

    timed_stop = T_RELEASE + 2.6 / F_REF
    data, _, _ = simulate(setup, "run1_timed", loop_body(settings, timed_stop, 0, probes, T_MODEL_STEP, top, initial))
    placed, start = place_step(data, vdd, PHASE_STEP)
    settings.update(placed, pump_on=1)
    stop = start + T_LIMIT + 0.5 / F_REF
    body = loop_body(settings, stop, T_RELEASE, probes, T_MODEL_STEP, top, initial, early=True)
    data, seconds, points = simulate(setup, "run1_settle", body)
    figures = measure_settling(data, vdd, start)
    figures["spur_dbc"] = model_spur(data, params, band)
    figures["run1_window_ns"] = (data["time"][-1] - start) * 1e9
    end = {"vctrl": float(data["v(xdut.vctrl)"][-1]), "nz": float(data["v(xdut.xlf.nz)"][-1])}
    return band, end, figures, seconds


def model_spur(data, params, band):
    """Reference spur of the model's 5 GHz output over the last SPUR_CYCLES, from the run's VCTRL.

    The output's phase is integrated from the fitted equation on a uniform grid, because run 1 takes steps far
    longer than a 5 GHz period between detector events. The varactor gates hold their mean over the window.
    """
    t = data["time"]
    start = t[-1] - SPUR_CYCLES / F_REF
    points = int(SPUR_CYCLES / F_REF * RATIO * F_REF * 16)
    grid = np.linspace(start, t[-1], points)
    vctrl = np.interp(grid, t, data["v(xdut.vctrl)"])
    frequency = oscfit.model_frequency(params, band, vctrl, np.full_like(vctrl, vctrl.mean())) / 2
    angle = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(grid))))
    return spur.spur_dbc(grid, np.cos(angle), RATIO * F_REF / 2, F_REF)


def transistor_run(setup, vdd, band, end):
    """Run 2: the whole transistor deck from run 1's lock point with a 100 ps step."""
    probes = ("v(ref) v(xdut.div) v(xdut.vctrl) v(xdut.xlf.nz) v(xdut.p) v(xdut.n) v(out_ip) v(out_in) i(vdd) "
              "v(xdut.divck) v(xdut.h3p) v(xdut.h3n) v(xdut.h1p) v(xdut.h1n)")
    settings = {"vstart": f"{end['vctrl']:.5f}", "t_release": T_RELEASE, "pump_on": 0, **band_bits(band)}
    initial = {"xdut.vctrl": f"{end['vctrl']:.5f}", "xdut.xlf.nz": f"{end['nz']:.5f}",
               "xdut.p": "{vdd + 0.05}", "xdut.n": "{vdd - 0.05}"}

    # The first DIV fall comes from the reset state, so the step is placed on the second one.
    hints = operating_hints(setup)
    timed_stop = T_RELEASE + 1.75 / F_REF
    data, seconds, points = simulate(setup, "run2_timed", loop_body(settings, timed_stop, 0, probes, initial=initial,
                                                                    hints=hints))
    print(f"run2_timed_ms_per_step = {1e3 * seconds / points:.3f}")
    placed, start = place_step(data, vdd, TRANSISTOR_STEP)
    settings.update(placed, pump_on=1)
    stop = start + (TRANSISTOR_CYCLES + 0.5) / F_REF
    data, seconds, _ = simulate(setup, "run2_transistors", loop_body(settings, stop, T_RELEASE, probes, initial=initial,
                                                                    hints=hints))
    figures, times, errors = measure_transistors(data, vdd, start)
    return figures, errors, seconds


def whole_run(setup, vdd, settle_ns):
    """The whole transistor deck from a 300 ps step to settled lock, for `make loop` and the swaps."""
    band, vstart = start_point(setup, RATIO * F_REF)
    print(f"start_band = {band}")
    print(f"start_vctrl_v = {vstart:.4f}")
    probes = "v(ref) v(xdut.div) v(xdut.vctrl) v(xdut.xlf.nz) v(xdut.p) v(xdut.n) v(out_ip) v(out_in) i(vdd)"
    settings = {"vstart": f"{vstart:.5f}", "t_release": T_RELEASE, "pump_on": 0, **band_bits(band)}
    hints = operating_hints(setup)
    data, seconds, points = simulate(setup, "loop_timed", loop_body(settings, T_RELEASE + 2.0 / F_REF, 0, probes,
                                                                    hints=hints))
    print(f"timed_ms_per_step = {1e3 * seconds / points:.3f}")
    placed, start = place_step(data, vdd, PHASE_STEP)
    settings.update(placed, pump_on=1)
    stop = start + settle_ns * 1e-9 + 0.5 / F_REF
    data, seconds, _ = simulate(setup, "loop_settle", loop_body(settings, stop, T_RELEASE, probes, hints=hints))
    shutil.copy(setup.folder / "loop_settle.dat", setup.folder / "loop.dat")
    (setup.folder / "step_time.txt").write_text(f"{start:.6e}\n")
    figures = measure_whole(data, vdd, start)
    figures["settle_cpu_min"] = seconds / 60
    return figures


def start_point(setup, target):
    """Band and control voltage for the whole run, from the fitted transistor oscillator at the corner."""
    if setup.stand_ins and "vco" in setup.stand_ins:
        return 8, VPRESET + (target - STAND_IN_CENTRE) / STAND_IN_GAIN
    bank = oscfit.band_frequencies(setup)
    band = int(np.argmin(np.abs(np.array(bank) - target)))
    curve = oscfit.tuning_curve(setup, band)
    params = oscfit.fit_static(bank, band, oscfit.CURVE_VOLTS, curve)
    return oscfit.lock_point(params, target)


# BENCH

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--whole", action="store_true", help="settle on the whole transistor deck alone")
    parser.add_argument("--stand-in", default="", help="blocks replaced by their behavioural stand-ins, comma separated")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/loop"))
    parser.add_argument("--settle-ns", type=float, default=T_SETTLE * 1e9)
    args = parser.parse_args(argv)
    stand_ins = [name for name in args.stand_in.split(",") if name]
    unknown = set(stand_ins) - set(BLOCKS)
    if unknown:
        parser.error(f"no such block: {', '.join(sorted(unknown))}")
    setup = Setup(args.folder, stand_ins, args.corner)
    snapshot_top(setup.folder)
    vdd = setup.vdd
    target = RATIO * F_REF

    if args.whole or stand_ins:
        print("# whole transistor deck, 300 ps step")
        for name, value in whole_run(setup, vdd, args.settle_ns).items():
            print(f"{name} = {value:.6g}")
        return 0

    # RUN 1
    band, end, settled, seconds = settling_run(setup, vdd, target)
    print("# run 1 (behavioural oscillator and dividers, transistors elsewhere, 300 ps step)")
    for name, value in settled.items():
        print(f"{name} = {value:.6g}")
    print(f"run1_end_vctrl_v = {end['vctrl']:.5f}")
    print(f"run1_cpu_min = {seconds / 60:.3g}")

    # RUN 2
    figures, errors, seconds = transistor_run(setup, vdd, band, end)
    print(f"# run 2 (whole transistor deck, {TRANSISTOR_CYCLES} reference cycles from run 1's lock point, 100 ps step)")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("# run 2 per-cycle phase error, ps: " + " ".join(f"{e * 1e12:.1f}" for e in errors))
    print(f"run2_cpu_min = {seconds / 60:.3g}")

    # MODEL AGAINST TRANSISTORS
    model_errors = model_step(band, end["vctrl"], end["nz"], TRANSISTOR_STEP, errors.size, args.corner,
                              setup.folder / "model")
    if model_errors is None:
        print("# model against transistors: pll/model.py offers no phase-step response, so step_error_pct is not printed")
    else:
        print("# model from run 2's start (behavioural loop), against run 2")
        print(f"step_error_pct = {step_error_pct(model_errors, errors, TRANSISTOR_STEP):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
