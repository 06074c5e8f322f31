# larkpll

larkpll is a 10 GHz LC clock synthesizer on IHP SG13G2 that supplies the 5 GHz quadrature forwarded
clock of a die-to-die link. An integer-N charge-pump loop multiplies a 305 to 320 MHz reference by 32
onto a cross-coupled npn13G2 LC oscillator with a 4-bit capacitor bank, and a CML divide-by-2 gives the
I and Q outputs. At power-up an open-loop self-frequency calibration picks the oscillator band with the
loop opened, and in operation the same ratiometric detector runs as a frequency monitor. Every block is
a hand-written ngspice subcircuit on the kit's devices, in `ip/`.

## Block diagram

```
 REF --+--> pfd --UP/DN--> cp --+-- VCTRL --> vco + coil --> iqdiv --> buf1 I --+--> obuf I --> OUT_IP, OUT_IN
       |     ^ DIV               |   loop_filter                          |        +--> half --> half --> c2c --> tspc4 --> DIV
       |     |                   +-- follower (dump)                      +--> buf1 Q --+--> obuf Q --> OUT_QP, OUT_QN
       |     +--> calpump --> ccal --> wincmp --> CMP_HI, CMP_LO                       +--> half --> half (running dummies)
       |              ^ screfi (Cs at REF)     VPRESET <-- follower <-- ladder tap
       +--> tspc4 --> CLK_LOGIC --> larkpll_ctrl (rtl/) --> band, PRESET, DIV_RESET, pumps, POL, MON, CLR, SCLR
 bias: constant-gm core, CML replica bias, bandgap oscillator tail current, V/R pump reference, VBASE
```

The control logic `larkpll_ctrl` (SystemVerilog for sg13g2_stdcell, in `rtl/`) runs on CLK_LOGIC. It
starts the bias, searches the band with the loop opened, closes the loop, declares lock after 64 quiet
logic cycles and runs the frequency monitor. Its registers are described in `rtl/README.md` and in the
datasheet.

## Results

Figures come from schematic netlists (the kit's junction areas and estimated wire loads) or from the
behavioural model, as the Run column says; none is from an extracted layout, which is not drawn yet.
"CI run" is `signoff run signoff/larkpll.toml` through `.ci/run` on a clean clone of commit 44cb33b
(1739 s of wall time and 204 CPU minutes on 8 cores, SIGNOFF OPEN with every failed row listed and
both planted faults caught; a second clean-clone run of d1dfb68, whose decks are the same, gave the
same figures in 1525 s and 178 CPU minutes); the worst corner over tt, ss_lv_hot and ff_hv_cold is given, with
the ten fixed mismatch seeds a corner where the row asks for them. The loop bench runs in two parts a
corner: run 1 settles from a 300 ps step with the oscillator and dividers behavioural
(`model/osc.va` fitted to the transistor oscillator at that corner) and every other block on
transistors, and run 2 runs the whole transistor deck for ten reference cycles from run 1's lock
point after a 100 ps step. Both step REF's phase after a quiet detector pair with the pump on. Rows
marked "own" are the project's.

| Row | Figure | Limit | Worst at | Run | Status |
|---|---|---|---|---|---|
| bank_low_edge | 9.365 GHz | at most 9.76 | ff_hv_cold | osc bench, schematic, CI run | met |
| bank_high_edge | 10.801 GHz | at least 10.24 | ss_lv_hot | osc bench, schematic, CI run | met |
| band_overlap | 75.7 % | at least 30 | ss_lv_hot | osc bench, schematic, CI run | met |
| band_reach (own) | 1.51 % | at least 1.44 | ss_lv_hot | osc bench, schematic, CI run | met |
| osc_vbc_fwd (own) | 467.5 mV | at most 400 | ff_hv_cold | osc bench, schematic, CI run | pending |
| iq_error | 1.68 deg | at most 2.5 | ff_hv_cold | iq bench, schematic, 10 seeds, CI run | met |
| iq_error_stretch | 1.68 deg | at most 1.5 | ff_hv_cold | iq bench, schematic, 10 seeds, CI run | stretch, missed |
| iq_error_3sigma (own) | 2.23 deg | -2.5 to 2.5 | ff_hv_cold | iq bench, mean + 3 sigma of 10 seeds, CI run | met |
| duty_low | 49.44 % | at least 48 | ss_lv_hot | iq bench, schematic, 10 seeds, CI run | met |
| duty_high | 50.64 % | at most 52 | ss_lv_hot | iq bench, schematic, 10 seeds, CI run | met |
| static_phase_error | 9.87 ps | at most 20 | ss_lv_hot | pump bench, schematic, CI run | met |
| pump_mismatch (own) | 3.63 % | at most 5 | ss_lv_hot | pump bench, schematic, CI run | met |
| pump_seed_mismatch (own) | 4.35 % | at most 4.0 | ss_lv_hot, seed 2 | pump_dc bench, schematic, 10 seeds, CI run | pending |
| pump_source_drain_swing, pump_sink_drain_swing (own) | 0.033 V, 0.003 V | at most 0.15 | ff_hv_cold, tt | pump_open bench, schematic, CI run | met |
| pump_charge_gain (own) | 2.49 % | at most 5 | ff_hv_cold | pump_open bench, schematic, CI run | met |
| pump_enable_settle (own) | 0.8 ns | at most 3.2 | ss_lv_hot | pump_enable bench, schematic, CI run | met |
| pump_disabled_charge (own) | 0.055 fC | at most 1 | ss_lv_hot | pump_enable bench, schematic, CI run | met |
| lock_transistors_tt | 169.6 ns | at most 1000 | tt | loop bench run 1, CI run | met |
| lock_transistors | 214.4 ns | at most 1000 | ss_lv_hot | loop bench run 1, CI run | met |
| divide_count | 0 | 0 | every corner | loop bench run 2, schematic, CI run | met |
| correction_sign | 0 | 0 | every corner | loop bench run 2, schematic, CI run | met |
| power | 29.9 mW | at most 40 | tt | loop bench run 2, schematic, CI run | met |
| reference_spur | -51.2 dBc | at most -40 | ss_lv_hot | loop bench run 1, CI run | stretch, met |
| model_agreement | 15.6 % (12.1 at tt, 8.0 at ss_lv_hot) | at most 20 | ff_hv_cold | loop bench run 2 against the model, CI run | met |
| lock_time | 2.26 us | at most 4 | ff_hv_cold | model bench, model fitted to schematic block runs, CI run | met |
| logic_bench | 0 failures of 327 cases | 0 | | logic bench (Icarus), CI run | met |
| logic_reset | 0 unknown output bits | 0 | | reset test (Icarus), CI run | met |
| pfd_wide_errors, pfd_reset_errors, pfd_lost_slip_errors, pfd_second_slip_errors, pfd_slow_slip_errors (own) | 0 | 0 | every corner | pfd bench, schematic, CI run | met |
| divider_release_errors (own) | 2 of 8 releases | 0 | ss_lv_hot | divider bench, schematic, CI run | pending |
| cal_start_phase_spread (own) | 5.50 mV | at most 10 | ss_lv_hot | calibration bench, schematic, no mismatch, CI run | met |
| cal_zero_reading (own) | 3.95 mV | at most 10 | ss_lv_hot | calibration bench, schematic, no mismatch, CI run | met |
| cal_wrong_decisions (own) | 0 | 0 | every corner | calibration bench, schematic, no mismatch, CI run | met |
| cal_window_error (own) | 0.048 % | at most 0.05 | ss_lv_hot | calibration bench, schematic, CI run | met |
| r9_threshold_error (own) | 0.64 mV | at most 2 | ss_lv_hot | calibration bench, schematic, CI run | met |
| r9_vctrl_error (own) | 3.51 mV | at most 5 | ss_lv_hot | calibration bench, schematic, CI run | met |
| monitor_missed_trips, monitor_false_trips | none | 0 | | the detector bench does not run the monitor sequence yet | pending |
| jitter | 0.551 ps | at most 1.5 ps | tt | budget bench, estimate from .noise and simulated sensitivities of the schematic, CI run | met |
| jitter_stretch | 0.551 ps | at most 0.25 ps | tt | budget bench, estimate, CI run | stretch, missed |
| logic_routing, logic_setup, logic_hold | none | | | the logic has not been through the stock flow | pending |

The typical loop locks from power-up in the model in 2.25 us, and the slow and fast corners in
2.22 and 2.26 us: the search from the worst preset band ends in the expected band, and lock is
declared after 64 quiet logic cycles. A reference outside the bank ends with calibration failed at
every corner. In run 1 the loop settles from the 300 ps step in 154 to 214 ns with VCTRL no higher
than 0.756 V. Run 2 divides every reference cycle by exactly 32, corrects with the right sign at
every corner, and agrees with the model within 8.0 to 15.6 % of the step, now that the main pump's
charge per cycle follows its DC current. The calibration detector reads within its R2 limits at the
three corners without mismatch, but its pump's polarities differ by up to 3.95 % (`calpump_balance`),
and at ss_lv_hot two of eight divider releases come a whole c2c period late. Everything not met or
not built is listed in `signoff/pending`.

The whole-transistor settling at typical (`make settle`, outside CI) ran on commit ec1fd80: from band 8
and VCTRL 0.592 V with a 300 ps step it settled in 137.6 ns (overshoot 67.9 ps, final error
-3.7 ps, VCTRL at most 0.738 V), counted 72 reference cycles with no count or sign error, drew
29.7 mW and gave a reference spur of -55.3 dBc, in 76.5 minutes of CPU (schematic, run beside the CI
run of ec1fd80).

![tuning curves](doc/plots/tuning_curves.png) ![lock transient](doc/plots/lock_transient.png)

The two plots are written by `pll/plots.py` through `make settle`: the tuning curves from the osc
bench's table at typical and the lock transient from the whole-transistor settling run at typical,
both on ec1fd80, before the main pump's mirrors went to L 2u.

## Using it

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, OpenVAF (the model's
Verilog-A oscillator), Verilator (the logic in the model through ngspice's d_cosim), ngspice's shared
library `libngspice.so.0` (run 2 of the loop bench forks it at its stops), Icarus Verilog
(the logic bench and reset test), Yosys, Python 3.11 with the packages in `requirements.txt`, and
`signoff`, the sign-off command of this machine. Only a last line of `SIGNOFF PASS` from
`signoff run signoff/larkpll.toml` is signed off; `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`.

On a fresh machine:

```
make deps all      # calibration and lock in the model, run 1 and the plots, at typical (about 8 minutes)
make deps test     # the tests of the measurement code and the bench scripts
```

The main job (`make all`, the default target `typical`) prints a line as each stage ends and leaves
its figures in `build/typical/model.out` and `build/typical/loop.out` and its plots in
`build/typical/plots`. The whole-transistor settling at typical is `make settle` (about 80 CPU
minutes on one thread), and `make loop-step` runs run 1 at typical at its maximum step
(`RUN1_STEP_PS`, 12.5 ps) and at half of it, and with and without its early-stop checks, for the
time-step comparison in the design notes.

`make calibration-seeds` runs the calibration bench over the ten mismatch seeds (about 15 CPU
minutes a seed and corner, `SEED_CORNERS=tt` for one corner).

`make signoff` runs the whole sign-off at the three corners, `make sim-BENCH` runs one bench at
typical, `make logic` runs the logic bench and a synthesis check on sg13g2_stdcell, `make tables`
regenerates the gm/ID and delay tables in `tables/`, and `make swaps` closes the loop on behavioural
stand-ins and puts each group of blocks back on transistors in turn. `.ci/run` runs the tests and the
sign-off and prints its wall time and CPU time.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one subcircuit a block, and the top level `larkpll.sp` |
| `rtl/` | the control logic `larkpll_ctrl`, its testbench and reset test |
| `benches/` | ngspice testbenches |
| `pll/` | measurement code, the loop, model and logic benches, and the plots |
| `model/` | the behavioural model's Verilog-A oscillator, XSPICE phase detector and divider, and the logic's d_cosim wrapper |
| `model/stand_in/` | behavioural stand-ins used to close the loop before the transistors |
| `tables/` | gm/ID, ft and delay tables generated from the kit's models |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the design review, the datasheet and plots |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
