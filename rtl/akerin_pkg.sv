`timescale 1ps / 1ps
// Akerin logic constants

package akerin_pkg;

  // Reference cycles from hold rising to a search's first count window. C1 charges through R, so
  // vctrl needs about 400 ns at ss_cold to come within 10 mV of vmid. The hold bench and the model
  // read this value from here: keep the line's form.
  localparam int unsigned FIRST_COUNT_CYC = 128;

  // Reference cycles from closing the loop to acq_timeout. Acquisition takes 1.43 us in the logic
  // bench (model at tt), so 3.28 us leaves a factor of 2.3. The band search's own d_cosim top
  // compiles this package without the sequencer, hence the lint waiver.
  /* verilator lint_off UNUSEDPARAM */
  localparam int unsigned ACQ_TIMEOUT_CYC = 1024;

  // Reference cycles from sel_vco falling to en falling when the part is stopped. The selector leaves
  // the ring within two ck falls and hands the pin to the reference within about 17.6 ns, so the ring
  // is stopped only after the pin is on the reference. The selstop bench reads this value from here.
  localparam int unsigned STOP_WAIT_CYC = 8;

  // Reference cycles of unbroken lock (64 lock windows, 6.55 us) after which an earlier loss of lock is
  // forgotten, so that a loss in the same band searches and relocks again instead of parking with
  // unstable.
  localparam int unsigned LOCK_HELD_CYC = 2048;
  /* verilator lint_on UNUSEDPARAM */

  // Sequencer states, as read in STATUS[12:9]
  typedef enum logic [3:0] {
    SEQ_OFF     = 4'd0,
    SEQ_SEARCH  = 4'd1,
    SEQ_WAIT    = 4'd2,
    SEQ_ACQUIRE = 4'd3,
    SEQ_LOCKED  = 4'd4,
    SEQ_FAIL    = 4'd5,
    SEQ_LOR     = 4'd6,
    SEQ_STOP    = 4'd7
  } seq_state_t;

  // Decode N = 4 M + S into {m4, s1, s0}. Every ratio output of the logic comes from here, so m4 = 1
  // never meets S > 0.
  function automatic logic [2:0] ratio_code(input logic [4:0] n);
    return (n == 5'd16) ? 3'b100 : {1'b0, n[1:0]};
  endfunction

endpackage
