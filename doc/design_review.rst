Design review
=============

The plan was reviewed before design work began, and a second review of the plan added five cases.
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
       ``follower``. Icp is 0.53 mA.
     - pump bench, ``spe_035_ps``, ``spe_0575_ps``, ``spe_080_ps`` and the source drain voltages; the
       pump bench is not finished, so this is not run yet
   * - R2
     - The first DIV edge after a reset lands anywhere in 0.8 ns, which moves CCAL by up to twice the
       calibration window.
     - blocks calibration
     - The calibration pump's polarity is reversed for the first 16 of 32 cycles. The halvers and both
       ``tspc4`` are reset and released on a reference edge, and a slip flag overrides the reading.
     - calibration bench (benches/detector.sp), ``r2_spread_mv`` (at most 10 mV) over release instants
       at e = 0, +-0.6 % and +-0.9 %: 25.3 mV at tt (signoff sim, outside CI), so still open, with 8
       wrong decisions; the model's search from every preset band is not built yet
   * - R3
     - WIDE sampled only after REF, so DIV leading was never seen as wide.
     - blocks lock detection
     - DN is also sampled 300 ps after the DIV edge, the two samples are ORed and WIDE holds until
       CLR.
     - pfd bench, ``wide_errors`` with DIV leading and lagging by 100, 250 and 400 ps: 0 at tt,
       ss_lv_hot and ff_hv_cold (signoff sim, schematic, outside CI); the logic bench cases are not
       built yet
   * - R4
     - Ical from the constant-gm core spreads 0.4 to 2.7 against fixed windows over the crossings.
     - blocks monitor and calibration
     - ``screfi`` draws Ical = Cs Vref fref from a capacitor matched to CCAL, and the thresholds are
       taps of the same Vref.
     - not run yet; the monitor rows of the detector bench need the monitor sequence
   * - R5
     - A single-polarity monitor reading depends on the start phase, so about 90 % of windows trip
       at 0.4 %.
     - blocks the monitor
     - Not built yet. The monitor sequence belongs to the logic.
     - listed in ``signoff/pending`` under the monitor rows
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
     - osc bench, ``amp_mv`` and ``vbc_fwd_mv``: 378 mV at tt and 243 mV at ss_lv_hot, but 488 mV at
       ff_hv_cold, so the ff corner is still open
   * - R8
     - An idle dummy halver on Q leaves the I node with more Miller charge, about 2 degrees.
     - degrades I/Q error
     - The Q side drives a running ``half``.
     - iq bench with both halvers running, ``iq_sys_deg``; the CI run gives it only with mismatch,
       and the dummy's outputs are not loaded yet at the top level
   * - R9
     - VPRESET from a ladder tap charges C1 slowly, so the first measurement sees VCTRL 95 mV low.
     - degrades calibration
     - VPRESET has its own ``follower`` and PRESET is closed from power-on.
     - calibration bench, ``r9_vctrl_err_mv`` and ``r9_thr_err_mv``: 1.74 mV and 0.04 mV at tt
       (signoff sim, outside CI)
   * - R10
     - The transistor loop costs about 35 minutes a corner, and the fallback form gives no
       transistor phase-step response.
     - blocks model agreement
     - One settling run a corner, from the band and VCTRL of 10 GHz with a 300 ps phase error. A
       20 ns run is timed first. A budget of about 350 MOS is set, and the committed deck has 549.
     - loop bench, ``timed_ms_per_step`` and ``settle_cpu_min``: 33.5 ms a step and 61 minutes at
       typical in the CI run on a loaded machine, so the settling run takes longer than 30 minutes; the device budget is open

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
     - pfd bench, ``rst_errors``: 0 at the three corners (signoff sim, outside CI)
   * - R12
     - An edge that arrives while the PFD's reset is still active is lost without a slip flag, so a
       band 3 % off can read inside the window.
     - blocks calibration
     - A REF or DIV edge that arrives while its output is high or while the reset is active sets
       its slip flag.
     - pfd bench, ``lost_slip_errors`` with the REF edge stepped through the reset window: 0 at the
       three corners (signoff sim, outside CI)
   * - R13
     - In monitor mode a large start phase clips CCAL and trips the monitor at 0.2 %.
     - blocks the monitor
     - Not built yet. The monitor will integrate over 128 cycles, reversed for the first 64, at one
       sixteenth of the pump current.
     - listed in ``signoff/pending`` under the monitor rows
   * - R14
     - The monitor must count two slips, but the slip flags had no defined hold or clear.
     - blocks the monitor
     - ``pfd`` holds SLIP_UP, SLIP_DN and a second-slip flag SLIP2 until SCLR, a clear of their own
       apart from WIDE's CLR.
     - pfd bench, ``slip2_errors``: 0 at the three corners (signoff sim, outside CI); the logic that
       reads SLIP2 is not built yet
   * - R15
     - A band chosen at one temperature may not hold lock at the other end of the range.
     - blocks lock over temperature
     - The varactors are split between two gate biases whose drifts cancel. Band 8 at VPRESET moves
       about 0.1 % from -40 to 125 C at typical (osc deck, outside CI), against a reach of at least
       1.44 % either side. The model runs that calibrate at one extreme and hold lock at the other are
       not built yet.
     - listed in ``signoff/pending``
