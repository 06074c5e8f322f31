// Start-up sequencer, band search and frequency monitor of the PLL.
module larkpll_seq #(
  parameter int BIAS_CYCLES   = 24,   // 307 ns for the bias to start
  parameter int SETTLE_CYCLES = 16    // 205 ns for VCTRL to reach VPRESET
) (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       enable,
  input  logic       recalibrate,
  input  logic       force_band,
  input  logic       monitor_enable,
  input  logic [3:0] preset_band,
  input  logic [7:0] monitor_period,
  input  logic       locked,

  input  logic       cmp_hi,          // sampled in the cycle before a decision
  input  logic       cmp_lo,
  input  logic       slip_up,         // synchronised
  input  logic       slip_dn,
  input  logic       slip2,

  output logic       tracking,
  output logic [3:0] band,
  output logic       en,
  output logic       preset,
  output logic       div_reset,
  output logic       pump_en,
  output logic       cal_en,
  output logic       pol,
  output logic       precharge,
  output logic       mon,
  output logic       sclr,
  output logic       cal_done,
  output logic       cal_failed,
  output logic       monitor_trip
);

  typedef enum logic [2:0] {
    OFF, BIAS, SETTLE, MEASURE, CLOSE, TRACK
  } state_t;

  // MEASUREMENT TIMING
  // Cycles of a calibration measurement: 0-1 precharge with the divider held, 2 pump on with the
  // divider still held, 3-10 integration (POL high in 3-6), 11 pump off while the comparators
  // settle, 12 decision.
  localparam int CAL_RELEASE   = 3;
  localparam int CAL_REVERSE   = 7;
  localparam int CAL_STOP      = 11;
  localparam int CAL_LAST      = 12;
  // Cycles of a monitor measurement: 0 SCLR, 1-40 the watch of 160 reference cycles, 0-7
  // precharge, 9-40 integration (POL high in 9-24), 41 pump off while the comparators settle,
  // 42 decision.
  localparam int MON_PRECHARGE = 8;
  localparam int MON_START     = 9;
  localparam int MON_REVERSE   = 25;
  localparam int MON_STOP      = 41;
  localparam int MON_LAST      = 42;

  localparam int WAIT_BITS = $clog2(BIAS_CYCLES > SETTLE_CYCLES ? BIAS_CYCLES : SETTLE_CYCLES);

  state_t               state, state_next;
  logic [WAIT_BITS-1:0] wait_count, wait_count_next;
  logic [5:0]           phase, phase_next;
  logic [3:0]           band_next;
  logic [3:0]           step, step_next;
  logic                 last_up, last_up_next;
  logic                 done_next, failed_next;
  logic                 acquired, acquired_next;
  logic                 monitoring, monitoring_next;
  logic [11:0]          period_count, period_count_next;
  logic                 trip_next;

  // READING
  // A slip overrides the comparators with its own direction. Slips both ways leave the comparators
  // to decide.
  logic one_slip, too_slow, too_fast;

  assign one_slip = slip_up ^ slip_dn;
  assign too_slow = one_slip ? slip_up : cmp_hi;
  assign too_fast = one_slip ? slip_dn : (cmp_lo && !cmp_hi);

  // NEXT STATE
  always_comb begin
    state_next        = state;
    wait_count_next   = wait_count;
    phase_next        = phase;
    band_next         = band;
    step_next         = step;
    last_up_next      = last_up;
    done_next         = cal_done;
    failed_next       = cal_failed;
    acquired_next     = acquired;
    monitoring_next   = monitoring;
    period_count_next = period_count;
    trip_next         = 1'b0;

    case (state)
      OFF: begin
        wait_count_next = '0;
        state_next      = BIAS;
      end

      BIAS: begin
        if (wait_count == WAIT_BITS'(BIAS_CYCLES - 1)) begin
          wait_count_next = '0;
          state_next      = SETTLE;
        end else
          wait_count_next = wait_count + 1'b1;
      end

      SETTLE: begin
        band_next = preset_band;
        if (wait_count == WAIT_BITS'(SETTLE_CYCLES - 1)) begin
          wait_count_next = '0;
          phase_next      = '0;
          step_next       = 4'd8;
          if (force_band)
            state_next = CLOSE;
          else
            state_next = MEASURE;
        end else
          wait_count_next = wait_count + 1'b1;
      end

      MEASURE: begin
        if (phase != 6'(CAL_LAST))
          phase_next = phase + 1'b1;
        else begin
          phase_next = '0;
          if (!too_slow && !too_fast) begin
            done_next  = 1'b1;
            state_next = CLOSE;
          end else if ((too_slow && band == 4'd15) || (too_fast && band == 4'd0)) begin
            failed_next = 1'b1;
            state_next  = CLOSE;
          end else if (step != 4'd0) begin
            // binary part, clamped at the ends of the bank
            if (too_slow)
              band_next = band > 4'd15 - step ? 4'd15 : band + step;
            else
              band_next = band < step ? 4'd0 : band - step;
            if (step == 4'd1)
              last_up_next = too_slow;
            step_next = step >> 1;
          end else if (too_slow != last_up) begin
            // reversal after single steps, the band stays
            done_next  = 1'b1;
            state_next = CLOSE;
          end else
            band_next = too_slow ? band + 1'b1 : band - 1'b1;
        end
      end

      CLOSE: begin
        state_next        = TRACK;
        acquired_next     = 1'b0;
        monitoring_next   = 1'b0;
        period_count_next = '1;
      end

      TRACK: begin
        acquired_next = acquired || locked;
        if (period_count != '1)
          period_count_next = period_count + 1'b1;
        if (!monitoring) begin
          if (monitor_enable && acquired && ({1'b0, period_count} + 13'd1 >= {1'b0, monitor_period, 4'b0})) begin
            monitoring_next   = 1'b1;
            phase_next        = '0;
            period_count_next = '0;
          end
        end else if (!monitor_enable)
          monitoring_next = 1'b0;
        else if (phase != 6'(MON_LAST))
          phase_next = phase + 1'b1;
        else begin
          // two slips trip; one slip decides nothing; with none the monitor window decides
          monitoring_next = 1'b0;
          trip_next       = slip2 || (!slip_up && !slip_dn && (cmp_hi || cmp_lo));
        end
      end

      default: state_next = OFF;
    endcase

    // RESTARTS
    if (!enable) begin
      state_next      = OFF;
      monitoring_next = 1'b0;
      done_next       = 1'b0;
      failed_next     = 1'b0;
    end else if (recalibrate && state != OFF && state != BIAS) begin
      state_next      = SETTLE;
      wait_count_next = '0;
      monitoring_next = 1'b0;
    end
    if (state_next == SETTLE) begin
      done_next   = 1'b0;
      failed_next = 1'b0;
    end
  end

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= OFF;
      wait_count   <= '0;
      phase        <= '0;
      band         <= 4'd8;
      step         <= 4'd8;
      last_up      <= 1'b0;
      cal_done     <= 1'b0;
      cal_failed   <= 1'b0;
      acquired     <= 1'b0;
      monitoring   <= 1'b0;
      period_count <= '1;
      monitor_trip <= 1'b0;
    end else begin
      state        <= state_next;
      wait_count   <= wait_count_next;
      phase        <= phase_next;
      band         <= band_next;
      step         <= step_next;
      last_up      <= last_up_next;
      cal_done     <= done_next;
      cal_failed   <= failed_next;
      acquired     <= acquired_next;
      monitoring   <= monitoring_next;
      period_count <= period_count_next;
      monitor_trip <= trip_next;
    end
  end

  // CONTROLS
  // Decoded from the next state and registered, so every control changes on the CLK_LOGIC edge
  // itself, half a reference period away from a PFD event. Each flop is assigned once a cycle,
  // because two nonblocking assignments in one cycle make a zero-width glitch in Icarus.
  logic div_reset_next, cal_en_next, pol_next, precharge_next, mon_next, sclr_next;

  always_comb begin
    div_reset_next = 1'b1;
    cal_en_next    = 1'b0;
    pol_next       = 1'b0;
    precharge_next = 1'b1;
    mon_next       = 1'b0;
    sclr_next      = 1'b1;
    if (state_next == MEASURE) begin
      div_reset_next = phase_next < 6'(CAL_RELEASE);
      cal_en_next    = phase_next >= 6'(CAL_RELEASE - 1) && phase_next < 6'(CAL_STOP);
      pol_next       = phase_next < 6'(CAL_REVERSE);
      precharge_next = phase_next < 6'(CAL_RELEASE - 1);
      sclr_next      = phase_next < 6'(CAL_RELEASE);
    end else if (state_next == TRACK) begin
      div_reset_next = 1'b0;
      if (monitoring_next) begin
        cal_en_next    = phase_next >= 6'(MON_START) && phase_next < 6'(MON_STOP);
        pol_next       = phase_next < 6'(MON_REVERSE);
        precharge_next = phase_next < 6'(MON_PRECHARGE);
        mon_next       = 1'b1;
        sclr_next      = phase_next == 6'd0;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tracking  <= 1'b0;
      en        <= 1'b0;
      preset    <= 1'b1;
      div_reset <= 1'b1;
      pump_en   <= 1'b0;
      cal_en    <= 1'b0;
      pol       <= 1'b0;
      precharge <= 1'b1;
      mon       <= 1'b0;
      sclr      <= 1'b1;
    end else begin
      tracking  <= state_next == TRACK;
      en        <= state_next != OFF;
      preset    <= state_next != TRACK;
      pump_en   <= state_next == TRACK;
      div_reset <= div_reset_next;
      cal_en    <= cal_en_next;
      pol       <= pol_next;
      precharge <= precharge_next;
      mon       <= mon_next;
      sclr      <= sclr_next;
    end
  end

endmodule
