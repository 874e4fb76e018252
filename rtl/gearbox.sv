// Capture of the deserialiser's bits and their 8:16 gearing into words.
module gearbox (
  input  logic        clk,          // clk_div4
  input  logic        rst_n,
  input  logic [7:0]  dout,
  input  logic [7:0]  eout,
  output logic [7:0]  data_group,   // last captured group, rising-edge domain
  output logic [7:0]  edge_group,
  output logic [15:0] data_word,
  output logic [15:0] edge_word,
  output logic        word_valid
);

  logic [7:0] data_capture;
  logic [7:0] edge_capture;
  logic       second_half;

  // FALLING-EDGE CAPTURE
  // The deserialiser changes dout and eout close to the rising edge, so they are taken half a
  // period away from it. The flops below then see a half-cycle path.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      data_capture <= '0;
      edge_capture <= '0;
    end else begin
      data_capture <= dout;
      edge_capture <= eout;
    end

  // RETIMING
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      data_group <= '0;
      edge_group <= '0;
    end else begin
      data_group <= data_capture;
      edge_group <= edge_capture;
    end

  // WORD ASSEMBLY
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      second_half <= 1'b0;
      data_word   <= '0;
      edge_word   <= '0;
      word_valid  <= 1'b0;
    end else begin
      second_half <= ~second_half;
      word_valid  <= second_half;
      if (second_half) begin
        data_word <= {data_capture, data_group};
        edge_word <= {edge_capture, edge_group};
      end
    end

endmodule
