// Behavioural oscillator, divide-by-32 and I output, fitted to the transistor bank at one corner.

`include "disciplines.vams"
`include "constants.vams"

module larkpll_osc(VCTRL, B3, B2, B1, B0, DIV_RESET, DIV, OUTI);
  input VCTRL, B3, B2, B1, B0, DIV_RESET;
  output DIV, OUTI;
  electrical VCTRL, B3, B2, B1, B0, DIV_RESET, DIV, OUTI;
  electrical cycles, gate;

  // BANK CURVE
  // (fscale / f)^2 = c0 - sum(bit d) - a tanh((v - vm) / vw), fitted by pll/oscfit.py
  parameter real fscale = 10e9;
  parameter real c0 = 1.0;
  parameter real d0 = 0.0;
  parameter real d1 = 0.0;
  parameter real d2 = 0.0;
  parameter real d3 = 0.0;
  parameter real a = 0.05;
  parameter real vm = 0.55;
  parameter real vw = 0.25;

  // VARACTOR GATE BIAS
  parameter real fast = 1.0;          // share of a control step seen at once
  parameter real tau = 30e-9 from (0:inf);

  // DIVIDER AND OUTPUTS
  parameter real ratio = 32 from (0:inf);
  parameter real vdd = 1.2;
  parameter real tedge = 30e-12 from (0:inf);   // DIV 10 to 90 %
  parameter real delay = 0.5e-9 from [0:inf);  // release to first DIV fall
  parameter real treset = 20e-12 from (0:inf);
  parameter real rout = 200 from (0:inf);
  parameter real ampi = 0.2;
  parameter real bitwidth = 0.02 from (0:inf);
  parameter real fine = 5e-12 from (0:inf);    // step near a DIV edge
  parameter real coarse = 200e-12 from (0:inf);

  real bits, control, varactor, f, fdiv, hold, run, angle, sharp, target, away;

  analog begin
    // BAND BITS AND CONTROL
    bits = d0 / (1 + exp(-(V(B0) - vdd / 2) / bitwidth))
         + d1 / (1 + exp(-(V(B1) - vdd / 2) / bitwidth))
         + d2 / (1 + exp(-(V(B2) - vdd / 2) / bitwidth))
         + d3 / (1 + exp(-(V(B3) - vdd / 2) / bitwidth));
    I(gate) <+ tau * ddt(V(gate)) + V(gate) - V(VCTRL);
    control = fast * V(VCTRL) + (1 - fast) * V(gate);
    varactor = a * tanh((control - vm) / vw);
    f = fscale / sqrt(max(c0 - bits - varactor, 1e-3));
    fdiv = f / ratio;

    // DIVIDED PHASE
    // V(cycles) counts DIV periods. At the operating point it sits at its reset value, and in a
    // transient it relaxes there while DIV_RESET is high and advances at fdiv once it is low.
    hold = 1 / (1 + exp(-(V(DIV_RESET) - vdd / 2) / bitwidth));
    run = 1 - hold;
    target = 0.5 - fdiv * delay;
    if (analysis("static"))
      I(cycles) <+ V(cycles) - target;
    else
      I(cycles) <+ 1e-9 * (ddt(V(cycles)) - run * fdiv - hold * (target - V(cycles)) / treset);

    // OUTPUTS
    // DIV falls as the count passes a half, a delay after release.
    sharp = 2.197 / (tedge * `M_TWO_PI * fdiv);
    angle = atan2(sin(`M_TWO_PI * V(cycles)), cos(`M_TWO_PI * V(cycles)));
    I(DIV) <+ (V(DIV) - vdd / 2 * (1 + tanh(sharp * sin(angle)))) / rout;
    I(OUTI) <+ (V(OUTI) - ampi * sin(ratio / 2 * angle)) / rout;

    // STEP CONTROL
    // DIV is a function of the states, not a state, so the solver would step over its edges.
    // The step is held to half the time left to the nearer edge, and to fine inside an edge.
    away = min(abs(angle), `M_PI - abs(angle)) / (`M_TWO_PI * fdiv);
    $bound_step(min(max(0.5 * away, fine), coarse));
  end
endmodule
