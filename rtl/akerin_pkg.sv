`timescale 1ps / 1ps
// Akerin logic constants

package akerin_pkg;

  // Reference cycles from hold rising to the opening of a search's first count window. The filter's
  // C1 charges through R from 0 V, so vctrl needs about 400 ns at ss_cold to come within 10 mV of vmid.
  // The hold bench and the model read this value from here.
  localparam int unsigned FIRST_COUNT_CYC = 128;

endpackage
