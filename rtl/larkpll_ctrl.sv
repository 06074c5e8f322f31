// Control logic of larkpll: start-up, band search, lock detection, monitor and registers.
module larkpll_ctrl (
  input  logic       clk,          // CLK_LOGIC
  input  logic       rst_n,        // RST_N, asynchronous assert, synchronous release
  input  logic       cmp_hi,
  input  logic       cmp_lo,
  input  logic       wide,
  input  logic       slip_up,
  input  logic       slip_dn,
  input  logic       slip2,
  input  logic       reg_sel,
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       en,           // bias enable
  output logic [3:0] band,
  output logic       preset,       // loop filter held at VPRESET
  output logic       div_reset,    // halvers, tspc4 and PFD held (the top level also takes its inverse)
  output logic       pump_en,      // main pump
  output logic       cal_en,       // calibration pump
  output logic       pol,          // calibration pump reversed
  output logic       precharge,    // CCAL to VPRE
  output logic       mon,          // monitor taps and one sixteenth pump current
  output logic       clr,          // clears WIDE
  output logic       sclr          // clears SLIP_UP, SLIP_DN, SLIP2
);

  logic       reset_meta, reset_n;
  logic       wide_sync, slip_up_sync, slip_dn_sync, slip2_sync;
  logic       cmp_hi_sample, cmp_lo_sample;
  logic       clear_rise, clear_fall;
  logic       enable, recalibrate, monitor_enable, force_band;
  logic [3:0] preset_band;
  logic [7:0] monitor_period;
  logic       tracking, locked, loss;
  logic       cal_done, cal_failed, monitor_trip;

  // RESET RELEASE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end
  end

  // DETECTOR INPUTS
  larkpll_sync #(.WIDTH(4)) flags (
    .clk   (clk),
    .rst_n (reset_n),
    .d     ({wide, slip_up, slip_dn, slip2}),
    .q     ({wide_sync, slip_up_sync, slip_dn_sync, slip2_sync})
  );

  // Comparators sampled by one flop without a synchroniser: they are read only when CCAL has held still for a cycle.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      cmp_hi_sample <= 1'b0;
      cmp_lo_sample <= 1'b0;
    end else begin
      cmp_hi_sample <= cmp_hi;
      cmp_lo_sample <= cmp_lo;
    end
  end

  // WIDE CLEAR
  // CLR is high for the first half of every logic cycle, right after WIDE is sampled, and low for
  // the second half so that the latch catches the two PFD events there. A whole-cycle CLR would
  // blind it. The XOR of two flops toggled on opposite edges makes the pulse without a glitch.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      clear_rise <= 1'b0;
    else
      clear_rise <= !clear_rise;
  end

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n)
      clear_fall <= 1'b0;
    else
      clear_fall <= clear_rise;
  end

  assign clr = clear_rise ^ clear_fall;

  // REGISTERS
  larkpll_regs registers (
    .clk            (clk),
    .rst_n          (reset_n),
    .reg_sel        (reg_sel),
    .reg_we         (reg_we),
    .reg_addr       (reg_addr),
    .reg_wdata      (reg_wdata),
    .reg_rdata      (reg_rdata),
    .locked         (locked),
    .loss           (loss),
    .cal_done       (cal_done),
    .cal_failed     (cal_failed),
    .monitor_trip   (monitor_trip),
    .band           (band),
    .enable         (enable),
    .recalibrate    (recalibrate),
    .monitor_enable (monitor_enable),
    .force_band     (force_band),
    .preset_band    (preset_band),
    .monitor_period (monitor_period)
  );

  // SEQUENCER
  larkpll_seq sequencer (
    .clk            (clk),
    .rst_n          (reset_n),
    .enable         (enable),
    .recalibrate    (recalibrate),
    .force_band     (force_band),
    .monitor_enable (monitor_enable),
    .preset_band    (preset_band),
    .monitor_period (monitor_period),
    .locked         (locked),
    .cmp_hi         (cmp_hi_sample),
    .cmp_lo         (cmp_lo_sample),
    .slip_up        (slip_up_sync),
    .slip_dn        (slip_dn_sync),
    .slip2          (slip2_sync),
    .tracking       (tracking),
    .band           (band),
    .en             (en),
    .preset         (preset),
    .div_reset      (div_reset),
    .pump_en        (pump_en),
    .cal_en         (cal_en),
    .pol            (pol),
    .precharge      (precharge),
    .mon            (mon),
    .sclr           (sclr),
    .cal_done       (cal_done),
    .cal_failed     (cal_failed),
    .monitor_trip   (monitor_trip)
  );

  // LOCK DETECTION
  larkpll_lock lock_detect (
    .clk      (clk),
    .rst_n    (reset_n),
    .tracking (tracking),
    .wide     (wide_sync),
    .locked   (locked),
    .loss     (loss)
  );

endmodule
