.subckt buf1 VDD VSS INP INN OUTP OUTN IBIAS

* BIAS
xref vref IBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
xrref IBIAS vref VSS rppd w=1u l=5.57u b=0

* PAIR
xtail tail IBIAS VSS VSS sg13_lv_nmos w=40u l=0.5u ng=10
xinp OUTN INP tail VSS sg13_lv_nmos w=20u l=0.13u ng=10
xinn OUTP INN tail VSS sg13_lv_nmos w=20u l=0.13u ng=10
xrp VDD OUTP VSS rppd w=1u l=2.06u b=0
xrn VDD OUTN VSS rppd w=1u l=2.06u b=0

* WIRING
cwp OUTP VSS 5f
cwn OUTN VSS 5f

.ends buf1
