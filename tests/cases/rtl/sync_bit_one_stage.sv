// Synchroniser that has lost its first stage.
module sync_bit (
  input  logic clk,
  input  logic rst_n,
  input  logic level,
  output logic level_sync,
  output logic probe
);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) level_sync <= 1'b0;
    else        level_sync <= level;

  assign probe = level_sync;

endmodule
