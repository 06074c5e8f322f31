oscillator bench: bank curves over the control window, amplitude and base-collector voltage

* Each run holds one control voltage and steps through the bands, so the oscillator starts once a run.
* The control voltage is never stepped inside a run, because the varactor gates then settle with a
* 63 ns time constant, and only the settled curve is wanted here.
.param vc = 0.575
.param tstart = 1.3n
.param tmeas = 0.4n $ must hold three rising crossings at 8.7 GHz, or the window counts as dead
.param tedge = 100p

* BAND HOLD TIMES
* Each band is held for as long as the bits that change into it need. The b3 plates settle slowest,
* then b2 and b1, so a step of b0 alone is held for the shortest time.
.param tfast = 0.8n $ b0 alone, and band 8 after the start-up
.param tmid = 1.1n $ b1 with b0
.param tslow = 1.3n $ b2 with b1 and b0
.param tbig = 1.5n $ b3
.param e1 = {tstart + tfast}
.param e2 = {e1 + tfast}
.param e3 = {e2 + tmid}
.param e4 = {e3 + tfast}
.param e5 = {e4 + tslow}
.param e6 = {e5 + tfast}
.param e7 = {e6 + tmid}
.param e8 = {e7 + tfast}
.param e9 = {e8 + tbig}
.param e10 = {e9 + tfast}
.param e11 = {e10 + tmid}
.param e12 = {e11 + tfast}
.param e13 = {e12 + tslow}
.param e14 = {e13 + tfast}
.param e15 = {e14 + tmid}
.param e16 = {e15 + tfast}
.csparam tmeas = {tmeas}
.csparam e1 = {e1}
.csparam e2 = {e2}
.csparam e3 = {e3}
.csparam e4 = {e4}
.csparam e5 = {e5}
.csparam e6 = {e6}
.csparam e7 = {e7}
.csparam e8 = {e8}
.csparam e9 = {e9}
.csparam e10 = {e10}
.csparam e11 = {e11}
.csparam e12 = {e12}
.csparam e13 = {e13}
.csparam e14 = {e14}
.csparam e15 = {e15}
.csparam e16 = {e16}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven ensrc 0 {vdd}
xren ensrc en 0 rppd w=1u l=3.62u b=0
xbias vdd 0 en itail vbase icml_iq icml_bi icml_bq icml_oi icml_oq icml_h1 icml_h2 icml_h3 icml_c2c
+ icp ifol_cp ifol_cal ifol_pre iwin bias

* OTHER BIAS CONSUMERS
* Each output that this bench does not use sinks into the diode that its own block would offer.
xlibi icml_bi icml_bi 0 0 sg13_lv_nmos w=4u l=0.5u
xlibq icml_bq icml_bq 0 0 sg13_lv_nmos w=4u l=0.5u
xlioi icml_oi icml_oi 0 0 sg13_lv_nmos w=4u l=0.5u
xlioq icml_oq icml_oq 0 0 sg13_lv_nmos w=4u l=0.5u
xlih1 icml_h1 icml_h1 0 0 sg13_lv_nmos w=4u l=0.5u
xlih2 icml_h2 icml_h2 0 0 sg13_lv_nmos w=4u l=0.5u
xlih3 icml_h3 icml_h3 0 0 sg13_lv_nmos w=8u l=0.5u
xlic2c icml_c2c icml_c2c 0 0 sg13_lv_nmos w=4u l=0.5u
xlicp icp icp 0 0 sg13_lv_nmos w=2u l=0.5u
xlifcp ifol_cp ifol_cp 0 0 sg13_lv_nmos w=1u l=0.5u
xlifcal ifol_cal ifol_cal 0 0 sg13_lv_nmos w=1u l=0.5u
xlifpre ifol_pre ifol_pre 0 0 sg13_lv_nmos w=1u l=0.5u
xliwin iwin iwin 0 0 sg13_lv_nmos w=1u l=0.5u

* OSCILLATOR
xcoil p n vdd 0 coil
xvco vdd 0 vctrl b3 b2 b1 b0 p n itail vbase vco

* I/Q DIVIDER LOAD
* The divider's outputs carry an estimate of the two buffer inputs.
xiq vdd 0 p n ip in qp qn icml_iq iqdiv
cbufip ip 0 25f
cbufin in 0 25f
cbufqp qp 0 25f
cbufqn qn 0 25f
.ic v(ip)=1.1 v(in)=0.8

* START-UP KICK
* A differential kick of 90 fC starts the tank at about a third of its final swing, so band 8 has
* settled by its first window, 1.7 ns in.
ikick p n pwl(0 0 10p 3m 30p 3m 40p 0)

* CONTROL VOLTAGE
* The source reaches VCTRL through 220 ohm onto the drawn shunt capacitor of the loop filter.
vctrlsrc ctrlsrc 0 {vc}
xrctrl ctrlsrc vctrl 0 rppd w=2u l=1.4u b=0
xc2 vctrl 0 cap_cmim w=15u l=15u

* BAND CODE
* Bands 8 to 15, then 7 down to 0, each bit through 220 ohm. The bank's plate resistors load these lines.
* Every band settles to within 0.02 % before its window, the last tmeas of its hold time.
vb0src b0src 0 pwl(
+ 0 0 {e1} 0 {e1+tedge} {vdd} {e2} {vdd} {e2+tedge} 0
+ {e3} 0 {e3+tedge} {vdd} {e4} {vdd} {e4+tedge} 0
+ {e5} 0 {e5+tedge} {vdd} {e6} {vdd} {e6+tedge} 0
+ {e7} 0 {e7+tedge} {vdd} {e9} {vdd} {e9+tedge} 0
+ {e10} 0 {e10+tedge} {vdd} {e11} {vdd} {e11+tedge} 0
+ {e12} 0 {e12+tedge} {vdd} {e13} {vdd} {e13+tedge} 0
+ {e14} 0 {e14+tedge} {vdd} {e15} {vdd} {e15+tedge} 0)
vb1src b1src 0 pwl(
+ 0 0 {e2} 0 {e2+tedge} {vdd} {e4} {vdd} {e4+tedge} 0
+ {e6} 0 {e6+tedge} {vdd} {e10} {vdd} {e10+tedge} 0
+ {e12} 0 {e12+tedge} {vdd} {e14} {vdd} {e14+tedge} 0)
vb2src b2src 0 pwl(
+ 0 0 {e4} 0 {e4+tedge} {vdd} {e12} {vdd} {e12+tedge} 0)
vb3src b3src 0 pwl(
+ 0 {vdd} {e8} {vdd} {e8+tedge} 0)
xrb0 b0src b0 0 rppd w=2u l=1.4u b=0
xrb1 b1src b1 0 rppd w=2u l=1.4u b=0
xrb2 b2src b2 0 rppd w=2u l=1.4u b=0
xrb3 b3src b3 0 rppd w=2u l=1.4u b=0

.save v(p) v(n) v(xvco.base1) v(xvco.base2)

* KLU takes about 40 % off the factor time here and gave the same figures as the default solver.
* The deck runs no .noise, which KLU would break.
.options klu

.control
compose ends values $&e1 $&e2 $&e3 $&e4 $&e5 $&e6 $&e7 $&e8 $&e9 $&e10 $&e11 $&e12 $&e13 $&e14 $&e15 $&e16
compose bandv values 8 9 10 11 12 13 14 15 7 6 5 4 3 2 1 0
compose runv values 0.35 0.575 0.8 0.525 0.625
let nband = length(bandv)
let nrun = length(runv)
let fv = vector(nrun*nband)*0
let av = vector(nrun*nband)*0
let vbcmax = -1
let dead = 0
echo "band,vctrl,f_ghz,amp_mv" > osc_table.csv

* RUNS
* The last two runs measure band 8 alone, for the gain at VPRESET.
let r = 0
while r < nrun
  let vcr = runv[r]
  alterparam vc = $&vcr
  reset
  let nseg = nband
  if r > 2
    let nseg = 1
  end
  let tstop = ends[nseg - 1]
  tran 1p $&tstop 0 2p
  let vd = v(p) - v(n)
  let vbc1 = v(xvco.base1) - v(p)
  let vbc2 = v(xvco.base2) - v(n)

* The frequency counts whole periods between the first and last rising zero crossings of each window.
  let k = 0
  while k < nseg
    let tb = ends[k]
    let ta = tb - tmeas
    let t1 = -1
    let t2 = -1
    let tn = -1
    meas tran t1 when vd=0 rise=1 from=$&ta to=$&tb > /dev/null
    meas tran t2 when vd=0 rise=2 from=$&ta to=$&tb > /dev/null
    meas tran tn when vd=0 rise=last from=$&ta to=$&tb > /dev/null
    meas tran vmax max vd from=$&ta to=$&tb > /dev/null
    meas tran vmin min vd from=$&ta to=$&tb > /dev/null
    meas tran bc1 max vbc1 from=$&ta to=$&tb > /dev/null
    meas tran bc2 max vbc2 from=$&ta to=$&tb > /dev/null
    let j = r*nband + k
    let av[j] = (vmax - vmin)/2*1e3
    if t1 > 0 & t2 > t1 & tn > t2 & av[j] > 50
      let cycles = floor((tn - t1)/(t2 - t1) + 0.5)
      let fv[j] = cycles/(tn - t1)/1e9
    else
      let dead = dead + 1
    end
    if bc1 > vbcmax
      let vbcmax = bc1
    end
    if bc2 > vbcmax
      let vbcmax = bc2
    end
    let bk = bandv[k]
    let fk = fv[j]
    let ak = av[j]
    echo "$&bk,$&vcr,$&fk,$&ak" >> osc_table.csv
    let k = k + 1
  end
  destroy all
  let r = r + 1
end

* BAND CURVES
let f35 = vector(16)*0
let f575 = vector(16)*0
let f80 = vector(16)*0
let k = 0
while k < nband
  let b = bandv[k]
  let f35[b] = fv[k]
  let f575[b] = fv[nband + k]
  let f80[b] = fv[2*nband + k]
  let k = k + 1
end
let amp8 = av[nband]
let f525 = fv[3*nband]
let f625 = fv[4*nband]

* FIGURES
* A window that did not oscillate fails the bank edges and the overlap.
let fmin = f35[0]
if f80[0] < fmin
  let fmin = f80[0]
end
let fmax = f80[15]
if f35[15] > fmax
  let fmax = f35[15]
end
let overlap = 1e3
let reach = 1e3
let b = 0
while b < 16
  if f575[b] > 0
    let down = (f575[b] - f35[b])/f575[b]*100
    let up = (f80[b] - f575[b])/f575[b]*100
    if down < reach
      let reach = down
    end
    if up < reach
      let reach = up
    end
  end
  if b < 15
    let span = f80[b] - f35[b]
    if f80[b + 1] - f35[b + 1] < span
      let span = f80[b + 1] - f35[b + 1]
    end
    if span > 0
      let share = (f80[b] - f35[b + 1])/span*100
      if share < overlap
        let overlap = share
      end
    end
  end
  let b = b + 1
end
if dead > 0
  let fmin = 99
  let fmax = 0
  let overlap = -100
  let reach = -100
end
let kvco = (f625 - f525)/0.1*1e3
let vbcmv = vbcmax*1e3
let ampmin = 1e6
let ampmax = 0
let k = 0
while k < 3*nband
  if av[k] < ampmin
    let ampmin = av[k]
  end
  if av[k] > ampmax
    let ampmax = av[k]
  end
  let k = k + 1
end
echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "overlap_min_pct = $&overlap"
echo "amp_mv = $&amp8"
echo "vbc_fwd_mv = $&vbcmv"
echo "kvco_mhz_per_v = $&kvco"
echo "reach_min_pct = $&reach"
echo "amp_min_mv = $&ampmin"
echo "amp_max_mv = $&ampmax"
echo "dead_windows = $&dead"
.endc

.end
