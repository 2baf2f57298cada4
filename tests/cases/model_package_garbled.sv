// package test: one value is not an integer literal
package model_garbled_pkg;
  localparam int STARTUP_CYCLES = 32;
  localparam int WINDOW_CYCLES = sixty_four;
endpackage
