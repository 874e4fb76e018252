// Digital part of the nitideye slice: word gearing, clock-recovery integral path, bring-up and checking.
module nitideye_logic
  import logic_pkg::*;
(
  input  logic        clk_div4,     // recovered word clock, 187.5 MHz
  input  logic        ref_clk,      // bench reference, 93.75 MHz
  input  logic        rst_n,        // asynchronous, active low
  input  logic [7:0]  dout,
  input  logic [7:0]  eout,
  input  logic        sd,           // signal detect, asynchronous
  output logic [4:0]  band,
  output logic [7:0]  fine,
  output logic        cdr_en,
  output logic [15:0] word,         // word[0] first in time
  output logic        word_valid,
  output logic        locked,
  output logic [3:0]  failure,
  input  logic [3:0]  reg_addr,
  input  logic        reg_write,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata
);

  logic div_rst_n;
  logic ref_rst_n;

  logic [7:0]  data_group;
  logic [7:0]  edge_group;
  logic [15:0] edge_word;

  logic        integral_enable;
  logic [7:0]  base_code;
  logic        vote_activity_div;
  logic        tracking_div;
  logic        check_mode_div;
  logic        checker_run;
  logic        checker_locked_div;
  logic [7:0]  error_total_div;

  logic        vote_activity;
  logic        tracking;
  logic        checker_locked;
  logic [15:0] snapshot;

  logic             signal_present;
  logic [11:0]      cycle_count;
  logic             watchdog_run;
  logic             watchdog_fault;
  logic [11:0]      watchdog_count;

  logic             enable;
  logic             restart;
  logic             check_mode;
  logic             auto_restart;
  logic             clear;
  logic             band_override_en;
  logic [4:0]       band_override;
  logic             fine_override_en;
  logic [7:0]       fine_override;
  command_t         command;
  logic             command_start;
  logic             abort;
  logic             acquire_done;
  failure_t         acquire_result;
  sequencer_state_t state;
  failure_t         failure_code;
  failure_t         first_failure;
  logic             loss;
  logic [7:0]       loss_count;
  logic [7:0]       attempts;
  logic [7:0]       fine_request;
  logic             fine_load;
  logic             fine_ready;

  // RESETS
  reset_sync div_reset (.clk(clk_div4), .rst_n(rst_n), .rst_n_sync(div_rst_n));
  reset_sync ref_reset (.clk(ref_clk),  .rst_n(rst_n), .rst_n_sync(ref_rst_n));

  // CLK_DIV4 DOMAIN
  gearbox gearbox (
    .clk(clk_div4), .rst_n(div_rst_n), .dout(dout), .eout(eout),
    .data_group(data_group), .edge_group(edge_group),
    .data_word(word), .edge_word(edge_word), .word_valid(word_valid)
  );

  cdr_integral integral (
    .clk(clk_div4), .rst_n(div_rst_n), .enable(integral_enable),
    .data_group(data_group), .edge_group(edge_group), .base_code(base_code),
    .fine(fine), .activity(vote_activity_div), .tracking(tracking_div)
  );

  prbs7_checker word_checker (
    .clk(clk_div4), .rst_n(div_rst_n), .run(checker_run), .word(word), .word_valid(word_valid),
    .locked(checker_locked_div), .error_total(error_total_div)
  );

  // CROSSINGS
  // cdr_en serves as the integral enable. The checker runs only with it and in check mode, so a
  // change of mode restarts its search and a mission-mode payload is never checked.
  sync_bit cdr_enable_sync (
    .clk(clk_div4), .rst_n(div_rst_n), .level(cdr_en), .level_sync(integral_enable)
  );
  sync_bit check_mode_sync (
    .clk(clk_div4), .rst_n(div_rst_n), .level(check_mode), .level_sync(check_mode_div)
  );
  assign checker_run = integral_enable && check_mode_div;

  sync_bit checker_locked_sync (
    .clk(ref_clk), .rst_n(ref_rst_n), .level(checker_locked_div), .level_sync(checker_locked)
  );
  sync_bit vote_activity_sync (
    .clk(ref_clk), .rst_n(ref_rst_n), .level(vote_activity_div), .level_sync(vote_activity)
  );
  sync_bit tracking_sync (
    .clk(ref_clk), .rst_n(ref_rst_n), .level(tracking_div), .level_sync(tracking)
  );

  // The base code reaches the fine register only through the handshake, and it does not move
  // while the integral path runs, so fine never carries a half-crossed code.
  cdc_word #(.WIDTH(8), .RESET_VALUE(8'd128)) fine_crossing (
    .source_clk(ref_clk), .source_rst_n(ref_rst_n), .source_load(fine_load),
    .source_data(fine_request), .source_ready(fine_ready),
    .target_clk(clk_div4), .target_rst_n(div_rst_n), .target_data(base_code)
  );

  cdc_word #(.WIDTH(16), .RESET_VALUE({8'd128, 8'd0})) status_crossing (
    .source_clk(clk_div4), .source_rst_n(div_rst_n), .source_load(1'b1),
    .source_data({fine, error_total_div}), .source_ready(),
    .target_clk(ref_clk), .target_rst_n(ref_rst_n), .target_data(snapshot)
  );

  // REF_CLK DOMAIN
  freq_acquire acquire (
    .clk(ref_clk), .rst_n(ref_rst_n), .div_clk(clk_div4), .div_rst_n(div_rst_n),
    .command(command), .command_start(command_start), .abort(abort),
    .band_override(band_override), .fine_override(fine_override),
    .band(band), .fine_code(fine_request), .fine_load(fine_load), .fine_ready(fine_ready),
    .done(acquire_done), .result(acquire_result), .cycle_count(cycle_count)
  );

  // The watchdog reads the same Gray count as the acquisition, which stands still when clk_div4
  // stops, while the levels synchronised from clk_div4 would hold their last values.
  assign watchdog_run = (state == STATE_CDR_ON) || (state == STATE_LOCKED);

  clock_watchdog watchdog (
    .clk(ref_clk), .rst_n(ref_rst_n), .run(watchdog_run), .cycle_count(cycle_count),
    .fault(watchdog_fault), .window_count(watchdog_count)
  );

  signal_filter signal_detect (
    .clk(ref_clk), .rst_n(ref_rst_n), .sd(sd), .present(signal_present)
  );

  sequencer sequencer (
    .clk(ref_clk), .rst_n(ref_rst_n), .enable(enable), .restart(restart),
    .check_mode(check_mode), .auto_restart(auto_restart), .clear(clear),
    .band_override_en(band_override_en), .fine_override_en(fine_override_en),
    .signal_present(signal_present), .checker_locked(checker_locked),
    .vote_activity(vote_activity), .tracking(tracking), .watchdog_fault(watchdog_fault),
    .command(command), .command_start(command_start), .abort(abort),
    .acquire_done(acquire_done), .acquire_result(acquire_result),
    .state(state), .cdr_en(cdr_en), .locked(locked), .failure(failure_code),
    .first_failure(first_failure), .loss(loss), .loss_count(loss_count), .attempts(attempts)
  );

  registers register_block (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .reg_addr(reg_addr), .reg_write(reg_write), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .enable(enable), .restart(restart),
    .band_override_en(band_override_en), .band_override(band_override),
    .fine_override_en(fine_override_en), .fine_override(fine_override),
    .check_mode(check_mode), .auto_restart(auto_restart), .clear(clear),
    .state(state), .locked(locked), .checker_locked(checker_locked),
    .vote_activity(vote_activity), .tracking(tracking), .signal_present(signal_present), .cdr_en(cdr_en),
    .failure(failure_code), .first_failure(first_failure), .loss(loss),
    .loss_count(loss_count), .attempts(attempts), .error_total(snapshot[7:0]),
    .watchdog_count(watchdog_count), .band(band), .fine(snapshot[15:8])
  );

  assign failure = failure_code;

endmodule
