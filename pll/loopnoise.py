import os
import re

import numpy as np

from pll import edges, wave
from pll.decks import CORNERS
from pll.model import BIAS, echo_rows, figures, output_chain, vector_rows
from pll.oscfit import IQ_LOAD

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
OFFSETS = np.logspace(4, 9, 51)      # offsets handed to the budget
SWEEP_POINTS = 10                    # a decade
FOLD_TOLERANCE = 0.01
STAGE_SWEEP = "dec 10 100k 20g"     # the next stage removes what lies above twice the oscillator frequency
SLOPE_SPAN = 2e-12
CROSSING_HYST = 0.05
CROSSING_OFFSET = 0.01               # largest output offset of a stage held at its crossing
IQ_RUN = 3e-9
IQ_SETTLE = 1.5e-9
IQ_RELEASE = 0.9e-9                  # first DIV fall near 1.65 ns, DN and UP by 2.1 ns at tt
TANK_PEAK = 0.325
REF_RISE = 0.9e-9
REF_FALL = 1.7e-9
REF_EDGE = 40e-12
LOCK_KEYS = ("vctrl", "r", "reset_pulse", "f_ref", "f_osc")
EDGE_MARGIN = 20e-12                 # an edge may cross mid-supply this much before the one that drives it
EDGE_SPAN = 1.6e-9
HOLD_INDUCTANCE = 1e6
SNAPSHOT_CHUNK = 40
EDGE_SWEEP = "dec 5 100k 20g"
NOISE_MATCH = 0.02                   # stage parts against the total of a .noise run
I_OUTPUTS = {"iqdiv": ("ip", "in"), "buf1": ("bip", "bin"), "obuf": ("out_ip", "out_in")}

# Stages from the halvers to DIV, as (name, node, negative node, block, edge of the DIV fall). A stage
# counts the noise of the devices that drive its node (STAGE_DEVICES), or of its whole block.
FEEDBACK_EDGES = (
    ("half1", "h1p", "h1n", "xhalfi", "cross"),
    ("half2", "h3p", "h3n", "xhalf2", "cross"),
    ("c2c_pair", "xc2c.a", None, "xc2c", "rise"),
    ("c2c_inverter", "xc2c.b", None, "xc2c", "fall"),
    ("c2c_out", "divck", None, "xc2c", "rise"),
    ("tspc4_clock", "xdiv.ckb", None, "xdiv", "fall"),
    ("tspc4_gate", "xdiv.cki", None, "xdiv", "rise"),
    ("tspc4_latch", "xdiv.q2", None, "xdiv", "fall"),
    ("tspc4_buffer", "xdiv.qb", None, "xdiv", "rise"),
    ("tspc4_out", "div", None, "xdiv", "fall"),
)
# Detector stages after the DIV fall and after the REF fall, as (name, node, block, edge).
DIV_EDGES = (
    ("pfd_div_in", "xpfd.divn", "xpfd", "rise"),
    ("pfd_div_buffer", "xpfd.divck", "xpfd", "fall"),
    ("pfd_div_half", "xpfd.dnq", "xpfd", "rise"),
    ("pfd_dn_drive", "xpfd.dna", "xpfd", "fall"),
    ("pfd_dn", "dn", "xpfd", "rise"),
)
REF_EDGES = (
    ("pfd_ref_in", "xpfd.refn", "xpfd", "rise"),
    ("pfd_ref_buffer", "xpfd.refck", "xpfd", "fall"),
    ("pfd_ref_half", "xpfd.upq", "xpfd", "rise"),
    ("pfd_up_drive", "xpfd.upa", "xpfd", "fall"),
    ("pfd_up", "up", "xpfd", "rise"),
)
STAGE_DEVICES = {
    "c2c_pair": ("xnbias", "xntail", "xninp", "xninn", "xpldp", "xpldn", "xpup", "xpdn", "xnmd", "xnmo"),
    "c2c_inverter": ("xpinv1", "xninv1"), "c2c_out": ("xpinv2", "xninv2"),
    "tspc4_clock": ("xpcki", "xncki"), "tspc4_gate": ("xpgck", "xpgrs", "xngck", "xngrs"),
    "tspc4_latch": ("xp24", "xn24", "xn25"), "tspc4_buffer": ("xpob1", "xnob1"), "tspc4_out": ("xpob2", "xnob2"),
    "pfd_div_in": ("xdivb1p", "xdivb1n"), "pfd_div_buffer": ("xdivb2p", "xdivb2n"),
    "pfd_div_half": ("xdivev1", "xdivev2", "xdivev3"), "pfd_dn_drive": ("xdn1p", "xdn1n"),
    "pfd_dn": ("xdn2p", "xdn2n"),
    "pfd_ref_in": ("xrefb1p", "xrefb1n"), "pfd_ref_buffer": ("xrefb2p", "xrefb2n"),
    "pfd_ref_half": ("xrefev1", "xrefev2", "xrefev3"), "pfd_up_drive": ("xup1p", "xup1n"),
    "pfd_up": ("xup2p", "xup2n"),
}
EDGE_GROUPS = {"half": ("half1", "half2"), "c2c": ("c2c_pair", "c2c_inverter", "c2c_out"),
               "tspc4": ("tspc4_clock", "tspc4_gate", "tspc4_latch", "tspc4_buffer", "tspc4_out"),
               "pfd_div": tuple(edge[0] for edge in DIV_EDGES), "pfd_ref": tuple(edge[0] for edge in REF_EDGES)}
DRIVEN_SOURCES = {"vtankp": "tanksrcp", "vtankn": "tanksrcn", "vrstsrc": "rstsrc", "vrefsrc": "refsrc"}
DRIVEN = {"0", "vdd", "en", "vctrl", "clr", "sclr", *DRIVEN_SOURCES.values()}
PROBES = ("ip", "in", "bip", "bin", "out_ip", "out_in", "h1p", "h1n", "h3p", "h3n", "ref",
          *(edge[1] for edge in FEEDBACK_EDGES[2:]), *(edge[1] for edge in DIV_EDGES + REF_EDGES))

BIAS_LOADS = {
    "itail": "w=4u l=0.5u", "icp": "w=2u l=0.5u", "ifol_cp": "w=1u l=0.5u", "ifol_cal": "w=1u l=0.5u",
    "ifol_pre": "w=1u l=0.5u", "iwin": "w=1u l=0.5u", "icml_iq": "w=4u l=0.5u", "icml_bi": "w=4u l=0.5u",
    "icml_bq": "w=4u l=0.5u", "icml_oi": "w=4u l=0.5u", "icml_oq": "w=4u l=0.5u", "icml_h1": "w=4u l=0.5u",
    "icml_h2": "w=4u l=0.5u", "icml_h3": "w=8u l=0.5u", "icml_c2c": "w=4u l=0.5u",
}


# CONVERSIONS

def pump_duty(reset_pulse, f_ref):
    """Fraction of the reference period in which both pump switches conduct at lock."""
    duty = float(reset_pulse) * float(f_ref)
    if not (np.isfinite(duty) and 0 < duty < 1):
        raise ValueError(f"reset pulse {reset_pulse} s at {f_ref} Hz gives a duty of {duty}")
    return duty


def checked_duty(duty):
    duty = float(duty)
    if not (np.isfinite(duty) and 0 < duty < 1):
        raise ValueError(f"a duty of {duty} is outside 0 to 1")
    return duty


def fold_harmonics(duty, tolerance=FOLD_TOLERANCE):
    """Smallest K for which the |c_k|^2 = (d sinc(k d))^2 of the pump window, |k| <= K, add up to within
    tolerance of d."""
    duty = checked_duty(duty)

    # Beyond k = 50 / d the tail holds about 0.2 % of d, so the search can stop there.
    k = np.arange(1, int(np.ceil(50 / duty)) + 1)
    total = duty ** 2 * (1 + 2 * np.cumsum(np.sinc(k * duty) ** 2))
    reached = np.flatnonzero(total >= (1 - tolerance) * duty)
    if not reached.size:
        raise ValueError(f"no harmonic count reaches {tolerance:.0%} of the duty {duty}")
    return int(k[reached[0]])


def gated_psd(freqs, psd, duty, f_ref, offsets, harmonics):
    """One-sided PSD at offsets of stationary noise S gated by a window of duty d at f_ref.

    The result is the sum over |k| <= harmonics of (d sinc(k d))^2 S(|f - k f_ref|), with S interpolated
    on log axes. Slow noise comes out as d^2 S and white noise as d S.
    """
    freqs, psd = wave.numbers(freqs, "frequencies", 2), wave.numbers(psd, "spectrum", 2)
    offsets = wave.numbers(offsets, "offsets")
    if freqs.size != psd.size or np.any(np.diff(freqs) <= 0) or freqs[0] <= 0 or np.any(psd <= 0):
        raise ValueError("the spectrum is not positive on increasing frequencies")
    duty, f_ref = checked_duty(duty), float(f_ref)
    if not (np.isfinite(f_ref) and f_ref > 0 and int(harmonics) == harmonics and harmonics >= 0):
        raise ValueError(f"no fold of {harmonics} harmonics at {f_ref} Hz")

    k = np.arange(-int(harmonics), int(harmonics) + 1)
    weights = (duty * np.sinc(k * duty)) ** 2
    needed = np.abs(offsets[:, None] - k[None, :] * f_ref)

    # Allow the rounding of the frequencies that ngspice prints, and no more.
    low, high = freqs[0] * (1 - 1e-6), freqs[-1] * (1 + 1e-6)
    if needed.min() < low or needed.max() > high:
        raise ValueError(f"the fold needs the spectrum from {needed.min():.4g} to {needed.max():.4g} Hz, "
                         f"the sweep covers {freqs[0]:.4g} to {freqs[-1]:.4g} Hz")
    needed = np.clip(needed, freqs[0], freqs[-1])
    spectrum = np.exp(np.interp(np.log(needed), np.log(freqs), np.log(psd)))
    return spectrum @ weights


def resistor_psd(ohms, celsius):
    """Thermal voltage noise 4 k T R in V^2/Hz."""
    ohms, kelvin = float(ohms), float(celsius) + KELVIN
    if not (np.isfinite(ohms) and ohms > 0 and np.isfinite(kelvin) and kelvin > 0):
        raise ValueError(f"no thermal noise for {ohms} ohm at {celsius} C")
    return 4 * BOLTZMANN * kelvin * ohms


def edge_phase_psd(sigma_t, f_out, edges_per_second):
    """One-sided phase noise floor in rad^2/Hz of independent edge jitter sigma_t.

    The edges sample the phase at edges_per_second, so the variance (2 pi f_out sigma_t)^2 spreads
    evenly up to half that rate.
    """
    sigma_t, f_out, rate = float(sigma_t), float(f_out), float(edges_per_second)
    if not (np.isfinite(sigma_t) and sigma_t >= 0 and f_out > 0 and rate > 0):
        raise ValueError(f"no phase noise for {sigma_t} s at {f_out} Hz and {rate} edges/s")
    return (2 * np.pi * f_out * sigma_t) ** 2 / (rate / 2)


def chain_jitter(sigmas):
    """Jitter of a chain of stages whose edge noise is independent."""
    sigmas = wave.numbers(sigmas, "stage jitter")
    if np.any(sigmas < 0):
        raise ValueError("a stage jitter is negative")
    return float(np.sqrt(np.sum(sigmas ** 2)))


def crossing_slew(t, vp, vn, start):
    """Mean |d(vp - vn)/dt| at the differential crossings after start, and the common mode there."""
    t, vp, vn = wave.series(t, vp, vn)
    times = np.sort(np.concatenate([edges.differential_crossings(t, vp, vn, edge, CROSSING_HYST)
                                    for edge in ("rise", "fall")]))
    times = times[(times >= start) & (times - SLOPE_SPAN > t[0]) & (times + SLOPE_SPAN < t[-1])]
    if times.size < 4:
        raise ValueError(f"{times.size} crossings after {start:.3g} s, needs at least 4")
    difference = vp - vn
    slopes = (np.interp(times + SLOPE_SPAN, t, difference) - np.interp(times - SLOPE_SPAN, t, difference))
    slopes /= 2 * SLOPE_SPAN
    common = np.interp(times, t, (vp + vn) / 2)
    return float(np.mean(np.abs(slopes))), float(np.mean(common))


def at_frequency(freqs, psd, frequency):
    """PSD at one frequency, interpolated on log axes."""
    freqs, psd = wave.numbers(freqs, "frequencies", 2), wave.numbers(psd, "spectrum", 2)
    if freqs.size != psd.size or np.any(np.diff(freqs) <= 0) or np.any(psd <= 0):
        raise ValueError("the spectrum is not positive on increasing frequencies")
    if not freqs[0] <= frequency <= freqs[-1]:
        raise ValueError(f"{frequency} Hz is outside the spectrum")
    return float(np.exp(np.interp(np.log(frequency), np.log(freqs), np.log(psd))))


def run_temperature(setup):
    if os.environ.get("SIGNOFF_TEMP"):
        return float(os.environ["SIGNOFF_TEMP"])
    return float(CORNERS[setup.corner][2])


def checked_lock(lock):
    missing = [key for key in LOCK_KEYS if key not in lock]
    if missing:
        raise ValueError(f"the lock point lacks {', '.join(missing)}")
    values = {key: float(lock[key]) for key in LOCK_KEYS}
    if not all(np.isfinite(value) and value > 0 for value in values.values()):
        raise ValueError(f"the lock point holds a value that is not positive: {values}")
    return values


# DECK PARTS

def bias_block(used):
    """The bias cell with a diode on each output that the deck leaves unused."""
    loads = [f"xload_{net} {net} {net} 0 0 sg13_lv_nmos {size}" for net, size in BIAS_LOADS.items() if net not in used]
    return f"""
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
{BIAS}
""" + "\n".join(loads) + "\ncvbase vbase 0 1p\n"


def spectrum(text, name):
    try:
        freqs, psd = vector_rows(text, f"{name}_freq"), vector_rows(text, f"{name}_psd")
    except ValueError as error:
        raise RuntimeError(f"the {name} spectrum is garbled: {error}") from None
    if freqs.size != psd.size or freqs.size < 2:
        raise RuntimeError(f"the {name} spectrum has {freqs.size} frequencies and {psd.size} values")
    if not (np.all(np.isfinite(psd)) and np.all(psd > 0) and np.all(np.diff(freqs) > 0)):
        raise RuntimeError(f"the {name} spectrum holds values that are not positive")
    return freqs, psd


# MAIN PUMP

def pump_noise(setup, vctrl, stop):
    """Noise current into VCTRL in A^2/Hz of the main pump with both switches on, its dump follower and the
    bias, swept from 10 kHz to at least stop."""
    # Ask for one point beyond stop, because ngspice ends a decade sweep on its last point below the stop.
    sweep = f"dec {SWEEP_POINTS} 10k {stop * 10 ** (1 / SWEEP_POINTS):.4e}"

    # hsense turns the current of the 0 V source vsense into a voltage, so that .noise reads it.
    body = f"""
{bias_block({"icp", "ifol_cp"})}
vup up 0 {{vdd}}
vupb upb 0 0
vdn dn 0 {{vdd}}
vdnb dnb 0 0
xcp vdd 0 up upb dn dnb en icp vctrl dumpcp cp
xfolcp vdd 0 vctrl dumpcp ifol_cp follower
vhold hold 0 dc {vctrl:.5f} ac 1
vsense vctrl hold 0
hsense sense 0 vsense 1
.control
noise v(sense) vhold {sweep}
setplot noise1
let spectrum = onoise_spectrum * onoise_spectrum
{echo_rows("pump_freq", "frequency")}{echo_rows("pump_psd", "spectrum")}.endc
"""
    return spectrum(setup.run("loop_noise_pump", body), "pump")


# I/Q PATH

def chain_sources(f_osc):
    """Transient sources of the chain deck: the tank-like drive, the divider reset and REF."""
    release = f"{IQ_RELEASE:.4e} {{vdd}} {IQ_RELEASE + 30e-12:.4e} 0"
    ref = (f"0 0 {REF_RISE:.4e} 0 {REF_RISE + REF_EDGE:.4e} {{vdd}} {REF_FALL:.4e} {{vdd}} "
           f"{REF_FALL + REF_EDGE:.4e} 0")
    return {"vtankp": f"sin({{vdd}} {TANK_PEAK} {f_osc:.6e})", "vtankn": f"sin({{vdd}} {-TANK_PEAK} {f_osc:.6e})",
            "vrstsrc": f"pwl(0 {{vdd}} {release})", "vrefsrc": f"pwl({ref})"}


def chain_circuit(sources, vctrl):
    """I/Q path, feedback divider, detector and main pump as at the top level, from the given sources."""
    return f"""
{bias_block(set(BIAS_LOADS) - {"ifol_cal", "ifol_pre", "iwin"})}
* TANK-LIKE SOURCE
vtankp tanksrcp 0 {sources["vtankp"]}
vtankn tanksrcn 0 {sources["vtankn"]}
xrtankp tanksrcp p 0 rppd w=2u l=0.9u b=0
xrtankn tanksrcn n 0 rppd w=2u l=0.9u b=0

* DIVIDER RESET
vrstsrc rstsrc 0 {sources["vrstsrc"]}
xrstp1 div_resetb rstsrc vdd vdd sg13_lv_pmos w=2u l=0.13u
xrstn1 div_resetb rstsrc 0 0 sg13_lv_nmos w=1u l=0.13u
xrstp2 div_reset div_resetb vdd vdd sg13_lv_pmos w=4u l=0.13u
xrstn2 div_reset div_resetb 0 0 sg13_lv_nmos w=2u l=0.13u

* REFERENCE
vrefsrc refsrc 0 {sources["vrefsrc"]}
xrefp1 refb refsrc vdd vdd sg13_lv_pmos w=1u l=0.13u
xrefn1 refb refsrc 0 0 sg13_lv_nmos w=0.5u l=0.13u
xrefp2 ref refb vdd vdd sg13_lv_pmos w=2u l=0.13u
xrefn2 ref refb 0 0 sg13_lv_nmos w=1u l=0.13u
cref ref 0 10f $ screfi, logic clock and wire

* I/Q PATH AND FEEDBACK DIVIDER AS AT THE TOP LEVEL
{output_chain(("out_ip", "out_in", "out_qp", "out_qn"))}
* DETECTOR AND MAIN PUMP
* VCTRL is held at the lock voltage, as by the filter's capacitors over a few reference cycles.
vclr clr 0 0
vsclr sclr 0 0
xpfd vdd 0 ref div div_reset clr sclr up upb dn dnb wide slip_up slip_dn slip2 pfd
cwide wide 0 5f
cslipup slip_up 0 5f
cslipdn slip_dn 0 5f
cslip2 slip2 0 5f
xcp vdd 0 up upb dn dnb en icp vctrl dumpcp cp
xfolcp vdd 0 vctrl dumpcp ifol_cp follower
vvctrl vctrl 0 {vctrl:.5f}
"""


def chain_nodes(setup, lock):
    """Every node of the chain deck that a source does not drive, from a `print all` at its operating point."""
    body = chain_circuit(chain_sources(lock["f_osc"]), lock["vctrl"]) + ".control\nop\nprint all\n.endc\n"
    text = setup.run("loop_noise_nodes", body)
    found = re.findall(r"(?m)^([a-z0-9_.]+) = [-+0-9.eE]+\s*$", text)
    nodes = [name for name in found if name not in DRIVEN]
    missing = [node for node in PROBES if node not in nodes]
    if missing:
        raise RuntimeError(f"the chain's operating point lists no {', '.join(missing)}")
    return nodes


def edge_measures():
    """Control lines that time every edge of the chain that leads to the DIV fall, and the detector's edges
    that follow it and the REF fall."""
    lines = ["let vmid = vddc/2", f"meas tran t_tspc4_out when v(div)=vmid fall=1 td={IQ_RELEASE:.4e}",
             "let t_from = t_tspc4_out - 0.8n"]

    # Each stage from c2c to the divider's output switches last before the stage it drives. The halvers
    # are taken at their first running edges after the DIV fall instead, because the fall after release
    # is launched by an edge of the second halver that comes from the release and not from its clock.
    later = "tspc4_out"
    for name, plus, _, _, edge in reversed(FEEDBACK_EDGES[2:-1]):
        lines.append(f"let t_to = t_{later} + {EDGE_MARGIN:.3e}")
        lines.append(f"meas tran t_{name} when v({plus})=vmid {edge}=last from=$&t_from to=$&t_to")
        later = name
    (first, first_plus, first_minus, _, _), (second, second_plus, second_minus, _, _) = FEEDBACK_EDGES[:2]
    lines += [f"meas tran t_{second} when v({second_plus})=v({second_minus}) cross=1 td=$&t_tspc4_out",
              f"let t_from = {IQ_RELEASE:.4e}", f"let t_to = t_{second} + {EDGE_MARGIN:.3e}",
              f"meas tran t_{first} when v({first_plus})=v({first_minus}) cross=last from=$&t_from to=$&t_to"]

    # The detector's stages switch first after the edge that drives them.
    for anchor, chain in (("tspc4_out", DIV_EDGES), ("ref", REF_EDGES)):
        if anchor == "ref":
            lines.append(f"meas tran t_ref when v(ref)=vmid fall=1 td={REF_RISE + REF_EDGE:.4e}")
        earlier = anchor
        for name, plus, _, edge in chain:
            lines.append(f"let t_after = t_{earlier} - {EDGE_MARGIN:.3e}")
            lines.append(f"meas tran t_{name} when v({plus})=vmid {edge}=1 td=$&t_after")
            earlier = name
    return "\n".join(lines) + "\n"


def edge_names():
    return [edge[0] for edge in FEEDBACK_EDGES] + [edge[0] for edge in DIV_EDGES + REF_EDGES]


def chain_transient(setup, lock, nodes):
    """Waveforms of the chain driven by a tank-like source, the instant of every counted edge and each node's
    voltage at those instants."""
    names = edge_names()
    held = nodes + list(DRIVEN_SOURCES.values())
    chunks = [held[start:start + SNAPSHOT_CHUNK] for start in range(0, len(held), SNAPSHOT_CHUNK)]
    writes = "".join(f"wrdata loop_noise_nodes_{index}.dat {' '.join(f'v({node})' for node in chunk)}\n"
                     for index, chunk in enumerate(chunks))
    probes = " ".join(f"v({node})" for node in PROBES)
    body = f""".csparam vddc = {{vdd}}
{chain_circuit(chain_sources(lock["f_osc"]), lock["vctrl"])}
.control
tran 0.5p {IQ_RUN:.4e} 0 1p
set wr_singlescale
set wr_vecnames
wrdata loop_noise_iq.dat {probes}
{writes}{edge_measures()}.endc
"""
    text = setup.run("loop_noise_iq", body)
    try:
        data = wave.read_wrdata(setup.folder / "loop_noise_iq.dat")
        instants = figures(text, [f"t_{name}" for name in names])
        instants = np.array([instants[f"t_{name}"] for name in names])
        columns = []
        for index, chunk in enumerate(chunks):
            found = wave.read_wrdata(setup.folder / f"loop_noise_nodes_{index}.dat")
            columns += [np.interp(instants, found["time"], found[f"v({node})"]) for node in chunk]
    except (KeyError, ValueError) as error:
        raise RuntimeError(f"the chain transient gave no waveforms: {error}") from None
    instants = dict(zip(names, instants))
    checked_instants(instants)
    return {"data": data, "instants": instants, "nodes": nodes, "values": np.array(columns).T}


def checked_instants(instants):
    """The edges must come in the order that the chain passes them on, each train within half a period."""
    if instants["half2"] < instants["tspc4_out"]:
        raise RuntimeError("the second halver's edge comes before the DIV fall")
    trains = {"halvers": ["half1", "half2"],
              "c2c to DN": [edge[0] for edge in FEEDBACK_EDGES[2:]] + [edge[0] for edge in DIV_EDGES],
              "REF": [edge[0] for edge in REF_EDGES]}
    for train, order in trains.items():
        times = np.array([instants[name] for name in order])
        if np.any(np.diff(times) < -EDGE_MARGIN) or times[-1] - times[0] > EDGE_SPAN or times[0] < IQ_RELEASE:
            raise RuntimeError(f"the {train} edges come out of order: {dict(zip(order, times))}")


def iq_transient(setup, lock):
    """Slew and common mode at the I output crossings of iqdiv, buf1 and obuf from the chain transient."""
    transient = chain_transient(setup, lock, chain_nodes(setup, lock))
    return iq_slews(transient["data"]), transient


def iq_slews(data):
    found = {}
    try:
        for stage, (plus, minus) in I_OUTPUTS.items():
            found[stage] = crossing_slew(data["time"], data[f"v({plus})"], data[f"v({minus})"], IQ_SETTLE)
    except (KeyError, ValueError) as error:
        raise RuntimeError(f"the I/Q transient gave no slew: {error}") from None
    return found


def stage_decks(common):
    """Each stage at its crossing with its next stage as load. The inputs of buf1 and obuf are held at the
    driving stage's crossing level through its output resistance, made noiseless so that the driving
    stage's noise, counted in its own deck, is not counted again."""
    return {
        "iqdiv": ("ip", "in", "vtankp", {"icml_iq", "icml_bi", "icml_bq"}, f"""
vtankp tanksrcp 0 dc {{vdd}} ac 1
vtankn tanksrcn 0 {{vdd}}
xrtankp tanksrcp p 0 rppd w=2u l=0.9u b=0
xrtankn tanksrcn n 0 rppd w=2u l=0.9u b=0
{IQ_LOAD}"""),
        "buf1": ("bip", "bin", "vinp", {"icml_bi", "icml_oi", "icml_h1"}, f"""
vinp srcp 0 dc {common['iqdiv']:.5f} ac 1
vinn srcn 0 {common['iqdiv']:.5f}
rinp srcp ip 300 noisy=0
rinn srcn in 300 noisy=0
xbufi vdd 0 ip in bip bin icml_bi buf1
xobufi vdd 0 bip bin out_ip out_in icml_oi obuf
cloadip out_ip 0 100f
cloadin out_in 0 100f
vrst div_reset 0 0
xhalfi vdd 0 bip bin div_reset h1p h1n icml_h1 half
ch1p h1p 0 20f
ch1n h1n 0 20f
"""),
        "obuf": ("out_ip", "out_in", "vinp", {"icml_oi"}, f"""
vinp srcp 0 dc {common['buf1']:.5f} ac 1
vinn srcn 0 {common['buf1']:.5f}
rinp srcp bip 600 noisy=0
rinn srcn bin 600 noisy=0
xobufi vdd 0 bip bin out_ip out_in icml_oi obuf
cloadip out_ip 0 100f
cloadin out_in 0 100f
"""),
    }


def stage_noise(setup, stage, plus, minus, source, used, circuit):
    """Differential output noise in V rms over STAGE_SWEEP, and the output offset at the bias point."""
    body = f"""
{bias_block(used)}{circuit}
.control
op
let offset_v = v({plus}) - v({minus})
echo "offset_v = $&offset_v"
noise v({plus}, {minus}) {source} {STAGE_SWEEP}
setplot noise2
echo "noise_v = $&onoise_total"
.endc
"""
    found = figures(setup.run(f"loop_noise_{stage}", body), ["noise_v", "offset_v"])
    if abs(found["offset_v"]) > CROSSING_OFFSET or found["noise_v"] <= 0:
        raise RuntimeError(f"{stage} rests {found['offset_v']:.3g} V off its crossing "
                           f"with {found['noise_v']:.3g} V of noise")
    return found


def iq_path(setup, slews):
    common = {stage: level for stage, (_, level) in slews.items()}
    found = {}
    for stage, deck in stage_decks(common).items():
        noise = stage_noise(setup, stage, *deck)
        slew = slews[stage][0]
        found[stage] = {"noise_v": noise["noise_v"], "offset_v": noise["offset_v"], "slew": slew,
                        "jitter": noise["noise_v"] / slew}
    return found


# FEEDBACK EDGES

def edge_table():
    """(name, positive node, negative node or None, block) of every counted edge, in the order of edge_names."""
    return ([(name, plus, minus, block) for name, plus, minus, block, _ in FEEDBACK_EDGES]
            + [(name, plus, None, block) for name, plus, block, _ in DIV_EDGES + REF_EDGES])


def edge_noise_deck(lock, transient):
    """One .noise at each edge's instant, every node held there through an inductor that is open at the
    offsets, so the small-signal circuit is that of the instant."""
    nodes, table = transient["nodes"], transient["values"]
    sources = {name: "dc 0" for name in DRIVEN_SOURCES}
    sources["vtankp"] = "dc 0 ac 1"
    lines = [chain_circuit(sources, lock["vctrl"])]
    for number, node in enumerate(nodes):
        lines.append(f"vhold{number} hold{number} 0 dc 0\nlhold{number} hold{number} {node} {HOLD_INDUCTANCE:g}")
    lines.append(".control")
    for index, (name, plus, minus, _) in enumerate(edge_table()):
        values = table[index]
        for number in range(len(nodes)):
            lines.append(f"alter @vhold{number}[dc]={values[number]:.9e}")
        for offset, source in enumerate(DRIVEN_SOURCES):
            lines.append(f"alter @{source}[dc]={values[len(nodes) + offset]:.9e}")
        output = f"v({plus},{minus})" if minus else f"v({plus})"
        lines.append(f"noise {output} vtankp {EDGE_SWEEP} 1\nprint all > loop_noise_edge_{name}.txt\ndestroy all")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def block_noise(text, block, devices=None):
    """rms output noise of one block's own devices (or of the named devices in it) and of the whole circuit,
    from a `print all` of the integrated plot of a .noise run with device parts."""
    rows = re.findall(r"(?m)^onoise_total(_[^=\n]*?)?\s*=\s*([-+0-9.eE]+)\s*$", text)
    totals = [float(value) for name, value in rows if not name]
    if len(totals) != 1 or not totals[0] > 0:
        raise ValueError("the noise run gives no single total")
    parts = [(name[1:], float(value)) for name, value in rows if name]

    # A device's own line is not the sum of its parts, so only the parts count.
    heads = {name[:place] for name, _ in parts for place in range(len(name)) if name[place] == "_"}
    parts = [(name, value) for name, value in parts if name not in heads]
    if not parts:
        raise ValueError("the noise run lists no device parts")
    whole = np.sqrt(sum(value ** 2 for _, value in parts))
    if abs(whole / totals[0] - 1) > NOISE_MATCH:
        raise ValueError(f"the device parts add up to {whole:.4g} V against a total of {totals[0]:.4g} V")
    path = [name.split(".") for name, _ in parts]
    own = [value for (name, value), levels in zip(parts, path)
           if levels[1:2] == [block] and (devices is None or (len(levels) > 2 and levels[2] in devices))]
    if not own:
        raise ValueError(f"the noise run lists no device of {block}")
    found = {levels[2] for levels in path if levels[1:2] == [block] and len(levels) > 2}
    missing = sorted(set(devices or ()) - found)
    if missing:
        raise ValueError(f"the noise run lists no {', '.join(missing)} in {block}")
    return float(np.sqrt(np.sum(np.square(own)))), totals[0]


def edge_slew(data, plus, minus, instant):
    """|dv/dt| of a node, or of a pair's difference, at an instant."""
    t = data["time"]
    v = data[f"v({plus})"] - (data[f"v({minus})"] if minus else 0)
    if not (t[0] < instant - SLOPE_SPAN and instant + SLOPE_SPAN < t[-1]):
        raise ValueError(f"the edge at {instant:.4g} s lies outside the transient")
    return float(abs(np.interp(instant + SLOPE_SPAN, t, v) - np.interp(instant - SLOPE_SPAN, t, v)) / (2 * SLOPE_SPAN))


def feedback_edges(setup, lock, transient):
    setup.run("loop_noise_edges", edge_noise_deck(lock, transient))
    found = {}
    for name, plus, minus, block in edge_table():
        path = setup.folder / f"loop_noise_edge_{name}.txt"
        try:
            own, total = block_noise(path.read_text(), block, STAGE_DEVICES.get(name))
            slew = edge_slew(transient["data"], plus, minus, transient["instants"][name])
        except (OSError, KeyError, ValueError) as error:
            raise RuntimeError(f"the {name} edge gave no jitter: {error}") from None
        if not slew > 0:
            raise RuntimeError(f"the {name} edge has no slew")
        found[name] = {"noise_v": own, "total_v": total, "slew": slew, "jitter": own / slew}
    return found


# BUDGET SOURCES

def measure(setup, lock):
    """Noise sources of the main pump, the loop filter's zero resistor, the I/Q path and the feedback edges at
    the lock point."""
    lock = checked_lock(lock)
    duty = pump_duty(lock["reset_pulse"], lock["f_ref"])
    f_out = lock["f_osc"] / 2

    # The mirrors conduct all the time and the switches steer their current to VCTRL only for the reset
    # pulse, so the pump spectrum is folded through that window. At the trial lock point (duty 0.0844)
    # K is 122 and the sweep runs to 40 GHz.
    harmonics = fold_harmonics(duty)
    freqs, pump = pump_noise(setup, lock["vctrl"], harmonics * lock["f_ref"] + OFFSETS[-1])
    try:
        folded = gated_psd(freqs, pump, duty, lock["f_ref"], OFFSETS, harmonics)
        folded_1mhz = gated_psd(freqs, pump, duty, lock["f_ref"], [1e6], harmonics)[0]
        pump_1mhz = at_frequency(freqs, pump, 1e6)
    except ValueError as error:
        raise RuntimeError(f"the pump spectrum can't be folded: {error}") from None

    resistor = resistor_psd(lock["r"], run_temperature(setup))
    slews, transient = iq_transient(setup, lock)
    stages = iq_path(setup, slews)
    sigma_t = chain_jitter([stage["jitter"] for stage in stages.values()])
    floor = edge_phase_psd(sigma_t, f_out, 2 * f_out)

    # The detector acts on one DIV fall and one REF fall a reference period, so the edge noise is sampled
    # at f_ref and its phase in reference cycles spreads evenly up to f_ref / 2.
    feedback = feedback_edges(setup, lock, transient)
    edge_sigma = chain_jitter([edge["jitter"] for edge in feedback.values()])
    detector_floor = edge_phase_psd(edge_sigma, lock["f_ref"], lock["f_ref"])

    sources = [
        {"name": "pump", "kind": "pump_current", "freqs": OFFSETS.copy(), "psd": folded,
         "note": f"Noise current into VCTRL by .noise of the main pump with UP and DN on, its dump follower and the "
                 f"bias at VCTRL {lock['vctrl']:.4f} V, gated by the detector's reset pulse (duty {duty:.4f}) "
                 f"and folded over {harmonics} harmonics of the reference."},
        {"name": "filter_resistor", "kind": "filter_voltage", "freqs": OFFSETS.copy(),
         "psd": np.full(OFFSETS.size, resistor),
         "note": f"Thermal noise 4kTR of the {lock['r']:.4g} ohm zero resistor at {run_temperature(setup):g} C."},
        {"name": "iq_path", "kind": "output_phase", "freqs": OFFSETS.copy(), "psd": np.full(OFFSETS.size, floor),
         "note": f"White floor of {sigma_t * 1e15:.3g} fs independent jitter on both edges of the {f_out / 1e9:g} GHz "
                 f"output, from .noise of iqdiv, buf1 and obuf at their crossings over their transient slew."},
        {"name": "feedback_edges", "kind": "detector_phase", "freqs": OFFSETS.copy(),
         "psd": np.full(OFFSETS.size, detector_floor),
         "note": f"White floor of {edge_sigma * 1e15:.3g} fs jitter on the DIV and REF edges that the detector "
                 f"uses once a reference period, from .noise of the halvers, c2c, tspc4 and the detector's input "
                 f"and output stages held at each edge's instant, over the transient slew there."},
    ]
    figures_out = {
        "pump_noise_pa_per_rthz_1mhz": 1e12 * np.sqrt(pump_1mhz),
        "pump_duty": duty,
        "pump_fold_ratio_1mhz": folded_1mhz / (duty * pump_1mhz),
        "filter_noise_nv_per_rthz": 1e9 * np.sqrt(resistor),
        "iq_edge_jitter_fs": 1e15 * sigma_t,
    }
    figures_out["feedback_edge_jitter_fs"] = 1e15 * edge_sigma
    for group, names in EDGE_GROUPS.items():
        figures_out[f"{group}_edge_jitter_fs"] = 1e15 * chain_jitter([feedback[name]["jitter"] for name in names])
    for stage, found in stages.items():
        figures_out[f"{stage}_noise_uv"] = 1e6 * found["noise_v"]
        figures_out[f"{stage}_slew_mv_per_ps"] = 1e3 * found["slew"] * 1e-12
        figures_out[f"{stage}_edge_jitter_fs"] = 1e15 * found["jitter"]
    return sources, figures_out
