// a package without BIT_WAIT_CYCLES, for the model bench's constant reader
package lulsa_pkg;
  localparam int PRESET_CYCLES = 16;
  localparam int WINDOW_CYCLES = 64;
endpackage
