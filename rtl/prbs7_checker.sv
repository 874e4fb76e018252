// PRBS7 checker of the received words, b[n] = b[n-7] xor b[n-6].
module prbs7_checker #(
  parameter int LOCK_WORDS = 8,   // consecutive good words before lock
  parameter int LOSS_WORDS = 4    // consecutive words with errors before lock is dropped
) (
  input  logic        clk,          // clk_div4
  input  logic        rst_n,
  input  logic        run,          // synchronised level, low clears the checker
  input  logic [15:0] word,         // word[0] first in time
  input  logic        word_valid,
  output logic        locked,
  output logic [7:0]  error_total   // running count of errors in lock, wraps
);

  // history[0] is the newest bit, history[6] the bit seven back
  logic [6:0]  history;
  logic        history_valid;
  logic [6:0]  received_history;
  logic [15:0] predicted;
  logic [6:0]  predicted_history;
  logic [15:0] mismatch;         // registered at word_valid, judged one cycle later
  logic        word_clean;       // mismatch == 0, registered beside it to keep the judgement short
  logic [3:0]  errors_low;
  logic [3:0]  errors_high;
  logic        add_errors;
  logic [6:0]  word_history;
  logic [6:0]  next_history;
  logic        word_transition;
  logic        judge;
  logic [4:0]  word_errors;
  logic        count_errors;
  logic        has_transition;
  logic [$clog2(LOCK_WORDS+1)-1:0] good_words;
  logic [$clog2(LOSS_WORDS+1)-1:0] bad_words;

  // PREDICTION
  // Returns the 16 predicted bits and, above them, the history after the word.
  function automatic logic [22:0] predict(input logic [6:0] start);
    logic [6:0]  state;
    logic [15:0] bits;
    state = start;
    for (int i = 0; i < 16; i++) begin
      bits[i] = state[6] ^ state[5];
      state   = {state[5:0], bits[i]};
    end
    return {state, bits};
  endfunction

  assign {predicted_history, predicted} = predict(history);

  always_comb
    for (int k = 0; k < 7; k++) received_history[k] = word[15-k];

  assign has_transition = (word != 16'h0000) && (word != 16'hffff);

  // WORD REGISTER
  // Prediction, comparison, count and decision in one cycle did not fit the clk_div4 period at
  // the slow corner. The word is compared here and judged on the next cycle, which still comes
  // before the next word_valid, so the history is always up to date when it is used.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mismatch        <= '0;
      word_clean      <= 1'b0;
      word_history    <= '0;
      next_history    <= '0;
      word_transition <= 1'b0;
      judge           <= 1'b0;
    end else begin
      judge <= run && word_valid;
      if (word_valid) begin
        mismatch        <= predicted ^ word;
        word_clean      <= predicted == word;
        word_history    <= received_history;
        next_history    <= predicted_history;
        word_transition <= has_transition;
      end
    end

  // SEARCH AND LOCK
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history       <= '0;
      history_valid <= 1'b0;
      good_words    <= '0;
      bad_words     <= '0;
      locked        <= 1'b0;
      count_errors  <= 1'b0;
    end else if (!run) begin
      history       <= '0;
      history_valid <= 1'b0;
      good_words    <= '0;
      bad_words     <= '0;
      locked        <= 1'b0;
      count_errors  <= 1'b0;
    end else begin
      count_errors <= judge && locked;
      if (judge) begin
        if (!locked) begin
          // An all-zero history predicts zeros forever, so it never seeds the search.
          history       <= word_history;
          history_valid <= (word_history != '0);
          if (history_valid && word_clean && word_transition) begin
            good_words <= good_words + 1'b1;
            if (good_words == LOCK_WORDS - 1) locked <= 1'b1;
          end else begin
            good_words <= '0;
          end
          bad_words <= '0;
        end else begin
          history <= next_history;
          if (!word_clean) begin
            bad_words <= bad_words + 1'b1;
            if (bad_words == LOSS_WORDS - 1) begin
              locked        <= 1'b0;
              good_words    <= '0;
              bad_words     <= '0;
              history       <= word_history;
              history_valid <= (word_history != '0);
            end
          end else begin
            bad_words <= '0;
          end
        end
      end
    end

  // ERROR COUNT
  function automatic logic [3:0] count_eight(input logic [7:0] bits);
    logic [1:0] pairs [4];
    logic [2:0] quads [2];
    for (int i = 0; i < 4; i++) pairs[i] = {1'b0, bits[2*i]} + {1'b0, bits[2*i+1]};
    for (int i = 0; i < 2; i++) quads[i] = {1'b0, pairs[2*i]} + {1'b0, pairs[2*i+1]};
    return {1'b0, quads[0]} + {1'b0, quads[1]};
  endfunction

  // The errors of a word judged in lock are counted in halves at its judgement, summed on the next
  // cycle and added on the one after.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      errors_low  <= '0;
      errors_high <= '0;
      word_errors <= '0;
      add_errors  <= 1'b0;
    end else begin
      if (judge) begin
        errors_low  <= count_eight(mismatch[7:0]);
        errors_high <= count_eight(mismatch[15:8]);
      end
      word_errors <= {1'b0, errors_low} + {1'b0, errors_high};
      add_errors  <= count_errors;
    end

  // The register block keeps the increase of this count while the slice is LOCKED, so the count
  // itself is never cleared and simply wraps. The status handshake reloads within about five
  // words, which bring at most 80 errors, so eight bits never wrap twice between two reloads.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)          error_total <= '0;
    else if (add_errors) error_total <= error_total + 8'(word_errors);

endmodule
