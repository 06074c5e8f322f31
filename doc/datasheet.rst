larkpll datasheet
=================

larkpll multiplies a 305 to 320 MHz CMOS reference by 32 onto a 10 GHz LC oscillator and gives a
5 GHz quadrature clock on four CML outputs. The oscillator is a cross-coupled npn13G2 pair with
capacitively coupled bases, a 0.6 nH centre-tapped coil, MOS varactors on VCTRL and a 4-bit MIM bank.
A CML master-slave divider gives I and Q, and two CML halvers, a CML-to-CMOS stage and a TSPC
divide-by-4 return DIV to a precharged phase detector on falling edges. The charge pump steers idle
currents into a dump node held at VCTRL by a follower, and a second-order passive filter closes the
loop. A ratiometric detector (switched-capacitor reference, calibration pump, CCAL and window
comparators) serves the band calibration and the frequency monitor.

Every figure below names the run that made it. All are from schematic netlists with the kit's junction
areas and estimated wire loads. No figure comes from an extracted layout or from the behavioural
model yet, because neither exists.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.2 V +-5 %
   * - REF
     - input
     - CMOS reference, 305 to 320 MHz, active on falling edges
   * - EN
     - input
     - bias enable
   * - B3 to B0
     - input
     - oscillator band, B3 the MSB
   * - PRESET
     - input
     - closes VCTRL onto the VPRESET follower
   * - DIV_RESET, DIV_RESETB
     - input
     - hold the halvers, the feedback ``tspc4`` and the phase detector
   * - PUMP_EN, CAL_EN, POL
     - input
     - main pump enable, calibration pump enable and its polarity
   * - PRECHARGE, MON
     - input
     - CCAL precharge to VPRE, monitor thresholds
   * - CLR, SCLR
     - input
     - clear WIDE, clear the slip flags
   * - OUT_IP, OUT_IN, OUT_QP, OUT_QN
     - output
     - 5 GHz CML quadrature clock, 100 fF per side
   * - CLK_LOGIC
     - output
     - reference divided by 4
   * - WIDE, SLIP_UP, SLIP_DN, SLIP2
     - output
     - lock-detector and slip flags of the phase detector
   * - CMP_HI, CMP_LO
     - output
     - window comparator decisions

The register block and its sequencer are not built yet, so these control ports are the top level's
ports for now.

Performance
-----------

The rows of the specification, with the figure, corner and run of each, are in the results table
of the README, taken from the CI run of this commit. Figures that no row holds:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Kvco at VPRESET, bands 0, 8 and 15
     - 0.94, 1.20 and 1.54 GHz/V
     - osc bench at tt (signoff sim, outside CI)
   * - Tank amplitude, band 8 at VPRESET
     - 680, 523 and 818 mV differential peak at tt, ss_lv_hot and ff_hv_cold
     - osc bench, CI run
   * - Peak base-collector forward voltage
     - 378, 243 and 488 mV at tt, ss_lv_hot and ff_hv_cold
     - osc bench, CI run
   * - Least reach of a band either side of VPRESET
     - 2.01, 1.44 and 1.78 %
     - osc bench, CI run
   * - Reset pulse of the phase detector
     - 133, 186 and 101 ps at tt, ss_lv_hot and ff_hv_cold
     - pfd bench (signoff sim, outside CI)
   * - Phase detector supply current
     - 131 uA at tt
     - pfd bench (signoff sim, outside CI)
   * - Final phase error after the 300 ps step
     - -0.45 ps at tt
     - loop bench, CI run

Loop design
-----------

The loop is designed from the oscillator gain that the osc bench measures at typical, 1.20 GHz/V in
band 8 at VPRESET, with Icp 0.525 mA and N 32 (``python3 -m pll.loopdesign``). For a 10 MHz
crossover with the zero at a quarter and the pole at four times, C1 is 18.6 pF, C2 1.24 pF in all and
R 3.42 kohm. C2 is 0.83 pF drawn, and the varactors add 0.35 pF at VPRESET. The filter alone gives
62 degrees of phase margin. The phase detector's gain near zero error is about 1.25 (pfd bench), which
moves the small-signal crossover to about 12 MHz.
