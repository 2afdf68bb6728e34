`timescale 1ps / 1ps
// Akerin lock detector

module akerin_lockdet (
    input  logic clk_ref,
    input  logic clk_fb,
    input  logic rst_ref_n,
    input  logic rst_fb_n,
    input  logic clear,
    output logic locked
);

  localparam int unsigned WIN_CYC     = 32;
  localparam int unsigned TIMEOUT_CYC = 48;   // a window plus both synchronisers, with room

  // Lock needs this many windows in a row that count exactly 32. A loop slipping one cycle every S ref
  // cycles moves a count by one every S / 32 windows, so 13 exact windows reject every loop that slips
  // more often than once in 448 cycles.
  localparam int unsigned LOCK_WINDOWS = 13;

  // Launch the window boundaries on the ref falling edge: in lock the fb rising edges sit on the ref
  // rising edges, half a period away, so every count is exact.
  logic [$clog2(WIN_CYC)-1:0] phase;
  logic                       tog;

  always_ff @(negedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      phase <= '0;
      tog   <= 1'b0;
    end else begin
      phase <= phase + 1'b1;
      if (phase == $bits(phase)'(WIN_CYC - 1)) tog <= !tog;
    end

  // Count fb edges between boundaries and hold each window's count until the next boundary, so the
  // windows tile time and their counts add up to the phase drift.
  logic       tog_s, tog_q;
  logic [6:0] cnt, held;

  akerin_sync u_tog_sync (.clk(clk_fb), .rst_n(rst_fb_n), .d(tog), .q(tog_s));

  always_ff @(posedge clk_fb or negedge rst_fb_n)
    if (!rst_fb_n) begin
      tog_q <= 1'b0;
      cnt   <= 7'd0;
      held  <= 7'd0;
    end else if (tog_s != tog_q) begin
      tog_q <= tog_s;
      held  <= cnt;
      cnt   <= 7'd1;
    end else if (cnt != 7'h7f) cnt <= cnt + 7'd1;

  // take each held count once its boundary has come back to ref
  logic ack_s, ack_q;
  akerin_sync u_ack_sync (.clk(clk_ref), .rst_n(rst_ref_n), .d(tog_q), .q(ack_s));

  logic [$clog2(TIMEOUT_CYC)-1:0] idle;
  wire  new_win = (ack_s != ack_q);
  wire  timeout = (idle == $bits(idle)'(TIMEOUT_CYC - 1));

  // Judge a window. In lock every count is exactly 32, so a count of 31 or 33 means fb has moved half a
  // cycle or more against the boundaries. A cycle slip is either a second such window within four, or
  // the sum of (count - 32) since the last bad window reaching 2 either way: the windows tile time, so
  // that sum is the phase drift in cycles, within one.
  logic signed [7:0] dev, drift_next;
  logic signed [1:0] prev_dev, drift;
  logic [2:0]        odd;           // the last three windows that counted 31 or 33
  logic              good, exact, near, same_sign, slip;

  always_comb begin
    dev        = $signed({1'b0, held}) - 8'sd32;
    drift_next = 8'(drift) + dev;
    near       = (dev >= -8'sd1) && (dev <= 8'sd1);
    same_sign  = (dev != 8'sd0) && (dev == 8'(prev_dev));
    slip       = ((dev != 8'sd0) && (odd != 3'b000)) || (drift_next < -8'sd1) || (drift_next > 8'sd1);
    good       = !timeout && near && !same_sign && !slip;
    exact      = !timeout && (dev == 8'sd0);
  end

  logic [$clog2(LOCK_WINDOWS+1)-1:0] run;
  logic                              skip;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      ack_q    <= 1'b0;
      idle     <= '0;
      run      <= '0;
      prev_dev <= '0;
      drift    <= '0;
      odd      <= '0;
      skip     <= 1'b1;
      locked   <= 1'b0;
    end else begin
      ack_q <= ack_s;
      idle  <= (new_win || timeout) ? '0 : idle + 1'b1;
      if (clear) begin
        run      <= '0;
        prev_dev <= '0;
        drift    <= '0;
        odd      <= '0;
        skip     <= 1'b1;
        locked   <= 1'b0;
      end else if (new_win || timeout) begin
        // The first window after a clear began before it: drop its count.
        // Acquire on exact windows only, then keep the lock on good ones.
        if (skip) skip <= 1'b0;
        else if (locked ? good : exact) begin
          prev_dev <= dev[1:0];
          drift    <= drift_next[1:0];
          odd      <= {odd[1:0], dev != 8'sd0};
          if (run != $bits(run)'(LOCK_WINDOWS)) run <= run + 1'b1;
          if (run >= $bits(run)'(LOCK_WINDOWS - 1)) locked <= 1'b1;
        end else begin
          // restart the count; a bad window counts as an odd one for the next three
          run      <= '0;
          prev_dev <= '0;
          drift    <= '0;
          odd      <= {odd[1:0], 1'b1};
          locked   <= 1'b0;
        end
      end
    end

endmodule
