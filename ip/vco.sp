.subckt vco VDD VSS VCTRL B3 B2 B1 B0 P N ITAIL VBASE

* CROSS-COUPLED PAIR
xq1 P base1 tail VSS npn13G2 Nx=4 $ tables: ft 299 GHz at the 2 mA balance point, 370 GHz at the 4 mA peak
xq2 N base2 tail VSS npn13G2 Nx=4

* BASE COUPLING
xcb1 N base1 cap_cmim w=4.6u l=4.6u $ 32 fF, coupling ratio 0.44
xcb2 P base2 cap_cmim w=4.6u l=4.6u
xrb1 base1 VBASE VSS rppd w=0.5u l=3.8u b=0 $ 2 kohm, 16 mV of base-current drop when hot
xrb2 base2 VBASE VSS rppd w=0.5u l=3.8u b=0
cwb1 base1 VSS 3f $ wire
cwb2 base2 VSS 3f $ wire

* TAIL
* The tail sits near 0.2 V against 0.38 V on the diode and loses some current to its output
* conductance, so the ratio is 42 rather than 40. This gives 4.07 mA at typical.
xmd ITAIL ITAIL VSS VSS sg13_lv_nmos w=25u l=1u ng=5 $ tables: 4 uA/um, gm/ID 11 at L 1u
xrg ITAIL gt VSS rppd w=0.5u l=9.5u b=0 $ 5 kohm on the 8 pF tail gate, 3 MHz
xmt tail gt VSS VSS sg13_lv_nmos w=1050u l=1u ng=210
cwt tail VSS 5f $ wire

* VARACTOR BIAS
* Half the varactor has its gates at VBASE, which falls with temperature, and half at a VDD tap,
* which does not. Their drifts cancel, so band 8 holds within 0.11 % from -40 to 125 C.
* The tap sits 25 mV above VBASE at typical. At 1.14 V and 125 C both biases fall and the C-V
* step moves below VPRESET, and the higher tap keeps the reach above VPRESET at 1.5 %.
* The 20 kohm resistors give the gates a time constant of 25 ns (VBASE) and 60 ns (tap), short
* enough for power-up. Above a few MHz the gates follow the tank, and the loop sees 0.92 to
* 0.96 of the settled gain.
xrdt VDD vbv VSS rppd w=0.5u l=28.85u b=0 $ 15 kohm
xrdb vbv VSS VSS rppd w=0.5u l=201.9u b=0 $ 105 kohm, 1.05 V at 1.2 V, 10 uA
xrap ga VBASE VSS rppd w=0.5u l=38u b=0
xran gb VBASE VSS rppd w=0.5u l=38u b=0
xrbp ha vbv VSS rppd w=0.5u l=38u b=0
xrbn hb vbv VSS rppd w=0.5u l=38u b=0

* VARACTORS
* L 0.2u centres the large-signal C-V step on VPRESET with the gates near 1.025 and 1.05 V.
* The rf model puts a fixed 40 ohm of gate resistance on each instance, so each group is
* three instances of 14 um rather than one of 42 um.
xcap P ga cap_cmim w=28u l=28u $ 1.2 pF, 11 times the inversion capacitance
xcan N gb cap_cmim w=28u l=28u
xcbp P ha cap_cmim w=28u l=28u
xcbn N hb cap_cmim w=28u l=28u
xmvap1 VCTRL ga VCTRL VSS sg13_lv_nmos w=14u l=0.2u ng=5 rfmode=1
xmvap2 VCTRL ga VCTRL VSS sg13_lv_nmos w=14u l=0.2u ng=5 rfmode=1
xmvap3 VCTRL ga VCTRL VSS sg13_lv_nmos w=14u l=0.2u ng=5 rfmode=1
xmvan1 VCTRL gb VCTRL VSS sg13_lv_nmos w=14u l=0.2u ng=5 rfmode=1
xmvan2 VCTRL gb VCTRL VSS sg13_lv_nmos w=14u l=0.2u ng=5 rfmode=1
xmvan3 VCTRL gb VCTRL VSS sg13_lv_nmos w=14u l=0.2u ng=5 rfmode=1
xmvbp1 VCTRL ha VCTRL VSS sg13_lv_nmos w=14u l=0.2u ng=5 rfmode=1
xmvbp2 VCTRL ha VCTRL VSS sg13_lv_nmos w=14u l=0.2u ng=5 rfmode=1
xmvbp3 VCTRL ha VCTRL VSS sg13_lv_nmos w=14u l=0.2u ng=5 rfmode=1
xmvbn1 VCTRL hb VCTRL VSS sg13_lv_nmos w=14u l=0.2u ng=5 rfmode=1
xmvbn2 VCTRL hb VCTRL VSS sg13_lv_nmos w=14u l=0.2u ng=5 rfmode=1
xmvbn3 VCTRL hb VCTRL VSS sg13_lv_nmos w=14u l=0.2u ng=5 rfmode=1
cwga ga VSS 3f $ wire
cwgb gb VSS 3f $ wire
cwha ha VSS 3f $ wire
cwhb hb VSS 3f $ wire

* FIXED CAPACITANCE
xcf P N cap_cmim w=10.55u l=10.55u $ 169 fF, band 8 at 10.0 GHz on VPRESET

* BANK SWITCH DRIVERS
* A bit at 0 closes its switch, so band 0 is the lowest frequency.
xi0p s0 B0 VDD VDD sg13_lv_pmos w=1u l=0.13u
xi0n s0 B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xi1p s1 B1 VDD VDD sg13_lv_pmos w=2u l=0.13u
xi1n s1 B1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xi2p s2 B2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
xi2n s2 B2 VSS VSS sg13_lv_nmos w=2u l=0.13u
xi3p s3 B3 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 $ scaled with the switch gate
xi3n s3 B3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* BANK
* Each bit is a MIM on each side with a differential switch between the bottom plates. The plates
* are biased from the bit line, to 0 V when closed and to VDD when open.
* The plate resistors are also a deliberate loss that only open bits show. It rises with the band
* and cancels the coil's parallel resistance rising with frequency, which holds the amplitude at
* VPRESET within 2 % over the bank.
xc0p P a0 cap_cmim w=4.16u l=4.16u $ 27 fF, about 1 % a band
xc0n N c0 cap_cmim w=4.16u l=4.16u
xs0 a0 s0 c0 VSS sg13_lv_nmos w=26u l=0.13u ng=13 $ 1 um per fF: Q 41 closed, 0.36 of the MIM open
xr0a a0 B0 VSS rppd w=0.5u l=7u b=0 $ 3.7 kohm
xr0c c0 B0 VSS rppd w=0.5u l=7u b=0

xc1p P a1 cap_cmim w=5.89u l=5.89u
xc1n N c1 cap_cmim w=5.89u l=5.89u
xs1 a1 s1 c1 VSS sg13_lv_nmos w=52u l=0.13u ng=26
xr1a a1 B1 VSS rppd w=1u l=7u b=0
xr1c c1 B1 VSS rppd w=1u l=7u b=0

xc2p P a2 cap_cmim w=8.33u l=8.33u
xc2n N c2 cap_cmim w=8.33u l=8.33u
xs2 a2 s2 c2 VSS sg13_lv_nmos w=104u l=0.13u ng=52
xr2a a2 B2 VSS rppd w=1u l=3.5u b=0
xr2c c2 B2 VSS rppd w=1u l=3.5u b=0

xc3p P a3 cap_cmim w=11.77u l=11.77u
xc3n N c3 cap_cmim w=11.77u l=11.77u
xs3 a3 s3 c3 VSS sg13_lv_nmos w=208u l=0.13u ng=104
xr3a a3 B3 VSS rppd w=2u l=3.5u b=0
xr3c c3 B3 VSS rppd w=2u l=3.5u b=0

* WIRING
cwp P VSS 10f $ wire
cwn N VSS 10f $ wire

.ends vco
