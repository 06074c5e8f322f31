oscillator bench: bank curves over the control window, amplitude and base-collector voltage

* Each run holds one control voltage and steps through the bands, so the oscillator starts once a run.
* The control voltage is never stepped inside a run, because the varactor gates then settle with a
* 63 ns time constant, and only the settled curve is wanted here.
.param vc = 0.575
.param tstart = 2.5n
.param tseg = 1.6n
.param tmeas = 0.6n
.param tedge = 100p
.csparam tstart = {tstart}
.csparam tseg = {tseg}
.csparam tmeas = {tmeas}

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
ikick p 0 pwl(0 0 10p 0.5m 30p 0.5m 40p 0)

* CONTROL VOLTAGE
* The source reaches VCTRL through 220 ohm onto the drawn shunt capacitor of the loop filter.
vctrlsrc ctrlsrc 0 {vc}
xrctrl ctrlsrc vctrl 0 rppd w=2u l=1.4u b=0
xc2 vctrl 0 cap_cmim w=15u l=15u

* BAND CODE
* Bands 8 to 15, then 7 down to 0, each bit through 220 ohm. The bank's plate resistors load these lines,
* and a band settles within 0.02 % in the 1 ns before each window.
vb0src b0src 0 pwl(
+ 0 0 {tstart+1*tseg} 0 {tstart+1*tseg+tedge} {vdd} {tstart+2*tseg} {vdd} {tstart+2*tseg+tedge} 0
+ {tstart+3*tseg} 0 {tstart+3*tseg+tedge} {vdd} {tstart+4*tseg} {vdd} {tstart+4*tseg+tedge} 0
+ {tstart+5*tseg} 0 {tstart+5*tseg+tedge} {vdd} {tstart+6*tseg} {vdd} {tstart+6*tseg+tedge} 0
+ {tstart+7*tseg} 0 {tstart+7*tseg+tedge} {vdd} {tstart+9*tseg} {vdd} {tstart+9*tseg+tedge} 0
+ {tstart+10*tseg} 0 {tstart+10*tseg+tedge} {vdd} {tstart+11*tseg} {vdd} {tstart+11*tseg+tedge} 0
+ {tstart+12*tseg} 0 {tstart+12*tseg+tedge} {vdd} {tstart+13*tseg} {vdd} {tstart+13*tseg+tedge} 0
+ {tstart+14*tseg} 0 {tstart+14*tseg+tedge} {vdd} {tstart+15*tseg} {vdd} {tstart+15*tseg+tedge} 0)
vb1src b1src 0 pwl(
+ 0 0 {tstart+2*tseg} 0 {tstart+2*tseg+tedge} {vdd} {tstart+4*tseg} {vdd} {tstart+4*tseg+tedge} 0
+ {tstart+6*tseg} 0 {tstart+6*tseg+tedge} {vdd} {tstart+10*tseg} {vdd} {tstart+10*tseg+tedge} 0
+ {tstart+12*tseg} 0 {tstart+12*tseg+tedge} {vdd} {tstart+14*tseg} {vdd} {tstart+14*tseg+tedge} 0)
vb2src b2src 0 pwl(
+ 0 0 {tstart+4*tseg} 0 {tstart+4*tseg+tedge} {vdd} {tstart+12*tseg} {vdd} {tstart+12*tseg+tedge} 0)
vb3src b3src 0 pwl(
+ 0 {vdd} {tstart+8*tseg} {vdd} {tstart+8*tseg+tedge} 0)
xrb0 b0src b0 0 rppd w=2u l=1.4u b=0
xrb1 b1src b1 0 rppd w=2u l=1.4u b=0
xrb2 b2src b2 0 rppd w=2u l=1.4u b=0
xrb3 b3src b3 0 rppd w=2u l=1.4u b=0

.control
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
  let tstop = tstart + nseg*tseg
  tran 1p $&tstop 0 1.8p
  let vd = v(p) - v(n)
  let vbc1 = v(xvco.base1) - v(p)
  let vbc2 = v(xvco.base2) - v(n)

* The frequency counts whole periods between the first and last rising zero crossings of each window.
  let k = 0
  while k < nseg
    let tb = tstart + (k + 1)*tseg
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
