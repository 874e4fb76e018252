// Synchronisers fed from a gate and from a register of their own clock.
module sync_bit (
  input  logic clk,
  input  logic rst_n,
  input  logic level,
  output logic level_sync
);

  logic stage;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {level_sync, stage} <= 2'b00;
    else        {level_sync, stage} <= {stage, level};

endmodule

module case_input (
  input  logic clk,
  input  logic rst_n,
  input  logic left,
  input  logic right,
  output logic both_sync,
  output logic held_sync
);

  logic held;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) held <= 1'b0;
    else        held <= left;

  sync_bit both_synchroniser (.clk(clk), .rst_n(rst_n), .level(left & right), .level_sync(both_sync));
  sync_bit held_synchroniser (.clk(clk), .rst_n(rst_n), .level(held), .level_sync(held_sync));

endmodule
