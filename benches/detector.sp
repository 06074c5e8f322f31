detector bench: calibration reading against frequency error and divider release phase

.param tref = {1 / 312.5e6}
.param tedge = 50p
.param tctl = 100p
.param tstart = {100 * tref}
.param tmeas = {43 * tref}
.param trel = {tstart + 9 * tref + 0.5n}
.param tstop = {tstart + 10 * tmeas}
.param e1 = 0 e2 = 0 e3 = 0.006 e4 = -0.006 e5 = 0.009 e6 = 0.009 e7 = -0.009 e8 = -0.009 e9 = 0.05 e10 = -0.05
.param d1 = -0.4n d2 = 0.4n d3 = -0.4n d4 = 0.4n d5 = -0.4n d6 = 0.4n d7 = -0.4n d8 = 0.4n d9 = 0n d10 = 0n

* SUPPLY
* REF runs from power-on as on the chip, so screfi and the preset path have 109 cycles before the
* first release. The first reading then comes at 0.46 us, ahead of the sequencer's first.
vdd vdd 0 pwl(0 0 50n {vdd})

* REFERENCE
* The source rises at 0.5 ns, so every REF falling edge sits half a period after a rising one.
vrefsrc refsrc 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {tref / 2 - tedge} {tref})
rref refsrc ref 300

* DIVIDER OUTPUT
* DIV stays low while the divider is held. Each measurement has its own train of 32 pulses, whose
* first falling edge comes d after the first REF falling edge after release, with a period of
* tref / (1 + e). The trains are in series and only one is ever away from 0. Cases 1 to 8 put the
* first edge 0.4 ns either side of REF at e = 0, +-0.6 % and +-0.9 %, and the last two slip (+-5 %).
vdiv1 dv1 0 pulse(0 {vdd} {trel + 0 * tmeas + tref / 2 - tref / (1 + e1) / 2 + d1} {tedge} {tedge} {tref / (1 + e1) / 2 - tedge} {tref / (1 + e1)} 32)
vdiv2 dv2 dv1 pulse(0 {vdd} {trel + 1 * tmeas + tref / 2 - tref / (1 + e2) / 2 + d2} {tedge} {tedge} {tref / (1 + e2) / 2 - tedge} {tref / (1 + e2)} 32)
vdiv3 dv3 dv2 pulse(0 {vdd} {trel + 2 * tmeas + tref / 2 - tref / (1 + e3) / 2 + d3} {tedge} {tedge} {tref / (1 + e3) / 2 - tedge} {tref / (1 + e3)} 32)
vdiv4 dv4 dv3 pulse(0 {vdd} {trel + 3 * tmeas + tref / 2 - tref / (1 + e4) / 2 + d4} {tedge} {tedge} {tref / (1 + e4) / 2 - tedge} {tref / (1 + e4)} 32)
vdiv5 dv5 dv4 pulse(0 {vdd} {trel + 4 * tmeas + tref / 2 - tref / (1 + e5) / 2 + d5} {tedge} {tedge} {tref / (1 + e5) / 2 - tedge} {tref / (1 + e5)} 32)
vdiv6 dv6 dv5 pulse(0 {vdd} {trel + 5 * tmeas + tref / 2 - tref / (1 + e6) / 2 + d6} {tedge} {tedge} {tref / (1 + e6) / 2 - tedge} {tref / (1 + e6)} 32)
vdiv7 dv7 dv6 pulse(0 {vdd} {trel + 6 * tmeas + tref / 2 - tref / (1 + e7) / 2 + d7} {tedge} {tedge} {tref / (1 + e7) / 2 - tedge} {tref / (1 + e7)} 32)
vdiv8 dv8 dv7 pulse(0 {vdd} {trel + 7 * tmeas + tref / 2 - tref / (1 + e8) / 2 + d8} {tedge} {tedge} {tref / (1 + e8) / 2 - tedge} {tref / (1 + e8)} 32)
vdiv9 dv9 dv8 pulse(0 {vdd} {trel + 8 * tmeas + tref / 2 - tref / (1 + e9) / 2 + d9} {tedge} {tedge} {tref / (1 + e9) / 2 - tedge} {tref / (1 + e9)} 32)
vdiv10 dv10 dv9 pulse(0 {vdd} {trel + 9 * tmeas + tref / 2 - tref / (1 + e10) / 2 + d10} {tedge} {tedge} {tref / (1 + e10) / 2 - tedge} {tref / (1 + e10)} 32)
rdiv dv10 div 300

* CONTROLS
* Each changes 100 ps after a REF rising edge, like the logic on CLK_LOGIC, and repeats every 43 cycles:
* 8 of precharge, 1 with the switch open, 32 of integration with POL high for the first 16, and 2 for the
* comparators. The pump is enabled one cycle before the release so that its mirrors have settled into
* DUMP before the first pulse. The divider reset also clears the slip flags.
vprsrc prsrc 0 pulse({vdd} 0 {tstart + 8 * tref + 0.5n + tctl} {tedge} {tedge} {35 * tref - tedge} {tmeas})
vrstsrc rstsrc 0 pulse({vdd} 0 {trel + tctl} {tedge} {tedge} {32 * tref - tedge} {tmeas})
vensrc ensrc 0 pulse(0 {vdd} {trel - tref + tctl} {tedge} {tedge} {33 * tref - tedge} {tmeas})
vpolsrc polsrc 0 pulse(0 {vdd} {trel + tctl} {tedge} {tedge} {16 * tref - tedge} {tmeas})
rpr prsrc precharge 1k
rrst rstsrc rst 1k
ren ensrc en 1k
rpol polsrc pol 1k
vlow low 0 0

* BIAS
* Outputs that feed no block of this bench go to one diode, a stand-in for their consumers.
xbias vdd 0 vdd sink vbase sink sink sink sink sink sink sink sink sink sink sink ifolcal ifolpre iwin bias
xsink sink sink 0 0 sg13_lv_nmos w=100u l=0.5u ng=20

* DETECTOR
* MON is low, so the calibration taps and the full pump current are in use.
xpfd vdd 0 ref div rst low low up upb dn dnb wide slipup slipdn slip2 pfd
xcal vdd 0 up upb dn dnb en pol low ical vc dump calpump
xfol vdd 0 vc dump ifolcal calfollower
xscr vdd 0 ref vref ical screfi
xccal vdd 0 vc vpre precharge ccal
xwin vdd 0 vc low vref vpre vpt cmphi cmplo iwin wincmp

* PRESET PATH
* PRESET is high from power-up, so the filter charges to VPRESET through its follower.
xfolpre vdd 0 vpt vpreset ifolpre follower
xlf vdd 0 vctrl vpreset vdd loop_filter

* NEXT STAGES
* The main pump's input inverters stay on UP, UPB, DN and DNB, and the logic's flops on the outputs.
* cvar is the varactors and the main pump on VCTRL, the part of C2 that the filter does not draw.
ccpup up 0 2f
ccpupb upb 0 2f
ccpdn dn 0 2f
ccpdnb dnb 0 2f
clghi cmphi 0 2f
clglo cmplo 0 2f
clgwide wide 0 2f
clgsu slipup 0 2f
clgsd slipdn 0 2f
clgslip slip2 0 2f
cvar vctrl 0 0.6p

* The pump's charge packets near zero phase are a few fC, and the tolerance on CCAL's own charge is
* far coarser. trtol = 2 moved a reading by 1.1 mV and trtol = 7 by 6 mV against trtol = 1, while
* abstol and vntol ten times looser moved none by more than 0.05 mV and saved no time.
.option trtol=1
.tran 100p {tstop} 0 250p

.csparam tref = {tref}
.csparam tstart = {tstart}
.csparam tmeas = {tmeas}
.csparam trel = {trel}
.csparam vsup = {vdd}
.csparam tend = {tstop - 1n}
.csparam trtol_fine = 1
.csparam trtol_coarse = 7

.control
* CASES
compose level values 0 0 0.6 (-0.6) 0.9 0.9 (-0.9) (-0.9) 5 (-5)
compose phase values (-0.4) 0.4 (-0.4) 0.4 (-0.4) 0.4 (-0.4) 0.4 0 0
compose fine values 1 1 1 1 1 1 1 1 0 1
let ncase = length(level)

* TOLERANCE SCHEDULE
* A fine case runs at trtol = 1 from half a cycle before the precharge switch opens until just after
* the reading, and power-up and the precharge run at the default of 7, as no charge is measured there.
* stop and resume carry the new trtol into the running transient. The change moved no reading by
* more than 0.12 mV at tt, while the integration windows at trtol = 3 moved readings by up to 2.9 mV.
* The +5 % case runs at trtol = 7 throughout, because its decision comes from the slip flags and no
* figure uses its reading. The -5 % case must stay fine. The taps are read at its end, 0.1 ns after a
* REF falling edge, and with that case at trtol = 7 the selected low tap moved by 0.5 mV there.
* Every stop must fall before tstop. A resume after the transient has ended starts a new run.
option trtol=$&trtol_coarse
let started = 0
let k = 0
while k lt ncase
  if fine[k] gt 0
    let fine_start = tstart + k * tmeas + 7.5 * tref
    stop when time > $&fine_start
    if started gt 0
      resume
    else
      run
    end
    let started = 1
    delete all
    option trtol=$&trtol_fine
    let fine_end = tstart + k * tmeas + 42.6 * tref + 0.5e-9
    stop when time > $&fine_end
    resume
    delete all
    option trtol=$&trtol_coarse
  end
  let k = k + 1
end
if started gt 0
  resume
else
  run
end

* READINGS
* The reading is VC against VPRE 1.5 cycles after the pump stops, just before the next precharge.
* VC is also taken at the release and at the polarity change, 0.2 ns before each REF falling edge.
* The slip flags are read 0.1 ns before the divider reset rises again and clears them.
let reading = vector(ncase)
let middle = vector(ncase)
let start = vector(ncase)
let decision = vector(ncase)
let k = 0
while k lt ncase
  let tk = tstart + k * tmeas + 42.5 * tref + 0.5e-9
  let t0 = trel + k * tmeas + 0.5 * tref - 0.2e-9
  let t16 = t0 + 16 * tref
  let tslip = trel + k * tmeas + 32 * tref - 0.1e-9
  meas tran vcx find v(vc) at=$&tk
  meas tran vprex find v(vpre) at=$&tk
  meas tran vc0 find v(vc) at=$&t0
  meas tran vc16 find v(vc) at=$&t16
  meas tran hix find v(cmphi) at=$&tk
  meas tran lox find v(cmplo) at=$&tk
  meas tran sux find v(slipup) at=$&tslip
  meas tran sdx find v(slipdn) at=$&tslip
  let reading[k] = 1000 * (vcx - vprex)
  let start[k] = 1000 * (vc0 - vprex)
  let middle[k] = 1000 * (vc16 - vprex)

  * DECISION
  * +1 band up (too slow), -1 band down (too fast), 0 inside, and 3 when both directions are flagged.
  * A slip flag overrides the comparators.
  let up = (sux gt vsup / 2) | ((sdx lt vsup / 2) & (hix gt vsup / 2))
  let down = (sdx gt vsup / 2) | ((sux lt vsup / 2) & (lox gt vsup / 2))
  let decision[k] = up - down + 3 * (up & down)
  let lk = level[k]
  let pk = phase[k]
  let rk = reading[k]
  let mk = middle[k]
  let dk = decision[k]
  echo "case $&k error $&lk % phase $&pk ns reading $&rk mV middle $&mk mV decision $&dk"
  let k = k + 1
end

* THRESHOLDS
* The selected taps against VPRE at the end of the run, in mV.
meas tran vhix find v(xwin.vhi) at=$&tend
meas tran vlox find v(xwin.vlo) at=$&tend
meas tran vpree find v(vpre) at=$&tend
let vhi = 1000 * (vhix - vpree)
let vlo = 1000 * (vlox - vpree)

* SPREAD WITH START PHASE
* Cases 1 and 2, 5 and 6, 7 and 8 share an error and differ only in the start phase.
let spread = 0
foreach first 0 4 6
  let i = $first
  let width = abs(reading[i] - reading[i + 1])
  if width gt spread
    let spread = width
  end
end
let zero = vecmax(abs(reading[0, 1]))

* POLARITY MISMATCH
* At e = 0 the phase is constant, so the reading after 32 cycles is the difference between the charge
* that the source and the sink move for the same pulses. DIV late (UP pulses) takes VC below VPRE on
* the sink and back on the source, and DIV early (DN pulses) above it on the source and back on the sink.
let mismatch_early = 100 * (reading[0] - start[0]) / (middle[0] - start[0])
let mismatch_late = 100 * (reading[1] - start[1]) / (middle[1] - start[1])
let mismatch = abs(mismatch_late)
if abs(mismatch_early) gt mismatch
  let mismatch = abs(mismatch_early)
end

* GAIN AND WINDOW
* Least-squares line of the reading against the error over the eight cases without a slip. A fast
* oscillator reads low, so the gain is positive when the sign is right. Each window edge is the error
* at which the line meets its tap.
let lev = level[0, 7]
let rd = reading[0, 7]
let de = lev - mean(lev)
let gain = -mean(de * (rd - mean(rd))) / mean(de * de)
let offset = mean(rd) + gain * mean(lev)
let edge_slow = (vhi - offset) / gain
let edge_fast = (offset - vlo) / gain
let thr_err = abs(edge_slow - 0.75)
if abs(edge_fast - 0.75) gt thr_err
  let thr_err = abs(edge_fast - 0.75)
end

* DECISIONS
* Inside the window both outputs stay low. Too slow (e < 0) asks for a band up, too fast for a band down.
* The margin is the least distance of a reading without a slip from the tap it must not cross, or
* past the tap it must cross, and is negative for a reading on the wrong side.
let expected = (level lt -0.75) - (level gt 0.75)
let miss = decision ne expected
let wrong = mean(miss) * length(miss)
let margin = 1e3
let k = 0
while k lt ncase
  if miss[k] gt 0
    let lk = level[k]
    let pk = phase[k]
    let rk = reading[k]
    let dk = decision[k]
    let xk = expected[k]
    echo "wrong decision: case $&k error $&lk % phase $&pk ns reading $&rk mV decision $&dk expected $&xk"
  end
  if k lt 8
    let rk = reading[k]
    let room = vhi - rk
    if rk - vlo lt room
      let room = rk - vlo
    end
    if expected[k] gt 0
      let room = rk - vhi
    end
    if expected[k] lt 0
      let room = vlo - rk
    end
    if room lt margin
      let margin = room
    end
  end
  let k = k + 1
end

* POWER-UP
* The first reading is the first comparator sample after power-up. VCTRL and the thresholds are
* compared with their values at the end of the run.
let tfirst = tstart + 42.5 * tref + 0.5e-9
meas tran vctrl1 find v(vctrl) at=$&tfirst
meas tran vpreset2 find v(vpreset) at=$&tend
let r9_vctrl = 1000 * abs(vctrl1 - vpreset2)
let r9_thr = 0
foreach tap xwin.vhic xwin.vloc xwin.vhim xwin.vlom vpre
  meas tran tap1 find v($tap) at=$&tfirst
  meas tran tap2 find v($tap) at=$&tend
  let moved = 1000 * abs(tap1 - tap2)
  if moved gt r9_thr
    let r9_thr = moved
  end
end

echo "r2_spread_mv = $&spread"
echo "cal_zero_mv = $&zero"
echo "pol_mismatch_pct = $&mismatch"
echo "pol_mismatch_early_pct = $&mismatch_early"
echo "pol_mismatch_late_pct = $&mismatch_late"
echo "gain_mv_per_pct = $&gain"
echo "offset_mv = $&offset"
echo "window_slow_pct = $&edge_slow"
echo "window_fast_pct = $&edge_fast"
echo "window_err_pct = $&thr_err"
echo "wrong_decisions = $&wrong"
echo "decision_margin_mv = $&margin"
echo "r9_vctrl_err_mv = $&r9_vctrl"
echo "r9_thr_err_mv = $&r9_thr"
.endc
.end
