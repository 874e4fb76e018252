// Two flops in series that belong to no synchroniser.
module pipe (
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

module case_none (
  input  logic clk,
  input  logic rst_n,
  input  logic level,
  output logic level_sync
);

  pipe delay (.clk(clk), .rst_n(rst_n), .level(level), .level_sync(level_sync));

endmodule
