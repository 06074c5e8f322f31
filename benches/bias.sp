bias bench: power-up, output currents, base bias and follower offset

.param tramp = 100n
.param ten = 200n
.param tbase = 650n
.param tsink = 650n
.param tsource = 800n
.param iidle = 0.53m

* SUPPLY
* The source ramps in 100 ns and reaches the block through a few ohms of rppd.
vsup sup 0 pwl(0 0 20n 0 {20n + tramp} {vdd})
xrsup sup vdd 0 rppd w=40u l=0.5u b=0
vmdd vdd vddb 0
vmfol vdd vddf 0

* ENABLE DRIVER
ven ensrc 0 pulse(0 {vdd} {ten} 100p 100p 1u 2u)
xenp1 enbar ensrc vdd vdd sg13_lv_pmos w=1u l=0.13u
xenn1 enbar ensrc 0 0 sg13_lv_nmos w=0.5u l=0.13u
xenp2 en enbar vdd vdd sg13_lv_pmos w=2u l=0.13u
xenn2 en enbar 0 0 sg13_lv_nmos w=1u l=0.13u

* DEVICE UNDER TEST
xdut vddb 0 en itail vbase cml_iq cml_bi cml_bq cml_oi cml_oq cml_h1 cml_h2 cml_h3 cml_c2c
+ cp fol_cp fol_cal fol_pre win bias

* CURRENT LOADS
* Each output runs through a zero-volt meter into a diode-connected NMOS that sits near 0.5 V
* at its nominal current. The follower currents go to the followers below.
vmtail itail ltail 0
xltail ltail ltail 0 0 sg13_lv_nmos w=10u l=1u ng=2
vmiq cml_iq liq 0
xliq liq liq 0 0 sg13_lv_nmos w=10u l=1u ng=2
vmbi cml_bi lbi 0
xlbi lbi lbi 0 0 sg13_lv_nmos w=10u l=1u ng=2
vmbq cml_bq lbq 0
xlbq lbq lbq 0 0 sg13_lv_nmos w=10u l=1u ng=2
vmoi cml_oi loi 0
xloi loi loi 0 0 sg13_lv_nmos w=10u l=1u ng=2
vmoq cml_oq loq 0
xloq loq loq 0 0 sg13_lv_nmos w=10u l=1u ng=2
vmh1 cml_h1 lh1 0
xlh1 lh1 lh1 0 0 sg13_lv_nmos w=10u l=1u ng=2
vmh2 cml_h2 lh2 0
xlh2 lh2 lh2 0 0 sg13_lv_nmos w=10u l=1u ng=2
vmh3 cml_h3 lh3 0
xlh3 lh3 lh3 0 0 sg13_lv_nmos w=20u l=1u ng=4 $ two halver references share ICML_H3
vmc2c cml_c2c lc2c 0
xlc2c lc2c lc2c 0 0 sg13_lv_nmos w=10u l=1u ng=2
vmcp cp lcp 0
xlcp lcp lcp 0 0 sg13_lv_nmos w=5u l=1u
vmwin win lwin 0
xlwin lwin lwin 0 0 sg13_lv_nmos w=2u l=1u

* BASE BIAS LOAD
* Two 5 kohm base resistors, as in the oscillator, into base nodes that draw up to 10 uA each.
xrb1 vbase base1 0 rppd w=0.5u l=9.5u b=0
xrb2 vbase base2 0 rppd w=0.5u l=9.5u b=0
cbase1 base1 0 200f
cbase2 base2 0 200f
ib1 base1 0 pwl(0 0 {tbase} 0 {tbase + 1n} 10u)
ib2 base2 0 pwl(0 0 {tbase} 0 {tbase + 1n} 10u)

* FOLLOWERS
* Inputs through 1 kohm, each output on 300 fF of dump node. The load sinks the pump's idle
* current first and then sources it, with 1 ns edges.
vin1 vin1 0 0.35
vin2 vin2 0 0.575
vin3 vin3 0 0.80
xrin1 vin1 fin1 0 rppd w=1u l=3.7u b=0
xrin2 vin2 fin2 0 rppd w=1u l=3.7u b=0
xrin3 vin3 fin3 0 rppd w=1u l=3.7u b=0
vmf1 fol_cp fb1 0
vmf2 fol_cal fb2 0
vmf3 fol_pre fb3 0
xf1 vddf 0 fin1 fout1 fb1 follower
xf2 vddf 0 fin2 fout2 fb2 follower
xf3 vddf 0 fin3 fout3 fb3 follower
cdump1 fout1 0 300f
cdump2 fout2 0 300f
cdump3 fout3 0 300f
il1 fout1 0 pwl(0 0 {tsink} 0 {tsink + 1n} {-iidle} {tsource - 40n} {-iidle} {tsource - 39n} 0 {tsource} 0 {tsource + 1n} {iidle})
il2 fout2 0 pwl(0 0 {tsink} 0 {tsink + 1n} {-iidle} {tsource - 40n} {-iidle} {tsource - 39n} 0 {tsource} 0 {tsource + 1n} {iidle})
il3 fout3 0 pwl(0 0 {tsink} 0 {tsink + 1n} {-iidle} {tsource - 40n} {-iidle} {tsource - 39n} 0 {tsource} 0 {tsource + 1n} {iidle})

.control
tran 0.1n 950n 0 1n
* Resample on a 0.1 ns grid, so sample k is at k x 0.1 ns.
linearize
let kfinal = 6000

* FINAL VALUES
* Meter currents carry the trapezoidal rule's step-to-step ringing, so every current is read
* as a 2 ns running mean, taken from the running integral.
let kwin = 20
let kb = kfinal - kwin
let tail_m = (integ(i(vmtail))[kwin,kfinal] - integ(i(vmtail))[0,kb]) / 2n
let iq_m = (integ(i(vmiq))[kwin,kfinal] - integ(i(vmiq))[0,kb]) / 2n
let bi_m = (integ(i(vmbi))[kwin,kfinal] - integ(i(vmbi))[0,kb]) / 2n
let bq_m = (integ(i(vmbq))[kwin,kfinal] - integ(i(vmbq))[0,kb]) / 2n
let oi_m = (integ(i(vmoi))[kwin,kfinal] - integ(i(vmoi))[0,kb]) / 2n
let oq_m = (integ(i(vmoq))[kwin,kfinal] - integ(i(vmoq))[0,kb]) / 2n
let h1_m = (integ(i(vmh1))[kwin,kfinal] - integ(i(vmh1))[0,kb]) / 2n
let h2_m = (integ(i(vmh2))[kwin,kfinal] - integ(i(vmh2))[0,kb]) / 2n
let h3_m = (integ(i(vmh3))[kwin,kfinal] - integ(i(vmh3))[0,kb]) / 2n
let c2c_m = (integ(i(vmc2c))[kwin,kfinal] - integ(i(vmc2c))[0,kb]) / 2n
let cp_m = (integ(i(vmcp))[kwin,kfinal] - integ(i(vmcp))[0,kb]) / 2n
let fcp_m = (integ(i(vmf1))[kwin,kfinal] - integ(i(vmf1))[0,kb]) / 2n
let fcal_m = (integ(i(vmf2))[kwin,kfinal] - integ(i(vmf2))[0,kb]) / 2n
let fpre_m = (integ(i(vmf3))[kwin,kfinal] - integ(i(vmf3))[0,kb]) / 2n
let win_m = (integ(i(vmwin))[kwin,kfinal] - integ(i(vmwin))[0,kb]) / 2n
let vb_m = v(vbase)[kwin,kfinal]
let klen = kb
let itail_a = tail_m[klen]
let iq_a = iq_m[klen]
let bi_a = bi_m[klen]
let bq_a = bq_m[klen]
let oi_a = oi_m[klen]
let oq_a = oq_m[klen]
let h1_a = h1_m[klen]
let h2_a = h2_m[klen]
let h3_a = h3_m[klen]
let c2c_a = c2c_m[klen]
let cp_a = cp_m[klen]
let fcp_a = fcp_m[klen]
let fcal_a = fcal_m[klen]
let fpre_a = fpre_m[klen]
let win_a = win_m[klen]
let vb_v = v(vbase)[kfinal]
let vbl_v = v(vbase)[7900]
let idd_a = (integ(i(vmdd))[kfinal] - integ(i(vmdd))[5500]) / 50n
let fidd = (integ(i(vmfol))[kfinal] - integ(i(vmfol))[5500]) / 50n
let idd_off_a = (integ(i(vmdd))[1900] - integ(i(vmdd))[1500]) / 40n

* SETTLING
* Last sample outside a 1 % band around the final value, counted from EN crossing VDD/2.
* Sample j of a running mean ends at (j + kwin) x 0.1 ns.
let index = vector(kb + 1) + kwin
let enhigh = v(en)[0,kfinal] gt 0.6
let ken = kfinal + 1 - mean(enhigh) * (kfinal + 1)
let klast = 0
let e1 = tail_m / itail_a
let e2 = iq_m / iq_a
let e3 = bi_m / bi_a
let e4 = bq_m / bq_a
let e5 = oi_m / oi_a
let e6 = oq_m / oq_a
let e7 = h1_m / h1_a
let e8 = h2_m / h2_a
let e9 = h3_m / h3_a
let e10 = c2c_m / c2c_a
let e11 = cp_m / cp_a
let e12 = fcp_m / fcp_a
let e13 = fcal_m / fcal_a
let e14 = fpre_m / fpre_a
let e15 = win_m / win_a
let e16 = vb_m / vb_v
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let outside = abs(e$k - 1) gt 0.01
  let kout = vecmax(outside * index)
  if kout > klast
    let klast = kout
  end
end

* FOLLOWER OFFSET
* Sampled before the load, 105 ns into the sinking step and 145 ns into the sourcing step.
let offs = vector(9)
let j = 0
foreach ks 6400 7550 9450
  let offs[j] = abs(v(fout1)[$ks] - v(fin1)[$ks])
  let offs[j + 1] = abs(v(fout2)[$ks] - v(fin2)[$ks])
  let offs[j + 2] = abs(v(fout3)[$ks] - v(fin3)[$ks])
  let j = j + 3
end
let quiet = offs[0,2]

* REPORT
let icml = vector(9)
let icml[0] = iq_a
let icml[1] = bi_a
let icml[2] = bq_a
let icml[3] = oi_a
let icml[4] = oq_a
let icml[5] = h1_a
let icml[6] = h2_a
let icml[7] = h3_a/2
let icml[8] = c2c_a
let outsum = itail_a + iq_a + bi_a + bq_a + oi_a + oq_a + h1_a + h2_a + h3_a + c2c_a + cp_a + fcp_a + fcal_a + fpre_a + win_a
let itail_ua = itail_a * 1e6
let icml_min_ua = vecmin(icml) * 1e6
let icml_max_ua = vecmax(icml) * 1e6
let icml_iq_ua = iq_a * 1e6
let icml_bi_ua = bi_a * 1e6
let icml_bq_ua = bq_a * 1e6
let icml_oi_ua = oi_a * 1e6
let icml_oq_ua = oq_a * 1e6
let icml_h1_ua = h1_a * 1e6
let icml_h2_ua = h2_a * 1e6
let icml_h3_ua = h3_a * 1e6
let icml_c2c_ua = c2c_a * 1e6
let icp_ua = cp_a * 1e6
let ifol_cp_ua = fcp_a * 1e6
let ifol_cal_ua = fcal_a * 1e6
let ifol_pre_ua = fpre_a * 1e6
let iwin_ua = win_a * 1e6
let vbase_v = vb_v
let vbase_load_mv = abs(vbl_v - vb_v) * 1000
let settle_ns = (klast + 1 - ken) * 0.1
let idd_ma = idd_a * 1000
let idd_off_ua = abs(idd_off_a) * 1e6
let own_ma = (idd_a - outsum) * 1000
let fol_offset_mv = vecmax(offs) * 1000
let fol_quiet_mv = vecmax(quiet) * 1000
let fol_idd_ua = (fidd / 3 + (fcp_a + fcal_a + fpre_a) / 3) * 1e6
echo "itail_ua = $&itail_ua"
echo "icml_min_ua = $&icml_min_ua"
echo "icml_max_ua = $&icml_max_ua"
echo "icml_iq_ua = $&icml_iq_ua"
echo "icml_bi_ua = $&icml_bi_ua"
echo "icml_bq_ua = $&icml_bq_ua"
echo "icml_oi_ua = $&icml_oi_ua"
echo "icml_oq_ua = $&icml_oq_ua"
echo "icml_h1_ua = $&icml_h1_ua"
echo "icml_h2_ua = $&icml_h2_ua"
echo "icml_h3_ua = $&icml_h3_ua"
echo "icml_c2c_ua = $&icml_c2c_ua"
echo "icp_ua = $&icp_ua"
echo "ifol_cp_ua = $&ifol_cp_ua"
echo "ifol_cal_ua = $&ifol_cal_ua"
echo "ifol_pre_ua = $&ifol_pre_ua"
echo "iwin_ua = $&iwin_ua"
echo "vbase_v = $&vbase_v"
echo "vbase_load_mv = $&vbase_load_mv"
echo "settle_ns = $&settle_ns"
echo "idd_ma = $&idd_ma"
echo "idd_off_ua = $&idd_off_ua"
echo "own_ma = $&own_ma"
echo "fol_offset_mv = $&fol_offset_mv"
echo "fol_quiet_mv = $&fol_quiet_mv"
echo "fol_idd_ua = $&fol_idd_ua"
.endc

.end
