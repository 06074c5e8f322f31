detector bench: calibration reading against frequency error and divider release phase

.param tref = {1 / 312.5e6}
.param tedge = 50p
.param tctl = 100p
.param tstart = {96 * tref}
.param tmeas = {43 * tref}
.param trel = {tstart + 9 * tref + 0.5n}
.param tstop = {tstart + 17 * tmeas}
.param e1 = 0 e2 = 0.006 e3 = -0.006 e4 = 0.009 e5 = -0.009 e6 = 0.05 e7 = -0.05
.param d1 = -0.4n d2 = 0 d3 = 0.4n

* SUPPLY
* Power-up ramp. The first measurement starts 307 ns later, after the bias and screfi have settled.
vdd vdd 0 pwl(0 0 100n {vdd})

* REFERENCE DRIVER
* The source rises at k tref + 0.5 ns, so REF falls half a period later.
vrefsrc refsrc 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {tref / 2 - tedge} {tref})
xrefp1 refb refsrc vdd vdd sg13_lv_pmos w=2u l=0.13u
xrefn1 refb refsrc 0 0 sg13_lv_nmos w=1u l=0.13u
xrefp2 ref refb vdd vdd sg13_lv_pmos w=4u l=0.13u
xrefn2 ref refb 0 0 sg13_lv_nmos w=2u l=0.13u

* DIVIDER OUTPUT
* DIV stays low while the divider is held. Each measurement has its own train of 32 pulses, whose first
* falling edge comes d after the first REF falling edge after release, with a period of tref / (1 + e).
* The trains are in series and only one is ever away from 0. The first fifteen step the start phase
* over 0.8 ns at five errors, and the last two slip within the window (e = +-5 %, d = 0).
vdiv1 dv1 0 pulse(0 {vdd} {trel + 0 * tmeas + tref / 2 - tref / (1 + e1) / 2 + d1} {tedge} {tedge} {tref / (1 + e1) / 2 - tedge} {tref / (1 + e1)} 32)
vdiv2 dv2 dv1 pulse(0 {vdd} {trel + 1 * tmeas + tref / 2 - tref / (1 + e1) / 2 + d2} {tedge} {tedge} {tref / (1 + e1) / 2 - tedge} {tref / (1 + e1)} 32)
vdiv3 dv3 dv2 pulse(0 {vdd} {trel + 2 * tmeas + tref / 2 - tref / (1 + e1) / 2 + d3} {tedge} {tedge} {tref / (1 + e1) / 2 - tedge} {tref / (1 + e1)} 32)
vdiv4 dv4 dv3 pulse(0 {vdd} {trel + 3 * tmeas + tref / 2 - tref / (1 + e2) / 2 + d1} {tedge} {tedge} {tref / (1 + e2) / 2 - tedge} {tref / (1 + e2)} 32)
vdiv5 dv5 dv4 pulse(0 {vdd} {trel + 4 * tmeas + tref / 2 - tref / (1 + e2) / 2 + d2} {tedge} {tedge} {tref / (1 + e2) / 2 - tedge} {tref / (1 + e2)} 32)
vdiv6 dv6 dv5 pulse(0 {vdd} {trel + 5 * tmeas + tref / 2 - tref / (1 + e2) / 2 + d3} {tedge} {tedge} {tref / (1 + e2) / 2 - tedge} {tref / (1 + e2)} 32)
vdiv7 dv7 dv6 pulse(0 {vdd} {trel + 6 * tmeas + tref / 2 - tref / (1 + e3) / 2 + d1} {tedge} {tedge} {tref / (1 + e3) / 2 - tedge} {tref / (1 + e3)} 32)
vdiv8 dv8 dv7 pulse(0 {vdd} {trel + 7 * tmeas + tref / 2 - tref / (1 + e3) / 2 + d2} {tedge} {tedge} {tref / (1 + e3) / 2 - tedge} {tref / (1 + e3)} 32)
vdiv9 dv9 dv8 pulse(0 {vdd} {trel + 8 * tmeas + tref / 2 - tref / (1 + e3) / 2 + d3} {tedge} {tedge} {tref / (1 + e3) / 2 - tedge} {tref / (1 + e3)} 32)
vdiv10 dv10 dv9 pulse(0 {vdd} {trel + 9 * tmeas + tref / 2 - tref / (1 + e4) / 2 + d1} {tedge} {tedge} {tref / (1 + e4) / 2 - tedge} {tref / (1 + e4)} 32)
vdiv11 dv11 dv10 pulse(0 {vdd} {trel + 10 * tmeas + tref / 2 - tref / (1 + e4) / 2 + d2} {tedge} {tedge} {tref / (1 + e4) / 2 - tedge} {tref / (1 + e4)} 32)
vdiv12 dv12 dv11 pulse(0 {vdd} {trel + 11 * tmeas + tref / 2 - tref / (1 + e4) / 2 + d3} {tedge} {tedge} {tref / (1 + e4) / 2 - tedge} {tref / (1 + e4)} 32)
vdiv13 dv13 dv12 pulse(0 {vdd} {trel + 12 * tmeas + tref / 2 - tref / (1 + e5) / 2 + d1} {tedge} {tedge} {tref / (1 + e5) / 2 - tedge} {tref / (1 + e5)} 32)
vdiv14 dv14 dv13 pulse(0 {vdd} {trel + 13 * tmeas + tref / 2 - tref / (1 + e5) / 2 + d2} {tedge} {tedge} {tref / (1 + e5) / 2 - tedge} {tref / (1 + e5)} 32)
vdiv15 dv15 dv14 pulse(0 {vdd} {trel + 14 * tmeas + tref / 2 - tref / (1 + e5) / 2 + d3} {tedge} {tedge} {tref / (1 + e5) / 2 - tedge} {tref / (1 + e5)} 32)
vdiv16 dv16 dv15 pulse(0 {vdd} {trel + 15 * tmeas + tref / 2 - tref / (1 + e6) / 2} {tedge} {tedge} {tref / (1 + e6) / 2 - tedge} {tref / (1 + e6)} 32)
vdiv17 dv17 dv16 pulse(0 {vdd} {trel + 16 * tmeas + tref / 2 - tref / (1 + e7) / 2} {tedge} {tedge} {tref / (1 + e7) / 2 - tedge} {tref / (1 + e7)} 32)
xdivp1 divb dv17 vdd vdd sg13_lv_pmos w=2u l=0.13u
xdivn1 divb dv17 0 0 sg13_lv_nmos w=1u l=0.13u
xdivp2 div divb vdd vdd sg13_lv_pmos w=4u l=0.13u
xdivn2 div divb 0 0 sg13_lv_nmos w=2u l=0.13u

* CONTROLS
* Each changes 100 ps after a REF rising edge, like the logic on CLK_LOGIC, and repeats every 43 cycles:
* 8 of precharge, 1 with the switch open, 32 of integration with POL high for the first 16, and 2 for the
* comparators. The pump is enabled one cycle before the release so that its mirrors have settled into
* DUMP before the first pulse. Enabled at the release, the first two pulses came out short, and the
* reading moved 12 mV over the start phases at e = 0. The divider reset also clears the slip flags.
vprsrc prsrc 0 pulse({vdd} 0 {tstart + 8 * tref + 0.5n + tctl} {tedge} {tedge} {35 * tref - tedge} {tmeas})
vrstsrc rstsrc 0 pulse({vdd} 0 {trel + tctl} {tedge} {tedge} {32 * tref - tedge} {tmeas})
vensrc ensrc 0 pulse(0 {vdd} {trel - tref + tctl} {tedge} {tedge} {33 * tref - tedge} {tmeas})
vpolsrc polsrc 0 pulse(0 {vdd} {trel + tctl} {tedge} {tedge} {16 * tref - tedge} {tmeas})
vlowsrc lowsrc 0 {vdd}
xprp1 prb prsrc vdd vdd sg13_lv_pmos w=1u l=0.13u
xprn1 prb prsrc 0 0 sg13_lv_nmos w=0.5u l=0.13u
xprp2 precharge prb vdd vdd sg13_lv_pmos w=2u l=0.13u
xprn2 precharge prb 0 0 sg13_lv_nmos w=1u l=0.13u
xrsp1 rstb rstsrc vdd vdd sg13_lv_pmos w=1u l=0.13u
xrsn1 rstb rstsrc 0 0 sg13_lv_nmos w=0.5u l=0.13u
xrsp2 rst rstb vdd vdd sg13_lv_pmos w=2u l=0.13u
xrsn2 rst rstb 0 0 sg13_lv_nmos w=1u l=0.13u
xenp1 enb ensrc vdd vdd sg13_lv_pmos w=1u l=0.13u
xenn1 enb ensrc 0 0 sg13_lv_nmos w=0.5u l=0.13u
xenp2 en enb vdd vdd sg13_lv_pmos w=2u l=0.13u
xenn2 en enb 0 0 sg13_lv_nmos w=1u l=0.13u
xpolp1 polb polsrc vdd vdd sg13_lv_pmos w=1u l=0.13u
xpoln1 polb polsrc 0 0 sg13_lv_nmos w=0.5u l=0.13u
xpolp2 pol polb vdd vdd sg13_lv_pmos w=2u l=0.13u
xpoln2 pol polb 0 0 sg13_lv_nmos w=1u l=0.13u
xlowp low lowsrc vdd vdd sg13_lv_pmos w=1u l=0.13u
xlown low lowsrc 0 0 sg13_lv_nmos w=0.5u l=0.13u

* BIAS
* Outputs that feed no block of this bench go to one diode, a stand-in for their consumers.
xbias vdd 0 vdd sink vbase sink sink sink sink sink sink sink sink sink sink sink ifolcal ifolpre iwin bias
xsink sink sink 0 0 sg13_lv_nmos w=100u l=0.5u ng=20

* DETECTOR
* MON is low, so the calibration taps and the full pump current are in use.
xpfd vdd 0 ref div rst low low up upb dn dnb wide slipup slipdn slip2 pfd
xcal vdd 0 up upb dn dnb en pol low ical vc dump calpump
xfol vdd 0 vc dump ifolcal follower
xscr vdd 0 ref vref ical screfi
xccal vdd 0 vc vpre precharge ccal
xwin vdd 0 vc low vref vpre vpt cmphi cmplo iwin wincmp

* PRESET PATH
* PRESET is high from power-up, so the filter charges to VPRESET through its follower.
xfolpre vdd 0 vpt vpreset ifolpre follower
xlf vdd 0 vctrl vpreset preset loop_filter
xprsp preset low vdd vdd sg13_lv_pmos w=1u l=0.13u
xprsn preset low 0 0 sg13_lv_nmos w=0.5u l=0.13u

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

* The pump's charge packets near zero phase are a few fC. At the default trtol of 7 the step control
* lost up to 8 mV of a 70 mV reading, and trtol = 1 keeps it within 0.4 mV of a run at 5 ps steps.
.option trtol=1
.tran 100p {tstop} 0 250p

.csparam tref = {tref}
.csparam tstart = {tstart}
.csparam tmeas = {tmeas}
.csparam trel = {trel}
.csparam vsup = {vdd}
.csparam tend = {tstop - 1n}

.control
run

* READINGS
* The reading is VC against VPRE 1.5 cycles after the pump stops, just before the next precharge.
* VC is also taken at the release and at the polarity change, 0.2 ns before each REF falling edge.
* The slip flags are read 0.1 ns before the divider reset rises again and clears them.
compose level values 0 0 0 0.6 0.6 0.6 (-0.6) (-0.6) (-0.6) 0.9 0.9 0.9 (-0.9) (-0.9) (-0.9) 5 (-5)
let ncase = length(level)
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
  let rk = reading[k]
  let mk = middle[k]
  let dk = decision[k]
  echo "case $&k error $&lk % reading $&rk mV middle $&mk mV decision $&dk"
  let k = k + 1
end

* SPREAD WITH START PHASE
let spread = 0
let group = 0
while group lt 5
  let part = reading[3 * group, 3 * group + 2]
  let width = vecmax(part) - vecmin(part)
  if width gt spread
    let spread = width
  end
  let group = group + 1
end
let zero = vecmax(abs(reading[0, 2]))

* POLARITY MISMATCH
* At e = 0 the phase is constant, so the reading after 32 cycles is the difference between the charge
* that the source and the sink move for the same pulses. DIV late (UP pulses) takes VC below VPRE on
* the sink and back on the source, and DIV early (DN pulses) above it on the source and back on the sink.
let swing_late = abs(middle[2] - start[2])
let swing_early = abs(middle[0] - start[0])
let mismatch_late = 100 * (reading[2] - start[2]) / swing_late
let mismatch_early = 100 * (reading[0] - start[0]) / swing_early
let mismatch = abs(mismatch_late)
if abs(mismatch_early) gt mismatch
  let mismatch = abs(mismatch_early)
end

* GAIN
* Least-squares slope of the reading against the error, over the fifteen cases without a slip.
* A fast oscillator reads low, so the gain is positive when the sign is right.
let lev = level[0, 14]
let rd = reading[0, 14]
let de = lev - mean(lev)
let gain = -mean(de * (rd - mean(rd))) / mean(de * de)

* DECISIONS
* Inside the window both outputs stay low. Too slow (e < 0) asks for a band up, too fast for a band down.
let expected = (level lt -0.75) - (level gt 0.75)
let miss = decision ne expected
let wrong = mean(miss) * length(miss)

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

let read_p06 = reading[4]
let read_m06 = reading[7]
let read_p09 = reading[10]
let read_m09 = reading[13]
echo "r2_spread_mv = $&spread"
echo "cal_zero_mv = $&zero"
echo "pol_mismatch_pct = $&mismatch"
echo "read_p06_mv = $&read_p06"
echo "read_m06_mv = $&read_m06"
echo "read_p09_mv = $&read_p09"
echo "read_m09_mv = $&read_m09"
echo "gain_mv_per_pct = $&gain"
echo "wrong_decisions = $&wrong"
echo "r9_vctrl_err_mv = $&r9_vctrl"
echo "r9_thr_err_mv = $&r9_thr"
.endc
.end
