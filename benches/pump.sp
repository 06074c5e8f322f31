pump bench: static phase error of the phase detector and main pump, locked at VCTRL 0.35, 0.575 and 0.80 V, and the DC currents of the main pump

.param tref = 3.2n
.param kedge = 22 $ tanh sharpness, about 50 ps source edges
.param kdelay = 1.2e-4 $ 1.2 GHz/V over N fref, into 1 pF with the delay in ns
.param lev1 = 0.35
.param lev2 = 0.575
.param lev3 = 0.8
.param nacq = 5 $ reference cycles with VCTRL held
.param trel = {0.2n + nacq * tref + 0.8n}

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE SOURCE
* Rising zero crossing at 0.2 ns, so the detector acts at 1.8 ns plus k tref.
bref refsrc 0 v = {vdd / 2} * (1 + tanh({kedge} * sin(6.283185 * (time - 0.2e-9) / {tref})))

* BEHAVIOURAL OSCILLATOR AND DIVIDER
* v(delayN) is DIV's lag behind REF in ns and integrates the copy's VCTRL error with the
* oscillator gain, so each loop settles where the pump's net charge per reference cycle is zero.
* A VCTRL above the copy's lock level speeds the oscillator and moves DIV earlier. vshiftN adds
* the lag read while VCTRL is held, and is set once, at the pause before the filter is released.
vshift1 shift1 0 0
vshift2 shift2 0 0
vshift3 shift3 0 0
cdelay1 delay1 0 1p
cdelay2 delay2 0 1p
cdelay3 delay3 0 1p
bdelay1 0 delay1 i = -{kdelay} * (v(vctrl1) - {lev1})
bdelay2 0 delay2 i = -{kdelay} * (v(vctrl2) - {lev2})
bdelay3 0 delay3 i = -{kdelay} * (v(vctrl3) - {lev3})
bdiv1 divsrc1 0 v = {vdd / 2} * (1 + tanh({kedge} * sin(6.283185 * (time - 0.2e-9 - (v(delay1) + v(shift1)) * 1e-9) / {tref})))
bdiv2 divsrc2 0 v = {vdd / 2} * (1 + tanh({kedge} * sin(6.283185 * (time - 0.2e-9 - (v(delay2) + v(shift2)) * 1e-9) / {tref})))
bdiv3 divsrc3 0 v = {vdd / 2} * (1 + tanh({kedge} * sin(6.283185 * (time - 0.2e-9 - (v(delay3) + v(shift3)) * 1e-9) / {tref})))

* REF AND DIV DRIVERS
* One pair for each detector, so both pins of every copy see the same driver and load.
xrefp1a refb1 refsrc vdd vdd sg13_lv_pmos w=2u l=0.13u
xrefn1a refb1 refsrc 0 0 sg13_lv_nmos w=1u l=0.13u
xrefp1b ref1 refb1 vdd vdd sg13_lv_pmos w=6u l=0.13u
xrefn1b ref1 refb1 0 0 sg13_lv_nmos w=3u l=0.13u
xdivp1a divb1 divsrc1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xdivn1a divb1 divsrc1 0 0 sg13_lv_nmos w=1u l=0.13u
xdivp1b div1 divb1 vdd vdd sg13_lv_pmos w=6u l=0.13u
xdivn1b div1 divb1 0 0 sg13_lv_nmos w=3u l=0.13u

xrefp2a refb2 refsrc vdd vdd sg13_lv_pmos w=2u l=0.13u
xrefn2a refb2 refsrc 0 0 sg13_lv_nmos w=1u l=0.13u
xrefp2b ref2 refb2 vdd vdd sg13_lv_pmos w=6u l=0.13u
xrefn2b ref2 refb2 0 0 sg13_lv_nmos w=3u l=0.13u
xdivp2a divb2 divsrc2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xdivn2a divb2 divsrc2 0 0 sg13_lv_nmos w=1u l=0.13u
xdivp2b div2 divb2 vdd vdd sg13_lv_pmos w=6u l=0.13u
xdivn2b div2 divb2 0 0 sg13_lv_nmos w=3u l=0.13u

xrefp3a refb3 refsrc vdd vdd sg13_lv_pmos w=2u l=0.13u
xrefn3a refb3 refsrc 0 0 sg13_lv_nmos w=1u l=0.13u
xrefp3b ref3 refb3 vdd vdd sg13_lv_pmos w=6u l=0.13u
xrefn3b ref3 refb3 0 0 sg13_lv_nmos w=3u l=0.13u
xdivp3a divb3 divsrc3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xdivn3a divb3 divsrc3 0 0 sg13_lv_nmos w=1u l=0.13u
xdivp3b div3 divb3 vdd vdd sg13_lv_pmos w=6u l=0.13u
xdivn3b div3 divb3 0 0 sg13_lv_nmos w=3u l=0.13u

* CONTROLS
vctl ctl 0 0
xhip high ctl vdd vdd sg13_lv_pmos w=2u l=0.13u
xhin high ctl 0 0 sg13_lv_nmos w=1u l=0.13u
xlop low high vdd vdd sg13_lv_pmos w=2u l=0.13u
xlon low high 0 0 sg13_lv_nmos w=1u l=0.13u

* DETECTOR RESET
* RST holds every detector through the operating point and falls 0.15 ns into the run, well before
* the first detector event at 1.8 ns. Without it the operating point failed at tt and ss_lv_hot.
vrstsrc rstsrc 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)
xrstp1 resetb rstsrc vdd vdd sg13_lv_pmos w=2u l=0.13u
xrstn1 resetb rstsrc 0 0 sg13_lv_nmos w=1u l=0.13u
xrstp2 reset resetb vdd vdd sg13_lv_pmos w=2u l=0.13u
xrstn2 reset resetb 0 0 sg13_lv_nmos w=1u l=0.13u

* FILTER PRESET
* PRESET holds every VCTRL at its level through the first nacq cycles, while the detectors and
* pumps settle from the operating point, and falls 0.8 ns after a REF rising edge, clear of edges.
vpresrc presrc 0 pwl(0 {vdd} {trel - 0.05n} {vdd} {trel} 0)
xprep1 presetb presrc vdd vdd sg13_lv_pmos w=2u l=0.13u
xpren1 presetb presrc 0 0 sg13_lv_nmos w=1u l=0.13u
xprep2 preset presetb vdd vdd sg13_lv_pmos w=2u l=0.13u
xpren2 preset presetb 0 0 sg13_lv_nmos w=1u l=0.13u

* LEVELS
vlev1 lev1 0 {lev1}
vlev2 lev2 0 {lev2}
vlev3 lev3 0 {lev3}
vstatic slew 0 {lev1}
voffset static slew 0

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
xic1 iref1 bp vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xic2 iref2 bp vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xic3 iref3 bp vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xicup irefup bp vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xicdn irefdn bp vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xia1 ical1 bp vdd vdd sg13_lv_pmos w=10.24u l=1u ng=4 $ 16 uA
xia2 ical2 bp vdd vdd sg13_lv_pmos w=10.24u l=1u ng=4
xia3 ical3 bp vdd vdd sg13_lv_pmos w=10.24u l=1u ng=4
xif1 ifol1 bfp vdd vdd sg13_lv_pmos w=12.8u l=1u ng=4
xif2 ifol2 bfp vdd vdd sg13_lv_pmos w=12.8u l=1u ng=4
xif3 ifol3 bfp vdd vdd sg13_lv_pmos w=12.8u l=1u ng=4

* LOCKED COPIES
* A 0.35 pF MIM stands for the varactors on VCTRL, and vout* are the ammeters the charge is read
* through. The calibration pump is disabled, as in lock, and stays on the detector outputs as
* their load.
xpfd1 vdd 0 ref1 div1 reset low low up1 upb1 dn1 dnb1 wide1 slipup1 slipdn1 slipsec1 pfd
xcp1 vdd 0 up1 upb1 dn1 dnb1 high iref1 out1 dump1 cp
vout1 out1 vctrl1 0
xfol1 vdd 0 vctrl1 dump1 ifol1 follower
xlf1 vdd 0 vctrl1 lev1 preset loop_filter
xvar1 vctrl1 0 cap_cmim w=15.3u l=15.3u
xcal1 vdd 0 up1 upb1 dn1 dnb1 low low low ical1 lev1 lev1 calpump

xpfd2 vdd 0 ref2 div2 reset low low up2 upb2 dn2 dnb2 wide2 slipup2 slipdn2 slipsec2 pfd
xcp2 vdd 0 up2 upb2 dn2 dnb2 high iref2 out2 dump2 cp
vout2 out2 vctrl2 0
xfol2 vdd 0 vctrl2 dump2 ifol2 follower
xlf2 vdd 0 vctrl2 lev2 preset loop_filter
xvar2 vctrl2 0 cap_cmim w=15.3u l=15.3u
xcal2 vdd 0 up2 upb2 dn2 dnb2 low low low ical2 lev2 lev2 calpump

xpfd3 vdd 0 ref3 div3 reset low low up3 upb3 dn3 dnb3 wide3 slipup3 slipdn3 slipsec3 pfd
xcp3 vdd 0 up3 upb3 dn3 dnb3 high iref3 out3 dump3 cp
vout3 out3 vctrl3 0
xfol3 vdd 0 vctrl3 dump3 ifol3 follower
xlf3 vdd 0 vctrl3 lev3 preset loop_filter
xvar3 vctrl3 0 cap_cmim w=15.3u l=15.3u
xcal3 vdd 0 up3 upb3 dn3 dnb3 low low low ical3 lev3 lev3 calpump

* STATIC COPIES
* One pump with UP held and one with DN held, read at the operating point at each voltage.
xcpup vdd 0 high low low high high irefup wup static cp
vup wup static 0
xcpdn vdd 0 low high high low high irefdn wdn static cp
vdn wdn static 0

* OPERATING POINT
* Nothing else sets the filter nodes at DC.
.ic v(vctrl1)={lev1} v(xlf1.nz)={lev1} v(delay1)=0
.ic v(vctrl2)={lev2} v(xlf2.nz)={lev2} v(delay2)=0
.ic v(vctrl3)={lev3} v(xlf3.nz)={lev3} v(delay3)=0

.csparam nacq = {nacq}
.csparam trel = {trel}

.control
set num_threads=1
let tcycle = 3.2e-9
let ncycles = 11

* DC CURRENTS
* One operating point for each level of the static copies, since a moving level shifts the
* current for tens of ns. The locked run's own operating point gives the currents at 0.35 V.
alter voffset dc = 0.225
tran 1p 2p
meas tran iupk find i(vup) at=0
meas tran idnk find i(vdn) at=0
set iupmid = "$&iupk"
set idnmid = "$&idnk"

alter voffset dc = 0.45
tran 1p 2p
meas tran iupk find i(vup) at=0
meas tran idnk find i(vdn) at=0
set iuphigh = "$&iupk"
set idnhigh = "$&idnk"

* HELD CYCLES
* The run pauses just before PRESET falls. The net charge of each copy over the last two held
* cycles, over the UP current, moves its DIV to the lag where that charge is zero, so the loop
* starts near lock. Without this, the first correction and its 64 ns filter tail needed 30 cycles.
alter voffset dc = 0
let tpause = trel - 0.2e-9
let tfinal = 0.2e-9 + ncycles * tcycle
stop when time > $&tpause
tran 10p $&tfinal
meas tran iupk find i(vup) at=0
meas tran idnk find i(vdn) at=0
set iuplow = "$&iupk"
set idnlow = "$&idnk"
let iupheld = vector(3)
let iupheld[0] = $iuplow
let iupheld[1] = $iupmid
let iupheld[2] = $iuphigh
let shift = vector(3)
foreach copy 1 2 3
  let k = $copy - 1
  let q = integ(i(vout$copy))
  let tsta = 0.2e-9 + (nacq - 2) * tcycle
  let tend = tsta + 2 * tcycle
  meas tran qa find q at=$&tsta
  meas tran qb find q at=$&tend
  let shift[k] = -(qb - qa) / 2 / iupheld[k]
  let shiftns = shift[k] * 1e9
  alter vshift$copy dc = $&shiftns
end
let preset_035_ps = shift[0] * 1e12
let preset_0575_ps = shift[1] * 1e12
let preset_080_ps = shift[2] * 1e12

* LOCKED RUN
delete all
resume

let iup = vector(3)
let idn = vector(3)
let iup[0] = $iuplow
let iup[1] = $iupmid
let iup[2] = $iuphigh
let idn[0] = -1 * ($idnlow)
let idn[1] = -1 * ($idnmid)
let idn[2] = -1 * ($idnhigh)
let icp_up_035_ua = iup[0] * 1e6
let icp_up_0575_ua = iup[1] * 1e6
let icp_up_080_ua = iup[2] * 1e6
let icp_dn_035_ua = idn[0] * 1e6
let icp_dn_0575_ua = idn[1] * 1e6
let icp_dn_080_ua = idn[2] * 1e6
let mm = 200 * abs(iup - idn) / (iup + idn)
let mismatch_035_pct = mm[0]
let mismatch_0575_pct = mm[1]
let mismatch_080_pct = mm[2]
let mismatch_pct = vecmax(mm)

* LOCK POINT
* For each of the last two cycles, the DIV lag at the detector pins and the net charge over the
* reference period around it. The lag less charge over the UP current is the zero of the net
* charge, and the largest correction shows how far the loop still is from settled.
let half = v(vdd)[0] / 2
let spe = vector(3)
let resid = vector(3) * 0
foreach copy 1 2 3
  let k = $copy - 1
  let q = integ(i(vout$copy))
  let est = vector(2)
  let c = 0
  while c < 2
    let tsta = 0.2e-9 + (ncycles - 2 + c) * tcycle
    let tend = tsta + tcycle
    meas tran tr when v(ref$copy)=$&half fall=1 td=$&tsta
    meas tran td when v(div$copy)=$&half fall=1 td=$&tsta
    meas tran qa find q at=$&tsta
    meas tran qb find q at=$&tend
    let corr = (qb - qa) / iup[k]
    let est[c] = td - tr - corr
    let resid[k] = resid[k] + (abs(corr) - resid[k]) * (abs(corr) gt resid[k])
    let c = c + 1
  end
  let spe[k] = (est[0] + est[1]) / 2 * 1e12
end
let spe_035_ps = spe[0]
let spe_0575_ps = spe[1]
let spe_080_ps = spe[2]
let spe_ps = vecmax(abs(spe))
let spe_res_ps = vecmax(resid) * 1e12

* SOURCE AND SINK DRAINS
* Over the last cycle, pulses and idle alike.
let tsta = 0.2e-9 + (ncycles - 1) * tcycle
let tend = tsta + tcycle
meas tran xp1max max v(xcp1.xp) from=$&tsta to=$&tend
meas tran xp1min min v(xcp1.xp) from=$&tsta to=$&tend
meas tran xp2max max v(xcp2.xp) from=$&tsta to=$&tend
meas tran xp2min min v(xcp2.xp) from=$&tsta to=$&tend
meas tran xp3max max v(xcp3.xp) from=$&tsta to=$&tend
meas tran xp3min min v(xcp3.xp) from=$&tsta to=$&tend
meas tran xn1max max v(xcp1.xn) from=$&tsta to=$&tend
meas tran xn1min min v(xcp1.xn) from=$&tsta to=$&tend
meas tran xn2max max v(xcp2.xn) from=$&tsta to=$&tend
meas tran xn2min min v(xcp2.xn) from=$&tsta to=$&tend
meas tran xn3max max v(xcp3.xn) from=$&tsta to=$&tend
meas tran xn3min min v(xcp3.xn) from=$&tsta to=$&tend

echo "spe_ps = $&spe_ps"
echo "spe_035_ps = $&spe_035_ps"
echo "spe_0575_ps = $&spe_0575_ps"
echo "spe_080_ps = $&spe_080_ps"
echo "spe_res_ps = $&spe_res_ps"
echo "preset_035_ps = $&preset_035_ps"
echo "preset_0575_ps = $&preset_0575_ps"
echo "preset_080_ps = $&preset_080_ps"
echo "icp_up_035_ua = $&icp_up_035_ua"
echo "icp_up_0575_ua = $&icp_up_0575_ua"
echo "icp_up_080_ua = $&icp_up_080_ua"
echo "icp_dn_035_ua = $&icp_dn_035_ua"
echo "icp_dn_0575_ua = $&icp_dn_0575_ua"
echo "icp_dn_080_ua = $&icp_dn_080_ua"
echo "mismatch_035_pct = $&mismatch_035_pct"
echo "mismatch_0575_pct = $&mismatch_0575_pct"
echo "mismatch_080_pct = $&mismatch_080_pct"
echo "mismatch_pct = $&mismatch_pct"
echo "vdp_035_max_v = $&xp1max"
echo "vdp_035_min_v = $&xp1min"
echo "vdp_0575_max_v = $&xp2max"
echo "vdp_0575_min_v = $&xp2min"
echo "vdp_080_max_v = $&xp3max"
echo "vdp_080_min_v = $&xp3min"
echo "vdn_035_max_v = $&xn1max"
echo "vdn_035_min_v = $&xn1min"
echo "vdn_0575_max_v = $&xn2max"
echo "vdn_0575_min_v = $&xn2min"
echo "vdn_080_max_v = $&xn3max"
echo "vdn_080_min_v = $&xn3min"
.endc

.end
