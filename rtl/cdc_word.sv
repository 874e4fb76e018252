// Toggle handshake that carries a multi-bit word between unrelated clocks.
module cdc_word #(
  parameter int              WIDTH       = 8,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
  input  logic             source_clk,
  input  logic             source_rst_n,
  input  logic             source_load,   // taken only while source_ready
  input  logic [WIDTH-1:0] source_data,
  output logic             source_ready,
  input  logic             target_clk,
  input  logic             target_rst_n,
  output logic [WIDTH-1:0] target_data
);

  logic [WIDTH-1:0] held;
  logic             request;
  logic             acknowledge;
  logic             acknowledge_sync;
  logic             request_sync;

  // SOURCE SIDE
  always_ff @(posedge source_clk or negedge source_rst_n)
    if (!source_rst_n) begin
      held    <= RESET_VALUE;
      request <= 1'b0;
    end else if (source_load && source_ready) begin
      held    <= source_data;
      request <= ~request;
    end

  sync_bit acknowledge_synchroniser (
    .clk(source_clk), .rst_n(source_rst_n), .level(acknowledge), .level_sync(acknowledge_sync)
  );

  assign source_ready = (request == acknowledge_sync);

  // TARGET SIDE
  // held is stable for two target cycles before request_sync changes, so it is sampled whole.
  sync_bit request_synchroniser (
    .clk(target_clk), .rst_n(target_rst_n), .level(request), .level_sync(request_sync)
  );

  always_ff @(posedge target_clk or negedge target_rst_n)
    if (!target_rst_n) begin
      target_data <= RESET_VALUE;
      acknowledge <= 1'b0;
    end else if (request_sync != acknowledge) begin
      target_data <= held;
      acknowledge <= request_sync;
    end

endmodule
