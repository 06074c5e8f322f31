// Control logic with one input and one output vector for d_cosim, which reorders named ports.
module larkpll_cosim (
  input  wire [11:0] pins_in,   // {clk, rst_n, cmp_hi, cmp_lo, wide, slip_up, slip_dn, slip2, preset_band[3:0]}
  output wire [17:0] pins_out   // {en, band[3:0], preset, div_reset, pump_en, cal_en, pol, precharge, mon, clr, sclr, locked, cal_done, cal_failed, loss}
);

  wire       clk         = pins_in[11];
  wire       rst_n       = pins_in[10];
  wire [3:0] preset_band = pins_in[3:0];

  reg  [2:0] cycle;
  wire       write_preset = cycle == 3'd4;
  wire [7:0] status;

  wire       en, preset, div_reset, pump_en, cal_en, pol, precharge, mon, clr, sclr;
  wire [3:0] band;

  // PRESET WRITE, THEN STATUS READ
  // The preset band is written once, four cycles after reset, while the sequencer still waits for
  // the bias. Every other cycle reads STATUS, which has no side effect in the register block. The
  // flags read zero in the write cycle, long before any of them can be set.
  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      cycle <= 3'd0;
    else if (cycle != 3'd7)
      cycle <= cycle + 3'd1;

  larkpll_ctrl dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .cmp_hi    (pins_in[9]),
    .cmp_lo    (pins_in[8]),
    .wide      (pins_in[7]),
    .slip_up   (pins_in[6]),
    .slip_dn   (pins_in[5]),
    .slip2     (pins_in[4]),
    .reg_sel   (1'b1),
    .reg_we    (write_preset),
    .reg_addr  (write_preset ? 3'd1 : 3'd2),
    .reg_wdata ({4'd0, preset_band}),
    .reg_rdata (status),
    .en        (en),
    .band      (band),
    .preset    (preset),
    .div_reset (div_reset),
    .pump_en   (pump_en),
    .cal_en    (cal_en),
    .pol       (pol),
    .precharge (precharge),
    .mon       (mon),
    .clr       (clr),
    .sclr      (sclr)
  );

  assign pins_out = {en, band, preset, div_reset, pump_en, cal_en, pol, precharge, mon, clr, sclr,
                     status[0], status[2], status[3], status[1]};

endmodule
