.subckt tspc4 VDD VSS CK RSTB OUT

* CLOCK INPUT
* The internal clock is CK OR reset, so reset holds it high and only a rising CK edge after
* RSTB rises is ever counted. The inverter also squares the slow edges of a CMOS driver.
xpcki ckb CK VDD VDD sg13_lv_pmos w=1u l=0.13u $ small load on c2c and on REF
xncki ckb CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpgck cki ckb VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ drives eight clock gates
xpgrs cki RSTB VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xngck cki ckb gs VSS sg13_lv_nmos w=1.5u l=0.13u $ stacked pair, twice the single width
xngrs gs RSTB VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xprst rst RSTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xnrst rst RSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
cwck cki VSS 2f $ wire

* FIRST FLIP-FLOP
* Positive-edge TSPC flip-flop after the thesis "A PLL Circuit with Self-Frequency-Calibration",
* section 3.2.5, in its nine-transistor form with an inverting output (q1 = NOT d at the edge).
* Reset holds x1 low and y1 high while cki is held high, which clears q1.
xp11 s11 q2 VDD VDD sg13_lv_pmos w=1u l=0.13u $ near-minimum devices still divide at 3 GHz at ss_lv_hot
xp12 x1 cki s11 VDD sg13_lv_pmos w=1u l=0.13u $ stacked pull-up, twice the NMOS width
xn11 x1 q2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xp13 y1 cki VDD VDD sg13_lv_pmos w=1u l=0.13u
xn12 y1 x1 s12 VSS sg13_lv_nmos w=1u l=0.13u $ stacked pull-down, twice the single width
xn13 s12 cki VSS VSS sg13_lv_nmos w=1u l=0.13u
xp14 q1 y1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xn14 q1 cki s13 VSS sg13_lv_nmos w=1u l=0.13u
xn15 s13 y1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xp16 y1 RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ no opposing path once x1 is low
xn16 x1 rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ no opposing path while cki is high

* JOHNSON FEEDBACK
xpfb d2 q1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ its delay adds to the hold margin of the second stage
xnfb d2 q1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* SECOND FLIP-FLOP
xp21 s21 d2 VDD VDD sg13_lv_pmos w=1u l=0.13u $ as the first
xp22 x2 cki s21 VDD sg13_lv_pmos w=1u l=0.13u
xn21 x2 d2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xp23 y2 cki VDD VDD sg13_lv_pmos w=1u l=0.13u
xn22 y2 x2 s22 VSS sg13_lv_nmos w=1u l=0.13u
xn23 s22 cki VSS VSS sg13_lv_nmos w=1u l=0.13u
xp24 q2 y2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xn24 q2 cki s23 VSS sg13_lv_nmos w=1u l=0.13u
xn25 s23 y2 VSS VSS sg13_lv_nmos w=1u l=0.13u
* Reset discharges y2 while cki is held high, which sets q2. After release the state is
* (q1, q2) = (0, 1), so OUT falls on the first rising CK edge.
xn26 y2 rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* OUTPUT BUFFER
* q2 is dynamic while the clock is low, so it sees one small gate beside the feedback.
xpob1 qb q2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xnob1 qb q2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpob2 OUT qb VDD VDD sg13_lv_pmos w=2u l=0.13u $ 44 ps edges (20 to 80 %) into 10 fF at tt
xnob2 OUT qb VSS VSS sg13_lv_nmos w=1u l=0.13u
cwout OUT VSS 2f $ wire

.ends tspc4
