module ref_monitor
  import lulsa_pkg::*;
(
  input  logic clk_ref2,
  input  logic rst_ref_n,
  input  logic clk_fb2,
  input  logic rst_fb_n,
  input  logic clear,           // CLK_REF2 domain, high in HOLD, FAIL and IDLE
  output logic lor,             // CLK_FB2 domain
  output logic flag,            // set at once by lor, cleared by clear on CLK_REF2; gates the pumps and locked
  output logic lor_seen,        // flag through two flops on CLK_REF2
  output logic feedback_moved   // CLK_REF2 domain, CLK_FB2's toggle seen to change
);

  localparam int QUIET_BITS = $clog2(LOR_FB2_CYCLES + 1);

  // watched pair, a two-bit Gray count of CLK_REF2 cycles
  // The pair changes every cycle, yet each bit holds for two, so a sample taken on a change can be wrong in
  // one bit alone and reads as the old or the new state. In lock at most two samples in a row agree.
  logic [1:0] gray;

  always_ff @(posedge clk_ref2 or negedge rst_ref_n)
    if (!rst_ref_n)
      gray <= '0;
    else
      gray <= {gray[0], ~gray[1]};

  // the first stage samples on the falling edge, so that lor (and with it SS_EN and FLL_EN) falls within
  // 100 ns of a stop in every phase; half a CLK_FB2 cycle (8 ns) is ample to resolve
  logic [1:0] first_stage;

  always_ff @(negedge clk_fb2 or negedge rst_fb_n)
    if (!rst_fb_n)
      first_stage <= '0;
    else
      first_stage <= gray;

  logic [1:0] sampled, previous;
  logic armed, lor_set;
  logic [QUIET_BITS-1:0] quiet;

  always_ff @(posedge clk_fb2 or negedge rst_fb_n)
    if (!rst_fb_n) begin
      sampled <= '0;
      previous <= '0;
      armed <= 1'b0;
      quiet <= '0;
      lor <= 1'b0;
      lor_set <= 1'b0;
    end else begin
      sampled <= first_stage;
      previous <= sampled;
      if (sampled != previous) begin
        armed <= 1'b1;
        quiet <= '0;
        lor <= 1'b0;
        lor_set <= 1'b0;
      end else if (armed && quiet != QUIET_BITS'(LOR_FB2_CYCLES)) begin
        quiet <= quiet + 1'b1;
        lor <= quiet == QUIET_BITS'(LOR_FB2_CYCLES - 1);
        lor_set <= quiet == QUIET_BITS'(LOR_FB2_CYCLES - 1);
      end
    end

  // loss-of-reference flag on CLK_REF2
  // lor_set is its one asynchronous input, so it is cleared synchronously (CLK_REF2 runs two cycles with
  // rst_ref_n low before the sequencer leaves reset). Its release is a hazard only while clear is high, since
  // elsewhere D is already high, and there the pumps and locked are low already.
  logic started;

  always_ff @(posedge clk_ref2 or negedge rst_ref_n)
    if (!rst_ref_n)
      started <= 1'b0;
    else
      started <= 1'b1;

  always_ff @(posedge clk_ref2 or posedge lor_set)
    if (lor_set)
      flag <= 1'b1;
    else if (!started || clear)
      flag <= 1'b0;

  // ordinary synchroniser, since lor can rise in any phase of a running CLK_REF2
  logic [1:0] flag_sync;

  always_ff @(posedge clk_ref2 or negedge rst_ref_n)
    if (!rst_ref_n)
      flag_sync <= '0;
    else
      flag_sync <= {flag_sync[0], flag};

  assign lor_seen = flag_sync[1];

  // CLK_FB2 watched the other way, for HOLD: a toggle through two flops on CLK_REF2, and a third to see it change.
  // A toggle reads as stopped only with CLK_FB2 near an even multiple of CLK_REF2, which no band reaches.
  logic feedback_toggle;
  logic [2:0] feedback_sync;

  always_ff @(posedge clk_fb2 or negedge rst_fb_n)
    if (!rst_fb_n)
      feedback_toggle <= 1'b0;
    else
      feedback_toggle <= !feedback_toggle;

  always_ff @(posedge clk_ref2 or negedge rst_ref_n)
    if (!rst_ref_n)
      feedback_sync <= '0;
    else
      feedback_sync <= {feedback_sync[1:0], feedback_toggle};

  assign feedback_moved = feedback_sync[2] != feedback_sync[1];

endmodule
