.subckt iqdiv VDD VSS CKP CKN IP IN QP QN IBIAS

* BIAS
xref vref IBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
xcasc IBIAS bclk vref VSS sg13_lv_nmos w=4u l=0.13u ng=1
xbias bdiode bdiode VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrbtop VDD bclk VSS rppd w=1u l=23.08u b=0
xrbbot bclk bdiode VSS rppd w=1u l=12u b=0

* CLOCK COUPLING
xccp CKP ckpg cap_cmim w=12u l=12u
xccn CKN ckng cap_cmim w=12u l=12u
xrgp bclk ckpg VSS rppd w=1u l=11.4u b=0
xrgn bclk ckng VSS rppd w=1u l=11.4u b=0

* MASTER LATCH
xtm tailm IBIAS VSS VSS sg13_lv_nmos w=48u l=0.5u ng=12
xckmt trackm ckpg tailm VSS sg13_lv_nmos w=24u l=0.13u ng=12
xckmh holdm ckng tailm VSS sg13_lv_nmos w=24u l=0.13u ng=12
xdm1 mp sp trackm VSS sg13_lv_nmos w=20u l=0.13u ng=10
xdm2 mn sn trackm VSS sg13_lv_nmos w=20u l=0.13u ng=10
xlm1 mn mp holdm VSS sg13_lv_nmos w=12u l=0.13u ng=6
xlm2 mp mn holdm VSS sg13_lv_nmos w=12u l=0.13u ng=6
xrmp VDD IP VSS rppd w=1u l=0.895u b=0
xrmn VDD IN VSS rppd w=1u l=0.895u b=0
xrmp2 IP mp VSS rppd w=1u l=0.70u b=0
xrmn2 IN mn VSS rppd w=1u l=0.70u b=0

* SLAVE LATCH
xts tails IBIAS VSS VSS sg13_lv_nmos w=48u l=0.5u ng=12
xckst tracks ckng tails VSS sg13_lv_nmos w=24u l=0.13u ng=12
xcksh holds ckpg tails VSS sg13_lv_nmos w=24u l=0.13u ng=12
xds1 sn mp tracks VSS sg13_lv_nmos w=20u l=0.13u ng=10
xds2 sp mn tracks VSS sg13_lv_nmos w=20u l=0.13u ng=10
xls1 sn sp holds VSS sg13_lv_nmos w=12u l=0.13u ng=6
xls2 sp sn holds VSS sg13_lv_nmos w=12u l=0.13u ng=6
xrsp VDD QP VSS rppd w=1u l=0.895u b=0
xrsn VDD QN VSS rppd w=1u l=0.895u b=0
xrsp2 QP sp VSS rppd w=1u l=0.70u b=0
xrsn2 QN sn VSS rppd w=1u l=0.70u b=0

* WIRING
cwip IP VSS 3f
cwin IN VSS 3f
cwqp QP VSS 3f
cwqn QN VSS 3f

.ends iqdiv
