// package test: values built from earlier constants, and a typedef that is not a localparam
package model_expression_pkg;
  localparam int EDGE_COUNT_BITS = 12;
  localparam int COUNT_BITS = EDGE_COUNT_BITS + 1;
  localparam int LONG_WINDOW_CYCLES = 16 * 64;
  localparam int MASK = (1 << COUNT_BITS) - 1;
  typedef enum logic [1:0] {
    S_ONE = 2'd0,
    S_TWO = 2'd1
  } state_t;
endpackage
