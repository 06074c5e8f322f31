// Behavioural analog side of larkpll for the logic testbench, run as one event loop in picoseconds.
`timescale 1ps/1fs

module larkpll_analog (
  output logic       clk,
  output logic       cmp_hi,
  output logic       cmp_lo,
  output logic       wide,
  output logic       slip_up,
  output logic       slip_dn,
  output logic       slip2,
  input  logic       en,
  input  logic [3:0] band,
  input  logic       preset,
  input  logic       div_reset,
  input  logic       pump_en,
  input  logic       cal_en,
  input  logic       pol,
  input  logic       precharge,
  input  logic       mon,
  input  logic       clr,
  input  logic       sclr
);

`include "osc_table.svh"

  // CIRCUIT VALUES
  localparam real VDD        = 1.2;
  localparam real VPRESET    = 0.575;
  localparam real CS_RATIO   = 0.087;        // Cs / CCAL
  localparam real ICP        = 0.53e-3;
  localparam real R_ZERO     = 4.5e3;
  localparam real C_SERIES   = 14.15e-12;
  localparam real C_SHUNT    = 0.94e-12;
  localparam real CAL_WINDOW = 0.100;
  localparam real MON_WINDOW = 0.133;
  localparam real CCAL_SWING = 0.5;          // CCAL clips this far either side of VPRE
  localparam real RATIO      = 32.0;
  localparam real TAU        = R_ZERO * C_SERIES * C_SHUNT / (C_SERIES + C_SHUNT);

  // MODEL TIMING (ps)
  localparam real WIDE_PS    = 300.0;
  localparam real BIAS_PS    = 200.0e3;
  localparam real CONTROL_PS = 100.0;        // clock to output of the logic
  localparam real CMP_PS     = 1500.0;
  localparam real START_PS   = 400.0;        // release spread either side of the REF edge
  localparam real NEVER      = 1.0e30;
  localparam int  AT_RISE = 0, AT_CONTROL = 1, AT_FALL = 2;

  // SETTINGS FROM THE CASES
  real ref_hz        = 312.5e6;
  real osc_scale     = 1.0;      // drift of every band
  bit  forced        = 1'b0;     // frequency held off the reference, as with VCTRL at a rail
  real forced_error  = 0.0;
  real offset_volts  = 0.003;    // comparator offset referred to CCAL
  real imbalance     = 0.01;     // reversed calibration current is this much larger
  real phase_jump    = 0.0;      // DIV moved by this many reference periods at its next edge
  int  seed          = 1;

  // RECORDS READ BY THE CASES
  int    cal_releases = 0;
  real   t_close      = 0.0;   // PRESET last opened
  int    violations   = 0;
  string violation    = "";

  // STATE
  real period_ps, next_rise, next_fall, next_control, next_div, next_wide;
  real next_ref;                 // next rise, control read or fall of REF
  int  ref_step;
  int  rise_count;
  real t_last, t_enable;
  real v_series, v_ctrl, v_cal;
  real f_div;                    // DIV frequency in Hz
  bit  running;
  int  pfd;                      // +1 UP high, -1 DN high
  real pulse_start;
  int  wide_dir;
  int  slip_count;
  int  pol_high_count, pol_low_count;
  bit  wide_latch, slip_up_latch, slip_dn_latch, slip2_latch;
  bit  hi_now, lo_now;
  real table_volts[OSC_POINTS];
  real table_ghz[16][OSC_POINTS];
  real table_step[16][OSC_POINTS - 1];   // to the next point
  real table_span[OSC_POINTS - 1];
  bit  [3:0] cached_band;
  real cached_volts, cached_scale, cached_hz;

  // controls as last read from the logic
  bit       c_en, c_preset, c_div_reset, c_pump_en, c_cal_en, c_pol, c_precharge, c_mon, c_clr, c_sclr;
  bit [3:0] c_band;
  bit [13:0] controls, control_inputs;   // CLR and SCLR in the two low bits

  assign control_inputs = {en, band, preset, div_reset, pump_en, cal_en, pol, precharge, mon, clr, sclr};

  assign #(CMP_PS) cmp_hi = hi_now;
  assign #(CMP_PS) cmp_lo = lo_now;
  assign wide    = wide_latch;
  assign slip_up = slip_up_latch;
  assign slip_dn = slip_dn_latch;
  assign slip2   = slip2_latch;

  // HELPERS
  // Tasks and functions are static, because Icarus builds a frame for each call of an automatic one
  // and only the event loop calls them.
  function real random_unit();
    seed = (seed * 1103515245 + 12345) & 32'h7fffffff;
    return seed / 2147483648.0;
  endfunction

  // The band frequency is looked up again only when band, VCTRL or drift has changed.
  function real div_hz();
    real v;
    int  point;
    if (forced)
      return ref_hz * (1.0 + forced_error);
    if (v_ctrl != cached_volts || c_band != cached_band || osc_scale != cached_scale) begin
      cached_band  = c_band;
      cached_volts = v_ctrl;
      cached_scale = osc_scale;
      v = v_ctrl < table_volts[0] ? table_volts[0] : v_ctrl;
      v = v > table_volts[OSC_POINTS - 1] ? table_volts[OSC_POINTS - 1] : v;
      point = 0;
      while (point < OSC_POINTS - 2 && v > table_volts[point + 1])
        point++;
      cached_hz = 1.0e9 * osc_scale * (table_ghz[c_band][point] + table_step[c_band][point]
                  * (v - table_volts[point]) / table_span[point]);
    end
    return cached_hz / RATIO;
  endfunction

  function bit bias_ready(input real t);
    return c_en && t - t_enable >= BIAS_PS;
  endfunction

  task flag(input string text);
    violations++;
    violation = text;
  endtask

  // INTEGRATION
  // The filter is C1 in series with R, C2 across both, solved exactly for a constant pump current.
  task advance(input real t);
    real seconds, amps, total, diff, diff_end, gain;
    seconds = (t - t_last) * 1.0e-12;
    if (seconds > 0.0) begin
      if (c_preset) begin
        v_series = VPRESET;
        v_ctrl   = VPRESET;
      end else begin
        amps     = (c_pump_en && !c_div_reset) ? pfd * ICP : 0.0;
        total    = C_SERIES * v_series + C_SHUNT * v_ctrl + amps * seconds;
        diff_end = amps * R_ZERO * C_SERIES / (C_SERIES + C_SHUNT);
        diff     = diff_end + (v_ctrl - v_series - diff_end) * $exp(-seconds / TAU);
        v_series = (total - C_SHUNT * diff) / (C_SERIES + C_SHUNT);
        v_ctrl   = v_series + diff;
        if (v_ctrl > VDD) v_ctrl = VDD;
        if (v_ctrl < 0.0) v_ctrl = 0.0;
        if (v_series > VDD) v_series = VDD;
        if (v_series < 0.0) v_series = 0.0;
      end
      if (pfd != 0 && !c_div_reset && c_cal_en && bias_ready(t)) begin
        gain  = CS_RATIO * VDD / 2.0 * ref_hz * (c_mon ? 1.0 / 16.0 : 1.0);
        v_cal = v_cal + pfd * (c_pol ? -(1.0 + imbalance) : 1.0) * gain * seconds;
        if (v_cal > CCAL_SWING) v_cal = CCAL_SWING;
        if (v_cal < -CCAL_SWING) v_cal = -CCAL_SWING;
      end
      if (c_precharge)
        v_cal = 0.0;
    end
    t_last = t;
  endtask

  // A change of frequency keeps the phase reached so far.
  task retune(input real t);
    real f_new;
    f_new = div_hz();
    if (running && next_div > t)
      next_div = t + (next_div - t) * f_div / f_new;
    f_div = f_new;
  endtask

  task slip(input int direction);
    if (c_sclr || c_div_reset)
      return;
    slip_count++;
    if (direction > 0) slip_up_latch = 1'b1;
    else slip_dn_latch = 1'b1;
    if (slip_count >= 2) slip2_latch = 1'b1;
  endtask

  // EVENTS
  task ref_rise(input real t);
    rise_count = rise_count + 1;
    if (rise_count % 4 == 0) clk = 1'b1;
    if (rise_count % 4 == 2) clk = 1'b0;
    next_fall    = t + period_ps / 2.0;
    next_rise    = t + period_ps;
    next_control = t + CONTROL_PS;
  endtask

  task ref_fall(input real t);
    next_fall = NEVER;
    if (!running || c_div_reset)
      return;
    if (c_cal_en) begin
      if (c_pol) pol_high_count++;
      else pol_low_count++;
    end
    if (pfd < 0)
      pfd = 0;
    else begin
      if (pfd > 0)
        slip(1);
      else begin
        pfd         = 1;
        pulse_start = t;
      end
      wide_dir  = 1;
      next_wide = t + WIDE_PS;
    end
  endtask

  task div_edge(input real t);
    if (pfd > 0)
      pfd = 0;
    else begin
      if (pfd < 0)
        slip(-1);
      else begin
        pfd         = -1;
        pulse_start = t;
      end
      wide_dir  = -1;
      next_wide = t + WIDE_PS;
    end
    f_div    = div_hz();
    next_div = t + 1.0e12 / f_div;

    // A jump is applied here, a whole period ahead of the next edge, so it never lands in the past.
    next_div   = next_div + phase_jump * period_ps;
    phase_jump = 0.0;
  endtask

  task wide_check(input real t);
    next_wide = NEVER;
    if (pfd == wide_dir && t - pulse_start >= WIDE_PS - 1.0 && !c_clr)
      wide_latch = 1'b1;
  endtask

  // CLR and SCLR act on the latches alone
  task clear_latches();
    c_clr    = clr;
    c_sclr   = sclr;
    controls = control_inputs;
    if (c_clr)
      wide_latch = 1'b0;
    if (c_sclr || c_div_reset) begin
      slip_up_latch = 1'b0;
      slip_dn_latch = 1'b0;
      slip2_latch   = 1'b0;
      slip_count    = 0;
    end
  endtask

  task control(input real t);
    bit was_div_reset, was_cal_en;
    next_control  = NEVER;
    was_div_reset = c_div_reset;
    was_cal_en    = c_cal_en;
    if (en && !c_en)
      t_enable = t;
    if (!preset && c_preset)
      t_close = t;
    c_en        = en;
    c_band      = band;
    c_preset    = preset;
    c_div_reset = div_reset;
    c_pump_en   = pump_en;
    c_cal_en    = cal_en;
    c_pol       = pol;
    c_precharge = precharge;
    c_mon       = mon;
    clear_latches();

    // divider held and released
    if (c_div_reset) begin
      running   = 1'b0;
      pfd       = 0;
      next_div  = NEVER;
      next_wide = NEVER;
    end else if (was_div_reset) begin
      if (rise_count % 4 != 0)
        flag("divider released away from a CLK_LOGIC edge");
      if (!bias_ready(t))
        flag("divider released before the bias settled");
      if (!c_pump_en)
        cal_releases++;
      running  = 1'b1;
      f_div    = div_hz();
      next_div = next_fall + (2.0 * random_unit() - 1.0) * START_PS;
    end

    // integration length
    if (c_cal_en && !was_cal_en) begin
      pol_high_count = 0;
      pol_low_count  = 0;
    end
    if (!c_cal_en && was_cal_en) begin
      if (pol_high_count != (c_mon ? 64 : 16) || pol_low_count != (c_mon ? 64 : 16))
        flag($sformatf("integration of %0d reversed and %0d normal cycles", pol_high_count, pol_low_count));
    end
  endtask

  // A REF rise without a CLK_LOGIC edge changes nothing outside the model, so it is booked at the
  // fall before it and its control read is dropped. The logic and the testbench act only on
  // CLK_LOGIC edges, which the fall after that rise checks.
  task quiet_rise();
    period_ps = 1.0e12 / ref_hz;
    ref_rise(next_rise);
    next_control = NEVER;
  endtask

  // EVENT LOOP
  initial begin
    real t, t_next, now, window;
    clk          = 1'b0;
    period_ps    = 1.0e12 / ref_hz;
    rise_count   = -1;
    next_rise    = period_ps;
    next_ref     = next_rise;
    ref_step     = AT_RISE;
    next_fall    = NEVER;
    next_control = NEVER;
    next_div     = NEVER;
    next_wide    = NEVER;
    t_last       = 0.0;
    t_enable     = 0.0;
    v_series     = VPRESET;
    v_ctrl       = VPRESET;
    v_cal        = 0.0;
    running      = 1'b0;
    pfd          = 0;
    wide_latch   = 1'b0;
    slip_up_latch = 1'b0;
    slip_dn_latch = 1'b0;
    slip2_latch  = 1'b0;
    slip_count   = 0;
    hi_now       = 1'b0;
    lo_now       = 1'b0;
    c_div_reset  = 1'b1;
    c_preset     = 1'b1;
    c_precharge  = 1'b1;
    controls     = {c_en, c_band, c_preset, c_div_reset, c_pump_en, c_cal_en, c_pol, c_precharge, c_mon, c_clr, c_sclr};

    // band table
    for (int point = 0; point < OSC_POINTS; point++) begin
      table_volts[point] = osc_volts(point);
      for (int b = 0; b < 16; b++)
        table_ghz[b][point] = osc_ghz(b, point);
    end
    for (int point = 0; point < OSC_POINTS - 1; point++) begin
      table_span[point] = table_volts[point + 1] - table_volts[point];
      for (int b = 0; b < 16; b++)
        table_step[b][point] = table_ghz[b][point + 1] - table_ghz[b][point];
    end
    cached_band  = 4'd0;
    cached_volts = -1.0;
    f_div        = div_hz();

    forever begin
      t_next = next_ref < next_div ? next_ref : next_div;
      // The event keeps its own time, because the wait is rounded to the time precision.
      now = $realtime;
      if (t_next > now)
        #(t_next - now);
      t = t_next;
      if (next_wide < t)
        wide_check(next_wide);

      // Only edges that switch a pump or an analog control advance the filter and retune DIV, so
      // the DIV frequency is held from one such edge to the next. REF goes before DIV at the same
      // time.
      if (next_ref <= t) begin
        case (ref_step)
          AT_RISE: begin
            period_ps = 1.0e12 / ref_hz;
            ref_rise(t);
            ref_step = AT_CONTROL;
            next_ref = next_control;
          end
          AT_CONTROL: begin
            if (control_inputs[13:2] != controls[13:2]) begin
              advance(t);
              control(t);
              retune(t);
            end else if (control_inputs != controls)
              clear_latches();
            next_control = NEVER;
            ref_step = AT_FALL;
            next_ref = next_fall;
          end
          default: begin
            if (running) begin
              advance(t);
              ref_fall(t);
              retune(t);
            end else
              ref_fall(t);
            if (rise_count % 2 == 0) begin
              quiet_rise();
              next_ref = next_fall;
            end else begin
              if (control_inputs != controls)
                flag("control changed away from a CLK_LOGIC edge");
              ref_step = AT_RISE;
              next_ref = next_rise;
            end
          end
        endcase
      end else begin
        advance(t);
        div_edge(t);   // sets the DIV frequency itself
      end

      if (next_wide <= t)
        wide_check(t);

      // comparators
      if (!c_en || t - t_enable < BIAS_PS) begin
        hi_now = 1'b0;
        lo_now = 1'b0;
      end else begin
        window = c_mon ? MON_WINDOW : CAL_WINDOW;
        hi_now = v_cal + offset_volts > window;
        lo_now = v_cal + offset_volts < -window;
      end
    end
  end

endmodule
