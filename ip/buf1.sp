.subckt buf1 VDD VSS INP INN OUTP OUTN IBIAS

* BIAS
xref vref IBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 $ tail unit, 25 uA/um at 100 uA
xrref IBIAS vref VSS rppd w=1u l=5.57u b=0 $ 1.5 kohm, drain near the tail's 0.34 to 0.44 V

* PAIR
xtail tail IBIAS VSS VSS sg13_lv_nmos w=40u l=0.5u ng=10 $ 10 units, 1 mA
xinp OUTN INP tail VSS sg13_lv_nmos w=20u l=0.13u ng=10 $ 25 uA/um balanced, gm/ID 9.4, 2.6 um2 for matching
xinn OUTP INN tail VSS sg13_lv_nmos w=20u l=0.13u ng=10
xrp VDD OUTP VSS rppd w=2u l=4.39u b=0 $ 600 ohm, 0.6 V at full current, 2 um wide for 0.5 % matching
xrn VDD OUTN VSS rppd w=2u l=4.39u b=0

* WIRING
cwp OUTP VSS 5f $ wire
cwn OUTN VSS 5f $ wire

.ends buf1
