// every window, wait and count of the sequence, in cycles of the clock named beside it;
// model/ reads these by name, so a rename must be made there too
package lulsa_pkg;

  // start-up, CLK_REF2 cycles of 16 ns
  localparam int STARTUP_CYCLES = 32;

  // band search
  localparam int BAND_BITS = 3;
  localparam int PRESET_CYCLES = 16;
  localparam int BIT_WAIT_CYCLES = 8;
  localparam int WINDOW_CYCLES = 64;
  localparam int COUNT_TARGET = 128;

  // frequency-locked helper
  localparam int LOCK_TOLERANCE = 1;
  localparam int FLL_SETTLE_CYCLES = 32;
  localparam int FLL_WINDOWS_MAX = 16;

  // lock detection
  localparam int LOCK_WINDOWS = 2;
  localparam int RELOCK_ERROR = 3;
  localparam int LONG_WINDOW_CYCLES = 1024;
  localparam int LONG_COUNT_TARGET = 2048;
  localparam int LONG_ERROR = 2;
  localparam int ERROR_WINDOWS = 2;

  // loss of reference and holdover
  localparam int LOR_FB2_CYCLES = 4;
  localparam int RELOCK_WAIT_CYCLES = 32;

endpackage
