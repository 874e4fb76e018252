// Frequency acquisition by counting clk_div4 against the reference: ring check, band search, fine loop.
module freq_acquire
  import logic_pkg::*;
#(
  parameter int COUNT_BITS    = 12,
  parameter int SETTLE_CYCLES = 8
) (
  input  logic       clk,             // ref_clk
  input  logic       rst_n,
  input  logic       div_clk,         // clk_div4
  input  logic       div_rst_n,
  input  command_t   command,
  input  logic       command_start,
  input  logic       abort,
  input  logic [4:0] band_override,
  input  logic [7:0] fine_override,
  output logic [4:0] band,
  output logic [7:0] fine_code,       // code requested from the clk_div4 domain
  output logic       fine_load,
  input  logic       fine_ready,
  output logic       done,
  output failure_t   result,
  output logic [COUNT_BITS-1:0] cycle_count    // synchronised count of clk_div4 cycles
);

  // WINDOWS
  // At 750 MHz the ring gives two clk_div4 cycles a reference cycle, so each target is twice
  // the window length.
  localparam int BAND_WINDOW = 64;
  localparam int FINE_WINDOW = 256;
  localparam int TRIM_WINDOW = 512;
  localparam logic [4:0] BAND_START = 5'd16;
  localparam logic [7:0] FINE_MID   = 8'd128;
  localparam logic [7:0] FINE_STEP  = 8'd192;   // mid code plus 64

  typedef enum logic [3:0] {
    IDLE, APPLY, APPLY_WAIT, SETTLE, OPEN, COUNT, EVALUATE, DIVIDE, FINISH
  } phase_t;

  phase_t   phase;
  command_t active;
  logic [2:0] step;
  logic       measure_after_apply;
  logic [7:0] fine_sent;
  logic [3:0] settle_left;
  logic [9:0] window_length;
  logic [9:0] window_left;

  logic [COUNT_BITS-1:0] gray_div;
  logic [COUNT_BITS-1:0] gray_stage;
  logic [COUNT_BITS-1:0] gray_sync;
  logic [COUNT_BITS-1:0] count_now;
  logic [COUNT_BITS-1:0] count_start;
  logic [COUNT_BITS-1:0] measured;

  logic [4:0]            band_kept;
  logic                  kept_any;
  logic [COUNT_BITS-1:0] kept_count;
  logic [COUNT_BITS-1:0] failed_count;
  logic [4:0]            search_bit;
  logic                  band_under;
  logic [4:0]            search_kept;

  logic [COUNT_BITS-1:0] first_count;
  logic [COUNT_BITS-1:0] gain;           // counts over 64 codes in a 256-cycle window
  logic [7:0]            code_base;
  logic                  correction_down;

  logic        divide_start;
  logic        divide_done;
  logic [19:0] dividend;
  logic [19:0] quotient;
  logic [10:0] code_next;

  // COUNTER CROSSING
  gray_counter #(.WIDTH(COUNT_BITS)) cycle_counter (
    .clk(div_clk), .rst_n(div_rst_n), .gray(gray_div)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gray_stage <= '0;
      gray_sync  <= '0;
      count_now  <= '0;
    end else begin
      gray_stage <= gray_div;
      gray_sync  <= gray_stage;
      for (int i = COUNT_BITS - 1; i >= 0; i--)
        count_now[i] <= ^(gray_sync >> i);
    end

  assign cycle_count = count_now;

  // DIVIDER
  serial_divider #(.DIVIDEND_BITS(20), .DIVISOR_BITS(COUNT_BITS)) divider_unit (
    .clk(clk), .rst_n(rst_n), .start(divide_start), .dividend(dividend), .divisor(gain),
    .busy(), .done(divide_done), .quotient(quotient)
  );

  assign code_next = correction_down ? {3'b000, code_base} - {1'b0, quotient[9:0]}
                                      : {3'b000, code_base} + {1'b0, quotient[9:0]};

  // BINARY SEARCH
  // A band whose count is at or under the target is kept.
  assign band_under  = (measured <= COUNT_BITS'(2 * BAND_WINDOW));
  assign search_kept = band_under ? band : band_kept;

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase               <= IDLE;
      active              <= COMMAND_NONE;
      step                <= '0;
      measure_after_apply <= 1'b0;
      band                <= BAND_START;
      fine_code           <= FINE_MID;
      fine_sent           <= FINE_MID;
      fine_load           <= 1'b0;
      settle_left         <= '0;
      window_length       <= '0;
      window_left         <= '0;
      count_start         <= '0;
      measured            <= '0;
      band_kept           <= '0;
      kept_any            <= 1'b0;
      kept_count          <= '0;
      failed_count        <= '0;
      search_bit          <= '0;
      first_count         <= '0;
      gain                <= 12'd1;
      code_base           <= '0;
      correction_down     <= 1'b0;
      divide_start        <= 1'b0;
      dividend            <= '0;
      done                <= 1'b0;
      result              <= FAILURE_NONE;
    end else begin
      done         <= 1'b0;
      fine_load    <= 1'b0;
      divide_start <= 1'b0;

      if (abort) begin
        phase <= IDLE;
      end else begin
        case (phase)
          IDLE:
            if (command_start) begin
              active <= command;
              step   <= '0;
              result <= FAILURE_NONE;
              case (command)
                COMMAND_CHECK_RING: begin
                  band                <= BAND_START;
                  fine_code           <= FINE_MID;
                  window_length       <= 10'(BAND_WINDOW);
                  measure_after_apply <= 1'b1;
                  phase               <= APPLY;
                end
                COMMAND_SEARCH: begin
                  band                <= 5'b10000;
                  band_kept           <= '0;
                  kept_any            <= 1'b0;
                  search_bit          <= 5'b10000;
                  fine_code           <= FINE_MID;
                  window_length       <= 10'(BAND_WINDOW);
                  measure_after_apply <= 1'b1;
                  phase               <= APPLY;
                end
                COMMAND_SET_BAND: begin
                  band  <= band_override;
                  phase <= FINISH;
                end
                COMMAND_TUNE_FINE: begin
                  fine_code           <= FINE_MID;
                  window_length       <= 10'(FINE_WINDOW);
                  measure_after_apply <= 1'b1;
                  phase               <= APPLY;
                end
                COMMAND_SET_FINE: begin
                  fine_code           <= fine_override;
                  measure_after_apply <= 1'b0;
                  phase               <= APPLY;
                end
                default: phase <= IDLE;
              endcase
            end

          // A changed fine code goes to the clk_div4 domain and its acknowledgement comes back
          // before the ring is allowed to settle.
          APPLY:
            if (fine_code == fine_sent) begin
              phase       <= phase_t'(measure_after_apply ? SETTLE : FINISH);
              settle_left <= 4'(SETTLE_CYCLES - 1);
            end else if (fine_ready) begin
              fine_load <= 1'b1;
              fine_sent <= fine_code;
              phase     <= APPLY_WAIT;
            end

          APPLY_WAIT:
            if (fine_ready && !fine_load) begin
              phase       <= phase_t'(measure_after_apply ? SETTLE : FINISH);
              settle_left <= 4'(SETTLE_CYCLES - 1);
            end

          // The ring settles in about 20 ns after a code change and the counter crossing lags by
          // three reference cycles, so eight cycles (85 ns) pass before the window opens.
          SETTLE:
            if (settle_left == 0) phase <= OPEN;
            else                  settle_left <= settle_left - 1'b1;

          OPEN: begin
            count_start <= count_now;
            window_left <= window_length - 1'b1;
            phase       <= COUNT;
          end

          COUNT:
            if (window_left == 0) begin
              measured <= count_now - count_start;
              phase    <= EVALUATE;
            end else begin
              window_left <= window_left - 1'b1;
            end

          EVALUATE:
            if (measured == 0) begin
              result <= FAILURE_NO_COUNT;
              phase  <= FINISH;
            end else begin
              case (active)
                COMMAND_CHECK_RING: phase <= FINISH;

                COMMAND_SEARCH:
                  if (step < 3'd5) begin
                    if (band_under) begin
                      kept_any   <= 1'b1;
                      kept_count <= measured;
                    end else begin
                      failed_count <= measured;
                    end
                    band_kept  <= search_kept;
                    search_bit <= search_bit >> 1;
                    step       <= step + 1'b1;
                    if (step < 3'd4) begin
                      band  <= search_kept | (search_bit >> 1);
                      phase <= APPLY;
                    end else if (search_kept == 5'd31) begin
                      // band 31 was kept in the last window, so its count is still at hand
                      band <= 5'd31;
                      if (measured < COUNT_BITS'(2 * BAND_WINDOW)) result <= FAILURE_NO_BRACKET;
                      phase <= FINISH;
                    end else if (!kept_any && measured > COUNT_BITS'(2 * BAND_WINDOW)) begin
                      band  <= 5'd0;
                      phase <= APPLY;
                    end else begin
                      band  <= search_kept + 1'b1;
                      phase <= APPLY;
                    end
                  end else begin
                    // sixth window, keep the nearer of the two neighbours
                    if (!kept_any) begin
                      // this window measured band 0, and failed_count holds band 1
                      if (measured > COUNT_BITS'(2 * BAND_WINDOW)) begin
                        result <= FAILURE_NO_BRACKET;
                        band   <= 5'd0;
                      end else if (failed_count - COUNT_BITS'(2 * BAND_WINDOW)
                                   < COUNT_BITS'(2 * BAND_WINDOW) - measured) begin
                        band <= 5'd1;
                      end else begin
                        band <= 5'd0;
                      end
                    end else if ($signed({1'b0, measured}) - (2 * BAND_WINDOW)
                                 < (2 * BAND_WINDOW) - $signed({1'b0, kept_count})) begin
                      band <= band_kept + 1'b1;
                    end else begin
                      band <= band_kept;
                    end
                    phase <= FINISH;
                  end

                COMMAND_TUNE_FINE:
                  case (step)
                    3'd0: begin
                      first_count <= measured;
                      fine_code   <= FINE_STEP;
                      step        <= 3'd1;
                      phase       <= APPLY;
                    end
                    3'd1:
                      if (measured <= first_count) begin
                        result <= FAILURE_FINE_RANGE;
                        phase  <= FINISH;
                      end else begin
                        gain <= measured - first_count;
                        start_correction(FINE_MID, first_count, 2 * FINE_WINDOW, 6,
                                         measured - first_count);
                      end
                    3'd2:    start_correction(fine_code, measured, 2 * FINE_WINDOW, 6, gain);
                    default: start_correction(fine_code, measured, 2 * TRIM_WINDOW, 5, gain);
                  endcase

                default: phase <= FINISH;
              endcase
            end

          DIVIDE:
            if (divide_done) begin
              if (quotient > 20'd255 || code_next > 11'd255) begin
                result <= FAILURE_FINE_RANGE;
                phase  <= FINISH;
              end else begin
                fine_code <= code_next[7:0];
                step      <= step + 1'b1;
                case (step)
                  3'd1: window_length <= 10'(FINE_WINDOW);
                  3'd2: window_length <= 10'(TRIM_WINDOW);
                  default: measure_after_apply <= 1'b0;
                endcase
                phase <= APPLY;
              end
            end

          FINISH: begin
            done  <= 1'b1;
            phase <= IDLE;
          end

          default: phase <= IDLE;
        endcase
      end
    end

  // Code change of round((target - count) * 2^scale / gain), from code_base, through the divider.
  // The 512-cycle window doubles the count, so it uses scale 5 against the same gain.
  task automatic start_correction(input logic [7:0] base, input logic [COUNT_BITS-1:0] count,
                                  input int target, input int scale,
                                  input logic [COUNT_BITS-1:0] divisor);
    logic signed [COUNT_BITS+1:0] error;
    logic        [COUNT_BITS:0]   magnitude;
    error           = (COUNT_BITS+2)'(target) - $signed({2'b00, count});
    magnitude       = error[COUNT_BITS+1] ? COUNT_BITS'(-error) : COUNT_BITS'(error);
    code_base       <= base;
    correction_down <= error[COUNT_BITS+1];
    dividend        <= (20'(magnitude) << scale) + 20'(divisor >> 1);
    divide_start    <= 1'b1;
    phase           <= DIVIDE;
  endtask

endmodule
