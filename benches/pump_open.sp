pump_open bench: charge per reference cycle of the phase detector and main pump against the REF to DIV offset, with VCTRL held at 0.575 V

.param tref = 3.2n
.param kedge = 22 $ tanh sharpness, about 50 ps source edges
.param lev2 = 0.575

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE SOURCE
* Rising zero crossing at 0.2 ns, so the detector acts at 1.8 ns plus k tref.
bref refsrc 0 v = {vdd / 2} * (1 + tanh({kedge} * sin(6.283185 * (time - 0.2e-9) / {tref})))

* OFFSET STEPS
* DIV lags REF by 0, then -100, -50, 0, +50 and +100 ps for four cycles each. Every step is made
* at 1.0 ns plus k tref, while REF and DIV are both high, so no edge is disturbed.
voffs4 offs4 0 pwl(0 0 10.5n 0 10.7n -0.1 23.3n -0.1 23.5n -0.05 36.1n -0.05 36.3n 0 48.9n 0
+ 49.1n 0.05 61.7n 0.05 61.9n 0.1)
bdiv4 divsrc4 0 v = {vdd / 2} * (1 + tanh({kedge} * sin(6.283185 * (time - 0.2e-9 - v(offs4) * 1e-9) / {tref})))

* REF AND DIV DRIVERS
* Both pins see the same driver and load.
xrefp4a refb4 refsrc vdd vdd sg13_lv_pmos w=2u l=0.13u
xrefn4a refb4 refsrc 0 0 sg13_lv_nmos w=1u l=0.13u
xrefp4b ref4 refb4 vdd vdd sg13_lv_pmos w=6u l=0.13u
xrefn4b ref4 refb4 0 0 sg13_lv_nmos w=3u l=0.13u
xdivp4a divb4 divsrc4 vdd vdd sg13_lv_pmos w=2u l=0.13u
xdivn4a divb4 divsrc4 0 0 sg13_lv_nmos w=1u l=0.13u
xdivp4b div4 divb4 vdd vdd sg13_lv_pmos w=6u l=0.13u
xdivn4b div4 divb4 0 0 sg13_lv_nmos w=3u l=0.13u

* CONTROLS
vctl ctl 0 0
xhip high ctl vdd vdd sg13_lv_pmos w=2u l=0.13u
xhin high ctl 0 0 sg13_lv_nmos w=1u l=0.13u
xlop low high vdd vdd sg13_lv_pmos w=2u l=0.13u
xlon low high 0 0 sg13_lv_nmos w=1u l=0.13u

* DETECTOR RESET
* RST holds the detector through the operating point and falls 0.15 ns into the run, well before
* the first detector event at 1.8 ns. Without it the operating point failed at tt and ss_lv_hot.
vrstsrc rstsrc 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)
xrstp1 resetb rstsrc vdd vdd sg13_lv_pmos w=2u l=0.13u
xrstn1 resetb rstsrc 0 0 sg13_lv_nmos w=1u l=0.13u
xrstp2 reset resetb vdd vdd sg13_lv_pmos w=2u l=0.13u
xrstn2 reset resetb 0 0 sg13_lv_nmos w=1u l=0.13u

* LEVEL
vlev2 lev2 0 {lev2}

* BIAS
* The real bias block sets the 50 uA and 20 uA references. Its other outputs go into diode loads.
xbias vdd 0 high itail vbase icml icml icml icml icml icml icml icml icml icp ifolcp irest irest irest bias
xldtail itail itail 0 0 sg13_lv_nmos w=8u l=1u ng=2
xldcml icml icml 0 0 sg13_lv_nmos w=72u l=1u ng=18
xldrest irest irest 0 0 sg13_lv_nmos w=24u l=1u ng=6

* BIAS COPIES
* Cascoded mirrors at the density of the pumps' own references hand ICP and IFOL_CP to every
* copy. A plain NMOS mirror here ran 11 % high, and undecoupled gate lines carried the pumps'
* switching kicks to every copy.
xbdn2 icp icp bc 0 sg13_lv_nmos w=16u l=1u ng=4
xbdn1 bc bc 0 0 sg13_lv_nmos w=16u l=1u ng=4
xbdm2 bp icp bm 0 sg13_lv_nmos w=16u l=1u ng=4
xbdm1 bm bc 0 0 sg13_lv_nmos w=16u l=1u ng=4
xbdp bp bp vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xbdc vdd bp cap_cmim w=30u l=30u
xbfn2 ifolcp ifolcp fc 0 sg13_lv_nmos w=16u l=1u ng=4
xbfn1 fc fc 0 0 sg13_lv_nmos w=16u l=1u ng=4
xbfm2 bfp ifolcp fm 0 sg13_lv_nmos w=16u l=1u ng=4
xbfm1 fm fc 0 0 sg13_lv_nmos w=16u l=1u ng=4
xbfp bfp bfp vdd vdd sg13_lv_pmos w=12.8u l=1u ng=4
xbfc vdd bfp cap_cmim w=30u l=30u
xic4 iref4 bp vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xicup irefup bp vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xia4 ical4 bp vdd vdd sg13_lv_pmos w=10.24u l=1u ng=4 $ 16 uA
xif4 ifol4 bfp vdd vdd sg13_lv_pmos w=12.8u l=1u ng=4

* OPEN COPY
* VCTRL is held at 0.575 V and the charge of each cycle is read through vout4.
xpfd4 vdd 0 ref4 div4 reset low low up4 upb4 dn4 dnb4 wide4 slipup4 slipdn4 slipsec4 pfd
xcp4 vdd 0 up4 upb4 dn4 dnb4 high iref4 out4 dump4 cp
vout4 out4 lev2 0
xfol4 vdd 0 lev2 dump4 ifol4 follower
xcal4 vdd 0 up4 upb4 dn4 dnb4 low low low ical4 lev2 lev2 calpump

* STATIC COPY
* A pump with UP held at 0.575 V, read at the operating point for the DC current.
xcpup vdd 0 high low low high high irefup wup lev2 cp
vup wup lev2 0

.control
set num_threads=1
let tcycle = 3.2e-9

* OPEN RUN
* trtol = 1 under a 40 ps ceiling gave the charges of a fixed 10 ps step within 0.1 fC at tt,
* while the default trtol at the same ceiling moved the charge at -50 ps by 4 fC.
option trtol=1
tran 40p 75n
meas tran iupk find i(vup) at=0
let icp_up_ua = iupk * 1e6
let half = v(vdd)[0] / 2

* CHARGE PER CYCLE
* The last cycle of each offset step of the open copy. Straight-line fits give the charge per
* cycle against the offset (an effective current, to compare with the DC current), the UP less DN
* width against the offset (the detector's own gain) and the charge against that width.
let qopen = integ(i(vout4))
let offset = vector(5)
let qcycle = vector(5)
let wdiff = vector(5)
let nstep = 0
while nstep < 5
  let tsta = 1.2e-9 + (6 + 4 * nstep) * tcycle
  let tend = tsta + tcycle
  meas tran qa find qopen at=$&tsta
  meas tran qb find qopen at=$&tend
  meas tran ofs find v(offs4) at=$&tsta
  meas tran wup trig v(up4) val=$&half rise=1 td=$&tsta targ v(up4) val=$&half fall=1 td=$&tsta
  meas tran wdn trig v(dn4) val=$&half rise=1 td=$&tsta targ v(dn4) val=$&half fall=1 td=$&tsta
  let offset[nstep] = ofs * 1e-9
  let qcycle[nstep] = qb - qa
  let wdiff[nstep] = wup - wdn
  let nstep = nstep + 1
end
let moff = mean(offset)
let mq = mean(qcycle)
let mw = mean(wdiff)
let varoff = mean((offset - moff) * (offset - moff))
let charge_gain_ua = mean((offset - moff) * (qcycle - mq)) / varoff * 1e6
let pfd_gain = mean((offset - moff) * (wdiff - mw)) / varoff
let width_gain_ua = mean((wdiff - mw) * (qcycle - mq)) / mean((wdiff - mw) * (wdiff - mw)) * 1e6
let charge_gain_err_pct = abs(100 * (charge_gain_ua / icp_up_ua - 1))
let width_gain_err_pct = abs(100 * (width_gain_ua / icp_up_ua - 1))
let q_m100_fc = qcycle[0] * 1e15
let q_m50_fc = qcycle[1] * 1e15
let q_0_fc = qcycle[2] * 1e15
let q_p50_fc = qcycle[3] * 1e15
let q_p100_fc = qcycle[4] * 1e15

* Drain extremes of the open copy over every step, and their idle levels before the first step.
let tsta = 1.2e-9 + 3 * tcycle
let tend = 1.2e-9 + 23 * tcycle
meas tran src_drain_max_v max v(xcp4.xp) from=$&tsta to=$&tend
meas tran snk_drain_min_v min v(xcp4.xn) from=$&tsta to=$&tend
meas tran src_drain_idle_v find v(xcp4.xp) at=$&tsta
meas tran snk_drain_idle_v find v(xcp4.xn) at=$&tsta
let src_drain_rise_v = src_drain_max_v - src_drain_idle_v
let snk_drain_fall_v = snk_drain_idle_v - snk_drain_min_v

echo "icp_up_ua = $&icp_up_ua"
echo "charge_gain_ua = $&charge_gain_ua"
echo "charge_gain_err_pct = $&charge_gain_err_pct"
echo "pfd_gain = $&pfd_gain"
echo "width_gain_ua = $&width_gain_ua"
echo "width_gain_err_pct = $&width_gain_err_pct"
echo "q_m100_fc = $&q_m100_fc"
echo "q_m50_fc = $&q_m50_fc"
echo "q_0_fc = $&q_0_fc"
echo "q_p50_fc = $&q_p50_fc"
echo "q_p100_fc = $&q_p100_fc"
echo "src_drain_max_v = $&src_drain_max_v"
echo "src_drain_idle_v = $&src_drain_idle_v"
echo "src_drain_rise_v = $&src_drain_rise_v"
echo "snk_drain_min_v = $&snk_drain_min_v"
echo "snk_drain_idle_v = $&snk_drain_idle_v"
echo "snk_drain_fall_v = $&snk_drain_fall_v"
.endc

.end
