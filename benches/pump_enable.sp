pump_enable bench: charge of the disabled main pump and its settling after EN, at VCTRL 0.575 V

.param tref = 3.2n
.param kedge = 22 $ tanh sharpness, about 50 ps source edges
.param lev2 = 0.575

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE SOURCE
* Rising zero crossing at 0.2 ns, so the detector acts at 1.8 ns plus k tref.
bref refsrc 0 v = {vdd / 2} * (1 + tanh({kedge} * sin(6.283185 * (time - 0.2e-9) / {tref})))

* DIVIDER SOURCE
* DIV lags REF by 100 ps, so both detector outputs pulse while the pump is disabled.
bdiv5 divsrc5 0 v = {vdd / 2} * (1 + tanh({kedge} * sin(6.283185 * (time - 0.3e-9) / {tref})))

* REF AND DIV DRIVERS
* Both pins see the same driver and load.
xrefp5a refb5 refsrc vdd vdd sg13_lv_pmos w=2u l=0.13u
xrefn5a refb5 refsrc 0 0 sg13_lv_nmos w=1u l=0.13u
xrefp5b ref5 refb5 vdd vdd sg13_lv_pmos w=6u l=0.13u
xrefn5b ref5 refb5 0 0 sg13_lv_nmos w=3u l=0.13u
xdivp5a divb5 divsrc5 vdd vdd sg13_lv_pmos w=2u l=0.13u
xdivn5a divb5 divsrc5 0 0 sg13_lv_nmos w=1u l=0.13u
xdivp5b div5 divb5 vdd vdd sg13_lv_pmos w=6u l=0.13u
xdivn5b div5 divb5 0 0 sg13_lv_nmos w=3u l=0.13u

* CONTROLS
vctl ctl 0 0
xhip high ctl vdd vdd sg13_lv_pmos w=2u l=0.13u
xhin high ctl 0 0 sg13_lv_nmos w=1u l=0.13u
xlop low high vdd vdd sg13_lv_pmos w=2u l=0.13u
xlon low high 0 0 sg13_lv_nmos w=1u l=0.13u

* PUMP ENABLE
* EN rises at 26.6 ns, 1.0 ns plus eight reference periods, while REF and DIV are both high.
* vendc holds EN high for the operating point at which the held currents are read at DC, and
* is set to zero for the run.
venstep enstep 0 pwl(0 0 26.6n 0 26.65n {vdd})
vendc ensrc enstep {vdd}
xenp1 enb ensrc vdd vdd sg13_lv_pmos w=2u l=0.13u
xenn1 enb ensrc 0 0 sg13_lv_nmos w=1u l=0.13u
xenp2 enable enb vdd vdd sg13_lv_pmos w=4u l=0.13u
xenn2 enable enb 0 0 sg13_lv_nmos w=2u l=0.13u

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
xic5 iref5 bp vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xicenup irefenup bp vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xicendn irefendn bp vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xia5 ical5 bp vdd vdd sg13_lv_pmos w=10.24u l=1u ng=4 $ 16 uA
xif5 ifol5 bfp vdd vdd sg13_lv_pmos w=12.8u l=1u ng=4

* ENABLE COPIES
* One detector and pump with DIV 100 ps late, whose charge to OUT is read while EN is low, and
* two pumps with UP or DN held, whose currents are read as EN rises.
xpfd5 vdd 0 ref5 div5 reset low low up5 upb5 dn5 dnb5 wide5 slipup5 slipdn5 slipsec5 pfd
xcp5 vdd 0 up5 upb5 dn5 dnb5 enable iref5 out5 dump5 cp
vout5 out5 lev2 0
xfol5 vdd 0 lev2 dump5 ifol5 follower
xcal5 vdd 0 up5 upb5 dn5 dnb5 low low low ical5 lev2 lev2 calpump
xcpenup vdd 0 high low low high enable irefenup wenup lev2 cp
venup wenup lev2 0
xcpendn vdd 0 low high high low enable irefendn wendn lev2 cp
vendn wendn lev2 0

.control
set num_threads=1

* DC CURRENTS
tran 1p 2p
meas tran iupk find i(venup) at=0
meas tran idnk find i(vendn) at=0
set iupdc = "$&iupk"
set idndc = "$&idnk"

* ENABLE RUN
* The held DN current creeps by under 0.1 % from 20 ns after EN at tt, so the run ends 31.6 ns
* after EN. A 40 ps step gave the figures of the 10 ps step at tt.
alter vendc dc = 0
tran 40p 58.2n
let iupdc = $iupdc
let idndc = -1 * ($idndc)
let dc_up_ua = iupdc * 1e6
let dc_dn_ua = idndc * 1e6
let half = v(vdd)[0] / 2

* ENABLE
* The charge that reaches OUT over the eight disabled cycles, and the time from EN until the
* mean of each held current over every 0.4 ns window stays within 1 % of its mean over the last
* 8 ns.
meas tran ten when v(enable)=$&half rise=1
let tsta = 1n
let tend = ten - 0.2n
let qdis = vector(3)
let qen = integ(i(vout5))
meas tran qa find qen at=$&tsta
meas tran qb find qen at=$&tend
let qdis[0] = qb - qa
let qenup = integ(i(venup))
meas tran qa find qenup at=$&tsta
meas tran qb find qenup at=$&tend
let qdis[1] = qb - qa
let qendn = integ(i(vendn))
meas tran qa find qendn at=$&tsta
meas tran qb find qendn at=$&tend
let qdis[2] = qb - qa
let disabled_charge_fc = vecmax(abs(qdis)) * 1e15
meas tran ienup avg i(venup) from=50n to=58n
meas tran iendn avg i(vendn) from=50n to=58n
let twin = 0.4n
let nwin = floor((50n - ten) / twin)
let lastoff = 0
meas tran quold find qenup at=$&ten
meas tran qdold find qendn at=$&ten
let win = 1
while win le nwin
  let tw = ten + win * twin
  meas tran qunew find qenup at=$&tw
  meas tran qdnew find qendn at=$&tw
  let offup = abs((qunew - quold) / twin - ienup) gt 0.01 * abs(ienup)
  let offdn = abs((qdnew - qdold) / twin - iendn) gt 0.01 * abs(iendn)
  let lastoff = lastoff + (win - lastoff) * ((offup + offdn) gt 0)
  let quold = qunew
  let qdold = qdnew
  let win = win + 1
end
let enable_settle_ns = lastoff * twin * 1e9

* A held copy that ends more than 5 % from its own DC current with EN high has not settled at
* all, so it reads the whole span.
let enok = (abs(ienup - iupdc) lt 0.05 * iupdc) * (abs(iendn + idndc) lt 0.05 * idndc)
let enable_settle_ns = enok * enable_settle_ns + (1 - enok) * (50n - ten) * 1e9
let enable_up_ua = ienup * 1e6
let enable_dn_ua = -1 * iendn * 1e6

echo "dc_up_ua = $&dc_up_ua"
echo "dc_dn_ua = $&dc_dn_ua"
echo "disabled_charge_fc = $&disabled_charge_fc"
echo "enable_settle_ns = $&enable_settle_ns"
echo "enable_up_ua = $&enable_up_ua"
echo "enable_dn_ua = $&enable_dn_ua"
.endc

.end
