// Self-checking testbench of larkpll_ctrl with its loops closed around the behavioural analog side.
`timescale 1ps/1fs

module larkpll_ctrl_tb;

`include "osc_table.svh"

  // BOUNDS
  localparam int  LOCK_LIMIT_CYCLES = 600;
  localparam real LOCK_TIME_PS      = 4.0e6;
  localparam int  MAX_MEASUREMENTS  = 7;
  localparam int  QUIET_CYCLES      = 64;
  localparam real WINDOW_ERROR      = 0.0080;   // the calibration window of 0.75 % with the model's offset

  localparam logic [2:0] CTRL = 3'd0, PRESET = 3'd1, STATUS = 3'd2, BAND = 3'd3, MONPERIOD = 3'd4;
  localparam int LOCKED = 0, LOSS = 1, FAILED = 3;   // STATUS bits

  logic       clk, rst_n;
  logic       cmp_hi, cmp_lo, wide, slip_up, slip_dn, slip2;
  logic       reg_sel, reg_we;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata, reg_rdata;
  logic       en, preset, div_reset, pump_en, cal_en, pol, precharge, mon, clr, sclr;
  logic [3:0] band;

  larkpll_ctrl dut (.*);

  larkpll_analog analog (
    .clk, .cmp_hi, .cmp_lo, .wide, .slip_up, .slip_dn, .slip2,
    .en, .band, .preset, .div_reset, .pump_en, .cal_en, .pol, .precharge, .mon, .clr, .sclr
  );

  // CASE BOOKKEEPING
  string case_name;
  bit    case_failed;
  int    cases, failures;
  string failed_names[$];
  int    violations_before;
  real   worst_lock_ps;
  string worst_lock_case;
  int    most_measurements;

  string only;

  // A case runs when its name starts with the +only= prefix, or always without one.
  function automatic bit begin_case(input string name);
    if (only.len() > 0 && name.substr(0, only.len() - 1) != only)
      return 1'b0;
    case_name         = name;
    case_failed       = 1'b0;
    violations_before = analog.violations;
    return 1'b1;
  endfunction

  task automatic fail(input string text);
    if (!case_failed)
      $display("FAIL %s: %s", case_name, text);
    case_failed = 1'b1;
  endtask

  task automatic end_case();
    if (analog.violations != violations_before)
      fail(analog.violation);
    cases++;
    $display("case %s %s at %.1f us", case_name, case_failed ? "failed" : "passed", $realtime * 1.0e-6);
    if (case_failed) begin
      failures++;
      failed_names.push_back(case_name);
    end
  endtask

  // REGISTER PORT
  // Inputs change on the falling edge, so the logic samples them half a cycle later.
  task automatic reg_write(input logic [2:0] address, input logic [7:0] data);
    @(negedge clk);
    reg_sel   = 1'b1;
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge clk);
    reg_sel = 1'b0;
    reg_we  = 1'b0;
  endtask

  task automatic reg_read(input logic [2:0] address, output logic [7:0] data);
    @(negedge clk);
    reg_sel  = 1'b1;
    reg_we   = 1'b0;
    reg_addr = address;
    #1;
    data    = reg_rdata;
    reg_sel = 1'b0;
  endtask

  task automatic expect_reg(input logic [2:0] address, input logic [7:0] mask, input logic [7:0] value, input string what);
    logic [7:0] data;
    reg_read(address, data);
    if ((data & mask) !== (value & mask))
      fail($sformatf("%s: register %0d reads %02h, expected %02h under mask %02h", what, address, data, value, mask));
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Waits for a STATUS bit, reading the register port once a cycle. Returns the cycles waited, or -1.
  task automatic wait_status(input int bit_index, input bit level, input int limit, output int waited);
    logic [7:0] data;
    waited = -1;
    for (int i = 0; i < limit; i++) begin
      reg_read(STATUS, data);
      if (data[bit_index] === level) begin
        waited = i;
        return;
      end
    end
  endtask

  // POWER-UP
  real reset_release;

  task automatic power_up(input real ref_hz, input int preset_band, input logic [7:0] control, input logic [7:0] period);
    rst_n     = 1'b0;
    reg_sel   = 1'b0;
    reg_we    = 1'b0;
    reg_addr  = 3'd0;
    reg_wdata = 8'd0;
    analog.ref_hz       = ref_hz;
    analog.osc_scale    = 1.0;
    analog.forced       = 1'b0;
    analog.forced_error = 0.0;
    analog.phase_jump   = 0.0;
    cycles(4);
    @(negedge clk);
    rst_n = 1'b1;
    reset_release = $realtime;
    analog.cal_releases = 0;

    // The internal reset is released on the second edge after RST_N, and writes wait for it.
    cycles(2);
    if (preset_band != 8)
      reg_write(PRESET, 8'(preset_band));
    if (period != 8'd16)
      reg_write(MONPERIOD, period);
    if (control != 8'h01)
      reg_write(CTRL, control);
  endtask

  function automatic real target_hz(input int target, input real offset);
    return osc_ghz(target, 1) * 1.0e9 * (1.0 + offset) / 32.0;
  endfunction

  function automatic real band_error(input int b, input real ref_hz);
    return osc_ghz(b, 1) * 1.0e9 * analog.osc_scale / (32.0 * ref_hz) - 1.0;
  endfunction

  // Lock from power-up with the calibration's own checks.
  task automatic expect_calibrated_lock(input real ref_hz, input string what);
    int waited;
    real error;
    wait_status(LOCKED, 1'b1, LOCK_LIMIT_CYCLES, waited);
    if (waited < 0) begin
      fail($sformatf("%s: no lock within %0d cycles (band %0d)", what, LOCK_LIMIT_CYCLES, band));
      return;
    end
    if ($realtime - analog.t_close < QUIET_CYCLES * 4.0e12 / ref_hz)
      fail($sformatf("%s: lock %0.0f ns after the loop closed", what, ($realtime - analog.t_close) * 1.0e-3));
    error = band_error(band, ref_hz);
    if (error > WINDOW_ERROR || error < -WINDOW_ERROR)
      fail($sformatf("%s: band %0d is %.3f %% off", what, band, 100.0 * error));
    if (analog.cal_releases > MAX_MEASUREMENTS)
      fail($sformatf("%s: %0d measurements", what, analog.cal_releases));
    expect_reg(STATUS, 8'h1f, 8'h05, what);
    expect_reg(BAND, 8'hff, {4'b0, band}, what);
  endtask

  // CASES
  task automatic case_register_reset();
    if (!begin_case("register_reset_values"))
      return;
    power_up(target_hz(8, 0.0), 8, 8'h01, 8'd16);
    expect_reg(CTRL, 8'hff, 8'h01, "CTRL");
    expect_reg(PRESET, 8'hff, 8'h08, "PRESET");
    expect_reg(STATUS, 8'hff, 8'h00, "STATUS");
    expect_reg(BAND, 8'hff, 8'h08, "BAND");
    expect_reg(MONPERIOD, 8'hff, 8'h10, "MONPERIOD");
    for (int address = 5; address < 8; address++)
      expect_reg(3'(address), 8'hff, 8'h00, "unused address");
    if (en !== 1'b1 || preset !== 1'b1 || div_reset !== 1'b1 || pump_en !== 1'b0 || mon !== 1'b0)
      fail("outputs during the bias wait");
    end_case();
  endtask

  task automatic case_register_access();
    logic [7:0] data;
    if (!begin_case("register_access"))
      return;
    power_up(target_hz(8, 0.0), 8, 8'h01, 8'd16);
    reg_write(CTRL, 8'h00);
    cycles(2);
    if (en !== 1'b0 || preset !== 1'b1 || div_reset !== 1'b1 || pump_en !== 1'b0 || cal_en !== 1'b0)
      fail($sformatf("outputs with enable cleared: en %b preset %b div_reset %b pump_en %b cal_en %b", en, preset, div_reset, pump_en, cal_en));
    reg_write(PRESET, 8'hf3);
    expect_reg(PRESET, 8'hff, 8'h03, "PRESET");
    reg_write(MONPERIOD, 8'ha5);
    expect_reg(MONPERIOD, 8'hff, 8'ha5, "MONPERIOD");
    reg_write(CTRL, 8'hfc);
    expect_reg(CTRL, 8'hff, 8'h0c, "CTRL without enable");
    reg_write(CTRL, 8'h00);
    reg_write(STATUS, 8'hff);
    expect_reg(STATUS, 8'hff, 8'h00, "STATUS written");
    reg_write(BAND, 8'h0f);
    expect_reg(BAND, 8'hff, 8'h08, "BAND written");
    reg_write(3'd6, 8'hff);
    expect_reg(3'd6, 8'hff, 8'h00, "unused address written");
    @(negedge clk);
    reg_sel  = 1'b0;
    reg_addr = PRESET;
    #1;
    if (reg_rdata !== 8'h00)
      fail("read data without select");
    reg_write(CTRL, 8'h01);
    expect_reg(CTRL, 8'hff, 8'h01, "CTRL enabled");
    expect_calibrated_lock(target_hz(8, 0.0), "relock after enable");
    end_case();
  endtask

  task automatic case_search(input int preset_band, input int target);
    real offset, ref_hz;
    if (!begin_case($sformatf("search_preset%0d_target%0d", preset_band, target)))
      return;
    offset = (((preset_band * 5 + target * 3) % 7) - 3) * 0.001;
    ref_hz = target_hz(target, offset);
    power_up(ref_hz, preset_band, 8'h01, 8'd16);
    expect_calibrated_lock(ref_hz, "search");
    if ($realtime - reset_release > worst_lock_ps) begin
      worst_lock_ps   = $realtime - reset_release;
      worst_lock_case = case_name;
    end
    if (analog.cal_releases > most_measurements)
      most_measurements = analog.cal_releases;
    if (($realtime - reset_release) > LOCK_TIME_PS)
      fail($sformatf("lock %.2f us after reset", ($realtime - reset_release) * 1.0e-6));
    cycles(100);
    expect_reg(STATUS, 8'h03, 8'h01, "lock held");
    end_case();
  endtask

  task automatic case_unreachable(input int preset_band, input bit high);
    real ref_hz;
    int waited;
    if (!begin_case($sformatf("unreachable_%s_preset%0d", high ? "above15" : "below0", preset_band)))
      return;
    ref_hz = high ? osc_ghz(15, OSC_POINTS - 1) * 1.0e9 * 1.03 / 32.0 : osc_ghz(0, 0) * 1.0e9 * 0.97 / 32.0;
    power_up(ref_hz, preset_band, 8'h01, 8'd16);
    wait_status(FAILED, 1'b1, LOCK_LIMIT_CYCLES, waited);
    if (waited < 0)
      fail("calibration failure not flagged");
    if (band !== (high ? 4'd15 : 4'd0))
      fail($sformatf("band %0d kept", band));
    if (analog.cal_releases > MAX_MEASUREMENTS)
      fail($sformatf("%0d measurements", analog.cal_releases));
    expect_reg(STATUS, 8'h0c, 8'h08, "done and failed");
    cycles(20);
    if (preset !== 1'b0 || pump_en !== 1'b1 || div_reset !== 1'b0)
      fail("loop not closed after a failed search");
    wait_status(LOCKED, 1'b1, 300, waited);
    if (waited >= 0)
      fail("lock declared with the band out of reach");
    end_case();
  endtask

  task automatic case_loss(input real error);
    int waited;
    if (!begin_case($sformatf("loss_of_lock_%s%0.0fpct", error > 0 ? "fast" : "slow", 100.0 * (error > 0 ? error : -error))))
      return;
    power_up(target_hz(8, 0.0), 8, 8'h01, 8'd16);
    expect_calibrated_lock(target_hz(8, 0.0), "lock");
    cycles(50);
    expect_reg(STATUS, 8'h03, 8'h01, "before the error");
    analog.forced_error = error;
    analog.forced       = 1'b1;
    wait_status(LOSS, 1'b1, 200, waited);
    if (waited < 0)
      fail("loss of lock not flagged");
    expect_reg(STATUS, 8'h01, 8'h00, "locked after loss");
    reg_write(STATUS, 8'h00);
    expect_reg(STATUS, 8'h02, 8'h02, "loss flag after writing 0");
    reg_write(STATUS, 8'h02);
    expect_reg(STATUS, 8'h02, 8'h00, "loss flag after writing 1");
    end_case();
  endtask

  // Edges of MON are found cycle by cycle, within the longest monitor period.
  task automatic wait_mon(input bit level);
    for (int i = 0; i < 4200 && mon !== level; i++)
      @(posedge clk);
    if (mon !== level)
      fail("no monitor measurement");
  endtask

  // The error and the start phase are set together at the start of a monitor measurement.
  task automatic case_monitor(input real error, input real start_phase, input bit trip);
    string name;
    if (error == 0.0)
      name = "monitor_locked";
    else
      name = $sformatf("monitor_%s%0.1fpct_phase%0.2f", error > 0 ? "fast" : "slow", 100.0 * (error > 0 ? error : -error), start_phase);
    if (!begin_case(name))
      return;
    power_up(target_hz(8, 0.0), 8, 8'h05, 8'd4);
    expect_calibrated_lock(target_hz(8, 0.0), "lock");
    wait_mon(1'b1);
    wait_mon(1'b0);
    wait_mon(1'b1);
    if (error != 0.0) begin
      analog.phase_jump   = start_phase;
      analog.forced_error = error;
      analog.forced       = 1'b1;
    end
    wait_mon(1'b0);
    cycles(3);
    if (trip)
      expect_reg(STATUS, 8'h10, 8'h10, "trip in the first measurement");
    else begin
      for (int measurement = 0; measurement < 5; measurement++) begin
        wait_mon(1'b1);
        wait_mon(1'b0);
      end
      cycles(3);
      expect_reg(STATUS, 8'h10, 8'h00, "no trip over six measurements");
    end
    if (trip) begin
      reg_write(STATUS, 8'h10);
      expect_reg(STATUS, 8'h10, 8'h00, "monitor flag after writing 1");
    end
    end_case();
  endtask

  task automatic case_recalibrate();
    int waited;
    real ref_hz;
    if (!begin_case("recalibrate_after_drift"))
      return;
    ref_hz = target_hz(5, 0.0);
    power_up(ref_hz, 8, 8'h01, 8'd16);
    expect_calibrated_lock(ref_hz, "first lock");
    if (band !== 4'd5)
      fail($sformatf("first band %0d", band));
    analog.osc_scale = osc_ghz(5, 1) / osc_ghz(11, 1);
    wait_status(LOCKED, 1'b0, 200, waited);
    if (waited < 0)
      fail("lock kept after a drift of six bands");
    reg_write(STATUS, 8'h02);
    analog.cal_releases = 0;
    reg_write(CTRL, 8'h03);
    expect_reg(CTRL, 8'h02, 8'h00, "recalibrate bit");
    expect_reg(STATUS, 8'h0d, 8'h00, "status during the search");
    expect_calibrated_lock(ref_hz, "second lock");
    if (band !== 4'd11)
      fail($sformatf("second band %0d", band));
    end_case();
  endtask

  task automatic case_force_band();
    int waited;
    if (!begin_case("force_band"))
      return;
    power_up(target_hz(3, 0.0), 8, 8'h01, 8'd16);
    expect_calibrated_lock(target_hz(3, 0.0), "first lock");
    reg_write(PRESET, 8'h06);
    analog.cal_releases = 0;
    reg_write(CTRL, 8'h0b);
    cycles(30);
    if (band !== 4'd6 || preset !== 1'b0 || pump_en !== 1'b1)
      fail($sformatf("band %0d, preset %b, pump %b after a forced band", band, preset, pump_en));
    if (analog.cal_releases != 0)
      fail("measured with the band forced");
    expect_reg(STATUS, 8'h0c, 8'h00, "status with the band forced");
    reg_write(PRESET, 8'h03);
    reg_write(CTRL, 8'h0b);
    wait_status(LOCKED, 1'b1, LOCK_LIMIT_CYCLES, waited);
    if (waited < 0 || band !== 4'd3)
      fail("no lock in the forced matching band");
    end_case();
  endtask

  // RUN
  initial begin
    rst_n     = 1'b0;
    reg_sel   = 1'b0;
    reg_we    = 1'b0;
    reg_addr  = 3'd0;
    reg_wdata = 8'd0;
    cases     = 0;
    failures  = 0;
    worst_lock_ps     = 0.0;
    most_measurements = 0;
    if (!$value$plusargs("only=%s", only))
      only = "";

    case_register_reset();
    case_register_access();

    for (int preset_band = 0; preset_band < 16; preset_band++)
      for (int target = 0; target < 16; target++)
        case_search(preset_band, target);

    case_unreachable(0, 1'b0);
    case_unreachable(8, 1'b0);
    case_unreachable(15, 1'b0);
    case_unreachable(0, 1'b1);
    case_unreachable(8, 1'b1);
    case_unreachable(15, 1'b1);

    case_loss(0.01);
    case_loss(-0.01);
    case_loss(0.03);
    case_loss(-0.03);

    for (int k = 0; k < 7; k++) begin
      case_monitor(0.02, -0.9 + 0.3 * k, 1'b1);
      case_monitor(-0.02, -0.9 + 0.3 * k, 1'b1);
      case_monitor(0.03, -0.9 + 0.3 * k, 1'b1);
      case_monitor(-0.03, -0.9 + 0.3 * k, 1'b1);
      case_monitor(0.004, -0.9 + 0.3 * k, 1'b0);
      case_monitor(-0.004, -0.9 + 0.3 * k, 1'b0);
      case_monitor(0.005, -0.9 + 0.3 * k, 1'b0);
      case_monitor(-0.005, -0.9 + 0.3 * k, 1'b0);
    end
    case_monitor(0.0, 0.0, 1'b0);

    case_recalibrate();
    case_force_band();

    $display("worst lock after reset in a search: %.2f us (%s)", worst_lock_ps * 1.0e-6, worst_lock_case);
    $display("most measurements in a search: %0d", most_measurements);
    foreach (failed_names[i])
      $display("failed case: %s", failed_names[i]);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $display("bench finished");
    $finish;
  end

endmodule
