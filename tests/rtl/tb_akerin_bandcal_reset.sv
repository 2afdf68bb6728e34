`timescale 1ps / 1ps
// Akerin band search reset test

module tb_akerin_bandcal_reset;

  logic       clk_ref = 1'b0, clk_fb = 1'b0, rst_n = 1'b1, start = 1'b1;
  logic [2:0] band;
  logic       hold, pump_en, cal_done, cal_fail;
  bit         ref_on = 1'b0, fb_on = 1'b0;

  akerin_cal_cosim dut (
      .din ({clk_ref, clk_fb, rst_n, start}),
      .dout({band, hold, pump_en, cal_done, cal_fail})
  );

  always begin
    #1600;
    if (ref_on) clk_ref = ~clk_ref;
  end
  always begin
    #1371;                          // fb a little faster than ref (N f_ref / f_vco = 0.857)
    if (fb_on) clk_fb = ~clk_fb;
  end

  integer unknowns = 0, phase_unknowns = 0, passed = 0, failed = 0;

  task automatic sample(input string where);
    // Use a reduction XOR, because Icarus 13's $isunknown is wrong on a concatenation.
    if ((^{band, hold, pump_en, cal_done, cal_fail}) === 1'bx) begin
      unknowns = unknowns + 1;
      phase_unknowns = phase_unknowns + 1;
      if (phase_unknowns <= 3)
        $display("    unknown output at %0t ps (%s): band %b hold %b pump_en %b cal_done %b cal_fail %b",
                 $time, where, band, hold, pump_en, cal_done, cal_fail);
    end
  endtask

  task automatic reset_values(input string where);
    sample(where);
    if (!(band === 3'b100 && hold === 1'b1 && pump_en === 1'b0 && cal_done === 1'b0 && cal_fail === 1'b0)) begin
      phase_unknowns = phase_unknowns + 1;
      $display("    not at reset values at %0t ps (%s)", $time, where);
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
    // 1: the flops power up unknown; reset falls with no clock running
    #5000;
    rst_n = 1'b0;
    #1;
    reset_values("reset asserted, no clocks");
    watch(4, "reset held, no clocks");
    close_phase("reset asserted with no clock: outputs known at once");

    // 2: clocks on, reset held, then released with start = 1
    ref_on = 1'b1;
    fb_on  = 1'b1;
    watch(4, "reset held, clocks running");
    #777;
    rst_n = 1'b1;
    watch(420, "search after release");
    if (cal_done !== 1'b1) begin
      phase_unknowns = phase_unknowns + 1;
      $display("    no cal_done after 420 ref cycles");
    end
    close_phase("release with clocks: known through a whole search");

    // 3: restart, then reset in the middle of the search
    start = 1'b0;
    watch(2, "start low");
    start = 1'b1;
    watch(200, "second search");
    #500;
    rst_n = 1'b0;
    #1;
    reset_values("reset during a search");
    watch(3, "reset held");
    close_phase("reset during a search: reset values at once");

    // 4: fb stopped at release
    fb_on = 1'b0;
    #2000;
    rst_n = 1'b1;
    watch(450, "search with fb stopped");
    if (cal_done !== 1'b1 || cal_fail !== 1'b1) begin
      phase_unknowns = phase_unknowns + 1;
      $display("    fb stopped: cal_done %b cal_fail %b, expected 1 1", cal_done, cal_fail);
    end
    fb_on = 1'b1;
    watch(20, "fb started after the search");
    close_phase("release with fb stopped: known, search ends with cal_fail");

    // 5: release with start low: the block waits at reset values
    rst_n = 1'b0;
    start = 1'b0;
    watch(3, "reset held");
    rst_n = 1'b1;
    repeat (50) begin
      #3200;
      reset_values("waiting for start");
    end
    close_phase("release with start low: waits at reset values");

    $display("reset_unknowns = %0d", unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "reset test failed");
    $finish;
  end

endmodule
