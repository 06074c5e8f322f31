.subckt calpump VDD VSS UP UPB DN DNB EN POL IREF OUT DUMP

* ENABLE AND POLARITY
xenp enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xenn enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpolp polb POL VDD VDD sg13_lv_pmos w=1u l=0.13u
xpoln polb POL VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* REFERENCE
* Ical from screfi enters a diode at L 1u, gm/ID 14 at 16 uA (tables: NMOS 1.0 uA/um at L 1u).
xnr IREF IREF VSS VSS sg13_lv_nmos w=16u l=1u ng=4
xnoff IREF enb VSS VSS sg13_lv_nmos w=1u l=0.13u
xnt ptap IREF VSS VSS sg13_lv_nmos w=16u l=1u ng=4 $ 1:1 copy for the PMOS side
xpd ptap ptap VDD VDD sg13_lv_pmos w=32u l=1u ng=8 $ gm/ID 13 at 16 uA
xpoff ptap EN VDD VDD sg13_lv_pmos w=1u l=0.13u

* SOURCES
* Same L and density as their references, so both track over the control window.
xps sp ptap VDD VDD sg13_lv_pmos w=32u l=1u ng=8
xns sn IREF VSS VSS sg13_lv_nmos w=16u l=1u ng=4
cwsp sp VSS 2f $ wire
cwsn sn VSS 2f $ wire

* POLARITY MUXES
* Every switch gate passes one transmission gate, so both polarities see the same delay.
xm1a UPB polb gso VSS sg13_lv_nmos w=0.6u l=0.13u
xm1b UPB POL gso VDD sg13_lv_pmos w=1.2u l=0.13u
xm1c DNB POL gso VSS sg13_lv_nmos w=0.6u l=0.13u
xm1d DNB polb gso VDD sg13_lv_pmos w=1.2u l=0.13u
xm2a UP polb gsd VSS sg13_lv_nmos w=0.6u l=0.13u
xm2b UP POL gsd VDD sg13_lv_pmos w=1.2u l=0.13u
xm2c DN POL gsd VSS sg13_lv_nmos w=0.6u l=0.13u
xm2d DN polb gsd VDD sg13_lv_pmos w=1.2u l=0.13u
xm3a DN polb gko VSS sg13_lv_nmos w=0.6u l=0.13u
xm3b DN POL gko VDD sg13_lv_pmos w=1.2u l=0.13u
xm3c UP POL gko VSS sg13_lv_nmos w=0.6u l=0.13u
xm3d UP polb gko VDD sg13_lv_pmos w=1.2u l=0.13u
xm4a DNB polb gkd VSS sg13_lv_nmos w=0.6u l=0.13u
xm4b DNB POL gkd VDD sg13_lv_pmos w=1.2u l=0.13u
xm4c UPB POL gkd VSS sg13_lv_nmos w=0.6u l=0.13u
xm4d UPB polb gkd VDD sg13_lv_pmos w=1.2u l=0.13u

* OUTPUT SWITCHES
* Idle current is steered to DUMP, held at OUT by its follower, so the source drains never rail.
xswpo OUT gso sp VDD sg13_lv_pmos w=2u l=0.13u
xswpd DUMP gsd sp VDD sg13_lv_pmos w=2u l=0.13u
xswno OUT gko sn VSS sg13_lv_nmos w=1u l=0.13u
xswnd DUMP gkd sn VSS sg13_lv_nmos w=1u l=0.13u

.ends calpump
