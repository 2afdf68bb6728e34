`timescale 1ps / 1ps
// Akerin band search

module akerin_bandcal
  import akerin_pkg::FIRST_COUNT_CYC;
(
    input  logic       clk_ref,
    input  logic       clk_fb,
    input  logic       rst_ref_n,
    input  logic       rst_fb_n,
    input  logic       start,
    input  logic       freeze,
    output logic [2:0] band,
    output logic       done,
    output logic       fail
);

  // cal_fail limits, with one count of margin on the least tuning inside 0.20 to 0.45 V over the five
  // corners of the vco bench: 17.26 % up (ff_hot) and 17.76 % down (ss_hot). Revise both when the
  // ring's tuning changes.
  localparam int unsigned SLOW_ERR_MAX = 8;
  localparam int unsigned FAST_ERR_MAX = 12;

  localparam int unsigned WAIT_CYC  = 8;
  localparam int unsigned SHORT_CYC = 16;
  localparam int unsigned LONG_CYC  = 64;
  localparam int unsigned DRAIN_CYC = 16;
  localparam int unsigned TMR_W     = $clog2((FIRST_COUNT_CYC > LONG_CYC) ? FIRST_COUNT_CYC : LONG_CYC);

  localparam logic [TMR_W-1:0] SETTLE_LOAD = TMR_W'(FIRST_COUNT_CYC - 1);
  localparam logic [TMR_W-1:0] WAIT_LOAD   = TMR_W'(WAIT_CYC - 1);
  localparam logic [TMR_W-1:0] SHORT_LOAD  = TMR_W'(SHORT_CYC - 1);
  localparam logic [TMR_W-1:0] LONG_LOAD   = TMR_W'(LONG_CYC - 1);
  localparam logic [TMR_W-1:0] DRAIN_LOAD  = TMR_W'(DRAIN_CYC - 1);
  localparam logic [7:0]       TGT_SHORT   = 8'(SHORT_CYC);
  localparam logic [7:0]       TGT_LONG    = 8'(LONG_CYC);
  localparam logic [7:0]       SLOW_LIMIT  = 8'(LONG_CYC - SLOW_ERR_MAX);
  localparam logic [7:0]       FAST_LIMIT  = 8'(LONG_CYC + FAST_ERR_MAX);

  typedef enum logic [2:0] {
    S_IDLE   = 3'd0,
    S_SETTLE = 3'd1,
    S_WAIT   = 3'd2,
    S_COUNT  = 3'd3,
    S_DRAIN  = 3'd4,
    S_DECIDE = 3'd5,
    S_DONE   = 3'd6
  } state_t;

  // fb counter, gated by the synchronised window
  logic       win_ref, win_s, win_q;
  logic [7:0] cnt;

  akerin_sync u_win_sync (.clk(clk_fb), .rst_n(rst_fb_n), .d(win_ref), .q(win_s));

  always_ff @(posedge clk_fb or negedge rst_fb_n)
    if (!rst_fb_n) begin
      win_q <= 1'b0;
      cnt   <= 8'd0;
    end else begin
      win_q <= win_s;
      if (win_s && !win_q)             cnt <= 8'd1;
      else if (win_s && cnt != 8'hff)  cnt <= cnt + 8'd1;
    end

  // window acknowledge back to ref
  logic ack_s;
  akerin_sync u_ack_sync (.clk(clk_ref), .rst_n(rst_ref_n), .d(win_s), .q(ack_s));

  // search state
  state_t           state;
  logic [2:0]       ph;
  logic [TMR_W-1:0] tmr;
  logic             clean, seen;
  logic [7:0]       meas, cnt_b;
  logic [2:0]       band_r, band_b;
  logic             done_r, fail_r;

  function automatic logic [7:0] err_of(input logic [7:0] c);
    return (c >= TGT_LONG) ? c - TGT_LONG : TGT_LONG - c;
  endfunction

  function automatic logic fails(input logic [7:0] c);
    return (c < SLOW_LIMIT) || (c > FAST_LIMIT);
  endfunction

  // Keep the bit on a count of 16 too, so the nearest band is b - 1, b or b + 1 and the sign of b's
  // 64-cycle error names the one neighbour to count. The nearer of the two is kept unless only the
  // other passes the limits, which happens midway in the widest step (29.9 %, ss_cold).
  wire       keep_bit = (meas <= TGT_SHORT);
  wire       nearer_n = err_of(meas) < err_of(cnt_b);
  wire       keep_n   = (fails(nearer_n ? meas : cnt_b) && !fails(nearer_n ? cnt_b : meas)) ? !nearer_n
                                                                                              : nearer_n;
  wire [7:0] kept_cnt = keep_n ? meas : cnt_b;

  wire [2:0] next_band = (ph == 3'd0) ? {keep_bit, 2'b10}
                       : (ph == 3'd1) ? {band_r[2], keep_bit, 1'b1}
                       :                {band_r[2:1], keep_bit};

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      state   <= S_IDLE;
      ph      <= 3'd0;
      tmr     <= '0;
      win_ref <= 1'b0;
      clean   <= 1'b0;
      seen    <= 1'b0;
      meas    <= 8'd0;
      cnt_b   <= 8'd0;
      band_b  <= 3'b100;
      band_r  <= 3'b100;
      done_r  <= 1'b0;
      fail_r  <= 1'b0;
    end else if (start) begin
      state   <= S_SETTLE;
      ph      <= 3'd0;
      tmr     <= SETTLE_LOAD;
      win_ref <= 1'b0;
      band_r  <= 3'b100;
      done_r  <= 1'b0;
      fail_r  <= 1'b0;
    end else if (!freeze) begin
      case (state)
        S_IDLE, S_DONE: ;

        // wait, then open a window
        S_SETTLE, S_WAIT:
          if (tmr != '0) tmr <= tmr - 1'b1;
          else begin
            state   <= S_COUNT;
            tmr     <= (ph < 3'd3) ? SHORT_LOAD : LONG_LOAD;
            win_ref <= 1'b1;
            clean   <= !ack_s;
            seen    <= 1'b0;
          end

        // count
        S_COUNT: begin
          if (ack_s) seen <= 1'b1;
          if (tmr != '0) tmr <= tmr - 1'b1;
          else begin
            state   <= S_DRAIN;
            tmr     <= DRAIN_LOAD;
            win_ref <= 1'b0;
          end
        end

        // Read the count only once the acknowledge has fallen, so the fb counter has stopped. A
        // window that never saw a clean handshake (fb stopped or slower than about ref/7) reads 0.
        S_DRAIN: begin
          if (ack_s) seen <= 1'b1;
          if (!ack_s && seen) begin
            state <= S_DECIDE;
            meas  <= clean ? cnt : 8'd0;
          end else if (tmr == '0) begin
            state <= S_DECIDE;
            meas  <= 8'd0;
          end else tmr <= tmr - 1'b1;
        end

        // decide
        S_DECIDE: begin
          state <= S_WAIT;
          tmr   <= WAIT_LOAD;
          ph    <= ph + 3'd1;
          case (ph)
            3'd0, 3'd1, 3'd2: begin
              band_r <= next_band;
              if (next_band == band_r) tmr <= '0;
            end
            3'd3: begin
              band_b <= band_r;
              cnt_b  <= meas;
              if (meas < TGT_LONG && band_r != 3'd7)      band_r <= band_r + 3'd1;
              else if (meas > TGT_LONG && band_r != 3'd0) band_r <= band_r - 3'd1;
              else begin
                state  <= S_DONE;
                done_r <= 1'b1;
                fail_r <= fails(meas);
              end
            end
            default: begin
              state  <= S_DONE;
              band_r <= keep_n ? band_r : band_b;
              done_r <= 1'b1;
              fail_r <= fails(kept_cnt);
            end
          endcase
        end

        default: state <= S_IDLE;
      endcase
    end

  assign band = band_r;
  assign done = done_r;
  assign fail = fail_r;

endmodule
