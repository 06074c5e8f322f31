.subckt ccal VDD VSS VC VPRE PRECHARGE

* INTEGRATING CAPACITOR
* 22 units of 43.5 fF. screfi's Cs is two of the same unit, and the reading depends on no absolute
* capacitance. The unit count is one less than Cs/CCAL = 0.087 asks, because the comparators, the
* pump and the dump follower add about 60 fF on VC and Ical comes out about 4 % above Cs VREF fref.
* The bottom plate (MINUS) sits on VSS.
xcu1 VC VSS cap_cmim w=5.33u l=5.33u $ unit, 43.5 fF
xcu2 VC VSS cap_cmim w=5.33u l=5.33u
xcu3 VC VSS cap_cmim w=5.33u l=5.33u
xcu4 VC VSS cap_cmim w=5.33u l=5.33u
xcu5 VC VSS cap_cmim w=5.33u l=5.33u
xcu6 VC VSS cap_cmim w=5.33u l=5.33u
xcu7 VC VSS cap_cmim w=5.33u l=5.33u
xcu8 VC VSS cap_cmim w=5.33u l=5.33u
xcu9 VC VSS cap_cmim w=5.33u l=5.33u
xcu10 VC VSS cap_cmim w=5.33u l=5.33u
xcu11 VC VSS cap_cmim w=5.33u l=5.33u
xcu12 VC VSS cap_cmim w=5.33u l=5.33u
xcu13 VC VSS cap_cmim w=5.33u l=5.33u
xcu14 VC VSS cap_cmim w=5.33u l=5.33u
xcu15 VC VSS cap_cmim w=5.33u l=5.33u
xcu16 VC VSS cap_cmim w=5.33u l=5.33u
xcu17 VC VSS cap_cmim w=5.33u l=5.33u
xcu18 VC VSS cap_cmim w=5.33u l=5.33u
xcu19 VC VSS cap_cmim w=5.33u l=5.33u
xcu20 VC VSS cap_cmim w=5.33u l=5.33u
xcu21 VC VSS cap_cmim w=5.33u l=5.33u
xcu22 VC VSS cap_cmim w=5.33u l=5.33u

* PRECHARGE SWITCH
xinvp prechb PRECHARGE VDD VDD sg13_lv_pmos w=1u l=0.13u $ minimum inverter, drives only the gate
xinvn prechb PRECHARGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xtgn VC PRECHARGE VPRE VSS sg13_lv_nmos w=4u l=0.13u $ with the PMOS, well under the 3 kohm of the VPRE tap
xtgp VC prechb VPRE VDD sg13_lv_pmos w=4u l=0.13u $ equal to the NMOS, so their overlap and channel charges cancel at VDD/2

* WIRING
cwvc VC VSS 10f $ wire: VC runs to calpump, the dump follower and both comparators

.ends ccal
