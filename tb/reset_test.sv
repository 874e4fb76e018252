// Reset test of nitideye_logic: every output bit must be known after reset with both clocks running.
`timescale 1ns / 1ps

module reset_test;

  localparam int OUTPUT_BITS  = 5 + 8 + 1 + 16 + 1 + 1 + 4 + 16;
  localparam int CHECK_CYCLES = 256;   // reference cycles checked after release

  logic        clk_div4 = 1'b0;
  logic        ref_clk  = 1'b0;
  logic        rst_n    = 1'b0;
  logic [7:0]  dout     = 8'h00;
  logic [7:0]  eout     = 8'h00;
  logic        sd       = 1'b1;
  logic [3:0]  reg_addr = 4'h0;
  logic        reg_write = 1'b0;
  logic [15:0] reg_wdata = 16'h0000;

  logic [4:0]  band;
  logic [7:0]  fine;
  logic        cdr_en;
  logic [15:0] word;
  logic        word_valid;
  logic        locked;
  logic [3:0]  failure;
  logic [15:0] reg_rdata;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] ever_unknown = '0;
  logic [6:0]             pattern = 7'h7f;

  nitideye_logic dut (.*);

  assign outputs = {band, fine, cdr_en, word, word_valid, locked, failure, reg_rdata};

  // CLOCKS
  // The two periods have no common multiple in the run, so the domains drift against each other.
  always #2.6667 clk_div4 = ~clk_div4;
  always #5.3333 ref_clk  = ~ref_clk;

  // DATA
  always @(posedge clk_div4) begin
    for (int i = 0; i < 8; i++) begin
      pattern = {pattern[5:0], pattern[6] ^ pattern[5]};
      dout[i] <= pattern[0];
      eout[i] <= pattern[1];
    end
  end

  task automatic check_outputs();
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) ever_unknown[i] = 1'b1;
  endtask

  initial begin
    int unknown;

    // RESET
    #200;
    @(negedge ref_clk);
    check_outputs();
    rst_n = 1'b1;

    // AFTER RELEASE, WITH EVERY REGISTER ADDRESS READ
    for (int cycle = 0; cycle < CHECK_CYCLES; cycle++) begin
      @(negedge ref_clk);
      reg_addr = cycle[3:0];
      check_outputs();
    end

    unknown = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) unknown += ever_unknown[i];
    $display("unknown_outputs = %0d", unknown);
    $display("outputs_checked = %0d", OUTPUT_BITS);
    $finish;
  end

endmodule
