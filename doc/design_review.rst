Design review
=============

The plan was reviewed before design work began, and a second review of the plan added five cases.
The first closed loop was then reviewed in the same way, which gave the third table, and the loop
built at every corner gave the fourth.
Each finding below is fixed in the design, or kept open with its reason, and names the bench or test
that covers it. A bench that is written but whose figure is not yet judged says so in the last
column. Severity is the effect on the specification if the fault were left in.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R1
     - Idle pump sources rail while their switch is off and dump charge on VCTRL, about 200 ps of
       static phase error at VCTRL 0.35 V.
     - blocks static phase error
     - Idle currents of ``cp`` and ``calpump`` are steered into a dump node held at VCTRL by a
       ``follower``. The sink steers at its mirror drain under two L 0.26u cascodes. Every switch
       gate of the main pump has its own inverter chain from UP or DN, with no transmission gate,
       and each pair switches make-before-break. Icp is about 0.5 mA.
     - pump bench (three locked copies at VCTRL 0.35, 0.575 and 0.80 V), row ``static_phase_error``
       (``spe_ps``) and row ``pump_mismatch``, with the source and sink drain voltages printed. The
       drains swing close to the rails during each pulse, which is listed (``pump_drain_swing``)
   * - R2
     - The first DIV edge after a reset lands anywhere in 0.8 ns, which moves CCAL by up to twice the
       calibration window.
     - blocks calibration
     - The calibration pump's polarity is reversed for the first 16 of 32 cycles. The halvers and both
       ``tspc4`` are reset and released on a reference edge, and a slip flag overrides the reading.
     - calibration bench (benches/detector.sp), rows ``cal_start_phase_spread``, ``cal_zero_reading``
       and ``cal_wrong_decisions`` over release instants 0.8 ns apart at e = 0, +-0.6 %, +-0.9 % and
       slips at +-5 %: spread 4.90, 5.50 and 4.96 mV, zero-error reading 2.66, 3.95 and 3.21 mV and
       no wrong decision at tt, ss_lv_hot and ff_hv_cold (CI run of ec1fd80, schematic, no mismatch).
       Over the ten seeds at tt (``make calibration-seeds``) four seeds made six wrong decisions at +-0.9 %, and the start-phase spread reached 11.9 mV and the zero-error reading 14.4 mV, so R2 holds only without mismatch (``calibration_seeds`` in ``signoff/pending``). The model
       bench searches from the worst preset band at every corner (``lock_time_us``), and the logic
       bench from every preset to every band
   * - R3
     - WIDE sampled only after REF, so DIV leading was never seen as wide.
     - blocks lock detection
     - DN is also sampled 300 ps after the DIV edge, the two samples are ORed and WIDE holds until
       CLR.
     - row ``pfd_wide_errors`` (pfd bench, DIV leading and lagging by 100, 250 and 400 ps), 0 at
       the three corners (signoff sim, schematic); the logic bench's loss-of-lock cases at +-1 % and
       +-3 % (``logic_bench``). With band 0 too fast the logic ends with calibration failed and
       locked clear, and does not set loss of lock, which it flags only after a lock
   * - R4
     - Ical from the constant-gm core spreads 0.4 to 2.7 against fixed windows over the crossings.
     - blocks monitor and calibration
     - ``screfi`` draws Ical = Cs Vref fref from a capacitor matched to CCAL, and the thresholds are
       taps of the same Vref.
     - calibration bench, row ``cal_window_error`` (window edges within 0.05 % of 0.75 %): 0.017,
       0.048 and 0.020 % at tt, ss_lv_hot and ff_hv_cold (CI run of ec1fd80), after the VC load was
       cut from about 0.26 pF (``calfollower``) and ``ccal`` trimmed to 22 units; ``gain_mv_per_pct``
       131.7, 121.3 and 140.5 against 133.3 (schematic); the crossings and the 305 and 320 MHz
       references are not run
   * - R5
     - A single-polarity monitor reading depends on the start phase, so about 90 % of windows trip
       at 0.4 %.
     - blocks the monitor
     - The logic watches 160 reference cycles, trips on SLIP2 and judges the reversed reading only
       when no slip came.
     - logic bench, monitor cases at +-0.4, +-0.5, +-2 and +-3 % from seven start phases; the
       detector bench on transistors does not run the sequence yet, so the monitor rows are listed
       in ``signoff/pending``
   * - R6
     - Constant-gm tails move the CML swing from 0.69 to 1.53 of nominal, and the duty spread
       reaches 2.2 %.
     - blocks duty cycle
     - CML tails come from a replica bias (I = 0.3 V / 3 kohm on matched rppd). Input pairs are
       four times the minimum area.
     - iq bench, ten seeds at every corner: duty 49.0 to 50.4 % in the CI run (schematic)
   * - R7
     - A 3 mA tail gives too little swing, and a constant-gm tail drives the base-collector junction
       forward at ss_lv_hot.
     - degrades margins
     - 4 mA tail from a temperature-stable bandgap current, base bias Vbe plus 0.15 V, base coupling
       ratio at most 0.5.
     - osc bench, row ``osc_vbc_fwd`` (at most 400 mV): 358 mV at tt and 227 mV at ss_lv_hot, but
       465 mV at ff_hv_cold (signoff sim, schematic), so the ff corner is still open and listed in
       ``signoff/pending``
   * - R8
     - An idle dummy halver on Q leaves the I node with more Miller charge, about 2 degrees.
     - degrades I/Q error
     - The Q side drives a running ``half``.
     - iq bench, which repeats the top level's chain from ``iqdiv`` to DIV, ``iq_sys_deg`` with no
       mismatch: -0.17 degrees at tt and 0.00 at ss_lv_hot (signoff sim, schematic), and row
       ``iq_error_3sigma`` over the ten seeds
   * - R9
     - VPRESET from a ladder tap charges C1 slowly, so the first measurement sees VCTRL 95 mV low.
     - degrades calibration
     - VPRESET has its own ``follower`` and PRESET is closed from power-on.
     - calibration bench, rows ``r9_threshold_error`` (at most 2 mV) and ``r9_vctrl_error`` (at most
       5 mV), with REF running from power-on as on the chip: 0.63, 0.48 and 0.14 mV and 2.09, 3.62
       and 1.95 mV at tt, ss_lv_hot and ff_hv_cold (signoff sim, schematic, before the detector's
       reset was lengthened)
   * - R10
     - The transistor loop costs about 35 minutes a corner, and the fallback form gives no
       transistor phase-step response.
     - blocks model agreement
     - Two runs a corner, as case L1 of the review of the first loop describes. The phase detector
       was cut from 156 to 122 MOS.
     - loop bench, ``run1_cpu_min``, ``run2_ms_per_step`` and ``run2_cpu_min``; run 2 gives the
       transistor phase-step response that row ``model_agreement`` compares with the model

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R11
     - The PFD was not reset with the divider, so UP latched during the reset could start a
       measurement almost a cycle off or flag a false slip.
     - blocks calibration
     - ``pfd`` has a reset input RST, driven with the divider reset, that holds UP, DN and the slip
       flags low and is released with the divider.
     - row ``pfd_reset_errors``: 0 at the three corners (signoff sim, schematic)
   * - R12
     - An edge that arrives while the PFD's reset is still active is lost without a slip flag, so a
       band 3 % off can read inside the window.
     - blocks calibration
     - A REF or DIV edge that arrives while its output is high or while the reset is active sets
       its slip flag.
     - rows ``pfd_lost_slip_errors`` (the REF edge stepped through the reset window) and
       ``pfd_slow_slip_errors`` (slips at 0.5 % and 2 %): 0 at the three corners (signoff sim,
       schematic)
   * - R13
     - In monitor mode a large start phase clips CCAL and trips the monitor at 0.2 %.
     - blocks the monitor
     - The logic integrates the last 128 of 160 cycles, reversed for the first 64, with MON high, and
       ``calpump`` gives one sixteenth of its current with MON.
     - logic bench (sequence and counts); on transistors the monitor rows are listed in
       ``signoff/pending``, and with MON high the pump's sink still moves VC about eight times what
       its source does (``monitor_pump_balance``)
   * - R14
     - The monitor must count two slips, but the slip flags had no defined hold or clear.
     - blocks the monitor
     - ``pfd`` holds SLIP_UP, SLIP_DN and a second-slip flag SLIP2 until SCLR, a clear of their own
       apart from WIDE's CLR.
     - rows ``pfd_second_slip_errors`` and ``pfd_slow_slip_errors``: 0 at the three corners
       (signoff sim, schematic); the logic reads SLIP2 at the end of the watch (logic bench)
   * - R15
     - A band chosen at one temperature may not hold lock at the other end of the range.
     - blocks lock over temperature
     - The varactors are split between two gate biases whose drifts cancel. Band 8 at VPRESET moves
       about 0.1 % from -40 to 125 C at typical (osc deck, outside CI), against a reach of at least
       1.44 % either side. The model runs that calibrate at one extreme and hold lock at the other are
       not built yet.
     - listed in ``signoff/pending``

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - L1
     - The whole transistor deck costs 27 to 33 ms a step, so each corner's settling run took about
       an hour and a clean-clone CI run 76 minutes of wall time.
     - blocks CI
     - The loop bench runs in two parts a corner. Run 1 settles with ``model/osc.va`` fitted to the
       transistor oscillator at that corner and everything else on transistors. Run 2 runs the whole
       transistor deck for ten reference cycles from run 1's lock point. The whole-transistor
       settling at typical is ``make settle``. Runs that do not depend on each other go side by side,
       one ngspice thread each (the oscillator fit's runs, the model's block measurements beside run
       2), and the model takes run 1's oscillator fit.
     - loop bench, ``run1_cpu_min``, ``run2_cpu_min`` and ``loop_wall_min``; ``.ci/run`` prints its
       wall time (2416 s on c0244ce and 2619 s on f186ba3; 3100 s on ec1fd80, over the 45-minute
       limit, with the heavier pump and divider benches, L18)
   * - L2
     - At ss_lv_hot the loop overshot the 300 ps step to -132 ps and its tail decayed with about
       90 ns, with VCTRL at 0.865 V in the first correction. The pump reference rose 12 % and rppd
       12 %, so Icp R was 25 % high, and VCTRL reached the flat top of the tuning curve, which
       clipped the proportional path while C1 kept integrating.
     - blocks settling at ss_lv_hot
     - The main pump's reference comes from the bias block's V/R branch, which holds Icp R within
       3 % over the corners. The phase margin is 55 to 62 degrees at every corner (design notes).
     - loop bench run 1, ``settle_ns`` 172.8, 208.0 and 166.4 ns and ``vctrl_max_v`` 0.737, 0.755
       and 0.756 V at tt, ss_lv_hot and ff_hv_cold (CI run of ec1fd80, behavioural oscillator and
       dividers, with the pump of L14 and L15, whose charge per cycle follows its DC current)
   * - L3
     - The first DIV period after release held 33 oscillator cycles at ff_hv_cold. The halvers are
       reset with both outputs high, a state the running divider never passes through, so the first
       DIV fall lands up to 0.4 tank cycles off the running phase.
     - degrades the count check
     - Run 2 places REF's first fall on the first DIV fall (a quiet pair), steps on the second and
       counts from there. Both falls are found by look-aheads forked off the run at its stops (R21).
       The calibration integrates with the reversal, which cancels a fixed start offset.
     - loop bench run 2, ``count_errors`` 0, ``first_period_cycles`` and ``quiet_error_ps`` at every
       corner
   * - L4
     - The running Q halver's outputs were open while the I halver drives the second halver, which
       gave -0.71 degrees of systematic I/Q error at tt and -0.92 at ss_lv_hot.
     - degrades I/Q error
     - A second dummy ``half`` loads the Q halver as ``xhalf2`` loads the I halver, both on
       ICML_H3, and the iq bench instantiates the top level's chain.
     - iq bench ``iq_sys_deg`` and ``dummy_div4_ratio``; ``tests/test_iq_bench.py`` compares the
       bench's chain with ``ip/larkpll.sp``
   * - L5
     - Over the ten seeds the mean I-to-Q lag had a sigma of 1.0 to 1.2 degrees, so the worst seed
       passed at 2.29 degrees by chance.
     - blocks I/Q error
     - Loads of 2 to 3 um wide rppd and 436 fF clock coupling in ``iqdiv``, and the ``obuf`` output
       stage at 3 mA into 134 ohm, which halves its time constant into the 100 fF load.
     - row ``iq_error_3sigma`` (statistic 3sigma over ten seeds): mean plus three sigma 1.94, 1.91
       and 2.09 degrees at tt, ss_lv_hot and ff_hv_cold (signoff sim, schematic)
   * - L6
     - The logic-clock ``tspc4`` was reset by EN, and the logic raises EN only on a CLK_LOGIC edge,
       so the clock would never have started.
     - blocks start-up
     - The logic-clock ``tspc4`` runs whenever REF runs.
     - model bench, which runs the logic from power-up through d_cosim (``lock_time_us``)
   * - L7
     - DIV_RESET also clears the PFD's slip flags, so a flag raised at the end of a calibration
       window would be gone before the logic reads it.
     - blocks the slip override
     - The divider runs two logic cycles past the window with the pump off, and the flags are read
       through a synchroniser before the reset.
     - logic bench, every-preset-to-every-band cases; a copy with the slip direction swapped fails
       221 of 256
   * - L8
     - A CLR held for a whole logic cycle clears every WIDE event before the logic reads it.
     - blocks lock detection
     - CLR is high for the first half of the logic cycle only, so each reading covers the PFD
       events of the second half.
     - logic bench, loss-of-lock and search cases
   * - L9
     - An edge that lands while a PFD half re-arms at 0.5 % error left the half between states, so
       one slip could set SLIP2 (2 of 8 runs at typical on the first detector).
     - blocks the monitor
     - A gated keeper holds the half, the slip flags are set from the half's own outcome and the
       SLIP2 arm reads each flag through a transmission gate.
     - row ``pfd_slow_slip_errors``: 0 at the three corners
   * - L10
     - The behavioural model and the transistor deck disagree on the phase step by more than 20 % of
       the step. The main pump's mirrors take over 25 ns to settle after PUMP_EN, and a settled pump
       delivers a charge per cycle well above its DC current times the offset, which the model's
       pump, built from DC currents, lacks.
     - blocks model agreement
     - Run 2 and the model start from a quiet pair with the pump on, and the model takes run 2's
       state and run 1's fit. The pump's switch drive is rebuilt (L12), its mirrors run while it is
       disabled (L14), and the detector's longer reset brings its charge per cycle to the DC current
       (L15), which the model's pump is built from.
     - loop bench, ``step_error_pct`` (row ``model_agreement``): 28.3, 17.4 and 23.1 % at tt,
       ss_lv_hot and ff_hv_cold in the CI run of c0244ce, and 13.8, 8.2 and 16.7 % in the CI run of
       ec1fd80, once the pump was mended (L14 and L15)
   * - L11
     - The cut phase detector moved the static phase error of the first pump revision to 14.0, 19.8
       and 8.2 ps at tt, ss_lv_hot and ff_hv_cold, 0.2 ps from the limit at ss_lv_hot, and the long
       cascodes let Icp follow a 15 mV/ns VCTRL ramp by up to 26 %.
     - blocks static phase error
     - Cascodes of L 0.26u and a stronger pull-up on the UP switch gate.
     - pump bench, rows ``static_phase_error`` and ``pump_mismatch``, and ``icp_slew_pct`` (under 5 %), which
       ``benches/pump_slew.sp`` prints outside CI, since no row holds it
   * - L12
     - In lock the detector's UPB and DNB pulses never fell below about 0.25 V, so the pump's OUT
       switches got half-height gates while the dump switches turned off, and both switches of a pair
       were nearly off at once. The source drain rose to about 1.05 V and the sink drain fell to about
       0.05 V in each pulse, and the charge per cycle rose 2.8 times faster with offset than the DC
       current.
     - degrades loop gain and static phase error
     - Each switch pair is driven from UP or DN alone, with the dump switch gated to open only after
       the OUT switch has closed (make before break).
     - pump bench, rows ``pump_source_drain_swing`` and ``pump_sink_drain_swing`` (under 0.15 V:
       0.047, 0.044 and 0.051 V and 0.016, 0.024 and 0.014 V at tt, ss_lv_hot and ff_hv_cold) and
       ``static_phase_error``; the charge gain that remained is L15
   * - L13
     - The wider I/Q divider coupling loaded the tank, and band 0 reached only 1.42 % above VPRESET at
       ss_lv_hot, where both varactor gate biases are low.
     - blocks lock over temperature
     - The varactors' VDD tap sits at 1.05 V instead of 1.025 V.
     - osc bench, row ``band_reach`` (at least 1.44 %): 1.98, 1.51 and 1.74 % at tt, ss_lv_hot and
       ff_hv_cold (signoff sim, schematic)
   * - L14
     - PUMP_EN opened the main pump's mirror source and sink switches, so the mirror gates took over
       25 ns to settle after the enable, and the whole deck found no operating point at ss_lv_hot
       with PUMP_EN high.
     - degrades loop start and model agreement
     - The mirrors' series switches are always on, and EN gates the first stage of each switch
       drive, so both switch pairs rest on DUMP while the pump is disabled.
     - pump bench, rows ``pump_enable_settle`` (at most 3.2 ns): 0.4, 0.8 and 0.4 ns, and
       ``pump_disabled_charge`` (at most 1 fC): 0.004, 0.048 and 0.002 fC at tt, ss_lv_hot and
       ff_hv_cold (CI run of ec1fd80)
   * - L15
     - The charge per reference cycle grew 1.5 to 1.9 times as fast as the REF to DIV offset,
       because the 107 to 202 ps reset pulses were short against the switch drive and the reset gate
       delayed the later output.
     - degrades loop gain near lock and model agreement
     - The detector's reset gate is a NOR with input inverters of its own, which gives reset pulses
       of 195 to 380 ps, the WIDE RC is 24 um of rppd to keep the WIDE offset near 200 ps, and the
       UP switch's gate pull-up is 12u.
     - pump bench, row ``pump_charge_gain``: 2.01, 1.23 and 2.76 % and ``static_phase_error`` 5.0,
       11.1 and 3.6 ps; every pfd row 0; loop bench ``step_error_pct`` (row ``model_agreement``)
       13.8, 8.2 and 16.7 % at tt, ss_lv_hot and ff_hv_cold (CI run of ec1fd80). The pump bench
       has not run over the mismatch seeds with the longer overlap (``pump_seeds``)
   * - L16
     - The second halver and the Q side's second dummy shared ICML_H3 at half current, and the
       model's divider deck gave no DIV fall after one release in five at ss_lv_hot.
     - blocks the count check at ss_lv_hot
     - ICML_H3 is twice the current of the other outputs and feeds both reference diodes, so each
       halver runs at full current, and the model's divider deck carries both as the top level does.
     - bias bench (ICML_H3 200 uA at tt); iq rows at the three corners over ten seeds; model bench
       ``lock_time_us`` 2.26, 2.22 and 2.25 us (CI run of ec1fd80)
   * - L17
     - A halver in reset left both outputs at VDD, so ``c2c`` rested on its own offset, and at
       ss_lv_hot a release could come a whole ``c2c`` period late after DIV_RESET's slow edge.
     - degrades calibration and the count check at ss_lv_hot
     - Reset leaves OUTP 0.15 V under OUTN, the state that the slave takes first. The late release at
       ss_lv_hot is not mended (``divider_release_errors`` and ``div_reset_drive`` in
       ``signoff/pending``).
     - divider bench, row ``divider_release_errors`` over eight release phases: 0, 2 and 0
       at tt, ss_lv_hot and ff_hv_cold (CI run of ec1fd80)
   * - L18
     - A loop corner took about 28 minutes of wall time in series, which set CI's wall time.
     - blocks the CI time aim
     - Run 2 pauses and takes REF's falls by ``alter``, placed by look-aheads forked off the run
       at its stops (R21), and ends a tenth of a period after its last REF fall.
     - loop bench, ``loop_wall_min`` 23.3, 22.4 and 21.1 min and ``quiet_error_ps``;
       ``tests/test_loopbench.py`` and ``tests/test_decks.py``; ``.ci/run`` wall time 3100 (over the 45-minute limit, ``ci_time``) s
   * - L19
     - The calibration pump's two polarities differ by up to 5.2 % at ss_lv_hot, because the reset
       pulse on the other output each cycle counts a fixed charge a pulse twice and the L 1u source
       moves with VC; with MON high the sink moves VC about eight times what the source does.
     - degrades calibration and the monitor
     - Not mended. A trial pump met the polarities (0.37 to 0.60 %) but spread the start-phase
       reading to 19.2 mV at ss_lv_hot, and three attempts on each are in the design notes.
     - calibration bench ``pol_mismatch_pct``, listed as ``calpump_balance`` and
       ``monitor_pump_balance`` in ``signoff/pending``
   * - L20
     - The model's XSPICE detector had a fixed 130 ps reset and WIDE at 300 ps, so with the longer
       reset its WIDE would set on every lock pulse at ss_lv_hot.
     - degrades the model's lock detection
     - The model bench and the loop bench's model step measure the reset pulse and the UP to WIDE
       delay on ``pfd`` at their corner, and ``model/digital.sp`` takes its delays from them.
     - model bench ``pfd_reset_pulse_ps`` and ``pfd_wide_delay_ps`` and ``lock_time_us``;
       ``tests/test_model.py``

Review of the loop at every corner
----------------------------------

The loop, the calibration, the logic and the model were reviewed once built and met at tt,
ss_lv_hot and ff_hv_cold, from a clean-clone CI run of cd178ec. Cases R16 to R20 are those of the
second review of the plan. Every case except the first two waits for a part that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R21
     - The sign-off took 38.3 minutes of wall time and 257 CPU minutes on 8 cores (spec check
       1918 s, planted faults 360 s). A 2-core machine would need over two hours, more than CI
       allows, before the jitter budget, the drawn cells and the monitor rows add their runs.
     - blocks CI
     - Each bench was cut without moving a figure that a row judges. Run 2 takes the
       placement of REF's falls from look-aheads forked off its own stops in place of two timed
       runs of the whole deck. The pump runs in four decks, and the locked copies are held at their
       level for five cycles and started at the lag read there. The oscillator fit reads eight bands
       in two decks, and the model's block runs and the divider, pfd, osc and iq decks are shorter.
       The logic bench's analog side advances only at the events that change it. The project's own
       rows run longest first, and ``.ci/run`` prints its CPU time beside its wall time. The
       sign-off still takes about 160 CPU minutes against 110, because run 2, the calibration
       deck's fine windows and the model bench's second run under the planted fault hold at the
       figures' accuracy (design notes, "Sign-off CPU against its shares").
     - ``.ci/run`` wall and CPU time (1739 s and 204 CPU minutes on 44cb33b, with the jitter budget
       in; 3050 s and 237 CPU minutes on aadb1b2, where run 2 at ff_hv_cold
       ran twice for its operating point, and 2058 s and 218 CPU minutes on 4ac4ef0); the table of each bench's CPU a corner
       against its share in the design notes; every row at the three corners. Listed as
       ``ci_time`` in ``signoff/pending``
   * - R22
     - Run 1's ``settle_ns`` moved from 118.4 to 144.0 ns when its maximum step grew, and every
       run 1 and run 2 log printed a convergence message at its first stop point, so run 1's figures
       were not shown converged in the time step.
     - degrades the settling figures
     - Run 1's largest step is 12.5 ps. At 25 ps and above the settled error scattered by 0.25 to
       0.50 ps from cycle to cycle, because the edges were read coarsely, and the error's slow last
       10 ps moved the entry into the 5 ps band by up to four cycles. At 12.5 against 6.25 ps
       ``settle_ns``, ``overshoot_ps`` and ``spur_dbc`` hold within 0.13 %, but ``final_error_ps``
       reads -1.79 against -1.92 ps (7.55 %), so the target is still missed on that figure. The
       message at the first stop is left over from the operating point's gmin stepping, and the
       stops moved the next DIV fall by at most 0.015 ps.
     - ``make loop-step`` (design notes, "Run 1 in its time step"), listed as
       ``run1_time_step`` in ``signoff/pending``
   * - R16
     - At ss_lv_hot the detector's 380 ps reset pulse makes each 1 % of UP and DN mismatch cost
       about 3.8 ps, so with 11.1 ps of static phase error without mismatch a random mismatch above
       about 2.3 % breaks 20 ps, and no row measured it.
     - blocks static phase error under mismatch
     - A DC deck (``benches/pump_dc.sp``) holds UP and then DN on at VCTRL 0.35, 0.575 and 0.80 V,
       and the row ``pump_seed_mismatch`` holds its worst mismatch over ten seeds at the three
       corners to 4.0 %, the room that the rest of the static phase error leaves at the reset pulse
       (the derivation is in ``signoff/larkpll.toml``). The pump's NMOS mirrors went to L 2u and
       its UP tap to four times the reference current, which cut the seeds' sigma from 1.17 to 0.43 % at ss_lv_hot. The row reads
       2.36, 4.35 and 3.37 % at tt, ss_lv_hot and ff_hv_cold (before 4.90, 4.61 and 6.23 %), so it
       is still missed at ss_lv_hot. The pump bench over the seeds at ss_lv_hot showed the
       detector's random pulse asymmetry, mostly its input buffers, as the larger part.
     - pump_dc bench, row ``pump_seed_mismatch``; listed as ``pump_seed_mismatch`` and ``pump_seeds``
       in ``signoff/pending``
   * - R20
     - The I/Q sizes were judged on CI's ten seeds, whose sigma of the mean lag (0.74 degrees at
       ff_hv_cold) is below another draw's (about 1.07 degrees at ss_lv_hot, mean plus three sigma
       3.2 degrees), and larger clock pairs would load the tank, where ``band_reach`` has 5 % of
       margin.
     - degrades I/Q error
     - Not built yet. The sigma is to be judged over 40 seeds at ss_lv_hot and ff_hv_cold, mean plus
       three sigma under 2.2 degrees on the schematic at both, with the clock pairs' area held or the
       bank rows rerun.
     - listed as ``iq_spread`` in ``signoff/pending``; the bank rows and ``iq_error_3sigma`` in CI
   * - R18
     - The reversal of POL cancels only charge that follows the phase. With MON high the calibration
       pump's sink moved VC 9.6 mV and its source 1.2 mV in 16 cycles at tt, and a 128-cycle
       reversed measurement at zero error ended 52 to 53 mV below VPRE, so -0.5 % reads about
       -120 mV against the -133 mV window before pump mismatch.
     - blocks "no trip under 0.5 %"
     - Not built yet. The calibration pump at one sixteenth of its current is to be mended until the
       reading at zero error in monitor mode is within 20 mV at the three corners.
     - listed as ``monitor_offset`` and ``monitor_pump_balance`` in ``signoff/pending``
   * - R17
     - The detector deck costs about 2.6 CPU seconds a reference cycle at the calibration rows'
       accuracy, so a 160-cycle watch is about 7 minutes a case, and four cases at ten seeds and
       three corners about 14 CPU hours.
     - blocks the monitor rows in CI
     - Not built yet. One transient a seed and corner with the cases in sequence, slip-decided cases
       ended at SLIP2 at a coarse tolerance, reading cases at the loosest tolerance shown inside a
       tenth of the decision margin, DIV from a source, 80 CPU minutes in all.
     - listed as ``monitor_mode`` and the two monitor rows in ``signoff/pending``
   * - R19
     - The band search visits band 0 and band 15, and a loop that fails upward rails near 10.8 GHz
       at ss_lv_hot and 11.4 GHz at ff_hv_cold, while the divider and iq benches run near 10 GHz
       only. A dropped pulse reads as too slow, so calibration would end failed and the monitor
       would miss its trip. Every corner's run 2 also counted 31 oscillator cycles in the first DIV
       period after its release, and two of eight releases at ss_lv_hot come a whole ``c2c`` period
       late.
     - blocks calibration and the monitor
     - Not built yet. The chain's DIV periods are to be counted at each corner's band-0 low and
       band-15 high frequencies, and DIV_RESET driven in the benches from the logic's output stage.
     - listed as ``divider_range``, ``divider_release_errors`` and ``div_reset_drive`` in
       ``signoff/pending``

