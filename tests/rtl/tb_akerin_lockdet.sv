`timescale 1ps / 10fs
// Akerin lock detector testbench

// Each case plays fb as a list of window counts: after every window boundary the DUT launches, the
// bench places that window's fb edges evenly inside it, so each count is known exactly. A count of 0
// stops fb. The case's expected locked flag after each judged window is a string of 0 and 1.
module tb_akerin_lockdet;

  localparam real TREF = 3200.0;

  logic clk_ref = 1'b0, clk_fb = 1'b0, rst_ref_n = 1'b1, rst_fb_n = 1'b1, clear = 1'b1;
  logic locked;

  akerin_lockdet dut (.clk_ref, .clk_fb, .rst_ref_n, .rst_fb_n, .clear, .locked);

  always #(TREF / 2.0) clk_ref = !clk_ref;

  // fb edges of each window, placed when the DUT's boundary toggles
  integer counts [0:31];
  integer n_counts = 0, next_window = 0;

  task automatic play(input integer c);
    real t0, gap;
    t0  = $realtime;
    gap = 32.0 * TREF / c;
    for (int i = 0; i < c; i++) begin
      #(t0 + (i + 0.5) * gap - $realtime);
      clk_fb = 1'b1;
      #(gap / 4.0);
      clk_fb = 1'b0;
    end
  endtask

  always @(dut.tog) if (rst_ref_n) begin
    integer c;
    c = (next_window < n_counts) ? counts[next_window] : 32;
    next_window = next_window + 1;
    if (c > 0)
      fork
        play(c);
      join_none
  end

  // locked after each judged window
  string seen;
  always @(posedge clk_ref)
    if (!clear && (dut.new_win || dut.timeout)) begin
      #1;
      seen = {seen, locked ? "1" : "0"};
    end

  integer passed = 0, failed = 0;

  // The first window judged after the clear holds the edges counted before it and is dropped; list[k]
  // is judged next, so want[k + 1] is the flag after list[k].
  task automatic run_case(input string name, input string list, input string want);
    integer value;
    rst_ref_n = 1'b0;
    rst_fb_n  = 1'b0;
    clear     = 1'b1;
    // parse the list of counts
    n_counts = 0;
    value    = -1;
    for (int i = 0; i <= list.len(); i++) begin
      if (i < list.len() && list[i] >= "0" && list[i] <= "9")
        value = ((value < 0) ? 0 : value * 10) + (list[i] - "0");
      else if (value >= 0) begin
        counts[n_counts] = value;
        n_counts = n_counts + 1;
        value = -1;
      end
    end
    next_window = 0;
    seen = "";
    #(10 * TREF);
    rst_ref_n = 1'b1;
    rst_fb_n  = 1'b1;
    @(posedge clk_ref);
    clear = 1'b0;
    while (seen.len() < want.len()) @(posedge clk_ref);
    clear = 1'b1;
    if (seen == want) passed = passed + 1;
    else failed = failed + 1;
    $display("%s %s: locked after each window %s, expected %s", (seen == want) ? "PASS" : "FAIL", name,
             seen, want);
    // let the last window's edges finish
    #(40 * TREF);
  endtask

  initial begin
    $display("# akerin_lockdet bench: window counts played exactly, 32 ref cycles a window");
    run_case("32 only", "32 32 32 32 32 32 32", "0000111");
    run_case("one 33 in acquisition", "32 33 32 32 32 32", "000011");
    run_case("one 31 in acquisition", "32 31 32 32 32 32", "000011");
    run_case("33 then 31 within four", "32 33 32 31 32 32 32 32", "000000001");
    run_case("31 then 33 within four", "32 31 32 33 32 32 32 32", "000000001");
    run_case("31 twice in a row", "32 31 31 32 32 32 32", "00000001");
    run_case("33 twice in a row", "32 33 33 32 32 32 32", "00000001");
    run_case("34 restarts", "32 32 32 34 32 32 32 32", "000000001");
    run_case("30 restarts", "32 32 32 30 32 32 32 32", "000000001");
    run_case("in lock, 33 and 31 four apart", "32 32 32 32 32 33 32 32 32 31 32",
             "00001111111");
    run_case("in lock, 31 after 31", "32 32 32 32 32 31 32 32 32 31", "00001111110");
    run_case("in lock, 33 after 33", "32 32 32 32 32 33 32 32 32 33", "00001111110");
    run_case("in lock, 33 then 33 at once", "32 32 32 32 32 33 33", "00001110");
    run_case("in lock, fb stops", "32 32 32 32 32 32 0 0 0", "000011000");
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "akerin_lockdet bench failed");
    $finish;
  end

  initial begin
    #(1.0e9);
    $display("0 passed, 1 failed");
    $fatal(1, "bench timed out");
  end

endmodule
