// Counts clk_div4 against the reference while the clock recovery runs and flags a window out of range.
module clock_watchdog #(
  parameter int COUNT_BITS = 12,
  parameter int WINDOW     = 64,    // reference cycles
  parameter int TARGET     = 128,   // clk_div4 cycles a window at 750 MHz
  parameter int TOLERANCE  = 4
) (
  input  logic                  clk,            // ref_clk
  input  logic                  rst_n,
  input  logic                  run,
  input  logic [COUNT_BITS-1:0] cycle_count,    // synchronised Gray count of clk_div4
  output logic                  fault,          // one cycle, at the end of a window out of range
  output logic [COUNT_BITS-1:0] window_count    // count of the last whole window
);

  logic                          running;
  logic [$clog2(WINDOW)-1:0]     window_left;
  logic [COUNT_BITS-1:0]         window_start;
  logic [COUNT_BITS-1:0]         measured;
  logic                          in_range;

  // A stopped clk_div4 freezes the Gray count, so its window measures zero.
  assign measured = cycle_count - window_start;
  assign in_range = (measured >= COUNT_BITS'(TARGET - TOLERANCE))
                 && (measured <= COUNT_BITS'(TARGET + TOLERANCE));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running      <= 1'b0;
      window_left  <= '0;
      window_start <= '0;
      window_count <= '0;
      fault        <= 1'b0;
    end else begin
      fault   <= 1'b0;
      running <= run;
      if (!run) begin
        window_left <= '0;
      end else if (!running || window_left == 0) begin
        window_start <= cycle_count;
        window_left  <= $clog2(WINDOW)'(WINDOW - 1);
        if (running) begin
          window_count <= measured;
          fault        <= !in_range;
        end
      end else begin
        window_left <= window_left - 1'b1;
      end
    end

endmodule
