Design notes
============

Each entry is a failure met while designing, with its cause and the fix that was built. The figures come
from the runs named in each entry.

Loop and benches
----------------

Whole-loop deck too slow (open)
   The first whole transistor deck at typical (about 450 MOS) took 24.8 ms a time step in its timed
   20 ns run. Each sg13_lv MOS costs about 12 us per Newton iteration (measured on a chain of 100
   inverters), the deck takes about three iterations a step, and the 10 GHz tank holds the step at
   2 ps. A budget of about 350 MOS is set for the whole chip, and ratios are made with fingers of one
   device instead of repeated units. ``bias`` went from 58 to 34 MOS and ``follower`` from 13 to 9, and
   the pump's switch drive from 24 to 8. The committed deck still has 549 MOS and took 33.5 ms a step
   on a loaded machine, so the settling run at typical takes about an hour. ``pfd`` (156 MOS),
   ``tspc4`` (35 each) and the calibration blocks are the next to cut.

Loop not settled at ss_lv_hot (open)
   In the CI run the loop at ss_lv_hot overshot the 300 ps step to -130 ps and was still -12.9 ps
   off at the end of the 230 ns window, where tt and ff_hv_cold settled in 153.6 and 147.2 ns. The
   cause is not analysed yet. The constant-gm pump reference is 13 % high at that corner, which raises
   the loop gain above the design's.

First DIV period long at ff_hv_cold (open)
   In the CI run at ff_hv_cold the first DIV period after the divider's release held 33 oscillator
   cycles, and every later one 32. Not analysed yet.

Stand-in flip-flops divided by 42
   The behavioural stand-ins of the dividers toggled once every 2.2 ns at a 10 GHz clock. XSPICE's
   d_dff has rise and fall delays of its own that default to 1 ns. Fix: every digital delay in
   model/stand_in is set explicitly.

Stand-in phase detector stuck high
   UP and DN latched high and never reset. The digital nets up and dn had the names of the analog ports
   UP and DN, which ngspice reads as the same nodes. Fix: digital nets inside a stand-in never reuse a
   port's name in any case.

Repeated time points in ngspice output
   wrdata writes a breakpoint twice, so reading a whole-loop record failed on a time that did not
   increase. Fix: pll.wave keeps the later of two rows at one time and still rejects time that goes
   backwards.

Oscillator and coil
-------------------

Bases on the band bits
   The base nets were named b1 and b2, which ngspice reads as the ports B1 and B2. Fix: renamed to
   base1 and base2.

Oscillator did not start with one wide varactor
   The kit's rf model puts a fixed gate resistance on each instance, so one wide varactor had a Q near
   2. Fix: the varactor is split into repeated 14 um instances.

Varactor instances dominated the step time
   Fifty-two rf varactor instances cost 8.9 ms a step. Fix: twelve instances, 2.0 ms a step for the
   oscillator alone.

Amplitude rose across the bank
   With a series-R coil, Rp rises as f squared, so the amplitude rose about 20 % from band 0 to band
   15. Fix: the bank plate resistors are a loss that rises with the band.

No start-up at ss_lv_hot
   With coupling ratios of 0.25 to 0.33 the oscillator did not start in band 0 at VCTRL 0.35 V. Fix:
   Nx 4 and a coupling ratio of 0.44, a small-signal loop gain of 1.34 there.

Tail short of 4 mA
   A ratio-40 tail gave 3.86 mA because the tail sits at 0.2 V against 0.38 V on the diode. Fix:
   ratio 42.

Band steps read late in the bench
   The plate resistors slowed band changes through 1 kohm bit sources. Fix: 220 ohm bit sources, a
   band order of 8 to 15 then 7 to 0, and 1 ns of settling before each window.

Varactor bias pole near the crossover
   Gates on 10 kohm and 1 pF put a pole-zero pair near the loop crossover. Fix: 20 kohm with
   1.18 pF coupling, which settles in 25 ns and 63 ns for the two gate groups.

Band drift over temperature
   With every varactor gate at VBASE a fixed band drifted +0.80 % from -40 to 125 C, and with every
   gate at a VDD tap -0.63 %. Fix: half the varactors on each bias, about 0.1 % over the range.

Base-collector forward voltage at ff_hv_cold (open)
   The tail reaches 4.75 mA at ff_hv_cold, where the coil's Q is highest, and the peak base-collector
   forward voltage is 0.49 V against 0.4 V. Lowering the coupling ratio would stop start-up at
   ss_lv_hot, so this is not fixed yet.

Bias and follower
-----------------

Tail reference stuck at 11 uA
   With both bipolars off the two OTA inputs move together, so the loop held a false state. Fix: a
   start-up of its own, later a PMOS start device gated by VBASE, which pushes until VBASE is up.

Tail reference latched at 141 uA
   At 10 uA/um the reference gate sat so close to the OTA tail node that one pair device went into
   triode. Fix: half the current density (branches 4u, outputs 20u at L 0.5u).

VBASE loop oscillated without load
   Using the npn replica as the amplifier gave a crossover near 270 MHz. Fix: 9.9 kohm on the
   replica's emitter, a 0.36 pF Miller capacitor and 3 kohm in series.

VBASE held up on leakage
   With the tail reference off the VBASE loop could hold about 0.7 V on leakage and keep the start
   device off. Fix: a 257 kohm pull-up on the pass gate, with a doubled npn sink to keep the load
   error small.

Follower sink rang under load
   The first class-AB follower rang with two slow poles in its sink path, giving 95 to 180 mV of
   error at 0.53 mA. Fix: the divider on the sink gate is the only slow path, with 0.49 pF from the
   OTA output to the sink gate.

Follower weak at the ends of the window
   The pull-up was too weak at ss and 125 C (-11.6 mV), and the L 0.13u sink mirror could not sink
   0.53 mA at 0.35 V in the ss, -40 C crossing. Fix: a 200u pull-up and an L 0.26u mirror.

Phase detector
--------------

WIDE threshold moved with the corner
   Sampling UP 300 ps after the REF pin put the whole pin-to-reset latency into the threshold, under
   100 ps at ff and over 250 ps at ss. Fix: WIDE is timed from UP's and DN's own rising edges, so the
   reset pulse subtracts out.

WIDE missed narrow overlaps at ss
   ANDing UP with a delayed window into a static latch needed 70 to 100 ps of overlap. Fix: the
   sharpened delayed signal sets a ratioed latch directly.

Output chain slower than the reset pulse
   The later output topped out near 1.0 V, so pulse ends depended on which input came first. Fix:
   wider evaluate PMOS, tapered three-stage outputs and a 133 ps reset pulse.

Node name shorted to a port
   An internal node named upb was the port UPB. Fix: renamed to upint and dnint.

Slow reset release
   RST as a series PMOS in the reset gate delayed the release. Fix: a NAND2 for the reset, with RST
   applied at the precharge nodes.

Divider and CML-to-CMOS
-----------------------

DIV started on the wrong edge
   The first reset state put the first DIV fall on the second clock edge after release, 0.7 to
   0.85 ns after the REF fall. Fix: ``tspc4`` resets to (0, 1), so DIV falls on the first edge.

c2c over budget and duty high
   1:1 mirrors on both output sides drew 296 uA, and the first inverter's threshold gave 52 % duty.
   Fix: a half-width PMOS and a 1:2 NMOS mirror on one side (268 uA) and Wp 1.3u (50.4 %).

Late release at ss_lv_hot (open)
   The halver's reset pulls both outputs to VDD, so after release ``c2c`` sees a weak first
   half-wave, and one release in seven at ss_lv_hot came a whole c2c period late. The fix belongs in
   ``half``, keeping the master clamp and dropping the slave-tail dump, and is not built yet.

I/Q divider, buffers and halvers
--------------------------------

Latches did not regenerate at 0.3 V swing
   With 0.3 V across the loads the latch loop gain was only about 1.1, and the first ``iqdiv`` did not
   divide even at 2 GHz. Fix: the latches and ``buf1`` swing about 0.6 V, with loads ratioed from the
   same replica current, so the swing still tracks the replica over corners.

I/Q divider too slow at ss_lv_hot
   ``buf1``'s input on the latch node slowed the divider above 10 GHz. Fix: ``buf1`` is fed from a
   resistive tap (300 ohm to VDD, 250 ohm to the latch node).

Tails 10 to 20 % low
   A plain diode reference under tails that sit at 0.15 to 0.25 V gave low current. Fix: the
   reference sits under a copy of the clock device at the same density.

Second halver stopped dividing
   A DC-coupled clock put the halver's clock pair in triode. Fix: the clock is AC-coupled (218 fF) to
   a bias of about 0.9 V.

Second halver mis-toggled after release
   A reset that held the halver's outputs apart charged the next halver's coupling capacitors.
   Fix: the reset leaves both outputs equal at VDD.

Output offset and duty
   Short rppd loads and short-channel output pairs gave up to 13 degrees of I/Q error and 44 % duty
   in the mismatch run. Fix: ``obuf`` AC-couples into an output pair of L 0.26u whose gates are biased
   from the opposite outputs, which cancels the DC offset of the whole chain.

Bench errors in the iq bench
   A pulse width of 0 is the whole run in ngspice, which left a 50 uA kick on the I node, and a lag
   measured on both edges folded duty into the I/Q error. Fix: a 10 ps pulse and rising edges only.

Dummy halver output open (open)
   The running halver on Q has its outputs open at the top level, so the Q side's switching load
   differs from the I side's, which loads its halver with the second halver. An iq run that loaded
   the dummy's outputs with 22 fF each moved the systematic I/Q error from about -0.6 to -0.8 degrees
   to under 0.4 degrees. The top level does not load them yet.

Calibration pump
----------------

Unequal polarities
   The first calibration pump moved CCAL by +16.9 mV a cycle with POL low and -14.4 mV with POL high
   for the same pulses, in a bench with ideal pulses (typical). The PMOS source runs higher than the
   NMOS sink. Not fixed yet; the reversal then leaves a start-phase term in the reading.

Control logic
-------------

Logic bench stalled at one time
   The event loop of the behavioural analog side waited for the next event and then took the time
   from the simulator. The wait is rounded to the 1 fs precision, so an event could find itself a
   fraction of a femtosecond early, match nothing and wait again for zero time. Fix: each event keeps
   its own scheduled time.

Register writes lost after reset
   In the register access case a write to CTRL on the first edge after RST_N rose was dropped. The
   internal reset is released through two flops, so the register block is still held for two edges.
   Fix: none in the logic, since the release must stay synchronous. Writes are taken from the third
   edge on, as the logic's notes state, and the bench waits for it.

Zero-width glitches on the controls
   In the monitor cases the bench saw MON fall and rise again within one time step while a
   measurement ran, so its waits for the end of a measurement returned at once. The control flops
   took a default and then their value by two nonblocking assignments in one cycle, which Icarus
   shows as a glitch. Fix: the controls are decoded in a combinational block and each flop is
   assigned once a cycle. The bench also finds MON edges by reading it once a cycle.
