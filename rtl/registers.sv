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
  output logic             check_mode,
  output logic             auto_restart,
  output logic             clear,
  input  sequencer_state_t state,
  input  logic             locked,
  input  logic             checker_locked,
  input  logic             vote_activity,
  input  logic             tracking,
  input  logic             signal_present,
  input  logic             cdr_en,
  input  failure_t         failure,
  input  failure_t         first_failure,
  input  logic             loss,
  input  logic [7:0]       loss_count,
  input  logic [7:0]       attempts,
  input  logic [7:0]       error_total,        // checker's running count, wraps
  input  logic [11:0]      watchdog_count,
  input  logic [4:0]       band,
  input  logic [7:0]       fine
);

  // ADDRESS MAP
  localparam logic [3:0] ADDRESS_CONTROL        = 4'h0;
  localparam logic [3:0] ADDRESS_BAND_OVERRIDE  = 4'h1;
  localparam logic [3:0] ADDRESS_FINE_OVERRIDE  = 4'h2;
  localparam logic [3:0] ADDRESS_STATUS         = 4'h3;
  localparam logic [3:0] ADDRESS_FAILURE        = 4'h4;
  localparam logic [3:0] ADDRESS_ERROR_COUNT    = 4'h5;
  localparam logic [3:0] ADDRESS_BAND           = 4'h6;
  localparam logic [3:0] ADDRESS_FINE           = 4'h7;
  localparam logic [3:0] ADDRESS_FIRST_FAILURE  = 4'h8;
  localparam logic [3:0] ADDRESS_LOSS_COUNT     = 4'h9;
  localparam logic [3:0] ADDRESS_ATTEMPTS       = 4'ha;
  localparam logic [3:0] ADDRESS_LOSS_BAND      = 4'hb;
  localparam logic [3:0] ADDRESS_LOSS_FINE      = 4'hc;
  localparam logic [3:0] ADDRESS_WATCHDOG_COUNT = 4'hd;

  logic [15:0] error_count;
  logic [7:0]  total_seen;
  logic [7:0]  total_delta;
  logic [16:0] error_sum;
  logic [4:0]  loss_band;
  logic [7:0]  loss_fine;

  // WRITES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable           <= 1'b1;
      restart          <= 1'b0;
      clear            <= 1'b0;
      band_override_en <= 1'b0;
      fine_override_en <= 1'b0;
      check_mode       <= 1'b0;
      auto_restart     <= 1'b1;
      band_override    <= 5'd16;
      fine_override    <= 8'd128;
    end else begin
      restart <= 1'b0;
      clear   <= 1'b0;
      if (reg_write) begin
        case (reg_addr)
          ADDRESS_CONTROL: begin
            enable           <= reg_wdata[0];
            restart          <= reg_wdata[1];
            band_override_en <= reg_wdata[2];
            fine_override_en <= reg_wdata[3];
            check_mode       <= reg_wdata[4];
            auto_restart     <= reg_wdata[5];
            clear            <= reg_wdata[6];
          end
          ADDRESS_BAND_OVERRIDE: band_override <= reg_wdata[4:0];
          ADDRESS_FINE_OVERRIDE: fine_override <= reg_wdata[7:0];
          default: ;
        endcase
      end
    end

  // ERROR COUNT
  // The checker's running count crosses from clk_div4, and its increase is kept only in check mode
  // while LOCKED and for COUNT_TAIL cycles after, so neither a restart, the words of a clock that
  // resumes after a stop nor a mission-mode payload change the count. The tail covers the lag of
  // the crossing, so the errors of the words that ended the checker's own lock, and with it
  // LOCKED, are still counted. The checker itself counts only while its lock holds.
  localparam int COUNT_TAIL = 16;

  logic [4:0] count_tail;   // cycles of the tail left

  assign total_delta = error_total - total_seen;
  assign error_sum   = {1'b0, error_count} + {9'd0, total_delta};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)      count_tail <= '0;
    else if (locked) count_tail <= 5'(COUNT_TAIL);
    else if (count_tail != '0) count_tail <= count_tail - 1'b1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      total_seen  <= '0;
      error_count <= '0;
    end else begin
      total_seen <= error_total;
      if (clear) error_count <= '0;
      else if (check_mode && (locked || count_tail != '0))
        error_count <= error_sum[16] ? 16'hffff : error_sum[15:0];
    end

  // CODES AT THE LOSS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      loss_band <= '0;
      loss_fine <= '0;
    end else if (clear) begin
      loss_band <= '0;
      loss_fine <= '0;
    end else if (loss) begin
      loss_band <= band;
      loss_fine <= fine;
    end

  // READS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reg_rdata <= '0;
    else begin
      case (reg_addr)
        ADDRESS_CONTROL:        reg_rdata <= {10'd0, auto_restart, check_mode, fine_override_en,
                                              band_override_en, 1'b0, enable};
        ADDRESS_BAND_OVERRIDE:  reg_rdata <= {11'd0, band_override};
        ADDRESS_FINE_OVERRIDE:  reg_rdata <= {8'd0, fine_override};
        ADDRESS_STATUS:         reg_rdata <= {6'd0, tracking, signal_present, cdr_en, vote_activity,
                                              checker_locked, locked, state};
        ADDRESS_FAILURE:        reg_rdata <= {12'd0, failure};
        ADDRESS_ERROR_COUNT:    reg_rdata <= error_count;
        ADDRESS_BAND:           reg_rdata <= {11'd0, band};
        ADDRESS_FINE:           reg_rdata <= {8'd0, fine};
        ADDRESS_FIRST_FAILURE:  reg_rdata <= {12'd0, first_failure};
        ADDRESS_LOSS_COUNT:     reg_rdata <= {8'd0, loss_count};
        ADDRESS_ATTEMPTS:       reg_rdata <= {8'd0, attempts};
        ADDRESS_LOSS_BAND:      reg_rdata <= {11'd0, loss_band};
        ADDRESS_LOSS_FINE:      reg_rdata <= {8'd0, loss_fine};
        ADDRESS_WATCHDOG_COUNT: reg_rdata <= {4'd0, watchdog_count};
        default:                reg_rdata <= '0;
      endcase
    end

endmodule
