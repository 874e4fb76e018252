// Stand-in for nitideye_logic with thirteen output bits left unknown after reset.
module nitideye_logic (
  input  logic        clk_div4,
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [7:0]  dout,
  input  logic [7:0]  eout,
  input  logic        sd,
  output logic [4:0]  band,
  output logic [7:0]  fine,
  output logic        cdr_en,
  output logic [15:0] word,
  output logic        word_valid,
  output logic        locked,
  output logic [3:0]  failure,
  input  logic [3:0]  reg_addr,
  input  logic        reg_write,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata
);

  logic [7:0] never_reset;
  logic       released;

  // fine: 8 bits from a register without reset
  always_ff @(posedge clk_div4) never_reset <= never_reset + 1'b1;
  assign fine = never_reset;

  // failure: 4 undriven bits
  assign failure = 4'bzzzz;

  // word_valid: known during reset, unknown after the release
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) released <= 1'b0;
    else        released <= 1'b1;
  assign word_valid = released ? 1'bx : 1'b0;

  assign band      = 5'd16;
  assign cdr_en    = 1'b0;
  assign word      = {dout, eout};
  assign locked    = 1'b0;
  assign reg_rdata = {12'd0, reg_addr};

endmodule
