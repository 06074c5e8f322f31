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

* SWITCH DRIVE
* One inverter on UP and one transmission gate on DN, so the PMOS and NMOS switch gates see equal
* delay; the PFD already gives matched UP, UPB, DN and DNB.
xuinvp gpout UP VDD VDD sg13_lv_pmos w=4u l=0.13u
xuinvn gpout UP VSS VSS sg13_lv_nmos w=2u l=0.13u
xubinvp gpdump UPB VDD VDD sg13_lv_pmos w=4u l=0.13u
xubinvn gpdump UPB VSS VSS sg13_lv_nmos w=2u l=0.13u
xdtgn DN VDD gnout VSS sg13_lv_nmos w=2u l=0.13u
xdtgp DN VSS gnout VDD sg13_lv_pmos w=4u l=0.13u
xdbtgn DNB VDD gndump VSS sg13_lv_nmos w=2u l=0.13u
xdbtgp DNB VSS gndump VDD sg13_lv_pmos w=4u l=0.13u

* OUTPUT SWITCHES
xswpo OUT gpout sp VDD sg13_lv_pmos w=40u l=0.13u ng=8
xswpd DUMP gpdump sp VDD sg13_lv_pmos w=40u l=0.13u ng=8
xswno OUT gnout sn VSS sg13_lv_nmos w=20u l=0.13u ng=4
xswnd DUMP gndump sn VSS sg13_lv_nmos w=20u l=0.13u ng=4
cwout OUT VSS 5f $ wire
cwdump DUMP VSS 5f $ wire

.ends cp
