// Register block of the PLL control logic, on the CLK_LOGIC register port.
module larkpll_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       reg_sel,
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,

  input  logic       locked,
  input  logic       loss,            // one-cycle event
  input  logic       cal_done,
  input  logic       cal_failed,
  input  logic       monitor_trip,    // one-cycle event
  input  logic [3:0] band,

  output logic       enable,
  output logic       recalibrate,     // one-cycle request
  output logic       monitor_enable,
  output logic       force_band,
  output logic [3:0] preset_band,
  output logic [7:0] monitor_period
);

  // ADDRESS MAP
  localparam logic [2:0] ADDR_CTRL      = 3'd0;
  localparam logic [2:0] ADDR_PRESET    = 3'd1;
  localparam logic [2:0] ADDR_STATUS    = 3'd2;
  localparam logic [2:0] ADDR_BAND      = 3'd3;
  localparam logic [2:0] ADDR_MONPERIOD = 3'd4;

  logic write;
  logic loss_flag;
  logic monitor_flag;

  assign write = reg_sel && reg_we;

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable         <= 1'b1;
      recalibrate    <= 1'b0;
      monitor_enable <= 1'b0;
      force_band     <= 1'b0;
      preset_band    <= 4'd8;
      monitor_period <= 8'd16;
    end else begin
      recalibrate <= write && reg_addr == ADDR_CTRL && reg_wdata[1];
      if (write && reg_addr == ADDR_CTRL) begin
        enable         <= reg_wdata[0];
        monitor_enable <= reg_wdata[2];
        force_band     <= reg_wdata[3];
      end
      if (write && reg_addr == ADDR_PRESET)
        preset_band <= reg_wdata[3:0];
      if (write && reg_addr == ADDR_MONPERIOD)
        monitor_period <= reg_wdata;
    end
  end

  // STICKY FLAGS
  // A new event in the cycle of a clearing write wins, so no event is lost.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      loss_flag    <= 1'b0;
      monitor_flag <= 1'b0;
    end else begin
      loss_flag    <= loss || (loss_flag && !(write && reg_addr == ADDR_STATUS && reg_wdata[1]));
      monitor_flag <= monitor_trip || (monitor_flag && !(write && reg_addr == ADDR_STATUS && reg_wdata[4]));
    end
  end

  // READS
  always_comb begin
    reg_rdata = 8'h00;
    if (reg_sel && !reg_we) begin
      case (reg_addr)
        ADDR_CTRL:      reg_rdata = {4'b0, force_band, monitor_enable, 1'b0, enable};
        ADDR_PRESET:    reg_rdata = {4'b0, preset_band};
        ADDR_STATUS:    reg_rdata = {3'b0, monitor_flag, cal_failed, cal_done, loss_flag, locked};
        ADDR_BAND:      reg_rdata = {4'b0, band};
        ADDR_MONPERIOD: reg_rdata = monitor_period;
        default:        reg_rdata = 8'h00;
      endcase
    end
  end

endmodule
