// every window, wait and count of the sequence, in cycles of the clock named beside it;
// model/ reads these by name, so a rename must be made there too
package lulsa_pkg;

  // start-up, CLK_REF2 cycles of 16 ns
  localparam int STARTUP_CYCLES = 32;

  // band search
  localparam int BAND_BITS = 3;
  // the first search window is requested 3 cycles after this wait, 368 ns after PRESET rises, 1.4 times the
  // slowest settling of VCTRL and C1 to within 5 mV of VSEARCH (263 ns, ss at 1.71 V and -40 C, from 0 V)
  localparam int PRESET_CYCLES = 20;
  localparam int BIT_WAIT_CYCLES = 8;
  localparam int WINDOW_CYCLES = 64;
  localparam int COUNT_TARGET = 128;

  // a count this far from the target at VCTRL = VSEARCH is out of reach of any band, since a whole band
  // spans about 320 MHz (0.8 V at 400 MHz/V) and one count is 31 MHz
  localparam int BAND_REACH = 10;

  // frequency-locked helper
  localparam int LOCK_TOLERANCE = 1;
  // the helper's first pulses leave C1 up to 13 mV from VCTRL at ss_hot, and C1 returns with R C1 (0.62 us
  // there), so the handover waits 3.3 R C1 and leaves the tank about 0.5 MHz from 4.000 GHz at worst
  localparam int FLL_SETTLE_CYCLES = 128;
  localparam int FLL_WINDOWS_MAX = 16;

  // lock detection
  localparam int LOCK_WINDOWS = 2;
  localparam int RELOCK_ERROR = 3;
  localparam int LONG_WINDOW_CYCLES = 1024;
  localparam int LONG_COUNT_TARGET = 2048;
  localparam int LONG_ERROR = 2;
  localparam int ERROR_WINDOWS = 2;

  // loss of reference and holdover
  // CLK_FB2 cycles without a change of the watched pair; a false lor needs CLK_FB2 near three times CLK_REF2
  localparam int LOR_FB2_CYCLES = 3;
  localparam int RELOCK_WAIT_CYCLES = 32;
  // CLK_REF2 cycles in HOLD without a change of CLK_FB2's toggle before CLK_FB2 counts as stopped
  localparam int HOLD_TIMEOUT_CYCLES = 32;

  // feedback counter: CLK_REF2 cycles after a window closes before CLK_FB2 counts as stopped, and the widths
  // of each edge's counter and of their sum
  localparam int COUNT_TIMEOUT_CYCLES = 16;
  localparam int EDGE_COUNT_BITS = 12;
  localparam int COUNT_BITS = 13;

  // sequencer states, as read in STATUS
  typedef enum logic [3:0] {
    S_IDLE    = 4'd0,
    S_STARTUP = 4'd1,
    S_SEARCH  = 4'd2,
    S_PRESET  = 4'd3,
    S_FLL     = 4'd4,
    S_SETTLE  = 4'd5,
    S_TRACK   = 4'd6,
    S_LOCKED  = 4'd7,
    S_HOLD    = 4'd8,
    S_RELOCK  = 4'd9,
    S_FAIL    = 4'd10
  } state_t;

endpackage
