// Shared lane constants

package revolvingphase_pkg;
  localparam int DAC_BITS = 10;
endpackage
