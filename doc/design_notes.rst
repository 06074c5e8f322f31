Design notes
============

Each entry is a failure met while designing, with its cause and the fix that was built. The figures come
from the runs named in each entry.

Sign-off time
-------------

Sign-off CPU against its shares (open)
   The architecture gives the whole sign-off 220 CPU minutes, the most that a 2-core machine finishes
   inside CI's 120 minutes, and 110 of them to what is built today. A clean-clone ``.ci/run`` of
   cd178ec took 257 CPU minutes and 38.3 minutes of wall time on 8 cores. Each bench was then cut
   without moving a figure that a row judges (each bench's own entry gives the figures before and
   after), and ``.ci/run`` now prints its CPU time beside its wall time.

   The table gives each bench's share a corner and its CPU a corner, in user seconds of
   ``signoff sim signoff/larkpll.toml BENCH --corner X -j 1`` on a machine shared with other runs
   (schematic, on the commits named in the benches' entries). The same deck varied by up to a third
   between runs, so the figures are good to about that.

   ===================  =========  ===========  ===========  ===========  ===========
   Bench                Share, s   cd178ec tt   tt           ss_lv_hot    ff_hv_cold
   ===================  =========  ===========  ===========  ===========  ===========
   loop                 720        1478         988          1017         1148
   calibration          240        794          608          602          792
   model                180        540          298          293          343
   pfd                  90         363          233          235          233
   iq, ten seeds        180        394          170          143          141
   divider              120        475          130          171          151
   pump                 90         617          131          133          147
   pump_open            30                      74           59           74
   pump_enable          30                      40           34           39
   osc                  120        219          88           110          155
   logic, once          30         120          22
   budget, tt only      540                     387
   pump_dc, ten seeds   20                      25           25           72
   ===================  =========  ===========  ===========  ===========  ===========

   The loop's figures were taken before the cheaper oscillator fit, which saves about 47 s a corner,
   and before run 1's step went from 100 to 12.5 ps, which adds about 1.5 CPU minutes a corner. The
   budget and pump_dc shares are the architecture's 10 CPU minutes for the jitter budget's bench,
   split between the two (budget on f99567a, pump_dc on ed4e3c3, each by ``signoff sim``).
   The planted fault ``fault_circuit_model`` runs the model bench again at the three corners and
   ``fault_logic`` the logic bench once, so the model costs six runs. With the shares the sign-off
   would take about 100 CPU minutes. The benches as built sum to about 160 as lone runs, but the
   clean-clone ``.ci/run`` of 4ac4ef0 took 218 CPU minutes and 2058 s of wall time, because a bench
   under CI's load takes 1.2 to 2.5 times the CPU of a lone run (the calibration deck summed 2793 s
   of wall time over its three corners there). The clean-clone run of 44cb33b, with the budget and
   pump_dc benches in and run 2 no longer rerun, took 204 CPU minutes and 1739 s (spec check 1495 s,
   planted faults 232 s); the loop corners took 18.4 to 19.1 minutes of wall time there.

   signoff starts the runs in the order of the rows, those of ``signoff/larkpll.limits.toml`` first
   (osc, iq, pump, model, loop, logic), so the loop corners start once the short osc and iq runs
   have left room. The project's own rows follow longest first (calibration, pfd, divider, then the
   pump's open and enable decks).

   Where the remaining time goes:

   * The loop's run 2, the whole transistor deck over ten reference cycles, takes 530 to 630 s of
     analysis a corner, and the oscillator fit and run 1 another 370 s.
   * The calibration deck's nine fine integration windows need about 290 reference cycles at
     trtol = 1 (Calibration deck CPU time).
   * The model bench runs twice at every corner because of the planted fault.

Loop and benches
----------------

Two runs a corner
   The whole transistor deck (about 550 MOS, 2 ps steps) cost 33 to 55 ms a step on this machine, so settling
   from a 300 ps step took about an hour a corner. The loop bench makes the two runs that the
   specification allows when one run would take over 30 minutes.

   * Run 1 fits ``model/osc.va`` to the transistor oscillator at the corner, starts in the band whose
     lock voltage lies nearest VPRESET and runs until settled or 1000 ns after a 300 ps step. The bias,
     phase detector, main pump, its dump follower and the loop filter are transistors. The calibration
     detector, the preset follower and the logic clock divider sit idle through this run, so they are
     replaced by their input loads (5 fF on each detector output, 6 fF on REF). It gives ``settle_ns``
     and ``spur_dbc``.
   * Run 2 takes the whole transistor deck from run 1's VCTRL and zero node for ten reference cycles
     after a 100 ps step. It gives ``count_errors``, ``sign_errors``, ``power_mw`` and the per-cycle
     phase error, which is compared with the behavioural loop from run 2's state at the step
     (``step_error_pct``).

   Both runs step REF's phase from lock. PUMP_EN rises 1 ps into the transient, the first REF fall is
   placed on the first DIV fall after the release (a quiet pair, ``quiet_error_ps``), and every later
   REF fall comes early by the step against the running DIV falls. In run 2 the run itself gives that
   placement through look-aheads ("Timed runs repeated the whole deck"). Run 1
   stops early once the zero node has moved less than 0.3 mV over 64 ns, checked every 64 ns from
   192 ns on. The whole-transistor settling run at typical is ``make settle``.

   Run 1's timed run costs seconds, so it comes first. Run 2 and ``make settle`` run ngspice's shared
   library in pipe mode (``pll/pipe.py`` through ``Setup.start``), with REF held high. The run stops
   0.3 ns after the release, before REF's first fall is due. A look-ahead is a copy of the stopped
   run, forked with its whole state, which goes on under its own log while the run waits. The first
   look-ahead gives REF one fall after the first DIV fall, which gives that DIV fall and the REF
   driver's delay. The second tries REF's first fall on that DIV fall, and the run takes the fall by
   ``alter``, moved by what the second missed. The run stops again 0.7 of a period after REF's first
   fall, where two more look-aheads find the second DIV fall with REF held high and then try the step.
   A stop just after the release moved the first DIV fall by 1.5 ps at ss_lv_hot, so a separate run
   does not give the real run's falls, while a look-ahead shares every stop of the run up to its fork.
   Run 2 ends a tenth of a period after its last REF fall, which leaves every figure as it was over the
   CI records of f186ba3.

   An altered source gets no breakpoint at its corners, so REF's falls land slightly off the times
   asked for. With the old timed runs the quiet pair read -0.025, -0.025 and -0.018 ps at tt,
   ss_lv_hot and ff_hv_cold, and trying each placement once on a look-ahead takes that offset out.

   To hold the CI time, the runs that do not depend on each other go side by side, each on one ngspice
   thread: the oscillator fit's bank (in four parts), seven curve points and step response; the bias
   operating point for run 2's hints beside run 1; the model's pump and filter measurements beside
   run 2. The model takes run 1's oscillator fit instead of fitting again. The
   bench prints its own wall time (``loop_wall_min``).

Loop bench wall time (open)
   The loop bench decides CI's wall time, because its three corners are CI's longest single jobs. In the
   clean-clone CI run of f186ba3 a corner took about 28 minutes, all in series: the oscillator fit 4.6,
   run 1 5.7, run 2's two timed runs 3 each and run 2 itself 12 (711 s of analysis at tt). With the
   timed runs beside the real run, ``signoff sim`` gave these wall times on a machine shared with other
   work, tt alone and then ss_lv_hot and ff_hv_cold together. A step of the timed run cost 1.3 times
   what it did in CI at tt and 2.5 times at the other two.

   ========== ===== ===== ===== ===== ======== ==========
   Corner     Fit   Run 1 Run 2 Total Timed    Run 2 decks
              min   min   min   min   ms/step  in series, min
   ========== ===== ===== ===== ===== ======== ==========
   tt         2.8   4.6   13.6  21.0  53       20.4
   ss_lv_hot  4.1   4.6   16.4  25.1  101      30.1
   ff_hv_cold 4.5   4.1   18.0  26.6  108      32.8
   ========== ===== ===== ===== ===== ======== ==========

   The last column adds the analysis times of run 2's three decks, about what the old order would take
   at the same cost a step. Run 1's figures are those of the CI run. Run 2's differ only in the quiet
   pair and per-cycle moves above and in ``step_error_pct`` (28.32, 17.27 and 23.13 % against 28.26,
   17.36 and 23.09 %). The CPU is about what it was, less the shorter tail. In the clean-clone CI run
   of ec1fd80 the loop corners took 23.3, 22.4 and 21.1 minutes and ended 33 minutes into the spec
   check. That run took 3100 s in all, over the 45-minute limit, because the pump bench (its enable
   copies) and the new divider bench added about 3500 s of CPU behind the loop, so ``ci_time`` stays
   open.

   What remains is a chain that cannot overlap: the fit gives run 1's model card, and run 1's lock
   point is run 2's start. These were tried and not kept.

   * KLU for the whole deck. Over 2 ns at typical it gave the same time points and waveforms in 8 %
     less time, but at ff_hv_cold the deck found no operating point with it (NaN at the transient start,
     then a time step too small at the dump follower's npn).
   * Run 1 without the model's 5 GHz output (``ampi`` 0). It took 11872 time points against 20676 and
     about half the time, but ``settle_ns`` moved from 118.4 to 144.0 ns and ``overshoot_ps`` from 43.8
     to 48.5 ps at typical. With that output on its 100 fF load, run 1's median step is 25 ps, and
     run 1's figures move with the step, so run 1 keeps the output.

   Two more were not tried. The gate step response cannot start with the bank, because its band is the
   one the bank picks (8, 10 and 5 at tt, ss_lv_hot and ff_hv_cold in CI). A shorter release was held
   back while the main pump's mirrors took 25 ns to settle after PUMP_EN. The pump is now ready within
   a nanosecond (Charge pump, "Pump slow to start after EN"), so the 6 ns before the release could be
   cut once the tank's amplitude is shown settled earlier.

Timed runs repeated the whole deck
   Run 2's two timed runs repeated the whole transistor deck from time zero up to the first and the
   second DIV fall, only to place REF's falls. They simulated 8.4 and about 10.7 ns of the deck beside
   run 2's own 42 ns, and took 143 and 171 s of analysis against 611 s for run 2 at tt on cd178ec.
   Fix: run 2 takes the placement from look-aheads forked off its own stops (Two runs a corner). The
   four look-aheads cover 5.3 to 6.5 ns of the deck, about 70, 88 and 82 s at tt, ss_lv_hot and
   ff_hv_cold.

   Runs of ``signoff sim signoff/larkpll.toml loop --corner X -j 1``, schematic, on 1e7d9da at tt and
   ss_lv_hot and on 86d11a2 at ff_hv_cold (the same bench). The tt run before is the baseline of
   cd178ec. At ss_lv_hot and ff_hv_cold the before column is cd178ec's run 2 with its timed runs,
   started by a script outside the bench from the run 1 of the run after, since run 1 did not change.

   ========== ================ ================ ============= ============= ======== =============
   Corner     Quiet pair, ps   Step, ps         Power, mW     Step error, % Largest  Run 2
              before, after    before, after    before, after before, after cycle    analysis, s
                                                                            move, ps before, after
   ========== ================ ================ ============= ============= ======== =============
   tt         -0.0048, 0.0000  99.995, 100.000  29.70, 29.70  13.79, 13.79  0.005    925, 529
   ss_lv_hot  -0.0019, -0.0019 100.004, 100.000 24.06, 24.06  8.15, 8.15    0.004    835, 586
   ff_hv_cold -0.0006, -0.0016 100.001, 100.000 35.91, 35.91  16.66, 16.66  0.015    929, 628
   ========== ================ ================ ============= ============= ======== =============

   Counts and signs were clean in every run (no count error, no sign error, seven cycles judged).
   Run 2's analysis time adds up its decks, the timed runs or the look-aheads included. The whole
   bench took 1478 s of CPU and 17.4 minutes at tt before, and 988, 1017 and 1148 s and 13.7, 14.1
   and 15.3 minutes at tt, ss_lv_hot and ff_hv_cold after. The machine carried other work in every
   run, and a step of the deck cost 33.6 ms in the tt run before against 25.5 ms after, so part of
   the drop is load. At one cost a step the saving is the timed runs' 19 ns of the deck less the
   look-aheads' 5.5 ns, about 4 of the 24.6 minutes at tt.

Run 1 in its time step (open)
   Run 1 takes steps of at most 12.5 ps. ``make loop-step`` (``RUN1_STEP_PS``, 12.5 ps) runs the fit
   once and then three runs of run 1 side by side: at that step and at half of it, both without the
   early-stop checks to 450 ns, and at that step with the checks, as the bench runs it. It prints
   ``settle_ns``, ``overshoot_ps``, ``final_error_ps`` and ``spur_dbc`` of the first two next to each
   other and fails if one moves by more than 5 %, and it prints VCTRL, the zero node and the next
   DIV fall of the stopped run at each check against the run without checks. Outside signoff the
   bench makes its own kit header, and ``settle_ns`` at 100 ps read 176.0 ns there against 172.8 ns
   under ``signoff sim``, one reference cycle apart.

   The first halvings, 100 to 12.5 ps, ran with the early-stop checks on 86d11a2 and a80a8bd
   (``make loop-step``, tt, schematic transistors around the fitted ``model/osc.va``):

   ==================== ====== ====== ====== ======
   Largest step, ps     100    50     25     12.5
   ==================== ====== ====== ====== ======
   ``settle_ns``        176.0  169.6  195.2  169.6
   ``overshoot_ps``     59.93  59.13  61.46  59.72
   ``final_error_ps``   -1.67  -1.34  -1.12  -1.92
   ``spur_dbc``         -51.86 -51.92 -51.95 -51.92
   Run 1, CPU min       3.21   3.10   2.71   4.61
   ==================== ====== ====== ====== ======

   Cause: at 25 ps and above the settled error is not smooth. We ran run 1 on 7b99ce0 at five steps
   from one fit, each without the checks to 600 ns (100 to 12.5 ps) or 450 ns (12.5 to 3.125 ps),
   and took the per-cycle error's scatter from cycle to cycle past 300 ns:

   ==================== ====== ====== ====== ====== ====== ======
   Largest step, ps     100    50     25     12.5   6.25   3.125
   ==================== ====== ====== ====== ====== ====== ======
   Scatter, ps rms      0.50   0.36   0.25   0.024  0.005  0.005
   ``settle_ns``        182.4  172.8  192.0  172.8  172.8  172.8
   ``overshoot_ps``     58.87  59.53  61.51  59.71  59.79  59.85
   ``final_error_ps``   -1.11  -0.87  -1.09  -1.78  -1.91  -1.95
   ``spur_dbc``         -51.86 -51.97 -51.92 -51.88 -51.88 -51.88
   Run 1, CPU min       6.02   5.91   5.30   5.77   10.48  17.17
   ==================== ====== ====== ====== ====== ====== ======

   The 12.5 ps column of the second table is from the 450 ns run (the 600 ns run read the same
   figures but -1.68 ps). The REF period scattered by 0.24 and 0.20 ps rms at 100 and 50 ps, where
   it should not scatter at all, so the edges themselves are read to a fraction of a picosecond, and
   the error's last 10 ps, crossed at about 0.3 ps a cycle, moved the entry into the 5 ps band by up
   to four cycles. From 12.5 ps down the traces agree within 0.75 ps through the step and 0.14 ps in
   the tail. Fix: run 1's largest step is 12.5 ps.

   ``make loop-step`` on the fixed bench (tt, schematic, 12.5 against 6.25 ps) read ``settle_ns``
   172.8 and 172.8 ns (0.00 %), ``overshoot_ps`` 59.71 and 59.79 ps (0.13 %), ``spur_dbc``
   -51.881 and -51.881 dBc and ``final_error_ps`` -1.788 and -1.923 ps (7.55 %), so the target
   still fails on the final error. The final error still creeps by about 0.04 ps over 12 cycles at
   450 ns, and the 0.13 ps between the two steps is 0.04 % of the step. At 6.25 against 3.125 ps every
   figure holds within 2.0 % (``final_error_ps`` -1.91 and -1.95 ps), but run 1 would cost about 3 CPU
   minutes more a corner. The run with the checks, as the bench runs it, read ``settle_ns`` 169.6 ns
   (1.85 % from the run without them) and ``final_error_ps`` -1.92 ps, read earlier in the same
   creep. Run 1 cost 4.6 to 5.0 CPU minutes at 12.5 ps against 3.2 at 100 ps.

   Every run 1 and run 2 log prints "Too many iterations without convergence" once, at the first
   stop, and "pause requested" at the later ones. Each of those decks needed dynamic gmin stepping at
   its operating point. In ngspice's source an operating point that hits its iteration limit sets
   that message, and only the next error report clears it, so the first pause prints it in place of
   "pause requested". Against the run without checks, the check at 192 ns moved VCTRL by less than
   1e-5 mV and the next DIV fall by 0.027 ps at 100 ps (0.19 ps at 50 ps). By the check at 256 ns
   VCTRL had moved 0.12 mV (0.45 mV at 50 ps) and the next DIV fall 0.07 ps (0.30 ps), and no cycle
   moved by more than 0.66 ps (0.78 ps) up to 262 ns. These moves are of the size of those between
   the steps and below a fifth of the 5 ps band. At 12.5 ps the checks at 192, 256 and 320 ns moved
   VCTRL by at most 0.0003 mV and the next DIV fall by at most 0.015 ps, and no cycle moved by more
   than 0.025 ps over 118 cycles (``make loop-step`` above).

Slower settling with the rebuilt pump drive
   The make-before-break drive of the main pump (Charge pump, "Switch pairs off together in lock")
   lowered the charge per cycle near lock from about 2.8 to about 1.75 times the DC current times the
   offset. Run 1's phase detector and pump are transistors, so its loop gain fell by the same ratio,
   and it settled from the 300 ps step in 118.4, 176.0 and 144.0 ns at tt, ss_lv_hot and ff_hv_cold
   (CI run of c0244ce)
   against 54.4, 89.6 and 60.8 ns before. The filter was designed for the DC current, so the faster
   settling before came from the excess gain, and the tail now follows the loop's zero. The limit is
   1000 ns.

   With the pump's enable and the detector's reset mended (Charge pump, "Charge per cycle above the
   DC current"), the charge per cycle follows the DC current within 3 %, so run 1 now sees the loop
   gain that the filter was designed for. It settled in 172.8, 208.0 and 166.4 ns with overshoots of
   60.4, 70.3 and 61.5 ps and VCTRL at most 0.737, 0.755 and 0.756 V at tt, ss_lv_hot and
   ff_hv_cold (CI run of ec1fd80), and run 2 agreed with the model within 13.8, 8.2 and 16.7 % of
   the step.

Loop overshoot and slow tail at ss_lv_hot (open)
   In the CI run at ss_lv_hot the loop overshot the 300 ps step to -132 ps (44 %, 24 % at typical),
   its tail decayed with a time constant of about 90 ns (35 ns at typical), and VCTRL peaked at 0.865 V
   in the first correction. We measured each part of the loop gain at the three corners with short
   benches of our own: the oscillator alone for Kvco at the lock point, the pump with its dump follower
   for UP and DN currents over VCTRL, and R and C from the kit's corner models. Margins are from
   ``pll.loopdesign`` with C2 taken as the drawn capacitor plus 0.41 pF of varactor and pump.

   ========== ==== ====== ===== ===== ===== ===== ===== ===== ===== ===== ==========
   Corner     Band Lock   Kvco  Icp   R     C1    C2    Icp R fc    PM    PM, lag
                   V      GHz/V uA    kohm  pF    pF    V     MHz   deg   and delay
   ========== ==== ====== ===== ===== ===== ===== ===== ===== ===== ===== ==========
   tt         8    0.582  1.23  541   3.40  18.6  1.25  1.84  10.4  62    56
   ss_lv_hot  10   0.607  1.11  606   3.80  20.5  1.33  2.31  11.5  61    54
   ff_hv_cold 5    0.580  1.09  531   3.03  16.8  1.17  1.61  8.6   60    58
   ========== ==== ====== ===== ===== ===== ===== ===== ===== ===== ===== ==========

   Band, lock voltage and Kvco are run 1's fit at each corner. The last column adds the varactor gates'
   fitted lag and a sampling delay of half a reference period.

   The small-signal margin was never short, so the fault is large-signal.
   The mean voltage that the proportional path adds over C1 during a phase error e is
   Icp R e / Tref, so a 300 ps step lifts VCTRL by 0.17 V at typical and 0.22 V at ss_lv_hot, and the
   C2 ripple adds about half as much again at each pulse. At ss_lv_hot, where Icp R is 25 % high,
   VCTRL reached the flat top of the tuning curve, where the oscillator alone gave 58 % of the
   lock-point Kvco 0.13 V above the lock point and 29 % 0.23 V above it, and the pump's UP current had
   fallen 5 % at 0.85 V. The proportional path was clipped while C1 went on integrating, so the
   loop overshot, and C1's excess charge then drained at the rate of the loop's zero, whose time
   constant rppd and MIM at wcs raise from 63 to 78 ns.

   Icp R was high because the pump reference came from the constant-gm core, whose current rises 12 %
   at ss and 125 C, while rppd rises 12 % at wcs. Fix: ``ICP`` is taken from the bias block's V/R branch,
   whose current goes as 1/R of the same rppd, so Icp R follows a resistor ratio.

   ========== ===== ===== ===== ===== ==========
   Corner     Icp   Icp R fc    PM    PM, lag
              uA    V     MHz   deg   and delay
   ========== ===== ===== ===== ===== ==========
   tt         523   1.78  10.1  62    57
   ss_lv_hot  479   1.82  9.3   62    56
   ff_hv_cold 583   1.77  9.3   60    58
   ========== ===== ===== ===== ===== ==========

   Run 1 of the loop bench with the new reference, from a 300 ps step:

   ========== ======== ========= ========= =========
   Corner     Settled  Overshoot VCTRL max Final
              ns       %         V         ps
   ========== ======== ========= ========= =========
   tt         121.6    23        0.737     -18.6
   ss_lv_hot  185.6    22        0.736     -8.0
   ff_hv_cold 156.8    17        0.722     -6.1
   ========== ======== ========= ========= =========

   ``pfd`` and ``cp`` were being reworked while these ran, and tt ran on a later ``pfd`` than the
   other two, which moved its final error.

   The model does not reproduce the whole 44 %. An earlier run 1 at ss_lv_hot with the constant-gm
   reference, over a 60 ns window, reached 0.80 V and overshot 19 %, and moving the reference lowered
   the peak to 0.76 V with the overshoot unchanged. The rest of the transistor overshoot and the 90 ns
   tail came from something that the model leaves out, which is not found yet. The whole transistor
   settling at ss_lv_hot with the new reference (about an hour and a half) has not been run.

Model and transistors disagree on the phase step
   Run 2's per-cycle response lagged the model's from the same start: 45 % of the step at ff_hv_cold,
   39 % at ss_lv_hot and 28 % at tt, against 20 %. At ff_hv_cold the transistors took 2.0 and 2.8 ps
   off the error in the first two cycles where the model took 11.6 and 16.1. Two causes showed in run
   2's records, and neither is in the model.

   * The pump, enabled half a period before the step, delivered about a tenth of its charge in the
     first cycle (the zero node moved 0.3 mV against 3.2 mV) and full charge only after about five.
   * While the pump is off, about 4 uA is drawn from VCTRL, which sat 5 to 10 mV below the zero node
     at the step, so the oscillator started about 0.1 % slow.

   A trial run outside the bench at ff_hv_cold kept the pump on from the start, gave REF two cycles at
   DIV's running phase and then stepped REF's phase by 100 ps. Its response from the step was 97,
   86, 70, 52, 33 and 14 ps (taking off the 22 ps that the two quiet cycles showed), against the
   model's 100, 88, 72, 55, 40 and 26 ps. The bench still enables the pump at the step, so this is
   not yet its figure.

Phase step from lock with the pump on (second attempt)
   We tried a run 2 that holds the transistor loop in lock with the pump on before the step, and kept
   the bench as it was because the trial failed at ss_lv_hot and agreed worse elsewhere. In the trial,
   PUMP_EN was high from the operating point, REF was lined up with the running DIV falls from the
   second one, and after three quiet cycles every REF edge came 100 ps early. The step came from two
   pulse sources in series with the reference source, which add the difference between the moved and
   the unmoved waveform, so REF kept its 50 ps edges through the existing driver. The model started from
   run 2's VCTRL and zero node half a reference period ahead of the step, took run 1's oscillator fit
   instead of fitting again, and was compared with run 2's error less its mean over the quiet cycles.

   ========== ====== ========================== ========================== ======= =====
   Corner     Locked Run 2 from the step        Model from the step        Error   Raw
              ps     ps                         ps                         %       %
   ========== ====== ========================== ========================== ======= =====
   tt         -15.2  110, 101, 74, 40, 6, -15   100, 92, 75, 55, 36, 19    49.3    49.8
   ff_hv_cold -8.1   108, 98, 74, 46, 18, -6    100, 92, 77, 60, 44, 29    34.8    42.9
   ========== ====== ========================== ========================== ======= =====

   Counts and signs were clean at both corners and power was 28.2 and 34.2 mW. Run 2 took 17 minutes
   and the model about 2, so a corner took 34 minutes. Three things showed.

   * With the pump at full strength the transistors take the error down faster than the model, the
     opposite of the bench's run 2. A pulse moves VCTRL by two to four times what the pump's DC current
     over the pulse width gives on C2 (55 mV for the 33 ps first pulse in a shortened run at typical,
     against about 13 mV). The model's pump is built from DC currents, so it should be built from the charge per
     pulse against pulse width instead.
   * At ss_lv_hot the whole deck found no operating point with PUMP_EN high at time zero (the
     transient operating point stopped at the bias block's ``xq1``), so that corner gave no figure.
     A shortened run 2 on the same netlist with PUMP_EN raised 1 ps into the transient found its
     operating point. Its quiet cycles read -3.8, -10.2 and -11.2 ps and its first cycles from the step
     91.2, 84.1 and 63.6 ps, with counts and signs clean, so a next trial should raise PUMP_EN there.
   * The first DIV fall lands 34, 81 and 16 ps late on the running chain at tt, ss_lv_hot and
     ff_hv_cold, so the first pair gives the loop a kick ahead of the quiet cycles.

Phase step from a quiet pair (third attempt, open)
   The third attempt moves run 2 and run 1 to a step from lock and starts the model from run 2's own
   state. PUMP_EN rises 1 ps into the transient, REF's first fall lands on the first DIV fall after
   the release (``quiet_error_ps``) and REF's later falls come early by the step. The model takes run
   1's oscillator fit, measures its own pump and filter in the same run, starts from run 2's VCTRL and
   zero node half a period before the step and takes run 2's first error as its step. At ss_lv_hot the
   first placement, from a timed run that started at run 1's start point with the pump off, missed by
   586 ps, because the first DIV period after the release held 29 oscillator cycles in one run and a
   different count in the other. Taking the second fall from the first period's cycle count missed by
   up to 28 ps, because the first fall lands up to 0.4 of a cycle off the running phase. Two timed
   runs now repeat the real run, the first up to the first DIV fall and the second, with REF's first
   fall placed on it and REF held high after, up to the second DIV fall.

   ========== ====== ====================================== ====================================== =====
   Corner     Quiet  Run 2 from the step, ps                Model from the step, ps                Error
              ps                                                                                   %
   ========== ====== ====================================== ====================================== =====
   tt         0.000  100.0, 99.8, 92.9, 80.9, 65.3, 47.5    99.9, 88.3, 71.6, 53.7, 37.0, 22.5     28.3
   ss_lv_hot  0.000  100.0, 96.6, 90.9, 81.2, 68.3, 53.2    100.0, 92.0, 80.4, 67.5, 54.4, 42.0    17.4
   ff_hv_cold 0.001  100.0, 97.5, 89.4, 77.3, 62.5, 46.7    99.9, 88.5, 72.3, 55.3, 39.5, 25.8     23.1
   ========== ====== ====================================== ====================================== =====

   The table is the CI run of c0244ce, where counts and signs were clean and the step was 100.0 ps at
   every corner. The transistors still take less off the error in the first cycles and more later.
   Three things showed in scratch runs at typical on the pump before its switch drive was rebuilt
   ("Switch pairs off together in lock"). With the rebuilt drive the pump bench measures 886 uA of
   charge gain against 507 uA of DC current at tt, where the old drive gave 1405 uA.

   * The main pump is not settled at the step. After PUMP_EN rises, its PMOS mirror gate falls from
     743 to 658 mV over 25 ns and its NMOS gate rises from 363 to 381 mV, so the pump gains strength
     through the ten cycles. With PUMP_EN high from the operating point the gates hold at 650 and
     381 mV, but at ss_lv_hot the whole deck finds no operating point that way, even with nodesets
     and initial conditions on the pump's nodes from an operating point of the bias and pump alone.
   * A settled pump delivers more than its DC current gives. With the detector and pump in a steady
     offset and VCTRL held through 100 ohm, the charge per cycle was -125, -72, -15, +39, +68, +103
     and +143 fC at -100, -30, -10, +10, +30, +75 and +150 ps, against 0.51 mA times the offset
     (51 fC at 100 ps). Near lock the slope is about 2.7 mA. With the oscillator fitted and the
     detector and pump on transistors, and PUMP_EN high from the operating point, the first cycle took
     30 ps off a 93 ps step where the DC-current model takes 13.
   * A model pump built from that steady charge against offset took the error down too fast (103, 74,
     35 and -3 ps against 103, 92, 71 and 43 ps for the fitted oscillator with the transistor
     detector and pump). The first pulses after a quiet spell moved less charge than the steady
     curve gives, which such a pump leaves out. It was not kept.

   The model holds the pump's DC currents. The disagreement lay in the pump, whose enable settled
   slowly and whose charge per cycle was not the DC current times the offset. Fix: the pump's mirrors
   run while it is disabled, and the detector's longer reset brings the charge per cycle within 3 %
   of the DC current (Charge pump). Run 2 and the model then agreed within 13.8, 8.2 and 16.7 % of
   the step at tt, ss_lv_hot and ff_hv_cold (CI run of ec1fd80).

First DIV period after release
   In the CI run at ff_hv_cold the first DIV period after the divider's release held 33 oscillator
   cycles and every later one 32. The divider does not miscount. The halvers are reset with both
   outputs at VDD, a state that the running chain never passes through, so their first edges after
   release come at a different time from the running phase. In run 2's timed run at ff_hv_cold the
   first halver's first edge came 0.26 tank cycles late and the second halver's 0.37 cycles early, and
   the first DIV fall landed 0.15 cycles off the running chain's phase (a first period of 31.85
   cycles). Counted as tank rises between DIV falls, such a period reads 31, 32 or 33 according to
   where the first fall lies against a tank crossing, and in run 2 at ss_lv_hot it read 31.

   Fix in the bench: the step and the count both start at the second DIV fall, the first one of the
   running chain, and the pump is enabled just before it. Run 2 prints the first period's count beside
   the figures (``first_period_cycles``).

Model DIV edges stepped over
   DIV is a function of the model's phase, not a state of its own, so with the transistor blocks quiet
   the solver took 50 ps steps across DIV edges, and the detector saw a slow ramp. The per-cycle error
   moved up to 11 ps against a 5 ps reference run. Fix: the model bounds the step to half the time left
   to the nearer DIV edge, and to 5 ps inside an edge. With that, run 1 at 100 ps maximum step agrees
   with a 5 ps run within 1.5 ps over the first 20 cycles (ss_lv_hot).

Model phase as a rotating pair ran slow
   The first model held the divided phase as a rotating pair (x, y) to keep its states bounded. The
   trapezoidal rule shortens a rotation by about (w h)^2 / 12, so at 200 ps steps DIV ran 0.7 % slow.
   Fix: the phase is a plain ``ddt`` state counting DIV cycles, which the trapezoidal rule integrates
   exactly for a constant frequency, and the step bound above keeps the edges sharp.

Oscillator fit missed the loop's loads
   The first fit deck drove VCTRL from a stiff source and left the I/Q divider's outputs open. At
   typical the whole deck then ran 0.53 % below the fitted frequency at the same VCTRL, so run 2 drifted
   16 ps a cycle from run 1's lock point. The two ``buf1`` inputs account for 0.2 %, and the varactors'
   RF current into the filter's impedance for 0.33 %. Fix: the fit deck includes both ``buf1`` with
   estimated loads and feeds VCTRL through the filter's zero resistor onto its drawn shunt capacitor.
   Fitted and whole-deck frequencies now agree within 0.01 % (9.9428 against 9.9436 GHz, band 8,
   0.533 V, tt). The control step for the varactor gates keeps a stiff source, because only its shape
   is fitted.

Whole deck failed its operating point at ss_lv_hot
   Once ``xlogclk`` had its reset tied to VDD, the whole deck's operating point failed at ss_lv_hot
   (source stepping and the transient start both stopped at the bias block's ``xq1``). The logic clock
   divider is dynamic TSPC logic, and with REF low at time zero its internal clock is low and q1 and q2
   have no driver. Node sets from an operating point of the bias alone did not cure it. Fix: the bench's
   REF starts high, which drives every TSPC node, and the node sets stay as a help.

Whole deck failed its operating point at ff_hv_cold
   In the clean-clone CI run of 4ac4ef0, run 2 at ff_hv_cold found no operating point from run 1's
   lock point (VCTRL 0.5877 V). Dynamic and true gmin stepping, source stepping and the transient
   start all stopped at the dump follower's sense npn (``xfolcp.xqs``) after 5 minutes of CPU, and
   the run went on only because a resume starts a fresh run, whose log then failed the bench. The
   same deck failed from 0.5870 V as well, with 1e-10 S of gmin, with 400 iterations and with 40
   gmin or source steps, and node sets for the follower from an operating point of the bias and the
   follower alone did not cure it. With 1e12 ohm from every node to ground (``rshunt``), 1.2 pA at
   VDD, the operating point converged at ff_hv_cold and ss_lv_hot but failed at tt, at the bias
   block's ``xq1`` (CI run of c52e217, stopped once tt had failed). Fix: the whole deck (run 2 and
   ``make settle``) runs as before, and where its operating point fails it runs once more with the
   shunt (``shunted_retry``), keeping the failed attempt's logs as ``*.noshunt.log``. Run 1's deck
   converges as it is. In the CI run of aadb1b2 run 2 at ff_hv_cold took the retry and gave
   ``step_error_pct`` 17.34 against 16.66 % without the shunt (count, sign and power unchanged),
   and the loop corner took 37.9 minutes of wall time, because the failed attempt ran to its end
   before the retry. The bench now reads the run's log once its first look-ahead returns, which is
   after the operating point, and retries from there. In ``signoff sim`` of the loop bench at
   ff_hv_cold on 7b99ce0 (schematic) the retry started 3 minutes into run 2, and the corner took 23.7
   minutes of wall time and 1579 CPU seconds, with every figure as in the CI run of aadb1b2
   (``step_error_pct`` 17.34 %, power 35.91 mW, no count or sign error). The operating point of the whole deck stays
   marginal, and a start that converges at every corner without a retry is still to be found.

VC floating at the operating point
   With ``calfollower`` on VC the whole deck found no operating point at ff_hv_cold (the transient
   start stopped at the bias block's ``xq1`` again). PRECHARGE is low through the loop runs, so CCAL
   floats, and the old follower's 40 um by 2 um input pair had hidden that. A deck with the old
   follower on VC found its operating point, and so did one with VC given an initial condition.
   Fix: the loop bench starts VC at VDD/2, the window's centre, which is where CCAL sits after a
   precharge.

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

Band reach short at ss_lv_hot
   With the wider coupling of the I/Q divider on the tank, band 0 reached 2.27 % below VPRESET but
   only 1.42 % above it at ss_lv_hot, against the 1.44 % of the architecture. At 1.14 V and 125 C
   both gate biases are low (VBASE 0.94 V, tap 0.97 V), so the C-V step sits below VPRESET. Fix: the
   VDD tap moves from 1.025 to 1.05 V at 1.2 V. The least reach is then 1.51, 1.98 and 1.74 % at
   ss_lv_hot, typical and ff_hv_cold, and Kvco at typical is 1210.7 MHz/V against 1211 before (osc
   bench, signoff sim, schematic). Band 8 at VPRESET still moves 0.11 % from -40 to 125 C at typical
   (one-band deck, outside CI). Row ``band_reach`` now holds the reach at every corner.

Base-collector forward voltage at ff_hv_cold (open)
   The peak base-collector forward voltage is 464.8 mV at ff_hv_cold against 400 mV (468 mV before
   the tap change), worst in band 0 with VCTRL at 0.8 V, where the amplitude is highest. Two things
   set ff_hv_cold apart. ITAIL follows 1/R of the rppd corner (112 uA against 101 uA at typical and
   92 uA at ss_lv_hot), and the tail node sits at 0.27 V (0.23 V at typical, 0.18 V at ss_lv_hot),
   so the tail carries 4.75 mA. At ss_lv_hot the tail device is at the edge of saturation, and
   band 0 at VCTRL 0.35 V has a small-signal loop gain of 1.32 (AC of the tank with and without the
   pair). Every change inside the oscillator moves both corners alike, which the attempts below
   show. The first three use a deck of one band and one control voltage, 5 ns long, which reads
   488 mV where the osc bench reads 468 mV.

   * Coupling capacitor from 4.6 to 3.9 um: 392 mV against 488 mV in band 0 at 0.8 V at ff_hv_cold,
     but band 0 at 0.35 V no longer starts at ss_lv_hot. The loop gain there is 1.18 at 4.3 um and
     1.08 at 4.1 um.
   * Base DC lowered by 60 mV through a 1 kohm and 20 kohm divider on the base feed: 417 mV, but the
     tail at ss_lv_hot falls to 0.12 V, the loop gain to 1.20 and the amplitude of band 0 at 0.35 V
     from 438 to 285 mV.
   * Tail device twice as wide, for a lower knee, or bank switches 1.5 times as wide: each adds 2 to
     2.5 % of loop gain at ss_lv_hot and about 1.5 % of amplitude at ff_hv_cold, so neither beats a
     smaller coupling capacitor.
   * Tail reference from the constant-gm core in place of the V/R branch, a change to ``bias`` run on
     a copy of the project: ITAIL becomes 99.6, 102.4 and 116.6 uA at ff_hv_cold, typical and
     ss_lv_hot. The osc bench then gives 393.7, 366.1 and 345.4 mV, amplitudes of 693, 670 and
     655 mV, Kvco at typical 1197 MHz/V, and a loop gain of 1.45 at ss_lv_hot. Because Kvco follows
     the swing, it falls from 1171 to 1003 MHz/V at ss_lv_hot and rises from 1187 to 1304 MHz/V at
     ff_hv_cold, which the loop's margin must take. With the coupling capacitor at 4.4 um as well,
     ff_hv_cold gives 373.7 mV and ss_lv_hot 313.7 mV with Kvco 1030 MHz/V, and the loop gain at
     ss_lv_hot is 1.35. The crossings were not run. The core current goes as one over mobility and
     R squared, so slow and cold is the case to check first.

   The oscillator keeps 4.6 um until the tail reference changes, because 4.4 um on the present bias
   leaves a loop gain of 1.23 at ss_lv_hot. Row ``osc_vbc_fwd`` holds the figure and stays open.

Bank sweep held every band for the slowest step
   The osc bench held each band for 1.6 ns, which only the b3 step needs, and started each of its
   five runs from a 15 fC kick on one side of the tank, which took 2.5 ns to grow. The runs covered
   92.5 ns at a 1.8 ps step. We read the bands in 0.4 ns windows at 0.2 ns intervals through longer
   holds (scratch decks at tt) and compared them with the old bench. A step of b0 alone was within
   0.012 % after 0.4 ns, b1 with b0 within 0.005 % after 0.8 ns, b2 with b1 and b0 within 0.004 %
   after 1.0 ns, and b3 within 0.007 % after 1.0 ns. Band 8 was within 0.001 % 0.2 ns after a
   1.5 ns start from the larger kick below.

   Fix:

   - each band is held for 0.8, 1.1, 1.3 or 1.5 ns, set by the highest bit that changes into it,
     and is read over the last 0.4 ns;
   - a differential kick of 90 fC starts the tank, so band 8 is read from 1.7 ns;
   - the step is 2 ps, the deck saves only the four nets that it reads, and it uses KLU.

   The five runs now cover 55.2 ns. Results (osc bench, ``signoff sim`` one corner at a time,
   schematic). Before is cd178ec (tt from the team's base run), after is 062677d.

   ==========  ======  =============  ==============  ===============  ==========  ==========  ========
   Corner      Run     fmin (GHz)     fmax (GHz)      Overlap (%)      Reach (%)   Vbc (mV)    CPU (s)
   ==========  ======  =============  ==============  ===============  ==========  ==========  ========
   tt          before  9.0340         11.103          78.78            1.977       358.2       219
   tt          after   9.0314         11.098          78.95            1.988       359.8       88
   ss_lv_hot   before  8.7562         10.806          75.59            1.513       226.7       192
   ss_lv_hot   after   8.7543         10.801          75.66            1.506       223.0       110
   ff_hv_cold  before  9.3666         11.372          79.74            1.744       464.8       200
   ff_hv_cold  after   9.3655         11.368          79.91            1.747       467.5       155
   ==========  ======  =============  ==============  ===============  ==========  ==========  ========

   - The 2 ps step lowers every frequency by about 0.02 %, because the phase error of the
     trapezoidal rule grows with the square of the step. The shorter b0 holds take up to 0.02 %
     more off the bands that follow a b0 step. No band frequency moved by more than 0.056 %.
   - The window must hold three rising crossings at the lowest band (8.75 GHz at ss_lv_hot). A
     0.3 ns window left three windows dead at tt.
   - Amplitudes moved by up to -14 mV at ss_lv_hot and +7 mV at ff_hv_cold, and the base-collector
     voltage with them. Every band is now read earlier in its run, and the tail gate (40 ns) and the
     varactor gates (25 and 60 ns) are still moving then. We have not separated this from the
     slower amplitude settling after a band step.
   - KLU gave the same figures as the default solver at tt and cut the factor time by 40 %. At
     ff_hv_cold the base-collector voltage differs by 0.9 mV between the two solvers.
   - The CPU times were taken on a shared machine, where the same deck varied by up to 35 % between
     runs. Run back to back at ff_hv_cold, the old deck took 269 s and the new one 150 s, with
     181 000 and 101 000 Newton iterations.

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

ICML_H3 shared at half current
   The top level has four halvers and the bias block three halver outputs, so ``xhalf2`` and the
   Q side's second dummy shared ICML_H3 at 50 uA each. Fix: ICML_H3 is ten branch units (200 uA)
   and feeds the two reference diodes in parallel, so each halver runs at 1.2 mA. The port list is
   unchanged. The other outputs keep their five units, and vpb carries one more 40u gate. The bias
   bench loads ICML_H3 with a diode of twice the width and counts half of it in ``icml_min_ua`` and
   ``icml_max_ua``.

   ============  ==========  ============  ===========  ==========  =========  ========
   Corner        CML (uA)    ICML_H3 (uA)  Icp (uA)     VBASE (V)   Settle     IDD (mA)
   ============  ==========  ============  ===========  ==========  =========  ========
   tt            100.1       200.3         49.6         1.026       78.5 ns    1.36
   ss_lv_hot     91.0        182.1         45.1         0.946       95.1 ns    1.27
   ff_hv_cold    111.4       222.9         55.1         1.081       63.9 ns    1.49
   ============  ==========  ============  ===========  ==========  =========  ========

   The figures are from ``signoff sim signoff/larkpll.toml bias --corner X -j 1`` (schematic). In
   the iq bench the whole chain draws 1.09 mA more at tt than with the shared output (19.14
   against 18.05 mA, nominal, run by hand on both netlists), which moves the whole-loop power of
   28.1 mW to about 29.4 mW. The loop bench, which gives the power row, was not rerun.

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
   wider evaluate PMOS and a reset pulse near 140 ps. In the present detector the first output
   inverter is 4 um over 2.4 um, so the later output's pulse stays whole and the first pulse after a
   reset release reads within 20 ps of the phase at ss_lv_hot.

Node name shorted to a port
   An internal node named upb was the port UPB. Fix: renamed to upint and dnint.

Slow reset release
   RST as a series PMOS in the reset gate delayed the release. Fix: a NAND2 for the reset, with RST
   applied at the precharge nodes.

SLIP2 set by a single slow slip
   At 0.5 % error (pfd bench, slow slips) the 156-device detector set SLIP2 on a single slip at tt in
   two of the eight runs, one slow and one fast. A REF edge that came while refpre was re-arming
   left refpre near 0.6 V and upq between the rails, and UP rose about 0.6 ns after the edge. The
   slip stage had read refpre and UP before the edge and flagged that edge as well, and the next
   edge slipped for real. The monitor would have counted two slips. Fix: the keeper and the flag
   logic in the next two entries.

Half left between states
   Nothing fed upq back to refpre, so the ratioed level held for the whole low half of REF, and in
   one trial design UP came up 1.35 ns after the edge. Fix: a keeper from upq back to refpre. Its
   PMOS conducts only while REF is low and its NMOS only outside the reset, so it fights neither the
   re-arm nor the reset pulse.

Slip flag decided apart from the half
   Reading refpre and UP before the edge gave a second decision that could disagree with the half's
   own. Fix: the flag follows the outcome of the half. upbusy holds whether UP was high when REF
   fell, upwait holds whether UP has risen since, and the set stack also needs refpre high, so a
   normal edge never turns it on. A 6 fF MIM on the flag node keeps a half that settles late from
   setting the flag on an edge that still fires. upwait is cleared by UP and not by upq, because at
   ff_hv_cold upq rose half way on a near miss and cleared upwait with no pulse at the outputs.

SLIP2 arm off the rail
   A single PMOS passing SLIP_UP to uparm let the clock edge couple uparm up to 0.7 V, and SLIP2 did
   not set on the second slip. Fix: a transmission gate.

Reset gate order
   With one series stack in the reset NAND the later input sat at a different place in the stack
   each way. That gave 3.7 ps of static offset and a 28 ps error on the first pulse after the release
   at ss_lv_hot. Fix: two stacks in opposite order.

Narrow WIDE window over the corners
   The time from UP to WIDE moves almost two to one between ss_lv_hot and ff_hv_cold, with the rppd
   and MIM corners and the gates all slow at one end. DIV 100 ps off must leave WIDE clear at
   ff_hv_cold and 250 ps must set it at ss_lv_hot, and a 0.6 um NAND in front of the RC pushed the
   spread past that. Fix: a 1.2 um NAND and a 14 um rppd, which give 454, 335 and 246 ps at
   ss_lv_hot, tt and ff_hv_cold.

Short SCLR did not clear at ss_lv_hot
   A 0.2 ns SCLR raised the flag's slow node only to 0.75 V against its keeper, and the flag set
   again. Fix: 2 um clear PMOS on the slow node itself and long devices on both sides of the keeper.

Detector cut from 156 to 122 devices
   The keeper, the new slip logic and the split reset gate are all in the count. Every error count
   of the pfd bench (WIDE, reset, lost edges, two slips, slow slips) is 0 at the three corners, and
   a 0.2 ns SCLR clears every flag. The other figures, schematic, from ``signoff sim`` at each
   corner:

   ========== ===== ===== ====== ========= ========= =====
   Corner     Reset Skew  Offset UP to     Lost edge IDD
                                 WIDE      to flag
              ps    ps    ps     ps        ps        uA
   ========== ===== ===== ====== ========= ========= =====
   tt         145   0.7   0.3    335       681       121
   ss_lv_hot  202   1.8   0.4    454       1103      113
   ff_hv_cold 107   1.6   0.3    246       467       130
   ========== ===== ===== ====== ========= ========= =====

   The flag delay is the worst over the slow-slip runs, from the REF or DIV pin to the flag. The
   156-device detector gave reset pulses of 133, 186 and 101 ps and 131, 122 and 142 uA.

Reset too short for the pump
   The pulses in lock (145 ps at tt) were short against the output chain and the main pump's switch
   drive, so the charge per reference cycle grew 1.5 to 1.9 times as fast as the offset, and the
   width difference 1.37 times as fast within 10 ps. Fix: the reset gate reads upq and dnq through
   small inverters of its own into a NOR, whose pull-up is two PMOS stacks of opposite order, and one
   inverter drives rstb. The pulses in lock are 269, 380 and 195 ps at tt, ss_lv_hot and ff_hv_cold,
   and the gain within 10 ps is 1.04 to 1.05. The attempts are under the charge pump.

   The WIDE RC has to grow with the reset, because WIDE sets when the leading output has been high
   for the RC's delay, and that time is the offset plus the reset pulse. The rppd went from 14 to
   24 um (7.3 to 12.5 kohm), and the time from UP to WIDE from 335, 454 and 246 ps to 463, 607 and
   348 ps. The offset where WIDE sets, taken as that delay less the reset pulse, moved from 190, 252
   and 139 ps to 194, 226 and 153 ps at tt, ss_lv_hot and ff_hv_cold, so 100 ps still leaves it clear
   and 250 ps sets it at every corner. The slip logic has no threshold of its own. Its set stacks
   read refpre and divpre, which stay high through the longer reset, so an edge lost in the reset is
   still flagged. In the lost-edge case 25, 19 and 22 of the 25 offsets lose the REF edge (20, 25 and
   15 before), and every one sets SLIP_UP.

   ========== ===== ===== ====== ======== ========= ========= =====
   Corner     Reset Skew  Offset Gain at  UP to     Lost edge IDD
                                 10 ps    WIDE      to flag
              ps    ps    ps              ps        ps        uA
   ========== ===== ===== ====== ======== ========= ========= =====
   tt         269   1.1   0.3    1.04     463       623       129
   ss_lv_hot  380   2.5   0.4    1.05     607       429       121
   ff_hv_cold 195   1.3   0.3    1.05     348       485       138
   ========== ===== ===== ====== ======== ========= ========= =====

   The detector has 128 MOS, and every error count of the pfd bench is 0 at the three corners. The
   pump's noise now reaches VCTRL for about 8 % of each period at tt instead of 4.5 %, which the noise
   budget has to count when it is built.

pfd bench CPU time (open)
   The pfd deck took 363 s of CPU at tt, and 55 % of its time points were in the eight slow-slip
   runs at 0.5 %. Each of them ran 30 cycles, but the latest first slip over the corners comes on the
   14th REF edge (ff_hv_cold, -0.5 %, 43.3 ns). Fix: the 0.5 % runs end at 54.3 ns and the 2 % runs
   at 186.9 ns, about three cycles after the latest first and second slips (174.9 ns at ff_hv_cold),
   and the closing SCLR of the 2 % runs moves with the end. A slip that comes later is counted as an
   error. The runs are the same as before up to their new end, so every figure and every measured
   edge time is unchanged at the three corners. Only the flag levels read at the end of a window
   moved, by at most 19 mV.

   ==========  =======  =======  =====  =======  ==========  =========  ========  ========
   Corner      Errors   Reset    Skew   UP to    Lost edges  Lost edge  CPU       CPU
                                        WIDE                 to flag    before    after
               count    ps       ps     ps       of 25       ps         s         s
   ==========  =======  =======  =====  =======  ==========  =========  ========  ========
   tt          0        269      1.06   463      25          623        363       233
   ss_lv_hot   0        380      2.47   607      19          429        403       235
   ff_hv_cold  0        195      1.29   348      22          485        411       233
   ==========  =======  =======  =====  =======  ==========  =========  ========  ========

   The figures come from ``signoff sim signoff/larkpll.toml pfd --corner X -j 1`` (schematic) on
   a machine shared with other runs, before on cd178ec and after on 10bc3d4. Each of the five row
   counts is 0. The time points fell from 82,049 to 60,187 at tt.

   The deck still takes about four CPU minutes a corner, because the step has to stay at 20 ps. In
   one -0.5 % run at tt (start phase 0, a scratch control block in the pfd bench, schematic)
   SLIP_UP rose at 11.87 ns with a 20 ps maximum step, 8.75 ns with 50 ps and 5.50 ns with 100 to
   400 ps, so the slipping edge moved one or two cycles. 10 ps and 5 ps gave 11.91 and 11.92 ns, on
   the same edge as 20 ps. At 20 ps the two 2 % runs hold 21,363 of the 60,187 points, because
   their second slip comes 50 cycles after the first. ``.options klu`` did not shorten the 20 ps
   run.

Divider and CML-to-CMOS
-----------------------

DIV started on the wrong edge
   The first reset state put the first DIV fall on the second clock edge after release, 0.7 to
   0.85 ns after the REF fall. Fix: ``tspc4`` resets to (0, 1), so DIV falls on the first edge.

c2c over budget and duty high
   1:1 mirrors on both output sides drew 296 uA, and the first inverter's threshold gave 52 % duty.
   Fix: a half-width PMOS and a 1:2 NMOS mirror on one side (268 uA) and Wp 1.3u (50.4 %).

Late release at ss_lv_hot (open)
   The second halver and the Q side's second dummy shared ICML_H3 at half current, and at ss_lv_hot
   the model bench's divider deck then gave no DIV fall within a reference period after one release
   in five (CI run of 5cc8cf3). Both halvers now run at full current from a doubled ICML_H3 (see
   "ICML_H3 shared at half current" under bias), and the model's deck carries both halvers with the
   nets of the top level. At ss_lv_hot that deck gave a DIV fall 0.89 to 1.17 ns after each of its
   five releases (``measure_divider`` run by hand, schematic), but with the reset buffer tried
   below, and it was not rerun with the built ``half``.

   The divider bench now runs the feedback chain as the top level has it, from a tank-like source
   through ``iqdiv``, both ``buf1`` and ``obuf`` with their loads and all four halvers, on the bias
   block. The tank runs at 9.88 GHz, so the eight releases, three reference cycles apart, fall on
   the eight eighths of a tank period and on both halves of the 5 GHz cycle. The bench counts the
   releases that miss or add a DIV fall (``release_errors``, row ``divider_release_errors``) and
   prints the first DIV period in tank cycles.

   The reset left both outputs at VDD, so ``c2c`` rested on its own offset in reset and had to
   switch on the first, often short, half-wave after release. Reset now leaves OUTP about 0.15 V
   under OUTN, the state that the slave takes first, so ``c2c`` holds a defined low output. A full
   swing was not used because it recharges the next halver's coupling capacitors.

   The bench drives DIV_RESET through a two-inverter driver, as a logic output would, into four
   halvers with 27 um of reset gates each, and at ss_lv_hot the release edge takes 0.7 ns. In the
   late releases a halver half out of reset toggled early, and ``c2c`` did not pass the 190 ps
   first half-wave that followed. We tried a two-inverter reset buffer in each halver. It gave one
   late release in eight at tt and at ss_lv_hot and none at ff_hv_cold, but seed 10 of the iq bench
   at ss_lv_hot then found no operating point, so the buffer was dropped. The fan-out of DIV_RESET
   still needs a buffer of its own.

   Results with the built ``half`` (divider bench, ``signoff sim signoff/larkpll.toml divider
   --corner X -j 1``, nominal, schematic).

   ==========  ==============  ==================  =========  ================  ===========  =============
   Corner      Release errors  First period (cyc)  Lag (cyc)  Start phase (ps)  Two halvers  c2c and tspc4
   ==========  ==============  ==================  =========  ================  ===========  =============
   tt          0               30.18 to 32.08      3.74       261               2.44 mA      245 uA
   ss_lv_hot   2               30.03 to 32.27      7.71       632               2.03 mA      221 uA
   ff_hv_cold  0               30.83 to 31.87      3.75       406               2.79 mA      275 uA
   ==========  ==============  ==================  =========  ================  ===========  =============

   - The lag is the spread of the second falls over the eight releases. A lag near 7.7 cycles is a
     release a whole ``c2c`` period late. Without a late release it is 3.7 to 4.2 cycles.
   - Two releases in eight came a ``c2c`` period late at ss_lv_hot, so ``divider_release_errors``
     stays open.
   - The first DIV period is 30.0 to 32.3 tank cycles, because the first fall lags the running grid
     by up to two cycles.
   - The free-running count, the ``c2c`` duty (50.7 and 50.9 %) and the logic clock gave no error.

Divider bench CPU time (open)
   The divider bench ran 104 ns at 2 ps steps, 52,491 time points and 475 s of CPU at tt. Fix: the
   step is 8 ps, about 12 a tank cycle, and the free run after the last release counts three DIV
   periods instead of seven, so the deck ends at 94.4 ns with 12,239 points. The supply currents
   are read over four reference cycles after the last release instead of seven. The logic clock's
   current keeps its seven-cycle window, one logic period earlier, because that window holds 1.75
   of its periods and a whole period reads 8 % higher (19.5 against 18.0 uA at tt).

   No DIV fall after a release moved by more than 13 ps at any corner, and the same two releases
   come late at ss_lv_hot. Release errors stay 0, 2 and 0, and the count and logic clock errors 0.

   ==========  ========  ===============  ======  ==========  ===========  ==========  =====
   Corner      Commit    First period     Lag     First edge  Start phase  c2c and     CPU
                         (cycles)         (cyc)   (ps)        (ps)         tspc4 (uA)  (s)
   ==========  ========  ===============  ======  ==========  ===========  ==========  =====
   tt          cd178ec   30.18 to 32.08   3.74    795         261          244.5       475
   tt          eaf6cf5   30.21 to 32.21   3.74    793         260          244.4       130
   ss_lv_hot   cd178ec   30.03 to 32.27   7.71    1190        632          221.1       400
   ss_lv_hot   eaf6cf5   30.05 to 32.26   7.71    1192        638          221.1       171
   ff_hv_cold  cd178ec   30.83 to 31.87   3.75    656         406          275.2       398
   ff_hv_cold  eaf6cf5   30.84 to 31.87   3.75    657         405          274.6       151
   ==========  ========  ===============  ======  ==========  ===========  ==========  =====

   The figures come from ``signoff sim signoff/larkpll.toml divider --corner X -j 1`` (schematic)
   on a machine shared with other runs. The duty, delay and supply currents moved by at most 0.7 %.
   Runs with the same step and window took 110 s at tt and 106 s at ss_lv_hot under a lighter load,
   so the CPU time of this deck varies by more than half on this machine.

   A longer step does not help. At ff_hv_cold 8 ps took 3.8 Newton iterations a point with no
   rejected step, and 10 ps gave 9,895 points in the same CPU time, so the deck stays near
   2.5 CPU minutes at ff_hv_cold.

I/Q spread left to chance
   Over the ten seeds of the iq bench the mean I-to-Q lag of each seed had a sigma of 1.01 degrees
   at tt, so the worst seed passing the 2.5 degree limit said little. We moved every device of the
   chain by its own mismatch sigma, one at a time at tt, and summed the squares. That gave about
   0.9 degrees, made of:

   - the iqdiv clock pairs, 0.37 degrees;
   - the 300 and 250 ohm iqdiv loads, 0.31 degrees;
   - the obuf output pairs, 0.45 degrees over both sides;
   - the buf1 pairs, loads and current references, 0.39 degrees over both sides.

   The kit draws its 2 nm length spread once for each instance, whatever the finger count, so at
   L 0.13u it gives as much offset as the area term, and more fingers do not average it out. Note
   also that a wider pair loads the stage before it, which slows every edge, so a larger gate does
   not always give a smaller timing error.

   At ss_lv_hot every stage of the chain is a linear amplifier with a gain near one at 5 GHz
   (0.16 to 0.19 V differential peak from the iqdiv taps to the obuf gates, 0.13 to 0.15 V at the
   outputs). There the offset of the obuf output pair left after its servo sets almost the whole
   spread, 2.8 degrees for 10 mV against 1.3 degrees at tt.

   Fix as built:

   - every load of iqdiv, buf1 and obuf is rppd of 2 or 3 um width at the same value, which
     matches to 0.45 to 0.55 % instead of 1.1 to 1.7 % (200 draws of the kit's model);
   - the iqdiv clock coupling grows from 218 to 436 fF, so 0.85 of the tank swing reaches the clock
     gates. Each tank node sees 69.5 fF instead of 60.1 fF at 10 GHz, about 0.55 % lower in
     frequency.

   Tried and dropped, each with ten seeds or a nominal run at the corner named:

   - obuf output pairs of 60u, the obuf preamplifier at L 0.18u and the buf1 pairs at L 0.26u: the
     output swing at ss_lv_hot fell from 142 to 91 mV;
   - every iqdiv pair at L 0.18u with the same gate area: the divider no longer divided at
     ss_lv_hot (19 mV output swing);
   - buf1 and obuf preamplifier pairs at L 0.18u: sigma 0.93 degrees at ss_lv_hot, with 101 to
     120 mV of swing;
   - obuf output pairs of 16u: sigma 0.92 degrees at ss_lv_hot;
   - the obuf output pair degenerated at DC only (600 ohm between two 0.7 mA tails, bypassed by
     390 fF): its own share fell from 2.8 to 1.5 degrees for 10 mV at ss_lv_hot, but the mismatch of
     the two tails through the resistor more than made up for it, and sigma rose to 1.01 degrees at
     tt and 1.07 at ss_lv_hot.

   Results (iq bench, ten seeds, schematic, with the Q dummies below):

   ============  ===========  ===========  =================  ==============  =============
   Corner        Mean (deg)   Sigma (deg)  Mean -+ 3 sigma    Worst error     Duty (%)
   ============  ===========  ===========  =================  ==============  =============
   tt            +0.17        0.70         -1.93, +2.27       1.21            49.63 to 50.46
   ss_lv_hot     +0.03        0.83         -2.47, +2.53       1.54            49.49 to 50.67
   ff_hv_cold    +0.20        0.56         -1.49, +1.89       1.10            49.65 to 50.42
   ============  ===========  ===========  =================  ==============  =============

   The row ``iq_error_3sigma`` holds the spread. With these sizes it missed by 0.03 degrees at
   ss_lv_hot, which the next entry closes.

I/Q spread closed in the obuf output stage
   The obuf output stage now runs at twice the current (30 tail units, 3 mA nominal) into half the
   load (eight 1.07 kohm rppd a side, 134 ohm), so the swing I R is unchanged and still follows the
   replica bias. The output time constant into the 100 fF pad load halves, and with it the I/Q skew
   that any mismatch of that time constant gives (loads, tail currents, drain capacitance). The
   preamplifier, coupling, servo and bias block are as before.

   Tried and dropped, ten seeds each at ss_lv_hot:

   - preamplifier at 3 mA into 300 ohm (two 600 ohm units a side) with the 18u pair: sigma
     0.65 degrees. The pair then runs at 83 uA/um, its tail node sits at 0.13 V and the tail is in
     triode, so the obuf drew 3.0 mA instead of about 4.6 mA;
   - that preamplifier with the output stage as built: sigma 1.14 degrees, 6.1 mA nominal;
   - preamplifier at 2.2 mA into 400 ohm (three 1.2 kohm units a side) with a 27u pair, and the
     output stage as built: sigma 0.65 degrees, 5.3 mA nominal, and 50 % more gate on buf1.

   Results (iq bench, ten seeds, schematic). The swing is the differential peak over the ten seeds,
   and the current is one obuf's supply current in a nominal run.

   ============  ==========  ===========  ===============  =============  ============  ==========  =======
   Corner        Mean (deg)  Sigma (deg)  Mean -+ 3 sigma  Worst error    Duty (%)      Swing (mV)  I (mA)
   ============  ==========  ===========  ===============  =============  ============  ==========  =======
   tt            +0.39       0.52         -1.16, +1.94     1.25           49.49, 50.45  222 to 253  4.27
   ss_lv_hot     +0.39       0.50         -1.12, +1.91     1.41           49.46, 50.61  121 to 141  3.53
   ff_hv_cold    +0.34       0.58         -1.40, +2.09     1.47           49.51, 50.42  287 to 322  4.99
   ============  ==========  ===========  ===============  =============  ============  ==========  =======

   - The nominal systematic error is -0.17 degrees at tt, 0.00 at ss_lv_hot and -0.05 at
     ff_hv_cold. Each seed draws the same mismatch at every corner, which is why the mean of the
     ten seeds is about +0.4 degrees at all three.
   - Ten seeds give sigma only to about 25 %, so the built stage and the two 0.65 degree variants
     are not far apart. We kept the one that costs least and leaves buf1's load as it was.
   - The swing did not grow (136 mV nominal at ss_lv_hot against 400 mV in the architecture). The
     output pair at 50 uA/um keeps about 0.75 of its former DC gain, which offsets the faster
     pole. The swing follows the drive at the obuf gates, so more of it needs more gain in buf1.
   - Each obuf draws 4.27 mA at tt instead of 2.86 mA. Both together add 2.8 mA, or 3.4 mW, to the
     whole loop.
   - In seed 1 at ss_lv_hot the second halver settled late after release (div4_ratio 1.95 for the
     first measured period), which is the late release above. It does not enter the I/Q figures.

Running Q dummy unloaded
   The running dummy halver on Q had open outputs at the top level, while the iq bench loaded them
   with 27 fF. With the outputs open the systematic I/Q error was -0.71 degrees at tt and -0.92 at
   ss_lv_hot (nominal, final sizes), against -0.19 and -0.01 with a second dummy at full current.
   Fix: a second dummy ``half`` on the first dummy's outputs, at the top level and in the iq bench.
   The iq bench now repeats every instance from ``iqdiv`` to DIV with the nets of the top level, and
   ``tests/test_iq_bench.py`` compares the two.

   The bias block had no spare CML output, so xhalf2 and the second dummy first shared ICML_H3 at
   half current each, and the rest of this paragraph is about that arrangement. Both now run at
   full current (see "Late release at ss_lv_hot" above). We also tried the two dummies on ICML_H2,
   which keeps the feedback divider as it was, but the first dummy then stopped dividing at ss_lv_hot in most seeds, and a second
   dummy with no tail current left -0.42 degrees at tt. With the shared ICML_H3 the divider bench
   gives no count or release error at the three corners (nominal), and xhalf2 divided in every seed
   of the iq bench at ss_lv_hot. The systematic error is then -0.17 degrees at tt and 0.00 at
   ss_lv_hot (nominal). With six seeds at ss_lv_hot the divider bench gives no count error and two
   late releases out of 42. The same six seed numbers without the second dummy, run by hand, gave
   seven late releases, so the shared current does not add to the late release above. The half
   current does slow the divider, from 466 to 481 ps at tt and from 614 to 640 ps at ss_lv_hot
   (second halver input to DIV, nominal).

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

Dummy halver output open
   The running halver on Q had its outputs open at the top level, so the Q side's switching load
   differed from the I side's, which loads its halver with the second halver. An iq run that loaded
   the dummy's outputs with 22 fF each moved the systematic I/Q error from about -0.6 to -0.8 degrees
   to under 0.4 degrees. Fix: a second dummy ``half`` (``xhalfq2``), as "Running Q dummy unloaded"
   describes.

Output swing short of 400 mV (open)
   The architecture gives each ``obuf`` 400 mV differential peak into 100 fF a side, and the outputs
   reached 136 mV at ss_lv_hot and 245 mV at tt (nominal). We probed the I chain in nominal iq runs,
   as built and with the best variant below (mV differential peak, 2 to 4.2 ns):

   ============  ======  =========  ====  ============  ==========  =======
   Corner        obuf    iqdiv tap  buf1  Preamplifier  obuf gates  Outputs
   ============  ======  =========  ====  ============  ==========  =======
   tt            before  215        280   373           297         245
   tt            trial   215        276   408           342         344
   ss_lv_hot     before  159        198   237           195         136
   ss_lv_hot     trial   160        196   264           227         205
   ff_hv_cold    before  244        331   456           348         308
   ff_hv_cold    trial   244        325   488           394         410
   ============  ======  =========  ====  ============  ==========  =======

   Every stage is a linear amplifier at 5 GHz, and the largest loss was the ``obuf`` output stage,
   with a gain of 0.70 at ss_lv_hot. Its L 0.26u pair has gm/ID near 6 at 50 uA/um, which gives a DC
   gain of only about 1.2 into 134 ohm, and its 84 fF of gate loads the preamplifier. By the gm/ID
   tables it needs about 0.45 V at its gates to switch fully.

   ``buf1`` is limited by its load. A small-signal run at tt gave 80 fF on each output: 18 fF of its
   own drains, 27 fF from the halver's clock coupling and 35 fF from the ``obuf`` preamplifier. Its
   output common mode is also the preamplifier's input, whose tail already sits at 0.19 V at
   ss_lv_hot, so the load resistance cannot grow. A wider pair loads the ``iqdiv`` tap instead.

   The best variant, in ``obuf`` only and with no added current, was not adopted, because it left
   the I/Q row with no margin at ff_hv_cold (results below):

   - the output pair is at L 0.18u (three 10u instances a side), with gm/ID 6.7 and 63 fF of gate;
   - the preamplifier load is 800 ohm instead of 600. It drives only the coupling capacitors, so its
     common mode is free, and its drains sit 0.48 V above its tail at ss_lv_hot;
   - the output load is six 1.07 kohm units a side (178 ohm), so I R is 0.53 V. The stage is not
     fully switched at ss_lv_hot and tt, and the larger load raises its gain.

   Also tried and dropped (nominal at ss_lv_hot unless ten seeds are named):

   - ``buf1`` at 2 mA into 300 ohm with the 20u pair: 204 mV at its output against 198, because the
     pair's gm/ID falls to about 7 and its tail node to 0.26 V;
   - ``buf1`` at 2 mA with a 40u pair: the ``iqdiv`` tap fell from 159 to 108 mV;
   - ``buf1`` with a 14u pair: the tap rose to 172 mV but ``buf1`` gave 193 mV;
   - ``buf1`` at 1.5 mA into 400 ohm: 8 mV more at the outputs for 0.8 mA more, and a nominal
     systematic error of -0.13 instead of -0.04 degrees;
   - the output tail at 4 mA, with an L 0.13u pair: its tail node fell to 0.20 V, the current rose
     by half of that, and the swing by 22 mV;
   - the preamplifier at 2.2 mA into 545 ohm with a 26u pair: ``buf1`` fell to 173 mV and the swing
     rose by 6 mV for 1.0 mA more;
   - the output pair at L 0.13u as one 30u instance, loads unchanged: 192, 298 and 341 mV nominal,
     but ``iq_error_3sigma`` 2.80 degrees at ss_lv_hot;
   - the variant with an L 0.13u pair: 2.59 degrees at ff_hv_cold, and with a fourth 10u
     instance a side 3.12 degrees;
   - the variant with one L 0.26u instance a side and eight 1.42 kohm units, which keeps the
     instance list as before: 148 to 172 mV at ss_lv_hot, and 2.60 degrees at ff_hv_cold against
     2.09 before;
   - the L 0.13u stage with 214 ohm loads: 226 to 258 mV, and 2.92 degrees at ss_lv_hot;
   - the variant with 154 ohm loads, same instances: 171 to 198 mV at ss_lv_hot, and 2.54
     degrees at ff_hv_cold;
   - the variant with 134 ohm loads: 3.74 degrees at ff_hv_cold, and with the 600 ohm
     preamplifier load one of ten seeds at ff_hv_cold failed its operating point.

   An offset of 1 mV on one output pair moves the nominal I/Q error by 0.21 degrees at ss_lv_hot and
   0.10 at ff_hv_cold with the L 0.26u pair, and by 0.15 and 0.08 with an L 0.13u pair. A 2 nm
   longer L 0.13u instance moved it by 0.01 degrees at ff_hv_cold.

   Results of the best variant (iq bench, ten seeds, schematic, on a copy of the tree):

   ============  ==========  ===========  ===============  ===========  ============  ==========
   Corner        Mean (deg)  Sigma (deg)  Mean -+ 3 sigma  Worst error  Duty (%)      Swing (mV)
   ============  ==========  ===========  ===============  ===========  ============  ==========
   tt            +0.46       0.56         -1.21, +2.12     1.60         49.44, 50.32  315 to 355
   ss_lv_hot     +0.31       0.54         -1.32, +1.94     1.76         49.65, 50.35  184 to 212
   ff_hv_cold    +0.53       0.65         -1.43, +2.49     1.53         49.34, 50.44  385 to 424
   ============  ==========  ===========  ===============  ===========  ============  ==========

   - The supply current of the whole iq bench falls by 0.18, 0.26 and 0.19 mA at tt, ss_lv_hot and
     ff_hv_cold (nominal), because the lower output common mode leaves the output tails a little
     less headroom.
   - The worst error is above the 1.5 degree stretch goal at every corner (it was 1.47 at most).
   - The ten-seed statistic moves by far more than the design changes that we compared. The built
     variant with 134 ohm loads has the shorter output time constant, yet gave 3.74 degrees against
     2.49 at ff_hv_cold. We put that down to the two added instances, which change the draws of
     every later device. The row passes at ff_hv_cold by 0.01 degree, which is no margin, and the
     same instances with 154 ohm loads miss it by 0.04.
   - The swing at ss_lv_hot is still about half of 400 mV. More of it needs more gain-bandwidth
     ahead of the output pair, which costs current in every stage, or a lighter halver load on
     ``buf1``.

iq bench read at a 1 ps step
   One seed of the iq bench took 35 to 40 s of CPU, 4.2 ns at a 1 ps step. A 2 ps step moved the
   worst lag of a seed by at most 0.016 degrees, its mean lag by 0.008 degrees and its duty by
   0.006 %, and the last edge that the bench reads falls before 3.8 ns at every corner. Fix: a 2 ps
   step and a stop at 3.9 ns.

   The lag of most seeds still drifts through the window, by up to 0.45 degrees over the eight
   cycles (seed 6 at ss_lv_hot, 0.88 to 1.33 degrees), and the drift decays with a time constant
   near 0.5 ns. A shorter window changes the mean lag of a seed by up to 0.1 degrees (seed 5 at tt,
   the first four cycles against all eight), so the start at 2 ns and the eight cycles are kept.
   Read from 6 ns instead, the same ten seeds at ff_hv_cold give a worst error of 1.734 degrees,
   a mean of +0.538 and a mean + 3 sigma of 2.373 degrees, against 1.678, +0.419 and 2.225 from
   2 ns (from 4 ns, 2.351). These come from a scratch copy of the iq deck run to 7.9 ns. The rows
   keep the 2 ns window, so the settled spread at ff_hv_cold is about 0.15 degrees nearer the
   limit than the row shows.

   Results (iq bench, ten seeds, ``signoff sim --samples 10`` one corner at a time, schematic).
   Before is cd178ec, after is 33b502c, whose iq deck 062677d keeps. The CPU is a seed's average.

   ==========  ======  ===========  ============  ============  ==========  ===========  ============  =======
   Corner      Run     Worst (deg)  Duty min (%)  Duty max (%)  Mean (deg)  Sigma (deg)  Mean+3 sigma  CPU (s)
   ==========  ======  ===========  ============  ============  ==========  ===========  ============  =======
   tt          before  1.459        49.487        50.445        +0.453      0.514        1.996         39.4
   tt          after   1.464        49.487        50.445        +0.454      0.514        1.994         17.0
   ss_lv_hot   before  1.346        49.440        50.639        +0.471      0.490        1.942         40.3
   ss_lv_hot   after   1.346        49.441        50.637        +0.472      0.491        1.943         14.3
   ff_hv_cold  before  1.672        49.480        50.419        +0.420      0.600        2.221         34.8
   ff_hv_cold  after   1.678        49.477        50.413        +0.419      0.602        2.225         14.1
   ==========  ======  ===========  ============  ============  ==========  ===========  ============  =======

Charge pump
-----------

The copies described here now run in four decks side by side: ``pump`` with the locked copies,
``pump_open``, ``pump_enable`` and ``pump_slew`` (see "Pump bench CPU time" and "Locked pump deck
CPU time" below, which also give the locked copies' shorter start). The description and the first
table are those of the single deck of cd178ec.

The pump bench (``benches/pump.sp``) holds three copies of the phase detector, main pump, dump
follower and loop filter in lock at VCTRL 0.35, 0.575 and 0.80 V. Each copy closes through a
behavioural oscillator and divider in the bench, whose DIV lag integrates the VCTRL error at
1.2 GHz/V, and REF and DIV reach the detector through two-inverter drivers. The calibration pump
stays on the detector outputs as their load, disabled as in lock. We take the static phase error as
the DIV lag at the detector pins over the last two of 30 reference cycles, less their net charge
over the UP current, which is the lag where the net charge per cycle is zero. The oscillator gain
sets only how fast a copy settles, and that correction (``spe_res_ps``) stayed under 1.5 ps. Two
static copies, one with UP held and one with DN held, give the DC currents at their own operating
points and then slew at 15 mV/ns through the locked run (``icp_slew_pct``). Icp is 0.50 mA at tt
because ICP arrives at about 48 uA, against the 50 uA that the ratio of 10.5 was set for.

A fourth copy runs open. Its VCTRL is held at 0.575 V through the ammeter ``vout4``, and DIV steps
through offsets of -100, -50, 0, +50 and +100 ps from REF, four reference cycles each. The last cycle
of each step gives the charge per reference cycle. The slope of a straight-line fit of that charge
against the offset is an effective current (``charge_gain_ua``), which the behavioural model takes to
be the DC UP current (``icp_up_ua``). Fits against the UP less DN width at the detector outputs split
it into the detector's own gain (``pfd_gain``) and the pump's (``width_gain_ua``). The same copy gives
the source and sink drain extremes against their idle levels just before the first step.

Three more copies check the enable at 0.575 V. EN rises at 26.6 ns, in the high half of REF after
eight reference cycles. One copy has a detector of its own with DIV 100 ps late, so both outputs pulse
while EN is low, and ``disabled_charge_fc`` is the largest charge that reaches OUT over those eight
cycles in any of the three copies. The other two hold UP or DN high. ``enable_settle_ns`` is the time
from EN until the mean of each held current over every 0.4 ns window stays within 1 % of its mean
over the last 8 ns of the run. Window means are used because the static copies' ramp gives a
one-sample spike in these currents at its breakpoints.

Figures from ``signoff sim signoff/larkpll.toml pump --corner X -j 1``, schematic, with ICP from the
bias block's V/R branch, the detector with the NOR reset (128 MOS) and the pump of 45 MOS:

================================ =================== =================== ===================
Figure                           tt                  ss_lv_hot           ff_hv_cold
================================ =================== =================== ===================
SPE at 0.35, 0.575, 0.80 V, ps   -3.9, 0.3, 5.0      -11.1, -1.1, 6.5    -2.4, 1.4, 3.6
UP at 0.35, 0.575, 0.80 V, uA    509, 507, 500       460, 458, 449       579, 578, 570
DN at 0.35, 0.575, 0.80 V, uA    498, 503, 506       450, 459, 462       561, 566, 569
Worst mismatch, %                2.1                 2.9                 3.1
Icp under slew, %                4.4                 4.9                 4.2
Source drain at 0.80 V, V        0.80 to 0.87        0.82 to 0.87        0.79 to 0.87
Sink drain, lowest, V            0.192               0.174               0.209
Charge at -100, -50, 0 ps, fC    -48.0, -25.8, -1.0  -43.4, -23.0, -0.5  -54.2, -29.3, -1.4
Charge at +50, +100 ps, fC       25.3, 50.8          23.2, 46.6          28.4, 57.3
Charge gain, uA                  497                 452                 562
Charge gain against DC UP, %     2.0                 1.2                 2.8
Detector width gain              1.01                1.02                1.01
Pump gain against width, uA      493                 444                 558
Source drain rise, V             0.027               0.023               0.033
Sink drain fall, V               0.014               0.022               0.004
Enable settling, ns              0.4                 0.8                 0.4
Charge while disabled, fC        0.004               0.048               0.002
================================ =================== =================== ===================

The correction ``spe_res_ps`` was 1.1, 1.4 and 0.8 ps. With the detector's former 125 ps pulses the
same bench read a charge gain of 886, 889 and 882 uA, 75, 94 and 53 % above DC, and a static phase
error of 0.4 to 3.3 ps.

Open-loop pump bench
   The first bench stepped DIV 12 ps either side of REF with no loop and interpolated the charge to
   zero, and its calibration pumps integrated on their own CCAL beside the main pumps. It never showed
   where a loop settles. Fix: the closed copies above, with the calibration pumps disabled and their
   followers and CCAL removed. The open copy that came back later reads the charge per cycle only,
   with VCTRL held. The bench had 1159 MOS and took 11 to 14 minutes a corner on one thread. With the
   enable copies it has 1550 MOS and took 12 to 17 minutes.

Pump bench CPU time
   The seven copies shared one deck, so each ran the whole 96 ns at a 10 ps step, and the bench
   cost 617, 743 and 527 s of CPU at tt, ss_lv_hot and ff_hv_cold (``signoff sim`` on cd178ec,
   schematic). In the locked copies alone every accepted point sat at the 10 ps ceiling (9646
   points at tt), so the edges never set the step. Fix: three decks that CI runs side by side.
   Each copy keeps its drivers, detector loads and bias copies.

   - ``pump`` (``benches/pump.sp``) keeps the three locked copies and the static copies with their
     ramp, at 10 ps over 30 cycles, and rows ``static_phase_error`` and ``pump_mismatch``. The
     locked run's own operating point now gives the DC currents at 0.35 V.
   - ``pump_open`` holds the open copy and one static UP copy at 0.575 V for the DC current. The
     run ends at 75 ns, after the last step, at trtol = 1 under a 40 ps ceiling.
   - ``pump_enable`` holds the three enable copies. Their DC currents come from the held copies
     themselves, at an operating point with EN high. The run ends 31.6 ns after EN, and the final
     level is the mean over its last 8 ns, at a 40 ps step.

   CPU in seconds (``signoff sim`` of 501edec, one deck at a time on the shared machine):

   ============ ====== ========= ==========
   Deck         tt     ss_lv_hot ff_hv_cold
   ============ ====== ========= ==========
   Before       617    743       527
   pump         374    285       291
   pump_open    74     59        74
   pump_enable  40     34        39
   After, total 488    378       404
   ============ ====== ========= ==========

   Row figures before and after (same runs, schematic):

   ============================ =============== =============== ===============
   Row                          tt              ss_lv_hot       ff_hv_cold
   ============================ =============== =============== ===============
   static_phase_error, ps       5.03, 5.04      11.10, 11.13    3.65, 3.66
   pump_mismatch, %             2.13, 2.13      2.87, 2.87      3.12, 3.12
   pump_source_drain_swing, V   0.0273, 0.0276  0.0230, 0.0227  0.0331, 0.0334
   pump_sink_drain_swing, V     0.0136, 0.0135  0.0220, 0.0218  0.0043, 0.0044
   pump_charge_gain, %          2.01, 1.56      1.23, 0.43      2.76, 2.83
   pump_enable_settle, ns       0.4, 0.4        0.8, 0.8        0.4, 0.4
   pump_disabled_charge, fC     0.004, 0.0002   0.048, 0.056    0.002, 0.0006
   ============================ =============== =============== ===============

   The charge gain moved at tt and ss_lv_hot. The open deck at a fixed 10 ps step gave 1.56 % at
   tt and 0.46 % at ss_lv_hot, so the split moved it and not the step. The fitted slope rose by
   0.46 and 0.81 % (499.3 against 497.0 uA at tt), which the row's difference from the DC current
   magnifies. In the old deck the open copy shared the EN, control and reset inverters and the
   bias copy lines with six switching copies. We have not found which of them moved the charge.

   The locked deck sets the floor. These attempts on it, in scratch copies of the split deck at tt,
   moved the static phase error:

   - A 40 ps step at the default trtol read 2.20 against 5.04 ps, with a correction of 7.7 ps.
   - trtol = 1 under a 40 ps ceiling read 4.75 ps and took 215 s against 358 s at 10 ps.
   - trtol = 1 under a 20 ps ceiling read 4.87 ps, and -3.65 against -3.94 ps at 0.35 V, in 227 s.
   - Fewer cycles did not hold from the old start, which the held start below mends. The estimate
     at 0.80 V still fell by about 0.02 ps a cycle at cycle 29, from 5.47 ps at cycle 16, so 20
     cycles would have read 5.42 ps.

   An 80 ps ceiling on the open deck was no faster than 40 ps and moved the charges by up to 0.4 fC.

Locked pump deck CPU time
   The locked deck ran 30 reference cycles at a fixed 10 ps step and took 374, 285 and 291 s of
   CPU at tt, ss_lv_hot and ff_hv_cold. Most of that was start-up. While the pumps settle from
   the operating point, the first pulses of each pump carry a few fC more than in lock, so the
   loop's first correction reached 6 ps at 0.80 V and its tail through C1 (R C1 = 64 ns) still
   moved the estimate at cycle 29. A scratch run at tt with every DIV started at its 30-cycle lag
   saw a first correction of 3.5 ps, so the start-up charge sets the length and not the starting
   lag. Fix:

   - PRESET holds every VCTRL at its level for the first five cycles (``nacq``) and falls at
     17.0 ns. The bench drives it through two inverters, as it does RST.
   - The run pauses at 16.8 ns. The net charge of the last two held cycles over the UP current at
     that level gives the lag offset of each copy (``preset_035_ps``, ``preset_0575_ps`` and
     ``preset_080_ps``), and ``vshiftN`` moves that copy's DIV by it while REF and DIV are high.
   - The loop then runs closed, and the estimate is taken as before over the last two of 11
     cycles. The run ends at 35.4 ns, still at a fixed 10 ps step.
   - The static copies stay at 0.35 V through the locked run. Their 15 mV/ns slew moved to
     ``pump_slew`` (``benches/pump_slew.sp``) with the bias block and the ICP mirror alone. No row
     uses ``icp_slew_pct``, so CI does not run that deck.

   After the release the estimate settles by itself and not through the bench loop. In 14-cycle
   scratch runs at tt the 0.80 V estimate read 5.15, 5.10 and 5.08 ps at cycles 10 to 12 with the
   bench gain of 1.2 GHz/V, and 5.14, 5.10 and 5.08 ps with twice that gain. An 18-cycle run
   reached 5.02 ps at cycle 17 with a correction of 0.04 ps. Fewer held cycles give a poorer
   start. With three, the 0.80 V offset read 2.8 ps and the estimate was still 5.22 ps at cycle 17.
   ``.options klu`` gave the same figures in the same time.

   CPU in seconds (``signoff sim``, one deck at a time, schematic). Before is the 30-cycle deck of
   480c451, after is 795bcbe (``pump``) and 2a62d0a (``pump_slew``, which CI does not run):

   ============ ====== ========= ==========
   Deck         tt     ss_lv_hot ff_hv_cold
   ============ ====== ========= ==========
   pump before  374    285       291
   pump after   131    133       147
   pump_slew    26     39        39
   ============ ====== ========= ==========

   Figures before and after (same runs, schematic):

   ============================ =============== =============== ===============
   Figure                       tt              ss_lv_hot       ff_hv_cold
   ============================ =============== =============== ===============
   SPE at 0.35 V, ps            -3.94, -3.97    -11.13, -11.23  -2.37, -2.37
   SPE at 0.575 V, ps           0.32, 0.46      -1.00, -0.88    1.36, 1.42
   SPE at 0.80 V, ps            5.04, 5.19      6.46, 6.64      3.66, 3.78
   static_phase_error, ps       5.04, 5.19      11.13, 11.23    3.66, 3.78
   spe_res_ps                   1.14, 0.18      1.45, 0.66      0.78, 0.15
   pump_mismatch, %             2.13, 2.13      2.87, 2.87      3.12, 3.12
   icp_slew_pct                 4.44, 4.44      4.94, 4.94      4.19, 4.18
   ============================ =============== =============== ===============

Icp followed the VCTRL slew
   A 225 mV step of the static copies' level in 1 ns left UP at 614 uA against 539 uA at DC 14 ns
   later (tt), and a 15 mV/ns ramp at ss_lv_hot moved DN by up to 26 % and UP by up to 13 % (hand
   ngspice runs of the two static copies, outside CI). The cascode gates sit on IREF, and the L 1u
   cascodes, with 2.2 pF of gate each and near triode at low VCTRL, pulled IREF with every move of OUT and DUMP. IREF then took tens of ns to return. Fix: the
   cascodes and their replicas are L 0.26u (0.2 pF of gate), and xrref is 7.0 kohm so that the mirror
   drain stays near 0.2 V. The same ramp now moves Icp by under 5 % outside its DC range. The loop's
   first correction slews VCTRL at a similar rate, so this also shaped the loop's large-signal
   response.

UP stronger than DN
   With ICP from the bias block's V/R branch and the short cascodes, UP exceeded DN by 4.1 % at 0.35 V
   at tt and ss_lv_hot. Fix: the source ratio went from 87/8 to 85/8 against 84/8 for the sink.

Operating point failed
   The pump bench's operating point failed at ss_lv_hot in some runs and not in others of the same
   deck, after the kit's bipolar model reported a NaN in its temperature limiting and every stepping
   method failed. Starting values for the dump followers' nodes held it at ss_lv_hot but broke tt
   once the detector was trimmed, and holding VCTRL through the filter's PRESET switch in place of
   ``.ic`` did not help. Fix: RST holds the three detectors through the operating point and falls
   0.15 ns into the run. The operating point then converged at tt and ss_lv_hot with the trimmed
   detector, with or without the starting values, so the bench keeps none.

Operating point at the crossings (open)
   The operating point fails at the slow, cold crossing (ss, 1.14 V, -40 C), also with the RST fix.
   At the fast, hot crossing (ff, 1.14 V, 125 C) it failed before the RST fix, and the bench has not
   been run there since, so it has no figure at either crossing.

Pump slow to start after EN
   EN opened switches in series with the source and sink mirrors (xpse, xnse), so the mirrors stopped
   while the pump was disabled. After EN rose their gates took over 25 ns to settle (PMOS gate 743 to
   658 mV at tt, scratch run), while the loop bench's run 2 steps REF about 10 ns after PUMP_EN, and
   the whole transistor deck found no operating point at ss_lv_hot with PUMP_EN high from the start.
   Fix: the series switches are always on, matching their replicas in the references, and EN gates
   the first stage of each drive (a NAND with UP and with DN). With EN low both switch pairs rest on
   DUMP, so the mirrors keep their current and the dump follower takes only the difference of the two.
   In the pump bench the held currents stay within 1 % from 0.4, 0.8 and 0.4 ns after EN at tt,
   ss_lv_hot and ff_hv_cold, and at most 0.05 fC reaches OUT over eight disabled cycles (rows
   ``pump_enable_settle`` and ``pump_disabled_charge``). The limit of 1 fC is the charge of 2 ps of
   Icp, a tenth of the static phase error limit. The bench's operating point converged at every
   corner with EN high from the start on the locked, open and static copies. A hand ngspice run of
   the loop bench's whole transistor deck at ss_lv_hot with PUMP_EN held high from the start also
   found its operating point. The loop bench itself has not been run again with this pump.

Static phase error rose with the trimmed detector
   With the detector of 156 MOS the bench read 1.3, 4.8 and 2.8 ps at tt, ss_lv_hot and ff_hv_cold.
   With the trimmed detector, whose outputs are one stage shorter and weaker, it read 14.0, 19.8 and
   8.2 ps with DIV early at every voltage, so the source's switch turned off late against the sink's.
   Fix: the pull-up on gpout went from 6u to 12u, which gave 5.6, 7.0 and 6.0 ps. The switch drive
   has been rebuilt since (next entry).

Switch pairs off together in lock
   In lock each detector output is a pulse of about 130 ps at tt, and UPB and DNB rise slowly through
   the detector's transmission gates, so they fell only to about 0.25 V. The old drive took gpout
   from UPB and gnout from DNB, and passed runt pulses: gpout fell only to 0.5 V and gnout rose only
   to 0.7 V, while the dump switches, driven from UP and DN, turned fully off. Both switches of each
   pair were then nearly off. The source drain rose to 1.05 V at VCTRL 0.80 V and the sink drain fell
   to 0.043 V, and the charge stored on the drains went to OUT when the output switch closed. The
   bench's open copy with the old drive (the same deck run by hand at tt) read -123.7, -91.0, -18.3,
   +100.7 and +131.7 fC at offsets of -100, -50, 0, +50 and +100 ps. That is a charge gain of
   1405 uA against 507 uA DC, 1089 uA against the width difference, a source drain rise of 0.31 V
   and a sink drain fall of 0.18 V. A scratch run with finer steps gave about 4 mA between 0 and
   +20 ps, so the loop near lock had several times the gain that the model gives it.

   Fix: each switch pair is driven from the true detector output alone, and its dump switch is gated
   by its output switch. gpout follows UP through three inverters, and gpdump is a NOR of ud1 and
   gpout, so the source's dump switch opens only once gpout is low and closes from ud1 a stage
   before gpout rises. For the sink, gnout follows DN through two inverters, and gndump is a NAND of
   DN and gnout. UPB and DNB keep their inverter loads, and the UP and DN pins each carry 14 fF. In
   the bench the source drain now rises 0.044 to 0.051 V and the sink drain falls 0.014 to 0.024 V
   from idle, and at 0.80 V the source drain stays between 0.79 and 0.87 V.

Switch drive attempts
   Scratch runs at tt of one open copy with an ideal 48 uA reference, DUMP held at 0.575 V and nine
   offsets from -100 to +100 ps. The slope is that of a fit over all nine, and the zero is the offset
   of zero net charge, close to the bench's static phase error.

   ============================================ ======== ======= ========== ==========
   Drive                                        Slope    Zero    Source     Sink drain
                                                                 drain max  min
                                                uA       ps      V          V
   ============================================ ======== ======= ========== ==========
   Old, from UPB and DNB                        1526     -1.4    1.03       0.043
   Inverter and skewed gate from one node       855      -23.0   0.85       0.123
   Same, gpout pull-up 16u                      914      -14.5   0.87       0.125
   Same, ratioed holds on gpdump and gnout      1098     0.7     0.86       0.135
   Same, faster gpout, slower gate              1102     -4.0    0.85       0.166
   Gated, as built                              934      5.1     0.75       0.214
   Gated, wider stacks and 20 fF on UP          1241     4.7     0.75       0.212
   Gated, wider stacks only                     1048     2.5     0.76       0.161
   ============================================ ======== ======= ========== ==========

   Five more trims of the transmission-gate drive moved the zero by 3 ps at most. The ungated drives
   passed the short pulses but started to open the dump switch before the output switch closed, so
   the source drain still rose about 0.13 V and its stored charge added about 20 fC to every UP
   pulse. Holding gpdump low with a ratioed device cut the short UP pulses to a tenth of their
   charge (6.5 fC for 109 ps). The gated drive holds both drains, and the built sizes gave the least
   load on the detector.

Charge per cycle above the DC current
   With the gated drive the bench reads 886, 889 and 882 uA of charge gain against 507, 458 and
   578 uA DC at tt, ss_lv_hot and ff_hv_cold (the ``pump_charge_gain`` row), down from 1.40 mA at tt
   with the old drive. Three things show.

   * The detector's UP less DN width moves 1.29 to 1.48 times the offset over +-100 ps, and 1.6
     times within +-20 ps (scratch runs). Once the edges are 60 ps or more apart, the output that
     rose first falls about 25 ps after the other one, while with the edges together both fall at
     once. The rising edges follow REF and DIV within 5 ps. Any pump sees this gain, and the
     model's XSPICE detector does not have it.
   * Against the width difference the pump gives 603 to 686 uA, 19 to 32 % above DC. The short
     pulses of lock do not reach the full current. In a scratch run at tt the source gave 20 fC for
     a 101 ps UP pulse and 112 fC for 239 ps, which is 671 uA of slope, and the sink 615 uA.
   * The heavier load on UP and DN (14 fF against 8 fF) raised the detector's gain at tt from 1.30
     with the old drive to 1.39.

   The first two come from pulses that are short against the drive. In a scratch trial at tt with the
   four NMOS of the detector's reset gate at 0.5u instead of 1.6u, the pulses in lock grew from
   about 125 to 217 ps. The detector's gain then fell to 1.17 within +-20 ps and 1.0 at +-100 ps,
   and the pump's charge against width became 523 uA (source 542, sink 501), with the zero at
   -3.1 ps. The fit against offset was 574, 588 and 563 uA at tt, ss_lv_hot and ff_hv_cold, with a
   fixed 48 uA reference, for about 0.50 mA DC. The drains held as with the built detector.

   The longer pulses alone left the detector's gain above 1 near zero offset. With the edges 25 ps
   or more apart, the later output rose 6 to 12 ps late against the earlier one, because the reset
   gate's output fell while its later input was still rising and coupled back into it. Scratch runs
   at tt and ss_lv_hot of one open copy with a fixed 48 uA reference and nine offsets, fitted over
   the five offsets of the bench, gave these errors against the DC UP current:

   ============================================== ======== ======= =========
   Reset path                                     Pulse in Error   Error
                                                  lock, tt tt      ss_lv_hot
                                                  ps       %       %
   ============================================== ======== ======= =========
   NAND on upq and dnq, NMOS 0.5u                 205      +8.5
   NAND, two inverters after it, L 0.13u          225      +9.3
   NAND, two inverters after it, first at L 0.3u  310      +3.0    +5.8
   Own inverters, NOR, three inverters            335      -3.6    -2.7
   Own inverters, NOR, one inverter               265      -2.3
   ============================================== ======== ======= =========

   The third row in the pump bench read +3.4 % at tt, but its static phase error was -12.3 ps at
   0.35 V, against +0.1 ps with the 125 ps pulses. Fix: the last row. The detector reads upq and dnq
   through small inverters of its own into a NOR, so the reset gate's swing no longer reaches the
   output path, and its pulses in lock are 269, 380 and 195 ps at tt, ss_lv_hot and ff_hv_cold (pfd
   bench). The pump bench now reads 497, 452 and 562 uA of charge gain against 507, 458 and 578 uA
   DC, within 2.0, 1.2 and 2.8 % (CI run of ec1fd80). The phase detector's entries give its other
   figures.

Static phase error with the longer pulses
   With the NOR detector the pump bench read -21.7, -11.2 and -4.6 ps at 0.35, 0.575 and 0.80 V at
   ss_lv_hot. Scratch runs of the pump alone at ss_lv_hot, with UP or DN pulses on their own, gave
   192.0 fC for a 370 ps UP pulse against 185.7 fC for DN, and from 170 to 370 ps the source's charge
   rose at 586 uA against 535 uA for the sink, for 510 uA DC. The source's current overshoots to about
   585 uA just after its switch closes and takes some 200 ps to settle, so equal long pulses favour UP.
   Four times the decoupling on pgate moved the 370 ps charge by under 0.1 fC, so the overshoot does
   not come from the mirror gate. The net charge of equal pulses of 370, 270 and 200 ps (about the
   pulses of lock at ss_lv_hot, tt and ff_hv_cold) was +6.3, +4.0 and +1.9 fC. Fix: the pull-up of gpout went from 8u to 12u, so the source's switch opens
   earlier, and the same runs gave +0.9, +0.2 and -0.8 fC. The bench then read -11.1, -1.1 and
   +6.5 ps at ss_lv_hot. The remaining spread is the DC mismatch over the longer overlap. The
   overshoot itself is not mended, and the charge per cycle holds because it is the same on every
   pulse of the fit.

   With 380 ps of overlap at ss_lv_hot, each 1 % of UP to DN mismatch costs about 3.8 ps of static
   phase error, against 1.2 ps for the 120 ps overlap of the architecture's budget, so 5 % of
   mismatch would no longer fit under 20 ps. The corners hold with their own mismatch of 2.1 to
   3.1 %. The held mismatch over the seeds and the pump bench over them at ss_lv_hot follow in
   "Held mismatch over the seeds".

Held mismatch over the seeds
   The ``pump_dc`` bench (``benches/pump_dc.sp``) holds the main pump, its dump follower and the bias
   block at DC. ICP and IFOL_CP come straight from the bias block as on the chip, and its other
   outputs go into the pump bench's diode loads. One source selects UP or DN through inverters, and
   the source on VCTRL steps through 0.35, 0.575 and 0.80 V in each direction. Both directions run on
   the same pump instance, so a seed acts on both currents as it would on the chip. The row
   ``pump_seed_mismatch`` holds the largest magnitude of I_UP - I_DN over their mean at the three
   voltages (``seed_mismatch_pct``) over ten seeds at each corner.

   In lock the net charge per cycle is zero, so an UP to DN mismatch m moves the static phase error
   by the reset pulse times m. We split the pump bench's error at each voltage into that term and a
   remainder c = SPE + pulse x m, where m is the signed mismatch of its own static copies. The error
   then stays under 20 ps while m of either sign is at most (20 - largest c) / pulse in magnitude.
   Figures from the pump and model benches of the CI run of aadb1b2 (schematic):

   ============ ======== ====================== ==============
   Corner       Pulse    c at 0.35, 0.575,      Allowed m
                ps       0.80 V, ps             %
   ============ ======== ====================== ==============
   tt           269.5    1.8, 2.7, 2.1          6.4
   ss_lv_hot    382.1    -3.0, -1.5, -4.3       4.1
   ff_hv_cold   195.4    3.7, 5.2, 3.9          7.6
   ============ ======== ====================== ==============

   ss_lv_hot sets the row's limit, which is rounded down to 4.0 %. Taking the whole 11.2 ps off the
   20 ps would count the systematic mismatch twice, and the pump without mismatch (2.94 % at
   ss_lv_hot) would then fail.

   Figures from ``signoff sim signoff/larkpll.toml pump_dc --corner X -j 2 --samples 10`` on 4fde75f,
   and ``--samples 0`` for the column without mismatch (schematic). CPU is the user time of the ten
   seeds on the shared machine:

   ================================ =================== =================== ===================
   Figure                           tt                  ss_lv_hot           ff_hv_cold
   ================================ =================== =================== ===================
   UP less DN without mismatch, %   +2.12, +0.79, -1.19 +2.13, -0.22, -2.94 +3.12, +1.95, +0.08
   Sigma of the seeds' shift, %     1.40                1.17                1.59
   Worst of ten seeds, %            4.90 (seed 9)       4.61 (seed 6)       6.23 (seed 9)
   Seeds over 4.0 %                 1                   2                   4
   Estimated worst SPE, ps          11.5                19.7                8.4
   CPU for ten seeds, s             22                  26                  60
   ================================ =================== =================== ===================

   The row misses at every corner. A seed moves the mismatch by the same amount at all three
   voltages (within about 0.1 point), so the random part is an offset on top of the systematic slope. The
   slope comes from the output conductance of both sides, since from 0.35 to 0.80 V at ss_lv_hot UP
   falls by 2.3 % and DN rises by 2.8 %. The estimated worst SPE is c - pulse x m at each voltage with
   each seed's shift added to the pump bench's own mismatch. By that estimate no seed passes 20 ps,
   and seed 9 at ss_lv_hot comes within 0.3 ps. The row does not see the sign of the mismatch, which
   is why it misses where the estimate holds. ff_hv_cold takes about 6 s a seed because most sweep
   points there need gmin stepping.

   Most of the random part is the 16 um x 1 um tap xnt, which only the UP current passes through
   (xnr cancels between the two directions). A hand ngspice run of the same ten seeds at ss_lv_hot
   with the mismatch of xnt turned off (``mm_ok=0``, scratch copy of the cell) gave a sigma of 0.68 %
   against 1.17 %.

   The pump bench itself was run once over the same ten seeds at ss_lv_hot (``signoff sim ... pump
   --corner ss_lv_hot -j 2 --samples 10`` on 7b99ce0, schematic, 2065 s of CPU for eleven runs). Its
   static phase error ranged from 4.0 to 27.9 ps, and two seeds passed 20 ps (22.1 and 27.9 ps).
   That spread is about twice what the pump's held mismatch explains. A scratch deck of the detector
   alone at ss_lv_hot, with REF and DIV on one driver and 20 fF on each output, gave an UP less DN
   pulse width of -16.0 to +17.7 ps over the ten seeds (sigma 8.7 ps, -0.26 ps without mismatch). The
   detector's random asymmetry is therefore the larger share, and no row holds it yet. With the
   mismatch of the two input buffer stages turned off (their first NMOS is 0.3 um x 0.13 um) the
   sigma fell to 4.6 ps, while the precharged halves, the reset gate or the output stages left it at
   8.6 to 11 ps.

   We mended the pump in four trials on ``ip/cp.sp``. Each longer mirror was sized from the gm/ID
   tables at the same W/L, so its saturation voltage stays as it was (0.21 V for the NMOS and
   0.23 V for the PMOS at ss_lv_hot, at L 1u and L 2u alike). The first two trials were changes on
   d5983e8 that were not committed. Each was run with ``pump_dc`` at ``--samples 0`` at every
   corner and at ``--samples 10`` (ss_lv_hot alone for the first), schematic:

   #. The NMOS mirror family (xnr, xnt and xns) went from L 1u to L 2u at twice the width, for four
      times the area. Without mismatch the bench read +2.32, -0.32 and -3.33 % at ss_lv_hot, +1.93,
      +0.83 and -1.09 % at tt and +2.88, +1.94 and +0.14 % at ff_hv_cold. The sigma at ss_lv_hot
      fell from 1.17 to 0.82 %, but the worst seed read 4.76 % (seed 6), so the row still missed.
      The sink's slope grew. At L 2u the mirror gate sits 39 mV lower at ss_lv_hot (0.347 against
      0.386 V), and the cascode on IREF follows it, so the sink's drain fell from 0.195 to 0.175 V
      at VCTRL 0.35 V and went further into triode.
   #. The PMOS source family (xpr and xps) went to L 2u in the same way as well. UP then fell by 1.7 %
      instead of 2.4 % across the window at ss_lv_hot. The worst seeds were 3.63, 3.81 and
      4.44 % at tt, ss_lv_hot and ff_hv_cold (seed 9 at each), with sigmas of 0.79, 0.76 and
      0.90 %, so ff_hv_cold missed.
   #. On top of the second, the devices that only UP passes through run at four times the
      reference current. The tap's cascode, switch replica and mirror (xntc, xnts and xnt) and the
      PMOS diode and its enable replica (xpr and xpre) each have four times the fingers of their
      reference, and the shared enable replica xnre is sized for 250 uA. xps keeps 85 fingers,
      which gives 531 uA as before. This trial met the row's 4.0 % at every corner (ed4e3c3).
   #. On top of the third, the PMOS diode and source (xpr and xps) went back to L 1u at the same
      W/L, while the NMOS family stays at L 2u and the tap at four times the reference current.
      This trial is kept (cb47b05), although it misses the row at ss_lv_hot (see below).

   The second trial was taken apart at ss_lv_hot in hand ngspice runs of its ten seeds, with the
   mismatch of a few devices turned off (``mm_ok=0``) in scratch copies of the run folder's cells:

   ========================= =====================
   Mismatch off              Sigma at 0.35 V, %
   ========================= =====================
   None                      0.757
   xntc                      0.527
   xntc and xnts             0.426
   xnt                       0.567
   xpr and xps               0.777
   xpre and xpse             0.687
   ========================= =====================

   The tap's 8u x 0.26u cascode was the largest share once xnt had grown. The mirrors sit near
   triode at ss_lv_hot, so the offset of the cascode moves the mirror drain and with it the
   current. The 1u replica switch xnts and the PMOS enable replica xpre add the rest.

   The tap's replicas must keep the fingers of their references. A first try of the third trial
   with xnts as one 4u finger and xpre as one 32u finger read 8.8 % more UP at ss_lv_hot. The
   single finger of xnts dropped 11 mV less than the 1u fingers it replaced, and that of xpre
   9 mV more than the 8u finger, so the tap's drain rose and pgate fell by about 9 mV each.

   Figures from ``signoff sim signoff/larkpll.toml pump_dc --corner X -j 1 --samples 10`` on
   ed4e3c3, and ``--samples 0`` for the row without mismatch (schematic). The estimated worst SPE is
   taken as above, with c from the pump bench runs in the next table:

   ================================ =================== =================== ===================
   Figure                           tt                  ss_lv_hot           ff_hv_cold
   ================================ =================== =================== ===================
   UP less DN without mismatch, %   +1.76, +0.76, -0.65 +2.31, -0.23, -2.67 +2.40, +1.57, +0.27
   Sigma of the seeds' shift, %     0.39                0.37                0.45
   Worst of ten seeds, %            2.42 (seed 5)       3.16 (seed 2)       3.12 (seed 5)
   Seeds over 4.0 %                 0                   0                   0
   Estimated worst SPE, ps          5.8                 14.9                3.1
   CPU for ten seeds, s             25                  25                  72
   ================================ =================== =================== ===================

   The benches that the pump feeds were run once a corner on the netlist of ed4e3c3 (``signoff
   sim ... BENCH --corner X -j 1``, schematic). The figures before are those of the CI run of
   aadb1b2, whose pump is the one the trials started from:

   ============================ =============== =============== ===============
   Row, before and after        tt              ss_lv_hot       ff_hv_cold
   ============================ =============== =============== ===============
   static_phase_error, ps       5.19, 4.00      11.23, 12.46    3.78, 1.68
   pump_mismatch, %             2.13, 1.80      2.87, 2.64      3.12, 2.40
   pump_source_drain_swing, V   0.0276, 0.0131  0.0227, 0.0104  0.0334, 0.0164
   pump_sink_drain_swing, V     0.0135, 0.0036  0.0218, 0.0027  0.0044, 0.0036
   pump_charge_gain, %          1.56, 1.63      0.43, 0.08      2.83, 2.41
   pump_enable_settle, ns       0.4, 0.4        0.8, 0.8        0.4, 0.4
   pump_disabled_charge, fC     0.0002, 0.0002  0.056, 0.055    0.0006, 0.0006
   CPU after, s (pump)          155             186             160
   CPU after, s (open, enable)  66, 53          68, 48          99, 50
   ============================ =============== =============== ===============

   The static phase error at 0.80 V moved from +5.19, +6.64 and +3.78 ps to -2.05, -1.48 and
   -1.34 ps at tt, ss_lv_hot and ff_hv_cold, and at 0.575 V by about -2 ps, while the pump's own
   mismatch there moved little. The remainder c of the limit's derivation is now +0.9, +0.1 and
   -3.7 ps at tt, -3.3, -3.7 and -11.6 ps at ss_lv_hot and +3.0, +2.6 and -0.8 ps at ff_hv_cold
   (0.35, 0.575 and 0.80 V). With that c, the symmetric rule would allow only 2.2 % at ss_lv_hot,
   but the mismatch there is negative at 0.80 V and takes the error back towards zero, so the
   signed estimate above stays at 14.9 ps. Most of the shift comes from the longer source. A
   scratch run of the pump bench at tt with xpr and xps back at L 1u and everything else as kept
   (uncommitted, on d62c7b3) read +4.10 ps at 0.80 V, so c there was +0.4 ps, against +2.1 ps
   before and -3.7 ps as kept. We have not looked further into the source's transient.

   The tap draws 150 uA more from VDD than before, about 0.18 mW at tt.

   The model bench failed at tt on ed4e3c3 with "the pump sweep returned the wrong number of
   points". ngspice's note on gmin stepping for the DN sweep had landed inside a printed row of
   the UP sweep, because its stdout was block-buffered into the same log as its unbuffered
   stderr. The pump's new netlist only moved where the block boundary fell. The command benches
   now run ngspice line-buffered (1e6ec3b), as signoff does.

   On 1e6ec3b the model bench at tt (``signoff sim ... model --corner tt -j 1``, schematic, 378 s
   of CPU) read a lock time of 2.248 us as in the CI run of aadb1b2, with the pump at 518.9 uA UP
   and 515.0 uA DN against 514.4 and 510.5 uA. The loop and calibration benches were not run on
   this pump.

   The pump bench was run again over the same ten seeds at ss_lv_hot (``signoff sim ... pump
   --corner ss_lv_hot -j 2 --samples 10`` on 4d02e8b, schematic, 1815 s of CPU for eleven runs).
   Its static phase error ranged from 2.5 to 26.8 ps, and seeds 5 and 7 passed 20 ps (24.4 and
   26.8 ps, against 22.1 and 27.9 ps with the old pump). The seeds' spread is still set by the
   detector's random asymmetry, which the halved pump mismatch does not reach.

   The third trial moved the static phase error at 0.80 V further than its DC mismatch explains,
   so the row's limit was derived again for the third and fourth trials. The rule is the one above,
   now taken at every corner. At each of the three voltages the pump bench gives
   c = SPE + pulse x (UP - DN) / mean from its own static copies, and the limit is the least over
   the corners of (20 ps - largest magnitude of c) / pulse, rounded down to 0.1 %. The pulse is
   269.5, 382.1 and 195.4 ps at tt, ss_lv_hot and ff_hv_cold (model bench, CI run of aadb1b2, and
   269.5 ps at tt again on cb47b05). Neither the detector nor the pump's drive changed between
   those runs.

   The pump bench ran once a corner for each trial (``signoff sim ... pump --corner X -j 1``,
   schematic), on ed4e3c3 for the third and cb47b05 for the fourth:

   ============ ====================== ====================== ========== ==========
   Corner       c, trial 3, ps         c, trial 4, ps         Allowed %, Allowed %,
                (0.35, 0.575, 0.80 V)  (0.35, 0.575, 0.80 V)  trial 3    trial 4
   ============ ====================== ====================== ========== ==========
   tt           +0.9, +0.1, -3.7       +1.3, +0.9, +0.4       6.04       6.94
   ss_lv_hot    -3.3, -3.7, -11.6      -1.9, -1.6, -4.4       2.21       4.09
   ff_hv_cold   +3.0, +2.6, -0.8       +3.1, +3.0, +2.4       8.69       8.63
   ============ ====================== ====================== ========== ==========

   The limit is 2.2 % for the third trial and 4.0 % for the fourth, both set at ss_lv_hot. Back
   at L 1u the source leaves c at 0.80 V near where it was before the trials (-4.3 ps on aadb1b2).

   Figures from ``signoff sim signoff/larkpll.toml pump_dc --corner X -j 1 --samples 10`` on
   cb47b05, and ``--samples 0`` for the row without mismatch (schematic). The estimated worst SPE is
   taken as before, with c from the fourth trial's pump bench runs:

   ================================ =================== =================== ===================
   Figure                           tt                  ss_lv_hot           ff_hv_cold
   ================================ =================== =================== ===================
   UP less DN without mismatch, %   +1.63, +0.53, -1.40 +2.00, -0.66, -3.68 +2.57, +1.64, -0.16
   Sigma of the seeds' shift, %     0.47                0.43                0.53
   Worst of ten seeds, %            2.36 (seed 5)       4.35 (seed 2)       3.37 (seed 5)
   Seeds over 4.0 %                 0                   3                   0
   Estimated worst SPE, ps          5.9                 12.5                4.0
   CPU for ten seeds, s             21                  23                  53
   ================================ =================== =================== ===================

   Neither trial meets the limit derived for it. The third misses 2.2 % at every corner, by 0.96
   point at ss_lv_hot (3.16 %), and the fourth misses 4.0 % at ss_lv_hot alone, by 0.35 point
   (4.35 %). We keep the fourth, which comes closer, and the row fails at ss_lv_hot. At 0.80 V and
   ss_lv_hot, UP falls by 2.4 % across the window with the source at L 1u against 1.7 % at L 2u,
   so the pump without mismatch reads -3.68 % against -2.67 %. The smaller source area also raises
   the seeds' sigma from 0.37 to 0.43 %. Every seed's estimated error stays under 20 ps, because
   at 0.80 V the negative mismatch moves the error back towards zero.

   The benches that the pump feeds were run once a corner on cb47b05 (``signoff sim ... BENCH
   --corner X -j 1``, schematic). The figures before are those of ed4e3c3 above:

   ============================ =============== =============== ===============
   Row, before and after        tt              ss_lv_hot       ff_hv_cold
   ============================ =============== =============== ===============
   static_phase_error, ps       4.00, 4.10      12.46, 9.87     1.68, 2.69
   pump_mismatch, %             1.80, 1.68      2.64, 3.63      2.40, 2.58
   pump_source_drain_swing, V   0.0131, 0.0269  0.0104, 0.0226  0.0164, 0.0327
   pump_sink_drain_swing, V     0.0036, 0.0033  0.0027, 0.0026  0.0036, 0.0032
   pump_charge_gain, %          1.63, 1.28      0.08, 0.71      2.41, 2.49
   pump_enable_settle, ns       0.4, 0.4        0.8, 0.8        0.4, 0.4
   pump_disabled_charge, fC     0.0002, 0.0002  0.055, 0.055    0.0006, 0.0006
   CPU after, s (pump)          139             154             141
   CPU after, s (open, enable)  89, 40          73, 40          75, 54
   ============================ =============== =============== ===============

   On cb47b05 the model bench at tt (``signoff sim ... model --corner tt -j 1``, schematic, 398 s
   of CPU) read a lock time of 2.248 us as before, with the pump at 517.7 uA UP and 515.0 uA DN and
   a reset pulse of 269.5 ps. The loop and calibration benches were not run on this pump.

Device count
   ``cp`` has 45 MOS. The gated drive added six to the 37 of the old drive, and the enable NAND
   stages four more in place of the two of the EN inverter. The other devices each set a bias, match
   one, or give each detector output the same load.

Calibration detector
--------------------

The calibration bench (``benches/detector.sp``) powers up the detector with the bias, the preset
follower and the loop filter, runs REF from power-on as on the chip, and after 100 cycles runs ten
measurements of 43 reference cycles with the real phase detector. Cases 1 to 8 put the first DIV
edge 0.4 ns either side of REF at e = 0, +-0.6 % and +-0.9 %, and cases 9 and 10 slip at +-5 %. The
window edges are where the least-squares line of the reading against the error meets the selected
taps, and the decision margin is the least distance of a reading from the tap that it must not
cross.

The figures below come from the CI run of ec1fd80 (schematic, no mismatch), with ``calfollower`` on
VC, 22 units in ``ccal``, the committed ``calpump`` and the detector's longer reset (Phase detector,
"Reset too short for the pump"). The first comparator sample comes at 0.46 us, before the
sequencer's first, which waits 0.51 us to start.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_lv_hot
     - ff_hv_cold
   * - Start-phase spread (mV)
     - 4.90
     - 5.50
     - 4.96
   * - Reading at zero error (mV)
     - 2.66
     - 3.95
     - 3.21
   * - Polarity mismatch (%)
     - 1.91
     - 3.64
     - 3.95
   * - Gain (mV per %)
     - 131.7
     - 121.3
     - 140.5
   * - Window edges, slow and fast (%)
     - 0.767, 0.760
     - 0.798, 0.772
     - 0.732, 0.770
   * - Wrong decisions
     - 0
     - 0
     - 0
   * - Decision margin (mV)
     - 14.5
     - 10.6
     - 14.0
   * - VCTRL and threshold error at the first sample (mV)
     - 2.11, 0.33
     - 3.50, 0.64
     - 1.88, 0.33

With the detector's shorter reset the same bench read polarities 1.28, 5.16 and 1.14 % apart, a
gain of 135.1, 127.4 and 142.2 mV per percent and window errors of 0.017, 0.026 and 0.012 %
(signoff sim). The longer reset lowered the gain by 3 to 5 %, so the slow window edge at ss_lv_hot
is now 0.048 % from 0.75 %, close to the row's 0.05 %.

Reading gain low
   The deck read 113.6 mV per percent at tt against Vref (Cs/CCAL) 256 = 133.6 mV, so the window
   edges sat near 0.85 %. An AC run of each block on its own copy of VC at 0.6 V put 120 fF on the
   dump follower's 40 um by 2 um input pair, 42 fF (80 fF at 0.45 V) on the comparators, 8 fF on the
   idle pump and 16 fF on ``ccal``'s switch and wire. Fix: the calibration dump uses its own
   ``calfollower``, whose input pair has a tenth of the gate area (24 fF with the pump), and ``ccal``
   has 22 units instead of 23, which takes up the rest and Ical's 4 % excess. The window edges now
   lie within 0.026 % of 0.75 % at the three corners.

Dump follower offset
   With the pump idle, DUMP sat 1.5 mV above VC at tt and 3.1 mV at ss_lv_hot on ``follower``, and
   every pulse then shares that step on the source and sink drains with CCAL. ``calfollower`` has a
   mirrored class-A sink sized for the pump's 16 uA and holds DUMP within 0.4 mV of VC from 0.45 to
   0.75 V at the three corners. With it the reading at zero error fell from 3.3 to 2.1 mV at tt.

Unequal polarities (open)
   At e = 0 the detector gives a long pulse on one output and a reset-width pulse on the other every
   cycle, and the reversal at cycle 16 swaps the two between source and sink. The reading is then
   the source's charge for both pulses less the sink's, so a fixed charge per pulse counts twice and a
   DC mismatch about 1.75 times (0.55 ns and 0.15 ns pulses against their 0.4 ns difference). Ideal,
   isolated pulses have neither amplification, which fits the 0.7 % that they showed at ss_lv_hot.

   We measured the pump in two scratch decks under ``build/cal`` (schematic, ideal 16.3 uA into
   IREF). The first runs the real ``pfd``, ``calpump``, ``calfollower`` and ``ccal`` through the
   bench's sequence with DIV 0.4 ns late and early at e = 0. The second holds OUT at VPRE and 0.1 V
   either side and integrates the charge per cycle of each polarity. Three causes showed:

   * The balance moved 2.6 to 3.1 % over the 0.2 V that VC covers, at every corner, with the source
     ahead at low VC. An L 2u source took more than half of that away.
   * In charge over DC current, the source's pulses were 17 ps longer than the sink's at ss_lv_hot
     and 3 to 10 ps at tt. The 0.4u pull-up on gpout was part of that, and it acted most at ss_lv_hot.
   * EN switched the mirrors on one reference cycle before release, and the first pulses of a
     measurement came out short. With an L 2u source they lost up to a third of their charge at
     ss_lv_hot, which gave -6.2 % in the case that starts on the source.

   The trial that met the balance in the bench changed five things. The source and its reference
   are L 2u. The mirrors run into DUMP all the time, and EN only enables the polarity muxes, whose
   nodes are held so that the output switches stay off and the dump switches on while EN is low. The
   gpout pull-up is 2u, the sink switches and their replicas are 1u, the gate that passes gnout is
   0.25u and 0.5u, and the coarse source fingers are 1.335u against the reference's 1.34u. The
   scratch deck gives the following, with the source ahead positive. A star marks a case that
   opened its run. Its first pulse came out short in every version we ran, so those figures lean
   toward the side that works in the second half.

   ================================ ========= ========== ==========
   Scratch deck, e = 0, %           tt        ss_lv_hot  ff_hv_cold
   ================================ ========= ========== ==========
   Committed pump, DIV late         +0.39     +4.58      +2.43*
   Committed pump, DIV early        -1.00*    +1.52*     not run
   Trial pump, DIV late             -1.02     +0.73*     +1.17*
   Trial pump, DIV early            -0.13     -0.05      +0.13
   ================================ ========= ========== ==========

   The calibration bench (``signoff sim signoff/larkpll.toml calibration --corner X -j 1 --samples 0``,
   schematic) then gave these figures with the trial pump:

   ================================ ========= ========== ==========
   Figure                           tt        ss_lv_hot  ff_hv_cold
   ================================ ========= ========== ==========
   Polarity mismatch, %             0.60      0.37       0.42
   Start-phase spread, mV           12.18     19.18      7.27
   Reading at zero error, mV        1.35      1.02       1.42
   Window error, %                  0.026     0.020      0.012
   Wrong decisions                  0         0          0
   Decision margin, mV              18.1      12.9       18.0
   Threshold error at R9, mV        0.43      0.38       0.08
   ================================ ========= ========== ==========

   The spread broke its 10 mV limit at tt and ss_lv_hot, so the trial is not built and the committed
   pump stands. The spread comes from the +-0.9 % pairs, whose phase passes through zero during the
   measurement. The scratch deck shows it too. At ss_lv_hot and +0.9 % the two release phases read
   -105.6 and -123.7 mV with the trial pump against about -106.0 and -113.5 mV with the committed
   one. In the same deck the L 2u source with the 2u pull-up, with the mirrors
   still switched by EN, read -112.9 and -123.8 mV, and the L 1u source with the 2u pull-up and 1u sink
   switches read -108.8 and -119.1 mV. A 0.5u or 0.3u gate on gnout gave 18.3 and 16.9 mV of spread.
   Each change widens the spread and running the mirrors into DUMP widens it most, which we have not
   traced yet.

   Other attempts, none built:

   * gpout pull-up 1u alone: +1.9, +0.6 and -0.9 % at ss_lv_hot with OUT held at 0.47, 0.57 and
     0.67 V.
   * Source at L 2u and 1u sink switches with the 1u pull-up: the slope over VC fell to 1.3 %, but
     the source led by 2.3, 0.8 and 2.3 % at ss_lv_hot, tt and ff_hv_cold (OUT held at VPRE).
   * The sink's output switch driven from DN through two inverters, like the source's: -2.6 % at tt
     and +4.9 % at ss_lv_hot.
   * A PMOS cascode under OUT and DUMP, with the source switches at the mirror drain: the source led
     by 11 to 12 % at tt and ss_lv_hot. The cascode source fell 0.2 V between pulses and the mirror
     drain moved 80 mV, so each reset-width pulse gained about 0.6 fC.
   * EN gated into the first buffer stage (NOR and NAND): the source led by 5.3 to 8.0 % at
     ss_lv_hot. The mux selects carry EN instead.
   * The gate that passes gnout at 0.5u and 1u, with 1.32u coarse source fingers: 0.5u gave -1.22 and
     -0.86 % at tt and +0.84 and +0.05 % at ss_lv_hot (late and early), 1u gave +5.0 % at tt and +13
     to +15 % at ss_lv_hot, and 0.3u gave -2.0 and -1.4 % at tt and -0.7 and -1.5 % at ss_lv_hot.

Monitor current (open)
   With MON high only the fine fingers carry current, 1 uA each way. In the first scratch deck at
   tt, run for 128 cycles with the reversal after 64, the trial pump above moved VC by -0.74 mV a cycle
   while the sink took the long pulses and by -0.08 to -0.10 mV while the source took them, and a
   measurement at e = 0 ended 52 to 53 mV below VPRE in both cases. The source's long pulse thus
   gives little more than the sink's reset-width pulse takes, the same picture as with the committed
   pump, which is still built (sink 9.6 mV and source 1.2 mV in 16 cycles at tt).

   An earlier trial put a single cascode under both sink switches, with 1u switches and the source
   trimmed. With ideal pulses it gave 0.61 against 0.59 fC per 0.55 ns pulse at every corner with MON
   high, but in the calibration bench the reading at zero error rose to 10.1 mV at tt and 21.1 mV at
   ss_lv_hot, so it was not built. The source's loss at 1 uA has not been traced, and no fix for the
   monitor was tried in this round.

Mismatch seeds at tt (open)
   ``make calibration-seeds`` with ``SEED_CORNERS=tt`` on ec1fd80 ran the ten fixed seeds (schematic).
   Four seeds made six wrong decisions, every one a +-0.9 % error read inside the window (seeds 1
   and 5 at +0.9 % from both start phases, seed 6 at -0.9 % from +0.4 ns, seed 10 at +0.9 % from
   -0.4 ns). Over the ten seeds the start-phase spread was 5.0 to 11.9 mV, the reading at zero error
   4.5 to 14.4 mV and the window error 0.027 to 0.164 %, against 4.9 mV, 2.7 mV and 0.017 % without
   mismatch. The pump's two polarities were 3.7 to 16.6 % apart, against 1.9 % without mismatch, and
   the three seeds with the largest polarity mismatch (5, 6 and 3) read the largest spreads and
   zero-error readings, so the calibration pump's random mismatch (16 uA from small mirrors) sets the
   detector under mismatch.
   Its mirrors need the area for about 1 % of polarity mismatch at three sigma, together with the
   balance of ``calpump_balance``. ss_lv_hot and ff_hv_cold were not run.

Calibration deck CPU time (open)
   We counted accepted and rejected time points and Newton iterations in each phase of the deck
   with ``rusage`` at ``stop`` points (tt, trtol = 1 throughout, 1028 s of analysis time on a loaded
   machine). Matrix load, that is the PSP evaluations, took 88 % of it, and factor and solve 7 %.

   .. list-table::
      :header-rows: 1

      * - Phase
        - Points per cycle
        - Rejected
        - Iterations
        - CPU (s)
      * - Power-up, REF low for 30 cycles and then 51 running
        - 13, then 72 to 76
        - 1010
        - 17,284
        - 70
      * - Precharge and comparator cycles, ten cases
        - 75 to 83
        - 2041
        - 33,645
        - 146
      * - Integration windows, ten of 32 cycles
        - 123 to 128
        - 10,872
        - 190,441
        - 813

   Inside a window the steps are 14 to 27 ps (quartiles) over the whole reference cycle, not only
   at the edges, and the rejections are on truncation error (itl4 = 40 left the 822 rejections of
   the power-up unchanged). The deck now runs at trtol = 1 only from half a cycle before the
   precharge switch opens until just after the reading, and at the default of 7 through power-up
   and each precharge. The control section changes trtol between ``stop`` and ``resume``, which
   ngspice 45 carries into the running transient. No reading moved by more than 0.12 mV at any
   corner, apart from the first case at ss_lv_hot (next entry). Within the same two hours on the
   same loaded machine the old deck took 1010, 913 and 1038 s of CPU at tt, ss_lv_hot and
   ff_hv_cold, and the new one 958, 843 and 953 s. The final ``signoff sim`` runs took 940, 760 and
   819 s.
   The longer REF run of the next entry costs about as much at trtol = 7 as the old power-up did at
   trtol = 1 (18,027 against 17,284 iterations up to the first release).

   The integration windows still take about 85 % of the CPU, and these attempts on them failed:

   - trtol = 3 in the windows: 741 s at tt, but the readings moved by up to 2.9 mV (+0.9 % at
     +0.4 ns) and by 1.2 mV at zero error.
   - trtol = 7 with chgtol = 1.43e-15, which leaves the tolerance on every charge under 10 fC
     where trtol = 1 put it: 1340 points over 12 integration cycles against 1503. The step is set
     mostly by those small charges in the detector, the pump and screfi's logic, not by CCAL or
     the other large capacitors.
   - REF and DIV as tanh edges of the same 40 ps without breakpoints: 52 points per cycle with REF
     alone instead of 72, but twice the rejections and 7.4 iterations a point, because the step
     then runs into each edge at full length. Each cycle took 23 % more iterations.
   - ``.options klu``: the same 18,027 iterations up to the first release, and factor and solve
     took 4.4 s against 4.5 s.

   About 13 to 16 CPU minutes a corner is therefore the floor of this deck at the accuracy that its
   rows need. At about 2.6 s a fine cycle, ten seeds take about 2.5 hours a corner, and a 160-cycle
   monitor watch on the same blocks would cost about 7 minutes a case at the same step.

   We then looked at where the steps go inside a window. A scratch deck (ngspice by hand on the tt
   deck of cd178ec with a 20-cycle wait and the +0.9 % case at -0.4 ns, schematic) took 137 accepted
   and 42 rejected points, 690 iterations and 2.7 s for each integration cycle at trtol = 1, and 72
   and 11 points, 408 iterations and 1.4 s at trtol = 7. Counted by sixteenths of the cycle from the
   REF rising edge, the extra points at trtol = 1 sit in the first eighth (27 against 13), where
   screfi connects Cs to its hold node, and in the 2 ns around the REF falling edge, where the
   detector and the pump switch (97 against 49). The quiet part between them takes 5 points either
   way.

   To see which nodes set the step, we saved every node voltage over four integration cycles of the
   same deck and took, at each accepted step, the node with the largest third-difference error
   against 1e-3 of its voltage plus 1 uV. This is only an estimate, since ngspice judges the devices'
   charges. The detector's internal nodes set 49 % of the steps, screfi's phase logic 24 % and the
   pump's switch drivers 20 %, and no single node set more than 5 %. The step follows the switching
   whose charge the reading measures, not a slow node.

   The eight cases that the rows read and the -5 % case keep about 315 cycles at trtol = 1, so
   4 CPU minutes a corner cannot be reached without changing the numerics of those windows. That is
   also where the figures are most sensitive. A shift of 0.1 mV in every reading moves a window edge by 0.0008 %,
   which is 5 % of the window error at tt.

   Three smaller changes were tried at tt:

   * The +5 % slip case at trtol = 7 throughout. Its decision comes from the slip flags and no figure
     uses its reading, which moved from 134.64 to 131.87 mV. The schedule before it is unchanged, so
     the first eight readings are exactly as before. This is built.
   * The -5 % case at trtol = 7 as well. The taps are read at its end, 0.1 ns after a REF falling
     edge, and the selected low tap moved by 0.5 mV there, so this case stays fine.
   * Each window ending 0.4 cycles after the pump stops instead of just after the reading. The e = 0
     case at +0.4 ns then read 0.43 against 0.58 mV, so the pump's turn-off belongs to the
     measurement and the windows keep their end.

   ``signoff sim`` of the calibration bench (schematic, no mismatch) gave the figures below at each
   corner, before on cd178ec and after with the +5 % case at trtol = 7. The first eight readings and
   every decision are the same in both. CPU is user time with ``-j 1`` on a machine shared with other
   runs, so it carries the load as well as the change. The two tt decks run by hand one after the
   other took 244,842 and 236,368 iterations (51,093 and 49,128 accepted points), 3.5 % fewer, and
   759 and 768 s, so the saving is about 3.5 % and the rest of the CPU row is the load.

   .. list-table::
      :header-rows: 1

      * - Figure, before and after
        - tt
        - ss_lv_hot
        - ff_hv_cold
      * - Start-phase spread (mV)
        - 4.898, 4.898
        - 5.503, 5.503
        - 4.957, 4.957
      * - Reading at zero error (mV)
        - 2.658, 2.658
        - 3.948, 3.948
        - 3.215, 3.215
      * - Window error (%)
        - 0.01694, 0.01696
        - 0.04762, 0.04761
        - 0.02036, 0.02036
      * - Wrong decisions
        - 0, 0
        - 0, 0
        - 0, 0
      * - Threshold error at R9 (mV)
        - 0.330, 0.332
        - 0.637, 0.638
        - 0.328, 0.328
      * - VCTRL error at R9 (mV)
        - 2.112, 2.112
        - 3.505, 3.505
        - 1.877, 1.877
      * - Reading at +5 % (mV)
        - 134.64, 131.87
        - 191.60, 200.33
        - 94.05, 99.13
      * - Reading at -5 % (mV)
        - -70.12, -70.13
        - -99.26, -99.12
        - -22.31, -22.31
      * - CPU (s)
        - 794, 608
        - 765, 602
        - 906, 792

First sample after power-up
   VCTRL was 6.35 mV from VPRESET at the first comparator sample at ss_lv_hot, against 5 mV,
   because REF was held low for 30 cycles and the first sample came at 0.37 us. Holding REF low for
   100 cycles gave 2.06 mV but moved the first case from 1.5 to 9.2 mV at zero error, as screfi
   still had only 51 cycles before the first release. Fix: REF runs from power-on as on the chip,
   and the first precharge starts after 100 cycles, so screfi has 109 cycles before the first
   release and the first sample comes at 0.46 us, still ahead of the sequencer's first. In a
   power-up run at ss_lv_hot (trtol = 7) the gate of screfi's output source and the IREF node of
   the pump were within 0.5 mV of their final levels by 0.25 us. VCTRL is now 2.11, 3.50 and
   1.88 mV from VPRESET at tt, ss_lv_hot and ff_hv_cold (row ``r9_vctrl_error``, calibration bench
   on cd178ec).

   Against the previous deck every reading moved by at most 0.12 mV at tt and 0.09 mV at
   ff_hv_cold. At ss_lv_hot the first case moved from 1.53 to 1.03 mV and the other nine by at most
   0.06 mV. A two-case run at ss_lv_hot that started the first precharge after 150 cycles read
   0.99 mV there, so the 0.5 mV was the old deck's unsettled start and not the schedule.

Slip flags cleared before they were read
   The deck read SLIP_UP and SLIP_DN 1.5 cycles after the window, when the divider reset had already
   cleared them, so both 5 % cases counted as wrong. Fix: the flags are read 0.1 ns before the divider
   reset rises. Both slip cases now decide correctly at the three corners.

PMOS fingers carried more current
   Splitting the source into 0.66 um fingers for the monitor cut raised its current by about 25 %
   against a reference of 5 um fingers, and the reading at e = 0 rose to 28 mV (scratch deck, tt).
   Fix: the PMOS reference uses fingers of nearly the source's width, and the NMOS reference and the
   sink share one 0.32 um finger.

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

Logic bench CPU time
   On cd178ec the logic bench took 119 s of CPU at tt, nearly all of it in the event loop of the
   behavioural analog side. Every REF rise, control read, REF fall, DIV edge and WIDE check (about
   five a reference cycle) advanced the loop filter and retuned DIV, and Icarus spends about a
   thousand instructions on each read of a module-level real and several thousand on a task call.
   Fix:

   - The analog side's tasks are static, the band table is read from arrays filled once, and the
     band frequency is looked up again only when the band, VCTRL or drift changes. This step kept
     every event time bit for bit, and a standalone run of it took 56 s.
   - Only REF falls with the divider running, DIV edges and control reads that change an analog
     control advance the filter and retune DIV. CLR and SCLR changes only clear the latches.
   - A REF rise without a CLK_LOGIC edge is booked at the fall before it, and its control read is
     dropped, because the logic and the testbench act only on CLK_LOGIC edges. The fall after that
     rise flags a control that changed in between, which fails the case.
   - A DIV edge sets the DIV frequency itself and is not retuned again.

   REF, CLK_LOGIC, control read and release times are as before. DIV edges move, because the DIV
   frequency is now held from one pump or control edge to the next. Every case keeps its verdict,
   and three take a different number of logic cycles in the whole run: search_preset12_target3 two
   fewer, loss_of_lock_slow1pct and recalibrate_after_drift one more. Run alone,
   search_preset12_target3 ends at the same femtosecond as before, so the difference comes from the
   state that the earlier cases leave behind.

   ==========  ========  ========  =====  ==============  ===========  ============
   Corner      Commit    Failures  Cases  Reset unknowns  Worst lock   CPU (s)
   ==========  ========  ========  =====  ==============  ===========  ============
   tt          cd178ec   0         327    0               2.41 us      119.7
   tt          6cefc59   0         327    0               2.41 us      33.6, 22.2
   ss_lv_hot   6cefc59   0         327    0               2.41 us      22.6
   ff_hv_cold  6cefc59   0         327    0               2.41 us      19.1
   ==========  ========  ========  =====  ==============  ===========  ============

   The figures come from ``signoff sim signoff/larkpll.toml logic --corner X -j 1`` (RTL with the
   behavioural analog side) on the shared machine, and CPU is user plus system time. The two tt runs
   of the same commit show how much the load of the machine moves it. Run alone under callgrind,
   search_preset0_target2 takes 23 % of the instructions that it took on cd178ec. The bench has no
   corner of its own, so cd178ec was timed at tt alone. With tests/faults/logic_early_lock.patch applied to
   6cefc59, logic_bench read 320 failures of 327 cases at tt in 19 s of CPU, and the reset test
   still ran.

Behavioural model
-----------------

The model bench (``python3 -m pll.model``) measures the blocks at its own corner and then runs the
behavioural loop from power-up. We take the bank from ``pll/oscfit.py``, the main pump's UP and DN
currents from rail to rail and the capacitance that the pump, dump follower and varactors add on
VCTRL, R, C1 and C2 of the loop filter with its PRESET switch, VPRESET and its follower's output
resistance, the release delay of the feedback divider from a tank-like source,
the REF to CLK_LOGIC delay, the phase detector's reset pulse and UP to WIDE delay, and the
calibration pump's slope on CCAL in each polarity with the window thresholds of ``wincmp``. The PFD
and the logic-clock divider are XSPICE, the oscillator is
``model/osc.va`` and the logic runs in d_cosim through Verilator. The worst preset band is the one
whose search takes the most readings at that corner, found from the fitted bank. The lock run stops
when the logic's locked flag rises, and a second run with a reference 5 % above the top of the bank
must end with calibration failed.

The ADC bridges that feed the PFD add up to one time step of jitter, so the lock run holds the step
to 20 ps and the phase-step run to 1 ps.

The model bench gave these figures, each from ``signoff sim signoff/larkpll.toml model --corner X -j 1``
on the schematic blocks, with the shorter block runs of "Model bench CPU time" (the same figures as
cd178ec). They are model figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst preset band
     - Readings
     - Final band
     - Calibration done
     - Lock time
     - Reference outside the bank
   * - tt
     - 1
     - 5
     - 8
     - 1.377 us
     - 2.248 us
     - 354.7 MHz, calibration failed
   * - ss_lv_hot
     - 0
     - 5
     - 11
     - 1.377 us
     - 2.222 us
     - 346.0 MHz, calibration failed
   * - ff_hv_cold
     - 14
     - 4
     - 5
     - 1.377 us
     - 2.261 us
     - 364.0 MHz, calibration failed

The band that the logic chose matched the band that the search predicts from the fitted bank at tt
and ss_lv_hot. At ff_hv_cold the search predicts band 4 and the logic ends in band 5, which also
locks within the control window. Of the lock time, 0.51 us is the sequencer's wait for the bias and VPRESET, and 0.82 us
is the 64 quiet logic cycles of the lock detector, which leaves 0.7 to 0.9 us for the search and
the acquisition.

Fixed detector timing in the model
   The XSPICE detector had a fixed reset pulse of about 130 ps and WIDE at 300 ps after UP. Once
   ``pfd``'s reset was lengthened for the pump (269, 380 and 195 ps at tt, ss_lv_hot and
   ff_hv_cold in the pfd bench), the model's WIDE would have set on every lock pulse at ss_lv_hot.
   Fix: the model bench and the loop bench's model step measure both on ``pfd`` at their corner
   (``pfd_reset_pulse_ps`` and ``pfd_wide_delay_ps``, 269 and 451 ps at tt), and
   ``model/digital.sp`` takes its reset and WIDE delays from them.

d_cosim outputs a nanosecond late
   The first d_cosim test moved every output 1 ns after its clock edge, which is d_cosim's default
   output delay. Fix: the model card sets 290 ps, the clock-to-output of sg13g2_dfrbp_1 into 23 fF in
   the kit's typical Liberty.

Verilator library named ``.so``
   vlnggen names the library after the first ``.v`` file on its command line. With SystemVerilog
   sources only, it wrote a hidden file named ``.so``. Fix: the wrapper is ``model/larkpll_cosim.v``.

Bit order of d_cosim vectors
   The nodes of a d_cosim port list map to the wrapper's vector most significant bit first, as a
   Verilog concatenation reads. The wrapper's port comments list the pins in that order.

Detector deck stopped at 132 ns
   With the supply on from the start, the calibration deck stopped on a time step too small in the
   dump follower. Fix: the supply ramps over 100 ns, as in the calibration bench.

Operating point of the loop
   Before the logic's first output, DIV_RESET sat at VDD/2 and DIV on the PFD's threshold, so every
   analog and event pass went through gmin and source stepping. Fix: the power-on reset is ORed into
   the divider hold. VC had no DC path and gets 100 Gohm to VPRE.

Pump UP read at half its current
   The first pump sweep gave 274 uA for UP against 536 uA for DN at typical. The sweep set its
   sources with ``alter`` and a brace expression, which a control section does not evaluate, so UP
   and its complement were both low and the source split between OUT and the dump node. Fix: the
   control sections take numbers only. UP now reads 514 uA and DN 511 uA at VPRESET.

VCTRL below ground
   With the pump's curves held flat outside 0.35 to 0.85 V, a loop that could not lock drove VCTRL to
   -0.53 V. Fix: the pump is swept from rail to rail in 20 mV steps, so its current falls to zero at
   the rails as the transistors' does.

Time step too small in the loop filter
   With ``loop_filter`` itself in the deck, the typical run stopped at 680.8 ns on a time step too
   small at the supply of the PRESET switch, with gear integration as with trap and with d_cosim
   declared irreversible. Fix: the model takes R, C1, C2 and the PRESET switch's resistance from an
   AC and an operating-point run of ``loop_filter`` at the corner and uses them as plain elements.
   The same run then passed that point and ran twice as fast.

Divider release spread (open)
   Five releases of the feedback divider, each a fifth of a tank period later against the tank
   than the one before, should put the first DIV fall within one tank period (100 ps). An earlier
   deck saw a spread of 362 to 618 ps at typical. The model bench now prints 22, 39 and 35 ps at
   tt, ss_lv_hot and ff_hv_cold, almost all of it from the first release, which follows a 3 ns
   hold, against 568 to 569 ps for the others at tt, so the figure measures the start-up more than
   the tank phase. The model takes the median release delay.

Logic clock held by EN
   The top level reset the logic-clock ``tspc4`` with EN, and the logic raises ``en`` only on a
   CLK_LOGIC edge, so on silicon the clock would never have started. The register port needs the
   clock while the synthesizer is disabled as well. Fix: the logic-clock ``tspc4`` has its reset
   tied off at the top level and runs whenever REF runs, as the model's logic clock does.

Model bench CPU time
   On cd178ec the model bench took 540, 559 and 601 s of CPU at tt, ss_lv_hot and ff_hv_cold, and
   ``fault_circuit_model`` runs it once more at each corner. The oscillator fit, which the loop bench
   also runs at each corner, took 196 s of it at tt, and the divider, phase detector and detector
   pump runs about as much again. Fix:

   - The bank is read on the eight bands of even parity (0, 3, 5, 6, 9, 10, 12 and 15) in two runs
     instead of all 16 in four. Each bit is open in half of these bands and every pair of bits is
     balanced, so the fitted bit weights are those of the whole bank unless the bank departs from
     the linear equation. Each band keeps its place and read time in the run, and the curve band is
     the one nearest 10 GHz in the bank that the fitted weights give.
   - The step run ends 0.1 ns after its last window, at 29.5 ns.
   - The REF to CLK_LOGIC delay has a run of its own, and the divider run ends when the reset
     returns after the last release.
   - The phase detector is read in its second reference cycle instead of the fourth, and it and
     the logic clock take steps of up to 10 ps between edges.
   - The detector pump takes steps of up to 400 ps between REF edges instead of 100 ps.
   - The lock and outside runs take steps of up to 20 ps instead of 5 ps. The logic acts on whole
     clock cycles, so the lock and calibration times are unchanged.
   - Verilator's runtime library is built at ``-O0``, which halves the 18 s build. The lock run
     took as long.

   The bench then took 298, 293 and 343 s. The figures below are from ``signoff sim
   signoff/larkpll.toml model --corner X -j 1`` on the schematic blocks, before on cd178ec and after
   on 85744aa (at tt on 6bb3546, which adds only this note). Every other printed figure was the same
   to its last digit at each corner.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_lv_hot
        - ff_hv_cold
      * - CPU (s)
        - 540 / 298
        - 559 / 293
        - 601 / 343
      * - ``logic_clock_delay_ps``
        - 325.1 / 325.7
        - 460.1 / 460.5
        - 234.4 / 234.9
      * - ``pfd_reset_pulse_ps``
        - 269.0 / 269.5
        - 381.6 / 382.1
        - 194.7 / 195.4
      * - ``pfd_wide_delay_ps``
        - 450.6 / 450.7
        - 593.8 / 593.9
        - 340.2 / 340.5
      * - ``cal_window_pct``
        - 0.7596 / 0.7596
        - 0.7759 / 0.7747
        - 0.7496 / 0.7496
      * - ``cal_slope_mismatch_pct``
        - -2.019 / -2.021
        - -3.708 / -3.716
        - -0.1186 / -0.1174
      * - ``final_vctrl_v``
        - 0.5918 / 0.5911
        - 0.5267 / 0.5272
        - 0.5887 / 0.5883
      * - ``lock_time_us``
        - 2.248 / 2.248
        - 2.222 / 2.222
        - 2.261 / 2.261

   The fitted oscillator is compared with ``python3 -m pll.oscfit compare BEFORE AFTER``, which
   gives the largest change of frequency and of Kvco over every band at 0.35, 0.575 and 0.80 V. The
   before fits were refitted from the waveforms of the cd178ec runs with that commit's
   ``pll/oscfit.py``, and they give its printed band 0 and band 15 frequencies. The curve band stayed
   8, 10 and 5. The bank error is that of each fit against all 16 bands of the cd178ec run.

   .. list-table::
      :header-rows: 1

      * - Change of the fit
        - tt
        - ss_lv_hot
        - ff_hv_cold
      * - Frequency (%)
        - 0.0007
        - 0.0020
        - 0.0105
      * - Kvco (%)
        - 0.017
        - 0.012
        - 0.77
      * - tau (%)
        - -0.04
        - -0.07
        - -0.05
      * - fast (%)
        - -0.004
        - -0.0005
        - -0.0002
      * - Bank error before / after (%)
        - 0.0151 / 0.0152
        - 0.0069 / 0.0075
        - 0.0228 / 0.0266

   These shorter runs moved figures and were not kept:

   - The curve read 0.5 ns earlier (refitted from the cd178ec waveforms): Kvco moved up to 2.2 %
     at ss_lv_hot.
   - Fewer than six curve points (refitted the same way): Kvco moved up to 7 %. Without the point
     at 0.575 V and with the eight-band bank, tau moved 4.6 % at ss_lv_hot.
   - The step run cut to 15.4 or 25.4 ns (refitted the same way): fast reached its bound of 1.2 and
     tau moved 60 to 76 % at tt.
   - The step run at a 3 or 4 ps step limit (scratch decks, tt): the truncation error held the step
     near 2 ps, the run took 25 % more CPU and fast moved 6 %.
   - A detector pump settle of 150 ns instead of 300 ns (scratch run, tt): the UP slope moved 8.6 %
     and ``cal_slope_mismatch_pct`` went from -2.02 to +2.17 %.
   - Divider releases 2.0 or 2.4 ns apart instead of 3.2 ns (scratch runs, tt):
     ``release_spread_ps`` moved 7.5 and 5.5 %.
   - ``.options klu`` on a curve run (tt): no faster.

   The fit now takes 149 s of CPU at tt against 196 s before (scratch runs of ``oscfit.measure`` on
   85744aa and cd178ec with the signoff header of the tt run), where 1.5 minutes were wanted. The
   seven curve runs of 4.1 ns and the step run of 29.5 ns take 2.2 to 2.9 s of CPU a nanosecond at a
   step that the truncation error sets, and each read depends on how long the varactor gates have
   drifted since the start, so none of them can be shortened.

Oscillator and bias noise for the budget
----------------------------------------

``pll/oscnoise.py`` gives the budget its oscillator sources through ``measure(setup, lock)``: one
``vco_phase`` source named ``oscillator`` and one ``vco_frequency`` source for each bias net that
reaches the loop through the oscillator (``itail``, ``vbase``, ``vbv``, ``ga``, ``gb``, ``ha``,
``hb``). ngspice has no periodic noise analysis and its devices are silent in a transient, so every
figure here is an estimate from simulated sensitivities and device noise. The ICP reference reaches
the loop through the pump and is left to the pump's sources.

Every deck is the oscillator of ``oscfit.oscillator_deck`` (bias, coil, I/Q divider and buffers as
load, VCTRL fed through the filter's zero resistor) at the lock band and VCTRL.

Oscillator phase noise
   We take the impulse sensitivity function from one transient at a 0.5 ps step. From 2.6 ns, 20
   triangular kicks of 2 fC go from N into P, one every 5.05 cycles, so that they step through the
   cycle. Four kicks of 4 fC follow at the phases of kicks 0, 5, 10 and 15. Each kick is read from
   the P - N crossings between the previous kick, 2.5 cycles after it, and the next one. The count of
   half cycles is fitted there as a quadratic in time plus a step at the kick, because the varactor
   gates still drift from start-up (the phase drift grew from 1 to 4.6 mrad a cycle between 2.5 and
   8.5 ns in a trial run). The fit starts at 2.3 ns, because a first kick read from 1.95 ns came out
   20 % off the others. A Fourier series up to the third harmonic is fitted to the 20 single kicks.

   The kick run holds its node voltages at 12 instants over one cycle after the last kick. Each
   instant becomes an operating point with every node held by a source through a 1 MH inductor,
   which is open at every offset. The coil's internal nodes are not held, because a held node at each
   end of an inductor leaves no DC solution. A ``.noise`` with a current source between P and N as
   its input gives the equivalent tank noise current S_i(theta, f) from 1 kHz to 30 GHz.

   The white part is the mean over the 12 points of (dphi/dq)^2 S_i(theta, f_osc), divided by
   (2 pi f)^2. The baseband density S_i(theta, f), flicker included, up-converts through dphi/dq
   as well. Its part common to all 12 points is stationary and counts through the dc term of
   dphi/dq. The rest is 25 to 30 times the common part at 1 MHz on either side of the cycle and
   nearly vanishes at the two balance points, which is the tail current steered to P or N by the side that
   conducts. We therefore take it as one source whose sign follows the sign of P - N, weighted by the
   root of its density. Taking the two half cycles as independent sources instead raised L by 3.2 dB
   at 1 MHz and 2.7 dB at 10 MHz on the same data, so this term is the least certain part.

Bias sources
   One deck at the DC operating point runs a ``.noise`` for each net with a test current into the
   net as its input. The output is the tail gate (``xvco.gt``) for ITAIL, the net itself for VBASE and
   the tap, and each varactor gate against the net that feeds its resistor, so that VBASE and the tap
   are not counted twice. The gate resistors carry no DC current, so their noise is taken as flat at
   its 1 kHz level. The same deck gives the ``.ac`` transfer from each test current to all seven nodes.

   Eight transients of 3.2 ns at a 2 ps step, read for frequency over their last nanosecond, step the
   seven test currents by the signs of an 8 x 8 Hadamard matrix. This gives df/dI of every net from
   eight runs. The steps are 2 uA on ITAIL, 1 mV on VBASE (it can sink little more than its base
   current) and 5 mV on the other nets. The DC transfer matrix turns df/dI into df/dV at each node.
   Each source is then S_f = \|sum over nodes of df/dV Z(f)\|^2 S_i(f), which keeps the 6 MHz corner
   of the gates' bias against VBASE.

Leeson check
   Q and the parallel resistance come from an ``.ac`` of the coil alone at the free-running
   frequency, and the tank capacitance is what resonates with it there. The signal power is
   A^2 / (2 Rp) with A the differential amplitude of the kick run. The noise factor is the pair term
   of Rael and Abidi, 1 + 2 I Rp / (pi A), with gamma 1/2 for bipolar shot noise and the tail term left
   out.

Results from a scratch run of ``oscnoise.measure`` on 13fa2a8 at tt (schematic, the kit header of
``pll.decks``), with the trial lock point band 8 and VCTRL 0.5917 V:

=============================== ============ ========================================
Figure                          Value        Note
=============================== ============ ========================================
``osc_pn_1mhz_dbc``             -102.4       free-running L of the 10 GHz oscillator
``osc_pn_10mhz_dbc``            -122.4
``leeson_1mhz_dbc``             -110.4       F 2.49 (``leeson_noise_factor``)
``leeson_10mhz_dbc``            -130.4
``leeson_factor_to_match``      15.5         F that matches the white part at 10 MHz
``white_share_1mhz_pct``        99.9         rest is the baseband term
``white_share_10mhz_pct``       98.9
``tank_q``                      10.02
``tank_rp_ohm``                 386
``tank_amplitude_v``            0.656        differential peak
``tail_current_ma``             3.98         mean coil current over the settled cycles
``osc_free_running_ghz``        10.007
``isf_peak_rad_per_fc``         0.00373      1 / (C A) of the tank gives 0.0036
``isf_dc_rad_per_fc``           2.8e-6       0.08 % of the peak
``isf_fit_scatter_pct``         0.96         single kicks about the fit, of the peak
``isf_doubled_kick_error_pct``  2.1          4 fC kicks against the 2 fC fit, of the peak
``df_ditail_mhz_per_ua``        0.316
``df_dvgt_mhz_per_v``           368
``df_dvvbase_mhz_per_v``        29.8         bases alone, the gates held
``df_dvvbv_mhz_per_v``          -14.0
``df_dvga_mhz_per_v``           -276
``df_dvgb_mhz_per_v``           -262
``df_dvha_mhz_per_v``           -273
``df_dvhb_mhz_per_v``           -255
=============================== ============ ========================================

The sources at three offsets, each bias source also as the L of the free-running oscillator that it
alone would give:

============== ================= ================= =================
Source         100 kHz           1 MHz             10 MHz
============== ================= ================= =================
oscillator     -82.4 dBc/Hz      -102.4 dBc/Hz     -122.4 dBc/Hz
vbase          272 Hz/rtHz       108 Hz/rtHz       39.7 Hz/rtHz
               (-54.3 dBc/Hz)    (-82.3 dBc/Hz)    (-111.0 dBc/Hz)
itail          29.5 (-73.6)      11.7 (-101.6)     5.7 (-127.8)
ha, hb         11.4 (-81.9)      10.7 (-102.4)     3.1 (-133.2)
vbv            8.0 (-85.0)       7.6 (-105.4)      3.0 (-133.6)
ga, gb         5.0 (-89.0)       5.0 (-109.1)      2.8 (-134.1)
============== ================= ================= =================

Notes on these figures:

* VBASE is the largest bias source by far. Its noise (0.2 uV/rtHz at 1 MHz and 5 uV/rtHz at 1 kHz)
  reaches all four varactor gate groups below their 6 MHz corner, and the groups together carry
  -1070 MHz/V, close to Kvco. The loop suppresses it below its bandwidth, and the budget decides
  whether it matters.
* The simulated phase noise lies 8 dB above Leeson with the Rael and Abidi factor. The factor that
  would match it is 15.5, so the tank sees about six times more noise current near the carrier than
  that factor allows. The tank noise current at the balance points is 1.7 times that of the other
  points. A copy of the deck ``osc_noise_point_2`` (a balance point) with per-device output at
  10 GHz splits it as follows: the base bias resistors ``xrb1`` and ``xrb2`` 44 %, the pair 48 %
  (collector shot noise 17 %, base and emitter resistances 27 %, base shot noise 4 %) and the coil
  5 %. The pair term of Rael and Abidi holds only the collector shot noise.
* The tail device's own drain noise reaches the tank only through the held bias points, so its
  conversion to frequency through the amplitude is not in any source.
* The budget runs at tt alone. As a check that ``measure`` holds elsewhere, we ran it once at each
  other corner on 5c321f3 with the same band and VCTRL (not each corner's lock point):

  =========== ============ ============ ============ ============ ========
  Corner      L 1 MHz      L 10 MHz     Scatter, %   Doubled, %   CPU, s
  =========== ============ ============ ============ ============ ========
  ss_lv_hot   -98.4        -120.2       10.7         5.1          244
  ff_hv_cold  -100.4       -122.3       0.55         4.3          224
  =========== ============ ============ ============ ============ ========

  At ss_lv_hot the frequency after a kick keeps moving for longer than the five cycles to the next
  kick, so single kicks there scatter by 10 % of the peak about the fit.

CPU of the same run, user seconds on one thread each (two side by side). Three runs of the same decks
on the shared machine took 202 to 229 s in all.

============================== ===========
Deck                           CPU, s
============================== ===========
``osc_noise_bias``             6.7
``osc_noise_kick`` (14.9 ns)   121
``osc_noise_sense`` (8)        68
``osc_noise_point`` (12)       6.3
Total                          202
============================== ===========

This module is unchanged in the budget run ``build/budget_div2`` on f99567a (schematic, tt, the
bench's own lock point of band 8 at VCTRL 0.5917 V), which read L of -102.4 dBc/Hz at 1 MHz and
-122.4 dBc/Hz at 10 MHz, with an impulse sensitivity peak of 0.00373 rad/fC, 0.93 % scatter and
1.95 % doubled-kick error. The sensitivities agree with the table above within 5 %, except the
two small terms ``df_dvvbv_mhz_per_v`` (-4.9 against -14.0) and ``isf_dc_rad_per_fc`` (1.8e-6
against 2.8e-6). ``osc_noise`` took 192 s of CPU in that run.

Loop and output noise for the budget
------------------------------------

``pll/loopnoise.py`` gives the budget four noise sources at the lock point that it is handed. Like
every figure of the budget, they are estimates from ``.noise`` at bias points and from transient
slews, because ngspice has no periodic noise analysis and its devices are silent in a transient.

* ``pump`` (``pump_current``). The main pump, its dump follower and the bias are run in ``.noise``
  with UP and DN both held on and VCTRL held at the lock voltage through a 0 V sense source. A
  current-controlled source turns the current of the sense source into the output voltage, so the
  spectrum S is the noise current into VCTRL, flicker included. S is folded through the window of
  the reset pulse, as described below, before it is handed on. ``pump_noise_pa_per_rthz_1mhz`` is
  S itself at 1 MHz.
* ``filter_resistor`` (``filter_voltage``). The thermal noise 4kTR of the zero resistor, with R as
  measured and T of the run. A scratch ``.noise`` deck of a lone rppd of the filter's size gave
  7.50 nV/rtHz at tt, flat from 1 kHz to 1 MHz, against 7.47 nV/rtHz from 4kTR, so the kit's rppd
  carries no flicker noise that this would miss.
* ``iq_path`` (``output_phase``). A 3 ns transient of the chain as at the top level, driven by the
  tank-like source of ``benches/iq.sp``, gives the slew and common mode of each stage's differential
  I output at its crossings after 1.5 ns. The chain holds iqdiv, both buf1, both obuf with their
  100 fF loads, the four halvers, c2c, the feedback tspc4, the phase detector and the main pump with
  its dump follower, and REF comes from a CMOS driver with 40 ps edges. Each stage is
  then run in ``.noise`` on its own, loaded by its next stage, with its inputs at the crossing. The
  clock of iqdiv is balanced, and both inputs of buf1 and of obuf sit at the driving stage's crossing
  level behind its output resistance. That resistance is made noiseless (``noisy=0``), since the
  driving stage's noise is counted in its own deck. The differential output noise is integrated from
  100 kHz to 20 GHz, because the next stage removes what lies above. Each stage adds
  sigma_v / slew of jitter to an edge, and the three add in power.
* ``feedback_edges`` (``detector_phase``). The same transient times every stage that passes the
  first DIV fall after release on to the detector, and the detector's stages after that fall and
  after the REF fall. Each of these edges is run in ``.noise`` at its own instant, as described
  below, and adds sigma_v / slew of jitter. The edges add in power.

The edge jitter becomes a white phase noise floor at the 5 GHz output. Independent jitter sigma_t on
N edges a second samples the phase (2 pi f_out sigma_t)^2 at rate N, which spreads its power evenly
up to N / 2, so the one-sided floor is (2 pi f_out sigma_t)^2 / (N / 2). We count both edges of the
output (N = 2 f_out). Counting the rising edges alone would double the floor.

Note that the latch in iqdiv has no DC state that matches its crossing, where the hold pair is still
switched while the clock moves the tail current over. Its ``.noise`` is taken at the balanced state
with the clock at its crossing, which treats the latch as an amplifier, and the code refuses a bias
point more than 10 mV off the crossing. Only the I path is run, as the Q path has the same stages
and loads.

Feedback and detector edges
   Most stages from c2c to the detector's outputs are CMOS gates or dynamic nodes, which have no DC
   state at their switching point. We therefore hold every node of the chain at its voltage at the
   instant that the stage's node crosses mid-supply (zero difference for a halver), each through a
   1 MH inductor from a source. The inductors are shorts at DC and open at every offset, so the
   ``.noise`` sees the small-signal circuit of that instant. The node voltages come from the
   transient, written once for every node and interpolated at the instants. The tank, reset and REF
   sources are set to their values at the instant.

   A ``.noise`` with device parts gives each device's share of the output noise, integrated from
   100 kHz to 20 GHz at 5 points a decade. Only the devices that drive the stage's node count, so that
   a stage whose input is still moving does not count the earlier stage's noise again. A halver
   counts all of its own devices. The bias cell and the bench's drivers are left out. The code
   checks that the device parts add up to the run's total within 2 %.

   The stages and the edges that they pass on are the following:

   - the two halvers in the loop (``xhalfi`` and ``xhalf2``), at the first crossing of ``xhalf2``
     after the DIV fall and the last crossing of ``xhalfi`` before that. The fall after release is
     launched by an edge of ``xhalf2`` that comes from the release and not from its clock, so their
     running edges are used instead.
   - c2c at its first node (the pair and its mirrors), its inverter and its output, all rising
     towards the DIV fall except the inverter.
   - tspc4 at its clock inverter, its clock gate, the latch node that discharges on the clock
     (``q2``), and the two output inverters.
   - the detector's DIV and REF sides, each at its two input inverters, its precharged half
     (``dnq``, ``upq``) and the two inverters to DN and UP.

   The detector acts on the falling DIV edge and the falling REF edge, once a reference period each,
   and only those edges and the ones that launch them are counted. The code refuses edges that come
   out of the order in which the chain passes them on, or that spread over more than half a
   reference period. The jitter sigma_t of one period is taken as white phase noise at the detector
   input, measured in reference cycles. It is sampled at f_ref, so its one-sided floor is
   (2 pi f_ref sigma_t)^2 / (f_ref / 2). The loop carries it to the 10 GHz phase through
   N G / (1 + G), so inside the bandwidth the output sees the detector's time jitter unchanged. The
   floor is handed on flat to 1 GHz, although it holds only up to f_ref / 2 (156 MHz), which lies
   above the integration band.

   Note that a CMOS node held at its switching point shows its full DC gain in ``.noise``, while the
   real edge passes that point in tens of picoseconds. The figure is therefore on the high side for
   nodes that switch faster than their own time constant.

The mirrors of the pump carry their current all the time, and the switches only steer it between
VCTRL and DUMP. The noise at VCTRL is therefore the stationary pump noise times a window of width
``reset_pulse`` that repeats at f_ref, with duty d = reset_pulse * f_ref. Its one-sided PSD is the
sum over k from -K to K of ``|c_k|^2 S(|f - k f_ref|)``, where ``c_k = d sinc(k d)`` are the
Fourier coefficients of the window. The ``|c_k|^2`` add up to d, so white noise comes out as d S. Noise much
slower than f_ref stays correlated over the pulse and comes out as d^2 S.

* K is the smallest count whose ``|c_k|^2`` hold 99 % of d. At d = 0.0844 it is 122.
* The pump is swept from 10 kHz to one point beyond K f_ref + 1 GHz, which is 40 GHz at tt (67
  points).
* S is interpolated on log axes and never extrapolated. ``gated_psd`` refuses a sweep that does not
  cover every ``|f - k f_ref|`` it needs, and an offset that falls on a harmonic.
* ``pump_fold_ratio_1mhz`` is the folded PSD at 1 MHz over d S.

At tt the folded PSD is the following fraction of d S. Below 100 kHz the pump's flicker noise
dominates and the result is close to d^2 S (d = 0.084). Above that the white part of S, folded down
from the harmonics, takes over.

=========  ======  =======  =====  ======  =======
Offset     10 kHz  100 kHz  1 MHz  10 MHz  100 MHz
=========  ======  =======  =====  ======  =======
Fraction   0.086   0.099    0.143  0.129   0.617
=========  ======  =======  =====  ======  =======

Note that the window is taken with ideal edges. S rises from 1.7e-22 A^2/Hz at 1 GHz to 4.4e-22
A^2/Hz at 40 GHz, and the real switch edges roll the window off well before that. Harmonics above
10 GHz (k > 32) add 3 % of the folded PSD at 1 MHz and 5 % at 100 MHz, so the error is small and
on the high side.

Results
   Runs of ``pll.loopnoise.measure`` from a scratch driver on commit bee542b, schematic, with the
   lock point of an earlier typical run (band 8, VCTRL 0.5917 V, R 3367 ohm, reset pulse 270 ps) at
   every corner. The folders were ``build/loopnoise_fold_tt``, ``build/loopnoise_fold_ss_lv_hot``
   and ``build/loopnoise_fold_ff_hv_cold``. Every figure except the fold ratio is the same as in the
   runs on 9fefdd3, which scaled the pump by d. The budget bench itself was not run on this branch.

   ===============================  =========  ===========  ===========
   Figure                           tt         ss_lv_hot    ff_hv_cold
   ===============================  =========  ===========  ===========
   Pump noise at 1 MHz (pA/rtHz)    55.7       54.2         56.8
   Pump duty                        0.0844     0.0844       0.0844
   ``pump_fold_ratio_1mhz``         0.143      0.152        0.137
   Zero resistor (nV/rtHz)          7.47       8.60         6.58
   iqdiv noise (uV rms)             868        1173         544
   iqdiv slew (mV/ps)               8.35       6.30         9.32
   buf1 noise (uV rms)              465        547          398
   buf1 slew (mV/ps)                7.65       5.70         8.73
   obuf noise (uV rms)              405        428          368
   obuf slew (mV/ps)                7.68       4.06         10.3
   Edge jitter, iqdiv (fs)          104        186          58
   Edge jitter, buf1 (fs)           61         96           46
   Edge jitter, obuf (fs)           53         105          36
   ``iq_edge_jitter_fs``            132        234          82
   CPU of measure() (s)             32         33           32
   ===============================  =========  ===========  ===========

   At tt the I/Q floor is 3.4e-15 rad^2/Hz (-147.7 dBc/Hz), which integrates to 19 fs over
   100 kHz to 100 MHz. Of the CPU, the transient takes 26 to 34 s from run to run on the shared
   machine, the pump deck 1.2 to 1.4 s and the three stage decks 3.4 s.

   The pump's noise at 1 MHz comes mostly from its PMOS reference. A scratch copy of the tt pump
   deck that lists the device contributions at 1 MHz gave 42 % of the power to xpr and 36 % to the
   50 uA tap xnt, both mirrored into xps, and 9 % to xpre. The bias cell gave under 3 %.

Feedback edge results
   From ``signoff sim signoff/larkpll.toml budget --corner tt -j 1 --out build/budget_div2`` on
   f99567a (schematic, tt, the bench's own lock point of band 8 at VCTRL 0.5917 V). The first DIV
   fall after release comes at 1.646 ns, DN rises at 1.919 ns and UP at 2.077 ns.

   ================  ==========  ============  ==========  ===========
   Edge              Node        Slew (mV/ps)  Noise (mV)  Jitter (fs)
   ================  ==========  ============  ==========  ===========
   First halver      h1p - h1n   6.38          0.80        126
   Second halver     h3p - h3n   6.69          0.82        123
   c2c pair          a           6.01          4.93        821
   c2c inverter      b           14.3          2.33        163
   c2c output        divck       29.4          2.69        92
   tspc4 clock       ckb         24.8          2.20        89
   tspc4 clock gate  cki         14.2          1.94        137
   tspc4 latch       q2          25.3          2.37        94
   tspc4 buffer      qb          17.6          3.41        194
   tspc4 output      div         29.7          2.23        75
   PFD DIV input     divn        11.1          3.05        274
   PFD DIV buffer    divck       15.1          1.44        95
   PFD DIV half      dnq         17.3          4.05        234
   PFD DN driver     dna         23.8          1.29        54
   PFD DN            dn          20.6          1.45        71
   PFD REF input     refn        11.2          3.04        272
   PFD REF buffer    refck       14.9          1.45        97
   PFD REF half      upq         17.3          7.83        452
   PFD UP driver     upa         24.2          1.31        54
   PFD UP            up          21.3          1.53        72
   ================  ==========  ============  ==========  ===========

   Grouped in power, the halvers give 176 fs, c2c 842 fs, tspc4 280 fs, the detector's DIV side
   383 fs and its REF side 544 fs, so ``feedback_edge_jitter_fs`` is 1123 fs a reference period.
   That is a floor of 3.1e-14 rad^2/Hz in reference cycles, or -114 dBc/Hz at the 5 GHz output inside
   the loop's bandwidth. The first node of c2c sets more than half of the variance, because the
   current of its pair's mirrors charges it at only 6 mV/ps. The REF half of the detector reads
   about twice the noise of its DIV half at the same slew. DN is already high when upq rises, but we
   have not traced which devices make the difference.

   The I/Q figures of the same run are within 1 % of the table above (``iq_edge_jitter_fs`` 131.5).
   ``measure()`` took 64 s of CPU, against 31 s in the budget run on be74a9c, and 76 s in a run of
   37399d4 that differed only in the halvers' edges. By the file times of the run, the node list
   took 4 s, the chain transient 46 s and the held ``.noise`` deck of the 20 edges 9 s.

   The bench also holds at the other corners (``build/budget_div2_ss`` and ``build/budget_div2_ff``
   on f99567a), which the rows do not judge:

   ================================  =============  =============
   Figure                            ss_lv_hot      ff_hv_cold
   ================================  =============  =============
   First DIV fall, DN rise (ns)      2.497, 2.873   1.461, 1.657
   Halvers (fs)                      284            139
   c2c (fs)                          1178           583
   tspc4 (fs)                        477            168
   Detector DIV side (fs)            558            950
   Detector REF side (fs)            553            710
   ``feedback_edge_jitter_fs``       1520           1339
   ``iq_edge_jitter_fs``             241            82.1
   CPU of ``loop_noise`` (s)         102            69
   ================================  =============  =============

   At ff_hv_cold the precharged halves (``dnq``, ``upq``) read 23 and 17 mV, against 4 and 8 mV at
   tt, and set most of the detector's share. We take this to be the keeper loop from the half's
   output back to its precharge node, held near unity gain at that instant, but have not checked it.
   At ss_lv_hot DN rises 0.13 ns before the end of the 3 ns run. A later DIV fall would leave
   that edge out, and the bench then fails on the missing measure.

Jitter budget
-------------

The budget bench (``python3 -m pll.budget``, or ``make budget`` outside signoff) estimates the random
jitter of the 5 GHz output from 100 kHz to 100 MHz at typical. ngspice has no periodic noise analysis
and its devices are silent in a transient, so ``jitter_rms_ps`` is an estimate from simulated
sensitivities and device noise, and the bench prints it under a comment that says so.

The bench first measures the loop's lock point in the same run, on the schematic blocks at the corner:

- the bank on its eight sampled bands and the tuning curve of the band nearest 10 GHz, fitted with
  ``oscfit.fit_static``. The lock band and VCTRL are where the fit reaches 32 x 312.5 MHz nearest
  VPRESET, and Kvco is the fit's slope there. When the fit places lock in another band, that band's
  curve is measured and fitted as well.
- the main pump's UP and DN currents, interpolated at the lock VCTRL (Icp is their mean), and the
  capacitance that the blocks add on VCTRL.
- R, C1 and C2 of ``loop_filter``, and the reset pulse of ``pfd``.

These runs go side by side. ``pll/oscnoise.py`` and ``pll/loopnoise.py`` then read the noise
sources at that lock point. Each source is a one-sided PSD against offset frequency, of one of six
kinds, and ``pll/noise.py`` carries it to the phase of the 5 GHz output through the loop:

.. list-table::
   :header-rows: 1

   * - Kind
     - Unit
     - Transfer to the 10 GHz phase
   * - ``pump_current``
     - A\ :sup:`2`/Hz
     - Z(s) Kv / s / (1 + G)
   * - ``filter_voltage``
     - V\ :sup:`2`/Hz
     - divider of the shunt capacitance against R and C1, then Kv / s / (1 + G)
   * - ``vco_frequency``
     - Hz\ :sup:`2`/Hz
     - 2 pi / s / (1 + G)
   * - ``vco_phase``
     - rad\ :sup:`2`/Hz
     - 1 / (1 + G)
   * - ``detector_phase``
     - rad\ :sup:`2`/Hz in reference cycles
     - N G / (1 + G)
   * - ``output_phase``
     - rad\ :sup:`2`/Hz
     - added at the 5 GHz output after the loop

The open-loop gain is G(s) = (Icp / 2 pi) Z(s) (2 pi Kvco) / (s N) with N = 32, where Z(s) is R in
series with C1, in parallel with C2 and the capacitance on VCTRL. The detector is taken as continuous
in time, which is fair while the crossover stays under a tenth of the reference. The output
divider halves the phase, so every loop source reaches the output at a quarter of its 10 GHz PSD. Each
source is interpolated log-log onto a grid of 200 points a decade from 10 kHz to 1 GHz. It is never
extrapolated, and a source that does not cover 100 kHz to 100 MHz fails the bench. The band is
integrated in log frequency, and the jitter is the rms phase over 2 pi 5 GHz. Each source's share is
its part of the total variance.

The reference does not enter ``jitter_rms_ps``, because no bench measures it. The bench prints the
jitter that an assumed flat floor of -150 dBc/Hz at 312.5 MHz would add through the loop
(``reference_jitter_assumed_fs``). The output spectra go to ``budget_spectra.csv`` in the run folder,
in rad\ :sup:`2`/Hz at 5 GHz, and ``make budget`` draws them as ``doc/plots/phase_noise.png``.

The bench gave these figures in ``signoff sim signoff/larkpll.toml budget --corner tt -j 1 --out
build/budget_div2`` on f99567a (schematic blocks, tt). The lock point was band 8 at VCTRL 0.5917 V,
with Kvco 1229 MHz/V, Icp 512 uA (UP 514 uA, DN 511 uA), R 3.37 kohm, C1 18.63 pF, C2 0.85 pF and
0.59 pF from the blocks on VCTRL. The loop crosses over at 9.75 MHz with 60.0 degrees of margin, and
its closed-loop bandwidth is 15.3 MHz with 1.67 dB of peaking. The architecture's column is its own
estimate for the same source.

.. list-table::
   :header-rows: 1

   * - Source
     - Kind
     - Jitter (fs rms)
     - Share (%)
     - Architecture (fs rms)
   * - Divider chain and detector edges (``feedback_edges``)
     - ``detector_phase``
     - 409.0
     - 52.7
     - 40
   * - Oscillator base bias (``vbase``)
     - ``vco_frequency``
     - 322.1
     - 32.7
     - 40, with the tail and gates below
   * - Main pump and dump follower (``pump``)
     - ``pump_current``
     - 178.7
     - 10.0
     - 50
   * - Oscillator devices (``oscillator``)
     - ``vco_phase``
     - 79.6
     - 2.0
     - 30
   * - Filter zero resistor (``filter_resistor``)
     - ``filter_voltage``
     - 56.3
     - 1.0
     - 35
   * - Oscillator tail current (``itail``)
     - ``vco_frequency``
     - 43.5
     - 0.6
     - in the 40 of the bias
   * - Varactor gate biases (``ga``, ``gb``, ``ha``, ``hb``, ``vbv``)
     - ``vco_frequency``
     - 20.0 to 28.7 each
     - 0.9 together
     - in the 40 of the bias
   * - I/Q divider and buffers (``iq_path``)
     - ``output_phase``
     - 18.6
     - 0.1
     - 50
   * - Total (``jitter_rms_ps``)
     -
     - 564
     - 100
     - 105

The estimate meets the specification's 1.5 ps and misses the stretch row's 0.25 ps. The feedback
edges now set about half of the variance, ten times the architecture's line. Their white floor at
the detector reaches the output unchanged in time inside the loop's bandwidth and with the loop's
peaking, and the slow first node of c2c gives most of it (``Feedback edge results`` above). The
held ``.noise`` at a CMOS switching point is on the high side, so this line is an upper estimate.
VBASE is the largest source after it. The assumed reference floor would add 103.7 fs. The bench
took 387 s of CPU (128 s for the lock point, 192 s for ``osc_noise`` and 64 s for ``loop_noise``).

In the clean-clone CI run of 44cb33b, with the main pump's mirrors at L 2u (Charge pump, "Held
mismatch over the seeds"), the bench read ``jitter_rms_ps`` 0.5508. The pump fell to 135 fs (29 pA
per root hertz at 1 MHz before the window, against 56), the feedback edges read 410 fs and VBASE
320 fs, and the other sources moved by under 1 fs. ``doc/plots/phase_noise.png`` is drawn from that
run.

The specification sets the jitter budget at typical, so the rows judge tt alone. As a check that the
bench holds elsewhere, we ran it once at each other corner on be74a9c (schematic, each corner's own
lock point), before ``feedback_edges`` was added, and again on f99567a with it (``build/budget_div2``,
``build/budget_div2_ss`` and ``build/budget_div2_ff``). The rows do not judge the figures of the
other corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock band, VCTRL
     - Kvco (MHz/V)
     - Margin (deg)
     - Jitter (ps)
     - VBASE, pump, oscillator (%)
     - CPU (s)
   * - tt
     - 8, 0.5917 V
     - 1229
     - 60.0
     - 0.388
     - 69.0, 21.2, 4.2
     - 439
   * - ss_lv_hot
     - 10, 0.6184 V
     - 1110
     - 60.3
     - 0.458
     - 49.0, 28.8, 16.2
     - 437
   * - ff_hv_cold
     - 5, 0.5884 V
     - 1087
     - 58.1
     - 0.371
     - 70.3, 10.7, 4.5
     - 483

With ``feedback_edges`` on f99567a, at the same lock points:

.. list-table::
   :header-rows: 1

   * - Corner
     - Jitter (ps)
     - Feedback edges (fs, %)
     - VBASE, pump, oscillator (%)
     - CPU (s)
   * - tt
     - 0.564
     - 409.0, 52.7
     - 32.7, 10.0, 2.0
     - 387
   * - ss_lv_hot
     - 0.697
     - 525.0, 56.8
     - 21.2, 12.4, 7.0
     - 491
   * - ff_hv_cold
     - 0.605
     - 477.5, 62.3
     - 26.5, 4.0, 1.7
     - 428
