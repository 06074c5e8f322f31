.subckt obuf VDD VSS INP INN OUTP OUTN IBIAS

* BIAS
xref vref IBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 $ tail unit, 25 uA/um at 100 uA
xrref IBIAS vref VSS rppd w=1u l=5.57u b=0 $ 1.5 kohm, drain near the tails' 0.2 to 0.5 V

* PREAMPLIFIER
xtpre tpre IBIAS VSS VSS sg13_lv_nmos w=60u l=0.5u ng=15 $ 15 units, 1.5 mA
xpinp pren INP tpre VSS sg13_lv_nmos w=18u l=0.13u ng=9 $ 42 uA/um balanced, ft 31 GHz
xpinn prep INN tpre VSS sg13_lv_nmos w=18u l=0.13u ng=9
xrprep VDD prep VSS rppd w=2u l=4.39u b=0 $ 600 ohm, 2 um wide for 0.5 % matching
xrpren VDD pren VSS rppd w=2u l=4.39u b=0

* INTERSTAGE COUPLING
* Each output gate is biased from the opposite output, so the stage servoes its own offset to zero.
xcip prep outg_p cap_cmim w=14u l=14u $ 300 fF, 0.8 of the swing reaches the gates
xcin pren outg_n cap_cmim w=14u l=14u
xrip OUTN outg_p VSS rppd w=1u l=7.51u b=0 $ 2 kohm, servo settles in about 0.8 ns
xrin OUTP outg_n VSS rppd w=1u l=7.51u b=0

* OUTPUT STAGE
xtail tail IBIAS VSS VSS sg13_lv_nmos w=120u l=0.5u ng=30 $ 30 units, 3 mA
xinp OUTN outg_p tail VSS sg13_lv_nmos w=30u l=0.26u ng=15 $ 50 uA/um balanced, L 0.26u halves the offset from the length spread
xinn OUTP outg_n tail VSS sg13_lv_nmos w=30u l=0.26u ng=15
* Eight units a side halve the load at the same I R. The output time constant into the pad load
* halves with it, and so does the I/Q skew that a mismatch of that time constant gives.
xrp1 VDD OUTP VSS rppd w=2u l=8.01u b=0 $ eight 1.07 kohm in parallel, 134 ohm, 0.4 V at 3 mA
xrp2 VDD OUTP VSS rppd w=2u l=8.01u b=0
xrp3 VDD OUTP VSS rppd w=2u l=8.01u b=0
xrp4 VDD OUTP VSS rppd w=2u l=8.01u b=0
xrn1 VDD OUTN VSS rppd w=2u l=8.01u b=0
xrn2 VDD OUTN VSS rppd w=2u l=8.01u b=0
xrn3 VDD OUTN VSS rppd w=2u l=8.01u b=0
xrn4 VDD OUTN VSS rppd w=2u l=8.01u b=0
xrp5 VDD OUTP VSS rppd w=2u l=8.01u b=0
xrp6 VDD OUTP VSS rppd w=2u l=8.01u b=0
xrp7 VDD OUTP VSS rppd w=2u l=8.01u b=0
xrp8 VDD OUTP VSS rppd w=2u l=8.01u b=0
xrn5 VDD OUTN VSS rppd w=2u l=8.01u b=0
xrn6 VDD OUTN VSS rppd w=2u l=8.01u b=0
xrn7 VDD OUTN VSS rppd w=2u l=8.01u b=0
xrn8 VDD OUTN VSS rppd w=2u l=8.01u b=0

.ends obuf
