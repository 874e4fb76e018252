// Two-flop synchroniser for a quasi-static level.
module sync_bit #(
  parameter logic RESET_VALUE = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  input  logic level,
  output logic level_sync
);

  logic stage;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {level_sync, stage} <= {2{RESET_VALUE}};
    else        {level_sync, stage} <= {stage, level};

endmodule
