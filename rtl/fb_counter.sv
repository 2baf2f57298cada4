module fb_counter
  import lulsa_pkg::*;
(
  // request side, CLK_REF2
  input  logic                  clk_ref2,
  input  logic                  rst_ref_n,
  input  logic                  start,
  input  logic                  long_window,
  input  logic                  abort,
  output logic                  busy,
  output logic                  ready,
  output logic                  dead,
  output logic [COUNT_BITS-1:0] count,
  output logic                  void_window,
  output logic                  result_long,

  // counting side, CLK_FB2
  input  logic                  clk_fb2,
  input  logic                  rst_fb_n,
  input  logic                  lor
);

  localparam int TIMER_BITS = $clog2(LONG_WINDOW_CYCLES);
  localparam int PATIENCE_BITS = $clog2(COUNT_TIMEOUT_CYCLES + 1);
  localparam logic [EDGE_COUNT_BITS-1:0] EDGE_FULL = '1;

  logic request, waiting, discard, pending_long;
  logic [TIMER_BITS-1:0] timer;
  logic [PATIENCE_BITS-1:0] patience;
  logic [2:0] done_sync;

  // counting side results, held from the close of a window until the next opens
  logic done_toggle, fb_void;
  logic [COUNT_BITS-1:0] fb_sum;

  // window and handshake
  always_ff @(posedge clk_ref2 or negedge rst_ref_n)
    if (!rst_ref_n) begin
      request <= 1'b0;
      waiting <= 1'b0;
      discard <= 1'b0;
      pending_long <= 1'b0;
      busy <= 1'b0;
      timer <= '0;
      patience <= '0;
      done_sync <= '0;
      ready <= 1'b0;
      dead <= 1'b0;
      count <= '0;
      void_window <= 1'b0;
      result_long <= 1'b0;
    end else begin
      ready <= 1'b0;
      dead <= 1'b0;
      done_sync <= {done_sync[1:0], done_toggle};

      if (start && !busy && !abort) begin
        request <= 1'b1;
        busy <= 1'b1;
        discard <= 1'b0;
        pending_long <= long_window;
        timer <= long_window ? TIMER_BITS'(LONG_WINDOW_CYCLES - 1) : TIMER_BITS'(WINDOW_CYCLES - 1);
      end else if (request) begin
        if (abort)
          discard <= 1'b1;
        if (abort || timer == '0) begin
          request <= 1'b0;
          waiting <= 1'b1;
          patience <= '0;
        end else begin
          timer <= timer - 1'b1;
        end
      end else if (waiting) begin
        if (abort)
          discard <= 1'b1;
        if (done_sync[2] != done_sync[1]) begin
          waiting <= 1'b0;
          busy <= 1'b0;
          if (!discard && !abort) begin
            ready <= 1'b1;
            count <= fb_sum;
            void_window <= fb_void;
            result_long <= pending_long;
          end
        end else if (patience == PATIENCE_BITS'(COUNT_TIMEOUT_CYCLES)) begin
          waiting <= 1'b0;
          busy <= 1'b0;
          dead <= !discard && !abort;
        end else begin
          patience <= patience + 1'b1;
        end
      end
    end

  // one synchroniser and one counter on each edge of CLK_FB2, so that the sum can be odd
  logic [1:0] fall_sync;
  logic fall_window_last;
  logic [EDGE_COUNT_BITS-1:0] fall_count;

  always_ff @(negedge clk_fb2 or negedge rst_fb_n)
    if (!rst_fb_n) begin
      fall_sync <= '0;
      fall_window_last <= 1'b0;
      fall_count <= '0;
    end else begin
      fall_sync <= {fall_sync[0], request};
      fall_window_last <= fall_sync[1];
      if (fall_sync[1] && !fall_window_last)
        fall_count <= EDGE_COUNT_BITS'(1);
      else if (fall_sync[1] && fall_count != EDGE_FULL)
        fall_count <= fall_count + 1'b1;
    end

  logic [1:0] rise_sync;
  logic rise_window_last, open;
  logic [EDGE_COUNT_BITS-1:0] rise_count, fall_held;

  always_ff @(posedge clk_fb2 or negedge rst_fb_n)
    if (!rst_fb_n) begin
      rise_sync <= '0;
      rise_window_last <= 1'b0;
      rise_count <= '0;
      fall_held <= '0;
      open <= 1'b0;
      fb_void <= 1'b0;
      fb_sum <= '0;
      done_toggle <= 1'b0;
    end else begin
      rise_sync <= {rise_sync[0], request};
      rise_window_last <= rise_sync[1];
      if (rise_sync[1] && !rise_window_last)
        rise_count <= EDGE_COUNT_BITS'(1);
      else if (rise_sync[1] && rise_count != EDGE_FULL)
        rise_count <= rise_count + 1'b1;

      // The falling edges' count is taken on this edge before it is added, and the window closes only once
      // fall_window_last is low, a whole cycle after that count's last step. The sum is then a full-cycle path
      // rather than a half-cycle one.
      fall_held <= fall_count;

      // a window that lor touched is void; fall_window_last is read half a cycle after it changes
      if (rise_sync[1] && !rise_window_last) begin
        open <= 1'b1;
        fb_void <= lor;
      end else if (open) begin
        if (lor)
          fb_void <= 1'b1;
        if (!rise_sync[1] && !fall_window_last) begin
          open <= 1'b0;
          fb_sum <= COUNT_BITS'(rise_count) + COUNT_BITS'(fall_held);
          done_toggle <= !done_toggle;
        end
      end
    end

endmodule
