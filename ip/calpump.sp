.subckt calpump VDD VSS UP UPB DN DNB EN POL MON IREF OUT DUMP

* ENABLE AND POLARITY
xenp enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u
xenn enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpolp polb POL VDD VDD sg13_lv_pmos w=1u l=0.13u
xpoln polb POL VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* MONITOR CUT
* MON opens the enables of the 15 coarse fingers, so only the fine finger's sixteenth reaches the switches.
xcm1p cm1 enb cm2 VDD sg13_lv_pmos w=1u l=0.13u
xcm2p cm2 MON VDD VDD sg13_lv_pmos w=1u l=0.13u
xcm1n cm1 enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xcm2n cm1 MON VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xcmip cmb cm1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xcmin cmb cm1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* POLARITY MUXES
* Every path passes exactly one transmission gate, so both polarities see the same delay.
* With POL high the DN pulse drives the source and the UP pulse the sink.
xmpoa UPB polb mpo VSS sg13_lv_nmos w=0.6u l=0.13u
xmpob UPB POL mpo VDD sg13_lv_pmos w=1.2u l=0.13u
xmpoc DNB POL mpo VSS sg13_lv_nmos w=0.6u l=0.13u
xmpod DNB polb mpo VDD sg13_lv_pmos w=1.2u l=0.13u
xmpda UP polb mpd VSS sg13_lv_nmos w=0.6u l=0.13u
xmpdb UP POL mpd VDD sg13_lv_pmos w=1.2u l=0.13u
xmpdc DN POL mpd VSS sg13_lv_nmos w=0.6u l=0.13u
xmpdd DN polb mpd VDD sg13_lv_pmos w=1.2u l=0.13u
xmnoa DNB polb mno VSS sg13_lv_nmos w=0.6u l=0.13u
xmnob DNB POL mno VDD sg13_lv_pmos w=1.2u l=0.13u
xmnoc UPB POL mno VSS sg13_lv_nmos w=0.6u l=0.13u
xmnod UPB polb mno VDD sg13_lv_pmos w=1.2u l=0.13u
xmnda DN polb mnd VSS sg13_lv_nmos w=0.6u l=0.13u
xmndb DN POL mnd VDD sg13_lv_pmos w=1.2u l=0.13u
xmndc UP POL mnd VSS sg13_lv_nmos w=0.6u l=0.13u
xmndd UP polb mnd VDD sg13_lv_pmos w=1.2u l=0.13u

* BUFFERS
xpo1p po1 mpo VDD VDD sg13_lv_pmos w=1u l=0.13u
xpo1n po1 mpo VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpd1p pd1 mpd VDD VDD sg13_lv_pmos w=1u l=0.13u
xpd1n pd1 mpd VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xno1p no1 mno VDD VDD sg13_lv_pmos w=1u l=0.13u
xno1n no1 mno VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xnd1p nd1 mnd VDD VDD sg13_lv_pmos w=1u l=0.13u
xnd1n nd1 mnd VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* SOURCE DRIVE
* The weak pull-up on gpout turns the source's output switch off late. Going from 0.6u to 0.4u added
* 1.9 mV to the reading at e = 0 (tt), against the charge that the source loses per pulse.
xpo2p gpout po1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
xpo2n gpout po1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpd2p gpdump pd1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xpd2n gpdump pd1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* SINK DRIVE
xnotgn no1 VDD gnout VSS sg13_lv_nmos w=0.5u l=0.13u
xnotgp no1 VSS gnout VDD sg13_lv_pmos w=1u l=0.13u
xndtgn nd1 VDD gndump VSS sg13_lv_nmos w=0.5u l=0.13u
xndtgp nd1 VSS gndump VDD sg13_lv_pmos w=1u l=0.13u

* NMOS REFERENCE
* cp's structure at 16 uA. The mirror is 16 fingers of 0.32u, the same finger as the sink's fine and
* coarse parts. 16 uA through xrref gives the same 0.26 V between the cascode and mirror gates.
xrref IREF ngate VSS rppd w=1u l=62u b=0 $ 16.1 kohm
xnrc ngate IREF nrs VSS sg13_lv_nmos w=5u l=0.5u $ short cascodes keep their source charge small at 16 uA
xnrs nrs VDD nrx VSS sg13_lv_nmos w=0.5u l=0.13u
xnr nrx ngate nre VSS sg13_lv_nmos w=5.12u l=1u ng=16 $ tables: gm/ID 12 at L 1u, 3.1 uA/um
xnre nre VDD VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=16 $ replica of the sink enables, same finger

* PMOS REFERENCE
* Its 0.67u fingers are nearly as wide as the source's, because 0.66u PMOS fingers carried about
* 25 % more current than 5u fingers of the same total width.
xntc pgate IREF nts VSS sg13_lv_nmos w=5u l=0.5u
xnts nts VDD ntx VSS sg13_lv_nmos w=0.5u l=0.13u
xnt ntx ngate nte VSS sg13_lv_nmos w=5.12u l=1u ng=16
xnte nte VDD VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
xpr pgate pgate pre VDD sg13_lv_pmos w=10.72u l=1u ng=16 $ tables: gm/ID 10 at L 1u, 1.5 uA/um
xpre pre VSS VDD VDD sg13_lv_pmos w=3.2u l=0.13u ng=16

* BIAS DECOUPLING
xcdn ngate VSS cap_cmim w=10u l=10u
xcdc IREF VSS cap_cmim w=10u l=10u
xcdp VDD pgate cap_cmim w=10u l=10u

* SINK
xnsef nsef EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ enables at the reference replica's density
xnsec nsec cm1 VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=15
xnsf xn ngate nsef VSS sg13_lv_nmos w=0.32u l=1u
xnsc xn ngate nsec VSS sg13_lv_nmos w=4.8u l=1u ng=15
xswno yno gnout xn VSS sg13_lv_nmos w=0.5u l=0.13u
xswnd ynd gndump xn VSS sg13_lv_nmos w=0.5u l=0.13u
xnco OUT IREF yno VSS sg13_lv_nmos w=5u l=0.5u
xncd DUMP IREF ynd VSS sg13_lv_nmos w=5u l=0.5u

* SOURCE
* One fine and 15 coarse fingers of 0.66u, 10.56u against the reference's 10.72u. The PMOS mirror
* delivered about 3 % above its drawn ratio at tt, so the source is drawn 1.5 % below the reference.
xpsef psef enb VDD VDD sg13_lv_pmos w=0.2u l=0.13u $ enables at the reference replica's density
xpsec psec cmb VDD VDD sg13_lv_pmos w=3u l=0.13u ng=15
xpsf xp pgate psef VDD sg13_lv_pmos w=0.66u l=1u
xpsc xp pgate psec VDD sg13_lv_pmos w=9.9u l=1u ng=15
xswpo OUT gpout xp VDD sg13_lv_pmos w=1.2u l=0.13u
xswpd DUMP gpdump xp VDD sg13_lv_pmos w=1.2u l=0.13u
cwxp xp VSS 1f $ wire
cwout OUT VSS 2f $ wire
cwdump DUMP VSS 2f $ wire

.ends calpump
