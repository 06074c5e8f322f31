.subckt cp VDD VSS UP UPB DN DNB EN IREF OUT DUMP

* DETECTOR LOADS
* UPB and DNB only load the detector, so its outputs and the calibration pump keep their timing.
* They rise slowly and stay above 0.25 V through the pulses of lock, so they drive nothing here.
xuo1p uo1 UPB VDD VDD sg13_lv_pmos w=4u l=0.13u
xuo1n uo1 UPB VSS VSS sg13_lv_nmos w=2u l=0.13u
xdo1p do1 DNB VDD VDD sg13_lv_pmos w=4u l=0.13u
xdo1n do1 DNB VSS VSS sg13_lv_nmos w=2u l=0.13u

* UP DRIVE
* The dump switch turns off only once gpout is low, and turns on from ud1 a stage before
* gpout rises, so one switch of the pair always conducts and the source drain stays near VCTRL.
* EN gates the first stage. With EN low both pairs rest on DUMP, so the mirrors run on and the
* pump gives its full current on the first pulse after EN rises.
xud1p ud1 UP VDD VDD sg13_lv_pmos w=7u l=0.13u $ 14 fF on UP, equal to the DN pin's load
xud1n ud1 UP ud1e VSS sg13_lv_nmos w=3.5u l=0.13u
xud1e ud1e EN VSS VSS sg13_lv_nmos w=10u l=0.13u $ wide, so the stack falls nearly as fast as xud1n alone
xud1h ud1 EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xud2p ud2 ud1 VDD VDD sg13_lv_pmos w=8u l=0.13u
xud2n ud2 ud1 VSS VSS sg13_lv_nmos w=4u l=0.13u
xgop gpout ud2 VDD VDD sg13_lv_pmos w=12u l=0.13u $ opens the switch early enough that equal UP and DN pulses cancel
xgon gpout ud2 VSS VSS sg13_lv_nmos w=12u l=0.13u $ fast fall into the 40u switch gate
xgdu gpdump ud1 VSS VSS sg13_lv_nmos w=6u l=0.13u $ dump back on a stage before gpout rises
xgdo gpdump gpout VSS VSS sg13_lv_nmos w=4u l=0.13u $ holds gpdump low until gpout falls
xgdpu gdm ud1 VDD VDD sg13_lv_pmos w=8u l=0.13u
xgdpo gpdump gpout gdm VDD sg13_lv_pmos w=8u l=0.13u

* DN DRIVE
* The mirror image for the sink: gndump falls only once gnout is high, and rises straight from DN.
xdd1p dd1 DN VDD VDD sg13_lv_pmos w=3u l=0.13u
xdd1n dd1 DN dd1e VSS sg13_lv_nmos w=1.5u l=0.13u
xdd1e dd1e EN VSS VSS sg13_lv_nmos w=4.5u l=0.13u
xdd1h dd1 EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xgnp gnout dd1 VDD VDD sg13_lv_pmos w=6u l=0.13u $ 10u switch gate and the NAND, about 25 fF
xgnn gnout dd1 VSS VSS sg13_lv_nmos w=3u l=0.13u
xgndn gndump DN VDD VDD sg13_lv_pmos w=3u l=0.13u
xgndo gndump gnout VDD VDD sg13_lv_pmos w=2u l=0.13u
xgnno gndump gnout gnm VSS sg13_lv_nmos w=3u l=0.13u
xgnnd gnm DN VSS VSS sg13_lv_nmos w=3u l=0.13u

* NMOS REFERENCE
* 50 uA through xrref puts the cascode gate 0.35 V above the mirror gate, so the mirror
* drain sits near 0.2 V. Replicas of the steering and enable switches carry the same density.
* The reference and the tap share one enable replica, which carries both their currents.
* The mirror family is at L 2u for four times the area at the same W/L and headroom.
xrref IREF ngate VSS rppd w=1u l=27u b=0 $ 7.0 kohm
xnrc ngate IREF nrs VSS sg13_lv_nmos w=8u l=0.26u $ tables: gm/ID 14 at L 0.26u, 6 uA/um
xnrs nrs VDD nrx VSS sg13_lv_nmos w=1u l=0.13u
xnr nrx ngate nre VSS sg13_lv_nmos w=32u l=2u ng=4 $ tables: gm/ID 12 at L 2u, 1.6 uA/um
xnre nre VDD VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 $ 250 uA, the density of xnse

* PMOS REFERENCE
* Only UP passes through the tap, so its mismatch is not cancelled by the reference. The tap
* runs at four times the reference current on four of its fingers per device, which halves
* the random UP mismatch of xntc, xnts, xnt and xpre.
xntc pgate IREF nts VSS sg13_lv_nmos w=32u l=0.26u ng=4 $ 4 x xnrc
xnts nts VDD ntx VSS sg13_lv_nmos w=4u l=0.13u ng=4 $ 1u fingers as xnrs, whose narrow-width drop it must match
xnt ntx ngate nre VSS sg13_lv_nmos w=128u l=2u ng=16 $ 200 uA tap, 4 x xnr
xpr pgate pgate pre VDD sg13_lv_pmos w=128u l=1u ng=32 $ tables: gm/ID 10 at L 1u, 1.6 uA/um
xpre pre VSS VDD VDD sg13_lv_pmos w=32u l=0.13u ng=4 $ 200 uA, the density of xpse

* BIAS DECOUPLING
xcdn ngate VSS cap_cmim w=20u l=20u
xcdc IREF VSS cap_cmim w=20u l=20u
xcdp VDD pgate cap_cmim w=20u l=20u

* SINK
* The pair steers at the mirror drain, near 0.2 V, where full-swing gates cross inside its
* conducting range. The cascodes keep OUT and DUMP off that node.
xnse nse VDD VSS VSS sg13_lv_nmos w=42u l=0.13u ng=8 $ always on, matches xnre, 11 mV at 525 uA, ss_lv_hot
xns xn ngate nse VSS sg13_lv_nmos w=336u l=2u ng=42 $ 10.5 x xnr
xswno yno gnout xn VSS sg13_lv_nmos w=10u l=0.13u ng=2
xswnd ynd gndump xn VSS sg13_lv_nmos w=10u l=0.13u ng=2
* The cascodes are short because their gates sit on IREF. At L 1u their 2 pF gates, near
* triode at low VCTRL, moved Icp by up to 26 % while VCTRL slewed (ss_lv_hot).
xnco OUT IREF yno VSS sg13_lv_nmos w=84u l=0.26u ng=12 $ 10.5 x xnrc, 0.2 pF gate
xncd DUMP IREF ynd VSS sg13_lv_nmos w=84u l=0.26u ng=12

* SOURCE
* tables: PMOS gds/ID 0.07 /V at L 1u, so the source needs no cascode and its drain can
* follow OUT. Its 85 fingers on the tap's 32 give 531 uA against 525 uA for the sink, and the
* DC mismatch runs from +2.6 % at 0.35 V (ff_hv_cold) to -3.7 % at 0.80 V (ss_lv_hot).
* The source stays at L 1u. At L 2u the part of the static phase error that the DC mismatch
* does not explain grew from 4.4 to 11.6 ps (0.80 V, ss_lv_hot).
xpse pse VSS VDD VDD sg13_lv_pmos w=84u l=0.13u ng=16 $ always on, matches xpre, 18 mV at 525 uA, ss_lv_hot
xps xp pgate pse VDD sg13_lv_pmos w=340u l=1u ng=85
xswpo OUT gpout xp VDD sg13_lv_pmos w=40u l=0.13u ng=8 $ 70 mV at VCTRL 0.8 V, ss_lv_hot
xswpd DUMP gpdump xp VDD sg13_lv_pmos w=40u l=0.13u ng=8
cwxp xp VSS 3f $ wire
cwout OUT VSS 5f $ wire
cwdump DUMP VSS 5f $ wire

.ends cp
