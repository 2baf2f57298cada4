module band_search
  import lulsa_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  start,
  input  logic                  busy,
  input  logic                  ready,
  input  logic                  void_window,
  input  logic [COUNT_BITS-1:0] count,
  output logic                  window_start,
  output logic [BAND_BITS-1:0]  band,
  output logic                  done,
  output logic                  outside
);

  localparam int TIMER_BITS = $clog2(PRESET_CYCLES);
  localparam logic [BAND_BITS-1:0] BAND_TOP = '1;

  typedef enum logic [2:0] {IDLE, WAIT, COUNT, CHECK_WAIT, CHECK_COUNT} step_t;

  step_t step;
  logic [1:0] position;
  logic [TIMER_BITS-1:0] timer;
  logic issued;
  logic [BAND_BITS-1:0] kept;

  // the bit under test is dropped when the band runs fast
  always_comb begin
    kept = band;
    if (count > COUNT_BITS'(COUNT_TARGET))
      kept[position] = 1'b0;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step <= IDLE;
      position <= '0;
      timer <= '0;
      issued <= 1'b0;
      band <= '0;
      window_start <= 1'b0;
      done <= 1'b0;
      outside <= 1'b0;
    end else begin
      window_start <= 1'b0;
      done <= 1'b0;
      if (start) begin
        step <= WAIT;
        position <= 2'(BAND_BITS - 1);
        band <= BAND_BITS'(1) << (BAND_BITS - 1);
        timer <= TIMER_BITS'(PRESET_CYCLES - 1);
        issued <= 1'b0;
        outside <= 1'b0;
      end else begin
        case (step)
          WAIT, CHECK_WAIT:
            if (timer != '0) begin
              timer <= timer - 1'b1;
            end else begin
              if (step == WAIT)
                step <= COUNT;
              else
                step <= CHECK_COUNT;
              issued <= 1'b0;
            end

          COUNT, CHECK_COUNT:
            if (!issued) begin
              if (!busy && !window_start) begin
                window_start <= 1'b1;
                issued <= 1'b1;
              end
            end else if (ready) begin
              timer <= TIMER_BITS'(BIT_WAIT_CYCLES - 1);
              if (void_window) begin
                if (step == COUNT)
                  step <= WAIT;
                else
                  step <= CHECK_WAIT;
              end else if (step == CHECK_COUNT) begin
                step <= IDLE;
                done <= 1'b1;
                outside <= band == '0 ? count >= COUNT_BITS'(COUNT_TARGET + BAND_REACH)
                                      : count <= COUNT_BITS'(COUNT_TARGET - BAND_REACH);
              end else if (position != '0) begin
                band <= kept | (BAND_BITS'(1) << (position - 1'b1));
                position <= position - 1'b1;
                step <= WAIT;
              end else begin
                band <= kept;
                if (kept == '0 || kept == BAND_TOP) begin
                  step <= CHECK_WAIT;
                end else begin
                  step <= IDLE;
                  done <= 1'b1;
                end
              end
            end

          default: ;
        endcase
      end
    end

endmodule
