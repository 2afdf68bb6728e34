`timescale 1ps / 1ps
// Akerin PLL controller

module akerin_ctrl
  import akerin_pkg::seq_state_t;
(
    input  logic        clk_ref,
    input  logic        clk_fb,
    input  logic        rst_n,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,
    output logic [2:0]  band,
    output logic [2:0]  icp,
    output logic        m4,
    output logic [1:0]  s,
    output logic        en,
    output logic        hold,
    output logic        pump_en,
    output logic        sel_vco,
    output logic        locked,
    output logic        lol,
    output logic        lor,
    output logic        cal_fail
);

  // Resets. The fb domain runs only while the ring is enabled: it is held in reset whenever en is 0
  // and released two fb edges after the ring starts. Its reset comes from the ref domain's, so it is
  // asserted as soon as rst_n is, with no fb edge and whatever en was before.
  logic rst_ref_n, rst_fb_n;
  akerin_sync u_rst_ref (.clk(clk_ref), .rst_n(rst_n),            .d(1'b1), .q(rst_ref_n));
  akerin_sync u_rst_fb  (.clk(clk_fb),  .rst_n(rst_ref_n && en), .d(1'b1), .q(rst_fb_n));

  // registers
  logic       run, auto_cal, research, ratio_new;
  logic [4:0] ratio;
  logic [2:0] band_set;
  logic       seq_locked, cal_done, unstable, acq_timeout;
  logic       ev_lol, ev_lor, ev_fail, ev_lock, ev_unstable, ev_acq_timeout;
  seq_state_t state;
  logic       lor_ref;

  akerin_regs u_regs (
      .clk_ref, .rst_ref_n, .we, .addr, .wdata, .rdata,
      .run, .auto_cal, .research, .ratio, .ratio_new, .band_set, .band, .icp,
      .locked(seq_locked), .lol, .lor(lor_ref), .cal_fail, .cal_done, .unstable, .acq_timeout, .sel_vco,
      .state, .ev_lol, .ev_lor, .ev_fail, .ev_lock, .ev_unstable, .ev_acq_timeout
  );

  // sequencer
  logic       cal_start, cal_freeze, cal_done_in, cal_fail_in;
  logic [2:0] cal_band;
  logic       lock_clear, lock_ok, release_req, seq_pump_en;

  akerin_seq u_seq (
      .clk_ref, .rst_ref_n,
      .run, .auto_cal, .research, .ratio_new, .ratio, .band_set,
      .cal_start, .cal_freeze, .cal_band, .cal_done_in, .cal_fail_in,
      .lock_clear, .lock_ok, .lor(lor_ref), .release_req,
      .en, .hold, .pump_en(seq_pump_en), .sel_vco, .m4, .s, .band,
      .locked(seq_locked), .lol, .cal_done, .cal_fail, .unstable, .acq_timeout, .state,
      .ev_lol, .ev_lor, .ev_fail, .ev_lock, .ev_unstable, .ev_acq_timeout
  );

  // band search
  akerin_bandcal u_cal (
      .clk_ref, .clk_fb, .rst_ref_n, .rst_fb_n,
      .start(cal_start), .freeze(cal_freeze),
      .band(cal_band), .done(cal_done_in), .fail(cal_fail_in)
  );

  // lock detector
  akerin_lockdet u_lockdet (
      .clk_ref, .clk_fb, .rst_ref_n, .rst_fb_n,
      .clear(lock_clear), .locked(lock_ok)
  );

  // loss of reference
  logic trip;
  akerin_refmon u_refmon (
      .clk_ref, .clk_fb, .rst_ref_n, .rst_fb_n,
      .pump_en(seq_pump_en), .release_req, .trip
  );
  akerin_sync u_lor_sync (.clk(clk_ref), .rst_n(rst_ref_n), .d(trip), .q(lor_ref));

  // The trip gates the pump and locked after the sequencer, so both fall while the ref domain is
  // stopped.
  assign pump_en = seq_pump_en && !trip;
  assign locked  = seq_locked && !trip;
  assign lor     = trip;

endmodule
