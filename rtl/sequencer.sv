// Bring-up sequencer of the slice, with a time-out and a failure code in every state and a restart after a loss.
module sequencer
  import logic_pkg::*;
(
  input  logic             clk,                // ref_clk
  input  logic             rst_n,
  input  logic             enable,
  input  logic             restart,            // one cycle
  input  logic             check_mode,         // the checker's lock gates LOCKED too
  input  logic             auto_restart,
  input  logic             clear,              // one cycle, clears the counts and the first failure
  input  logic             band_override_en,
  input  logic             fine_override_en,
  input  logic             signal_present,     // filtered signal detect
  input  logic             checker_locked,     // synchronised from clk_div4
  input  logic             vote_activity,      // synchronised from clk_div4
  input  logic             tracking,           // synchronised from clk_div4
  input  logic             watchdog_fault,     // one cycle
  output command_t         command,
  output logic             command_start,
  output logic             abort,
  input  logic             acquire_done,
  input  failure_t         acquire_result,
  output sequencer_state_t state,
  output logic             cdr_en,
  output logic             locked,
  output failure_t         failure,            // cause of the last failure, until the next lock
  output failure_t         first_failure,      // first cause since the last clear
  output logic             loss,               // one cycle, as LOCKED ends on lost evidence
  output logic [7:0]       loss_count,
  output logic [7:0]       attempts            // bring-ups started since the last clear
);

  // TIME LIMITS, REFERENCE CYCLES
  // Each limit is about twice the normal stay: ring check 80, band search 450, fine loop 1420.
  localparam int START_CYCLES      = 16;
  localparam int RING_CHECK_LIMIT  = 256;
  localparam int BAND_LIMIT        = 1024;
  localparam int FINE_LIMIT        = 3072;
  localparam int CDR_LIMIT         = 1024;    // 10.9 us for the signal, activity and checker
  localparam int TRACK_LIMIT       = 2048;    // 21.8 us for the integral path to pull in 1 %
  localparam int STABLE_CYCLES     = 128;     // evidence held for 1.4 us
  localparam int HOLD_CYCLES       = 256;     // four watchdog windows before a restart
  localparam int MODE_SETTLE       = 15;      // cycles after a mode change before the checker's lock is read

  logic [11:0] state_timer;
  logic [7:0]  stable_count;
  logic        lock_evidence;
  logic        checker_evidence;
  logic        failed_now;         // the cycle after a failure is taken
  failure_t    missing;
  logic        evidence_missing;   // signal, activity or checker, which the CDR_ON limit judges
  logic        mode_before;
  logic [3:0]  mode_age;           // cycles since check_mode last changed, saturates
  logic        checker_armed;      // the checker has locked since LOCKED began or the mode changed

  // CHECKER EVIDENCE
  // CDR_ON needs the checker's lock in check mode. A link switched to check mode while LOCKED
  // keeps LOCKED while the checker acquires, and loses it only when a lock that the checker has
  // reached since then goes. The synchronised lock is ignored for a few cycles after a change of
  // mode, because it still shows the checker as it was before.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode_before   <= 1'b0;
      mode_age      <= '0;
      checker_armed <= 1'b0;
    end else begin
      mode_before <= check_mode;
      if (check_mode != mode_before) mode_age <= '0;
      else if (mode_age != 4'(MODE_SETTLE)) mode_age <= mode_age + 1'b1;
      if (!check_mode || check_mode != mode_before || state != STATE_LOCKED)
        checker_armed <= (state == STATE_CDR_ON) && check_mode && lock_evidence;
      else if (checker_locked && mode_age == 4'(MODE_SETTLE))
        checker_armed <= 1'b1;
    end

  assign checker_evidence = !check_mode || checker_locked
                         || (state == STATE_LOCKED && !checker_armed);
  assign lock_evidence    = signal_present && vote_activity && checker_evidence && tracking;

  // The first piece of evidence missing names the failure.
  always_comb
    if (!signal_present)        missing = FAILURE_NO_SIGNAL;
    else if (!vote_activity)    missing = FAILURE_STATIC;
    else if (!checker_evidence) missing = FAILURE_CHECKER;
    else if (!tracking)         missing = FAILURE_TRACKING;
    else                        missing = FAILURE_NONE;

  assign evidence_missing = !signal_present || !vote_activity || !checker_evidence;

  // Both levels leave the reference domain, so they come from flops and never from a state decode.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cdr_en <= 1'b0;
      locked <= 1'b0;
    end else begin
      cdr_en <= (state == STATE_CDR_ON) || (state == STATE_LOCKED);
      locked <= (state == STATE_LOCKED);
    end

  // EVIDENCE COUNTS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      attempts      <= '0;
      loss_count    <= '0;
      first_failure <= FAILURE_NONE;
    end else if (clear) begin
      attempts      <= '0;
      loss_count    <= '0;
      first_failure <= FAILURE_NONE;
    end else begin
      if (state == STATE_START && state_timer == '0 && attempts != '1) attempts <= attempts + 1'b1;
      if (loss && loss_count != '1)                                     loss_count <= loss_count + 1'b1;
      if (failed_now && first_failure == FAILURE_NONE)                  first_failure <= failure;
    end

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= STATE_START;
      state_timer   <= '0;
      stable_count  <= '0;
      command       <= COMMAND_NONE;
      command_start <= 1'b0;
      abort         <= 1'b0;
      failure       <= FAILURE_NONE;
      failed_now    <= 1'b0;
      loss          <= 1'b0;
    end else begin
      command_start <= 1'b0;
      abort         <= 1'b0;
      failed_now    <= 1'b0;
      loss          <= 1'b0;
      state_timer   <= state_timer + 1'b1;

      if (!enable) begin
        state       <= STATE_DISABLED;
        abort       <= 1'b1;
        state_timer <= '0;
      end else if (restart || state == STATE_DISABLED) begin
        state       <= STATE_START;
        abort       <= 1'b1;
        failure     <= FAILURE_NONE;
        state_timer <= '0;
      end else begin
        case (state)
          STATE_START:
            if (state_timer == 12'(START_CYCLES - 1)) begin
              issue(COMMAND_CHECK_RING, STATE_RING_CHECK);
            end

          STATE_RING_CHECK:
            if (acquire_done) begin
              if (acquire_result != FAILURE_NONE) fail(acquire_result);
              else if (band_override_en)          issue(COMMAND_SET_BAND, STATE_BAND);
              else                                issue(COMMAND_SEARCH, STATE_BAND);
            end else if (state_timer == 12'(RING_CHECK_LIMIT)) begin
              fail(FAILURE_NO_COUNT);
            end

          STATE_BAND:
            if (acquire_done) begin
              if (acquire_result != FAILURE_NONE) fail(acquire_result);
              else if (fine_override_en)          issue(COMMAND_SET_FINE, STATE_FINE);
              else                                issue(COMMAND_TUNE_FINE, STATE_FINE);
            end else if (state_timer == 12'(BAND_LIMIT)) begin
              fail(FAILURE_TIME_OUT);
            end

          STATE_FINE:
            if (acquire_done) begin
              if (acquire_result != FAILURE_NONE) fail(acquire_result);
              else begin
                state        <= STATE_CDR_ON;
                state_timer  <= '0;
                stable_count <= '0;
              end
            end else if (state_timer == 12'(FINE_LIMIT)) begin
              fail(FAILURE_TIME_OUT);
            end

          STATE_CDR_ON: begin
            stable_count <= lock_evidence ? stable_count + 1'b1 : '0;
            if (watchdog_fault) begin
              fail(FAILURE_CLOCK);
            end else if (lock_evidence && stable_count == 8'(STABLE_CYCLES - 1)) begin
              state       <= STATE_LOCKED;
              state_timer <= '0;
              failure     <= FAILURE_NONE;
            end else if ((state_timer == 12'(CDR_LIMIT) && evidence_missing)
                         || state_timer == 12'(TRACK_LIMIT)) begin
              fail(failure_t'(missing == FAILURE_NONE ? FAILURE_TIME_OUT : missing));
            end
          end

          // LOCKED has no time limit, it ends only when the evidence of lock is gone.
          STATE_LOCKED:
            if (watchdog_fault || !lock_evidence) begin
              fail(failure_t'(watchdog_fault ? FAILURE_CLOCK : missing));
              loss <= 1'b1;
            end

          // A failure is held for a few watchdog windows, then the bring-up starts again unless
          // automatic restart is off.
          STATE_FAILED:
            if (auto_restart && state_timer >= 12'(HOLD_CYCLES - 1)) begin
              state       <= STATE_START;
              abort       <= 1'b1;
              state_timer <= '0;
            end

          default: state_timer <= state_timer;
        endcase
      end
    end

  task automatic issue(input command_t next_command, input sequencer_state_t next_state);
    command       <= next_command;
    command_start <= 1'b1;
    state         <= next_state;
    state_timer   <= '0;
  endtask

  task automatic fail(input failure_t code);
    failure     <= code;
    failed_now  <= 1'b1;
    state       <= STATE_FAILED;
    abort       <= 1'b1;
    state_timer <= '0;
  endtask

endmodule
