.subckt bias VDD VSS EN ITAIL VBASE ICML_IQ ICML_BI ICML_BQ ICML_OI ICML_OQ ICML_H1 ICML_H2 ICML_H3
+ ICML_C2C ICP IFOL_CP IFOL_CAL IFOL_PRE IWIN

* CONSTANT-GM CORE
xcn1 vn vn VSS VSS sg13_lv_nmos w=2u l=1u $ tables: 5 uA/um at L 1u, gm/ID 10, Vgs 0.42
xcn2 vp vn rs VSS sg13_lv_nmos w=8u l=1u ng=4 $ K = 4
xrs rs VSS VSS rppd w=1u l=36u b=0 $ 9.3 kohm for 10 uA
xcp1 vp vp VDD VDD sg13_lv_pmos w=2u l=1u $ tables: 5 uA/um at L 1u, Vdsat 0.28
xcp2 vn vp VDD VDD sg13_lv_pmos w=2u l=1u
xcoff vp EN VDD VDD sg13_lv_pmos w=1u l=0.13u

* START-UP
* Both devices take their current from EN, so EN low cuts them off and no inverter is needed.
* xstcore feeds vn while vp is still near VDD and stops once the core pulls vp down (Vgs 0.24 V
* at most in operation). xsttail feeds na until VBASE comes up, which needs the tail reference
* running, so it also catches the state where na and nb sit low and equal and the OTA sees nothing.
xstcore EN vp vn VSS sg13_lv_nmos w=0.5u l=1u
xsttail na VBASE EN VDD sg13_lv_pmos w=0.5u l=2u $ L 2u holds the leak to 0.1 uA at ff, 125 C, 1.26 V

* CONSTANT-GM OUTPUTS
* L 1u for output resistance: each current falls 2 to 4 % as its load moves from 0.35 to 0.75 V.
xoifc IFOL_CP vp VDD VDD sg13_lv_pmos w=4u l=1u ng=2 $ 2 units, 20 uA
xoifa IFOL_CAL vp VDD VDD sg13_lv_pmos w=4u l=1u ng=2
xoifp IFOL_PRE vp VDD VDD sg13_lv_pmos w=4u l=1u ng=2
xoiwn IWIN vp VDD VDD sg13_lv_pmos w=4u l=1u ng=2

* TAIL AND CML REFERENCE
* Each branch carries Vbe/R1 plus dVbe/R2, about 12 and 8 uA at 27 C, with the ratio set for a
* flat sum including the rppd temperature coefficient. The same current serves the CML tails.
* Every resistor here is rppd of w = 1 um like the CML loads, so 100 uA holds 0.3 V on a 3 kohm
* load over the resistor corners and over the supply.
xba na vpb VDD VDD sg13_lv_pmos w=4u l=0.5u $ tables: 5 uA/um at L 0.5u, Vsg 0.60
xbb nb vpb VDD VDD sg13_lv_pmos w=4u l=0.5u
xq1 na na VSS VSS npn13G2 Nx=1
xq2 nq2 nq2 VSS VSS npn13G2 Nx=8 $ ratio 8, dVbe 56 mV at 27 C
xr2 nb nq2 VSS rppd w=1u l=31.27u b=0 $ 8.15 kohm
xr1a na VSS VSS rppd w=1u l=238.5u b=0 $ 61.7 kohm
xr1b nb VSS VSS rppd w=1u l=226.9u b=0 $ 58.7 kohm

* xr1a is 5 % longer than xr1b, so below the bipolars' turn-on na stays above nb and the OTA
* keeps raising the current instead of resting anywhere.

* TAIL REFERENCE OTA
xtailb tailb vn VSS VSS sg13_lv_nmos w=4u l=1u $ twice xcn1, 20 uA to slew vpb
xbma dba nb tailb VSS sg13_lv_nmos w=8u l=1u ng=2 $ tables: 0.6 uA/um at L 1u, gm/ID 20, Vgs 0.28
xbmb vpb na tailb VSS sg13_lv_nmos w=8u l=1u ng=2
xbla dba dba VDD VDD sg13_lv_pmos w=2u l=0.5u $ branch density, so dba sits at the vpb level
xblb vpb dba VDD VDD sg13_lv_pmos w=2u l=0.5u
xboff vpb EN VDD VDD sg13_lv_pmos w=1u l=0.13u

* TAIL AND CML OUTPUTS
* Five branch units each, and ten on ICML_H3, which feeds the second halver and the Q side's second
* dummy at full current through their reference diodes in parallel. The low density keeps vpb high
* enough over the OTA tail node for the output side of the pair to stay out of triode. L 0.5u keeps the gate load on vpb small, and
* each output falls 4 to 4.5 % as its load moves from 0.35 to 0.75 V.
xoitail ITAIL vpb VDD VDD sg13_lv_pmos w=20u l=0.5u ng=5 $ 100 uA
xoiq ICML_IQ vpb VDD VDD sg13_lv_pmos w=20u l=0.5u ng=5
xobi ICML_BI vpb VDD VDD sg13_lv_pmos w=20u l=0.5u ng=5
xobq ICML_BQ vpb VDD VDD sg13_lv_pmos w=20u l=0.5u ng=5
xooi ICML_OI vpb VDD VDD sg13_lv_pmos w=20u l=0.5u ng=5
xooq ICML_OQ vpb VDD VDD sg13_lv_pmos w=20u l=0.5u ng=5
xoh1 ICML_H1 vpb VDD VDD sg13_lv_pmos w=20u l=0.5u ng=5
xoh2 ICML_H2 vpb VDD VDD sg13_lv_pmos w=20u l=0.5u ng=5
xoh3 ICML_H3 vpb VDD VDD sg13_lv_pmos w=40u l=0.5u ng=10 $ 200 uA, two halver references in parallel
xoc2c ICML_C2C vpb VDD VDD sg13_lv_pmos w=20u l=0.5u ng=5

* MAIN PUMP REFERENCE
* Icp is taken from the V/R branch rather than the constant-gm core. The core's current rises 12 %
* at ss, 125 C, on top of rppd's +12 %, which raised Icp R and the loop gain by a quarter. From this
* branch Icp R follows only the ratio of two rppd, so the loop gain stays put over corners.
xoicp ICP vpb VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2 $ 2.5 branch units, 50 uA

* BASE BIAS
* The replica xqv is the loop's own amplifier. xqg sinks twice the PTAT current of xq1 from g,
* xvm returns twice the xqv current, and the loop sets VBASE so that the two balance.
* The divider and the PTAT sink xqpt raise VBASE above the replica's base by 0.15 V plus the
* Vbe that the replica lacks against the oscillator's density.
xvpass VBASE g VDD VDD sg13_lv_pmos w=20u l=0.25u ng=4 $ 27 uA plus 20 uA of base current at Vsd 0.17 V
xvoff g EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xvd col col VDD VDD sg13_lv_pmos w=4u l=1u $ 1.7 uA/um, col 0.55 V below VDD
xvm g col VDD VDD sg13_lv_pmos w=8u l=1u ng=2 $ 2 units
xqg g na VSS VSS npn13G2 Nx=2
xqv col vbq qve VSS npn13G2 Nx=1
xre qve VSS VSS rppd w=1u l=38u b=0 $ 9.9 kohm, sets the loop gain
xra VBASE vbq VSS rppd w=1u l=35.06u b=0 $ 9.1 kohm
xrb vbq VSS VSS rppd w=1u l=161.3u b=0 $ 41.8 kohm
xqpt vbq na VSS VSS npn13G2 Nx=1

* Without the xqg current g has nothing pulling it down, and leakage alone could hold VBASE
* near 0.7 V, which keeps xsttail off. xrgu pulls g up and takes 12 % of the xqg current.
xrgu VDD g VSS rppd w=0.5u l=500u b=0 $ 257 kohm

* BASE BIAS COMPENSATION
xvcomp g vz cap_cmim w=15.5u l=15.5u $ 0.36 pF Miller
xrz vz VBASE VSS rppd w=1u l=11.4u b=0 $ 3 kohm, moves the Miller zero to the left half plane

* WIRING
cwtail ITAIL VSS 20f
cwbase VBASE VSS 20f
cwcp ICP VSS 20f
cwiq ICML_IQ VSS 20f
cwbi ICML_BI VSS 20f
cwbq ICML_BQ VSS 20f
cwoi ICML_OI VSS 20f
cwoq ICML_OQ VSS 20f
cwh1 ICML_H1 VSS 20f
cwh2 ICML_H2 VSS 20f
cwh3 ICML_H3 VSS 40f $ runs to two halvers
cwc2c ICML_C2C VSS 20f

.ends bias
