.subckt calfollower VDD VSS IN OUT IBIAS

* BIAS
xbias IBIAS IBIAS VSS VSS sg13_lv_nmos w=16u l=1u ng=4 $ tables: 1.25 uA/um at L 1u, gm/ID 17, Vgs 0.31
xtail tail IBIAS VSS VSS sg13_lv_nmos w=16u l=1u ng=4 $ 20 uA

* INPUT PAIR
* IN is CCAL itself, so the pair is a tenth of the loop follower's gate area. Its gate capacitance
* does not track Cs and was the largest load on VC (about 120 fF with the 40 um by 2 um pair).
xina ota IN tail VSS sg13_lv_nmos w=8u l=1u ng=2 $ tables: 1.25 uA/um at L 1u, gm/ID 17, Vgs 0.31
xinb dio OUT tail VSS sg13_lv_nmos w=8u l=1u ng=2
xlda dio dio VDD VDD sg13_lv_pmos w=8u l=1u ng=2 $ tables: 1.25 uA/um at L 1u, near the pair's density
xldb ota dio VDD VDD sg13_lv_pmos w=8u l=1u ng=2

* PULL-UP
xup OUT ota VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 $ tables: about 4 uA/um at the load's 0.5 V, 40 uA

* PULL-DOWN
* A mirrored 40 uA sink. DUMP takes the 16 uA idle current of each half of calpump, so the
* pull-up only has to follow the difference and the pulses, between about 24 and 56 uA.
xsink OUT IBIAS VSS VSS sg13_lv_nmos w=32u l=1u ng=8 $ twice xtail

* COMPENSATION
xcc ota OUT cap_cmim w=14u l=14u $ 0.3 pF Miller, crossover about 90 MHz, below the load mirror's pole

.ends calfollower
