pump_dc bench: held UP and DN currents of the main pump with its dump follower, at VCTRL 0.35, 0.575 and 0.80 V

* SUPPLY
vdd vdd 0 {vdd}

* CONTROLS
vctl ctl 0 0
xhip high ctl vdd vdd sg13_lv_pmos w=2u l=0.13u
xhin high ctl 0 0 sg13_lv_nmos w=1u l=0.13u

* UP AND DN DRIVERS
* One source selects the held direction. DN follows the inverse of UP, so the pump sees exactly
* one output asserted, and each pin has its own inverter as from the detector.
vsel sel 0 {vdd}
xselp selb sel vdd vdd sg13_lv_pmos w=2u l=0.13u
xseln selb sel 0 0 sg13_lv_nmos w=1u l=0.13u
xupbp upb sel vdd vdd sg13_lv_pmos w=2u l=0.13u $ UP held while sel is high
xupbn upb sel 0 0 sg13_lv_nmos w=1u l=0.13u
xupp up selb vdd vdd sg13_lv_pmos w=2u l=0.13u
xupn up selb 0 0 sg13_lv_nmos w=1u l=0.13u
xdnbp dnb selb vdd vdd sg13_lv_pmos w=2u l=0.13u
xdnbn dnb selb 0 0 sg13_lv_nmos w=1u l=0.13u
xdnp dn sel vdd vdd sg13_lv_pmos w=2u l=0.13u
xdnn dn sel 0 0 sg13_lv_nmos w=1u l=0.13u

* BIAS
* The bias block sets ICP and IFOL_CP, as on the chip. Its other outputs go into diode loads.
xbias vdd 0 high itail vbase icml icml icml icml icml icml icml icml icml icp ifolcp irest irest irest bias
xldtail itail itail 0 0 sg13_lv_nmos w=8u l=1u ng=2
xldcml icml icml 0 0 sg13_lv_nmos w=72u l=1u ng=18
xldrest irest irest 0 0 sg13_lv_nmos w=24u l=1u ng=6

* MAIN PUMP AND DUMP FOLLOWER
xcp vdd 0 up upb dn dnb high icp vctrl dump cp
xfol vdd 0 vctrl dump ifolcp follower
vlevel vctrl 0 0.575

.control
set num_threads=1

* UP HELD
dc vlevel 0.35 0.8 0.225
let iup = i(vlevel)
setplot const
let iupheld = dc1.iup

* DN HELD
alter vsel dc = 0
dc vlevel 0.35 0.8 0.225
let idn = -1 * i(vlevel)

* FIGURES
* Both sweeps must give the three levels, or the indices below fail the run.
let iup = const.iupheld
let icp_up_035_ua = iup[0] * 1e6
let icp_up_0575_ua = iup[1] * 1e6
let icp_up_080_ua = iup[2] * 1e6
let icp_dn_035_ua = idn[0] * 1e6
let icp_dn_0575_ua = idn[1] * 1e6
let icp_dn_080_ua = idn[2] * 1e6
let updn = 200 * (iup - idn) / (iup + idn)
let updn_035_pct = updn[0]
let updn_0575_pct = updn[1]
let updn_080_pct = updn[2]
let seed_mismatch_pct = vecmax(abs(updn))

echo "seed_mismatch_pct = $&seed_mismatch_pct"
echo "updn_035_pct = $&updn_035_pct"
echo "updn_0575_pct = $&updn_0575_pct"
echo "updn_080_pct = $&updn_080_pct"
echo "icp_up_035_ua = $&icp_up_035_ua"
echo "icp_up_0575_ua = $&icp_up_0575_ua"
echo "icp_up_080_ua = $&icp_up_080_ua"
echo "icp_dn_035_ua = $&icp_dn_035_ua"
echo "icp_dn_0575_ua = $&icp_dn_0575_ua"
echo "icp_dn_080_ua = $&icp_dn_080_ua"
.endc

.end
