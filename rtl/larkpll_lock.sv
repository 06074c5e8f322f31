// Lock and loss-of-lock detection from one WIDE reading a logic cycle.
module larkpll_lock #(
  parameter int LOCK_CYCLES = 64,
  parameter int WINDOW      = 16,
  parameter int LOSS_COUNT  = 4
) (
  input  logic clk,
  input  logic rst_n,
  input  logic tracking,   // loop closed
  input  logic wide,       // synchronised reading
  output logic locked,
  output logic loss        // one-cycle event
);

  logic [$clog2(LOCK_CYCLES)-1:0] quiet;
  logic [WINDOW-2:0]              history;      // earlier readings of the window
  logic [WINDOW-1:0]              history_next;
  logic [$clog2(WINDOW+1)-1:0]    wide_count;

  assign history_next = {history, wide};

  always_comb begin
    wide_count = '0;
    for (int i = 0; i < WINDOW; i++)
      wide_count = wide_count + {{($bits(wide_count)-1){1'b0}}, history_next[i]};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      quiet   <= '0;
      history <= '0;
      locked  <= 1'b0;
      loss    <= 1'b0;
    end else if (!tracking) begin
      quiet   <= '0;
      history <= '0;
      locked  <= 1'b0;
      loss    <= 1'b0;
    end else if (!locked) begin
      loss    <= 1'b0;
      history <= '0;
      if (wide)
        quiet <= '0;
      else if (quiet == ($bits(quiet))'(LOCK_CYCLES - 1)) begin
        quiet  <= '0;
        locked <= 1'b1;
      end else
        quiet <= quiet + 1'b1;
    end else if (wide_count >= ($bits(wide_count))'(LOSS_COUNT)) begin
      history <= '0;
      locked  <= 1'b0;
      loss    <= 1'b1;
    end else begin
      history <= history_next[WINDOW-2:0];
      loss    <= 1'b0;
    end
  end

endmodule
