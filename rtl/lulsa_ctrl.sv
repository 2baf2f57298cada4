module lulsa_ctrl
  import lulsa_pkg::*;
(
  input  logic                 clk_ref2,
  input  logic                 clk_fb2,
  input  logic                 rst_n,

  // register bus, CLK_REF2
  input  logic [1:0]           reg_addr,
  input  logic [15:0]          reg_wdata,
  input  logic                 reg_we,
  output logic [15:0]          reg_rdata,

  output logic                 en,
  output logic                 preset,
  output logic                 fll_en,
  output logic                 ss_en,
  output logic [BAND_BITS-1:0] band,
  output logic                 locked,
  output logic                 lol,
  output logic                 lor,
  output logic                 cal_fail
);

  // reset: asynchronous assertion, synchronous release in each domain
  logic [1:0] ref_reset, fb_reset;
  logic rst_ref_n, rst_fb_n;

  always_ff @(posedge clk_ref2 or negedge rst_n)
    if (!rst_n)
      ref_reset <= '0;
    else
      ref_reset <= {ref_reset[0], 1'b1};

  always_ff @(posedge clk_fb2 or negedge rst_n)
    if (!rst_n)
      fb_reset <= '0;
    else
      fb_reset <= {fb_reset[0], 1'b1};

  assign rst_ref_n = ref_reset[1];
  assign rst_fb_n = fb_reset[1];

  // register block
  logic enable, restart, band_override;
  logic [BAND_BITS-1:0] band_value;
  state_t state;
  logic lor_flag, lor_seen, lor_clear, feedback_moved, locked_state;
  logic [COUNT_BITS-1:0] count;

  regs u_regs (
    .clk(clk_ref2), .rst_n(rst_ref_n),
    .addr(reg_addr), .wdata(reg_wdata), .we(reg_we), .rdata(reg_rdata),
    .enable, .restart, .band_override, .band_value,
    .band, .locked(locked_state), .lol, .lor(lor_seen), .cal_fail, .state, .count
  );

  // loss of reference
  ref_monitor u_ref_monitor (
    .clk_ref2, .rst_ref_n, .clk_fb2, .rst_fb_n,
    .clear(lor_clear), .lor, .flag(lor_flag), .lor_seen, .feedback_moved
  );

  // feedback count
  logic counter_start, window_start, search_window_start, window_long, abort;
  logic busy, ready, dead, void_window, result_long;

  assign counter_start = window_start || search_window_start;

  fb_counter u_fb_counter (
    .clk_ref2, .rst_ref_n,
    .start(counter_start), .long_window(window_long), .abort,
    .busy, .ready, .dead, .count, .void_window, .result_long,
    .clk_fb2, .rst_fb_n, .lor
  );

  // lock detection
  logic detect_clear, valid, close, slow, good, bad;

  lock_detect u_lock_detect (
    .clk(clk_ref2), .rst_n(rst_ref_n), .clear(detect_clear),
    .ready, .void_window, .long_window(result_long), .count,
    .valid, .close, .slow, .good, .bad
  );

  // short windows in LOCKED, beside the long ones, so that an error of RELOCK_ERROR acts within two of them
  logic check_start, check_busy, check_ready, check_dead, check_void, check_slow, check_bad;
  logic [COUNT_BITS-1:0] check_count;
  logic unused_check_long, unused_check_valid, unused_check_close, unused_check_good;

  fb_counter u_check_counter (
    .clk_ref2, .rst_ref_n,
    .start(check_start), .long_window(1'b0), .abort,
    .busy(check_busy), .ready(check_ready), .dead(check_dead), .count(check_count),
    .void_window(check_void), .result_long(unused_check_long),
    .clk_fb2, .rst_fb_n, .lor
  );

  lock_detect u_check_detect (
    .clk(clk_ref2), .rst_n(rst_ref_n), .clear(detect_clear),
    .ready(check_ready), .void_window(check_void), .long_window(1'b0), .count(check_count),
    .valid(unused_check_valid), .close(unused_check_close), .slow(check_slow), .good(unused_check_good),
    .bad(check_bad)
  );

  // band search
  logic search_start, search_done, search_outside, search_ready;
  logic [BAND_BITS-1:0] search_band;

  assign search_ready = ready && state == S_SEARCH;

  band_search u_band_search (
    .clk(clk_ref2), .rst_n(rst_ref_n),
    .start(search_start), .busy, .ready(search_ready), .void_window, .count,
    .window_start(search_window_start), .band(search_band), .done(search_done), .outside(search_outside)
  );

  // sequencer
  logic fll_on, ss_on;

  sequencer u_sequencer (
    .clk(clk_ref2), .rst_n(rst_ref_n),
    .enable, .restart, .band_override, .band_value,
    .lor_seen, .lor_clear, .feedback_moved,
    .search_band, .search_done, .search_outside, .search_start,
    .busy, .dead, .valid, .close, .slow, .good, .bad,
    .window_start, .window_long, .abort, .detect_clear,
    .check_busy, .check_dead, .check_slow, .check_bad, .check_start,
    .state, .en, .preset, .fll_en(fll_on), .ss_en(ss_on), .band,
    .locked(locked_state), .lol, .cal_fail
  );

  // lor drops both pumps and locked at once through the flag, without waiting for the stopped CLK_REF2, and
  // the flag holds them low until HOLD
  assign fll_en = fll_on && !lor_flag;
  assign ss_en = ss_on && !lor_flag;
  assign locked = locked_state && !lor_flag;

endmodule
