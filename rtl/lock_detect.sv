module lock_detect
  import lulsa_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  clear,
  input  logic                  ready,
  input  logic                  void_window,
  input  logic                  long_window,
  input  logic [COUNT_BITS-1:0] count,
  output logic                  valid,    // a valid window has just closed
  output logic                  close,    // ... within the tolerance
  output logic                  slow,     // ... below its target
  output logic                  good,     // LOCK_WINDOWS valid windows in a row within the tolerance
  output logic                  bad       // ERROR_WINDOWS valid windows in a row off by the error limit
);

  localparam int RUN_BITS = 2;

  logic [COUNT_BITS:0] target, error;
  logic near, far;

  always_comb begin
    target = long_window ? (COUNT_BITS + 1)'(LONG_COUNT_TARGET) : (COUNT_BITS + 1)'(COUNT_TARGET);
    error = {1'b0, count} >= target ? {1'b0, count} - target : target - {1'b0, count};
    near = long_window ? error < (COUNT_BITS + 1)'(LONG_ERROR) : error <= (COUNT_BITS + 1)'(LOCK_TOLERANCE);
    far = long_window ? error >= (COUNT_BITS + 1)'(LONG_ERROR) : error >= (COUNT_BITS + 1)'(RELOCK_ERROR);
  end

  logic [RUN_BITS-1:0] good_run, bad_run;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      good_run <= '0;
      bad_run <= '0;
      valid <= 1'b0;
      close <= 1'b0;
      slow <= 1'b0;
      good <= 1'b0;
      bad <= 1'b0;
    end else begin
      valid <= 1'b0;
      good <= 1'b0;
      bad <= 1'b0;
      if (clear) begin
        good_run <= '0;
        bad_run <= '0;
      end else if (ready && !void_window) begin
        valid <= 1'b1;
        close <= near;
        slow <= {1'b0, count} < target;
        if (near) begin
          bad_run <= '0;
          if (good_run == RUN_BITS'(LOCK_WINDOWS - 1)) begin
            good <= 1'b1;
            good_run <= '0;
          end else begin
            good_run <= good_run + 1'b1;
          end
        end else if (far) begin
          good_run <= '0;
          if (bad_run == RUN_BITS'(ERROR_WINDOWS - 1)) begin
            bad <= 1'b1;
            bad_run <= '0;
          end else begin
            bad_run <= bad_run + 1'b1;
          end
        end else begin
          good_run <= '0;
          bad_run <= '0;
        end
      end
    end

endmodule
