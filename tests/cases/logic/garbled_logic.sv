// Stand-in for nitideye_logic that does not compile.
module nitideye_logic (
  input  logic clk_div4,
  output logic [4:0] band
  assign band = ;
endmodule
