pfd testbench
.csparam vddc={vdd}

* CMOS DRIVER
* long-channel output stage for edges of about 50 ps (20 to 80 %) at tt
.subckt drive in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u
xp2 out mid vdd vdd sg13_lv_pmos w=0.9u l=0.5u
xn2 out mid vss vss sg13_lv_nmos w=0.2u l=0.5u
.ends drive

* SUPPLIES
vdd vdd 0 {vdd}
vpfd vdd_pfd 0 {vdd}

* STIMULUS
* Every source is altered per case in the control block.
vref ref_src 0 pulse({vdd} 0 1.6n 50p 50p 1.55n 3.2n)
vdiv div_src 0 pulse({vdd} 0 1.58n 50p 50p 1.555n 3.21n)
vrst rst_src 0 pulse({vdd} 0 0.8n 50p 50p 1 2)
vclr clr_src 0 pulse({vdd} 0 0.8n 50p 50p 1 2)
vsclr sclr_src 0 pulse(0 {vdd} 1 50p 50p 1n 2)
xdref ref_src ref vdd 0 drive
xddiv div_src div vdd 0 drive
xdrst rst_src rst vdd 0 drive
xdclr clr_src clr vdd 0 drive
xdsclr sclr_src sclr vdd 0 drive

* DEVICE UNDER TEST
xpfd vdd_pfd 0 ref div rst clr sclr up upb dn dnb wide slip_up slip_dn slip2 pfd

* LOADS
* pump switch gates, estimated
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f
* logic inputs
cwide wide 0 5f
cslipup slip_up 0 5f
cslipdn slip_dn 0 5f
cslip2 slip2 0 5f

.control
set num_threads=1
let vh = vddc / 2

* ZERO ERROR AND DEAD ZONE
* DIV runs 10 ps a cycle slower, so the five cycles see -20, -10, 0, 10 and 20 ps at the pins.
tran 10p 15.6n
let dead = 0
let gain = 0
let k = 1
while k le 5
  meas tran tref when v(ref)=$&vh fall=$&k
  meas tran tdiv when v(div)=$&vh fall=$&k
  meas tran tur when v(up)=$&vh rise=$&k
  meas tran tuf when v(up)=$&vh fall=$&k
  meas tran tdr when v(dn)=$&vh rise=$&k
  meas tran tdf when v(dn)=$&vh fall=$&k
  let offset = tdiv - tref
  let net = (tuf - tur) - (tdf - tdr)
  let miss = (abs(offset) gt 5p) * (net * offset lt 0.5 * offset * offset)
  let dead = dead + miss * (abs(offset) - dead) * (abs(offset) gt dead)
  if abs(k - 3) eq 1
    let gain = gain + net / offset / 2
  end
  if k eq 3
    meas tran tubf when v(upb)=$&vh fall=3
    meas tran tubr when v(upb)=$&vh rise=3
    meas tran tdbf when v(dnb)=$&vh fall=3
    meas tran tdbr when v(dnb)=$&vh rise=3
    let pulse = (tuf + tdf - abs(tuf - tdf)) / 2 - (tur + tdr + abs(tur - tdr)) / 2
    let on = vector(4)
    let on[0] = tur
    let on[1] = tubf
    let on[2] = tdr
    let on[3] = tdbf
    let off = vector(4)
    let off[0] = tuf
    let off[1] = tubr
    let off[2] = tdf
    let off[3] = tdbr
    let skew = vecmax(on) - vecmin(on)
    let skew = skew + (vecmax(off) - vecmin(off) - skew) * ((vecmax(off) - vecmin(off)) gt skew)
    let tstart = tref
    let tstop = tref + 3.2n
    let net0 = net
  end
  let k = k + 1
end
meas tran ipfd avg i(vpfd) from=$&tstart to=$&tstop
let reset_pulse_ps = pulse * 1e12
let updn_skew_ps = skew * 1e12
let dead_zone_ps = dead * 1e12
let static_offset_ps = abs(net0) * 1e12
let gain_10ps = gain
let idd_ua = abs(ipfd) * 1e6
echo "reset_pulse_ps = $&reset_pulse_ps"
echo "updn_skew_ps = $&updn_skew_ps"
echo "dead_zone_ps = $&dead_zone_ps"
echo "static_offset_ps = $&static_offset_ps"
echo "gain_10ps = $&gain_10ps"
echo "idd_ua = $&idd_ua"

* WIDE, DIV LEADING AND LAGGING
* The intended threshold is 160 ps at tt, so 100 ps must leave WIDE clear and 250 ps must set
* it. One pair of edges follows the release, and WIDE is read 1.7 ns after the REF edge.
set wide_errors = 0
alter @vref[pulse] = [ $&vddc 0 1.6n 50p 50p 1.55n 3.2n ]
foreach offset -100 -250 -400 100 250 400
  let tdiv = 1.6n + $offset * 1p
  alter @vdiv[pulse] = [ $&vddc 0 $&tdiv 50p 50p 1.55n 3.2n ]
  tran 20p 3.3n
  meas tran wend find v(wide) at=3.28n
  let wideset = wend gt vh
  let small = abs($offset) lt 200
  let count = $wide_errors + small * wideset + (1 - small) * (1 - wideset)
  set wide_errors = "$&count"
  if $offset lt 0
    let name = -$offset
    echo "wide_lead$&name = $&wideset"
  else
    echo "wide_lag$offset = $&wideset"
  end
  if $offset eq 400
    meas tran tur when v(up)=$&vh rise=1
    meas tran tud when v(wide)=$&vh rise=1
    let delay = (tud - tur) * 1e12
    set wide_delay_ps = "$&delay"
  end
end
echo "wide_errors = $wide_errors"
echo "wide_delay_ps = $wide_delay_ps"

* RESET RELEASE
* RST covers three REF edges and falls with the REF rising edge at 8.4 ns. DIV stays high
* until its first edge 0.3 ns before or after the next REF edge at 10 ns.
set rst_errors = 0
alter @vref[pulse] = [ $&vddc 0 0.4n 50p 50p 1.55n 3.2n ]
alter @vrst[pulse] = [ $&vddc 0 8.4n 50p 50p 1 2 ]
alter @vclr[pulse] = [ $&vddc 0 8.4n 50p 50p 1 2 ]
foreach offset -300 300
  let tdiv = 10n + $offset * 1p
  alter @vdiv[pulse] = [ $&vddc 0 $&tdiv 50p 50p 1.55n 3.2n ]
  tran 20p 11.4n
  meas tran upheld max v(up) from=0 to=8.5n
  meas tran dnheld max v(dn) from=0 to=8.5n
  meas tran tref when v(ref)=$&vh fall=4
  meas tran tdiv when v(div)=$&vh fall=1
  meas tran tur when v(up)=$&vh rise=1
  meas tran tuf when v(up)=$&vh fall=1
  meas tran tdr when v(dn)=$&vh rise=1
  meas tran tdf when v(dn)=$&vh fall=1
  meas tran slipup max v(slip_up) from=8.5n to=11.4n
  meas tran slipdn max v(slip_dn) from=8.5n to=11.4n
  meas tran slipboth max v(slip2) from=8.5n to=11.4n
  let net = (tuf - tur) - (tdf - tdr)
  let phase = tdiv - tref
  let count = $rst_errors + (upheld gt vh) + (dnheld gt vh) + (abs(net - phase) gt 25p)
  let count = count + (tur lt 8.5n) + (tdr lt 8.5n)
  let count = count + (slipup gt vh) + (slipdn gt vh) + (slipboth gt vh)
  set rst_errors = "$&count"
end
echo "rst_errors = $rst_errors"

* EDGE LOST IN RESET
* REF fires at 1.2 ns with DIV quiet. DIV falls o ps before the next REF edge at 4.4 ns and
* ends the long UP pulse, which is the state a slowly gaining REF reaches. A REF edge that
* gives no UP pulse must set SLIP_UP.
set lost_slip_errors = 0
set lost_edges = 0
alter @vref[pulse] = [ $&vddc 0 1.2n 50p 50p 1.55n 3.2n ]
alter @vrst[pulse] = [ $&vddc 0 0.6n 50p 50p 1 2 ]
alter @vclr[pulse] = [ $&vddc 0 0.6n 50p 50p 1 2 ]
foreach offset 0 20 40 60 80 100 120 140 160 180 200 220 240 260 280 300 320 340 360 380 400 420 440 460 480
  let tdiv = 4.4n - $offset * 1p
  alter @vdiv[pulse] = [ $&vddc 0 $&tdiv 50p 50p 1.55n 3.2n ]
  tran 20p 5.5n
  meas tran upafter find v(up) at=5.3n
  meas tran slipafter find v(slip_up) at=5.45n
  let lost = upafter lt vh
  let count = $lost_edges + lost
  set lost_edges = "$&count"
  let count = $lost_slip_errors + lost * (slipafter lt vh)
  set lost_slip_errors = "$&count"
end
echo "lost_edges = $lost_edges"
echo "lost_slip_errors = $lost_slip_errors"

* TWO SLIPS
* DIV is 20 % slow, so REF loses an edge every six cycles, near 14 ns and 33 ns at tt.
* CLR pulses every four REF cycles and must not clear the slip flags. SCLR at 38.6 ns must.
alter @vdiv[pulse] = [ $&vddc 0 2.2n 50p 50p 1.87n 3.84n ]
alter @vclr[pulse] = [ 0 $&vddc 2.8n 50p 50p 0.8n 12.8n ]
alter @vsclr[pulse] = [ 0 $&vddc 38.6n 50p 50p 0.2n 2 ]
tran 20p 39.6n
let n = length(time)
let late = (time gt 1n) * (time lt 38.5n)
let refhigh = v(ref) gt vh
let uphigh = v(up) gt vh
let reffalls = (refhigh[0,n-2] - refhigh[1,n-1]) gt 0
let uprises = (uphigh[1,n-1] - uphigh[0,n-2]) gt 0
let slips_seen = (mean(reffalls * late[1,n-1]) - mean(uprises * late[1,n-1])) * (n - 1)
meas tran tfirst when v(slip_up)=$&vh rise=1
let tearly = tfirst + 0.5n
meas tran twoearly find v(slip2) at=$&tearly
meas tran twoend find v(slip2) at=38.4n
meas tran upcleared find v(slip_up) at=39.5n
meas tran twocleared find v(slip2) at=39.5n
let slip2_errors = (slips_seen lt 1.5) + (twoearly gt vh) + (twoend lt vh)
let slip2_errors = slip2_errors + (upcleared gt vh) + (twocleared gt vh)
echo "slips_seen = $&slips_seen"
echo "slip2_errors = $&slip2_errors"

* SLOW SLIPS
* DIV runs 0.5 % or 2 % slow or fast from 600 ps short of a full period of phase. At 0.5 % four
* start phases 4 ps apart put the slipping edge at different points of the reset window. The 2 %
* runs go on to a second slip and end with a 0.2 ns SCLR. A flag must rise before the next edge of
* its clock after the lost edge, and SLIP2 only on the second slip. Edges are counted up to 0.6 ns
* after the last edge of each clock, so no output pulse is cut off at the end of the window.
* Each window ends about three cycles after the latest slip over the corners, which comes at
* ff_hv_cold near 43 ns for the first and 175 ns for the second. A slip that comes later is
* counted as an error. Keep the 20 ps step: at 50 ps and more the slipping edge at 0.5 % came
* one or two cycles earlier at tt, while 10 ps and 5 ps kept it on the same edge.
set slow_slip_errors = 0
set slip_flag_ps = 0
alter @vrst[pulse] = [ $&vddc 0 0.8n 50p 50p 1 2 ]
alter @vclr[pulse] = [ $&vddc 0 0.8n 50p 50p 1 2 ]
alter @vsclr[pulse] = [ 0 $&vddc 1 50p 50p 1n 2 ]
foreach error -2 -0.5 0.5 2
  foreach step 0 4 8 12
    let period = 3.2n / (1 + $error / 100)
    let width = period / 2 - 50p
    if $error lt 0
      set clock = ref
      set out = up
      set flag = slip_up
      set other = dn
      set otherclock = div
      set otherflag = slip_dn
      alter @vref[pulse] = [ $&vddc 0 1.6n 50p 50p 1.55n 3.2n ]
      let tdiv = 4.2n + $step * 1p
    else
      set clock = div
      set out = dn
      set flag = slip_dn
      set other = up
      set otherclock = ref
      set otherflag = slip_up
      alter @vref[pulse] = [ $&vddc 0 4.8n 50p 50p 1.55n 3.2n ]
      let tdiv = 2.2n - $step * 1p
    end
    alter @vdiv[pulse] = [ $&vddc 0 $&tdiv 50p 50p $&width $&period ]
    let tstop = 54.3n
    if abs($error) gt 1
      let tstop = 186.9n
      alter @vsclr[pulse] = [ 0 $&vddc 185.8n 50p 50p 0.2n 1 ]
    end
    tran 20p $&tstop
    let slips = 1 + (abs($error) gt 1)
    let tend = 53.5n + 132.2n * (slips gt 1.5)
    let n = length(time)
    let later = time[1,n-1]
    let clockhigh = v($clock) gt vh
    let outhigh = v($out) gt vh
    let otherclockhigh = v($otherclock) gt vh
    let otherhigh = v($other) gt vh
    let lost = ((clockhigh[0,n-2] - clockhigh[1,n-1]) gt 0) - ((outhigh[1,n-1] - outhigh[0,n-2]) gt 0)
    let otherlost = ((otherclockhigh[0,n-2] - otherclockhigh[1,n-1]) gt 0) - ((otherhigh[1,n-1] - otherhigh[0,n-2]) gt 0)
    let tcount = tend - 0.6n
    meas tran tlast when v($clock)=$&vh fall=last to=$&tcount
    meas tran tother when v($otherclock)=$&vh fall=last to=$&tcount
    let seen = mean(lost * (later gt 1n) * (later lt tlast + 0.6n)) * (n - 1)
    let otherseen = mean(otherlost * (later gt 1n) * (later lt tother + 0.6n)) * (n - 1)
    meas tran flagend find v($flag) at=$&tend
    meas tran otherend find v($otherflag) at=$&tend
    meas tran twoend find v(slip2) at=$&tend
    let count = (abs(seen - slips) gt 0.5) + (abs(otherseen) gt 0.5) + (otherend gt vh)
    let count = count + (twoend gt vh) * (slips lt 1.5) + (twoend lt vh) * (slips gt 1.5)
    let count = count + (flagend lt vh)
    if flagend gt vh
      meas tran tflag when v($flag)=$&vh rise=1
      meas tran tedge when v($clock)=$&vh fall=last to=$&tflag
      let early = mean(lost * (later gt 1n) * (later lt tedge - 10p)) * (n - 1)
      let onedge = mean(lost * (later gt 1n) * (later lt tedge + 400p)) * (n - 1)
      let count = count + (abs(early) gt 0.5) + (abs(onedge - 1) gt 0.5)
      let delay = (tflag - tedge) * 1e12
      let worst = $slip_flag_ps
      let worst = worst + (delay - worst) * (delay gt worst)
      set slip_flag_ps = "$&worst"
    end
    if twoend gt vh
      meas tran ttwo when v(slip2)=$&vh rise=1
      meas tran tedge when v($clock)=$&vh fall=last to=$&ttwo
      let early = mean(lost * (later gt 1n) * (later lt tedge - 10p)) * (n - 1)
      let onedge = mean(lost * (later gt 1n) * (later lt tedge + 400p)) * (n - 1)
      let count = count + (abs(early - 1) gt 0.5) + (abs(onedge - 2) gt 0.5)
    end
    if slips gt 1.5
      meas tran upcleared find v(slip_up) at=186.8n
      meas tran dncleared find v(slip_dn) at=186.8n
      meas tran twocleared find v(slip2) at=186.8n
      let count = count + (upcleared gt vh) + (dncleared gt vh) + (twocleared gt vh)
      alter @vsclr[pulse] = [ 0 $&vddc 1 50p 50p 1n 2 ]
    end
    echo "slow_slip $error $step seen $&seen other $&otherseen flag $&flagend two $&twoend errors $&count"
    let count = count + $slow_slip_errors
    set slow_slip_errors = "$&count"
    if abs($error) gt 1
      break
    end
  end
end
echo "slow_slip_errors = $slow_slip_errors"
echo "slip_flag_ps = $slip_flag_ps"
.endc

.end
