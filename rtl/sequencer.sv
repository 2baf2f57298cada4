module sequencer
  import lulsa_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,

  // register block
  input  logic                 enable,
  input  logic                 restart,
  input  logic                 band_override,
  input  logic [BAND_BITS-1:0] band_value,

  // loss of reference, CLK_REF2 domain
  input  logic                 lor_seen,
  output logic                 lor_clear,
  input  logic                 feedback_moved,

  // band search
  input  logic [BAND_BITS-1:0] search_band,
  input  logic                 search_done,
  input  logic                 search_outside,
  output logic                 search_start,

  // feedback counter and lock detector
  input  logic                 busy,
  input  logic                 dead,
  input  logic                 valid,
  input  logic                 close,
  input  logic                 slow,
  input  logic                 good,
  input  logic                 bad,
  output logic                 window_start,
  output logic                 window_long,
  output logic                 abort,
  output logic                 detect_clear,

  // short windows beside the long ones in LOCKED
  input  logic                 check_busy,
  input  logic                 check_dead,
  input  logic                 check_slow,
  input  logic                 check_bad,
  output logic                 check_start,

  // outputs, all registered
  output state_t               state,
  output logic                 en,
  output logic                 preset,
  output logic                 fll_en,
  output logic                 ss_en,
  output logic [BAND_BITS-1:0] band,
  output logic                 locked,
  output logic                 lol,
  output logic                 cal_fail
);

  // one timer counts every wait of the sequence, so it is as wide as the longest of them
  function automatic int longer(input int first, input int second);
    return first > second ? first : second;
  endfunction

  localparam int LONGEST_WAIT = longer(longer(longer(STARTUP_CYCLES, PRESET_CYCLES), FLL_SETTLE_CYCLES),
                                       longer(RELOCK_WAIT_CYCLES, HOLD_TIMEOUT_CYCLES));
  localparam int TIMER_BITS = $clog2(LONGEST_WAIT + 1);
  localparam int WINDOWS_BITS = $clog2(FLL_WINDOWS_MAX + 1);
  localparam logic [BAND_BITS-1:0] BAND_TOP = '1;

  state_t next, resume, resume_next;
  logic [TIMER_BITS-1:0] timer, timer_next;
  logic [WINDOWS_BITS-1:0] windows, windows_next;
  logic [BAND_BITS-1:0] band_next, base, base_next;
  logic [1:0] trial, trial_next;
  logic upward, upward_next;
  logic locked_next, lol_next, cal_fail_next;
  logic relapses, relapses_next, give_up, returned, error_slow;
  logic excused, excused_next;
  logic search_start_next;

  // after a failed FLL run the neighbour in the direction of the error is tried first, then the other one
  logic [BAND_BITS-1:0] second_try;
  logic second_fits;

  always_comb begin
    second_try = upward ? base - 1'b1 : base + 1'b1;
    second_fits = upward ? base != '0 : base != BAND_TOP;
  end

  function automatic state_t resume_of(state_t from);
    case (from)
      S_STARTUP:                 return S_STARTUP;
      S_SEARCH:                  return S_SEARCH;
      S_PRESET:                  return S_PRESET;
      S_FLL, S_SETTLE, S_TRACK:  return S_FLL;
      default:                   return S_RELOCK;
    endcase
  endfunction

  always_comb begin
    next = state;
    resume_next = resume;
    timer_next = timer;
    windows_next = windows;
    band_next = band;
    base_next = base;
    trial_next = trial;
    upward_next = upward;
    locked_next = locked;
    lol_next = lol;
    cal_fail_next = cal_fail;
    search_start_next = 1'b0;
    relapses_next = relapses;
    excused_next = excused;
    give_up = 1'b0;
    returned = 1'b0;
    error_slow = slow;

    if (!enable) begin
      next = S_IDLE;
    end else if (restart) begin
      next = S_STARTUP;
      timer_next = '0;
      band_next = '0;
      locked_next = 1'b0;
      lol_next = 1'b0;
      cal_fail_next = 1'b0;
    end else if (lor_seen && state != S_IDLE && state != S_FAIL && state != S_HOLD) begin
      next = S_HOLD;
      resume_next = resume_of(state);
      timer_next = '0;
      locked_next = 1'b0;
    end else begin
      case (state)
        S_IDLE: begin
          next = S_STARTUP;
          timer_next = '0;
          band_next = '0;
          locked_next = 1'b0;
          lol_next = 1'b0;
          cal_fail_next = 1'b0;
        end

        S_STARTUP:
          if (timer == TIMER_BITS'(STARTUP_CYCLES - 1)) begin
            timer_next = '0;
            trial_next = '0;
            if (band_override) begin
              band_next = band_value;
              base_next = band_value;
              relapses_next = 1'b0;
              excused_next = 1'b0;
              next = S_PRESET;
            end else begin
              search_start_next = 1'b1;
              next = S_SEARCH;
            end
          end else begin
            timer_next = timer + 1'b1;
          end

        S_SEARCH: begin
          band_next = search_band;
          if (dead) begin
            next = S_FAIL;
          end else if (search_done) begin
            if (search_outside) begin
              next = S_FAIL;
            end else begin
              base_next = search_band;
              relapses_next = 1'b0;
              excused_next = 1'b0;
              trial_next = '0;
              windows_next = '0;
              next = S_FLL;
            end
          end
        end

        S_PRESET:
          if (timer == TIMER_BITS'(PRESET_CYCLES - 1)) begin
            timer_next = '0;
            windows_next = '0;
            next = S_FLL;
          end else begin
            timer_next = timer + 1'b1;
          end

        S_FLL:
          if (dead) begin
            next = S_FAIL;
          end else if (valid && close) begin
            timer_next = '0;
            next = S_SETTLE;
          end else if (valid) begin
            if (windows == WINDOWS_BITS'(FLL_WINDOWS_MAX - 1))
              give_up = 1'b1;
            else
              windows_next = windows + 1'b1;
          end

        S_SETTLE:
          if (timer == TIMER_BITS'(FLL_SETTLE_CYCLES - 1)) begin
            timer_next = '0;
            windows_next = '0;
            next = S_TRACK;
          end else begin
            timer_next = timer + 1'b1;
          end

        S_TRACK, S_RELOCK:
          if (state == S_RELOCK && timer != TIMER_BITS'(RELOCK_WAIT_CYCLES)) begin
            timer_next = timer + 1'b1;
          end else if (dead) begin
            next = S_FAIL;
          end else if (good) begin
            // locked waits for a good long window in LOCKED, since short windows within one count pass an
            // oscillator held 30 to 60 MHz off at a rail
            next = S_LOCKED;
          end else if (bad || (valid && windows == WINDOWS_BITS'(FLL_WINDOWS_MAX - 1))) begin
            // the FLL again only on counts that are off, never while they are within one. RELOCK is
            // entered only from lock, so its way back to the FLL is a loss of lock.
            lol_next = lol || state == S_RELOCK;
            windows_next = '0;
            next = S_FLL;
            returned = 1'b1;
          end else if (valid) begin
            windows_next = windows + 1'b1;
          end

        S_LOCKED:
          if (dead || check_dead) begin
            next = S_FAIL;
          end else if (bad || check_bad) begin
            lol_next = 1'b1;
            locked_next = 1'b0;
            windows_next = '0;
            error_slow = check_bad ? check_slow : slow;
            next = S_FLL;
            returned = 1'b1;
          end else if (valid && close) begin
            relapses_next = 1'b0;
            excused_next = 1'b0;
            locked_next = 1'b1;
            lol_next = 1'b0;
          end

        S_HOLD:
          if (!lor_seen) begin
            next = resume;
            timer_next = '0;
            windows_next = '0;
            search_start_next = resume == S_SEARCH;
            // the first return to the FLL after a dropout from lock is not counted, until a good long window
            excused_next = resume == S_RELOCK;
          end else if (feedback_moved) begin
            // CLK_FB2 still runs, so a reference that returns in short bursts never adds up to the time-out
            timer_next = '0;
          end else if (timer == TIMER_BITS'(HOLD_TIMEOUT_CYCLES - 1)) begin
            // CLK_REF2 runs and CLK_FB2 does not
            next = S_FAIL;
          end else begin
            timer_next = timer + 1'b1;
          end

        S_FAIL:
          cal_fail_next = 1'b1;

        default:
          next = S_IDLE;
      endcase
    end

    // a return to the FLL counts against the band, the first one after a dropout from lock only once a good
    // long window has passed
    if (returned) begin
      if (excused)
        excused_next = 1'b0;
      else if (relapses)
        give_up = 1'b1;
      else
        relapses_next = 1'b1;
    end

    // next band after a failed FLL run, or after a second return to the FLL without a good long window
    if (give_up) begin
      windows_next = '0;
      timer_next = '0;
      relapses_next = 1'b0;
      excused_next = 1'b0;
      next = S_PRESET;
      if (band_override || trial == 2'd2) begin
        next = S_FAIL;
      end else if (trial == 2'd0) begin
        upward_next = error_slow;
        if (error_slow ? base != BAND_TOP : base != '0) begin
          trial_next = 2'd1;
          band_next = error_slow ? base + 1'b1 : base - 1'b1;
        end else if (error_slow ? base != '0 : base != BAND_TOP) begin
          trial_next = 2'd2;
          band_next = error_slow ? base - 1'b1 : base + 1'b1;
        end else begin
          next = S_FAIL;
        end
      end else if (second_fits) begin
        trial_next = 2'd2;
        band_next = second_try;
      end else begin
        next = S_FAIL;
      end
    end

    if (next == S_FAIL) begin
      cal_fail_next = 1'b1;
      locked_next = 1'b0;
    end
    if (next == S_IDLE) begin
      locked_next = 1'b0;
      lol_next = 1'b0;
      cal_fail_next = 1'b0;
      band_next = '0;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= S_IDLE;
      resume <= S_STARTUP;
      timer <= '0;
      windows <= '0;
      base <= '0;
      trial <= '0;
      upward <= 1'b0;
      relapses <= 1'b0;
      excused <= 1'b0;
      band <= '0;
      locked <= 1'b0;
      lol <= 1'b0;
      cal_fail <= 1'b0;
      search_start <= 1'b0;
      en <= 1'b0;
      preset <= 1'b0;
      fll_en <= 1'b0;
      ss_en <= 1'b0;
      abort <= 1'b1;
    end else begin
      state <= next;
      resume <= resume_next;
      timer <= timer_next;
      windows <= windows_next;
      base <= base_next;
      trial <= trial_next;
      upward <= upward_next;
      relapses <= relapses_next;
      excused <= excused_next;
      band <= band_next;
      locked <= locked_next;
      lol <= lol_next;
      cal_fail <= cal_fail_next;
      search_start <= search_start_next;

      // outputs follow the next state, so FLL_EN falls and SS_EN rises on the same edge at handover
      en <= next != S_IDLE;
      preset <= next == S_SEARCH || next == S_PRESET || next == S_FAIL;
      fll_en <= next == S_FLL || next == S_SETTLE;
      ss_en <= next == S_TRACK || next == S_LOCKED || next == S_RELOCK;

      // windows in flight are dropped on every change of state
      abort <= next != state || next == S_IDLE || next == S_HOLD || next == S_FAIL;
    end

  // window requests outside the search
  always_comb begin
    window_long = state == S_LOCKED;
    window_start = !busy && !abort && (state == S_FLL || state == S_TRACK || state == S_LOCKED
                   || (state == S_RELOCK && timer == TIMER_BITS'(RELOCK_WAIT_CYCLES)));
    check_start = !check_busy && !abort && state == S_LOCKED;
    detect_clear = abort;
    lor_clear = state == S_HOLD || state == S_FAIL || state == S_IDLE;
  end

endmodule
