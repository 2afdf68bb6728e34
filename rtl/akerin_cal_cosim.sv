`timescale 1ps / 1ps
// Akerin band search, d_cosim top

// One input and one output vector, because Verilator reorders a module's ports. d_cosim numbers
// each vector's bits MSB first.
module akerin_cal_cosim (
    input  logic [3:0] din,   // {ref, fb, rst_n, start}
    output logic [6:0] dout   // {band[2:0], hold, pump_en, cal_done, cal_fail}
);

  logic clk_ref, clk_fb, rst_n, start;
  assign {clk_ref, clk_fb, rst_n, start} = din;

  // reset synchronisers
  logic rst_ref_n, rst_fb_n;
  akerin_sync u_rst_ref (.clk(clk_ref), .rst_n(rst_n), .d(1'b1), .q(rst_ref_n));
  akerin_sync u_rst_fb  (.clk(clk_fb),  .rst_n(rst_n), .d(1'b1), .q(rst_fb_n));

  // start on a rising edge
  logic start_q;
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) start_q <= 1'b0;
    else            start_q <= start;

  logic [2:0] band;
  logic       cal_done, cal_fail;

  akerin_bandcal u_cal (
      .clk_ref, .clk_fb, .rst_ref_n, .rst_fb_n,
      .start (start && !start_q),
      .freeze(1'b0),
      .band, .done(cal_done), .fail(cal_fail)
  );

  // The loop is held until the search is done, whatever its result.
  assign dout = {band, !cal_done, cal_done, cal_done, cal_fail};

endmodule
