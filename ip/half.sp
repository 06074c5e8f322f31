.subckt half VDD VSS CKP CKN RST OUTP OUTN IBIAS

* BIAS
xref vref IBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
xcasc IBIAS bclk vref VSS sg13_lv_nmos w=2.67u l=0.13u ng=1
xbias bdiode bdiode VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xrbtop VDD bclk VSS rppd w=1u l=23.08u b=0
xrbbot bclk bdiode VSS rppd w=1u l=16u b=0

* CLOCK COUPLING
xccp CKP ckpg cap_cmim w=12u l=12u
xccn CKN ckng cap_cmim w=12u l=12u
xrgp bclk ckpg VSS rppd w=1u l=23.08u b=0
xrgn bclk ckng VSS rppd w=1u l=23.08u b=0

* MASTER LATCH
xtm tailm IBIAS VSS VSS sg13_lv_nmos w=24u l=0.5u ng=6
xckmt trackm ckpg tailm VSS sg13_lv_nmos w=8u l=0.13u ng=4
xckmh holdm ckng tailm VSS sg13_lv_nmos w=8u l=0.13u ng=4
xdm1 mp OUTP trackm VSS sg13_lv_nmos w=8u l=0.13u ng=4
xdm2 mn OUTN trackm VSS sg13_lv_nmos w=8u l=0.13u ng=4
xlm1 mn mp holdm VSS sg13_lv_nmos w=12u l=0.13u ng=6
xlm2 mp mn holdm VSS sg13_lv_nmos w=12u l=0.13u ng=6
xrmp VDD mp VSS rppd w=1u l=3.62u b=0
xrmn VDD mn VSS rppd w=1u l=3.62u b=0

* SLAVE LATCH
xts tails IBIAS VSS VSS sg13_lv_nmos w=24u l=0.5u ng=6
xckst tracks ckng tails VSS sg13_lv_nmos w=8u l=0.13u ng=4
xcksh holds ckpg tails VSS sg13_lv_nmos w=8u l=0.13u ng=4
xds1 OUTN mp tracks VSS sg13_lv_nmos w=8u l=0.13u ng=4
xds2 OUTP mn tracks VSS sg13_lv_nmos w=8u l=0.13u ng=4
xls1 OUTN OUTP holds VSS sg13_lv_nmos w=12u l=0.13u ng=6
xls2 OUTP OUTN holds VSS sg13_lv_nmos w=12u l=0.13u ng=6
xrsp VDD OUTP VSS rppd w=1u l=3.62u b=0
xrsn VDD OUTN VSS rppd w=1u l=3.62u b=0

* RESET
xrstm mp RST VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
xrstmd mn VSS VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
xdump VDD RST tails VSS sg13_lv_nmos w=24u l=0.13u ng=4

.ends half
