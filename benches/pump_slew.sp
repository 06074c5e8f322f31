pump_slew bench: UP and DN currents of the main pump while its output slews at 15 mV/ns between 0.35 and 0.80 V

.param lev1 = 0.35
.param lev3 = 0.8

* SUPPLY
vdd vdd 0 {vdd}

* CONTROLS
vctl ctl 0 0
xhip high ctl vdd vdd sg13_lv_pmos w=2u l=0.13u
xhin high ctl 0 0 sg13_lv_nmos w=1u l=0.13u
xlop low high vdd vdd sg13_lv_pmos w=2u l=0.13u
xlon low high 0 0 sg13_lv_nmos w=1u l=0.13u

* LEVEL
* The output level slews at 15 mV/ns, as VCTRL does in the loop's first correction.
vstatic slew 0 pwl(0 {lev1} 5n {lev1} 35n {lev3} 50n {lev3} 80n {lev1})
voffset static slew 0

* BIAS
* The real bias block sets the 50 uA and 20 uA references. Its other outputs go into diode loads.
xbias vdd 0 high itail vbase icml icml icml icml icml icml icml icml icml icp ifolcp irest irest irest bias
xldtail itail itail 0 0 sg13_lv_nmos w=8u l=1u ng=2
xldcml icml icml 0 0 sg13_lv_nmos w=72u l=1u ng=18
xldrest irest irest 0 0 sg13_lv_nmos w=24u l=1u ng=6

* BIAS COPIES
* The cascoded mirrors of the locked deck, with the follower line on its own diode stack.
xbdn2 icp icp bc 0 sg13_lv_nmos w=16u l=1u ng=4
xbdn1 bc bc 0 0 sg13_lv_nmos w=16u l=1u ng=4
xbdm2 bp icp bm 0 sg13_lv_nmos w=16u l=1u ng=4
xbdm1 bm bc 0 0 sg13_lv_nmos w=16u l=1u ng=4
xbdp bp bp vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xbdc vdd bp cap_cmim w=30u l=30u
xbfn2 ifolcp ifolcp fc 0 sg13_lv_nmos w=16u l=1u ng=4
xbfn1 fc fc 0 0 sg13_lv_nmos w=16u l=1u ng=4
xicup irefup bp vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xicdn irefdn bp vdd vdd sg13_lv_pmos w=32u l=1u ng=8

* STATIC COPIES
* One pump with UP held and one with DN held, read at the operating point at each level.
xcpup vdd 0 high low low high high irefup wup static cp
vup wup static 0
xcpdn vdd 0 low high high low high irefdn wdn static cp
vdn wdn static 0

.control
set num_threads=1

* DC CURRENTS
* One operating point for each level, since a moving level shifts the current for tens of ns.
* The slew run's own operating point gives the currents at 0.35 V.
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

* SLEW RUN
alter voffset dc = 0
tran 10p 96.2n
meas tran iupk find i(vup) at=0
meas tran idnk find i(vdn) at=0
let iup = vector(3)
let idn = vector(3)
let iup[0] = iupk
let iup[1] = $iupmid
let iup[2] = $iuphigh
let idn[0] = -1 * idnk
let idn[1] = -1 * ($idnmid)
let idn[2] = -1 * ($idnhigh)

* CURRENT UNDER SLEW
* The largest excursion of either copy outside its own DC range, in % of Icp.
meas tran upmax max i(vup) from=5n to=96n
meas tran upmin min i(vup) from=5n to=96n
meas tran dnmax max i(vdn) from=5n to=96n
meas tran dnmin min i(vdn) from=5n to=96n
let excess = vector(4)
let excess[0] = upmax - vecmax(iup)
let excess[1] = vecmin(iup) - upmin
let excess[2] = -dnmin - vecmax(idn)
let excess[3] = vecmin(idn) + dnmax
let icp_slew_pct = 200 * vecmax(excess) / (mean(iup) + mean(idn))

echo "icp_slew_pct = $&icp_slew_pct"
.endc

.end
