`timescale 1ns / 1fs

// closed-loop testbench of lulsa_ctrl; +case=NAME picks the case, +table=FILE the tuning table and
// +vsearch=VOLTS the search level of the same corner
module lulsa_tb;
  import lulsa_pkg::*;

  localparam real REF_HALF = 4.0;
  localparam real TARGET_HZ = 4.0e9;

  logic ref_clk = 1'b0;
  logic clk_ref2 = 1'b0;
  logic rst_n;
  logic [1:0] reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic en, preset, fll_en, ss_en, locked, lol, lor, cal_fail;
  logic [2:0] band;
  logic clk_fb2;

  lulsa_ctrl dut (
    .clk_ref2, .clk_fb2, .rst_n,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .en, .preset, .fll_en, .ss_en, .band, .locked, .lol, .lor, .cal_fail
  );

  vco_model vco (
    .ref_clk, .en, .preset, .fll_en, .ss_en, .band, .clk_fb2
  );

  // reference: 125 MHz with a real start phase; the divide-by-2 that makes CLK_REF2 keeps its state while
  // rising edges are missing
  real ref_start = 1.3;
  bit ref_gate = 1'b1;
  real ref_stop_time = -1.0;
  real return_time = -1.0;

  initial begin
    #(ref_start);
    forever begin
      #(REF_HALF);
      if (ref_gate) begin
        ref_clk = 1'b1;
        clk_ref2 = !clk_ref2;
      end
      #(REF_HALF);
      ref_clk = 1'b0;
    end
  end

  // time of the next rising reference edge
  function automatic real next_ref_edge();
    real period, t;
    period = 2.0 * REF_HALF;
    t = $realtime - ref_start - REF_HALF;
    return ref_start + REF_HALF + ($floor(t / period) + 1.0) * period;
  endfunction

  // stops the reference from its next rising edge for a number of its cycles
  task automatic drop_reference(input int cycles);
    real edge_time;
    edge_time = next_ref_edge();
    #(edge_time - $realtime - 1.0);
    ref_gate = 1'b0;
    ref_stop_time = edge_time;
    return_time = edge_time + cycles * 2.0 * REF_HALF;
    #(cycles * 2.0 * REF_HALF);
    ref_gate = 1'b1;
  endtask

  // a reference that stops, then returns in bursts of a few rising edges, each burst followed by the same stop,
  // and then for good
  task automatic stutter(input int returns, input int edges, input int gap);
    drop_reference(gap);
    repeat (returns) begin
      repeat (edges) @(posedge ref_clk);
      #1.0;
      drop_reference(gap);
    end
  endtask

  // bookkeeping
  string case_name;
  int failures = 0;
  int checks = 0;

  task automatic check(input bit condition, input string what);
    checks = checks + 1;
    if (!condition) begin
      failures = failures + 1;
      $display("check %s: FAIL at %0.1f ns: %s", case_name, $realtime, what);
    end
  endtask

  state_t state;
  assign state = dut.u_sequencer.state;

  int hold_entries = 0, fll_rises = 0, lol_rises = 0, lor_rises = 0, locked_falls = 0, locked_rises = 0, ss_rises = 0;
  int hold_cycles = 0, cal_fail_rises = 0;
  real ss_fall_time = -1.0, fll_fall_time = -1.0, fll_rise_time = -1.0, ss_rise_time = -1.0;
  real locked_fall_time = -1.0, locked_rise_time = -1.0, lor_rise_time = -1.0, hold_time = -1.0;
  int handover_errors = 0;
  real worst_ss_delay = 0.0, worst_fll_delay = 0.0, worst_locked_delay = 0.0;
  int fll_stops = 0;
  int ss_stops = 0;
  int locked_stops = 0;

  always @(state)
    if (state == S_HOLD) begin
      hold_entries++;
      hold_time = $realtime;
      hold_cycles = 0;
    end

  // CLK_REF2 cycles in the present HOLD, counted on the state before each edge
  always @(posedge clk_ref2)
    if (state == S_HOLD)
      hold_cycles++;
  always @(posedge cal_fail)
    if (rst_n)
      cal_fail_rises++;

  always @(posedge fll_en) begin
    fll_rises++;
    fll_rise_time = $realtime;
  end
  always @(negedge fll_en) fll_fall_time = $realtime;
  always @(posedge ss_en) begin
    ss_rises++;
    ss_rise_time = $realtime;
  end
  always @(negedge ss_en) ss_fall_time = $realtime;
  always @(posedge lol) lol_rises++;
  always @(posedge lor) begin
    lor_rises++;
    lor_rise_time = $realtime;
  end
  always @(negedge locked)
    if (rst_n) begin
      locked_falls++;
      locked_fall_time = $realtime;
    end
  always @(posedge locked)
    if (rst_n) begin
      locked_rises++;
      locked_rise_time = $realtime;
    end

  // locked is high in LOCKED alone, and never rises on the entry into LOCKED
  int locked_outside = 0, quick_locks = 0;

  always @(negedge clk_ref2)
    if (dut.rst_ref_n === 1'b1 && locked === 1'b1 && state != S_LOCKED)
      locked_outside++;

  always @(posedge clk_ref2) begin : lock_kind
    state_t from;
    logic was;
    from = state;
    was = dut.locked_state;
    #0.01;
    if (dut.rst_ref_n === 1'b1 && was === 1'b0 && dut.locked_state === 1'b1 && from != S_LOCKED)
      quick_locks++;
  end

  // every change of state must be one that the sequencer is designed to make
  function automatic bit legal_change(input state_t from, input state_t to);
    if (to == S_IDLE || to == S_STARTUP)
      return 1'b1;
    case (from)
      S_STARTUP:         return to == S_SEARCH || to == S_PRESET || to == S_HOLD;
      S_SEARCH:          return to == S_FLL || to == S_FAIL || to == S_HOLD;
      S_PRESET:          return to == S_FLL || to == S_HOLD;
      S_FLL:             return to == S_SETTLE || to == S_PRESET || to == S_FAIL || to == S_HOLD;
      S_SETTLE:          return to == S_TRACK || to == S_HOLD;
      S_TRACK, S_RELOCK: return to == S_LOCKED || to == S_FLL || to == S_PRESET || to == S_FAIL || to == S_HOLD;
      S_LOCKED:          return to == S_FLL || to == S_PRESET || to == S_FAIL || to == S_HOLD;
      S_HOLD:            return to == S_SEARCH || to == S_PRESET || to == S_FLL || to == S_RELOCK || to == S_FAIL;
      default:           return 1'b0;
    endcase
  endfunction

  int illegal_changes = 0;
  state_t last_state = S_IDLE, fail_from = S_IDLE;

  always @(state) begin
    if (dut.rst_ref_n === 1'b1 && !legal_change(last_state, state)) begin
      illegal_changes++;
      $display("note %s: state %0d to %0d at %0.1f ns", case_name, last_state, state, $realtime);
    end
    if (state == S_FAIL)
      fail_from = last_state;
    last_state = state;
  end

  // at handover FLL_EN must fall on the edge at which SS_EN rises
  int handovers = 0;
  int band_handovers [0:7];

  always @(posedge ss_en) begin : handover
    real rise;
    rise = $realtime;
    #0.01;
    if (state == S_TRACK) begin
      handovers++;
      band_handovers[band]++;
      if (fll_fall_time != rise)
        handover_errors++;
    end
  end

  // window counts as returned to the sequencer
  int count_log [0:255];
  int band_log [0:255];
  int count_entries = 0;

  always @(posedge clk_ref2)
    if (dut.u_fb_counter.ready && !dut.u_fb_counter.void_window && count_entries < 256) begin
      count_log[count_entries] = dut.u_fb_counter.count;
      band_log[count_entries] = band;
      count_entries++;
    end

  // latencies that the loop model takes from the logic, in CLK_REF2 cycles: PRESET's rise to the search's
  // first window request, a window's close to its count's return, the return to the next request in the
  // same state (in the search and elsewhere), and the first returning reference edge to SS_EN's rise
  localparam real CLK_REF2_NS = 4.0 * REF_HALF;
  // a window's close to the next request, at most
  localparam int HANDSHAKE_LIMIT = 7;
  // LOCKED to locked, at most: the window in flight dropped on the entry and handed back, the first long window
  // and its count's return, lock_detect's and the sequencer's registers, and one cycle for the sampling here
  localparam real LOCK_PROOF_NS = (LONG_WINDOW_CYCLES + 2 * HANDSHAKE_LIMIT + 3) * CLK_REF2_NS;
  // a cold start to locked, with room for one more FLL run
  localparam real START_LOCK_NS = 14000.0 + LOCK_PROOF_NS;
  localparam int LATENCIES = 5;
  localparam int FIRST_WINDOW = 0, COUNT_RETURN = 1, ISSUE = 2, SEARCH_ISSUE = 3, HOLD = 4;
  string latency_names [0:LATENCIES-1];
  real latency_min [0:LATENCIES-1];
  real latency_max [0:LATENCIES-1];
  int latency_count [0:LATENCIES-1];

  initial begin
    latency_names[FIRST_WINDOW] = "first_window";
    latency_names[COUNT_RETURN] = "count_return";
    latency_names[ISSUE] = "issue";
    latency_names[SEARCH_ISSUE] = "search_issue";
    latency_names[HOLD] = "hold";
    for (int kind = 0; kind < LATENCIES; kind++) begin
      latency_min[kind] = 1.0e9;
      latency_max[kind] = -1.0;
      latency_count[kind] = 0;
    end
  end
  int holds_timed = 0;

  // a span that a reference stop falls in is left out, since the stop adds time but no CLK_REF2 cycle
  task automatic note_latency(input int kind, input real from_time, input real to_time);
    real cycles;
    if (ref_stop_time > from_time && ref_stop_time < to_time)
      return;
    cycles = (to_time - from_time) / CLK_REF2_NS;
    latency_count[kind]++;
    if (cycles < latency_min[kind])
      latency_min[kind] = cycles;
    if (cycles > latency_max[kind])
      latency_max[kind] = cycles;
  endtask

  real preset_rise_time = -1.0, request_fall_time = -1.0, ready_time = -1.0;
  bit search_waiting = 1'b0, count_returned = 1'b0;
  int state_changes = 0, changes_at_ready = -1;

  always @(state) state_changes++;

  always @(posedge preset) begin
    preset_rise_time = $realtime;
    search_waiting = 1'b1;
  end
  always @(negedge preset) search_waiting = 1'b0;

  always @(negedge dut.u_fb_counter.request) begin
    request_fall_time = $realtime;
    count_returned = 1'b0;
  end

  always @(posedge dut.u_fb_counter.ready) begin
    note_latency(COUNT_RETURN, request_fall_time, $realtime);
    ready_time = $realtime;
    changes_at_ready = state_changes;
    count_returned = 1'b1;
  end

  real check_request_fall_time = -1.0, check_ready_time = -1.0;
  bit check_returned = 1'b0;
  int check_changes_at_ready = -1;

  always @(negedge dut.u_check_counter.request) begin
    check_request_fall_time = $realtime;
    check_returned = 1'b0;
  end

  always @(posedge dut.u_check_counter.ready) begin
    note_latency(COUNT_RETURN, check_request_fall_time, $realtime);
    check_ready_time = $realtime;
    check_changes_at_ready = state_changes;
    check_returned = 1'b1;
  end

  always @(posedge dut.u_check_counter.request) begin
    if (check_returned && check_changes_at_ready == state_changes && state == S_LOCKED)
      note_latency(ISSUE, check_ready_time, $realtime);
    check_returned = 1'b0;
  end

  always @(posedge dut.u_fb_counter.request) begin
    if (search_waiting && state == S_SEARCH)
      note_latency(FIRST_WINDOW, preset_rise_time, $realtime);
    else if (count_returned && changes_at_ready == state_changes && state == S_SEARCH)
      note_latency(SEARCH_ISSUE, ready_time, $realtime);
    else if (count_returned && changes_at_ready == state_changes
             && (state == S_FLL || state == S_TRACK || state == S_LOCKED || state == S_RELOCK))
      note_latency(ISSUE, ready_time, $realtime);
    search_waiting = 1'b0;
    count_returned = 1'b0;
  end

  task automatic time_hold();
    if (ss_rise_time > return_time) begin
      holds_timed++;
      note_latency(HOLD, return_time, ss_rise_time);
    end
  endtask

  // bus
  task automatic reg_write(input logic [1:0] address, input logic [15:0] data);
    @(negedge clk_ref2);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge clk_ref2);
    reg_we = 1'b0;
  endtask

  task automatic reg_read(input logic [1:0] address, output logic [15:0] data);
    @(negedge clk_ref2);
    reg_addr = address;
    @(negedge clk_ref2);
    @(negedge clk_ref2);
    data = reg_rdata;
  endtask

  // waits for a condition, up to a time limit in ns; from the main thread only
  real wait_limit;

  `define WAIT_FOR(condition, limit) \
    begin \
      wait_limit = $realtime + (limit); \
      while (!(condition) && $realtime < wait_limit) #2.0; \
    end

  real reset_time = 0.0;

  task automatic reset_pulse();
    reset_time = $realtime;
    rst_n = 1'b0;
    #100.0;
    rst_n = 1'b1;
  endtask

  function automatic bit outputs_low();
    return en === 1'b0 && preset === 1'b0 && fll_en === 1'b0 && ss_en === 1'b0 && band === 3'd0
           && locked === 1'b0 && lol === 1'b0 && lor === 1'b0 && cal_fail === 1'b0;
  endfunction

  function automatic bit outputs_known();
    logic [26:0] outputs;
    outputs = {en, preset, fll_en, ss_en, band, locked, lol, lor, cal_fail, reg_rdata};
    return (^outputs) !== 1'bx;
  endfunction

  // band that the search should pick: the highest whose frequency at VSEARCH is not above the target
  function automatic int expected_band();
    int b;
    expected_band = 0;
    for (b = 0; b < 8; b++)
      if (vco.table_n[b] > 1 && band_at_vsearch(b) <= TARGET_HZ)
        expected_band = b;
  endfunction

  function automatic real band_at_vsearch(input int b);
    int i, n;
    n = vco.table_n[b];
    for (i = 1; i < n; i++)
      if (vco.vsearch <= vco.table_v[b * vco.POINTS + i])
        return vco.table_f[b * vco.POINTS + i - 1] + (vco.vsearch - vco.table_v[b * vco.POINTS + i - 1])
               * (vco.table_f[b * vco.POINTS + i] - vco.table_f[b * vco.POINTS + i - 1])
               / (vco.table_v[b * vco.POINTS + i] - vco.table_v[b * vco.POINTS + i - 1]);
    return vco.table_f[b * vco.POINTS + n - 1];
  endfunction

  // cold start to LOCKED within limit_us, and to locked after the first long window there, with the checks
  // every start must pass
  real locked_state_us = 0.0;

  task automatic cold_start(input real limit_us, output real lock_us);
    real start;
    start = $realtime;
    reset_pulse();
    `WAIT_FOR(state == S_LOCKED || cal_fail === 1'b1, limit_us * 1000.0)
    locked_state_us = ($realtime - start) / 1000.0;
    check(state == S_LOCKED, $sformatf("no LOCKED within %0.1f us (state %0d, band %0d)", limit_us, state, band));
    check(locked === 1'b0, "locked on the entry into LOCKED");
    `WAIT_FOR(locked === 1'b1 || cal_fail === 1'b1, LOCK_PROOF_NS)
    lock_us = ($realtime - start) / 1000.0;
    check(locked === 1'b1, $sformatf("no locked within a long window of LOCKED (state %0d, band %0d)", state, band));
    check(cal_fail === 1'b0, "cal_fail on a tunable oscillator");
  endtask

  // the loop is locked in phase
  task automatic check_phase(input real limit_ps);
    real worst;
    int i;
    worst = 0.0;
    for (i = 0; i < 40; i++) begin
      @(posedge ref_clk);
      #0.1;
      if ((vco.last_error < 0.0 ? -vco.last_error : vco.last_error) * 250.0 > worst)
        worst = (vco.last_error < 0.0 ? -vco.last_error : vco.last_error) * 250.0;
    end
    check(worst < limit_ps, $sformatf("phase error %0.2f ps in lock", worst));
  endtask

  // time that locked stays low after a dropout from lock, from the first returning reference edge
  int locked_returns = 0;
  real locked_low_least = 1.0e9, locked_low_latest = 0.0;

  task automatic note_locked_return();
    real low;
    low = (locked_rise_time - return_time) / 1000.0;
    locked_returns++;
    if (low < locked_low_least)
      locked_low_least = low;
    if (low > locked_low_latest)
      locked_low_latest = low;
  endtask

  // locked back after a dropout from lock that returned in phase: through RELOCK, with no FLL run and no lol,
  // and only after a good long window. Without relock_to_locked the check ends in LOCKED, before that window.
  bit relock_to_locked = 1'b1;

  task automatic check_relock(input state_t interrupted, input int flls, input int lols);
    if (!relock_to_locked) begin
      `WAIT_FOR(state == S_LOCKED, 4000.0)
      check(state == S_LOCKED && locked === 1'b0, $sformatf("not back in LOCKED after a dropout in state %0d",
            interrupted));
      check(fll_rises == flls, "FLL_EN rose after a return in phase from lock");
      check(lol_rises == lols, "lol after a return in phase");
      return;
    end
    `WAIT_FOR(locked === 1'b1, 2.0 * LONG_WINDOW_CYCLES * CLK_REF2_NS)
    check(locked === 1'b1 && state == S_LOCKED, $sformatf("locked not back after a dropout in state %0d", interrupted));
    check(fll_rises == flls, "FLL_EN rose after a return in phase from lock");
    check(lol_rises == lols, "lol after a return in phase");
    if (locked === 1'b1) begin
      check(locked_rise_time - ss_rise_time >= LONG_WINDOW_CYCLES * CLK_REF2_NS,
            $sformatf("locked rose %0.2f us after SS_EN, less than a long window",
                      (locked_rise_time - ss_rise_time) / 1000.0));
      note_locked_return();
    end
  endtask

  // a dropout in the state the sequencer is in now; the reference returns in phase
  task automatic dropout_here(input int cycles, input real leak_volts);
    state_t interrupted, resumed;
    int holds, flls, lols;
    bit ss_was, fll_was, locked_was;
    real stop;
    interrupted = state;
    holds = hold_entries;
    flls = fll_rises;
    lols = lol_rises;
    fork
      drop_reference(cycles);
      begin
        #(next_ref_edge() - $realtime - 0.5);
        ss_was = ss_en;
        fll_was = fll_en;
        locked_was = locked;
        stop = next_ref_edge();
        #150.0;
        if (ss_was)
          ss_stops++;
        if (ss_was && ss_fall_time - stop > worst_ss_delay)
          worst_ss_delay = ss_fall_time - stop;
        if (ss_was)
          check(ss_en === 1'b0 && ss_fall_time - stop <= 100.0,
                $sformatf("SS_EN fell %0.1f ns after the stop in state %0d", ss_fall_time - stop, interrupted));
        if (fll_was)
          fll_stops++;
        if (fll_was && fll_fall_time - stop > worst_fll_delay)
          worst_fll_delay = fll_fall_time - stop;
        if (fll_was)
          check(fll_en === 1'b0 && fll_fall_time - stop <= 100.0,
                $sformatf("FLL_EN fell %0.1f ns after the stop in state %0d", fll_fall_time - stop, interrupted));
        if (locked_was)
          locked_stops++;
        if (locked_was && locked_fall_time - stop > worst_locked_delay)
          worst_locked_delay = locked_fall_time - stop;
        if (locked_was)
          check(locked === 1'b0 && locked_fall_time - stop <= 100.0,
                $sformatf("locked fell %0.1f ns after the stop in state %0d", locked_fall_time - stop, interrupted));
        check(lor === 1'b1, "lor not raised during the dropout");
        if (leak_volts != 0.0) begin
          vco.advance();
          vco.vctrl = vco.vctrl + leak_volts;
          vco.vc1 = vco.vc1 + leak_volts;
        end
      end
    join
    `WAIT_FOR(state != S_HOLD && (hold_entries > holds || interrupted == S_HOLD), 2000.0)
    resumed = state;
    if (resumed == S_RELOCK)
      time_hold();
    if (interrupted != S_HOLD)
      check(hold_entries > holds, $sformatf("no HOLD after a dropout in state %0d", interrupted));
    check(locked === 1'b0, $sformatf("locked high after HOLD from state %0d", interrupted));
    case (interrupted)
      S_STARTUP:                check(resumed == S_STARTUP, $sformatf("state %0d after HOLD from STARTUP", resumed));
      S_PRESET:                 check(resumed == S_PRESET, $sformatf("state %0d after HOLD from PRESET", resumed));
      S_SEARCH:                 check(resumed == S_SEARCH, $sformatf("state %0d after HOLD from SEARCH", resumed));
      S_FLL, S_SETTLE, S_TRACK: check(resumed == S_FLL, $sformatf("state %0d after HOLD from %0d", resumed, interrupted));
      S_LOCKED, S_RELOCK, S_HOLD:
        check(resumed == S_RELOCK, $sformatf("state %0d after HOLD from %0d", resumed, interrupted));
      default: ;
    endcase
    if (leak_volts == 0.0 && (interrupted == S_LOCKED || interrupted == S_RELOCK || interrupted == S_HOLD))
      check_relock(interrupted, flls, lols);
  endtask

  // waits until the open window has run a share of its length in the given state
  task automatic wait_window_share(input state_t wanted, input real share, input real limit_ns);
    int cycles;
    `WAIT_FOR(state == wanted && dut.u_fb_counter.request === 1'b1, limit_ns)
    cycles = (state == S_LOCKED ? LONG_WINDOW_CYCLES : WINDOW_CYCLES) * share;
    repeat (cycles) @(posedge clk_ref2);
  endtask

  // cases
  task automatic case_cold_start(input bit nominal);
    real lock_us, lock_v;
    int b;
    logic [15:0] status, value;
    cold_start(12.0, lock_us);
    if (locked === 1'b1)
      $display("note %s: LOCKED after %0.2f us and locked after %0.2f us on band %0d", case_name, locked_state_us,
               lock_us, band);
    b = band;
    lock_v = vco.lock_voltage(b, TARGET_HZ);
    check(lock_v >= 0.4 && lock_v <= 1.3, $sformatf("band %0d does not reach 4 GHz in its table", b));
    check(b == expected_band() || b == expected_band() + 1 || b == expected_band() - 1,
          $sformatf("band %0d, search should end on %0d or a neighbour", b, expected_band()));
    check(handovers > 0 && handover_errors == 0, "FLL_EN and SS_EN did not change on the same edge at handover");
    check(fll_en === 1'b0 && ss_en === 1'b1 && preset === 1'b0 && en === 1'b1, "outputs in lock");
    #2000.0;
    check_phase(10.0);
    if (nominal) begin
      // registers in lock
      reg_read(2'd2, status);
      check(status[0] === 1'b1 && status[3:1] === 3'b000 && status[7:4] === 4'(S_LOCKED),
            $sformatf("STATUS reads %h in lock", status));
      reg_read(2'd1, value);
      check(value === {13'd0, band}, $sformatf("BAND reads %h on band %0d", value, band));
      reg_read(2'd3, value);
      check(value >= 16'd2047 && value <= 16'd2049, $sformatf("COUNT reads %0d after the first long window", value));

      // two long windows in lock: no error, no loss
      #(2.2 * LONG_WINDOW_CYCLES * 16.0);
      check(locked === 1'b1 && lol === 1'b0 && lor === 1'b0 && lor_rises == 0, "lock held over two long windows");
      check(fll_rises == 1, $sformatf("FLL_EN rose %0d times in a clean lock", fll_rises));
      check(hold_entries == 0, "HOLD without a dropout");
      check_phase(10.0);
      reg_read(2'd3, value);
      check(value >= 16'd2047 && value <= 16'd2049, $sformatf("COUNT reads %0d after the long windows", value));
    end
  endtask

  task automatic clear_band_handovers();
    foreach (band_handovers[b])
      band_handovers[b] = 0;
  endtask

  task automatic check_band_handovers();
    foreach (band_handovers[b])
      check(band_handovers[b] <= 2, $sformatf("%0d handovers on band %0d, more than two", band_handovers[b], b));
  endtask

  // far: every band far above 4 GHz; edge: band 0 ends 1 to 3 counts of the short window above it, and the
  // rounds through the FLL must end in cal_fail or on a neighbour band that locks, after two returns to the
  // FLL on each band at most. Whether a window of the FLL reads within one count depends on its phase, so the
  // edge runs four starts with the dividers moved between them; below two counts some start must hand over,
  // and above two none can.
  task automatic case_no_band(input bit far, input bit hands_over);
    int searched, starts, rounds, handed;
    starts = far ? 1 : 4;
    handed = 0;
    for (int start = 0; start < starts; start++) begin
      vco.shift_divider(9.7 * start);
      clear_band_handovers();
      rounds = ss_rises;
      reset_pulse();
      `WAIT_FOR(state == S_FLL || cal_fail === 1'b1, 20000.0)
      searched = band;
      `WAIT_FOR(cal_fail === 1'b1 || locked === 1'b1, 150000.0)
      rounds = ss_rises - rounds;
      if (far || locked !== 1'b1) begin
        check(cal_fail === 1'b1, $sformatf("no cal_fail (state %0d, band %0d)", state, band));
        check(state == S_FAIL, "not in FAIL");
        $display("note %s: start %0d, %0d handovers, cal_fail %0.2f us after the reset on band %0d", case_name, start,
                 rounds, ($realtime - reset_time) / 1000.0, band);
      end else begin
        check(band == searched + 1 || band == searched - 1,
              $sformatf("locked on band %0d, the search ended on %0d", band, searched));
        check(vco.lock_voltage(band, TARGET_HZ) >= 0.4, $sformatf("locked on band %0d, which misses 4 GHz", band));
        $display("note %s: start %0d, %0d handovers, locked %0.2f us after the reset on band %0d", case_name, start,
                 rounds, ($realtime - reset_time) / 1000.0, band);
      end
      check_band_handovers();
      if (rounds > 0)
        handed++;
    end
    if (hands_over)
      check(handed > 0, "no start handed over to the sub-sampling path");
    else
      check(handed == 0, "a start handed over to the sub-sampling path");
  endtask

  task automatic case_stopped_feedback();
    vco.fb_stopped = 1'b1;
    reset_pulse();
    `WAIT_FOR(cal_fail === 1'b1, 20000.0)
    check(cal_fail === 1'b1, $sformatf("no cal_fail with CLK_FB2 stopped (state %0d)", state));
    check(outputs_known(), $sformatf("unknown output with CLK_FB2 stopped: %b %b %b %b %b %b %b %b %b %b", en, preset,
          fll_en, ss_en, band, locked, lol, lor, cal_fail, reg_rdata));
    check(fll_en === 1'b0 && ss_en === 1'b0 && locked === 1'b0, "pumps or lock with CLK_FB2 stopped");
  endtask

  task automatic reset_in(input state_t wanted);
    case (wanted)
      S_IDLE: begin
        reg_write(2'd0, 16'h0000);
        `WAIT_FOR(state == S_IDLE, 1000.0)
      end
      S_PRESET: begin
        reg_write(2'd1, 16'd5);
        reg_write(2'd0, 16'h0007);
        `WAIT_FOR(state == S_PRESET, 3000.0)
      end
      S_FAIL: begin
        vco.fb_stopped = 1'b1;
        reg_write(2'd0, 16'h0003);
        `WAIT_FOR(state == S_FAIL, 20000.0)
        vco.fb_stopped = 1'b0;
      end
      S_HOLD, S_RELOCK: begin
        `WAIT_FOR(state == S_LOCKED, 20000.0)
        fork
          drop_reference(250);
        join_none
        `WAIT_FOR(state == wanted, 5000.0)
      end
      default: begin
        `WAIT_FOR(state == wanted, 20000.0)
        if (wanted != S_LOCKED)
          repeat (3) @(posedge clk_ref2);
      end
    endcase
    check(state == wanted, $sformatf("state %0d never reached", wanted));
    rst_n = 1'b0;
    #1.0;
    check(outputs_low(), $sformatf("outputs not low at once on reset in state %0d", wanted));
    wait (ref_gate === 1'b1);
    #200.0;
    check(outputs_low(), $sformatf("outputs not low during reset in state %0d", wanted));
    rst_n = 1'b1;
    `WAIT_FOR(locked === 1'b1, START_LOCK_NS)
    check(locked === 1'b1 && outputs_known(), $sformatf("no lock after reset in state %0d", wanted));
  endtask

  task automatic case_reset_every_state();
    real lock_us;
    state_t wanted;
    cold_start(12.0, lock_us);
    for (int s = S_IDLE; s <= S_FAIL; s++) begin
      wanted = state_t'(s);
      if (wanted >= S_STARTUP && wanted <= S_LOCKED && wanted != S_PRESET)
        reset_pulse();
      reset_in(wanted);
    end
  endtask

  // dropouts of both lengths at several points of a window in each state
  task automatic case_dropouts();
    real lock_us;
    int lengths [0:1];
    lengths[0] = 250;
    lengths[1] = 256;
    cold_start(12.0, lock_us);
    foreach (lengths[i]) begin
      // before the first lock: each state from a fresh start
      reset_pulse();
      `WAIT_FOR(state == S_STARTUP, 200.0)
      repeat (10) @(posedge clk_ref2);
      dropout_here(lengths[i], 0.0);
      for (int point = 0; point < 4; point++) begin
        reset_pulse();
        wait_window_share(S_SEARCH, 0.05 + 0.3 * point, 10000.0);
        dropout_here(lengths[i], 0.0);
        `WAIT_FOR(locked === 1'b1, 40000.0)
        check(locked === 1'b1, "no lock after a dropout in SEARCH");
      end
      for (int point = 0; point < 2; point++) begin
        reset_pulse();
        wait_window_share(S_FLL, 0.1 + 0.5 * point, 12000.0);
        if (state == S_FLL)
          dropout_here(lengths[i], 0.0);
        else
          check(0, "FLL state ended before the dropout point");
        `WAIT_FOR(locked === 1'b1, 40000.0)
        check(locked === 1'b1, "no lock after a dropout in FLL");
      end
      reset_pulse();
      `WAIT_FOR(state == S_SETTLE, 12000.0)
      repeat (10) @(posedge clk_ref2);
      dropout_here(lengths[i], 0.0);
      `WAIT_FOR(locked === 1'b1, 40000.0)
      check(locked === 1'b1, "no lock after a dropout in SETTLE");
      for (int point = 0; point < 2; point++) begin
        reset_pulse();
        wait_window_share(S_TRACK, 0.2 + 0.5 * point, 14000.0);
        if (state == S_TRACK)
          dropout_here(lengths[i], 0.0);
        else
          check(0, "TRACK state ended before the dropout point");
        `WAIT_FOR(locked === 1'b1, 40000.0)
        check(locked === 1'b1, "no lock after a dropout in TRACK");
      end

      // from lock: 16 points of the long window, then twice in RELOCK
      for (int point = 0; point < 16; point++) begin
        `WAIT_FOR(locked === 1'b1, 40000.0)
        wait_window_share(S_LOCKED, 0.01 + 0.0615 * point, 40000.0);
        check(locked === 1'b1, $sformatf("not locked at dropout point %0d", point));
        dropout_here(lengths[i], 0.0);
      end
      for (int point = 0; point < 2; point++) begin
        `WAIT_FOR(state == S_LOCKED, 20000.0)
        fork
          drop_reference(lengths[i]);
        join_none
        `WAIT_FOR(state == S_RELOCK, 4000.0)
        wait (ref_gate === 1'b1);
        if (point == 0)
          repeat (8) @(posedge clk_ref2);
        else
          wait_window_share(S_RELOCK, 0.5, 4000.0);
        check(state == S_RELOCK, "not in RELOCK for the second dropout");
        dropout_here(lengths[i], 0.0);
      end
      // after the last dropout a long window must pass without an error
      `WAIT_FOR(state == S_LOCKED, 6000.0)
      #(2.2 * LONG_WINDOW_CYCLES * 16.0);
      check(locked === 1'b1 && lol === 1'b0 && state == S_LOCKED, "lock lost after the dropouts");
    end
    // PRESET, before an FLL run on a band set through the registers
    reg_write(2'd1, 16'd5);
    reg_write(2'd0, 16'h0007);
    `WAIT_FOR(state == S_PRESET, 3000.0)
    repeat (4) @(posedge clk_ref2);
    check(state == S_PRESET, "PRESET not reached");
    dropout_here(lengths[0], 0.0);
    check(state == S_PRESET, "PRESET not resumed after HOLD");
    `WAIT_FOR(locked === 1'b1, 40000.0)
    check(locked === 1'b1, "no lock after a dropout in PRESET");
    check(lol_rises == 0, $sformatf("lol rose %0d times in dropouts that returned in phase", lol_rises));

    // HOLD: a second stop right after the return from lock
    `WAIT_FOR(state == S_LOCKED, 20000.0)
    fork
      drop_reference(lengths[1]);
    join_none
    `WAIT_FOR(state == S_HOLD && ref_gate === 1'b1, 4000.0)
    check(state == S_HOLD, "HOLD not reached for the second stop");
    dropout_here(lengths[0], 0.0);
    `WAIT_FOR(state == S_LOCKED, 4000.0)
    check(state == S_LOCKED && locked === 1'b1 && lol === 1'b0, "lock not kept across a stop in HOLD");

    // FAIL stays FAIL: a restart with CLK_FB2 stopped ends in FAIL, which must outlast the dropout after
    // CLK_FB2 runs again
    vco.fb_stopped = 1'b1;
    reg_write(2'd0, 16'h0003);
    `WAIT_FOR(state == S_FAIL, 20000.0)
    vco.fb_stopped = 1'b0;
    check(state == S_FAIL, "FAIL not reached with CLK_FB2 stopped");
    fork
      drop_reference(lengths[0]);
    join_none
    #(lengths[0] * 2.0 * REF_HALF + 500.0);
    check(state == S_FAIL && cal_fail === 1'b1 && ss_en === 1'b0 && fll_en === 1'b0, "FAIL left on a dropout");
    check_status_lor_clear("after a dropout in FAIL");
    reg_write(2'd0, 16'h0003);
    `WAIT_FOR(locked === 1'b1, START_LOCK_NS)
    check(locked === 1'b1 && cal_fail === 1'b0, "no lock after a restart from FAIL");
    $display("note %s: %0d stops with SS_EN high, SS_EN fell at most %0.1f ns after the reference stopped", case_name,
             ss_stops, worst_ss_delay);
    $display("note %s: %0d stops with FLL_EN high, FLL_EN fell at most %0.1f ns after the reference stopped",
             case_name, fll_stops, worst_fll_delay);
    note_locked_figures();
  endtask

  task automatic note_locked_figures();
    if (locked_stops > 0)
      $display("note %s: %0d stops with locked high, locked fell at most %0.1f ns after the reference stopped",
               case_name, locked_stops, worst_locked_delay);
    if (locked_returns > 0)
      $display("note %s: locked rose %0.2f to %0.2f us after the reference returned, over %0d returns from lock",
               case_name, locked_low_least, locked_low_latest, locked_returns);
  endtask

  // STATUS shows lor only while the pin is high
  task automatic check_status_lor_clear(input string where);
    logic [15:0] status;
    reg_read(2'd2, status);
    check(lor === 1'b0 && status[2] === 1'b0, $sformatf("STATUS reads %h with lor %b %s", status, lor, where));
  endtask

  // oscillator returning off frequency: locked stays low, and the FLL must run again
  task automatic case_offset_return(input real offset_hz);
    real lock_us, volts;
    int flls, lols, rises;
    cold_start(12.0, lock_us);
    #3000.0;
    offset_volts(offset_hz, volts);
    flls = fll_rises;
    lols = lol_rises;
    rises = locked_rises;
    `WAIT_FOR(state == S_LOCKED, 1000.0)
    dropout_here(250, volts);
    $display("note %s: VCO %0.1f MHz off after the dropout (%0.1f mV on C1)", case_name,
             (vco.frequency(vco.vctrl) - TARGET_HZ) / 1.0e6, volts * 1000.0);
    `WAIT_FOR(fll_rises > flls, 60000.0)
    check(fll_rises > flls, "FLL_EN never rose after returning off frequency");
    check(lol_rises > lols, "lol not raised after returning off frequency");
    check(locked_rises == rises && locked === 1'b0, "locked rose while the oscillator was off frequency");
    $display("note %s: FLL again %0.2f us after the return", case_name, ($realtime - return_time) / 1000.0);
    `WAIT_FOR(locked === 1'b1, 2.5 * LONG_WINDOW_CYCLES * CLK_REF2_NS)
    check(locked === 1'b1, "no lock after the FLL run");
    if (locked === 1'b1) begin
      note_locked_return();
      note_locked_figures();
    end
    #2000.0;
    check_phase(10.0);
  endtask

  // the step on C1 that moves the oscillator by the offset, downward where the band allows
  task automatic offset_volts(input real offset_hz, output real volts);
    volts = vco.lock_voltage(band, vco.frequency(vco.vctrl) - offset_hz);
    if (volts < 0.0)
      volts = vco.lock_voltage(band, vco.frequency(vco.vctrl) + offset_hz);
    check(volts >= 0.0, "the band cannot move by the offset");
    volts = volts - vco.vctrl;
  endtask

  // two long dropouts in a row that each return off frequency on a good band, the second before a long window
  // has cleared the first; neither counts against the band
  task automatic case_two_far_returns(input real offset_hz);
    real lock_us, volts;
    int b, flls;
    cold_start(12.0, lock_us);
    #3000.0;
    b = band;
    flls = fll_rises;
    for (int i = 0; i < 2; i++) begin
      `WAIT_FOR(state == S_LOCKED, 20000.0)
      check(state == S_LOCKED, $sformatf("not in LOCKED before dropout %0d", i));
      offset_volts(offset_hz, volts);
      dropout_here(250, volts);
      `WAIT_FOR(fll_rises > flls + i, 3.0 * LOCK_PROOF_NS)
      check(fll_rises == flls + i + 1, $sformatf("FLL_EN rose %0d times after dropout %0d", fll_rises - flls, i));
      $display("note %s: dropout %0d, FLL again %0.2f us after the return, locked %b", case_name, i,
               ($realtime - return_time) / 1000.0, locked);
    end
    `WAIT_FOR(locked === 1'b1, 2.5 * LONG_WINDOW_CYCLES * CLK_REF2_NS)
    check(locked === 1'b1 && cal_fail === 1'b0, "no lock after two far returns");
    check(band == b, $sformatf("band moved from %0d to %0d after two far returns", b, band));
    check(fll_rises == flls + 2, $sformatf("FLL_EN rose %0d times for two far returns", fll_rises - flls));
    if (locked === 1'b1)
      note_locked_return();
    #2000.0;
    check_phase(10.0);
    note_locked_figures();
  endtask

  // a count error of 4 (125 MHz) without a dropout, at eight points of the short window in LOCKED and once in
  // TRACK: the FLL and, in LOCKED, the fall of locked must follow within about two short windows
  task automatic case_error_in_lock();
    real lock_us, step_time, least, latest, limit, volts;
    int b, flls, lols;
    least = 1.0e9;
    latest = 0.0;
    limit = (3 * (WINDOW_CYCLES + HANDSHAKE_LIMIT) + 2) * CLK_REF2_NS;
    cold_start(12.0, lock_us);
    b = band;
    for (int point = 0; point < 8; point++) begin
      `WAIT_FOR(locked === 1'b1, 2.5 * LONG_WINDOW_CYCLES * CLK_REF2_NS)
      check(locked === 1'b1, $sformatf("not locked before step %0d", point));
      @(posedge dut.u_check_counter.request);
      repeat (point * WINDOW_CYCLES / 8) @(posedge clk_ref2);
      flls = fll_rises;
      lols = lol_rises;
      offset_volts(125.0e6, volts);
      vco.advance();
      step_time = $realtime;
      vco.vctrl = vco.vctrl + volts;
      vco.vc1 = vco.vc1 + volts;
      `WAIT_FOR(fll_rises > flls, 2.0 * limit)
      check(fll_rises > flls && locked_fall_time > step_time && fll_rise_time - step_time <= limit,
            $sformatf("FLL_EN rose %0.2f us after a step in LOCKED", (fll_rise_time - step_time) / 1000.0));
      check(lol_rises > lols && locked_fall_time <= fll_rise_time, "locked and lol did not follow a step in LOCKED");
      if ((locked_fall_time - step_time) / 1000.0 < least)
        least = (locked_fall_time - step_time) / 1000.0;
      if ((locked_fall_time - step_time) / 1000.0 > latest)
        latest = (locked_fall_time - step_time) / 1000.0;
    end
    `WAIT_FOR(locked === 1'b1, 2.5 * LONG_WINDOW_CYCLES * CLK_REF2_NS)
    check(locked === 1'b1 && band == b && cal_fail === 1'b0,
          $sformatf("band %0d, %0d before the steps, or no lock", band, b));
    $display("note %s: locked fell %0.2f to %0.2f us after a 125 MHz step in LOCKED", case_name, least, latest);

    reset_pulse();
    `WAIT_FOR(state == S_TRACK, 14000.0)
    flls = fll_rises;
    offset_volts(125.0e6, volts);
    vco.advance();
    step_time = $realtime;
    vco.vctrl = vco.vctrl + volts;
    vco.vc1 = vco.vc1 + volts;
    `WAIT_FOR(fll_rises > flls, 2.0 * limit)
    check(fll_rises > flls && fll_rise_time - step_time <= limit,
          $sformatf("FLL_EN rose %0.2f us after a step in TRACK", (fll_rise_time - step_time) / 1000.0));
    $display("note %s: FLL again %0.2f us after a 125 MHz step in TRACK", case_name,
             (fll_rise_time - step_time) / 1000.0);
  endtask

  // a few missing reference edges in lock: each stretches the open windows by one count, which leaves the lock
  // alone, unless lor rises, which voids them and goes through HOLD and RELOCK
  task automatic case_missing_edges();
    real lock_us;
    int flls, lols, falls, lors, holds, worst;
    cold_start(12.0, lock_us);
    for (int missing = 1; missing <= 5; missing++) begin
      `WAIT_FOR(locked === 1'b1, 2.5 * LONG_WINDOW_CYCLES * CLK_REF2_NS)
      wait_window_share(S_LOCKED, 0.1 * missing, 40000.0);
      check(locked === 1'b1, $sformatf("not locked before %0d missing edges", missing));
      flls = fll_rises;
      lols = lol_rises;
      falls = locked_falls;
      holds = hold_entries;
      lors = lor_rises;
      count_entries = 0;
      drop_reference(missing);
      #(2.5 * LONG_WINDOW_CYCLES * CLK_REF2_NS);
      worst = 0;
      for (int i = 0; i < count_entries; i++)
        if (count_log[i] > 1000 && (count_log[i] - LONG_COUNT_TARGET > worst || LONG_COUNT_TARGET - count_log[i] > worst))
          worst = count_log[i] > LONG_COUNT_TARGET ? count_log[i] - LONG_COUNT_TARGET : LONG_COUNT_TARGET - count_log[i];
      if (lor_rises > lors) begin
        $display("note %s: %0d missing edges, lor raised, the window void", case_name, missing);
        check(hold_entries == holds + 1 && locked_falls == falls + 1,
              $sformatf("no HOLD or no fall of locked after %0d missing edges raised lor", missing));
        check(locked === 1'b1 && locked_rise_time - ss_rise_time >= LONG_WINDOW_CYCLES * CLK_REF2_NS,
              $sformatf("locked not back after a long window when %0d missing edges raised lor", missing));
      end else begin
        $display("note %s: %0d missing edges, lor not raised, largest long-window error %0d", case_name, missing, worst);
        if (missing >= 3)
          check(worst >= LONG_ERROR, $sformatf("%0d missing edges left no error in the long window", missing));
        check(locked === 1'b1 && locked_falls == falls && hold_entries == holds,
              $sformatf("locked fell after %0d missing edges", missing));
      end
      check(fll_rises == flls, $sformatf("FLL_EN rose after %0d missing edges", missing));
      check(lol_rises == lols, $sformatf("lol after %0d missing edges", missing));
    end
  endtask

  // 5 to 8 missing reference edges in lock with CLK_FB2 at 8 phases against CLK_REF2. lor may rise after
  // CLK_REF2 has resumed; each such dropout must pass HOLD and RELOCK back to lock, and one that leaves lor
  // low must keep the lock.
  task automatic case_short_dropouts();
    real lock_us;
    int flls, lols, falls, lors, holds, pumps, raised, kept, late;
    int raised_by [5:8];
    raised = 0;
    kept = 0;
    late = 0;
    cold_start(12.0, lock_us);
    for (int missing = 5; missing <= 8; missing++) begin
      raised_by[missing] = 0;
      for (int phase = 0; phase < 8; phase++) begin
        `WAIT_FOR(locked === 1'b1, 2.5 * LONG_WINDOW_CYCLES * CLK_REF2_NS)
        vco.fb2_delay = 1.0 + 2.0 * phase + 0.5 * (missing - 5);
        repeat (4 + 9 * phase) @(posedge clk_ref2);
        check(locked === 1'b1 && state == S_LOCKED, $sformatf("not locked before %0d missing edges", missing));
        flls = fll_rises;
        lols = lol_rises;
        falls = locked_falls;
        holds = hold_entries;
        lors = lor_rises;
        pumps = ss_rises;
        drop_reference(missing);
        #300.0;
        if (lor_rises > lors) begin
          raised++;
          raised_by[missing]++;
          if (lor_rise_time > return_time)
            late++;
          `WAIT_FOR(locked === 1'b1, 2.0 * LONG_WINDOW_CYCLES * CLK_REF2_NS)
          check(hold_entries == holds + 1 && locked_falls == falls + 1 && state == S_LOCKED && locked === 1'b1,
                $sformatf("%0d missing edges at phase %0d: lor rose, yet no HOLD, fall of locked or relock",
                          missing, phase));
          check(ss_rises == pumps + 1 && ss_rise_time > hold_time
                && locked_rise_time - ss_rise_time >= LONG_WINDOW_CYCLES * CLK_REF2_NS,
                $sformatf("%0d missing edges at phase %0d: no RELOCK, or locked back before a long window",
                          missing, phase));
          if (locked === 1'b1)
            note_locked_return();
        end else begin
          kept++;
          #(2.2 * LONG_WINDOW_CYCLES * CLK_REF2_NS);
          check(locked === 1'b1 && locked_falls == falls && hold_entries == holds && ss_rises == pumps,
                $sformatf("%0d missing edges at phase %0d left lor low, yet the lock was lost", missing, phase));
        end
        check(fll_rises == flls && lol_rises == lols,
              $sformatf("FLL_EN or lol after %0d missing edges at phase %0d", missing, phase));
      end
      $display("note %s: %0d missing edges raised lor at %0d of 8 phases", case_name, missing, raised_by[missing]);
    end
    $display("note %s: lor rose in %0d of 32 short dropouts (%0d after CLK_REF2 resumed), %0d kept the lock",
             case_name, raised, late, kept);
    check(raised > 0 && late > 0 && kept > 0, "the short dropouts did not cover both outcomes and a late lor");
    note_locked_figures();
  endtask

  // CLK_FB2 stops during a dropout, so lor stays high: HOLD must end in FAIL once CLK_REF2 has run
  // HOLD_TIMEOUT_CYCLES, and STATUS must drop lor once CLK_FB2 runs again
  task automatic case_feedback_stops_in_hold();
    real lock_us, fail_time;
    int holds;
    logic [15:0] status;
    cold_start(12.0, lock_us);
    `WAIT_FOR(state == S_LOCKED, 1000.0)
    holds = hold_entries;
    fork
      drop_reference(250);
      begin
        wait (lor === 1'b1);
        #100.0;
        vco.fb_stopped = 1'b1;
      end
    join
    `WAIT_FOR(state == S_FAIL, 4000.0)
    fail_time = $realtime;
    check(hold_entries == holds + 1 && state == S_FAIL, $sformatf("state %0d, not FAIL through HOLD", state));
    check(fail_time - return_time <= (HOLD_TIMEOUT_CYCLES + 8) * CLK_REF2_NS,
          $sformatf("FAIL %0.2f us after the return", (fail_time - return_time) / 1000.0));
    check_hold_time_out();
    check(cal_fail === 1'b1 && locked === 1'b0 && ss_en === 1'b0 && fll_en === 1'b0 && lor === 1'b1,
          "outputs in FAIL with CLK_FB2 stopped");
    reg_read(2'd2, status);
    check(status[2] === 1'b1 && status[3] === 1'b1 && status[7:4] === 4'(S_FAIL) && status[0] === 1'b0,
          $sformatf("STATUS reads %h in FAIL with lor high", status));
    $display("note %s: FAIL %0.2f us after the return with CLK_FB2 stopped", case_name,
             (fail_time - return_time) / 1000.0);

    vco.fb_stopped = 1'b0;
    #500.0;
    check(state == S_FAIL, "FAIL left when CLK_FB2 ran again");
    check_status_lor_clear("once CLK_FB2 runs again in FAIL");

    // a dropout in FAIL leaves FAIL and clears lor from STATUS after the return
    fork
      drop_reference(250);
    join
    #500.0;
    check(state == S_FAIL && cal_fail === 1'b1, "FAIL left on a dropout");
    check_status_lor_clear("after a dropout in FAIL");
    reg_write(2'd0, 16'h0003);
    `WAIT_FOR(locked === 1'b1, START_LOCK_NS)
    check(locked === 1'b1 && cal_fail === 1'b0, "no lock after a restart from FAIL");
  endtask

  // HOLD ends in FAIL after HOLD_TIMEOUT_CYCLES of CLK_REF2 without a change of CLK_FB2's toggle, and the toggle's
  // synchroniser may show a change left from before CLK_FB2 stopped in HOLD's first two cycles
  int fail_cycles_least = 1000000, fail_cycles_latest = 0;

  task automatic check_hold_time_out();
    check(hold_cycles >= HOLD_TIMEOUT_CYCLES && hold_cycles <= HOLD_TIMEOUT_CYCLES + 2,
          $sformatf("FAIL after %0d cycles of CLK_REF2 in HOLD with CLK_FB2 stopped", hold_cycles));
    if (hold_cycles < fail_cycles_least)
      fail_cycles_least = hold_cycles;
    if (hold_cycles > fail_cycles_latest)
      fail_cycles_latest = hold_cycles;
    $display("note %s: FAIL after %0d cycles of CLK_REF2 in HOLD with CLK_FB2 stopped", case_name, hold_cycles);
  endtask

  // a reference that returns 12 times in bursts of 4, 6, 8 and 12 edges after stops of 10, 30 and 100 edges, from
  // LOCKED or during SEARCH. While CLK_FB2 runs, HOLD's cycles must not add up over the bursts to its time-out:
  // the loop must lock again with cal_fail low. With CLK_FB2 stopped as lor rises, every such return must end
  // in FAIL through HOLD.
  localparam int STUTTER_RETURNS = 12;

  task automatic case_stutter(input bit in_search, input bit feedback_stops);
    real lock_us, least, latest, settle_us;
    int holds, fails, edges [0:3], gaps [0:2];
    string where;
    edges = '{4, 6, 8, 12};
    gaps = '{10, 30, 100};
    least = 1.0e9;
    latest = 0.0;
    where = in_search ? "SEARCH" : "LOCKED";
    cold_start(12.0, lock_us);
    foreach (gaps[g])
      foreach (edges[e]) begin
        if (in_search) begin
          reset_pulse();
          wait_window_share(S_SEARCH, 0.3, 10000.0);
        end else begin
          `WAIT_FOR(locked === 1'b1 && state == S_LOCKED, 2.5 * LONG_WINDOW_CYCLES * CLK_REF2_NS)
        end
        check(state == (in_search ? S_SEARCH : S_LOCKED), $sformatf("not in %s before %0d bursts of %0d edges",
              where, STUTTER_RETURNS, edges[e]));
        holds = hold_entries;
        fails = cal_fail_rises;
        fork
          stutter(STUTTER_RETURNS, edges[e], gaps[g]);
          if (feedback_stops) begin
            wait (lor === 1'b1);
            vco.fb_stopped = 1'b1;
          end
        join
        check(hold_entries > holds, $sformatf("no HOLD in bursts of %0d edges %0d apart from %s", edges[e], gaps[g],
              where));
        if (feedback_stops) begin
          `WAIT_FOR(state == S_FAIL, (HOLD_TIMEOUT_CYCLES + 8) * CLK_REF2_NS)
          check(state == S_FAIL && cal_fail === 1'b1 && fail_from == S_HOLD,
                $sformatf("bursts of %0d edges %0d apart from %s with CLK_FB2 stopped: state %0d, not FAIL",
                          edges[e], gaps[g], where, state));
          check_hold_time_out();
          vco.fb_stopped = 1'b0;
          if (!in_search) begin
            reg_write(2'd0, 16'h0003);
            `WAIT_FOR(locked === 1'b1, START_LOCK_NS)
            check(locked === 1'b1 && cal_fail === 1'b0, "no lock after a restart from FAIL");
          end
        end else begin
          `WAIT_FOR(locked === 1'b1 || cal_fail === 1'b1, START_LOCK_NS)
          settle_us = ($realtime - return_time) / 1000.0;
          check(locked === 1'b1 && cal_fail === 1'b0 && cal_fail_rises == fails,
                $sformatf("bursts of %0d edges %0d apart from %s: state %0d, cal_fail %b, no lock", edges[e], gaps[g],
                          where, state, cal_fail));
          if (settle_us < least)
            least = settle_us;
          if (settle_us > latest)
            latest = settle_us;
          $display("note %s: %0d bursts of %0d edges %0d apart from %s, locked %0.2f us after the last return",
                   case_name, STUTTER_RETURNS, edges[e], gaps[g], where, settle_us);
          // a miss is restarted from, so that the next bursts are judged on their own
          if (locked !== 1'b1) begin
            reg_write(2'd0, 16'h0003);
            `WAIT_FOR(locked === 1'b1, START_LOCK_NS)
          end
        end
      end
    if (feedback_stops)
      $display("note %s: FAIL after %0d to %0d cycles of CLK_REF2 in HOLD", case_name, fail_cycles_least,
               fail_cycles_latest);
    else
      $display("note %s: locked %0.2f to %0.2f us after the last return", case_name, least, latest);
  endtask

  // a restart 4 cycles into RELOCK onto an oscillator whose band 0 starts 1.8 to 1.9 counts above 4 GHz: the new
  // calibration must not inherit the excuse of the dropout, so no band hands over more than twice
  task automatic case_restart_in_relock();
    real lock_us, offset, floor, restart_time, floors [0:2];
    real saved [];
    floors = '{4.050e9, 4.055e9, 4.059e9};
    saved = new[8 * vco.POINTS];
    foreach (saved[i])
      saved[i] = vco.table_f[i];
    cold_start(12.0, lock_us);
    foreach (floors[f]) begin
      `WAIT_FOR(locked === 1'b1 && state == S_LOCKED, START_LOCK_NS)
      check(locked === 1'b1, $sformatf("not locked before the restart onto a floor of %0.3f GHz", floors[f] / 1.0e9));
      fork
        drop_reference(250);
      join_none
      `WAIT_FOR(state == S_RELOCK, 4000.0)
      repeat (2) @(posedge clk_ref2);
      vco.advance();
      floor = vco.table_f[0];
      for (int i = 1; i < vco.table_n[0]; i++)
        if (vco.table_f[i] < floor)
          floor = vco.table_f[i];
      offset = floors[f] - floor;
      foreach (saved[i])
        vco.table_f[i] = saved[i] + offset;
      clear_band_handovers();
      reg_write(2'd0, 16'h0003);
      restart_time = $realtime;
      check(state == S_RELOCK && dut.u_sequencer.restart === 1'b1 && dut.u_sequencer.excused === 1'b1,
            "the restart was not taken in RELOCK after the dropout");
      `WAIT_FOR(cal_fail === 1'b1 || locked === 1'b1, 150000.0)
      check(cal_fail === 1'b1 && state == S_FAIL, $sformatf("floor at %0.3f GHz: no cal_fail (state %0d, band %0d)",
            floors[f] / 1.0e9, state, band));
      check_band_handovers();
      $display("note %s: floor at %0.3f GHz, handovers a band %0d %0d %0d %0d %0d %0d %0d %0d, cal_fail %0.2f us after the restart",
               case_name, floors[f] / 1.0e9, band_handovers[0], band_handovers[1], band_handovers[2],
               band_handovers[3], band_handovers[4], band_handovers[5], band_handovers[6], band_handovers[7],
               ($realtime - restart_time) / 1000.0);
      foreach (saved[i])
        vco.table_f[i] = saved[i];
      reg_write(2'd0, 16'h0003);
    end
    `WAIT_FOR(locked === 1'b1, START_LOCK_NS)
    check(locked === 1'b1 && cal_fail === 1'b0, "no lock after a restart from FAIL");
  endtask

  // returns from lock with CLK_FB2 moved against CLK_REF2 over 16 ns in 0.5 ns steps, with dropouts of an even
  // and an odd number of reference cycles, for the latest HOLD; every eighth return waits for locked
  task automatic case_return_phases();
    real lock_us;
    cold_start(12.0, lock_us);
    for (int step = 0; step < 64; step++) begin
      `WAIT_FOR(state == S_LOCKED, 20000.0)
      check(state == S_LOCKED, $sformatf("not locked before return %0d", step));
      vco.fb2_delay = 1.0 + 0.5 * (step / 2);
      repeat (8) @(posedge clk_ref2);
      relock_to_locked = step % 8 == 7;
      dropout_here(250 + step % 2, 0.0);
    end
    relock_to_locked = 1'b1;
    check(holds_timed == 64, $sformatf("%0d of 64 returns timed", holds_timed));
    note_locked_figures();
  endtask

  // equal frequencies, CLK_FB2 moved against CLK_REF2 over 16 ns in 50 ps steps with random resolution
  task automatic case_phase_sweep();
    real lock_us;
    int holds;
    cold_start(12.0, lock_us);
    `WAIT_FOR(state == S_LOCKED, 1000.0)
    holds = hold_entries;
    vco.jitter = 0.02;
    // CLK_FB2 falls as the watched bit changes near 1.1 and 9.1 ns, where the sampling is held 50 us
    for (int step = 0; step < 320; step++) begin
      vco.fb2_delay = 1.0 + 0.05 * step;
      if (step <= 4 || (step >= 160 && step <= 164))
        #50000.0;
      else
        #1000.0;
    end
    check(lor_rises == 0, $sformatf("lor rose %0d times at equal frequencies", lor_rises));
    check(hold_entries == holds && locked === 1'b1 && lol === 1'b0, "lock disturbed by the phase of CLK_REF2");
  endtask

  // counts at 4.045, 4.001 and exactly 4.000 GHz over many window phases
  task automatic case_count_resolution();
    int odd, kept_fast, seen_fast, seen_slow, low_fast, seen_exact, wrong_exact;
    seen_exact = 0;
    wrong_exact = 0;
    odd = 0;
    kept_fast = 0;
    seen_fast = 0;
    seen_slow = 0;
    low_fast = 0;
    reset_pulse();
    // the window phase moves by about half an oscillator cycle a run, so 128 runs sweep a whole CLK_FB2 period
    for (int run = 0; run < 128; run++) begin
      vco.shift_divider(0.53);
      count_entries = 0;
      reg_write(2'd0, 16'h0003);
      `WAIT_FOR(state == S_SEARCH, 2000.0)
      `WAIT_FOR(state != S_SEARCH, 8000.0)
      if (band == 3'd4)
        kept_fast++;
      for (int i = 0; i < count_entries; i++) begin
        if (band_log[i] == 4) begin
          seen_fast++;
          if (count_log[i] <= COUNT_TARGET)
            low_fast++;
        end
        if (band_log[i] == 2) begin
          seen_exact++;
          if (count_log[i] != COUNT_TARGET)
            wrong_exact++;
        end
        if (band_log[i] == 3) begin
          seen_slow++;
          if (count_log[i] % 2 == 1)
            odd++;
        end
      end
    end
    $display("note %s: %0d windows at 4.045 GHz, %0d at 4.001 GHz (%0d odd), %0d at 4.000 GHz", case_name,
             seen_fast, seen_slow, odd, seen_exact);
    check(seen_fast >= 128 && seen_slow >= 64, "too few windows at the two frequencies");
    check(low_fast == 0, $sformatf("%0d windows at 4.045 GHz read 128 or less", low_fast));
    check(kept_fast == 0, $sformatf("the 4.045 GHz band was kept %0d times", kept_fast));
    check(odd > 0, "no odd count at 4.001 GHz");
    check(seen_exact >= 128 && wrong_exact == 0, $sformatf("%0d of %0d windows at 4.000 GHz did not read 128",
          wrong_exact, seen_exact));
  endtask

  initial begin
    string table_path;
    int points;
    if (!$value$plusargs("case=%s", case_name))
      case_name = "nominal";
    if (!$value$plusargs("table=%s", table_path))
      table_path = "table.txt";
    vco.load_table(table_path, points);
    if (points < 16) begin
      $display("error: tuning table %s unreadable (%0d points)", table_path, points);
      $finish(1);
    end
    if (!$value$plusargs("vsearch=%f", vco.vsearch) || vco.vsearch < 0.4 || vco.vsearch > 1.3) begin
      $display("error: no +vsearch within the control range");
      $finish(1);
    end
    vco.vctrl = vco.vsearch;
    vco.vc1 = vco.vsearch;

    if (case_name == "nominal")
      case_cold_start(1'b1);
    else if (case_name == "corner_tt" || case_name == "corner_ss_hot" || case_name == "corner_ff_cold")
      case_cold_start(1'b0);
    else if (case_name == "no_band")
      case_no_band(1'b1, 1'b0);
    else if (case_name == "no_band_edge" || case_name == "no_band_edge_4050" || case_name == "no_band_edge_4060")
      case_no_band(1'b0, 1'b1);
    else if (case_name == "no_band_edge_4085")
      case_no_band(1'b0, 1'b0);
    else if (case_name == "stopped_feedback")
      case_stopped_feedback();
    else if (case_name == "reset_every_state")
      case_reset_every_state();
    else if (case_name == "dropouts")
      case_dropouts();
    else if (case_name == "return_20mhz")
      case_offset_return(20.0e6);
    else if (case_name == "return_60mhz")
      case_offset_return(60.0e6);
    else if (case_name == "return_125mhz")
      case_offset_return(125.0e6);
    else if (case_name == "two_returns_125mhz")
      case_two_far_returns(125.0e6);
    else if (case_name == "two_returns_20mhz")
      case_two_far_returns(20.0e6);
    else if (case_name == "error_in_lock")
      case_error_in_lock();
    else if (case_name == "missing_edges")
      case_missing_edges();
    else if (case_name == "short_dropouts")
      case_short_dropouts();
    else if (case_name == "feedback_stops_in_hold")
      case_feedback_stops_in_hold();
    else if (case_name == "return_phases")
      case_return_phases();
    else if (case_name == "phase_sweep")
      case_phase_sweep();
    else if (case_name == "stutter_locked")
      case_stutter(1'b0, 1'b0);
    else if (case_name == "stutter_search")
      case_stutter(1'b1, 1'b0);
    else if (case_name == "stutter_locked_feedback_stopped")
      case_stutter(1'b0, 1'b1);
    else if (case_name == "stutter_search_feedback_stopped")
      case_stutter(1'b1, 1'b1);
    else if (case_name == "restart_in_relock")
      case_restart_in_relock();
    else if (case_name == "count_resolution")
      case_count_resolution();
    else begin
      $display("error: unknown case %s", case_name);
      $finish(1);
    end

    check(illegal_changes == 0, $sformatf("%0d changes of state that the sequencer does not make", illegal_changes));
    check(locked_outside == 0, $sformatf("locked high outside LOCKED in %0d cycles", locked_outside));
    check(quick_locks == 0, $sformatf("locked rose %0d times on the entry into LOCKED", quick_locks));
    for (int kind = 0; kind < LATENCIES; kind++)
      $display("latency %s %s %0d %0.3f %0.3f", case_name, latency_names[kind], latency_count[kind],
               latency_min[kind], latency_max[kind]);
    $display("case %s %s checks=%0d failed=%0d time_us=%0.1f", case_name, failures == 0 ? "pass" : "miss",
             checks, failures, $realtime / 1000.0);
    $finish(0);
  end

endmodule
