`timescale 1ps / 1ps
// Akerin controller reset test

module tb_akerin_ctrl_reset;

  logic        clk_ref = 1'b0, clk_fb = 1'b0, rst_n = 1'b0, we = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [15:0] wdata = 16'd0, rdata;
  logic [2:0]  band, icp;
  logic        m4;
  logic [1:0]  s;
  logic        en, hold, pump_en, sel_vco, locked, lol, lor, cal_fail;
  bit          ref_on = 1'b1, ring_ok = 1'b1;

  akerin_ctrl dut (
      .clk_ref, .clk_fb, .rst_n, .we, .addr, .wdata, .rdata,
      .band, .icp, .m4, .s, .en, .hold, .pump_en, .sel_vco, .locked, .lol, .lor, .cal_fail
  );

  always begin
    #1600;
    if (ref_on) clk_ref = ~clk_ref;
  end

  // The ring runs only while en = 1, a little slower than the target.
  always begin
    #1650;
    if (en === 1'b1 && ring_ok) clk_fb = ~clk_fb;
    else clk_fb = 1'b0;
  end

  integer unknowns = 0, phase_unknowns = 0, passed = 0, failed = 0;

  wire [31:0] outs = {band, icp, m4, s, en, hold, pump_en, sel_vco, locked, lol, lor, cal_fail};

  // Use a reduction XOR, because Icarus 13's $isunknown is wrong on a concatenation.
  task automatic sample(input string where);
    logic [15:0] reads [0:15];
    bit          bad;
    for (int a = 0; a < 16; a++) begin
      addr = 4'(a);
      #0;
      reads[a] = rdata;
    end
    addr = 4'd0;
    bad  = (^outs) === 1'bx;
    for (int a = 0; a < 16; a++) if ((^reads[a]) === 1'bx) bad = 1'b1;
    if (bad) begin
      unknowns       = unknowns + 1;
      phase_unknowns = phase_unknowns + 1;
      if (phase_unknowns <= 3)
        $display("    unknown at %0t ps (%s): outputs %b, STATUS %b", $time, where, outs, reads[5]);
    end
  endtask

  task automatic reset_values(input string where);
    sample(where);
    if (!(band === 3'b100 && icp === 3'd3 && m4 === 1'b1 && s === 2'b00 && en === 1'b0 &&
          hold === 1'b0 && pump_en === 1'b0 && sel_vco === 1'b0 && locked === 1'b0 && lol === 1'b0 &&
          lor === 1'b0 && cal_fail === 1'b0)) begin
      phase_unknowns = phase_unknowns + 1;
      $display("    not at reset values at %0t ps (%s): %b", $time, where, outs);
    end
  endtask

  // count a search still running 900 ref cycles after a release as a failure of the phase
  task automatic check_search_done(input string where);
    if (en !== 1'b1 || dut.state == 4'd0 || dut.state == 4'd1) begin
      phase_unknowns = phase_unknowns + 1;
      $display("    search not finished 900 ref cycles %s (state %0d)", where, dut.state);
    end
  endtask

  task automatic watch(input integer cycles, input string where);
    repeat (cycles) begin
      #3200;
      sample(where);
    end
  endtask

  task automatic close_phase(input string name);
    if (phase_unknowns == 0) passed = passed + 1;
    else failed = failed + 1;
    $display("%-4s %s", (phase_unknowns == 0) ? "PASS" : "FAIL", name);
    phase_unknowns = 0;
  endtask

  initial begin
    // rst_n low from time zero with the reference running: the ring never starts, so only the ref
    // domain's reset can reach the fb flops
    #1601;
    reset_values("rst_n low from time zero, first ref edge");
    watch(2000, "rst_n low from time zero");
    close_phase("rst_n low from time zero: outputs known from the first ref edge");

    // release: the search must leave its settle wait and end
    rst_n = 1'b1;
    watch(900, "start after a reset held from time zero");
    check_search_done("after a reset held from time zero");
    close_phase("release after a reset held from time zero: the search ends");

    // no clock at all
    ref_on  = 1'b0;
    ring_ok = 1'b0;
    #5000;
    rst_n = 1'b0;
    #1;
    reset_values("reset asserted, no clocks");
    watch(4, "reset held, no clocks");
    close_phase("reset asserted with no clock: outputs known at once");

    // release with no reference: the logic stays at reset values
    ring_ok = 1'b1;
    rst_n   = 1'b1;
    repeat (20) begin
      #3200;
      reset_values("released, no reference");
    end
    close_phase("release with no reference: reset values held");

    // reference on, then a whole start: search, loop closed, lock windows
    rst_n = 1'b0;
    ref_on = 1'b1;
    watch(4, "reset held, reference running");
    #777;
    rst_n = 1'b1;
    watch(900, "start after release");
    check_search_done("after release");
    close_phase("release with the reference: known through a whole start");

    // reset in the middle of a search
    @(negedge clk_ref);
    we    = 1'b1;
    addr  = 4'h0;
    wdata = 16'h0007;
    @(negedge clk_ref);
    we = 1'b0;
    watch(200, "research");
    #500;
    rst_n = 1'b0;
    #1;
    reset_values("reset during a search");
    watch(3, "reset held");
    close_phase("reset during a search: reset values at once");

    // a dead ring: the fb domain never leaves reset, the search ends in cal_fail
    ring_ok = 1'b0;
    #2000;
    rst_n = 1'b1;
    watch(500, "search with no fb");
    if (cal_fail !== 1'b1 || hold !== 1'b1 || pump_en !== 1'b0) begin
      phase_unknowns = phase_unknowns + 1;
      $display("    dead ring: cal_fail %b hold %b pump_en %b, expected 1 1 0", cal_fail, hold, pump_en);
    end
    ring_ok = 1'b1;
    watch(20, "ring starts after the search");
    close_phase("release with a dead ring: known, search ends with cal_fail");

    $display("reset_unknowns = %0d", unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "akerin_ctrl reset test failed");
    $finish;
  end

endmodule
