// Reset test of larkpll_ctrl: every output bit must be known once reset has been applied.
`timescale 1ns/1ps

module larkpll_ctrl_reset_tb;

  localparam int RESET_CYCLES  = 4;
  localparam int SAMPLE_CYCLES = 64;

  logic       clk, rst_n;
  logic       cmp_hi, cmp_lo, wide, slip_up, slip_dn, slip2;
  logic       reg_sel, reg_we;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata, reg_rdata;
  logic       en, preset, div_reset, pump_en, cal_en, pol, precharge, mon, clr, sclr;
  logic [3:0] band;

  larkpll_ctrl dut (.*);

  int unknowns;
  int samples;

  function automatic int count_unknown(input logic [31:0] bits, input int width);
    int count = 0;
    for (int i = 0; i < width; i++)
      if (bits[i] === 1'bx || bits[i] === 1'bz)
        count++;
    return count;
  endfunction

  // Every output bit, sampled with the register port reading each address in turn.
  task automatic sample(input string when);
    int found;
    found = count_unknown({24'b0, reg_rdata}, 8) + count_unknown({28'b0, band}, 4)
          + count_unknown({22'b0, en, preset, div_reset, pump_en, cal_en, pol, precharge, mon, clr, sclr}, 10);
    if (found > 0)
      $display("unknown output bits: %0d %s (time %0t)", found, when, $time);
    unknowns += found;
    samples++;
  endtask

  always #6.4 clk = !clk;

  initial begin
    unknowns = 0;
    samples  = 0;
    clk      = 1'b0;

    // Inputs are known from the start; every flop starts unknown.
    rst_n     = 1'b0;
    cmp_hi    = 1'b0;
    cmp_lo    = 1'b0;
    wide      = 1'b0;
    slip_up   = 1'b0;
    slip_dn   = 1'b0;
    slip2     = 1'b0;
    reg_sel   = 1'b1;
    reg_we    = 1'b0;
    reg_addr  = 3'd0;
    reg_wdata = 8'd0;

    // ASYNCHRONOUS ASSERTION, NO CLOCK EDGE YET
    #1;
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      #0.1;
      sample("in reset before any clock edge");
    end

    // HELD IN RESET
    repeat (RESET_CYCLES) begin
      @(negedge clk);
      sample("while held in reset");
    end

    // RELEASED
    rst_n = 1'b1;
    for (int cycle = 0; cycle < SAMPLE_CYCLES; cycle++) begin
      @(negedge clk);
      reg_addr = 3'(cycle % 8);
      #0.1;
      sample("after release");
    end

    $display("reset samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $display("reset test finished");
    $finish;
  end

endmodule
