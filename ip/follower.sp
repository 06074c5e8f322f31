.subckt follower VDD VSS IN OUT IBIAS

* BIAS
xbias IBIAS IBIAS VSS VSS sg13_lv_nmos w=16u l=1u ng=4 $ tables: 1.25 uA/um at L 1u, gm/ID 17, Vgs 0.31
xtail tail IBIAS VSS VSS sg13_lv_nmos w=16u l=1u ng=4 $ 20 uA, weak inversion so it holds down to 0.1 V

* INPUT PAIR
* The NMOS pair runs deep in weak inversion, so its low Vgs reaches down to 0.3 V, and the wide
* PMOS load keeps it in saturation up to 0.85 V at 1.14 V.
xina ota IN tail VSS sg13_lv_nmos w=40u l=2u ng=4 $ tables: 0.25 uA/um at L 2u, gm/ID 22, Vgs 0.24
xinb dio OUT tail VSS sg13_lv_nmos w=40u l=2u ng=4
xlda dio dio VDD VDD sg13_lv_pmos w=40u l=1.5u ng=4 $ dio sits near the quiescent ota level
xldb ota dio VDD VDD sg13_lv_pmos w=40u l=1.5u ng=4

* PULL-UP
xup OUT ota VDD VDD sg13_lv_pmos w=200u l=0.13u ng=40 $ sources 0.53 mA at 0.8 V, ss and 125 C

* PULL-DOWN
* The sink gate sits on a divider at 0.56 VDD, and a copy of the sense current is drawn from it,
* so the sink falls as the pull-up rises. The quiescent output current settles where the copy
* pulls dn down to the sink's own Vgs, 72 to 123 uA over the corners, while either side can take
* 0.53 mA. The divider is the slow path, and xcff carries ota to the sink gate at high frequency.
xsense sn ota VDD VDD sg13_lv_pmos w=15u l=0.13u ng=3 $ 3 of the 40 pull-up fingers, 6 uA quiescent
xqs sn sn VSS VSS npn13G2 Nx=1
xqm dn sn VSS VSS npn13G2 Nx=1
xrup VDD dn VSS rppd w=0.5u l=208u b=0 $ 107 kohm
xrdn dn VSS VSS rppd w=0.5u l=264.5u b=0 $ 136 kohm
xdn OUT dn VSS VSS sg13_lv_nmos w=60u l=0.26u ng=12 $ sinks 0.53 mA at OUT = 0.35 V at every corner
xcff ota dn cap_cmim w=18u l=18u $ 0.49 pF against 60 kohm on dn

* xqm sits with its base-collector junction up to 0.46 V forward at the quiescent point (ff,
* -40 C). Its current is a few uA there, and the sink path only needs it to rise with the sense.

* COMPENSATION
xcc ota OUT cap_cmim w=37u l=37u $ 2.06 pF Miller, crossover 9 to 24 MHz, phase margin 65 to 76 degrees

.ends follower
