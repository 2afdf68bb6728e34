`timescale 1ps / 10fs
// Akerin lock detector testbench

module tb_akerin_lockdet;

  localparam real TREF = 3200.0;

  logic clk_ref = 1'b0, clk_fb = 1'b0, rst_ref_n = 1'b1, rst_fb_n = 1'b1, clear = 1'b1;
  logic locked;

  akerin_lockdet dut (.clk_ref, .clk_fb, .rst_ref_n, .rst_fb_n, .clear, .locked);

  always #(TREF / 2.0) clk_ref = !clk_ref;

  // Place each window's fb edges evenly inside it once the DUT's boundary toggles, so every count is
  // known exactly. A count of 0 stops fb.
  integer counts [0:127];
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

  function automatic string times(input string x, input integer n);
    string r;
    r = "";
    repeat (n) r = {r, x};
    return r;
  endfunction

  // 13 exact windows to lock, then one more: the flags before each case's own windows in lock
  string lock_list, lock_want;

  initial begin
    $display("# akerin_lockdet bench: window counts played exactly, 32 ref cycles a window, lock on 13 exact");
    lock_list = times("32 ", 14);
    lock_want = {"0", times("0", 12), "11"};

    // acquisition: 13 windows of exactly 32, any other count starts again
    run_case("13 exact windows lock", times("32 ", 15), {"0", times("0", 12), "111"});
    run_case("12 exact windows do not", {times("32 ", 12), "33 ", times("32 ", 13)},
             {"0", times("0", 12), "0", times("0", 12), "1"});
    run_case("one 33 in acquisition restarts", {"32 33 ", times("32 ", 13)}, {"000", times("0", 12), "1"});
    run_case("one 31 in acquisition restarts", {"32 31 ", times("32 ", 13)}, {"000", times("0", 12), "1"});
    run_case("34 restarts", {times("32 ", 6), "34 ", times("32 ", 13)}, {"0", times("0", 7), times("0", 12), "1"});
    run_case("30 restarts", {times("32 ", 6), "30 ", times("32 ", 13)}, {"0", times("0", 7), times("0", 12), "1"});
    run_case("fb stopped restarts", {times("32 ", 6), "0 ", times("32 ", 14)}, {"0", times("0", 7), times("0", 12), "1"});

    // A loop slipping one cycle every 400 ref cycles (a 31 every 12.5 windows) never locks. One every
    // 448 (a 31 every 14) locks after the 13th exact window and loses lock at its second slip.
    run_case("slip every 400 cycles", times({times("32 ", 12), "31 ", times("32 ", 11), "31 "}, 3),
             {"0", times("0", 75)});
    run_case("slip every 448 cycles", {times("32 ", 13), "31 ", times("32 ", 13), "31 "},
             {"0", times("0", 12), "11", times("1", 13), "0"});

    // in lock: the rules of loss of lock on windows within +-1
    run_case("in lock, 33 and 31 four apart", {lock_list, "33 32 32 32 31 32"}, {lock_want, "111111"});
    run_case("in lock, 31 after 31", {lock_list, "31 32 32 32 31"}, {lock_want, "11110"});
    run_case("in lock, 33 after 33", {lock_list, "33 32 32 32 33"}, {lock_want, "11110"});
    run_case("in lock, 33 then 31 within four", {lock_list, "33 32 31 32"}, {lock_want, "110"});
    run_case("in lock, 31 then 33 within four", {lock_list, "31 32 33 32"}, {lock_want, "110"});
    run_case("in lock, 33 then 33 at once", {lock_list, "33 33"}, {lock_want, "10"});
    run_case("in lock, 31 twice in a row", {lock_list, "31 31"}, {lock_want, "10"});
    run_case("in lock, 34 loses lock", {lock_list, "34 32"}, {lock_want, "0"});
    run_case("in lock, 30 loses lock", {lock_list, "30 32"}, {lock_want, "0"});
    // The window before fb stops never hands its count back: the time-out judges it.
    run_case("in lock, fb stops", {lock_list, "32 0 0 0"}, {lock_want, "0000"});
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "akerin_lockdet bench failed");
    $finish;
  end

  initial begin
    #(1.0e9);
    // count the case that hung as failed, beside those that finished
    $display("FAIL the case after the last one listed did not finish");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "bench timed out");
  end

endmodule
