.subckt half VDD VSS CKP CKN RST OUTP OUTN IBIAS

* BIAS
xref vref IBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 $ tail unit, 25 uA/um at 100 uA
xcasc IBIAS bclk vref VSS sg13_lv_nmos w=2.67u l=0.13u ng=1 $ 37 uA/um, clock pair density at the crossing
xbias bdiode bdiode VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ about 50 uA
xrbtop VDD bclk VSS rppd w=1u l=23.08u b=0 $ 6 kohm
xrbbot bclk bdiode VSS rppd w=1u l=16u b=0 $ 4.2 kohm, clock bias 0.88 to 0.93 V over corners

* CLOCK COUPLING
xccp CKP ckpg cap_cmim w=12u l=12u $ 218 fF, about ten times the clock gates
xccn CKN ckng cap_cmim w=12u l=12u
xrgp bclk ckpg VSS rppd w=1u l=23.08u b=0 $ 6 kohm, corner 0.1 GHz
xrgn bclk ckng VSS rppd w=1u l=23.08u b=0

* MASTER LATCH
xtm tailm IBIAS VSS VSS sg13_lv_nmos w=24u l=0.5u ng=6 $ 6 units, 0.6 mA
xckmt trackm ckpg tailm VSS sg13_lv_nmos w=8u l=0.13u ng=4 $ 37 uA/um at the crossing, light load on buf1
xckmh holdm ckng tailm VSS sg13_lv_nmos w=8u l=0.13u ng=4
xdm1 mp OUTP trackm VSS sg13_lv_nmos w=8u l=0.13u ng=4 $ 37 uA/um balanced
xdm2 mn OUTN trackm VSS sg13_lv_nmos w=8u l=0.13u ng=4
xlm1 mn mp holdm VSS sg13_lv_nmos w=12u l=0.13u ng=6 $ 25 uA/um, gm/ID 9.4, holds through a 2.5 GHz sine clock at ss
xlm2 mp mn holdm VSS sg13_lv_nmos w=12u l=0.13u ng=6
xrmp VDD mp VSS rppd w=1u l=3.62u b=0 $ about 0.97 kohm, 0.58 V at 0.6 mA
xrmn VDD mn VSS rppd w=1u l=3.62u b=0

* SLAVE LATCH
* same devices as the master
xts tails IBIAS VSS VSS sg13_lv_nmos w=24u l=0.5u ng=6 $ 6 units, 0.6 mA
xckst tracks ckng tails VSS sg13_lv_nmos w=8u l=0.13u ng=4
xcksh holds ckpg tails VSS sg13_lv_nmos w=8u l=0.13u ng=4
xds1 OUTN mp tracks VSS sg13_lv_nmos w=8u l=0.13u ng=4
xds2 OUTP mn tracks VSS sg13_lv_nmos w=8u l=0.13u ng=4
xls1 OUTN OUTP holds VSS sg13_lv_nmos w=12u l=0.13u ng=6
xls2 OUTP OUTN holds VSS sg13_lv_nmos w=12u l=0.13u ng=6
xrsp VDD OUTP VSS rppd w=1u l=3.62u b=0 $ same load as the master
xrsn VDD OUTN VSS rppd w=1u l=3.62u b=0

* RESET
xrstm mp RST VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ forces the master low
xrstmd mn VSS VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ matches the load of xrstm

* Reset leaves OUTP about 0.15 V under OUTN, the state that the slave takes first after release. A
* c2c behind the halver then holds a defined low output in reset instead of resting on its offset,
* and its first rising edge after release is a full half-wave. The step is small against the swing,
* so the coupling capacitors of a halver behind it stay near their running charge.
xdump VDD RST tails VSS sg13_lv_nmos w=18u l=0.13u ng=3 $ carries most of the slave tail with the clock devices cut off
xdumpp OUTP RST tails VSS sg13_lv_nmos w=6u l=0.13u ng=1 $ a quarter of the tail, about 0.15 V on OUTP
xdumpn OUTN VSS tails VSS sg13_lv_nmos w=6u l=0.13u ng=1 $ matches the load of xdumpp

.ends half
