.subckt cp VDD VSS UP UPB DN DNB EN IREF OUT DUMP

* ENABLE
xeninvp enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xeninvn enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* NMOS REFERENCE
* Low-voltage cascode biased by the drop across xrref. tables: NMOS gds/ID 0.3 /V at L 1u,
* too soft on its own to hold the sink over the control window.
xrref IREF ngate VSS rppd w=1u l=16u b=0
xnrc ngate IREF nref VSS sg13_lv_nmos w=16u l=0.5u ng=4
xnr nref ngate VSS VSS sg13_lv_nmos w=16u l=1u ng=4 $ 3.1 uA/um, gm/ID 12
xnoff ngate enb VSS VSS sg13_lv_nmos w=2u l=0.13u

* PMOS REFERENCE
xntc pgate IREF ntap VSS sg13_lv_nmos w=16u l=0.5u ng=4
xnt ntap ngate VSS VSS sg13_lv_nmos w=16u l=1u ng=4 $ 50 uA tap
xpd pgate pgate VDD VDD sg13_lv_pmos w=32u l=1u ng=8 $ 1.56 uA/um, gm/ID 10
xpoff pgate EN VDD VDD sg13_lv_pmos w=2u l=0.13u

* SOURCES
xps sp pgate VDD VDD sg13_lv_pmos w=336u l=1u ng=84 $ 10.5 x xpd, 525 uA
xnsc sn IREF nsnk VSS sg13_lv_nmos w=168u l=0.5u ng=42
xns nsnk ngate VSS VSS sg13_lv_nmos w=168u l=1u ng=42 $ 10.5 x xnr
cwsp sp VSS 3f $ wire
cwsn sn VSS 3f $ wire

* UP DRIVE
xuinp1 up1 UP VDD VDD sg13_lv_pmos w=1u l=0.13u
xuinn1 up1 UP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xuinp2 up2 up1 VDD VDD sg13_lv_pmos w=3u l=0.13u
xuinn2 up2 up1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xuinvp gpout up2 VDD VDD sg13_lv_pmos w=4u l=0.13u
xuinvn gpout up2 VSS VSS sg13_lv_nmos w=2u l=0.13u
xubp1 ub1 UPB VDD VDD sg13_lv_pmos w=1u l=0.13u
xubn1 ub1 UPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xubp2 ub2 ub1 VDD VDD sg13_lv_pmos w=3u l=0.13u
xubn2 ub2 ub1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xubinvp gpdump ub2 VDD VDD sg13_lv_pmos w=4u l=0.13u
xubinvn gpdump ub2 VSS VSS sg13_lv_nmos w=2u l=0.13u

* DN DRIVE
* Transmission gates take the place of the UP inverter, so both switch gates see one stage.
xdinp1 dn1 DN VDD VDD sg13_lv_pmos w=1u l=0.13u
xdinn1 dn1 DN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xdinp2 dn2 dn1 VDD VDD sg13_lv_pmos w=3u l=0.13u
xdinn2 dn2 dn1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xdtgn dn2 VDD gnout VSS sg13_lv_nmos w=2u l=0.13u
xdtgp dn2 VSS gnout VDD sg13_lv_pmos w=4u l=0.13u
xdbp1 db1 DNB VDD VDD sg13_lv_pmos w=1u l=0.13u
xdbn1 db1 DNB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xdbp2 db2 db1 VDD VDD sg13_lv_pmos w=3u l=0.13u
xdbn2 db2 db1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xdbtgn db2 VDD gndump VSS sg13_lv_nmos w=2u l=0.13u
xdbtgp db2 VSS gndump VDD sg13_lv_pmos w=4u l=0.13u

* OUTPUT SWITCHES
xswpo OUT gpout sp VDD sg13_lv_pmos w=40u l=0.13u ng=8
xswpd DUMP gpdump sp VDD sg13_lv_pmos w=40u l=0.13u ng=8
xswno OUT gnout sn VSS sg13_lv_nmos w=20u l=0.13u ng=4
xswnd DUMP gndump sn VSS sg13_lv_nmos w=20u l=0.13u ng=4
cwout OUT VSS 5f $ wire
cwdump DUMP VSS 5f $ wire

.ends cp
