`timescale 1ps / 1ps
// Akerin loss-of-reference monitor

module akerin_refmon (
    input  logic clk_ref,
    input  logic clk_fb,
    input  logic rst_ref_n,
    input  logic rst_fb_n,    // held in reset while the ring is disabled
    input  logic pump_en,     // ref domain: the sequencer's pump enable
    input  logic release_req, // ref domain: the reference is back, drop the trip
    output logic trip         // fb domain
);

  localparam int unsigned EDGES_PUMP   = 4;
  localparam int unsigned EDGES_SEARCH = 8;   // fb runs up to 2.7 x ref while a search visits band 7

  // Mark each reference period with a Gray count, launched on the falling edge so that it is sampled
  // away from the locked fb edges. Three bits cannot alias while fb is faster than ref / 8.
  logic [2:0] bin, gray;

  always_ff @(negedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      bin  <= 3'd0;
      gray <= 3'd0;
    end else begin
      bin  <= bin + 3'd1;
      gray <= (bin + 3'd1) ^ ((bin + 3'd1) >> 1);
    end

  // fb: edges since the last reference period seen
  logic [2:0] gray_s, gray_q;
  logic       pump_s, release_s, release_q;
  logic [3:0] since;

  akerin_sync #(.WIDTH(3)) u_gray_sync (.clk(clk_fb), .rst_n(rst_fb_n), .d(gray), .q(gray_s));
  akerin_sync u_pump_sync    (.clk(clk_fb), .rst_n(rst_fb_n), .d(pump_en), .q(pump_s));
  akerin_sync u_release_sync (.clk(clk_fb), .rst_n(rst_fb_n), .d(release_req), .q(release_s));

  wire [3:0] limit      = pump_s ? 4'(EDGES_PUMP) : 4'(EDGES_SEARCH);
  wire [3:0] since_next = (gray_s != gray_q) ? 4'd0 : (since == 4'hf) ? since : since + 4'd1;

  // Drop the trip only on the rising edge of the release, and keep it if the count has already reached
  // the limit again. A release held high in a ref domain that stopped again would otherwise keep the
  // trip clear through the second outage.
  always_ff @(posedge clk_fb or negedge rst_fb_n)
    if (!rst_fb_n) begin
      gray_q    <= 3'd0;
      release_q <= 1'b0;
      since     <= 4'd0;
      trip      <= 1'b0;
    end else begin
      gray_q    <= gray_s;
      release_q <= release_s;
      since     <= since_next;
      if (release_s && !release_q) trip <= (since_next >= limit);
      else if (since_next >= limit) trip <= 1'b1;
    end

endmodule
