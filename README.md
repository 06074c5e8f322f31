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
       |     +--> calpump --> ccal --> wincmp --> CMP_HI, CMP_LO                       +--> half (running dummy)
       |              ^ screfi (Cs at REF)     VPRESET <-- follower <-- ladder tap
       +--> tspc4 --> CLK_LOGIC
 bias: constant-gm core, CML replica bias, bandgap oscillator tail current, VBASE
```

## Results

All figures come from schematic netlists (the kit's junction areas and estimated wire loads); none
is from an extracted layout or the behavioural model, which are not built yet. "CI run" is
`signoff run signoff/larkpll.toml` on this commit (the same run that `.ci/run` makes); the worst
corner over tt, ss_lv_hot and ff_hv_cold is given, with ten mismatch seeds a corner where the row
asks for them.

| Row | Figure | Limit | Worst at | Run | Status |
|---|---|---|---|---|---|
| bank_low_edge | 9.414 GHz | at most 9.76 | ff_hv_cold | osc bench, CI run | met |
| bank_high_edge | 10.861 GHz | at least 10.24 | ss_lv_hot | osc bench, CI run | met |
| band_overlap | 75.0 % | at least 30 | ss_lv_hot | osc bench, CI run | met |
| iq_error | 2.29 deg | at most 2.5 | ss_lv_hot | iq bench, 10 seeds, CI run | met |
| iq_error_stretch | 2.29 deg | at most 1.5 | ss_lv_hot | iq bench, 10 seeds, CI run | stretch, unmet |
| duty_low | 49.03 % | at least 48 | ss_lv_hot | iq bench, 10 seeds, CI run | met |
| duty_high | 50.39 % | at most 52 | ff_hv_cold | iq bench, 10 seeds, CI run | met |
| lock_transistors_tt | 153.6 ns | at most 1000 | tt | loop bench, CI run | met |
| lock_transistors | 153.6 ns at tt, 147.2 ns at ff_hv_cold, none at ss_lv_hot | at most 1000 | ss_lv_hot | loop bench, CI run | pending |
| divide_count | 0 at tt, 1 at ff_hv_cold, none at ss_lv_hot | 0 | ff_hv_cold | loop bench, CI run | pending |
| correction_sign | 0 at tt and ff_hv_cold, none at ss_lv_hot | 0 | ss_lv_hot | loop bench, CI run | pending |
| power | 24.6 mW | at most 40 | tt | loop bench, CI run | met |
| reference_spur | -82.8 dBc at tt, -75.6 dBc at ff_hv_cold | at most -40 | | loop bench, CI run | stretch |
| static_phase_error | none | at most 20 ps | | pump bench not finished | pending |
| monitor_missed_trips, monitor_false_trips | none | 0 | | needs the logic's monitor sequence | pending |
| lock_time | none | at most 4 us | | needs the model | pending |
| jitter | none | at most 1.5 ps | | needs the noise budget | pending |
| model_agreement | none | at most 20 % | | needs the model | pending |
| logic_bench, logic_reset, logic_routing, logic_setup, logic_hold | none | | | logic not built | pending |

The typical loop starts in band 8 at VCTRL 0.531 V with REF leading DIV by 300 ps, and settles to
within 5 ps of its final error (-0.45 ps) in 153.6 ns, with every reference cycle dividing by exactly
32 and every pump correction of the right sign. The 20 ns timed run cost 33.5 ms a step, and the
settling run took 61 minutes of CPU on a loaded machine, which is over the 30-minute target. At
ss_lv_hot the loop overshoots to -130 ps and has not settled by the end of the 230 ns window, and at
ff_hv_cold the first DIV period after the divider's release holds 33 cycles (see `signoff/pending`). Everything not met or not built is listed in `signoff/pending`.

![tuning curves](doc/plots/tuning_curves.png) ![lock transient](doc/plots/lock_transient.png)

The two plots are written by `pll/plots.py` through `make loop`. The tuning curves are the osc bench's
table from the CI run at typical. The lock transient is the loop bench's record of the same deck at
typical, run outside CI with a 207 ns window. It gave 147.2 ns, because the final value that settling is
judged against is the mean of the record's last quarter.


## Using it

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the
packages in `requirements.txt`, and `signoff`, the sign-off command of this machine. Only a last line
of `SIGNOFF PASS` from `signoff run signoff/larkpll.toml` is signed off; `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`.

On a fresh machine:

```
make deps loop     # the typical whole-transistor loop and its plots (over an hour on one thread)
make deps test     # the measurement package's tests
```

`make signoff` runs the whole sign-off at the three corners, `make sim-BENCH` runs one bench at
typical, `make tables` regenerates the gm/ID and delay tables in `tables/`, and `make swaps` closes the
loop on behavioural stand-ins and puts each group of blocks back on transistors in turn.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one subcircuit a block, and the top level `larkpll.sp` |
| `benches/` | ngspice testbenches |
| `pll/` | measurement code, the loop bench and the plots |
| `model/stand_in/` | behavioural stand-ins used to close the loop before the transistors |
| `tables/` | gm/ID, ft and delay tables generated from the kit's models |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the design review, the datasheet and plots |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
