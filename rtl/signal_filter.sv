// Synchronises the signal detect and follows it only after it has held a new level for a while.
module signal_filter #(
  parameter int HOLD_CYCLES = 16   // 170 ns of ref_clk
) (
  input  logic clk,                // ref_clk
  input  logic rst_n,
  input  logic sd,                 // asynchronous, from the front end
  output logic present
);

  logic                           sd_sync;
  logic [$clog2(HOLD_CYCLES)-1:0] disagree;

  sync_bit sd_synchroniser (.clk(clk), .rst_n(rst_n), .level(sd), .level_sync(sd_sync));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      present  <= 1'b0;
      disagree <= '0;
    end else if (sd_sync == present) begin
      disagree <= '0;
    end else if (disagree == $clog2(HOLD_CYCLES)'(HOLD_CYCLES - 1)) begin
      present  <= sd_sync;
      disagree <= '0;
    end else begin
      disagree <= disagree + 1'b1;
    end

endmodule
