// package test: WINDOW_CYCLES is missing
package model_no_window_pkg;
  localparam int STARTUP_CYCLES = 32;
  localparam int BAND_BITS = 3;
  localparam int PRESET_CYCLES = 16;
  localparam int BIT_WAIT_CYCLES = 8;
  localparam int COUNT_TARGET = 128;
  localparam int LOCK_TOLERANCE = 1;
  localparam int FLL_SETTLE_CYCLES = 32;
  localparam int FLL_WINDOWS_MAX = 16;
  localparam int RELOCK_ERROR = 3;
  localparam int ERROR_WINDOWS = 2;
  localparam int RELOCK_WAIT_CYCLES = 32;
endpackage
