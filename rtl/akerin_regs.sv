`timescale 1ps / 1ps
// Akerin register file

module akerin_regs
  import akerin_pkg::seq_state_t;
(
    input  logic        clk_ref,
    input  logic        rst_ref_n,

    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,

    output logic        run,
    output logic        auto_cal,
    output logic        research,
    output logic [4:0]  ratio,
    output logic        ratio_new,
    output logic [2:0]  band_set,
    input  logic [2:0]  band,
    output logic [2:0]  icp,

    input  logic        locked,
    input  logic        lol,
    input  logic        lor,
    input  logic        cal_fail,
    input  logic        cal_done,
    input  logic        unstable,
    input  logic        acq_timeout,
    input  logic        sel_vco,
    input  seq_state_t  state,
    input  logic        ev_lol,
    input  logic        ev_lor,
    input  logic        ev_fail,
    input  logic        ev_lock,
    input  logic        ev_unstable,
    input  logic        ev_acq_timeout
);

  localparam logic [3:0]  ADDR_CTRL   = 4'h0;
  localparam logic [3:0]  ADDR_RATIO  = 4'h1;
  localparam logic [3:0]  ADDR_BAND   = 4'h2;
  localparam logic [3:0]  ADDR_ICP_LO = 4'h3;
  localparam logic [3:0]  ADDR_ICP_HI = 4'h4;
  localparam logic [3:0]  ADDR_STATUS = 4'h5;
  localparam logic [3:0]  ADDR_EVENTS = 4'h6;
  localparam logic [3:0]  ADDR_ID     = 4'h7;
  localparam logic [15:0] CHIP_ID     = 16'hA4E1;
  localparam logic [2:0]  ICP_MIN     = 3'd2;
  localparam logic [2:0]  ICP_MAX     = 3'd5;

  logic [15:0] icp_lo, icp_hi;
  logic [5:0]  events;

  // Hold each pump code inside the benched range 2..5: outside it the loop's bandwidth leaves 4 to 16 MHz.
  function automatic logic [15:0] icp_clamp(input logic [15:0] word);
    logic [15:0] held;
    held = 16'd0;
    for (int k = 0; k < 4; k++) begin
      logic [2:0] code;
      code = word[4*k +: 3];
      held[4*k +: 3] = (code < ICP_MIN) ? ICP_MIN : (code > ICP_MAX) ? ICP_MAX : code;
    end
    return held;
  endfunction

  wire write_ctrl  = we && addr == ADDR_CTRL;
  wire write_ratio = we && addr == ADDR_RATIO;
  wire write_band  = we && addr == ADDR_BAND;
  wire ratio_ok    = wdata >= 16'd12 && wdata <= 16'd16;

  // A change of the band's source, or of BAND while it is the source, starts a new search like the
  // research bit, so the change never reaches a running loop.
  wire new_source = (write_ctrl && wdata[1] != auto_cal)
                    || (write_band && !auto_cal && wdata[2:0] != band_set);

  // writes
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      run       <= 1'b1;
      auto_cal  <= 1'b1;
      research  <= 1'b0;
      ratio     <= 5'd16;
      ratio_new <= 1'b0;
      band_set  <= 3'd0;
      icp_lo    <= 16'h3333;
      icp_hi    <= 16'h3333;
      events    <= 6'd0;
    end else begin
      research  <= (write_ctrl && wdata[2]) || new_source;
      ratio_new <= write_ratio && ratio_ok && wdata[4:0] != ratio;
      if (write_ctrl) {auto_cal, run} <= wdata[1:0];
      if (write_ratio && ratio_ok) ratio <= wdata[4:0];
      if (write_band)                band_set <= wdata[2:0];
      if (we && addr == ADDR_ICP_LO) icp_lo <= icp_clamp(wdata);
      if (we && addr == ADDR_ICP_HI) icp_hi <= icp_clamp(wdata);
      // An event in the cycle of a clearing write is kept.
      events <= (events & ~((we && addr == ADDR_EVENTS) ? wdata[5:0] : 6'd0))
                | {ev_acq_timeout, ev_unstable, ev_lock, ev_fail, ev_lor, ev_lol};
    end

  // pump code of the band in use
  wire [31:0] icp_all = {icp_hi, icp_lo};
  assign icp = icp_all[{band, 2'b00} +: 3];

  // reads
  always_comb
    case (addr)
      ADDR_CTRL:   rdata = {14'd0, auto_cal, run};
      ADDR_RATIO:  rdata = {11'd0, ratio};
      ADDR_BAND:   rdata = {13'd0, band_set};
      ADDR_ICP_LO: rdata = icp_lo;
      ADDR_ICP_HI: rdata = icp_hi;
      ADDR_STATUS: rdata = {1'b0, acq_timeout, unstable, state, band, sel_vco, cal_done, cal_fail, lor, lol,
                            locked};
      ADDR_EVENTS: rdata = {10'd0, events};
      ADDR_ID:     rdata = CHIP_ID;
      default:     rdata = 16'd0;
    endcase

endmodule
