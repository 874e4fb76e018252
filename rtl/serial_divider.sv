// Restoring divider that yields one quotient bit a cycle.
module serial_divider #(
  parameter int DIVIDEND_BITS = 20,
  parameter int DIVISOR_BITS  = 12
) (
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic                     start,
  input  logic [DIVIDEND_BITS-1:0] dividend,
  input  logic [DIVISOR_BITS-1:0]  divisor,    // nonzero
  output logic                     busy,
  output logic                     done,       // one cycle, quotient valid from then on
  output logic [DIVIDEND_BITS-1:0] quotient
);

  logic [DIVISOR_BITS:0]              remainder;
  logic [DIVISOR_BITS:0]              trial;
  logic [$clog2(DIVIDEND_BITS+1)-1:0] bits_left;

  assign trial = {remainder[DIVISOR_BITS-1:0], quotient[DIVIDEND_BITS-1]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      remainder <= '0;
      quotient  <= '0;
      bits_left <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        remainder <= '0;
        quotient  <= dividend;
        bits_left <= DIVIDEND_BITS[$bits(bits_left)-1:0];
        busy      <= 1'b1;
      end else if (busy) begin
        // quotient shifts the dividend out at the top and the result bits in at the bottom
        if (trial >= {1'b0, divisor}) begin
          remainder <= trial - {1'b0, divisor};
          quotient  <= {quotient[DIVIDEND_BITS-2:0], 1'b1};
        end else begin
          remainder <= trial;
          quotient  <= {quotient[DIVIDEND_BITS-2:0], 1'b0};
        end
        bits_left <= bits_left - 1'b1;
        if (bits_left == 1) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end

endmodule
