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

Every figure below names the run that made it and whether it comes from the schematic (netlists with
the kit's junction areas and estimated wire loads) or from the behavioural model. No figure comes from
an extracted layout yet, because none is drawn.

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

The control ports are driven by the control logic ``larkpll_ctrl`` (``rtl/``), which runs on
CLK_LOGIC. At power-up it enables the bias, holds VCTRL at VPRESET, searches the band with the loop
opened (one calibration measurement every 13 logic cycles, from the preset band by 8, 4, 2 and 1 bands
and then single steps), closes the loop and declares lock after 64 quiet logic cycles. In operation it
can run the frequency monitor. Its sequence and its five registers (CTRL, PRESET, STATUS, BAND,
MONPERIOD) are given in ``rtl/README.md``. The logic-clock ``tspc4`` runs whenever REF runs, so the
register port works while the synthesizer is disabled.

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
     - 0.94, 1.20 and 1.54 GHz/V before the wider ``iqdiv`` coupling; 1.21, 1.17 and 1.18 GHz/V in
       band 8 at tt, ss_lv_hot and ff_hv_cold now
     - osc bench at tt, schematic (signoff sim, outside CI, for the three bands); CI run of 44cb33b for
       band 8
   * - Tank amplitude, band 8 at VPRESET
     - 659, 502 and 791 mV differential peak at tt, ss_lv_hot and ff_hv_cold
     - osc bench, schematic, CI run of 44cb33b
   * - Peak base-collector forward voltage
     - 360, 223 and 468 mV at tt, ss_lv_hot and ff_hv_cold (row ``osc_vbc_fwd``, open at ff_hv_cold)
     - osc bench, schematic, CI run of 44cb33b
   * - Least reach of a band either side of VPRESET
     - 1.99, 1.51 and 1.75 % (row ``band_reach``)
     - osc bench, schematic, CI run of 44cb33b
   * - Reset pulse of the phase detector
     - 269, 380 and 195 ps at tt, ss_lv_hot and ff_hv_cold
     - pfd bench, schematic, CI run of 44cb33b
   * - Phase detector supply current
     - 129 uA at tt
     - pfd bench, schematic, CI run of 44cb33b
   * - Main pump UP and DN current at VPRESET
     - 510 and 507 uA at tt, 466 and 469 uA at ss_lv_hot, 579 and 569 uA at ff_hv_cold
     - pump bench, schematic, CI run of 44cb33b
   * - Main pump charge per cycle against offset, -100 to +100 ps
     - 503, 469 and 564 uA at tt, ss_lv_hot and ff_hv_cold, against UP's DC current above
     - pump_open bench, schematic, CI run of 44cb33b
   * - Lock time from power-up, worst preset band
     - 2.25, 2.22 and 2.26 us at tt, ss_lv_hot and ff_hv_cold
     - model bench, behavioural model fitted to schematic block runs, CI run of 44cb33b

Loop design
-----------

The loop is designed from the oscillator gain that the osc bench measures at typical, 1.20 GHz/V in
band 8 at VPRESET, with Icp 0.525 mA and N 32 (``python3 -m pll.loopdesign``). For a 10 MHz
crossover with the zero at a quarter and the pole at four times, C1 is 18.6 pF, C2 1.24 pF in all and
R 3.42 kohm. C2 is 0.83 pF drawn, and the varactors add 0.35 pF at VPRESET. The filter alone gives
62 degrees of phase margin. The phase detector's gain near zero error is 1.04 to 1.05 (pfd bench).

Icp is now about 0.51 mA at tt (pump bench, CI run of 44cb33b), 3 % under the design value. Near
lock the charge per reference cycle follows the DC current within 1.3, 0.7 and 2.5 % at tt,
ss_lv_hot and ff_hv_cold (pump_open bench, row ``pump_charge_gain``, schematic, CI run of 44cb33b),
because the phase detector's reset pulse of 195 to 380 ps lets the pump's switches reach full
current, so the loop crosses over where it was designed. The main pump's reference comes from the bias block's V/R branch, so Icp R stays within 3 % over the
corners (1.78, 1.82 and 1.77 V at tt, ss_lv_hot and ff_hv_cold, from the loop's analysis
decks outside signoff). The phase margin is 55 to 62 degrees at every corner, as tabulated in the
design notes.

The specification's transmission gate sits in the phase detector, not in the pump. Each of UP and DN
leaves the detector through an inverter, and its complement UPB or DNB through a transmission gate
from the same node, sized to match the inverter's delay. UP and DN drive the main pump, whose every
switch gate has its own inverter chain, so the main pump has no transmission gate. UPB and DNB drive
the calibration pump's polarity multiplexers, which pass every path through one transmission gate,
and otherwise only load the detector through two inverters in the main pump that balance its outputs.

Random jitter
-------------

The random jitter of the 5 GHz output from 100 kHz to 100 MHz is estimated at 0.551 ps rms at
typical, against 1.5 ps (budget bench, schematic blocks, CI run of 44cb33b). ngspice has no periodic
noise analysis and its devices are silent in a transient, so the figure is an estimate from simulated
sensitivities and device noise: ``.noise`` of the pump, the filter resistor, the bias and the divider
stages at their operating points, the oscillator's impulse sensitivity function from 20 charge kicks
in one transient, and the bias nets' sensitivities from stepped transients of the oscillator. The
sources reach the output through the closed loop fitted in the same run (crossover 9.8 MHz, 60
degrees of margin, closed-loop bandwidth 15.4 MHz with 1.7 dB of peaking). The reference's own noise
is left out, and a floor of -150 dBc/Hz would add about 0.10 ps.

.. list-table::
   :header-rows: 1

   * - Source
     - fs rms
     - Share of the variance
   * - Feedback divider and phase detector edges
     - 410
     - 55 %
   * - Oscillator base bias (VBASE), through half the varactor gates
     - 320
     - 34 %
   * - Main pump and its dump follower
     - 135
     - 6 %
   * - Oscillator devices
     - 79
     - 2 %
   * - Loop filter resistor, oscillator tail and varactor gate biases
     - 56, 43 and 20 to 29
     - 3 % together
   * - I/Q divider and output buffers
     - 19
     - 0.1 %

The free-running oscillator reads -102.4 dBc/Hz at 1 MHz and -122.4 dBc/Hz at 10 MHz from 10 GHz,
8 dB above Leeson's equation with the tank's Q of 10.0, because the base bias resistors and the
pair's base and emitter resistances add to the collector shot noise that the equation counts.
``doc/plots/phase_noise.png`` gives the phase noise by source at the 5 GHz output, drawn from the same run.
