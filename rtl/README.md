# Control logic

`larkpll_ctrl` runs on CLK_LOGIC, the reference divided by 4 (78.125 MHz at 312.5 MHz), which rises with a reference rising edge. Every control output comes from a flop on that edge, so each change lands half a reference period away from a PFD event (the PFD acts on falling edges). With CTRL.enable at its reset value of 1 the loop calibrates and locks from power-up with no register access.

| File | Contents |
|---|---|
| `larkpll_ctrl.sv` | top level: reset release, input sampling, WIDE clear pulse |
| `larkpll_seq.sv` | start-up sequencer, calibration measurement, band search, monitor |
| `larkpll_lock.sv` | lock and loss-of-lock detection |
| `larkpll_regs.sv` | register block |
| `larkpll_sync.sv` | two-flop synchroniser |
| `tb/` | testbench, behavioural analog side, reset test, band table and its generator |

## Sequence

| State | Outputs | Leaves |
|---|---|---|
| OFF | everything off, PRESET closed, divider held | when CTRL.enable is set |
| BIAS | `en` high | after 24 cycles (307 ns) |
| SETTLE | preset band applied, VCTRL held at VPRESET | after 16 cycles (205 ns) |
| MEASURE | one calibration measurement every 13 cycles | search done or failed |
| CLOSE | divider held one cycle | next cycle |
| TRACK | PRESET open, `pump_en` high, divider running | CTRL written |

Clearing CTRL.enable returns to OFF from any state. CTRL.recalibrate restarts at SETTLE with the preset band, and with CTRL.force_band set the sequencer goes from SETTLE straight to CLOSE with the band in PRESET, leaving calibration done clear. The internal reset is released on the second CLK_LOGIC edge after RST_N rises, so register writes are taken from the third edge on.

## Calibration measurement

Cycle numbers count CLK_LOGIC cycles from the start of a measurement, and one cycle is four reference cycles.

| Cycle | `div_reset` | `precharge` | `cal_en` | `pol` | `sclr` |
|---|---|---|---|---|---|
| 0 to 1 | 1 | 1 | 0 | 1 | 1 |
| 2 | 1 | 0 | 1 | 1 | 1 |
| 3 to 6 | 0 | 0 | 1 | 1 | 0 |
| 7 to 10 | 0 | 0 | 1 | 0 | 0 |
| 11 to 12 | 0 | 0 | 0 | 0 | 0 |

The divider is released at the start of cycle 3 and the pump integrates 32 reference cycles, reversed for the first 16. The slip flags pass a two-flop synchroniser, and their value at the end of cycle 10 is read. The divider is kept running through cycles 11 and 12 because `div_reset` also clears the slip flags in the PFD. The comparators are sampled by a single flop at the end of cycle 11, when CCAL has been still for a whole cycle, and the result is taken at the end of cycle 12.

A slip in one direction overrides the comparators. Slips in both directions leave the decision to the comparators.

## Band search

- The first measurement is made in the preset band.
- A result inside the window ends the search with calibration done.
- Band 15 too slow or band 0 too fast ends the search with calibration failed, and that band is kept.
- Otherwise the band moves by 8, 4, 2 and 1 in the direction of the result, clamped to 0 and 15.
- After the move by 1 the band moves one step at a time in the same direction. A result in the other direction (a reversal) ends the search with calibration done, in the band just measured.

With the typical band table and the bench's detector offset, every search from every preset band took at most 5 measurements.

## Lock detection

WIDE is sampled at every rising edge through a two-flop synchroniser. CLR is then high for the first half of the cycle and low for the second, so each reading covers the PFD events of the second half of the previous cycle (two of the four). A CLR held for a whole cycle would clear every event before it is read. The pulse is the XOR of a flop toggled on the rising edge and its copy on the falling edge, which gives it no glitch.

Lock is declared after 64 quiet readings in a row from the start of TRACK. Once locked, 4 wide readings within the last 16 clear `locked` and set the sticky loss-of-lock flag, and the count of 64 starts again.

Loss of lock is flagged only once lock has been declared, so the wide cycles of a normal acquisition never set it. A loop that never locks (for example after a failed search in band 0) shows `locked` clear and calibration failed, with no loss flag.

## Monitor

The monitor runs in TRACK with CTRL.monitor_enable set, once lock has been declared since the loop closed. A measurement starts every MONPERIOD times 16 cycles, or right after the previous one when that is shorter than its 43 cycles. MON is high for the whole measurement.

| Cycle | `sclr` | `precharge` | `cal_en` | `pol` |
|---|---|---|---|---|
| 0 | 1 | 1 | 0 | 1 |
| 1 to 7 | 0 | 1 | 0 | 1 |
| 8 | 0 | 0 | 0 | 1 |
| 9 to 24 | 0 | 0 | 1 | 1 |
| 25 to 40 | 0 | 0 | 1 | 0 |
| 41 to 42 | 0 | 0 | 0 | 0 |

The watch covers cycles 1 to 40 (160 reference cycles) and the integration the last 128 of them. SLIP2 at the end of the watch trips the monitor. With no slip, either comparator (on the monitor taps) trips it. A single slip decides nothing.

## Registers

| Address | Name | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | 0 enable, 1 recalibrate (write 1, reads 0), 2 monitor enable, 3 force band | 0x01 |
| 1 | PRESET | 3:0 preset band | 0x08 |
| 2 | STATUS | 0 locked, 1 loss of lock, 2 calibration done, 3 calibration failed, 4 monitor flag | 0x00 |
| 3 | BAND | 3:0 band in use | 0x08 |
| 4 | MONPERIOD | 7:0 monitor period in units of 16 cycles | 0x10 |

STATUS bits 1 and 4 are sticky and clear when written with 1. An event in the same cycle as the clearing write wins. Reads are combinational from REG_SEL and REG_ADDR with REG_WE low, and read 0 otherwise. Writes are taken on the rising edge with REG_SEL and REG_WE high. Addresses 5 to 7 read 0.

## Inputs

| Input | Sampling |
|---|---|
| `wide`, `slip_up`, `slip_dn`, `slip2` | two-flop synchroniser |
| `cmp_hi`, `cmp_lo` | one flop, read only when CCAL has been still for a cycle |
| register port | synchronous to CLK_LOGIC |

## Verification

`python3 -m pll.logicbench` lints the RTL with Verilator (`-Wall`), runs the testbench and the reset test in Icarus, and prints `failures`, `cases` and `reset_unknowns`, then the name of each failed case. `signoff sim signoff/larkpll.toml logic` runs it as the `logic` bench. `make logic` also synthesises the RTL onto sg13g2_stdcell with Yosys (`read_slang`), which is a check that it maps, not the stock flow.

The testbench closes the loops around a behavioural analog side in `tb/larkpll_analog.sv`. The bands follow `tb/osc_table.svh`, generated by `tb/osc_table.py` from an osc bench run at tt, interpolated over VCTRL. The PFD pairs REF and DIV falling edges and flags a slip when an edge arrives while its own output is still high. WIDE is set by a pulse longer than 300 ps while CLR is low. CCAL integrates the pulses at Vref (Cs/CCAL) fref, one sixteenth of that with MON, with the reversed polarity 1 % stronger and a comparator offset of 3 mV. The divider starts within 400 ps of the REF falling edge after its release, from a seeded random draw. The loop filter is the design's R, C1 and C2, solved exactly between events. The model also flags a divider released away from a CLK_LOGIC edge or before the bias has settled, and an integration of other than 16 and 16 (64 and 64 with MON) reference cycles.

| Cases | Count | Checks |
|---|---|---|
| registers | 2 | reset values, writes, read-only bits, unused addresses, enable cleared |
| search | 256 | every preset band to a target in every band (target offset up to 0.3 %): final band within 0.8 % at VPRESET, at most 7 measurements, lock no sooner than 64 cycles after closing and within 4 us of reset, lock held |
| out of reach | 6 | reference 3 % beyond band 0 or band 15 from presets 0, 8 and 15: calibration failed, end band kept, loop closed, no lock |
| loss of lock | 4 | plus and minus 1 % and 3 % after lock: loss flagged, locked clear, sticky bit cleared only by writing 1 |
| monitor | 57 | plus and minus 2 % and 3 % trip in the first measurement, plus and minus 0.4 % and 0.5 % never trip in six, each from seven start phases, and a locked loop never trips |
| recalibrate | 2 | a drift of six bands found again from the preset band, and a forced band |

The reset test drives known inputs, holds RST_N low, releases it, and counts every output bit that is x or z. It reads every register address in turn. It samples before the first clock edge, during reset and for 64 cycles after release. Icarus starts every flop at x, so a register without a reset value shows.

## Results

Every figure below is from the logic bench's behavioural analog side, not from the loop model or from transistors.

| Figure | Value | Run |
|---|---|---|
| failures | 0 of 327 cases | `signoff sim signoff/larkpll.toml logic --corner tt` |
| reset_unknowns | 0 | same run |
| worst lock after reset in a search | 2.41 us (preset 10, target band 1) | same run |
| most measurements in a search | 5 | same run |
| lock declared after 6 quiet cycles (planted fault) | 320 of 327 cases fail | logic bench on a patched copy |
| synthesis on sg13g2_stdcell, typical Liberty | 104 flops, 10024 um2, no problem found by `check` | `make logic` |

The stock OpenROAD flow has not been run on the logic yet.
