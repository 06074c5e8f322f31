.subckt cp VDD VSS UP UPB DN DNB EN IREF OUT DUMP

* ENABLE
xenp enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xenn enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* INPUT BUFFERS
* One equal load on each detector output, 8 fF from the tables' Cgg at L 0.13u.
xuo1p uo1 UPB VDD VDD sg13_lv_pmos w=4u l=0.13u
xuo1n uo1 UPB VSS VSS sg13_lv_nmos w=2u l=0.13u
xud1p ud1 UP VDD VDD sg13_lv_pmos w=4u l=0.13u
xud1n ud1 UP VSS VSS sg13_lv_nmos w=2u l=0.13u
xdo1p do1 DNB VDD VDD sg13_lv_pmos w=4u l=0.13u
xdo1n do1 DNB VSS VSS sg13_lv_nmos w=2u l=0.13u
xdd1p dd1 DN VDD VDD sg13_lv_pmos w=4u l=0.13u
xdd1n dd1 DN VSS VSS sg13_lv_nmos w=2u l=0.13u

* UP DRIVE
* The pull-up on gpout sets when the source's output switch turns off, which balances the charge
* per pulse against the sink. At 6u the source ran late with the trimmed detector (14 ps at tt).
xuo2p gpout uo1 VDD VDD sg13_lv_pmos w=12u l=0.13u
xuo2n gpout uo1 VSS VSS sg13_lv_nmos w=6u l=0.13u
xud2p gpdump ud1 VDD VDD sg13_lv_pmos w=12u l=0.13u $ FO 2 into the 40u switch gate
xud2n gpdump ud1 VSS VSS sg13_lv_nmos w=6u l=0.13u

* DN DRIVE
* Transmission gates stand where the UP side has its inverter, so both switch pairs are
* one stage behind the buffers.
xdotgn do1 VDD gnout VSS sg13_lv_nmos w=4u l=0.13u
xdotgp do1 VSS gnout VDD sg13_lv_pmos w=8u l=0.13u
xddtgn dd1 VDD gndump VSS sg13_lv_nmos w=4u l=0.13u
xddtgp dd1 VSS gndump VDD sg13_lv_pmos w=8u l=0.13u

* NMOS REFERENCE
* 50 uA through xrref puts the cascode gate 0.35 V above the mirror gate, so the mirror
* drain sits near 0.2 V. Replicas of the steering and enable switches carry the same density.
* The reference and the tap share one enable replica, which carries both their currents.
xrref IREF ngate VSS rppd w=1u l=27u b=0 $ 7.0 kohm
xnrc ngate IREF nrs VSS sg13_lv_nmos w=8u l=0.26u $ tables: gm/ID 14 at L 0.26u, 6 uA/um
xnrs nrs VDD nrx VSS sg13_lv_nmos w=1u l=0.13u
xnr nrx ngate nre VSS sg13_lv_nmos w=16u l=1u ng=4 $ tables: gm/ID 12 at L 1u, 3.1 uA/um
xnre nre VDD VSS VSS sg13_lv_nmos w=8u l=0.13u $ 100 uA, the density of xnse

* PMOS REFERENCE
xntc pgate IREF nts VSS sg13_lv_nmos w=8u l=0.26u
xnts nts VDD ntx VSS sg13_lv_nmos w=1u l=0.13u
xnt ntx ngate nre VSS sg13_lv_nmos w=16u l=1u ng=4 $ 50 uA tap
xpr pgate pgate pre VDD sg13_lv_pmos w=32u l=1u ng=8 $ tables: gm/ID 10 at L 1u, 1.6 uA/um
xpre pre VSS VDD VDD sg13_lv_pmos w=8u l=0.13u

* BIAS DECOUPLING
xcdn ngate VSS cap_cmim w=20u l=20u
xcdc IREF VSS cap_cmim w=20u l=20u
xcdp VDD pgate cap_cmim w=20u l=20u

* SINK
* The pair steers at the mirror drain, near 0.2 V, where full-swing gates cross inside its
* conducting range. The cascodes keep OUT and DUMP off that node.
xnse nse EN VSS VSS sg13_lv_nmos w=42u l=0.13u ng=8 $ 11 mV at 525 uA, ss_lv_hot
xns xn ngate nse VSS sg13_lv_nmos w=168u l=1u ng=42 $ 10.5 x xnr
xswno yno gnout xn VSS sg13_lv_nmos w=10u l=0.13u ng=2
xswnd ynd gndump xn VSS sg13_lv_nmos w=10u l=0.13u ng=2
* The cascodes are short because their gates sit on IREF. At L 1u their 2 pF gates, near
* triode at low VCTRL, moved Icp by up to 26 % while VCTRL slewed (ss_lv_hot).
xnco OUT IREF yno VSS sg13_lv_nmos w=84u l=0.26u ng=12 $ 10.5 x xnrc, 0.2 pF gate
xncd DUMP IREF ynd VSS sg13_lv_nmos w=84u l=0.26u ng=12

* SOURCE
* tables: PMOS gds/ID 0.07 /V at L 1u, so the source needs no cascode and its drain can
* follow OUT. Its ratio is 85/8 against 84/8 for the sink, which centres the DC mismatch over
* the corners (+3.1 % at 0.35 V, ff_hv_cold, and -2.9 % at 0.80 V, ss_lv_hot).
xpse pse enb VDD VDD sg13_lv_pmos w=84u l=0.13u ng=16 $ 18 mV at 525 uA, ss_lv_hot
xps xp pgate pse VDD sg13_lv_pmos w=340u l=1u ng=85
xswpo OUT gpout xp VDD sg13_lv_pmos w=40u l=0.13u ng=8 $ 70 mV at VCTRL 0.8 V, ss_lv_hot
xswpd DUMP gpdump xp VDD sg13_lv_pmos w=40u l=0.13u ng=8
cwxp xp VSS 3f $ wire
cwout OUT VSS 5f $ wire
cwdump DUMP VSS 5f $ wire

.ends cp
