import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from pll import edges, oscfit, wave
from pll.decks import Setup, side_by_side

ROOT = Path(__file__).resolve().parent.parent

F_REF = 312.5e6
RATIO = 32
WINDOW = 0.35, 0.85
PUMP_STEP = 0.02
T_POWER_UP = 2e-9
T_EDGE_STEP = 20e-12          # the logic acts on whole clock cycles, so lock and calibration times match 5 ps steps
LOCK_RUN = 6e-6
OUTSIDE_RUN = 3.5e-6
LOGIC_CLOCK_RUN = 16e-9
CCAL_MODEL = 1e-12
IDLE_LOGIC_DELAY = 1e-9        # the phase step has no logic clock, but digital.sp's models need a value

OTHER_BIAS_LOADS = """
xlibi icml_bi icml_bi 0 0 sg13_lv_nmos w=4u l=0.5u
xlibq icml_bq icml_bq 0 0 sg13_lv_nmos w=4u l=0.5u
xlioi icml_oi icml_oi 0 0 sg13_lv_nmos w=4u l=0.5u
xlioq icml_oq icml_oq 0 0 sg13_lv_nmos w=4u l=0.5u
xlih1 icml_h1 icml_h1 0 0 sg13_lv_nmos w=4u l=0.5u
xlih2 icml_h2 icml_h2 0 0 sg13_lv_nmos w=4u l=0.5u
xlih3 icml_h3 icml_h3 0 0 sg13_lv_nmos w=8u l=0.5u
xliiq icml_iq icml_iq 0 0 sg13_lv_nmos w=4u l=0.5u
xlic2c icml_c2c icml_c2c 0 0 sg13_lv_nmos w=4u l=0.5u
"""

BIAS = """
xbias vdd 0 en itail vbase icml_iq icml_bi icml_bq icml_oi icml_oq icml_h1 icml_h2 icml_h3 icml_c2c
+ icp ifol_cp ifol_cal ifol_pre iwin bias
"""


# RUNS

def figures(text, names):
    """Values printed as `name = number`, every name required."""
    found = {}
    for name in names:
        match = re.findall(rf"(?m)^{re.escape(name)}[ \t]*=[ \t]*(\S+)", text)
        if not match:
            raise RuntimeError(f"ngspice printed no {name}")
        try:
            value = float(match[-1])
        except ValueError:
            raise RuntimeError(f"{name} is printed as {match[-1]!r}") from None
        if not np.isfinite(value):
            raise RuntimeError(f"{name} is not a number")
        found[name] = value
    return found


def echo_rows(name, vector):
    """Control lines that print a vector as `name index value` rows, which vector_rows reads back."""
    return f"""let rows = {vector}
let k = 0
while k < length(rows)
  let a = rows[k]
  echo "{name} $&k $&a"
  let k = k + 1
end
"""


def vector_rows(text, name):
    """Rows printed as `name index value` in order."""
    rows = re.findall(rf"(?m)^{re.escape(name)}[ \t]+(\d+)[ \t]+(\S+)", text)
    if not rows:
        raise RuntimeError(f"ngspice printed no {name} rows")
    return np.array([float(value) for _, value in sorted(rows, key=lambda row: int(row[0]))])


# PUMP, CONTROL NODE AND PRESET

def measure_pump(setup):
    """UP and DN currents of the main pump from rail to rail, the capacitance that the blocks add on
    VCTRL, and VPRESET with its follower's output resistance."""
    # The sweep runs from rail to rail, so the model's pump gives out where the real one does.
    volts = np.round(np.arange(0, setup.vdd + PUMP_STEP / 2, PUMP_STEP), 4)
    body = f"""
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
{BIAS}{OTHER_BIAS_LOADS}
* OSCILLATOR, HELD AT ITS OPERATING POINT
xcoil p n vdd 0 coil
xvco vdd 0 vctrl 0 0 0 0 p n itail vbase vco
* MAIN PUMP AND DUMP FOLLOWER
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
xcp vdd 0 up upb dn dnb en icp vctrl dumpcp cp
xfolcp vdd 0 vctrl dumpcp ifol_cp follower
vctl vctrl 0 dc 0.575 ac 1
* PRESET FOLLOWER ON THE WINDOW LADDER
xwin vdd 0 vc 0 vref vpre vpt cmp_hi cmp_lo iwin wincmp
vvc vc 0 {{vdd / 2}}
xfolpre vdd 0 vpt vpreset ifol_pre follower
ipre 0 vpreset dc 0 ac 1
.control
op
let vpreset_v = v(vpreset)
echo "vpreset_v = $&vpreset_v"
ac lin 1 10meg 10meg
let cap_f = abs(imag(i(vctl))) / (2 * pi * 10e6)
echo "vctrl_cap_f = $&cap_f"
let preset_ohm = abs(v(vpreset))
echo "vpreset_ohm = $&preset_ohm"
alter vup dc = {setup.vdd}
alter vupb dc = 0
dc vctl {volts[0]} {volts[-1]} {PUMP_STEP}
{echo_rows('pump_up', 'i(vctl)')}alter vup dc = 0
alter vupb dc = {setup.vdd}
alter vdn dc = {setup.vdd}
alter vdnb dc = 0
dc vctl {volts[0]} {volts[-1]} {PUMP_STEP}
{echo_rows('pump_dn', '-i(vctl)')}.endc
"""
    text = setup.run("pump", body)
    found = figures(text, ["vpreset_v", "vctrl_cap_f", "vpreset_ohm"])
    up, down = vector_rows(text, "pump_up"), vector_rows(text, "pump_dn")
    if up.size != volts.size or down.size != volts.size:
        raise RuntimeError("the pump sweep returned the wrong number of points")
    inside = (volts >= WINDOW[0]) & (volts <= WINDOW[1])
    if np.any(up[inside] <= 0) or np.any(down[inside] <= 0):
        raise RuntimeError("a pump direction gave no current into its own sense inside the control window")
    return {"volts": volts, "up": up, "down": down, "vpreset": found["vpreset_v"], "cap": found["vctrl_cap_f"],
            "preset_ohm": found["vpreset_ohm"]}


# LOOP FILTER

def measure_filter(setup):
    """R, C1 and C2 of the loop filter with PRESET open, from its admittance at 1 kHz and 1 GHz, and the
    resistance of the PRESET switch when closed."""
    body = f"""
vdd vdd 0 {{vdd}}
vpre vpreset 0 0.575
vctl vctrl 0 dc 0.6 ac 1
vpst preset 0 0
xlf vdd 0 vctrl vpreset preset loop_filter
.control
ac lin 1 1k 1k
let low_c = imag(i(vctl)) / (2 * pi * 1e3)
echo "filter_low_c = $&low_c"
ac lin 1 1g 1g
let high_g = real(i(vctl))
let high_c = imag(i(vctl)) / (2 * pi * 1e9)
echo "filter_high_g = $&high_g"
echo "filter_high_c = $&high_c"
alter vpst dc = {setup.vdd}
op
let switch_ohm = 0.025 / i(vctl)
echo "preset_switch_ohm = $&switch_ohm"
.endc
"""
    # i(vctl) flows into the source's positive node, so the admittance seen from VCTRL is its negative.
    found = figures(setup.run("filter", body), ["filter_low_c", "filter_high_g", "filter_high_c", "preset_switch_ohm"])
    total, conductance, shunt = -found["filter_low_c"], -found["filter_high_g"], -found["filter_high_c"]
    switch = -found["preset_switch_ohm"]
    if not (total > shunt > 0 and conductance > 0 and switch > 0):
        raise RuntimeError(f"the loop filter measured {found}, which no R, C1 and C2 give")
    return {"r": 1 / conductance, "c1": total - shunt, "c2": shunt, "switch": switch}


# CALIBRATION DETECTOR

def measure_detector(setup):
    """Window thresholds of the comparators in both modes, and the slope that the calibration pump
    gives CCAL with UP or DN held in each polarity, REF running."""
    tref = 1 / F_REF
    settle = 300e-9
    phase = 12e-9
    precharge = 4e-9
    steps = [("up", 0), ("up", 1), ("dn", 0), ("dn", 1)]

    def level(name, polarity, inverted=False):
        rest, active = ("{vdd}", "0") if inverted else ("0", "{vdd}")
        points = [f"0 {rest} {settle:.4e} {rest}"]
        for index, (which, pol) in enumerate(steps):
            start = settle + index * phase
            on = (which == name) if polarity is None else (pol == 1)
            value = active if on else rest
            points.append(f"{start + 10e-12:.4e} {value} {start + phase - 10e-12:.4e} {value}")
        return " ".join(points)

    prech = [f"0 {{vdd}} {settle:.4e} {{vdd}}"]
    for index in range(len(steps)):
        start = settle + index * phase
        prech.append(f"{start + precharge:.4e} {{vdd}} {start + precharge + 20e-12:.4e} 0 "
                     f"{start + phase - 10e-12:.4e} 0 {start + phase + 10e-12:.4e} {{vdd}}")
    # Steps grow to 400 ps between REF edges, which moves no slope by more than 0.02 %.
    body = f"""
* Power-up ramp, because the dump follower found no operating point with the supply on at once.
vdd vdd 0 pwl(0 0 100n {{vdd}})
ven en 0 {{vdd}}
{BIAS}{OTHER_BIAS_LOADS}
xlicp icp icp 0 0 sg13_lv_nmos w=2u l=0.5u
xlifcp ifol_cp ifol_cp 0 0 sg13_lv_nmos w=1u l=0.5u
xlifpre ifol_pre ifol_pre 0 0 sg13_lv_nmos w=1u l=0.5u
xlitail itail itail 0 0 sg13_lv_nmos w=25u l=1u ng=5
cvbase vbase 0 1p

* REFERENCE THROUGH A CMOS DRIVER
vrefsrc refsrc 0 pulse(0 {{vdd}} 1n 50p 50p {tref / 2 - 50e-12:.4e} {tref:.4e})
xrefp ref refsrc_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xrefn ref refsrc_b 0 0 sg13_lv_nmos w=2u l=0.13u
xrefp0 refsrc_b refsrc vdd vdd sg13_lv_pmos w=2u l=0.13u
xrefn0 refsrc_b refsrc 0 0 sg13_lv_nmos w=1u l=0.13u

* DETECTOR
vup up 0 pwl({level("up", None)})
vdn dn 0 pwl({level("dn", None)})
vpol pol 0 pwl({level(None, 1)})
vupb upb 0 pwl({level("up", None, True)})
vdnb dnb 0 pwl({level("dn", None, True)})
vprech precharge 0 pwl({" ".join(prech)})
xscref vdd 0 ref vref ical screfi
xcalp vdd 0 up upb dn dnb en pol mon ical vc dumpcal calpump
xfolcal vdd 0 vc dumpcal ifol_cal calfollower
xccal vdd 0 vc vpre precharge ccal
vmon mon 0 0
xwin vdd 0 vc mon vref vpre vpt cmp_hi cmp_lo iwin wincmp
.control
tran 20p {settle + len(steps) * phase:.4e} 0 400p
let k = 0
while k < {len(steps)}
  let t_from = {settle} + k * {phase} + {precharge} + 1n
  let t_to = {settle} + (k + 1) * {phase} - 1n
  meas tran v_from find v(vc) at=$&t_from
  meas tran v_to find v(vc) at=$&t_to
  let slope = (v_to - v_from) / (t_to - t_from)
  echo "cal_slope $&k $&slope"
  let k = k + 1
end
meas tran vpre_v find v(vpre) at={settle - 1e-9}
echo "vpre_v = $&vpre_v"
.endc
"""
    text = setup.run("detector_pump", body)
    slopes = vector_rows(text, "cal_slope")
    vpre = figures(text, ["vpre_v"])["vpre_v"]
    thresholds = {}
    for mon in (0, 1):
        sweep = f"""
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
{BIAS}{OTHER_BIAS_LOADS}
xlicp icp icp 0 0 sg13_lv_nmos w=2u l=0.5u
xlifcp ifol_cp ifol_cp 0 0 sg13_lv_nmos w=1u l=0.5u
xlifpre ifol_pre ifol_pre 0 0 sg13_lv_nmos w=1u l=0.5u
xlifcal ifol_cal ifol_cal 0 0 sg13_lv_nmos w=1u l=0.5u
xlitail itail itail 0 0 sg13_lv_nmos w=25u l=1u ng=5
cvbase vbase 0 1p
vmon mon 0 {{{mon} * vdd}}
vvc vc 0 0.6
xwin vdd 0 vc mon vref vpre vpt cmp_hi cmp_lo iwin wincmp
.control
dc vvc 0.3 0.9 0.5m
let half = {setup.vdd / 2}
meas dc hi_v when v(cmp_hi)=half cross=1
meas dc lo_v when v(cmp_lo)=half cross=1
echo "hi_v = $&hi_v"
echo "lo_v = $&lo_v"
.endc
"""
        found = figures(setup.run(f"detector_window_{mon}", sweep), ["hi_v", "lo_v"])
        thresholds[mon] = (found["lo_v"], found["hi_v"])
    # Order of the slopes follows steps: UP with POL low and high, then DN with POL low and high.
    return {"vpre": vpre, "up": (slopes[0], slopes[1]), "dn": (slopes[2], slopes[3]),
            "window": thresholds[0], "monitor_window": thresholds[1]}


# DIVIDER

def measure_phase_detector(setup):
    """Reset pulse of the phase detector with REF and DIV together, and the delay from UP's rise to
    WIDE's with DIV a nanosecond late, each on its own copy through inverter drivers."""
    tref = 1 / F_REF
    first = 2e-9
    late = 1e-9
    cycles = 2
    stop = first + cycles * tref

    def copy(name, lag):
        return f"""
vrefs{name} refs{name} 0 pulse({{vdd}} 0 {first:.4e} 50p 50p {tref / 2 - 50e-12:.5e} {tref:.5e})
vdivs{name} divs{name} 0 pulse({{vdd}} 0 {first + lag:.4e} 50p 50p {tref / 2 - 50e-12:.5e} {tref:.5e})
xrefp{name} refb{name} refs{name} vdd vdd sg13_lv_pmos w=4u l=0.13u
xrefn{name} refb{name} refs{name} 0 0 sg13_lv_nmos w=2u l=0.13u
xrefp2{name} ref{name} refb{name} vdd vdd sg13_lv_pmos w=8u l=0.13u
xrefn2{name} ref{name} refb{name} 0 0 sg13_lv_nmos w=4u l=0.13u
xdivp{name} divb{name} divs{name} vdd vdd sg13_lv_pmos w=4u l=0.13u
xdivn{name} divb{name} divs{name} 0 0 sg13_lv_nmos w=2u l=0.13u
xdivp2{name} div{name} divb{name} vdd vdd sg13_lv_pmos w=8u l=0.13u
xdivn2{name} div{name} divb{name} 0 0 sg13_lv_nmos w=4u l=0.13u
xpfd{name} vdd 0 ref{name} div{name} rst clr 0 up{name} upb{name} dn{name} dnb{name} wide{name} slu{name} sld{name} sl2{name} pfd
cup{name} up{name} 0 20f
cdn{name} dn{name} 0 20f
cupb{name} upb{name} 0 6f
cdnb{name} dnb{name} 0 6f
cwide{name} wide{name} 0 5f
"""

    # The reset pulse is read in the second cycle, because the first is longer while the drivers
    # settle. Steps grow to 10 ps between edges, which moves neither figure by more than 0.5 ps.
    # WIDE can come out of the operating point high, so CLR is pulsed after the reset, as the logic does.
    body = f"""
vdd vdd 0 {{vdd}}
vrst rst 0 pwl(0 {{vdd}} 0.5n {{vdd}} 0.55n 0)
vclr clr 0 pwl(0 0 0.8n 0 0.85n {{vdd}} 1.5n {{vdd}} 1.55n 0)
{copy("t", 0)}{copy("w", late)}
.tran 2p {stop:.4e} 0 10p
.control
run
let half = {setup.vdd / 2}
meas tran up_rise when v(upt)=half rise={cycles}
meas tran up_fall when v(upt)=half fall={cycles}
meas tran dn_rise when v(dnt)=half rise={cycles}
meas tran dn_fall when v(dnt)=half fall={cycles}
meas tran wide_up when v(upw)=half rise=1
meas tran wide_set when v(widew)=half rise=1
let reset_pulse_s = up_fall - up_rise
let dn_pulse_s = dn_fall - dn_rise
let wide_delay_s = wide_set - wide_up
echo "reset_pulse_s = $&reset_pulse_s"
echo "dn_pulse_s = $&dn_pulse_s"
echo "wide_delay_s = $&wide_delay_s"
.endc
"""
    found = figures(setup.run("phase_detector", body), ["reset_pulse_s", "dn_pulse_s", "wide_delay_s"])
    pulse = (found["reset_pulse_s"] + found["dn_pulse_s"]) / 2
    # digital.sp takes its own flop and gate delays off both.
    if not (50e-12 < pulse < tref / 4 and 50e-12 < found["wide_delay_s"] < late):
        raise RuntimeError(f"phase detector pulse {pulse:.3e} s or WIDE delay {found['wide_delay_s']:.3e} s is out of range")
    return {"reset_pulse": pulse, "wide_delay": found["wide_delay_s"]}


def output_chain(outputs=("oip", "oin", "oqp", "oqn")):
    """The I/Q divider, its buffers, the output buffers on 100 fF and the feedback chain, as at the top level."""
    ip, in_, qp, qn = outputs
    return f"""xiq vdd 0 p n ip in qp qn icml_iq iqdiv
xbufi vdd 0 ip in bip bin icml_bi buf1
xbufq vdd 0 qp qn bqp bqn icml_bq buf1
xobufi vdd 0 bip bin {ip} {in_} icml_oi obuf
xobufq vdd 0 bqp bqn {qp} {qn} icml_oq obuf
cloadip {ip} 0 100f
cloadin {in_} 0 100f
cloadqp {qp} 0 100f
cloadqn {qn} 0 100f
xhalfi vdd 0 bip bin div_reset h1p h1n icml_h1 half
xhalfq vdd 0 bqp bqn div_reset h2p h2n icml_h2 half
xhalfq2 vdd 0 h2p h2n div_reset h4p h4n icml_h3 half
xhalf2 vdd 0 h1p h1n div_reset h3p h3n icml_h3 half
xc2c vdd 0 h3p h3n divck icml_c2c c2c
xdiv vdd 0 divck div_resetb div tspc4
"""


def measure_divider(setup, releases=5):
    """Release to first DIV fall through the feedback divider, driven from a tank-like source."""
    tank = 1 / (RATIO * F_REF)
    first = 3e-9
    spacing = 1 / F_REF
    # Each release comes a fifth of a tank period later against the tank than the one before, and
    # the reset returns half a reference period after it, where the run ends after the last release.
    held = [(0.0, 1)]
    for index in range(releases):
        at = first + index * spacing + index * tank / releases
        held += [(at, 1), (at + 30e-12, 0), (at + spacing / 2, 0), (at + spacing / 2 + 30e-12, 1)]
    stop = held[-1][0]

    def source(invert):
        return " ".join(f"{t:.5e} " + ("{vdd}" if level != invert else "0") for t, level in held)

    body = f"""
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
{BIAS}
xlitail itail itail 0 0 sg13_lv_nmos w=25u l=1u ng=5
cvbase vbase 0 1p
xlicp icp icp 0 0 sg13_lv_nmos w=2u l=0.5u
xlifcp ifol_cp ifol_cp 0 0 sg13_lv_nmos w=1u l=0.5u
xlifcal ifol_cal ifol_cal 0 0 sg13_lv_nmos w=1u l=0.5u
xlifpre ifol_pre ifol_pre 0 0 sg13_lv_nmos w=1u l=0.5u
xliwin iwin iwin 0 0 sg13_lv_nmos w=1u l=0.5u

* TANK STAND-IN
* 0.65 V differential peak about VDD through 190 ohm a side, half the tank's parallel resistance.
vtp tp 0 sin({{vdd}} 0.325 {1 / tank:.6e} 0 0 0)
vtn tn 0 sin({{vdd}} -0.325 {1 / tank:.6e} 0 0 0)
rtp tp p 190
rtn tn n 190
cwp p 0 10f
cwn n 0 10f

* FEEDBACK CHAIN AS AT THE TOP LEVEL
vrst div_reset 0 pwl({source(0)})
vrstb div_resetb 0 pwl({source(1)})
{output_chain()}cpfd div 0 10f
.tran 2p {stop:.5e}
.control
run
let half = {setup.vdd / 2}
let k = 0
while k < {releases}
  let t_release = {first} + k * {spacing} + k * {tank / releases}
  meas tran t_fall when v(div)=half fall=1 td=$&t_release
  let delay = t_fall - t_release
  echo "release_delay $&k $&delay"
  let k = k + 1
end
.endc
"""
    delays = vector_rows(setup.run("divider", body), "release_delay")
    if delays.size != releases or np.any(delays <= 0) or np.any(delays > 0.5 * spacing):
        raise RuntimeError("the divider did not give one DIV fall after every release")
    return {"release_delay": float(np.median(delays)), "release_spread": float(np.ptp(delays))}


def measure_logic_clock(setup):
    """REF rise to CLK_LOGIC rise through the logic-clock tspc4, on a reference driver."""
    tref = 1 / F_REF
    body = f"""
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vrefsrc refsrc 0 pulse(0 {{vdd}} 1n 50p 50p {tref / 2 - 50e-12:.5e} {tref:.5e})
xrefp0 refb refsrc vdd vdd sg13_lv_pmos w=2u l=0.13u
xrefn0 refb refsrc 0 0 sg13_lv_nmos w=1u l=0.13u
xrefp ref refb vdd vdd sg13_lv_pmos w=4u l=0.13u
xrefn ref refb 0 0 sg13_lv_nmos w=2u l=0.13u
xlogclk vdd 0 ref en clk_logic tspc4
clog clk_logic 0 20f
.tran 2p {LOGIC_CLOCK_RUN:.5e} 0 10p
.control
run
let half = {setup.vdd / 2}
meas tran t_clock when v(clk_logic)=half rise=1
let t_from = t_clock - {tref}
meas tran t_ref when v(ref)=half rise=1 td=$&t_from
let logic_delay_s = t_clock - t_ref
echo "logic_delay_s = $&logic_delay_s"
.endc
"""
    return figures(setup.run("logic_clock", body), ["logic_delay_s"])["logic_delay_s"]


# BANK SEARCH

def search(bank_hz, target, window, preset):
    """Bands visited by the calibration search from a preset band, as the logic steps them: by 8, 4, 2
    and 1 with the sign of each reading, clamped to the bank, then one band at a time until a reading
    is inside the window or the direction reverses. Returns the visited bands and whether it failed."""
    bank_hz = np.asarray(bank_hz, dtype=float)
    if bank_hz.size != 16 or not np.all(np.isfinite(bank_hz)) or np.any(bank_hz <= 0):
        raise ValueError("the bank needs 16 positive frequencies")
    if not 0 <= preset <= 15:
        raise ValueError(f"preset band {preset} is outside 0 to 15")
    band, step, last_up, visited = int(preset), 8, False, []
    for _ in range(64):
        visited.append(band)
        slow = bank_hz[band] < target * (1 - window)
        fast = bank_hz[band] > target * (1 + window)
        if not slow and not fast:
            return visited, False
        if (slow and band == 15) or (fast and band == 0):
            return visited, True
        if step:
            band = min(15, band + step) if slow else max(0, band - step)
            if step == 1:
                last_up = slow
            step //= 2
        elif slow != last_up:
            return visited, False
        else:
            band += 1 if slow else -1
    raise RuntimeError("the search did not end")


def worst_preset(bank_hz, target, window):
    """Preset band whose search takes the most readings; of equals, the one that ends farthest away."""
    def cost(preset):
        visited, _ = search(bank_hz, target, window, preset)
        return len(visited), abs(visited[-1] - preset), -preset
    return max(range(16), key=cost)


def reading_window(detector):
    """Frequency error at which a calibration reading reaches the nearer comparator threshold."""
    gain = np.mean(np.abs([*detector["up"], *detector["dn"]])) * 256 / F_REF
    low, high = detector["window"]
    return min(high - detector["vpre"], detector["vpre"] - low) / gain


# BUILDS

def build_oscillator(setup):
    target = setup.folder / "osc.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "osc.va"), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.exists():
        raise RuntimeError(f"openvaf failed on model/osc.va:\n{done.stdout}{done.stderr}")
    return target


def build_logic(setup):
    folder = setup.folder / "logic"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir()
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise RuntimeError("no SystemVerilog source under rtl/")
    wrapper = ROOT / "model" / "larkpll_cosim.v"
    # Verilator's runtime library is built unoptimised, which halves the build and leaves the runs as fast.
    command = ["ngspice", "vlnggen", "--", "--top-module", "larkpll_cosim", "-Wno-fatal", "--CFLAGS", "-O0", *sources,
               str(wrapper)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=setup.env, stdin=subprocess.DEVNULL)
    (folder / "vlnggen.log").write_text(done.stdout + done.stderr)
    library = folder / "larkpll_cosim.so"
    if done.returncode != 0 or not library.exists():
        raise RuntimeError(f"vlnggen did not build the logic; see {folder / 'vlnggen.log'}")
    return library


# BEHAVIOURAL DECK

def table(volts, values):
    return ", ".join(f"{v:.4f}, {i:.6e}" for v, i in zip(volts, values))


def analog_parts(blocks, vdd, delay):
    """Oscillator card with the dividers' delay, filter and main pump from the measured blocks."""
    pump, loop = blocks["pump"], blocks["filter"]
    card = oscfit.model_card(blocks["oscillator"], name="oscillator", vdd=vdd, delay=delay)
    return f"""
{card}
nosc vctrl b3 b2 b1 b0 div_reset osc_div osc_i oscillator

* LOOP FILTER
* R, C1, C2 and the PRESET switch as measured on loop_filter at the corner.
rzero vctrl nz {loop["r"]:.5g}
cseries nz 0 {loop["c1"]:.5e}
cshunt vctrl 0 {loop["c2"]:.5e}
bpreset vctrl vpreset i = v(preset_a) * (v(vctrl) - v(vpreset)) / {loop["switch"]:.5g}
vvpreset vpreset_source 0 {pump["vpreset"]:.5f}
rvpreset vpreset_source vpreset {pump["preset_ohm"]:.4g}
cblocks vctrl 0 {pump["cap"]:.4e}

* MAIN PUMP
bcp 0 vctrl i = v(en_a) * v(pump_a) * (v(up_a) * pwl(v(vctrl), {table(pump["volts"], pump["up"])})
+ - v(dn_a) * pwl(v(vctrl), {table(pump["volts"], pump["down"])}))
"""


def detector_parts(detector):
    """Calibration pump, CCAL, precharge and window comparators from the measured detector."""
    up0, up1 = detector["up"]
    dn0, dn1 = detector["dn"]
    low, high = detector["window"]
    low_mon, high_mon = detector["monitor_window"]
    return f"""
* CALIBRATION DETECTOR
* Slopes of CCAL in V/s with UP or DN held, as measured in each polarity, on a 1 pF stand-in.
ccal vc 0 {CCAL_MODEL}
* 100 Gohm to VPRE gives VC a DC path, and moves it under 1 mV in a measurement.
vvpre vpre_cal 0 {detector["vpre"]:.5f}
rvc vc vpre_cal 100g
bcal 0 vc i = {CCAL_MODEL} * v(en_a) * v(cal_a) * (1 - v(mon_a) * 15 / 16)
+ * (v(up_a) * ((1 - v(pol_a)) * {up0:.5e} + v(pol_a) * {up1:.5e})
+ + v(dn_a) * ((1 - v(pol_a)) * {dn0:.5e} + v(pol_a) * {dn1:.5e}))
bprech vc 0 i = v(prech_a) * (v(vc) - {detector["vpre"]:.5f}) / 3k
bhigh above 0 v = v(vc) - ((1 - v(mon_a)) * {high:.5f} + v(mon_a) * {high_mon:.5f})
blow below 0 v = (1 - v(mon_a)) * {low:.5f} + v(mon_a) * {low_mon:.5f} - v(vc)
"""


def digital_parts(logic_delay, detector, reset="ddivrst"):
    """XSPICE phase detector and bridges, with the reset pulse and WIDE delay measured on pfd."""
    return f"""
.param t_logic = {logic_delay:.4e}
.param t_pulse = {detector["reset_pulse"]:.4e}
.param t_wide_delay = {detector["wide_delay"]:.4e}
.include "{ROOT / 'model' / 'digital.sp'}"
.model to_digital adc_bridge(in_low={{vdd / 2}} in_high={{vdd / 2}} rise_delay=1p fall_delay=1p)
.model to_digital_zero adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model to_rail dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd / 2}} input_load=0 t_rise=30p t_fall=30p)
.model to_unit dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=0 t_rise=20p t_fall=20p)
.model low_level d_pulldown(load=0)
.model high_level d_pullup(load=0)
aref [ref osc_div] [dref ddiv] to_digital
xpfd dref ddiv {reset} dclr dsclr dup ddn dwide dslup dsldn dslip2 pfd_model
"""


def model_deck(blocks, vdd, library, preset, f_ref, tstop, stop_on):
    """Whole behavioural loop from power-up, with the logic in d_cosim."""
    tref = 1 / f_ref
    bits = "\n".join(f"vpb{bit} pb{bit} 0 {vdd if (preset >> bit) & 1 else 0}" for bit in range(4))
    return f"""
vdd vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} {tref / 4:.5e} 50p 50p {tref / 2 - 50e-12:.5e} {tref:.5e})

* POWER-ON RESET AND PRESET BAND
vrstn rstn 0 pwl(0 0 {T_POWER_UP:.4e} 0 {T_POWER_UP + 50e-12:.4e} {vdd})
{bits}
{digital_parts(blocks["divider"]["logic_delay"], blocks["phase_detector"], "ddivhold")}
ain [rstn above below pb3 pb2 pb1 pb0] [drstn dabove dbelow dpb3 dpb2 dpb1 dpb0] to_digital
* The comparator inputs are differences, so they switch at zero.
acmp [above below] [dcmphi dcmplo] to_digital_zero

* LOGIC CLOCK
* The top level holds the logic-clock tspc4 on EN, which the logic only raises on a clock edge, so
* here the clock runs from the power-on reset.
xclk dref drstn dclk logic_clock_model

* CONTROL LOGIC
acosim [dclk drstn dcmphi dcmplo dwide dslup dsldn dslip2 dpb3 dpb2 dpb1 dpb0]
+ [den db3 db2 db1 db0 dpreset ddivrst dpumpen dcalen dpol dprech dmon dclr dsclr dlocked dcaldone dcalfail dloss]
+ logic
.model logic d_cosim simulation="{library}" delay=290p
* The power-on reset also holds the divider, so DIV is defined before the logic's first output.
apor drstn porb pfd_inv
ahold [ddivrst porb] ddivhold pfd_or
arail [db3 db2 db1 db0 ddivhold] [b3 b2 b1 b0 div_reset] to_rail
aunit [dup ddn den dpumpen dcalen dpol dprech dmon dpreset dlocked dcaldone dcalfail]
+ [up_a dn_a en_a pump_a cal_a pol_a prech_a mon_a preset_a locked_a caldone_a calfail_a] to_unit
{analog_parts(blocks, vdd, blocks["divider"]["release_delay"])}{detector_parts(blocks["detector"])}
.control
pre_osdi {blocks["osdi"]}
* The run stops at the event that it waits for. linearize then fills the rest of the grid with
* zeros, so the record is cut at the printed stop time.
stop when v({stop_on}) > 0.5
tran 1n {tstop:.4e} 0 {T_EDGE_STEP:.1e}
let last = length(time) - 1
let stopped_s = time[last]
echo "stopped_s = $&stopped_s"
foreach name locked_a calfail_a caldone_a b3 b2 b1 b0 vctrl
  let value = v($name)[last]
  echo "end_$name = $&value"
end
linearize v(vctrl) v(vc) v(b3) v(b2) v(b1) v(b0) v(locked_a) v(caldone_a) v(calfail_a) v(div_reset)
set wr_singlescale
set wr_vecnames
wrdata model.dat v(vctrl) v(vc) v(b3) v(b2) v(b1) v(b0) v(locked_a) v(caldone_a) v(calfail_a) v(div_reset)
rusage time
.endc
"""


def read_run(folder, vdd, stopped):
    data = wave.read_wrdata(folder / "model.dat")
    keep = data["time"] <= stopped + 1e-12
    if np.count_nonzero(keep) < 2:
        raise RuntimeError(f"the record in {folder} ends before it starts")
    data = {name: values[keep] for name, values in data.items()}
    t = data["time"]
    half = vdd / 2

    def first_rise(name):
        rises = edges.crossings(t, data[name], 0.5, "rise") if data[name].max() > 0.5 else np.array([])
        return float(rises[0]) if rises.size else None

    band = sum(int(data[f"v(b{bit})"][-1] > half) << bit for bit in range(4))
    return {
        "lock_s": first_rise("v(locked_a)"),
        "cal_done_s": first_rise("v(caldone_a)"),
        "cal_failed": int(data["v(calfail_a)"][-1] > 0.5),
        "band": band,
        "vctrl": float(data["v(vctrl)"][-1]),
    }


def run_model(setup, blocks, name, preset, f_ref, tstop, stop_on):
    text = setup.run(name, model_deck(blocks, setup.vdd, blocks["library"], preset, f_ref, tstop, stop_on))
    names = ["stopped_s", "Total analysis time (seconds)"]
    names += [f"end_{name}" for name in ("locked_a", "calfail_a", "b3", "b2", "b1", "b0", "vctrl")]
    end = figures(text, names)
    folder = setup.folder / name
    folder.mkdir(exist_ok=True)
    shutil.move(setup.folder / "model.dat", folder / "model.dat")
    found = read_run(folder, setup.vdd, end["stopped_s"])

    # The run stops on the first time point past the threshold, which the 1 ns grid may not hold.
    if found["lock_s"] is None and end["end_locked_a"] > 0.5:
        found["lock_s"] = end["stopped_s"]
    found["band"] = sum(int(end[f"end_b{bit}"] > setup.vdd / 2) << bit for bit in range(4))
    found["cal_failed"] = int(end["end_calfail_a"] > 0.5)
    found["vctrl"] = end["end_vctrl"]
    found["cpu_s"] = end["Total analysis time (seconds)"]
    return found


def measure_blocks(setup):
    """Every block figure that the behavioural loop takes, simulated at the setup's corner side by side."""
    tasks = {"oscillator": lambda: oscfit.measure(setup, target=RATIO * F_REF), "pump": lambda: measure_pump(setup),
             "filter": lambda: measure_filter(setup), "divider": lambda: measure_divider(setup),
             "logic_clock": lambda: measure_logic_clock(setup), "detector": lambda: measure_detector(setup),
             "phase_detector": lambda: measure_phase_detector(setup), "osdi": lambda: build_oscillator(setup),
             "library": lambda: build_logic(setup)}
    blocks = side_by_side(tasks)
    blocks["divider"]["logic_delay"] = blocks.pop("logic_clock")
    blocks["oscillator"], raw = blocks["oscillator"]
    blocks["bank"] = raw["bank"]
    record = {"params": blocks["oscillator"], "raw": dict(raw, bank={str(band): hz for band, hz in raw["bank"].items()})}
    (setup.folder / "oscillator.json").write_text(json.dumps(record, indent=1))
    return blocks


# PHASE STEP

def cycle_errors(ref, div, cycles, tref):
    """REF edge minus the nearest DIV edge for the first cycles REF edges."""
    ref, div = np.asarray(ref, dtype=float), np.asarray(div, dtype=float)
    if ref.size < cycles or div.size == 0:
        raise RuntimeError(f"{ref.size} REF and {div.size} DIV edges for {cycles} cycles")
    if not (np.all(np.isfinite(ref)) and np.all(np.isfinite(div))):
        raise RuntimeError("an edge time is not finite")
    errors = []
    for edge in ref[:cycles]:
        nearest = div[np.argmin(np.abs(div - edge))]
        if abs(nearest - edge) >= tref / 2:
            raise RuntimeError(f"no DIV edge within half a period of the REF edge at {edge * 1e9:.3f} ns")
        errors.append(edge - nearest)
    return np.array(errors)


def measure_step_blocks(setup):
    """Pump, filter, phase detector and the compiled oscillator for phase_step_errors, measured side by side."""
    tasks = {"pump": lambda: measure_pump(setup), "filter": lambda: measure_filter(setup),
             "phase_detector": lambda: measure_phase_detector(setup), "osdi": lambda: build_oscillator(setup)}
    return side_by_side(tasks)


def phase_step_errors(setup, blocks, band, vstart, step, cycles, oscillator, zero_node=None):
    """Phase error of every reference cycle, REF falling edge minus DIV falling edge in seconds, of the
    behavioural loop closed in one band from VCTRL = vstart, with REF leading DIV by step at the first DIV
    fall after the divider's release. The pump is on, the filter open and no logic acts.

    blocks is the return of measure_step_blocks at the setup's corner, and oscillator the fit of
    pll.oscfit.measure there. A first run without REF finds the model's first DIV fall, and the second
    places REF on it, so the dividers' delay, which moves every DIV edge alike, is left out. zero_node is
    the start voltage of the filter's zero node, VCTRL when not given.
    """
    if not 0 <= band <= 15:
        raise ValueError(f"band {band} is outside 0 to 15")
    if cycles < 1:
        raise ValueError("at least one cycle is needed")
    vdd = setup.vdd
    blocks = dict(blocks, oscillator=oscillator)
    tref = 1 / F_REF
    release = 5e-9

    def run(name, reference, tstop):
        bits = "\n".join(f"vb{bit} b{bit} 0 {vdd if (band >> bit) & 1 else 0}" for bit in range(4))
        body = f"""
vdd vdd 0 {vdd}
vref ref 0 {reference}
{bits}
vdivrst div_reset 0 pwl(0 {vdd} {release:.4e} {vdd} {release + 30e-12:.4e} 0)
vpreset preset_a 0 0
ven en_a 0 1
vpump pump_a 0 1
{digital_parts(IDLE_LOGIC_DELAY, blocks["phase_detector"])}
adivrst [div_reset] [ddivrst] to_digital
aquiet dclr low_level
asquiet dsclr low_level
aunit [dup ddn] [up_a dn_a] to_unit
{analog_parts(blocks, vdd, 0)}
.ic v(vctrl)={vstart:.5f} v(nz)={vstart if zero_node is None else zero_node:.5f}
.control
pre_osdi {blocks["osdi"]}
tran 1p {tstop:.6e} 0 {1e-12}
set wr_singlescale
set wr_vecnames
wrdata {name}.dat v(ref) v(osc_div)
.endc
"""
        setup.run(name, body)
        data = wave.read_wrdata(Path(setup.folder) / f"{name}.dat")
        ref = edges.crossings(data["time"], data["v(ref)"], vdd / 2, "fall", hyst=0.1)
        div = edges.crossings(data["time"], data["v(osc_div)"], vdd / 2, "fall", hyst=0.1)
        return ref[ref > release], div[div > release]

    _, div = run(f"model_div_b{band}", f"{vdd}", release + 1.5 * tref)
    if div.size == 0:
        raise RuntimeError("the model's divider gave no fall after the release")
    first = div[0] - step - 25e-12
    if first <= release:
        raise ValueError(f"a phase step of {step * 1e12:.0f} ps cannot be placed after the release")
    reference = f"pulse({vdd} 0 {first:.6e} 50p 50p {tref / 2 - 50e-12:.6e} {tref:.6e})"
    ref, div = run(f"model_step_b{band}", reference, div[0] + (cycles - 0.4) * tref)
    return cycle_errors(ref, div, cycles, tref)


# BENCH

def main(argv=None):
    parser = argparse.ArgumentParser(description="Behavioural loop from power-up, with the block figures measured at the corner.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/model/bench"))
    parser.add_argument("--preset", type=int, help="preset band; default the worst one at the corner")
    args = parser.parse_args(argv)
    setup = Setup(args.folder, args.corner)
    target = RATIO * F_REF

    blocks = measure_blocks(setup)
    pump, detector, divider = blocks["pump"], blocks["detector"], blocks["divider"]
    bank = [float(oscfit.model_frequency(blocks["oscillator"], band, pump["vpreset"])) for band in range(16)]
    window = reading_window(detector)
    preset = worst_preset(bank, target, window) if args.preset is None else args.preset
    visited, _ = search(bank, target, window, preset)
    print(f"pump_up_ua = {1e6 * np.interp(pump['vpreset'], pump['volts'], pump['up']):.4g}")
    print(f"pump_dn_ua = {1e6 * np.interp(pump['vpreset'], pump['volts'], pump['down']):.4g}")
    print(f"vctrl_cap_pf = {1e12 * pump['cap']:.4g}")
    print(f"vpreset_v = {pump['vpreset']:.4f}")
    print(f"filter_r_kohm = {blocks['filter']['r'] / 1e3:.4g}")
    print(f"filter_c1_pf = {blocks['filter']['c1'] * 1e12:.4g}")
    print(f"filter_c2_pf = {blocks['filter']['c2'] * 1e12:.4g}")
    print(f"release_delay_ps = {1e12 * divider['release_delay']:.4g}")
    print(f"release_spread_ps = {1e12 * divider['release_spread']:.4g}")
    print(f"logic_clock_delay_ps = {1e12 * divider['logic_delay']:.4g}")
    print(f"pfd_reset_pulse_ps = {1e12 * blocks['phase_detector']['reset_pulse']:.4g}")
    print(f"pfd_wide_delay_ps = {1e12 * blocks['phase_detector']['wide_delay']:.4g}")
    print(f"cal_window_pct = {100 * window:.4g}")
    print(f"cal_slope_mismatch_pct = {100 * (abs(detector['up'][0]) / abs(detector['up'][1]) - 1):.4g}")
    print(f"band0_vpreset_ghz = {bank[0] / 1e9:.5g}")
    print(f"band15_vpreset_ghz = {bank[15] / 1e9:.5g}")
    print(f"bank_fit_error_pct = {100 * oscfit.bank_error(blocks['oscillator'], blocks['bank']):.3g}")
    print(f"worst_preset_band = {preset}")
    print(f"search_readings = {len(visited)}")
    print(f"expected_band = {visited[-1]}")

    locked = run_model(setup, blocks, "model_lock", preset, F_REF, LOCK_RUN, "locked_a")
    print(f"final_band = {locked['band']}")
    print(f"cal_failed = {locked['cal_failed']}")
    print(f"final_vctrl_v = {locked['vctrl']:.4f}")
    print(f"lock_run_cpu_s = {locked['cpu_s']:.4g}")
    if locked["cal_done_s"] is not None:
        print(f"cal_done_us = {locked['cal_done_s'] * 1e6:.4g}")
    if locked["lock_s"] is not None:
        print(f"lock_time_us = {locked['lock_s'] * 1e6:.4g}")
    else:
        print(f"# no lock within {LOCK_RUN * 1e6:g} us, so lock_time_us is not printed")

    outside = 1.05 * max(bank) / RATIO
    stray = run_model(setup, blocks, "model_outside", 8, outside, OUTSIDE_RUN, "calfail_a")
    print(f"outside_ref_mhz = {outside / 1e6:.5g}")
    print(f"outside_band = {stray['band']}")
    print(f"outside_cal_failed = {stray['cal_failed']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
