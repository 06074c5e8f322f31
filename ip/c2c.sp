.subckt c2c VDD VSS INP INN OUT IBIAS

* BIAS
xnbias IBIAS IBIAS VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4 $ tables: 12.5 uA/um at L 0.5u, vdsat 0.2 V
xntail tail IBIAS VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4 $ 1:1, 100 uA, saturated down to a 0.35 V tail node

* INPUT PAIR
* With the input common mode 0.15 V under VDD, the pair's drains sit only about 0.1 V above
* its tail. The pair only has to steer the tail, so running it near triode is accepted.
* With INP equal to INN the output is set by the offset (21 mV sigma at tt), so a halver held
* in reset keeps its outputs about 0.15 V apart.
xninp dp INP tail VSS sg13_lv_nmos w=4u l=0.13u ng=4 $ tables: gm/ID 12 at 12.5 uA/um, small input load
xninn dn INN tail VSS sg13_lv_nmos w=4u l=0.13u ng=4
xpldp dp dp VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4 $ wide for a low Vsg, which is the pair's headroom
xpldn dn dn VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4

* OUTPUT MIRRORS
* Equal pull-up and pull-down currents keep the two edges of node a alike, which sets the duty.
xpup a dp VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4 $ 1:1 of the INP side
xpdn m dn VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ half of the INN side, saves 25 uA
xnmd m m VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xnmo a m VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ 1:2 restores the full pull-down
cwa a VSS 1f $ wire

* OUTPUT INVERTERS
xpinv1 b a VDD VDD sg13_lv_pmos w=1.3u l=0.13u $ sets 50.4 % duty at tt from a symmetric input, 49.9 to 50.2 % at the corners
xninv1 b a VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpinv2 OUT b VDD VDD sg13_lv_pmos w=2u l=0.13u $ tspc4 input and wire, edges under 40 ps
xninv2 OUT b VSS VSS sg13_lv_nmos w=1u l=0.13u
cwout OUT VSS 2f $ wire

.ends c2c
