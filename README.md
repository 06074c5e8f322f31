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

RESULTS_TABLE

## Using it

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the
packages in `requirements.txt`, and `signoff`, the sign-off command of this machine. Only a last line
of `SIGNOFF PASS` from `signoff run signoff/larkpll.toml` is signed off; `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`.

On a fresh machine:

```
make deps loop     # the typical whole-transistor loop and its plots (about 30 minutes)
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
