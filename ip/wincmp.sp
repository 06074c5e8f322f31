.subckt wincmp VDD VSS VC MON VREF VPRE VPT CMP_HI CMP_LO IBIAS

* THRESHOLD LADDER
* 144 units of 83.3 ohm from VDD (100 uA). Every tap is a fixed fraction of VDD, like the reading,
* so the window in frequency is a ratio of resistors and capacitors. Lengths include the 35 ohm of the heads.
* The precharge sets the ladder current. VPRE sees 3 kohm, so CCAL settles with a time constant of
* about 4 ns (5 ns at the slow corner).
xr1 VDD vhim VSS rppd w=2u l=35.74u b=0 $ 56 units, VHI_MON = 0.6111 VDD
xr2 vhim vhic VSS rppd w=2u l=2.30u b=0 $ 4 units, VHI_CAL = 0.5833 VDD
xr3 vhic VPRE VSS rppd w=2u l=7.45u b=0 $ 12 units, VPRE = VDD/2
xr4 VPRE VPT VSS rppd w=2u l=1.66u b=0 $ 3 units, VPT = 0.4792 VDD
xr5 VPT vloc VSS rppd w=2u l=5.52u b=0 $ 9 units, VLO_CAL = 0.4167 VDD
xr6 vloc vlom VSS rppd w=2u l=2.30u b=0 $ 4 units, VLO_MON = 0.3889 VDD
xr7 vlom VSS VSS rppd w=2u l=35.74u b=0 $ 56 units

* SWITCHED-CAPACITOR REFERENCE DIVIDER
* Its own pair of resistors, so the precharge current on VPRE never disturbs screfi's loop.
xrv1 VDD VREF VSS rppd w=1u l=155.4u b=0 $ 40 kohm, 15 uA, only a gate on VREF
xrv2 VREF VSS VSS rppd w=1u l=155.4u b=0

* THRESHOLD SELECT
xmonp monb MON VDD VDD sg13_lv_pmos w=1u l=0.13u
xmonn monb MON VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xhmn vhi MON vhim VSS sg13_lv_nmos w=0.5u l=0.13u $ gates only behind the switches
xhmp vhi monb vhim VDD sg13_lv_pmos w=1u l=0.13u
xhcn vhi monb vhic VSS sg13_lv_nmos w=0.5u l=0.13u
xhcp vhi MON vhic VDD sg13_lv_pmos w=1u l=0.13u
xlmn vlo MON vlom VSS sg13_lv_nmos w=0.5u l=0.13u
xlmp vlo monb vlom VDD sg13_lv_pmos w=1u l=0.13u
xlcn vlo monb vloc VSS sg13_lv_nmos w=0.5u l=0.13u
xlcp vlo MON vloc VDD sg13_lv_pmos w=1u l=0.13u

* BIAS
xbn IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=1u $ tables: gm/ID 10 at L 1u, 5 uA/um
xbpn bp IBIAS VSS VSS sg13_lv_nmos w=2u l=1u $ 10 uA into the PMOS reference
xbp bp bp VDD VDD sg13_lv_pmos w=16u l=1u $ tables: gm/ID 14 at L 1u, 0.63 uA/um, saturated above 0.13 V

* HIGH COMPARATOR
* NMOS pair, because VHI sits 0.67 to 0.77 V above VSS. VC on the diode side, so CMP_HI rises as VC passes VHI.
xhtail htail IBIAS VSS VSS sg13_lv_nmos w=2u l=1u $ 10 uA
xhina hd VC htail VSS sg13_lv_nmos w=8u l=1u $ tables: gm/ID 22, weak inversion; 8 um2 for 2 mV offset sigma
xhinb ho1 vhi htail VSS sg13_lv_nmos w=8u l=1u
xhlda hd hd VDD VDD sg13_lv_pmos w=2u l=1u $ tables: gm/ID 8, 2.5 uA/um, adds little offset
xhldb ho1 hd VDD VDD sg13_lv_pmos w=2u l=1u
xhgain ho2 ho1 VDD VDD sg13_lv_pmos w=1u l=0.13u $ tables: 10.5 uA/um at the load's 0.58 V, short for a light ho1
xhsink ho2 IBIAS VSS VSS sg13_lv_nmos w=2u l=1u $ 10 uA
xhinvp CMP_HI ho2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xhinvn CMP_HI ho2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* LOW COMPARATOR
* PMOS pair, because VLO sits only 0.44 to 0.53 V above VSS. VC on the output side, so CMP_LO rises as VC falls below VLO.
xltail ltail bp VDD VDD sg13_lv_pmos w=16u l=1u $ 10 uA; only 0.2 V is left above the pair at 1.14 V and 125 C
xlina lo1 VC ltail VDD sg13_lv_pmos w=10u l=0.5u $ tables: gm/ID 20 at L 0.5u, 0.45 uA/um, low VSG for headroom
xlinb ld vlo ltail VDD sg13_lv_pmos w=10u l=0.5u
xllda ld ld VSS VSS sg13_lv_nmos w=2u l=1u $ tables: gm/ID 13 at L 1u, 2.5 uA/um
xlldb lo1 ld VSS VSS sg13_lv_nmos w=2u l=1u
xlgain lo2 lo1 VSS VSS sg13_lv_nmos w=3u l=0.5u $ tables: 3.1 uA/um at the load's 0.36 V, light on lo1
xlsrc lo2 bp VDD VDD sg13_lv_pmos w=16u l=1u $ 10 uA
xlinvp CMP_LO lo2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xlinvn CMP_LO lo2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

.ends wincmp
