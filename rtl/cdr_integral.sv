// Integral path of the clock recovery, from Alexander votes to the fine code.
module cdr_integral #(
  parameter int ACCUMULATOR_BITS = 14,
  parameter int SHIFT            = 6,     // 64 net votes move the fine code by one step
  parameter int ACTIVITY_WINDOW  = 256,   // clk_div4 cycles, 2048 bit pairs
  parameter int ACTIVITY_FLOOR   = 64,    // transitions a window, PRBS7 gives about 1000
  parameter int TRACK_STEPS      = 2,     // fine steps a tracked window may move, either way
  parameter int TRACK_WINDOWS    = 3      // tracked windows in a row before tracking is reported
) (
  input  logic       clk,          // clk_div4
  input  logic       rst_n,
  input  logic       enable,       // synchronised level from the sequencer
  input  logic [7:0] data_group,
  input  logic [7:0] edge_group,
  input  logic [7:0] base_code,    // from the fine loop, static while enable is high
  output logic [7:0] fine,
  output logic       activity,
  output logic       tracking      // the last TRACK_WINDOWS windows were all tracked
);

  localparam int HIGH_BITS = ACCUMULATOR_BITS - SHIFT;
  localparam logic signed [HIGH_BITS-1:0] HIGH_MAX = {1'b0, {(HIGH_BITS-1){1'b1}}};
  localparam logic signed [HIGH_BITS-1:0] HIGH_MIN = {1'b1, {(HIGH_BITS-1){1'b0}}};
  localparam logic signed [HIGH_BITS-1:0] HIGH_ONE = 1;
  localparam logic signed [3:0]           STEP_BOUND = TRACK_STEPS;
  localparam int                          TRACKED_BITS = $clog2(TRACK_WINDOWS + 1);
  localparam logic [TRACKED_BITS-1:0]     TRACKED_FULL = TRACK_WINDOWS;

  logic              last_data;      // dout[7] of the previous group
  logic              last_edge;      // eout[7] of the previous group
  logic        [7:0] pair_transition;
  logic        [7:0] pair_late;
  logic signed [3:0] vote_low;       // pairs 0 to 3
  logic signed [3:0] vote_high;      // pairs 4 to 7
  logic        [2:0] count_low;
  logic        [2:0] count_high;
  logic signed [4:0] net_vote;
  logic        [3:0] transitions;

  logic        [SHIFT-1:0]          accumulator_low;    // accumulator = high * 2^SHIFT + low
  logic signed [HIGH_BITS-1:0]      accumulator_high;
  logic signed [SHIFT+1:0]          low_sum;
  logic signed [4:0]                edge_sum;           // low three bits and the vote
  logic                             carry_up;
  logic                             carry_down;
  logic signed [HIGH_BITS-1:0]      high_up;            // accumulator_high + 1, kept beside it
  logic signed [HIGH_BITS-1:0]      high_down;          // accumulator_high - 1
  logic                             at_max;             // accumulator_high == HIGH_MAX
  logic                             at_min;             // accumulator_high == HIGH_MIN
  logic        [4:0]                sum_low;            // low halves of base and high, with carry
  logic        [3:0]                base_upper;
  logic signed [HIGH_BITS-5:0]      high_upper;
  logic signed [HIGH_BITS+2:0]      code_sum;

  logic [$clog2(ACTIVITY_WINDOW)-1:0] activity_cycle;
  logic [$clog2(ACTIVITY_FLOOR+9)-1:0]    activity_count;    // stops once it reaches the floor
  logic [$clog2(ACTIVITY_FLOOR+9)-1:0]    activity_next;
  logic                                    activity_reached;  // the last window reached the floor
  logic                                    window_done;

  logic              previous_transition;   // pair 7 of the previous group
  logic              previous_late;
  logic        [7:0] pair_reversed;         // pair and the pair before it both voted, with opposite signs
  logic        [7:0] pair_kept;             // both voted with the same sign
  logic        [2:0] reversed_low;
  logic        [2:0] reversed_high;
  logic        [2:0] kept_low;
  logic        [2:0] kept_high;
  logic        [3:0] reversed_group;
  logic        [3:0] kept_group;
  logic        [7:0] reversed_count;        // saturates
  logic        [9:0] kept_count;            // saturates
  logic        [1:0] high_before;           // low bits of the accumulator's high part a cycle ago
  logic              stepped_up;
  logic              stepped_down;
  logic signed [3:0] step_count;            // fine steps of the window, saturates at +-7
  logic              code_limited;          // fine code held at 0 or 255
  logic              end_seen;              // accumulator or fine code at an end in this window
  logic        [7:0] window_reversed;
  logic        [9:0] window_kept;
  logic signed [3:0] window_steps;
  logic              window_end_seen;
  logic              window_partial;        // enable rose inside the window
  logic              window_judged;         // window_tracked is new
  logic              window_tracked;
  logic [TRACKED_BITS-1:0] tracked_windows;

  // VOTES
  // Pair i is (dout[i], eout[i], dout[i+1]). The last pair of a group needs the next group's
  // dout[0], so it is counted one cycle later with the stored bits. Votes, their sum and the
  // accumulation in one cycle did not fit the clk_div4 period at the slow corner, so the pairs,
  // the sums of four pairs and the group's sum are each registered. These three cycles and the
  // two of the fine code's sum are small against the 64 votes that one fine step takes.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last_data       <= 1'b0;
      last_edge       <= 1'b0;
      pair_transition <= '0;
      pair_late       <= '0;
    end else begin
      last_data <= data_group[7];
      last_edge <= edge_group[7];
      for (int i = 0; i < 8; i++) begin
        pair_transition[i] <= ((i == 0) ? last_data : data_group[i-1]) != data_group[i];
        pair_late[i]       <= ((i == 0) ? last_edge : edge_group[i-1]) == data_group[i];
      end
    end

  function automatic logic signed [2:0] pair_vote(input logic transition, input logic late);
    if (!transition) return 3'sd0;
    return late ? 3'sd1 : -3'sd1;   // late raises the code
  endfunction

  function automatic logic signed [3:0] four_votes(input logic [3:0] transition, input logic [3:0] late);
    logic signed [2:0] first;
    logic signed [2:0] second;
    first  = pair_vote(transition[0], late[0]) + pair_vote(transition[1], late[1]);
    second = pair_vote(transition[2], late[2]) + pair_vote(transition[3], late[3]);
    return 4'(first) + 4'(second);
  endfunction

  function automatic logic [2:0] four_count(input logic [3:0] bits);
    logic [1:0] first;
    logic [1:0] second;
    first  = {1'b0, bits[0]} + {1'b0, bits[1]};
    second = {1'b0, bits[2]} + {1'b0, bits[3]};
    return {1'b0, first} + {1'b0, second};
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      vote_low    <= '0;
      vote_high   <= '0;
      count_low   <= '0;
      count_high  <= '0;
      net_vote    <= '0;
      transitions <= '0;
    end else begin
      vote_low    <= four_votes(pair_transition[3:0], pair_late[3:0]);
      vote_high   <= four_votes(pair_transition[7:4], pair_late[7:4]);
      count_low   <= four_count(pair_transition[3:0]);
      count_high  <= four_count(pair_transition[7:4]);
      net_vote    <= 5'(vote_low) + 5'(vote_high);
      transitions <= {1'b0, count_low} + {1'b0, count_high};
    end

  // ACCUMULATOR
  // The accumulator is held as a high part and an unsigned low part of SHIFT bits. A vote moves
  // the low part by 8 at most, so it carries at most one into the high part, and the high part is
  // the fine code's offset. The saturation at the ends of the 14-bit range is exactly that of a
  // single saturating register, with a short carry path in place of a 16-bit sum in the loop.
  // A carry needs the low part within 8 of an end, so it is decided from the three low bits and
  // the vote alone, which keeps the full sum out of the carry's path.
  assign low_sum    = $signed({2'b00, accumulator_low}) + net_vote;
  assign edge_sum   = $signed({2'b00, accumulator_low[2:0]}) + net_vote;
  assign carry_up   = (accumulator_low[SHIFT-1:3] == '1) && !edge_sum[4] && edge_sum[3];
  assign carry_down = (accumulator_low[SHIFT-1:3] == '0) && edge_sum[4];

  // The high part's neighbours and its end flags are kept in registers of their own, so the carry
  // only selects among them and no incrementer or comparison follows it in the loop.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      accumulator_low  <= '0;
      accumulator_high <= '0;
      high_up          <= HIGH_ONE;
      high_down        <= -HIGH_ONE;
      at_max           <= 1'b0;
      at_min           <= 1'b0;
    end else if (!enable) begin
      accumulator_low  <= '0;
      accumulator_high <= '0;
      high_up          <= HIGH_ONE;
      high_down        <= -HIGH_ONE;
      at_max           <= 1'b0;
      at_min           <= 1'b0;
    end else if (carry_up && at_max) begin
      accumulator_low  <= '1;
    end else if (carry_down && at_min) begin
      accumulator_low  <= '0;
    end else begin
      accumulator_low <= low_sum[SHIFT-1:0];
      if (carry_up) begin
        accumulator_high <= high_up;
        high_up          <= high_up + HIGH_ONE;
        high_down        <= accumulator_high;
        at_max           <= high_up == HIGH_MAX;
        at_min           <= 1'b0;
      end else if (carry_down) begin
        accumulator_high <= high_down;
        high_up          <= accumulator_high;
        high_down        <= high_down - HIGH_ONE;
        at_max           <= 1'b0;
        at_min           <= high_down == HIGH_MIN;
      end
    end

  // FINE CODE
  // The sum of the base code and the high part is formed in two registered halves and then limited
  // to the code range, which costs two more cycles. A single 11-bit sum in one cycle was mapped
  // to a ripple of carry cells that missed the slow corner.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sum_low    <= '0;
      base_upper <= '0;
      high_upper <= '0;
      code_sum   <= '0;
    end else begin
      sum_low    <= {1'b0, base_code[3:0]} + {1'b0, accumulator_high[3:0]};
      base_upper <= base_code[7:4];
      high_upper <= accumulator_high[HIGH_BITS-1:4];
      code_sum   <= {$signed({3'b000, base_upper}) + high_upper + $signed({6'b0, sum_low[4]}), sum_low[3:0]};
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                           fine <= 8'd128;
    else if (!enable)                     fine <= base_code;
    else if (code_sum[HIGH_BITS+2])       fine <= 8'd0;      // below 0
    else if (|code_sum[HIGH_BITS+1:8])    fine <= 8'd255;    // above 255
    else                                  fine <= code_sum[7:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) code_limited <= 1'b0;
    else        code_limited <= enable && (code_sum[HIGH_BITS+2] || (|code_sum[HIGH_BITS+1:8]));

  // VOTE ACTIVITY
  // Only the floor is ever compared, so the count stops adding once it gets there and needs no
  // more bits than the floor and one group. The window's result is taken one cycle after it ends.
  assign activity_next = (activity_count >= ($clog2(ACTIVITY_FLOOR+9))'(ACTIVITY_FLOOR))
                       ? activity_count : activity_count + ($clog2(ACTIVITY_FLOOR+9))'(transitions);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      activity_cycle   <= '0;
      activity_count   <= '0;
      activity_reached <= 1'b0;
      window_done      <= 1'b0;
      activity         <= 1'b0;
    end else begin
      activity_cycle <= activity_cycle + 1'b1;
      window_done    <= activity_cycle == '1;
      if (activity_cycle == '1) begin
        activity_reached <= activity_next >= ($clog2(ACTIVITY_FLOOR+9))'(ACTIVITY_FLOOR);
        activity_count   <= '0;
      end else begin
        activity_count <= activity_next;
      end
      if (window_done) activity <= activity_reached;
    end

  // TRACKING
  // A loop that tracks the data dithers about the crossing, so two votes in a row often differ
  // (about a third of adjacent vote pairs on PRBS7 and PRBS31 in lock). A loop that slips holds
  // each sign for about a quarter UI over its frequency error, and at +3 % on PRBS7 its net vote
  // and fine code stand still while it slips, so the net vote alone cannot show it. A window is
  // tracked when the fine code moved by at most TRACK_STEPS, neither the accumulator nor the fine
  // code reached an end, and at least one adjacent vote pair in five reversed.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      previous_transition <= 1'b0;
      previous_late       <= 1'b0;
      pair_reversed       <= '0;
      pair_kept           <= '0;
    end else begin
      previous_transition <= pair_transition[7];
      previous_late       <= pair_late[7];
      for (int i = 0; i < 8; i++) begin
        pair_reversed[i] <= pair_transition[i] && ((i == 0) ? previous_transition : pair_transition[i-1])
                         && (pair_late[i] != ((i == 0) ? previous_late : pair_late[i-1]));
        pair_kept[i]     <= pair_transition[i] && ((i == 0) ? previous_transition : pair_transition[i-1])
                         && (pair_late[i] == ((i == 0) ? previous_late : pair_late[i-1]));
      end
    end

  // The high part moves by one step at most a cycle, so its two low bits tell a step and its
  // sign. Reading them keeps the step count off the carry, the slow corner's longest path.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reversed_low   <= '0;
      reversed_high  <= '0;
      kept_low       <= '0;
      kept_high      <= '0;
      reversed_group <= '0;
      kept_group     <= '0;
      high_before    <= '0;
      stepped_up     <= 1'b0;
      stepped_down   <= 1'b0;
    end else begin
      reversed_low   <= four_count(pair_reversed[3:0]);
      reversed_high  <= four_count(pair_reversed[7:4]);
      kept_low       <= four_count(pair_kept[3:0]);
      kept_high      <= four_count(pair_kept[7:4]);
      reversed_group <= {1'b0, reversed_low} + {1'b0, reversed_high};
      kept_group     <= {1'b0, kept_low} + {1'b0, kept_high};
      high_before    <= accumulator_high[1:0];
      stepped_up     <= enable && accumulator_high[1:0] == high_before + 2'd1;
      stepped_down   <= enable && accumulator_high[1:0] == high_before - 2'd1;
    end

  // The counts are taken at the last cycle of the window and start again from zero, so the
  // votes of that one cycle are left out.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reversed_count  <= '0;
      kept_count      <= '0;
      step_count      <= '0;
      end_seen        <= 1'b0;
      window_reversed <= '0;
      window_kept     <= '0;
      window_steps    <= '0;
      window_end_seen <= 1'b0;
    end else if (!enable || activity_cycle == '1) begin
      reversed_count  <= '0;
      kept_count      <= '0;
      step_count      <= '0;
      end_seen        <= 1'b0;
      window_reversed <= reversed_count;
      window_kept     <= kept_count;
      window_steps    <= step_count;
      window_end_seen <= end_seen;
    end else begin
      reversed_count <= (reversed_count > 8'd247) ? 8'd255 : reversed_count + 8'(reversed_group);
      kept_count     <= (kept_count > 10'd1015) ? 10'd1023 : kept_count + 10'(kept_group);
      if (stepped_up && !stepped_down && step_count != 4'sd7)       step_count <= step_count + 4'sd1;
      else if (stepped_down && !stepped_up && step_count != -4'sd7) step_count <= step_count - 4'sd1;
      end_seen <= end_seen || at_max || at_min || code_limited;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      window_partial  <= 1'b1;
      window_judged   <= 1'b0;
      window_tracked  <= 1'b0;
      tracked_windows <= '0;
      tracking        <= 1'b0;
    end else if (!enable) begin
      window_partial  <= 1'b1;
      window_judged   <= 1'b0;
      window_tracked  <= 1'b0;
      tracked_windows <= '0;
      tracking        <= 1'b0;
    end else begin
      window_judged <= window_done && !window_partial;
      if (window_done) begin
        window_partial <= 1'b0;
        window_tracked <= !window_end_seen
                       && (window_steps <= STEP_BOUND) && (window_steps >= -STEP_BOUND)
                       && (window_reversed >= window_kept[9:2]);
      end
      if (window_judged) begin
        if (!window_tracked)                     tracked_windows <= '0;
        else if (tracked_windows != TRACKED_FULL) tracked_windows <= tracked_windows + 1'b1;
      end
      tracking <= tracked_windows == TRACKED_FULL && !(window_judged && !window_tracked);
    end

endmodule
