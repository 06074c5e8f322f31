.subckt iqdiv VDD VSS CKP CKN IP IN QP QN IBIAS

* BIAS
xref vref IBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 $ tail unit, 25 uA/um at 100 uA
xcasc IBIAS bclk vref VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ 25 uA/um, clock pair density at the crossing
xbias bdiode bdiode VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ about 50 uA, tables: vgs 0.72 V at 50 uA/um
xrbtop VDD bclk VSS rppd w=1u l=23.08u b=0 $ 6 kohm
xrbbot bclk bdiode VSS rppd w=1u l=12u b=0 $ 3.1 kohm, clock bias 0.86 to 0.90 V over corners

* CLOCK COUPLING
xccp CKP ckpg cap_cmim w=17u l=17u $ 436 fF, 0.85 of the tank swing reaches the gates
xccn CKN ckng cap_cmim w=17u l=17u
xrgp bclk ckpg VSS rppd w=1u l=11.4u b=0 $ 3 kohm, corner 0.2 GHz
xrgn bclk ckng VSS rppd w=1u l=11.4u b=0

* MASTER LATCH
xtm tailm IBIAS VSS VSS sg13_lv_nmos w=48u l=0.5u ng=12 $ 12 units, 1.2 mA
xckmt trackm ckpg tailm VSS sg13_lv_nmos w=24u l=0.13u ng=12 $ 25 uA/um at the crossing, gm/ID 9.4, 3.1 um2
xckmh holdm ckng tailm VSS sg13_lv_nmos w=24u l=0.13u ng=12
xdm1 mp sp trackm VSS sg13_lv_nmos w=20u l=0.13u ng=10 $ 30 uA/um balanced, gm/ID 8.8, 2.6 um2 for matching
xdm2 mn sn trackm VSS sg13_lv_nmos w=20u l=0.13u ng=10
xlm1 mn mp holdm VSS sg13_lv_nmos w=12u l=0.13u ng=6 $ 50 uA/um, loop gain above 1 at ss without self-oscillation
xlm2 mp mn holdm VSS sg13_lv_nmos w=12u l=0.13u ng=6
xrmp VDD IP VSS rppd w=3u l=3.23u b=0 $ 300 ohm output tap, 3 um wide for 0.45 % matching
xrmn VDD IN VSS rppd w=3u l=3.23u b=0
xrmp2 IP mp VSS rppd w=2u l=1.68u b=0 $ 250 ohm, keeps the buffer load off the latch node
xrmn2 IN mn VSS rppd w=2u l=1.68u b=0

* SLAVE LATCH
* same devices as the master
xts tails IBIAS VSS VSS sg13_lv_nmos w=48u l=0.5u ng=12 $ 12 units, 1.2 mA
xckst tracks ckng tails VSS sg13_lv_nmos w=24u l=0.13u ng=12
xcksh holds ckpg tails VSS sg13_lv_nmos w=24u l=0.13u ng=12
xds1 sn mp tracks VSS sg13_lv_nmos w=20u l=0.13u ng=10
xds2 sp mn tracks VSS sg13_lv_nmos w=20u l=0.13u ng=10
xls1 sn sp holds VSS sg13_lv_nmos w=12u l=0.13u ng=6
xls2 sp sn holds VSS sg13_lv_nmos w=12u l=0.13u ng=6
xrsp VDD QP VSS rppd w=3u l=3.23u b=0
xrsn VDD QN VSS rppd w=3u l=3.23u b=0
xrsp2 QP sp VSS rppd w=2u l=1.68u b=0
xrsn2 QN sn VSS rppd w=2u l=1.68u b=0

* WIRING
cwip IP VSS 3f $ wire
cwin IN VSS 3f $ wire
cwqp QP VSS 3f $ wire
cwqn QN VSS 3f $ wire

.ends iqdiv
