// Register block on the reference clock.
module registers
  import logic_pkg::*;
(
  input  logic             clk,                // ref_clk
  input  logic             rst_n,
  input  logic [3:0]       reg_addr,
  input  logic             reg_write,
  input  logic [15:0]      reg_wdata,
  output logic [15:0]      reg_rdata,
  output logic             enable,
  output logic             restart,
  output logic             band_override_en,
  output logic [4:0]       band_override,
  output logic             fine_override_en,
  output logic [7:0]       fine_override,
  input  sequencer_state_t state,
  input  logic             locked,
  input  logic             checker_locked,
  input  logic             vote_activity,
  input  logic             cdr_en,
  input  failure_t         failure,
  input  logic [15:0]      error_count,
  input  logic [4:0]       band,
  input  logic [7:0]       fine
);

  // ADDRESS MAP
  localparam logic [3:0] ADDRESS_CONTROL       = 4'h0;
  localparam logic [3:0] ADDRESS_BAND_OVERRIDE = 4'h1;
  localparam logic [3:0] ADDRESS_FINE_OVERRIDE = 4'h2;
  localparam logic [3:0] ADDRESS_STATUS        = 4'h3;
  localparam logic [3:0] ADDRESS_FAILURE       = 4'h4;
  localparam logic [3:0] ADDRESS_ERROR_COUNT   = 4'h5;
  localparam logic [3:0] ADDRESS_BAND          = 4'h6;
  localparam logic [3:0] ADDRESS_FINE          = 4'h7;

  // WRITES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable           <= 1'b1;
      restart          <= 1'b0;
      band_override_en <= 1'b0;
      fine_override_en <= 1'b0;
      band_override    <= 5'd16;
      fine_override    <= 8'd128;
    end else begin
      restart <= 1'b0;
      if (reg_write) begin
        case (reg_addr)
          ADDRESS_CONTROL: begin
            enable           <= reg_wdata[0];
            restart          <= reg_wdata[1];
            band_override_en <= reg_wdata[2];
            fine_override_en <= reg_wdata[3];
          end
          ADDRESS_BAND_OVERRIDE: band_override <= reg_wdata[4:0];
          ADDRESS_FINE_OVERRIDE: fine_override <= reg_wdata[7:0];
          default: ;
        endcase
      end
    end

  // READS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reg_rdata <= '0;
    else begin
      case (reg_addr)
        ADDRESS_CONTROL:       reg_rdata <= {12'd0, fine_override_en, band_override_en, 1'b0, enable};
        ADDRESS_BAND_OVERRIDE: reg_rdata <= {11'd0, band_override};
        ADDRESS_FINE_OVERRIDE: reg_rdata <= {8'd0, fine_override};
        ADDRESS_STATUS:        reg_rdata <= {8'd0, cdr_en, vote_activity, checker_locked, locked, state};
        ADDRESS_FAILURE:       reg_rdata <= {13'd0, failure};
        ADDRESS_ERROR_COUNT:   reg_rdata <= error_count;
        ADDRESS_BAND:          reg_rdata <= {11'd0, band};
        ADDRESS_FINE:          reg_rdata <= {8'd0, fine};
        default:               reg_rdata <= '0;
      endcase
    end

endmodule
