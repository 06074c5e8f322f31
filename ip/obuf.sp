.subckt obuf VDD VSS INP INN OUTP OUTN IBIAS

* BIAS
xref vref IBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
xrref IBIAS vref VSS rppd w=1u l=5.57u b=0

* PREAMPLIFIER
xtpre tpre IBIAS VSS VSS sg13_lv_nmos w=60u l=0.5u ng=15
xpinp pren INP tpre VSS sg13_lv_nmos w=18u l=0.13u ng=9
xpinn prep INN tpre VSS sg13_lv_nmos w=18u l=0.13u ng=9
xrprep VDD prep VSS rppd w=1u l=2.06u b=0
xrpren VDD pren VSS rppd w=1u l=2.06u b=0

* INTERSTAGE COUPLING
* Each output gate is biased from the opposite output, so the stage servoes its own offset to zero.
xcip prep outg_p cap_cmim w=14u l=14u
xcin pren outg_n cap_cmim w=14u l=14u
xrip OUTN outg_p VSS rppd w=1u l=7.51u b=0
xrin OUTP outg_n VSS rppd w=1u l=7.51u b=0

* OUTPUT STAGE
xtail tail IBIAS VSS VSS sg13_lv_nmos w=60u l=0.5u ng=15
xinp OUTN outg_p tail VSS sg13_lv_nmos w=30u l=0.26u ng=15
xinn OUTP outg_n tail VSS sg13_lv_nmos w=30u l=0.26u ng=15
xrp1 VDD OUTP VSS rppd w=1u l=3.88u b=0
xrp2 VDD OUTP VSS rppd w=1u l=3.88u b=0
xrp3 VDD OUTP VSS rppd w=1u l=3.88u b=0
xrp4 VDD OUTP VSS rppd w=1u l=3.88u b=0
xrn1 VDD OUTN VSS rppd w=1u l=3.88u b=0
xrn2 VDD OUTN VSS rppd w=1u l=3.88u b=0
xrn3 VDD OUTN VSS rppd w=1u l=3.88u b=0
xrn4 VDD OUTN VSS rppd w=1u l=3.88u b=0

.ends obuf
