"""Loop bench: settling with the behavioural oscillator and dividers, then the whole transistor deck."""

import argparse
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from pll import edges, model, oscfit, phase, spur, wave
from pll.decks import BLOCKS, Setup

ROOT = Path(__file__).resolve().parent.parent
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
T_TIMED = T_RELEASE + 2.4e-9       # end of the run that finds the first DIV fall, which comes before it
T_REF_PROBE = T_TIMED - 0.3e-9      # REF's only fall in that run, which gives the driver's delay
FIRST_PAUSE = T_RELEASE + 0.3e-9    # REF's first fall came 0.70 to 1.36 ns after the release
SECOND_PAUSE = 0.7                  # periods after REF's first fall; place_step holds the step's fall beyond 0.75
T_SETTLE = 230e-9             # whole transistor settling, outside CI
T_LIMIT = 1000e-9             # the rows' settling limit
T_MODEL_STEP = 12.5e-12
T_STEP_CHECK = 450e-9        # fixed end of the step check's runs, when the tail has stopped creeping
FIRST_CHECK = 192e-9
FLAT_WINDOW = 64e-9
FLAT_VOLTS = 0.3e-3
TRANSISTOR_CYCLES = 10
RUN2_TAIL = 0.1               # periods after the last REF fall, enough for its DIV fall and every run 2 figure
SPUR_CYCLES = 16
STAND_IN_CENTRE = 10.0e9
STAND_IN_GAIN = 0.9e9
STAND_IN_ICP = 0.53e-3


# NETLISTS

def stand_in_cells(stand_ins):
    """Netlists of the behavioural stand-ins under model/stand_in, with the stand-in tuning curve filled in."""
    volts, freqs = stand_in_tuning()
    cells = {}
    for block in stand_ins:
        text = (ROOT / "model" / "stand_in" / f"{block}.sp").read_text()
        text = text.replace("CONTROL_VOLTS", " ".join(f"{v:g}" for v in volts))
        cells[block] = text.replace("FREQUENCIES", " ".join(f"{f:.6g}" for f in freqs))
    return cells


def make_setup(folder, stand_ins, corner):
    setup = Setup(folder, corner, stand_in_cells(stand_ins))
    setup.stand_ins = stand_ins
    if stand_ins:
        setup.header += f".param icp = {STAND_IN_ICP}\n"
    return setup


def stand_in_tuning():
    """Frequency against control voltage for the stand-in oscillator, band 8 at typical."""
    volts = [0.0, 0.35, 0.575, 0.8, 1.2]
    freqs = [STAND_IN_CENTRE + STAND_IN_GAIN * (v - VPRESET) for v in volts]
    return volts, freqs


def band_bits(band):
    return {f"b{bit}": value for bit, value in enumerate(oscfit.band_bits(band))}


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

def loop_body(params, tstop, tsave, probes, tstep=2e-12, top=None, initial=None, early=False, hints="", pause=None):
    """benches/loop.sp with parameter overrides, its own control block and, for run 1, the model's top level.

    With early set, the run stops once the filter's zero node has moved less than FLAT_VOLTS over the last
    FLAT_WINDOW, checked every FLAT_WINDOW from FIRST_CHECK on. A moving zero node means the pump still delivers
    net charge, so the loop is not settled.

    With pause set, the control block ends once the run has stopped there, and the deck is for Setup.start.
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
    elif pause is not None:
        run = f"stop when time > {pause:.6e}\nrun"
    else:
        run = "run"
    record = "" if pause is not None else "\n".join(recording("loop", probes))
    control = f"""
{overrides}
.param tstop = {tstop}
.tran {tstep} {tstop} {tsave}
.control
{osdi}
save {probes}
{run}
{record}
.endc
"""
    return "\n".join(lines) + control


def recording(name, probes):
    return ["rusage time", "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.dat {probes}"]


def timepoints(path):
    with open(path) as stream:
        return sum(1 for _ in stream) - 1


def analysis_seconds(text):
    found = re.findall(r"(?im)(?:^|-> )\s*(?:Total analysis time|Total elapsed time)\s*\(seconds\)\s*=\s*(\S+)", text)
    if not found:
        raise RuntimeError("ngspice printed no analysis time")
    return float(found[0])


def simulate(setup, name, body):
    """Run a loop_body deck under `name`, so that runs side by side in one folder keep their own records."""
    text = setup.run(name, body.replace("wrdata loop.dat", f"wrdata {name}.dat"))
    path = setup.folder / f"{name}.dat"
    return wave.read_wrdata(path), analysis_seconds(text), timepoints(path)


def falling(data, name, vdd, after):
    found = edges.crossings(data["time"], data[name], vdd / 2, "fall", hyst=0.1)
    return found[found > after]


def timed_settings(settings):
    """Run 1's timed run is the real run up to the first DIV fall: PUMP_EN rises at once and REF stays high.

    REF falls once after that DIV fall, late enough to leave the run identical until then, which matters
    at ss_lv_hot, where the first DIV period after the release takes 29 to 33 oscillator cycles
    depending on the tank's phase at the release.
    """
    return dict(settings, pump_on=1, t_pump="1p", ref_first=f"{T_REF_PROBE:.6e}", ref_step="0")


def place_step(data, vdd, error, period, driver=None):
    """Reference times for a quiet first pair and a step of `error` on the second, from a timed run.

    REF's first fall is placed on the first DIV fall after the release, so the detector's first pair is
    quiet. The second DIV fall is taken `period` after the first, and every later REF fall comes `error`
    ahead of it and of the running DIV falls. The timed run's single REF fall gives the driver's delay,
    unless REF's first fall is given as `driver`.
    """
    div = falling(data, "v(xdut.div)", vdd, T_RELEASE)
    if driver is None:
        ref = falling(data, "v(ref)", vdd, T_RELEASE)
        if ref.size != 1 or div.size == 0:
            raise RuntimeError(f"the timed run gave {ref.size} REF and {div.size} DIV falls, needs 1 and 1")
        if not div[0] < T_REF_PROBE:
            raise RuntimeError("the first DIV fall came after the timed run's REF fall")
        first = div[0] - (ref[0] - T_REF_PROBE)
    elif div.size == 0:
        raise RuntimeError("the timed run gave no DIV fall after the release")
    else:
        first = driver
    step = 1 / F_REF - period + error
    if first <= T_RELEASE or not -0.25 / F_REF < step < 0.25 / F_REF:
        raise RuntimeError("the divider's edges leave no room for the quiet pair and the phase step")
    placed = {"ref_first": f"{first:.6e}", "ref_step": f"{step:.6e}", "pump_on": 1, "t_pump": "1p"}
    return placed, div[0], div[0] + period - error


def quiet_alter(vdd, first):
    """alter command that gives REF's first source in benches/loop.sp its fall at `first`."""
    width = 0.5 / F_REF - 50e-12
    return f"alter @vrefa[pulse] = [ {vdd:.6g} 0 {float(f'{first:.6e}'):.6e} 50p 50p {width:.9e} 1 ]"


def step_alter(vdd, first, step):
    """alter command that makes REF's second source move every fall after the first by `step` early."""
    period = 1 / F_REF
    later = float(f"{first:.6e}") + period - float(f"{step:.6e}")
    return f"alter @vrefb[pulse] = [ 0 {-vdd:.6g} {later:.12e} 50p 50p {period / 2 - 50e-12:.9e} {period:.9e} ]"


def stepped_run(setup, name, vdd, settings, initial, hints, probes, error, length, tsave=T_RELEASE):
    """The whole deck through a quiet pair and a step of `error`, for `length` after the step.

    The run starts with REF held high and gets REF's falls by alter at two stops. At each stop a look-ahead
    (a forked copy of the stopped run) goes on to the next DIV fall, so the placement comes from the run
    itself. The first look-ahead takes a single REF fall after the first DIV fall, which gives the driver's
    delay. The first DIV period after the release holds 27 to 33 oscillator cycles and its first fall lands
    up to 0.4 of a cycle off the running phase, so neither fall can be taken from the other.

    An altered source gets no breakpoint at its corners, so each placement is tried once more on a copy and
    moved by what that copy missed.

    Returns the run's record and analysis seconds, the quiet pair's DIV fall, the step's REF fall and the
    run's milliseconds a step.
    """
    held = {**settings, "pump_on": 1, "t_pump": "1p", "ref_first": "1", "ref_step": "0"}
    bound = T_RELEASE + 3 / F_REF + length
    real = setup.start(name, loop_body(held, bound, tsave, probes, initial=initial, hints=hints, pause=FIRST_PAUSE))
    try:
        # FIRST DIV FALL
        data = look_ahead(real, f"{name}_ahead_1", probes, quiet_alter(vdd, T_REF_PROBE), T_TIMED)
        if OP_FAILED in real.log.read_text(errors="replace"):
            raise RuntimeError(f"{name} found no operating point; see {real.log}")
        div = falling(data, "v(xdut.div)", vdd, T_RELEASE)
        ref = falling(data, "v(ref)", vdd, T_RELEASE)
        if ref.size != 1 or div.size == 0 or not div[0] < T_REF_PROBE:
            raise RuntimeError(f"the first look-ahead gave {ref.size} REF and {div.size} DIV falls before "
                               "its REF fall, needs 1 and 1")
        first = div[0] - (ref[0] - T_REF_PROBE)
        data = look_ahead(real, f"{name}_ahead_2", probes, quiet_alter(vdd, first), div[0] + 0.1 / F_REF)
        first += quiet_error(data, vdd, div[0])
        if first < FIRST_PAUSE + 20e-12:
            raise RuntimeError("REF's first fall is due before the run's first stop")
        real.send("delete all", quiet_alter(vdd, first), f"stop when time > {first + SECOND_PAUSE / F_REF:.6e}",
                  "resume", "delete all")

        # SECOND DIV FALL
        data = look_ahead(real, f"{name}_ahead_3", probes, None, div[0] + 1.15 / F_REF)
        later = falling(data, "v(xdut.div)", vdd, T_RELEASE)
        if later.size < 2 or abs(later[0] - div[0]) > 2e-12:
            raise RuntimeError("the second look-ahead did not keep the first DIV fall and give the second")
        placed, quiet, start = place_step(data, vdd, error, later[1] - later[0], driver=first)
        step = float(placed["ref_step"])
        data = look_ahead(real, f"{name}_ahead_4", probes, step_alter(vdd, first, step), later[1] + 0.1 / F_REF)
        step -= cycle_errors(data, vdd, start)[1][0] - error

        # STEP
        stop = start + length
        if stop > bound:
            raise RuntimeError("the step came later than the run's length allows")
        text = real.finish(step_alter(vdd, first, step), f"stop when time > {stop:.6e}", "resume",
                           *recording(name, probes))
    finally:
        real.stop()
    path = setup.folder / f"{name}.dat"
    seconds = analysis_seconds(text)
    return wave.read_wrdata(path), seconds, quiet, start, 1e3 * seconds / timepoints(path)


def look_ahead(session, name, probes, alter, until):
    """Record of a copy of the stopped run, with `alter` applied, from its stop to `until`."""
    commands = ["delete all"] + ([alter] if alter else []) + [f"stop when time > {until:.6e}", "resume"]
    session.ahead(name, *commands, *recording(name, probes))
    return wave.read_wrdata(session.deck.parent / f"{name}.dat")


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


def quiet_error(data, vdd, at):
    """DIV minus REF at the detector's first pair, which the step placement lines up."""
    ref = falling(data, "v(ref)", vdd, T_RELEASE)
    div = falling(data, "v(xdut.div)", vdd, T_RELEASE)
    if ref.size == 0 or div.size == 0:
        raise RuntimeError("no REF or DIV fall after the release")
    nearest = ref[np.argmin(np.abs(ref - at))]
    if abs(nearest - at) > 0.25 / F_REF:
        raise RuntimeError("no REF fall near the first DIV fall")
    return div[np.argmin(np.abs(div - at))] - nearest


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

def model_step(setup, blocks, params, band, state, step, cycles):
    """Per-cycle phase errors (DIV minus REF) of the behavioural loop from run 2's state at the step.

    The model takes run 1's oscillator fit and the pump and filter measured in this run.
    pll.model gives REF minus DIV, so its errors are negated here.
    """
    errors = -model.phase_step_errors(setup, blocks, band, state["vctrl"], step, cycles, params,
                                      zero_node=state["nz"])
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

def fit_oscillator(setup, target):
    """Fit model/osc.va to the transistor oscillator at this corner, and find run 1's band and start."""
    params, raw = oscfit.measure(setup, target=target)
    band, vstart = oscfit.lock_point(params, target)
    print(f"run1_band = {band}")
    print(f"run1_start_vctrl_v = {vstart:.4f}")
    print(f"run1_kvco_mhz_per_v = {oscfit.kvco(params, band, vstart) / 1e6:.5g}")
    worst = oscfit.bank_error(params, raw["bank"])
    print(f"run1_fit_bank_error_pct = {100 * worst:.3g}")
    return params, band, vstart


RUN1_PROBES = "v(ref) v(xdut.div) v(xdut.vctrl) v(xdut.xlf.nz) i(vdd)"


def settling_run(setup, vdd, params, band, vstart, step=T_MODEL_STEP, name="run1", until=None):
    """Run 1: settle from a 300 ps step on the fitted oscillator, with transistors elsewhere.

    model/osc.va must be built in the run's folder first. `step` is the largest time step. With `until`
    the run goes on to that time without the early stop.
    """
    card = oscfit.model_card(params, "oscillator", vdd=vdd, ratio=RATIO)
    top = settling_top(card)
    settings = {"vstart": f"{vstart:.5f}", "t_release": T_RELEASE, "pump_on": 0, **band_bits(band)}
    initial = {"xdut.vctrl": f"{vstart:.5f}", "xdut.xlf.nz": f"{vstart:.5f}"}

    data, _, _ = simulate(setup, f"{name}_timed", loop_body(timed_settings(settings), T_TIMED, 0, RUN1_PROBES, step,
                                                            top, initial))
    at = falling(data, "v(xdut.div)", vdd, T_RELEASE)[:1]
    if at.size == 0:
        raise RuntimeError("run 1's timed run gave no DIV fall after the release")
    vctrl = float(np.interp(at[0], data["time"], data["v(xdut.vctrl)"]))
    period = RATIO / float(oscfit.model_frequency(params, band, vctrl))
    placed, _, start = place_step(data, vdd, PHASE_STEP, period)
    settings.update(placed)
    if until is None:
        body = loop_body(settings, start + T_LIMIT + 0.5 / F_REF, T_RELEASE, RUN1_PROBES, step, top, initial,
                         early=True)
    else:
        body = loop_body(settings, until, T_RELEASE, RUN1_PROBES, step, top, initial)
    data, seconds, points = simulate(setup, f"{name}_settle", body)
    figures = measure_settling(data, vdd, start)
    figures["spur_dbc"] = model_spur(data, params, band)
    figures["run1_window_ns"] = (data["time"][-1] - start) * 1e9
    end = {"vctrl": float(data["v(xdut.vctrl)"][-1]), "nz": float(data["v(xdut.xlf.nz)"][-1])}
    return end, figures, seconds, data, start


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


# The whole deck's operating point is marginal. From run 1's lock point it failed every gmin and source
# stepping at ff_hv_cold (the dump follower's sense npn), and with 1e12 ohm on every node it converged
# there and at ss_lv_hot but failed at tt (the bias block's xq1). So the deck runs without the shunt, and
# once more with it only where its operating point failed.
SHUNT = "\n.option rshunt=1e12"
OP_FAILED = "The operating point could not be simulated successfully"


def shunted_retry(setup, name, run):
    """run(""), or run(SHUNT) if the deck `name` or one of its look-aheads found no operating point.

    The failed attempt's logs are kept beside the new ones with .noshunt before .log.
    """
    try:
        return run("")
    except RuntimeError:
        failed = [log for log in sorted(setup.folder.glob(f"{name}*.log"))
                  if OP_FAILED in log.read_text(errors="replace")]
        if not failed:
            raise
    for log in setup.folder.glob(f"{name}*.log"):
        log.rename(log.with_suffix(".noshunt.log"))
    print(f"# {name} found no operating point, so it runs again with 1e12 ohm on every node")
    return run(SHUNT)


TRANSISTOR_PROBES = ("v(ref) v(xdut.div) v(xdut.vctrl) v(xdut.xlf.nz) v(xdut.p) v(xdut.n) v(out_ip) v(out_in) i(vdd) "
                     "v(xdut.divck) v(xdut.h3p) v(xdut.h3n) v(xdut.h1p) v(xdut.h1n)")


def transistor_run(setup, vdd, band, end, hints):
    """Run 2: the whole transistor deck from run 1's lock point, a quiet pair, then a 100 ps step."""
    settings = {"vstart": f"{end['vctrl']:.5f}", "t_release": T_RELEASE, **band_bits(band)}
    initial = {"xdut.vctrl": f"{end['vctrl']:.5f}", "xdut.xlf.nz": f"{end['nz']:.5f}",
               "xdut.p": "{vdd + 0.05}", "xdut.n": "{vdd - 0.05}", "xdut.vc": "{vdd / 2}"}
    data, seconds, quiet, start, ms_per_step = shunted_retry(
        setup, "run2_transistors", lambda extra: stepped_run(setup, "run2_transistors", vdd, settings, initial,
                                                             hints + extra, TRANSISTOR_PROBES, TRANSISTOR_STEP,
                                                             (TRANSISTOR_CYCLES + RUN2_TAIL) / F_REF))
    figures, times, errors = measure_transistors(data, vdd, start)
    figures["quiet_error_ps"] = quiet_error(data, vdd, quiet) * 1e12
    state = {name: float(np.interp(start - 0.5 / F_REF, data["time"], data[f"v(xdut.{node})"]))
             for name, node in (("vctrl", "vctrl"), ("nz", "xlf.nz"))}
    return figures, errors, seconds, state, ms_per_step


def whole_run(setup, vdd, settle_ns):
    """The whole transistor deck from a 300 ps step to settled lock, for `make loop` and the swaps."""
    band, vstart = start_point(setup, RATIO * F_REF)
    print(f"start_band = {band}")
    print(f"start_vctrl_v = {vstart:.4f}")
    probes = "v(ref) v(xdut.div) v(xdut.vctrl) v(xdut.xlf.nz) v(xdut.p) v(xdut.n) v(out_ip) v(out_in) i(vdd)"
    settings = {"vstart": f"{vstart:.5f}", "t_release": T_RELEASE, "pump_on": 0, **band_bits(band)}
    hints = operating_hints(setup)
    data, seconds, _, start, ms_per_step = shunted_retry(
        setup, "loop_settle", lambda extra: stepped_run(setup, "loop_settle", vdd, settings, None, hints + extra,
                                                        probes, PHASE_STEP, settle_ns * 1e-9 + 0.5 / F_REF))
    print(f"settle_ms_per_step = {ms_per_step:.3f}")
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


# RUN 1 ON ITS OWN

def print_run1(end, settled, seconds):
    print("# run 1 (behavioural oscillator and dividers, transistors elsewhere, 300 ps step)")
    for name, value in settled.items():
        print(f"{name} = {value:.6g}")
    print(f"run1_end_vctrl_v = {end['vctrl']:.5f}")
    print(f"run1_cpu_min = {seconds / 60:.3g}")


def write_lock_transient(folder, data, start):
    """loop.dat and step_time.txt for pll.plots, from run 1's record."""
    names = list(data)
    table = np.column_stack([data[name] for name in names])
    np.savetxt(folder / "loop.dat", table, fmt="%.9e", header=" ".join(names), comments="")
    (folder / "step_time.txt").write_text(f"{start:.6e}\n")


def write_tuning(path, params, volts=np.linspace(0.2, 1.0, 17)):
    """Tuning curves of every band from the fitted oscillator, as the osc bench's table lays them out."""
    lines = ["# fitted model/osc.va, not a simulation of the tank", "band,vctrl,f_ghz"]
    for band in range(16):
        lines += [f"{band},{v:.3f},{float(oscfit.model_frequency(params, band, v)) / 1e9:.5f}" for v in volts]
    path.write_text("\n".join(lines) + "\n")


# TIME STEP AND STOP CHECK

STEP_FIGURES = ("settle_ns", "overshoot_ps", "final_error_ps", "spur_dbc")
STEP_TOLERANCE = 0.05


def step_check(setup, vdd, target, step=T_MODEL_STEP):
    """Run 1 at `step` against half of it, and its early-stop checks against a run without them.

    Both steps run without the checks to T_STEP_CHECK, so their final errors come from the same window.
    Returns 1 when one of STEP_FIGURES moves by more than STEP_TOLERANCE between the two steps.
    """
    params, band, vstart = fit_oscillator(setup, target)
    model.build_oscillator(setup)
    with ThreadPoolExecutor(max_workers=3) as pool:
        runs = {
            "stopped": pool.submit(settling_run, setup, vdd, params, band, vstart, step),
            "full": pool.submit(settling_run, setup, vdd, params, band, vstart, step, "run1_plain", T_STEP_CHECK),
            "half": pool.submit(settling_run, setup, vdd, params, band, vstart, step / 2, "run1_half", T_STEP_CHECK),
        }
        runs = {name: future.result() for name, future in runs.items()}
    full, half, stopped = runs["full"][1], runs["half"][1], runs["stopped"][1]
    failed = 0
    print(f"# run 1 at {step * 1e12:g} and {step * 0.5e12:g} ps largest step, to {T_STEP_CHECK * 1e9:.0f} ns")
    for name in STEP_FIGURES:
        change = step_change(full[name], half[name])
        failed |= change > STEP_TOLERANCE
        print(f"{name}: {full[name]:.6g} {half[name]:.6g} ({100 * change:.2f} %)")
    print(f"run1_cpu_min: {runs['full'][2] / 60:.3g} {runs['half'][2] / 60:.3g}")

    # STOPS
    print("# run 1 with its early-stop checks, as the bench runs it, against the same step without them")
    for name in STEP_FIGURES:
        print(f"{name}: {stopped[name]:.6g} {full[name]:.6g} ({100 * step_change(full[name], stopped[name]):.2f} %)")
    stops = stop_times((setup.folder / "run1_settle.log").read_text())
    stops = stops[stops < runs["stopped"][3]["time"][-1] - 1 / F_REF]
    if stops.size == 0:
        raise RuntimeError("run 1 made no early-stop check before its end")
    for stop in stops:
        moved = stop_moves(runs["stopped"][3], runs["full"][3], vdd, stop)
        print(f"stop at {stop * 1e9:.3f} ns: " + ", ".join(f"{key} {value:.4g}" for key, value in moved.items()))
    errors = [cycle_errors(runs[name][3], vdd, runs[name][4])[1] for name in ("stopped", "full")]
    length = min(errors[0].size, errors[1].size)
    print(f"largest per-cycle error moved, ps: {1e12 * np.max(np.abs(errors[0][:length] - errors[1][:length])):.4g}"
          f" over {length} cycles")
    print("loop_step = " + ("failed" if failed else "held"))
    return int(failed)


def step_change(before, after):
    if before == 0:
        raise ValueError("a figure of the reference step is zero, so its change has no scale")
    return abs(after - before) / abs(before)


def stop_times(log):
    """Times at which run 1's control block stopped the run, from its log."""
    found = re.findall(r"condition met: stop\s+when time > (\S+)", log)
    if not found:
        raise RuntimeError("the run 1 log holds no stop")
    return np.array([float(value) for value in found])


def stop_moves(stopped, plain, vdd, at):
    """How far VCTRL, the zero node and the next DIV fall of `stopped` lie from `plain` at a stop at `at`."""
    moved = {}
    for key, node in (("vctrl_mv", "v(xdut.vctrl)"), ("zero_mv", "v(xdut.xlf.nz)")):
        values = [float(np.interp(at, data["time"], data[node])) for data in (stopped, plain)]
        moved[key] = 1e3 * abs(values[0] - values[1])
    falls = [falling(data, "v(xdut.div)", vdd, at) for data in (stopped, plain)]
    if min(fall.size for fall in falls) == 0:
        raise RuntimeError(f"no DIV fall after the stop at {at:.4e} in both runs")
    moved["div_ps"] = 1e12 * abs(falls[0][0] - falls[1][0])
    return moved


# BENCH

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--whole", action="store_true", help="settle on the whole transistor deck alone")
    parser.add_argument("--stand-in", default="", help="blocks replaced by their behavioural stand-ins, comma separated")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/loop"))
    parser.add_argument("--settle-ns", type=float, default=T_SETTLE * 1e9)
    parser.add_argument("--run1", action="store_true", help="the oscillator fit and run 1 alone, with the plot data")
    parser.add_argument("--step-check", action="store_true",
                        help="run 1 at --step-ps and at half of it, and with and without its early-stop checks")
    parser.add_argument("--step-ps", type=float, default=T_MODEL_STEP * 1e12, help="run 1's largest time step")
    args = parser.parse_args(argv)
    began = time.monotonic()
    stand_ins = [name for name in args.stand_in.split(",") if name]
    unknown = set(stand_ins) - set(BLOCKS)
    if unknown:
        parser.error(f"no such block: {', '.join(sorted(unknown))}")
    setup = make_setup(args.folder, stand_ins, args.corner)
    snapshot_top(setup.folder)
    vdd = setup.vdd
    target = RATIO * F_REF

    if args.whole or stand_ins:
        print("# whole transistor deck, 300 ps step")
        for name, value in whole_run(setup, vdd, args.settle_ns).items():
            print(f"{name} = {value:.6g}")
        print(f"loop_wall_min = {(time.monotonic() - began) / 60:.3g}")
        return 0

    if args.step_check:
        return step_check(setup, vdd, target, args.step_ps * 1e-12)

    # RUN 1
    params, band, vstart = fit_oscillator(setup, target)
    model.build_oscillator(setup)
    if args.run1:
        end, settled, seconds, data, start = settling_run(setup, vdd, params, band, vstart)
        print_run1(end, settled, seconds)
        write_lock_transient(setup.folder, data, start)
        write_tuning(setup.folder / "tuning_fit.csv", params)
        print(f"loop_wall_min = {(time.monotonic() - began) / 60:.3g}")
        return 0
    with ThreadPoolExecutor(max_workers=1) as pool:
        hinted = pool.submit(operating_hints, setup)
        end, settled, seconds, _, _ = settling_run(setup, vdd, params, band, vstart)
        hints = hinted.result()
    print_run1(end, settled, seconds)

    # RUN 2, WITH THE MODEL'S BLOCKS MEASURED BESIDE IT
    model_setup = Setup(setup.folder / "model", setup.corner)
    with ThreadPoolExecutor(max_workers=1) as pool:
        measured = pool.submit(model.measure_step_blocks, model_setup)
        figures, errors, seconds, state, ms_per_step = transistor_run(setup, vdd, band, end, hints)
        blocks = measured.result()
    print(f"run2_ms_per_step = {ms_per_step:.3f}")
    print(f"# run 2 (whole transistor deck, {TRANSISTOR_CYCLES} reference cycles from run 1's lock point, 100 ps step)")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("# run 2 per-cycle phase error, ps: " + " ".join(f"{e * 1e12:.2f}" for e in errors))
    print(f"run2_cpu_min = {seconds / 60:.3g}")

    # MODEL AGAINST TRANSISTORS
    model_errors = model_step(model_setup, blocks, params, band, state, float(errors[0]), errors.size)
    print("# model from run 2's state at the step (behavioural loop, run 1's oscillator fit), against run 2")
    print("# model per-cycle phase error, ps: " + " ".join(f"{e * 1e12:.2f}" for e in model_errors))
    print(f"step_error_pct = {step_error_pct(model_errors, errors, TRANSISTOR_STEP):.4g}")
    print(f"loop_wall_min = {(time.monotonic() - began) / 60:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
