// Two clock domains joined by a reset synchroniser, two level synchronisers and a Gray count.
module reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_n_sync
);

  logic stage;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_n_sync, stage} <= 2'b00;
    else        {rst_n_sync, stage} <= {stage, 1'b1};

endmodule

module freq_acquire (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] gray_div,
  output logic [2:0] count
);

  logic [2:0] gray_stage;
  logic [2:0] gray_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {gray_sync, gray_stage} <= '0;
    else        {gray_sync, gray_stage} <= {gray_stage, gray_div};

  assign count = gray_sync;

endmodule

module case_top (
  input  logic       source_clk,
  input  logic       target_clk,
  input  logic       rst_n,
  input  logic       sd,
  output logic       sd_sync,
  output logic       flag_sync,
  output logic       probe,
  output logic [2:0] count
);

  logic       target_rst_n;
  logic       flag;
  logic [2:0] binary;
  logic [2:0] gray;

  // SOURCE DOMAIN
  always_ff @(posedge source_clk or negedge rst_n)
    if (!rst_n) begin
      flag   <= 1'b0;
      binary <= '0;
      gray   <= '0;
    end else begin
      flag   <= ~flag;
      binary <= binary + 1'b1;
      gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
    end

  // TARGET DOMAIN
  reset_sync target_reset (.clk(target_clk), .rst_n(rst_n), .rst_n_sync(target_rst_n));

  sync_bit sd_synchroniser (
    .clk(target_clk), .rst_n(target_rst_n), .level(sd), .level_sync(sd_sync), .probe()
  );
  sync_bit flag_synchroniser (
    .clk(target_clk), .rst_n(target_rst_n), .level(flag), .level_sync(flag_sync), .probe(probe)
  );

  freq_acquire acquire (.clk(target_clk), .rst_n(target_rst_n), .gray_div(gray), .count(count));

endmodule
