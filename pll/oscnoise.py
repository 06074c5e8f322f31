import re

import numpy as np

from pll import edges, oscfit, wave
from pll.decks import CORNERS, side_by_side

BOLTZMANN = 1.380649e-23

# IMPULSE SENSITIVITY RUN
KICK_CHARGE = 2e-15
KICK_RISE = 2e-12
KICKS = 20
DOUBLED = (0, 5, 10, 15)       # regular kicks repeated at twice the charge
KICK_FIRST = 2.6e-9
FIT_START = 2.3e-9               # the start-up still drifts before this
KICK_SPACING = 5               # cycles
SETTLE_CYCLES = 2.5
KICK_GUARD = 0.25              # cycles left out before a kick
KICK_STEP = 0.5e-12
HYSTERESIS = 0.05
HARMONICS = 3
BIAS_POINTS = 12

# NOISE AND SENSITIVITY
NOISE_START = 1e3
NOISE_STOP = 3e10
NOISE_PER_DECADE = 10
SOURCE_STOP = 2e9
HOLD_INDUCTANCE = 1e6
SENSE_STOP = 3.2e-9
SENSE_WINDOW = (2.2e-9, 3.2e-9)
SENSE_ITAIL = 2e-6             # A into ITAIL
SENSE_VOLTS = 5e-3             # aimed step on the other nets
SENSE_VBASE = 1e-3             # VBASE can sink little more than its base current
DRIVEN = {"0", "vdd", "en", "b0", "b1", "b2", "b3", "vsrc"}
LOCK_KEYS = ("band", "vctrl", "f_osc")

# Each bias net: the node that takes its test current, and the node whose voltage carries it to the
# oscillator. The gates' own noise is read against the net that feeds their resistors, so that VBASE
# and the tap are not counted twice.
NETS = {
    "itail": ("itail", "xvco.gt"),
    "vbase": ("vbase", "vbase"),
    "vbv": ("xvco.vbv", "xvco.vbv"),
    "ga": ("xvco.ga", "xvco.ga"),
    "gb": ("xvco.gb", "xvco.gb"),
    "ha": ("xvco.ha", "xvco.ha"),
    "hb": ("xvco.hb", "xvco.hb"),
}
GATE_FEEDS = {"ga": "vbase", "gb": "vbase", "ha": "xvco.vbv", "hb": "xvco.vbv"}


# DECK PARTS

def circuit(setup, band, vctrl):
    """The oscillator deck of oscfit without its initial condition and analysis."""
    body = oscfit.oscillator_deck(oscfit.bit_sources([band], setup.vdd), vctrl, 1e-9, "unused")
    if "\n.ic " not in body:
        raise RuntimeError("the oscillator deck has no initial condition line to cut at")
    return body.split("\n.ic ")[0] + "\n"


def start_kick():
    return ".ic v(p)={vdd + 0.05} v(n)={vdd - 0.05}\n"


def current_source(name, node, level):
    return f"i{name} 0 {node} dc {level:.6e} ac 0\n"


def kick_times(period):
    """Kick instants that step through the cycle, then the doubled kicks at the phases of DOUBLED."""
    regular = [KICK_FIRST + index * (KICK_SPACING + 1 / KICKS) * period for index in range(KICKS)]
    start = regular[-1] + KICK_SPACING * period
    doubled = [start + index * KICK_SPACING * period + (DOUBLED[index] / KICKS) * period
               for index in range(len(DOUBLED))]
    charges = [KICK_CHARGE] * KICKS + [2 * KICK_CHARGE] * len(DOUBLED)
    return np.array(regular + doubled), np.array(charges)


def kick_source(times, charges, stop):
    """Triangular current pulses from N into P, each of the given charge."""
    points = [(0.0, 0.0)]
    for at, charge in zip(times, charges):
        peak = charge / KICK_RISE
        points += [(at, 0.0), (at + KICK_RISE, peak), (at + 2 * KICK_RISE, 0.0)]
    points.append((stop, 0.0))
    return "ikick n p pwl(" + " ".join(f"{t:.6e} {i:.6e}" for t, i in points) + ")\n"


def node_names(text):
    """Nodes to hold at a bias point, from a `print all` of an operating point.

    Device-internal and driven nodes are left out, and so are the coil's own nodes, because a held node at
    each end of an inductor makes a loop of sources and inductors with no dc solution.
    """
    found = re.findall(r"(?m)^([a-z0-9_.]+) = [-+0-9.eE]+\s*$", text)
    nodes = [name for name in found if name not in DRIVEN and not name.startswith(("coil", "xcoiltest.", "xcoil."))]
    if "p" not in nodes or "xvco.base1" not in nodes:
        raise RuntimeError("the operating point lists none of the tank's nodes")
    return nodes


def snapshot_times(start, period):
    return start + period * np.arange(BIAS_POINTS) / BIAS_POINTS


def snapshot_measures(nodes, times, path):
    lines = []
    for index, at in enumerate(times):
        for number, node in enumerate(nodes):
            lines.append(f"meas tran s{index}_{number} find v({node}) at={at:.6e}")
        names = " ".join(f"s{index}_{number}" for number in range(len(nodes)))
        lines.append(f"print {names} {'>' if index == 0 else '>>'} {path}")
    return "\n".join(lines)


def read_snapshots(text, nodes, count):
    values = dict(re.findall(r"(?m)^(s\d+_\d+)\s*=\s*([-+0-9.eE]+)", text))
    table = np.zeros((count, len(nodes)))
    for index in range(count):
        for number in range(len(nodes)):
            key = f"s{index}_{number}"
            if key not in values:
                raise RuntimeError(f"the bias point measure {key} ({nodes[number]}) is missing")
            table[index, number] = float(values[key])
    return table


def held_circuit(nodes, values):
    """Sources that hold every node at one instant of the cycle through an inductor, open at the offsets."""
    lines = []
    for number, (node, value) in enumerate(zip(nodes, values)):
        lines.append(f"vhold{number} hold{number} 0 dc {value:.9e}")
        lines.append(f"lhold{number} hold{number} {node} {HOLD_INDUCTANCE:g}")
    return "\n".join(lines) + "\n"


def sweep():
    return f"dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}"


# DECKS

def noise_output(name):
    node = NETS[name][1]
    return f"v({node},{GATE_FEEDS[name]})" if name in GATE_FEEDS else f"v({node})"


def bias_deck(setup, lock):
    """Operating point, the noise of every bias net, the transfers from each net's test current to every
    net's node, and the coil alone around f_osc."""
    f_osc = lock["f_osc"]
    names = list(NETS)
    lines = [circuit(setup, lock["band"], lock["vctrl"])]
    for name in names:
        lines.append(current_source(f"test_{name}", NETS[name][0], 0.0))
    lines.append(f"vcoilct coilct 0 dc {setup.vdd:.4f}\nxcoiltest coilp coiln coilct 0 coil\n"
                 "icoiltest coiln coilp dc 0 ac 1\n")
    lines.append(".control\nset wr_singlescale\nset wr_vecnames\nop\nprint all > osc_noise_op.txt\n")
    band = f"dec {NOISE_PER_DECADE} {NOISE_START:g} {SOURCE_STOP:g}"
    for index, name in enumerate(names):
        lines.append(f"noise {noise_output(name)} itest_{name} {band}\nsetplot noise{2 * index + 1}\n"
                     f"wrdata osc_noise_bias_{name}.dat onoise_spectrum inoise_spectrum\n")
    probes = " ".join(f"real(v({NETS[name][1]})) imag(v({NETS[name][1]}))" for name in names)
    for name in names:
        lines.append(f"alter @itest_{name}[acmag]=1\nac {band}\nwrdata osc_noise_transfer_{name}.dat {probes}\n"
                     f"alter @itest_{name}[acmag]=0\n")
    lines.append(f"ac lin 201 {0.8 * f_osc:.6e} {1.2 * f_osc:.6e}\n"
                 "wrdata osc_noise_coil.dat real(v(coilp,coiln)) imag(v(coilp,coiln))\n.endc\n")
    return "".join(lines)


def sense_deck(setup, lock, levels, name):
    lines = [circuit(setup, lock["band"], lock["vctrl"]), start_kick()]
    for net, level in levels.items():
        lines.append(current_source(f"sense_{net}", NETS[net][0], level))
    lines.append(f".tran 2p {SENSE_STOP:.5e}\n.control\nrun\nset wr_singlescale\nset wr_vecnames\n"
                 f"wrdata {name}.dat v(p) v(n)\n.endc\n")
    return "".join(lines)


def kick_deck(setup, lock, nodes, times, charges, snaps, stop, name):
    return (circuit(setup, lock["band"], lock["vctrl"]) + start_kick() + kick_source(times, charges, stop)
            + f".tran {KICK_STEP:g} {stop:.6e} 0 {KICK_STEP:g}\n.control\nrun\nset wr_singlescale\n"
            f"set wr_vecnames\nwrdata {name}.dat v(p) v(n) i(l.xcoil.l1) i(l.xcoil.l2)\n"
            f"{snapshot_measures(nodes, snaps, name + '_points.txt')}\n.endc\n")


def held_deck(setup, lock, nodes, values, name):
    return (circuit(setup, lock["band"], lock["vctrl"]) + held_circuit(nodes, values)
            + "itank n p dc 0 ac 0\n"
            f".control\nset wr_singlescale\nset wr_vecnames\nnoise v(p,n) itank {sweep()}\nsetplot noise1\n"
            f"wrdata {name}.dat inoise_spectrum\n.endc\n")


# READING

def read_text(path):
    try:
        return path.read_text()
    except OSError:
        raise RuntimeError(f"{path} was not written") from None


def read_spectrum(path, columns):
    """Named columns of a wrdata file whose scale is frequency."""
    try:
        lines = [line.split() for line in open(path).read().splitlines() if line.strip()]
    except OSError:
        raise RuntimeError(f"{path}: no noise data") from None
    if len(lines) < 3 or lines[0][0] != "frequency":
        raise RuntimeError(f"{path}: not a frequency table")
    names = lines[0]
    try:
        data = np.array([[float(field) for field in row] for row in lines[1:]])
    except ValueError:
        raise RuntimeError(f"{path}: a field is not a number") from None
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise RuntimeError(f"{path}: ragged, not finite or not ascending in frequency")
    missing = [column for column in columns if column not in names]
    if missing:
        raise RuntimeError(f"{path} lacks {', '.join(missing)}")
    return {name: data[:, column] for column, name in enumerate(names)}


def read_transfers(folder, names):
    transfer = []
    for name in names:
        columns = [f"{part}(v({NETS[probe][1]}))" for probe in names for part in ("real", "imag")]
        data = read_spectrum(folder / f"osc_noise_transfer_{name}.dat", columns)
        transfer.append([data[f"real(v({NETS[probe][1]}))"] + 1j * data[f"imag(v({NETS[probe][1]}))"]
                         for probe in names])
    return data["frequency"], np.transpose(np.array(transfer), (1, 0, 2))


# IMPULSE SENSITIVITY

def half_cycles(time, vp, vn):
    """Rising and falling zero crossings of P - N in order, and whether each one falls."""
    rises = edges.differential_crossings(time, vp, vn, "rise", hyst=HYSTERESIS)
    falls = edges.differential_crossings(time, vp, vn, "fall", hyst=HYSTERESIS)
    times = np.concatenate([rises, falls])
    falling = np.concatenate([np.zeros(rises.size, bool), np.ones(falls.size, bool)])
    order = np.argsort(times)
    times, falling = times[order], falling[order]
    if times.size < 8 or np.any(falling[1:] == falling[:-1]):
        raise ValueError("the tank crossings do not alternate between rising and falling")
    return times, falling


def kick_step(times, falling, index, at, windows):
    """Phase step at one kick from the crossings in the settled windows before and after it.

    The half-cycle count is fitted as a quadratic in time, shared by both windows so that the slow
    drift of the start-up is taken out, plus a step at the kick and an offset for falling crossings.
    Returns the step and the count just before the kick, both in half cycles.
    """
    inside = np.zeros(times.size, bool)
    for low, high in windows:
        inside |= (times >= low) & (times <= high)
    after = times[inside] > at
    if np.count_nonzero(after) < 4 or np.count_nonzero(~after) < 4:
        raise ValueError(f"fewer than four settled crossings either side of the kick at {at:.4e} s")
    scale = 1e-9
    offset = (times[inside] - at) / scale
    columns = np.column_stack([np.ones(offset.size), offset, offset ** 2, after, falling[inside]])
    solution, *_ = np.linalg.lstsq(columns, index[inside].astype(float), rcond=None)
    if solution[1] <= 0:
        raise ValueError("the crossings do not advance in time")
    return solution[3], solution[0]


def kick_response(time, vp, vn, kicks, charges, start):
    """Phase step dphi/dq (rad/C) of each kick and its phase theta (rad, 0 at a rising P - N crossing).

    Each kick is read from the crossings between the previous kick, once settled, and the next one.
    Also returns the mean frequency of the record.
    """
    kicks = wave.numbers(kicks, "kick times", minimum=1)
    charges = wave.numbers(charges, "kick charges", minimum=1)
    if kicks.size != charges.size or np.any(np.diff(kicks) <= 0) or np.any(charges == 0):
        raise ValueError("kicks need ascending times and one non-zero charge each")
    times, falling = half_cycles(time, vp, vn)
    index = np.arange(times.size) + (1 if falling[0] else 0)
    period = 2 * np.median(np.diff(times))
    lows = np.concatenate([[start], kicks + SETTLE_CYCLES * period])
    highs = np.concatenate([kicks - KICK_GUARD * period, [times[-1]]])
    if np.any(highs - lows < period):
        raise ValueError("the kicks leave less than one settled cycle between them")
    steps, theta = [], []
    for number, at in enumerate(kicks):
        windows = [(lows[number], highs[number]), (lows[number + 1], highs[number + 1])]
        step, count = kick_step(times, falling, index, at, windows)
        steps.append(np.pi * step)
        theta.append(np.mod(np.pi * count, 2 * np.pi))
    used = times >= start
    frequency = (np.count_nonzero(used) - 1) / 2 / (times[used][-1] - times[used][0])
    return np.array(steps) / charges, np.array(theta), frequency


def phase_at(time, vp, vn, instants, start):
    """Phase (rad, 0 at a rising P - N crossing) at each instant, from a line through the crossings after start."""
    times, falling = half_cycles(time, vp, vn)
    index = np.arange(times.size) + (1 if falling[0] else 0)
    used = times >= start
    if np.count_nonzero(used & falling) < 2 or np.count_nonzero(used & ~falling) < 2:
        raise ValueError("fewer than two rising and two falling crossings around the bias points")
    columns = np.column_stack([np.ones(np.count_nonzero(used)), times[used], falling[used]])
    (offset, rate, _), *_ = np.linalg.lstsq(columns, index[used].astype(float), rcond=None)
    return np.mod(np.pi * (offset + rate * np.asarray(instants)), 2 * np.pi)


def fourier_basis(theta, harmonics=HARMONICS):
    theta = np.asarray(theta, dtype=float)
    columns = [np.ones_like(theta)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * theta), np.sin(order * theta)]
    return np.column_stack(columns)


def fit_isf(theta, isf, harmonics=HARMONICS):
    """Fourier coefficients (dc, then cosine and sine of each harmonic) of the sensitivity over the cycle."""
    theta = wave.numbers(theta, "kick phases", minimum=2 * harmonics + 2)
    isf = wave.numbers(isf, "kick sensitivities", minimum=theta.size)
    if isf.size != theta.size:
        raise ValueError("each kick phase needs one sensitivity")
    coefficients, *_ = np.linalg.lstsq(fourier_basis(theta, harmonics), isf, rcond=None)
    return coefficients


def isf_at(coefficients, theta):
    harmonics = (len(coefficients) - 1) // 2
    return fourier_basis(np.atleast_1d(theta), harmonics) @ np.asarray(coefficients)


def circle_weights(theta):
    """Share of the cycle that each of a set of phases stands for, from the gaps to its neighbours."""
    theta = np.mod(wave.numbers(theta, "bias point phases", minimum=3), 2 * np.pi)
    order = np.argsort(theta)
    ordered = theta[order]
    gaps = np.diff(np.concatenate([ordered, [ordered[0] + 2 * np.pi]]))
    shares = 0.5 * (gaps + np.roll(gaps, 1)) / (2 * np.pi)
    weights = np.empty_like(shares)
    weights[order] = shares
    return weights


# PHASE NOISE

def phase_noise(freqs, isf, weights, white, baseband, sides):
    """Free-running S_phi (rad^2/Hz) from the sensitivity and the tank noise current at each bias point.

    white holds each point's density near the carrier (A^2/Hz), which counts through the mean of the squared
    sensitivity. baseband holds each point's density at every offset, flicker included. Its part common
    to every point is stationary and counts through the dc term of the sensitivity. The rest is taken as
    one source steered to P or N by the side of the pair that conducts, whose sign (+1 or -1) sides gives.
    """
    freqs = wave.numbers(freqs, "offsets", minimum=2)
    isf = wave.numbers(isf, "sensitivities", minimum=1)
    weights = wave.numbers(weights, "weights", minimum=isf.size)
    white = wave.numbers(white, "white densities", minimum=isf.size)
    sides = np.asarray(sides, dtype=float)
    baseband = np.asarray(baseband, dtype=float)
    if weights.size != isf.size or white.size != isf.size or sides.shape != isf.shape:
        raise ValueError("every bias point needs one sensitivity, weight, density and side")
    if not np.all(np.abs(sides) == 1):
        raise ValueError("each side must be +1 or -1")
    if baseband.shape != (isf.size, freqs.size) or not np.all(np.isfinite(baseband)):
        raise ValueError("baseband must hold one finite row a bias point and one column an offset")
    if np.any(white < 0) or np.any(baseband < 0) or np.any(freqs <= 0):
        raise ValueError("densities and offsets must be positive")
    squared = np.sum(weights * isf ** 2 * white)
    common = baseband.min(axis=0)
    stationary = np.sum(weights * isf) ** 2 * common
    steered = ((weights * isf * sides) @ np.sqrt(baseband - common)) ** 2
    return (squared + stationary + steered) / (2 * np.pi * freqs) ** 2


def ssb_dbc(s_phi):
    return 10 * np.log10(np.asarray(s_phi) / 2)


def log_interp(x, xs, ys):
    return np.exp(np.interp(np.log(x), np.log(xs), np.log(ys)))


# TANK AND LEESON

def tank(freqs, z_real, z_imag, f_osc):
    """Q, parallel resistance and the capacitance that resonates with the coil at f_osc."""
    admittance = 1 / (np.asarray(z_real) + 1j * np.asarray(z_imag))
    if not freqs[0] <= f_osc <= freqs[-1]:
        raise RuntimeError(f"the coil sweep misses {f_osc / 1e9:.4f} GHz")
    conductance = np.interp(f_osc, freqs, admittance.real)
    susceptance = -np.interp(f_osc, freqs, admittance.imag)
    if conductance <= 0 or susceptance <= 0:
        raise RuntimeError("the coil is not lossy and inductive at the oscillation frequency")
    return susceptance / conductance, 1 / conductance, susceptance / (2 * np.pi * f_osc)


def leeson(offset, f_osc, q, amplitude, r_parallel, factor, kelvin):
    """L (dBc/Hz) from Leeson's equation with the signal power A^2 / (2 Rp), without a flicker corner."""
    power = amplitude ** 2 / (2 * r_parallel)
    offset = np.asarray(offset, dtype=float)
    return 10 * np.log10(2 * factor * BOLTZMANN * kelvin / power * (1 + (f_osc / (2 * q * offset)) ** 2))


def noise_factor(tail_current, r_parallel, amplitude):
    """Pair term of Rael and Abidi's factor for a cross-coupled pair, with gamma 1/2 for bipolar shot noise."""
    return 1 + 2 * tail_current * r_parallel / (np.pi * amplitude)


# BIAS SENSITIVITY

def sign_table(nets):
    """Sylvester-Hadamard signs: one run a row, one column a net, every column balanced against the rest."""
    order = 1
    while order < len(nets) + 1:
        order *= 2
    table = np.array([[1]])
    while table.shape[0] < order:
        table = np.block([[table, table], [table, -table]])
    return table[:, 1:len(nets) + 1]


def slopes(signs, freqs, deltas):
    """df per unit of each net from runs whose nets were stepped by +-delta as signs gives."""
    signs = np.asarray(signs, dtype=float)
    freqs = wave.numbers(freqs, "run frequencies", minimum=signs.shape[0])
    deltas = wave.numbers(deltas, "steps", minimum=signs.shape[1])
    if freqs.size != signs.shape[0] or deltas.size != signs.shape[1] or np.any(deltas == 0):
        raise ValueError("one frequency a run and one non-zero step a net are needed")
    return signs.T @ freqs / signs.shape[0] / deltas


def node_sensitivities(per_unit, transfer):
    """df/dV at each net's node from df/dI of each test current and the dc transfer matrix.

    transfer[n, k] is the voltage at node n for a unit current into net k.
    """
    transfer = np.asarray(transfer, dtype=float)
    per_unit = wave.numbers(per_unit, "sensitivities", minimum=transfer.shape[0])
    if transfer.shape != (per_unit.size, per_unit.size) or not np.all(np.isfinite(transfer)):
        raise ValueError("the transfer matrix must be square with one row and column a net")
    return np.linalg.solve(transfer.T, per_unit)


def frequency_noise(volts_per_hz, transfer, current_psd):
    """S_f (Hz^2/Hz) of one net: its noise current through the transfer to every node and each node's df/dV.

    transfer[n, f] is the complex voltage at node n for a unit current into the net at offset f.
    """
    gain = np.asarray(volts_per_hz, dtype=float) @ np.asarray(transfer)
    return np.abs(gain) ** 2 * np.asarray(current_psd, dtype=float)


# MEASUREMENT

def run_all(setup, jobs):
    for name, body in jobs:
        setup.run(name, body)


def two_threads(setup, jobs):
    side_by_side({"first": lambda: run_all(setup, jobs[0::2]), "second": lambda: run_all(setup, jobs[1::2])})


def measure(setup, lock):
    """Free-running phase noise of the oscillator and the frequency noise of each bias net at the lock point."""
    missing = [key for key in LOCK_KEYS if key not in lock]
    if missing:
        raise RuntimeError(f"the lock point lacks {', '.join(missing)}")
    try:
        return measure_lock(setup, lock)
    except ValueError as error:
        raise RuntimeError(f"oscillator noise: {error}") from error


def measure_lock(setup, lock):
    if setup.corner not in CORNERS:
        raise RuntimeError(f"no temperature known for corner {setup.corner}")
    kelvin = CORNERS[setup.corner][2] + 273.15
    period = 1 / lock["f_osc"]
    folder = setup.folder
    names = list(NETS)

    # BIAS NETS AND COIL
    setup.run("osc_noise_bias", bias_deck(setup, lock))
    text = read_text(folder / "osc_noise_op.txt")
    nodes = node_names(text)
    spectra = {name: read_spectrum(folder / f"osc_noise_bias_{name}.dat", ["onoise_spectrum", "inoise_spectrum"])
               for name in names}
    bias_freqs, transfer = read_transfers(folder, names)
    # ngspice steps the .ac and .noise sweeps with a slightly different rounding
    noise_freqs = spectra["itail"]["frequency"]
    if bias_freqs.size != noise_freqs.size or not np.allclose(bias_freqs, noise_freqs, rtol=1e-2):
        raise RuntimeError("the noise and transfer sweeps of the bias nets differ")
    dc = transfer[:, :, 0].real
    coil = read_spectrum(folder / "osc_noise_coil.dat", ["real(v(coilp,coiln))", "imag(v(coilp,coiln))"])

    # KICK RUN AND SENSITIVITY RUNS
    kicks, charges = kick_times(period)
    snaps = snapshot_times(kicks[-1] + (SETTLE_CYCLES + 0.5) * period, period)
    stop = snaps[-1] + 2 * period
    aims = {name: SENSE_VBASE if name == "vbase" else SENSE_VOLTS for name in names}
    deltas = np.array([SENSE_ITAIL if name == "itail" else aims[name] / dc[index, index]
                       for index, name in enumerate(names)])
    signs = sign_table(names)
    sense_jobs = [(f"osc_noise_sense_{row}", sense_deck(setup, lock, dict(zip(names, signs[row] * deltas)),
                                                         f"osc_noise_sense_{row}")) for row in range(len(signs))]
    kick_body = kick_deck(setup, lock, nodes, kicks, charges, snaps, stop, "osc_noise_kick")
    side_by_side({"kick": lambda: setup.run("osc_noise_kick", kick_body),
                  "sense": lambda: run_all(setup, sense_jobs)})

    record = wave.read_wrdata(folder / "osc_noise_kick.dat")
    time, vp, vn = record["time"], record["v(p)"], record["v(n)"]
    isf, theta, f_osc = kick_response(time, vp, vn, kicks, charges, FIT_START)
    coefficients = fit_isf(theta[:KICKS], isf[:KICKS])
    peak = np.max(np.abs(isf_at(coefficients, np.linspace(0, 2 * np.pi, 361))))
    linearity = np.max(np.abs(isf[KICKS:] - isf_at(coefficients, theta[KICKS:]))) / peak
    scatter = np.std(isf[:KICKS] - isf_at(coefficients, theta[:KICKS])) / peak
    settled = time >= kicks[-1] + SETTLE_CYCLES * period
    difference = vp[settled] - vn[settled]
    amplitude = (difference.max() - difference.min()) / 2
    tail_current = np.mean(record["i(l.xcoil.l2)"][settled] - record["i(l.xcoil.l1)"][settled])
    snap_theta = phase_at(time, vp, vn, snaps, kicks[-1] + SETTLE_CYCLES * period)
    values = read_snapshots(read_text(folder / "osc_noise_kick_points.txt"), nodes, len(snaps))

    sense_freqs = []
    for row in range(len(signs)):
        data = wave.read_wrdata(folder / f"osc_noise_sense_{row}.dat")
        rises = edges.differential_crossings(data["time"], data["v(p)"], data["v(n)"], "rise", hyst=HYSTERESIS)
        sense_freqs.append(oscfit.window_frequency(rises, *SENSE_WINDOW))
    per_unit = slopes(signs, sense_freqs, deltas)
    per_volt = node_sensitivities(per_unit, dc)

    # NOISE AT THE BIAS POINTS
    held_jobs = [(f"osc_noise_point_{index}", held_deck(setup, lock, nodes, values[index], f"osc_noise_point_{index}"))
                 for index in range(len(snaps))]
    two_threads(setup, held_jobs)
    currents = []
    for index in range(len(snaps)):
        data = read_spectrum(folder / f"osc_noise_point_{index}.dat", ["inoise_spectrum"])
        currents.append(data["inoise_spectrum"] ** 2)
    freqs = data["frequency"]
    currents = np.array(currents)

    # PHASE NOISE
    carrier = np.array([log_interp(f_osc, freqs, row) for row in currents])
    offsets = freqs <= SOURCE_STOP
    point_isf = isf_at(coefficients, snap_theta)
    sides = np.where(np.sin(snap_theta) >= 0, 1, -1)
    s_phi = phase_noise(freqs[offsets], point_isf, circle_weights(snap_theta), carrier, currents[:, offsets], sides)
    s_phi_white = phase_noise(freqs[offsets], point_isf, circle_weights(snap_theta), carrier,
                              np.zeros_like(currents[:, offsets]), sides)

    # LEESON CHECK
    q, r_parallel, c_tank = tank(coil["frequency"], coil["real(v(coilp,coiln))"], coil["imag(v(coilp,coiln))"], f_osc)
    factor = noise_factor(tail_current, r_parallel, amplitude)
    at = np.array([1e6, 10e6])
    simulated = ssb_dbc(log_interp(at, freqs[offsets], s_phi))
    predicted = leeson(at, f_osc, q, amplitude, r_parallel, factor, kelvin)

    # BIAS SOURCES
    sources = [{"name": "oscillator", "kind": "vco_phase", "freqs": freqs[offsets], "psd": s_phi,
                "note": f"Impulse sensitivity from {KICKS} charge kicks and .noise of the tank current at "
                        f"{BIAS_POINTS} bias points of the cycle, schematic at {setup.corner}."}]
    for index, name in enumerate(names):
        current = spectra[name]["inoise_spectrum"] ** 2
        if name in GATE_FEEDS:
            current = np.full_like(current, current[0])
        psd = frequency_noise(per_volt, transfer[:, index, :], current)
        sources.append({"name": name, "kind": "vco_frequency", "freqs": bias_freqs, "psd": psd,
                        "note": f"{name} .noise through df/dV of the oscillator's bias nodes from "
                                f"{len(signs)} stepped transients, schematic at {setup.corner}."})

    figures = {
        "osc_pn_1mhz_dbc": simulated[0], "osc_pn_10mhz_dbc": simulated[1],
        "leeson_1mhz_dbc": predicted[0], "leeson_10mhz_dbc": predicted[1],
        "leeson_noise_factor": factor, "tank_q": q, "tank_amplitude_v": amplitude,
        "tank_rp_ohm": r_parallel, "tail_current_ma": 1e3 * tail_current,
        "osc_free_running_ghz": f_osc / 1e9, "isf_peak_rad_per_fc": peak * 1e-15,
        "isf_dc_rad_per_fc": coefficients[0] * 1e-15, "isf_fit_scatter_pct": 100 * scatter,
        "isf_doubled_kick_error_pct": 100 * linearity,
        "df_ditail_mhz_per_ua": per_unit[0] * 1e-6 * 1e-6,
    }
    for index, name in enumerate(names):
        label = "gt" if name == "itail" else name
        figures[f"df_dv{label}_mhz_per_v"] = per_volt[index] * 1e-6
    figures["leeson_factor_to_match"] = factor * float(log_interp(10e6, freqs[offsets], s_phi_white)
                                                        / 10 ** (predicted[1] / 10) / 2)
    for offset in (1e6, 10e6):
        share = log_interp(offset, freqs[offsets], s_phi_white) / log_interp(offset, freqs[offsets], s_phi)
        figures[f"white_share_{offset / 1e6:.0f}mhz_pct"] = 100 * float(share)
    return sources, figures
