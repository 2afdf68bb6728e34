`timescale 1ps / 1ps
// akerin_bandcal: the band search that places the ring before the loop closes (DR-1, DR-2).
//
// Clocks: clk_ref, the reference (312.5 MHz), and clk_fb, the divided VCO clock (about 312.5 MHz near the
// target, at most 1 / 1.2 ns while the search visits high bands at a fast corner). The two are asynchronous.
//
// Sequence, started by a rising edge of start (or right after reset when start is held at 1):
//   settle   hold = 1, pump_en = 0, band = 3'b100, for 32 ref cycles (bias and vmid settle, DR-1)
//   binary   for bit 2, 1, 0: the trial bit is set, 8 ref cycles of wait (none for bit 2: the settle
//            covers it), fb edges counted over 16 ref cycles; count < 16 keeps the bit (code up =
//            frequency up), else it is cleared
//   check    band b and its neighbour towards the target are counted over 64 ref cycles each (8 cycles
//            of wait before each) and the nearer is kept (DR-2); at band 0 or 7 with no neighbour
//            towards the target the other neighbour is counted, for its step only
//   done     hold = 0, pump_en = 1, cal_done = 1; cal_fail = 1 when the kept band's error exceeds half
//            its measured step + 1 count. A failed search still releases the loop in the kept band (the
//            nearest the ring can reach) and leaves the decision to the sequencer.
//
// Clock-domain crossing of each count: win_ref (a ref flop, high for exactly the window) is brought into
// the fb domain by two flops (win_m, win_s); the fb counter restarts on the first fb edge that sees win_s
// high and counts every fb edge that sees it high, saturating at 255. win_s returns to the ref domain by
// two flops (ack_m, ack_s). The count is read only after ack_s has been seen high during the window and
// has fallen again, so the counter has stopped at least one ref cycle earlier. A window whose handshake
// did not start clean, never saw the acknowledge, or whose acknowledge did not fall within 16 ref cycles
// (fb stopped or slower than about ref/7) reads as 0 counts: the counter is never read while it can move.
//
// Resets: rst_n asserts asynchronously in both domains; release is synchronised by two flops in each
// domain. With fb stopped, the fb domain stays in reset and every window reads 0: the search ends at
// band 7 with cal_fail = 1.
//
// Timing for the flow: clk_ref and clk_fb are asynchronous clock groups. The paths win_ref -> win_m,
// win_s -> ack_m and cnt -> meas cross domains; cnt -> meas is held stable by the handshake.
module akerin_bandcal (
    input  logic       clk_ref,   // reference clock
    input  logic       clk_fb,    // divided VCO clock
    input  logic       rst_n,     // asynchronous assert, release synchronised in each domain
    input  logic       start,     // ref-domain request: a rising edge (re)starts the search
    output logic [2:0] band,      // ring band code, code up = frequency up
    output logic       hold,      // 1: loop filter held at vmid
    output logic       pump_en,   // 1: charge pump enabled
    output logic       cal_done,  // 1: search finished, band valid
    output logic       cal_fail   // 1: kept band's error exceeds half its measured step + 1 count
);

  // Window lengths, waits and targets in ref cycles (fixed by the architecture).
  localparam logic [6:0] SETTLE_CYC = 7'd32;
  localparam logic [6:0] WAIT_CYC   = 7'd8;
  localparam logic [6:0] SHORT_CYC  = 7'd16;   // binary-step window
  localparam logic [6:0] LONG_CYC   = 7'd64;   // check window
  localparam logic [6:0] DRAIN_CYC  = 7'd16;   // bound on the acknowledge's fall
  localparam logic [7:0] TGT_SHORT  = 8'd16;   // fb = f_vco / N: 16 fb edges in 16 ref cycles at target
  localparam logic [7:0] TGT_LONG   = 8'd64;

  typedef enum logic [2:0] {
    S_IDLE   = 3'd0,
    S_SETTLE = 3'd1,
    S_WAIT   = 3'd2,
    S_COUNT  = 3'd3,
    S_DRAIN  = 3'd4,
    S_DECIDE = 3'd5,
    S_DONE   = 3'd6
  } state_t;

  // ---------------------------------------------------------------- reset synchronisers
  logic rr_m, rst_ref_n;
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) {rst_ref_n, rr_m} <= 2'b00;
    else        {rst_ref_n, rr_m} <= {rr_m, 1'b1};

  logic rf_m, rst_fb_n;
  always_ff @(posedge clk_fb or negedge rst_n)
    if (!rst_n) {rst_fb_n, rf_m} <= 2'b00;
    else        {rst_fb_n, rf_m} <= {rf_m, 1'b1};

  // ---------------------------------------------------------------- fb domain: window sync and counter
  logic       win_ref;            // ref-domain window request
  logic       win_m, win_s, win_q;
  logic [7:0] cnt;

  always_ff @(posedge clk_fb or negedge rst_fb_n)
    if (!rst_fb_n) begin
      win_m <= 1'b0;
      win_s <= 1'b0;
      win_q <= 1'b0;
      cnt   <= 8'd0;
    end else begin
      win_m <= win_ref;
      win_s <= win_m;
      win_q <= win_s;
      if (win_s && !win_q)          cnt <= 8'd1;          // first edge of the window
      else if (win_s && cnt != 8'hff) cnt <= cnt + 8'd1;  // saturate: never wrap to a slow reading
    end

  // ---------------------------------------------------------------- ref domain: acknowledge sync
  logic ack_m, ack_s;
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) {ack_s, ack_m} <= 2'b00;
    else            {ack_s, ack_m} <= {ack_m, win_s};

  // ---------------------------------------------------------------- ref domain: sequencer
  state_t     state;
  logic [2:0] ph;          // 0..2: binary steps for bit 2..0; 3: band b; 4: neighbour
  logic [6:0] tmr;         // cycles left in the current state, minus one
  logic       start_q;
  logic       clean;       // acknowledge was low when the window opened
  logic       seen;        // acknowledge was seen high during the window
  logic [7:0] meas;        // the window's count (0 when the handshake failed)
  logic [2:0] band_b;      // binary result
  logic [7:0] cnt_b;       // its 64-cycle count
  logic [2:0] band_r;
  logic       hold_r, pump_en_r, done_r, fail_r;

  wire start_edge = start && !start_q;

  // Check arithmetic (used in S_DECIDE, phases 3 and 4).
  wire        up_dir  = (meas <= TGT_LONG) ? (band_r != 3'd7) : (band_r == 3'd0);
  wire [7:0]  err_b   = (cnt_b >= TGT_LONG) ? (cnt_b - TGT_LONG) : (TGT_LONG - cnt_b);
  wire [7:0]  err_n   = (meas >= TGT_LONG) ? (meas - TGT_LONG) : (TGT_LONG - meas);
  wire [7:0]  step    = (meas >= cnt_b) ? (meas - cnt_b) : (cnt_b - meas);
  wire        keep_n  = err_n < err_b;
  wire [7:0]  err_k   = keep_n ? err_n : err_b;
  wire        fail    = {err_k, 1'b0} > ({1'b0, step} + 9'd2);  // err > step/2 + 1

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      state     <= S_IDLE;
      ph        <= 3'd0;
      tmr       <= 7'd0;
      start_q   <= 1'b0;
      win_ref   <= 1'b0;
      clean     <= 1'b0;
      seen      <= 1'b0;
      meas      <= 8'd0;
      band_b    <= 3'd0;
      cnt_b     <= 8'd0;
      band_r    <= 3'b100;
      hold_r    <= 1'b1;
      pump_en_r <= 1'b0;
      done_r    <= 1'b0;
      fail_r    <= 1'b0;
    end else begin
      start_q <= start;
      if (start_edge) begin
        // (Re)start from any state: the loop is held and the band returns to mid-scale.
        state     <= S_SETTLE;
        ph        <= 3'd0;
        tmr       <= SETTLE_CYC - 7'd1;
        win_ref   <= 1'b0;
        band_r    <= 3'b100;
        hold_r    <= 1'b1;
        pump_en_r <= 1'b0;
        done_r    <= 1'b0;
        fail_r    <= 1'b0;
      end else begin
        case (state)
          S_IDLE, S_DONE: ;

          S_SETTLE, S_WAIT:
            if (tmr != 7'd0) tmr <= tmr - 7'd1;
            else begin
              state   <= S_COUNT;
              tmr     <= ((ph < 3'd3) ? SHORT_CYC : LONG_CYC) - 7'd1;
              win_ref <= 1'b1;
              clean   <= !ack_s;
              seen    <= 1'b0;
            end

          S_COUNT: begin
            if (ack_s) seen <= 1'b1;
            if (tmr != 7'd0) tmr <= tmr - 7'd1;
            else begin
              state   <= S_DRAIN;
              tmr     <= DRAIN_CYC - 7'd1;
              win_ref <= 1'b0;
            end
          end

          S_DRAIN: begin
            if (ack_s) seen <= 1'b1;
            if (!ack_s && seen) begin
              state <= S_DECIDE;                     // counter stopped >= 1 ref cycle ago
              meas  <= clean ? cnt : 8'd0;
            end else if (tmr == 7'd0) begin
              state <= S_DECIDE;                     // no clean handshake: fb stopped or too slow
              meas  <= 8'd0;
            end else tmr <= tmr - 7'd1;
          end

          S_DECIDE: begin
            state <= S_WAIT;
            tmr   <= WAIT_CYC - 7'd1;
            ph    <= ph + 3'd1;
            case (ph)
              3'd0: band_r <= {meas < TGT_SHORT, 2'b10};
              3'd1: band_r <= {band_r[2], meas < TGT_SHORT, 1'b1};
              3'd2: band_r <= {band_r[2:1], meas < TGT_SHORT};
              3'd3: begin
                band_b <= band_r;
                cnt_b  <= meas;
                band_r <= up_dir ? band_r + 3'd1 : band_r - 3'd1;
              end
              default: begin
                state     <= S_DONE;
                band_r    <= keep_n ? band_r : band_b;
                fail_r    <= fail;
                hold_r    <= 1'b0;
                pump_en_r <= 1'b1;
                done_r    <= 1'b1;
              end
            endcase
          end

          default: state <= S_IDLE;
        endcase
      end
    end

  assign band     = band_r;
  assign hold     = hold_r;
  assign pump_en  = pump_en_r;
  assign cal_done = done_r;
  assign cal_fail = fail_r;

endmodule
