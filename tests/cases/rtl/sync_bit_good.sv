// Two-flop synchroniser with its output as the probe.
module sync_bit (
  input  logic clk,
  input  logic rst_n,
  input  logic level,
  output logic level_sync,
  output logic probe
);

  logic stage;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {level_sync, stage} <= 2'b00;
    else        {level_sync, stage} <= {stage, level};

  assign probe = level_sync;

endmodule
