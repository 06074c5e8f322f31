.subckt screfi VDD VSS REF VREF IOUT

* NON-OVERLAPPING PHASES
* Cs is on the hold node while REF is high (ph1) and shorted to VSS while it is low (ph2).
* An overlap would short the hold node to VSS through both switches and add charge, so the
* cross-coupled NORs keep a gap of a NOR and two inverter delays between the phases.
xrip refb REF VDD VDD sg13_lv_pmos w=1u l=0.13u $ minimum logic throughout
xrin refb REF VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xa1p a1 refb VDD VDD sg13_lv_pmos w=2u l=0.13u $ series PMOS of the NOR, twice the width
xa2p a ph2 a1 VDD sg13_lv_pmos w=2u l=0.13u
xa1n a refb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xa2n a ph2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xa3p ph1b a VDD VDD sg13_lv_pmos w=1u l=0.13u
xa3n ph1b a VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xa4p ph1 ph1b VDD VDD sg13_lv_pmos w=1u l=0.13u
xa4n ph1 ph1b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xb1p b1 REF VDD VDD sg13_lv_pmos w=2u l=0.13u
xb2p b ph1 b1 VDD sg13_lv_pmos w=2u l=0.13u
xb1n b REF VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xb2n b ph1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xb3p ph2b b VDD VDD sg13_lv_pmos w=1u l=0.13u
xb3n ph2b b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xb4p ph2 ph2b VDD VDD sg13_lv_pmos w=1u l=0.13u
xb4n ph2 ph2b VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* SWITCHED CAPACITOR
* Two of ccal's units, 86.9 fF. The switches' junctions add to Cs, and Ical comes out 3 to 7 % above
* Cs VREF fref over the corners, so the switches are no wider than the slow corner needs.
xcs1 top VSS cap_cmim w=5.33u l=5.33u $ unit matched to ccal
xcs2 top VSS cap_cmim w=5.33u l=5.33u
xsn top ph1 hold VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ settles Cs within the 1.4 ns phase at ss, 1.14 V, 125 C; two fingers share the drain
xsp top ph1b hold VDD sg13_lv_pmos w=3u l=0.13u ng=2
xsd top ph2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ full gate drive to VSS
cwtop top VSS 1f $ wire: switch to capacitor

* HOLD NODE
* Cs draws Cs V(hold) fref from the hold node. The OTA keeps hold at VREF by the source xsrc, whose gate
* then carries Ical = Cs VREF fref to the output mirror.
xch hold VSS cap_cmim w=25.77u l=25.77u $ 1 pF, the step as Cs connects is 48 mV
xsrc hold gate VDD VDD sg13_lv_pmos w=6u l=1u $ tables: gm/ID 8 at L 1u, 2.7 uA/um for matching with xout

* AMPLIFIER
xrbias VDD nbias VSS rppd w=0.5u l=75.6u b=0 $ 39 kohm, 20 uA
xnbias nbias nbias VSS VSS sg13_lv_nmos w=4u l=1u $ tables: gm/ID 10 at L 1u, 5 uA/um
xtail tail nbias VSS VSS sg13_lv_nmos w=4u l=1u
xina ad hold tail VSS sg13_lv_nmos w=4u l=1u $ tables: gm/ID 14, 2.5 uA/um; NMOS since VREF is VDD/2
xinb gate VREF tail VSS sg13_lv_nmos w=4u l=1u
xlda ad ad VDD VDD sg13_lv_pmos w=4u l=1u $ same density as xsrc, so the pair is balanced when hold = VREF
xldb gate ad VDD VDD sg13_lv_pmos w=4u l=1u

* COMPENSATION
* Miller capacitance across xsrc makes the gate the dominant pole. It also lets the amplifier slew the
* gate at 20 uA / 1 pF, so the reference settles within the bias start-up. xrz moves the right-half-plane zero.
xcm gate mz cap_cmim w=25.77u l=25.77u $ 1 pF
xrz mz hold VSS rppd w=1u l=38.65u b=0 $ 10 kohm, about 1 / gm of xsrc

* RIPPLE FILTER AND OUTPUT
* The gate carries the 312.5 MHz ripple of the hold node through the Miller capacitance. The output
* source sees it through an 8 MHz RC, which takes it down about 40 times at fref.
xrf gate gatef VSS rppd w=0.5u l=38.65u b=0 $ 20 kohm
xcf VDD gatef cap_cmim w=25.77u l=25.77u $ 1 pF to VDD, like the gate-source voltage it holds
xout IOUT gatef VDD VDD sg13_lv_pmos w=6u l=1u $ copy of xsrc, sources Ical into calpump's IREF

.ends screfi
