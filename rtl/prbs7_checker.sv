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
  output logic [15:0] error_count   // saturating
);

  // history[0] is the newest bit, history[6] the bit seven back
  logic [6:0]  history;
  logic        history_valid;
  logic [6:0]  received_history;
  logic [15:0] predicted;
  logic [6:0]  predicted_history;
  logic [4:0]  word_errors;
  logic        has_transition;
  logic [$clog2(LOCK_WORDS+1)-1:0] good_words;
  logic [$clog2(LOSS_WORDS+1)-1:0] bad_words;
  logic [16:0] error_sum;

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

  always_comb begin
    for (int k = 0; k < 7; k++) received_history[k] = word[15-k];
    word_errors = '0;
    for (int i = 0; i < 16; i++) word_errors = word_errors + 5'(predicted[i] ^ word[i]);
  end

  assign has_transition = (word != 16'h0000) && (word != 16'hffff);
  assign error_sum      = error_count + word_errors;

  // SEARCH, LOCK AND COUNT
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history       <= '0;
      history_valid <= 1'b0;
      good_words    <= '0;
      bad_words     <= '0;
      locked        <= 1'b0;
      error_count   <= '0;
    end else if (!run) begin
      history       <= '0;
      history_valid <= 1'b0;
      good_words    <= '0;
      bad_words     <= '0;
      locked        <= 1'b0;
      error_count   <= '0;
    end else if (word_valid) begin
      if (!locked) begin
        // An all-zero history predicts zeros forever, so it never seeds the search.
        history       <= received_history;
        history_valid <= (received_history != '0);
        if (history_valid && word_errors == 0 && has_transition) begin
          good_words <= good_words + 1'b1;
          if (good_words == LOCK_WORDS - 1) locked <= 1'b1;
        end else begin
          good_words <= '0;
        end
        bad_words <= '0;
      end else begin
        history     <= predicted_history;
        error_count <= error_sum[16] ? 16'hffff : error_sum[15:0];
        if (word_errors != 0) begin
          bad_words <= bad_words + 1'b1;
          if (bad_words == LOSS_WORDS - 1) begin
            locked     <= 1'b0;
            good_words <= '0;
            bad_words  <= '0;
            history       <= received_history;
            history_valid <= (received_history != '0);
          end
        end else begin
          bad_words <= '0;
        end
      end
    end

endmodule
