`timescale 1ps / 1ps
// akerin_cal_cosim: the band search as one d_cosim instance in the behavioural loop.
//
// One input vector and one output vector, because Verilator reorders a module's ports and d_cosim
// numbers the bits of a vector MSB first (Verilator and Icarus builds alike). The XSPICE instance is
//   a<name> [ref fb rst_n start] [band2 band1 band0 hold pump_en cal_done cal_fail] <model>
// so that the node lists read in the order of the vectors below (see rtl/README.md).
module akerin_cal_cosim (
    input  logic [3:0] din,   // {ref, fb, rst_n, start}
    output logic [6:0] dout   // {band[2:0], hold, pump_en, cal_done, cal_fail}
);

  akerin_bandcal u_cal (
      .clk_ref (din[3]),
      .clk_fb  (din[2]),
      .rst_n   (din[1]),
      .start   (din[0]),
      .band    (dout[6:4]),
      .hold    (dout[3]),
      .pump_en (dout[2]),
      .cal_done(dout[1]),
      .cal_fail(dout[0])
  );

endmodule
