`timescale 1ps / 1ps
// Akerin band search testbench

module tb_akerin_bandcal;
  import akerin_pkg::FIRST_COUNT_CYC;

  localparam real TREF = 3200.0;  // ps

  logic       clk_ref = 1'b0, clk_fb = 1'b0, rst_n = 1'b1, start = 1'b0;
  logic [2:0] band;
  logic       hold, pump_en, cal_done, cal_fail;

  akerin_cal_cosim dut (
      .din ({clk_ref, clk_fb, rst_n, start}),
      .dout({band, hold, pump_en, cal_done, cal_fail})
  );

  initial forever #(TREF / 2.0) clk_ref = ~clk_ref;

  // ring and divider
  // During the search the filter is held at vmid, so the ring runs at its band's frequency there:
  // f(b) = f7 / (1 + a (7 - b)), a capacitor bank whose relative step grows towards the top, and
  // fb = f(band) / N on an ideal grid with seeded uniform jitter that does not accumulate.
  real    f7_ghz = 5.0, a_cap = 0.16;
  integer n_div = 14;
  bit     vco_on = 1'b1;
  real    jit_ps = 15.0;
  integer seed = 1;
  real    t_grid;

  function automatic real f_band(input integer b);
    return f7_ghz / (1.0 + a_cap * (7 - b));
  endfunction

  function automatic real tfb_ps(input integer b);
    return 1000.0 * n_div / f_band(b);
  endfunction

  initial begin : vco
    real j;
    t_grid = 0.0;
    forever begin
      if (!vco_on) begin
        clk_fb = 1'b0;
        wait (vco_on);
        t_grid = $realtime;
      end else begin
        t_grid = t_grid + tfb_ps($isunknown(band) ? 4 : band) / 2.0;
        j = jit_ps * (int'($urandom(seed) % 2001) - 1000) / 1000.0;
        seed = seed + 1;
        if (t_grid + j > $realtime) #(t_grid + j - $realtime);
        if (vco_on) clk_fb = ~clk_fb;
      end
    end
  end

  // monitors
  integer errors;
  integer win_len[0:7];
  integer n_win, run_len;
  bit     steady;            // ring running and unchanged: counts are checked

  function automatic void fail_check(input string what);
    errors = errors + 1;
    if (errors <= 5) $display("    check failed at %0t ps: %s", $time, what);
  endfunction

  // window lengths
  always @(posedge clk_ref) begin
    if (dut.u_cal.win_ref) run_len = run_len + 1;
    else if (run_len != 0) begin
      if (n_win < 8) win_len[n_win] = run_len;
      n_win   = n_win + 1;
      run_len = 0;
    end
  end

  // Check each count when it is taken: within 1 (plus jitter) of W fb / fref with the ring steady,
  // saturating at 255, and never more than the fb edges since its window opened (no stale count).
  integer fb_edges = 0;
  logic   win_prev_c = 1'b0;
  always @(posedge clk_fb) fb_edges = fb_edges + 1;
  always @(posedge clk_ref) begin
    if (dut.u_cal.win_ref && !win_prev_c) fb_edges = 0;
    win_prev_c = dut.u_cal.win_ref;
    if (dut.u_cal.state == 3'd5) begin
      if (dut.u_cal.meas > fb_edges)
        fail_check($sformatf("count %0d exceeds the %0d fb edges since its window opened",
                             dut.u_cal.meas, fb_edges));
      if (steady) begin
        real x, tol;
        x = ((dut.u_cal.ph < 3) ? 16.0 : 64.0) * TREF / tfb_ps(band);
        if (x > 255.0) x = 255.0;
        tol = 1.0 + 4.0 * jit_ps / tfb_ps(band);
        if ((dut.u_cal.meas - x) > tol || (x - dut.u_cal.meas) > tol)
          fail_check($sformatf("band %0d count %0d, expected %.2f", band, dut.u_cal.meas, x));
      end
    end
  end

  // Check the rule decision by decision against the count the block took: a bit is kept on a count
  // of at most 16; band b counting 64 is kept at once, otherwise the neighbour towards the target is
  // counted (none at band 0 or 7) and the nearer kept, b on a tie, unless only the other passes the
  // limits; cal_fail when the kept count is below 56 or above 76.
  integer exp_band, exp_fail_r, cb, bb, nb;
  integer exp_done;
  bit     check_next;
  function automatic integer absdiff(input integer x, input integer y);
    return (x > y) ? x - y : y - x;
  endfunction
  localparam integer SLOW_LIMIT = 56, FAST_LIMIT = 76;
  function automatic integer fails(input integer c);
    return (c < SLOW_LIMIT || c > FAST_LIMIT) ? 1 : 0;
  endfunction
  integer nearer;
  always @(posedge clk_ref) begin
    check_next = 1'b0;
    if (rst_n && dut.u_cal.state == 3'd5) begin
      check_next = 1'b1;
      exp_fail_r = -1;
      exp_done   = 0;
      case (dut.u_cal.ph)
        3'd0: exp_band = {dut.u_cal.meas <= 16, 2'b10};
        3'd1: exp_band = {band[2], dut.u_cal.meas <= 16, 1'b1};
        3'd2: exp_band = {band[2:1], dut.u_cal.meas <= 16};
        3'd3: begin
          cb = dut.u_cal.meas;
          bb = band;
          if (cb < 64 && band != 7)      exp_band = band + 1;
          else if (cb > 64 && band != 0) exp_band = band - 1;
          else begin
            exp_band   = band;
            exp_done   = 1;
            exp_fail_r = fails(cb);
          end
          nb = exp_band;
        end
        default: begin
          nearer   = (absdiff(dut.u_cal.meas, 64) < absdiff(cb, 64)) ? nb : bb;
          exp_band = nearer;
          if (fails((nearer == nb) ? dut.u_cal.meas : cb) && !fails((nearer == nb) ? cb : dut.u_cal.meas))
            exp_band = (nearer == nb) ? bb : nb;
          exp_done   = 1;
          exp_fail_r = fails((exp_band == nb) ? dut.u_cal.meas : cb);
        end
      endcase
    end
  end
  always @(negedge clk_ref) begin
    if (check_next) begin
      if (band !== exp_band[2:0])
        fail_check($sformatf("rule: band %0d after a decision, expected %0d", band, exp_band));
      if (cal_done !== exp_done[0])
        fail_check($sformatf("rule: cal_done %b after a decision, expected %0d", cal_done, exp_done));
      if (exp_fail_r >= 0 && cal_fail !== exp_fail_r[0])
        fail_check($sformatf("rule: cal_fail %b, expected %0d", cal_fail, exp_fail_r));
    end
  end

  // The band is steady for FIRST_COUNT_CYC ref cycles before the first window of a search and for at
  // least 8 before each later one after a change, and never moves inside a window.
  integer band_age, since_start;
  logic [2:0] band_prev;
  logic       start_prev, win_prev = 1'b0;
  always @(posedge clk_ref) begin
    if (start && !start_prev) since_start = 0;
    else since_start = since_start + 1;
    start_prev = start;
    if (band !== band_prev) band_age = 0;
    else band_age = band_age + 1;
    if (dut.u_cal.win_ref && !win_prev) begin
      if (n_win == 0 && since_start < FIRST_COUNT_CYC)
        fail_check($sformatf("first window %0d cycles after start, expected %0d", since_start,
                             FIRST_COUNT_CYC));
      if (n_win > 0 && band_age < 8)
        fail_check($sformatf("window opened %0d cycles after a band change", band_age));
    end
    if (dut.u_cal.win_ref && win_prev && band !== band_prev) fail_check("band moved inside a window");
    band_prev = band;
    win_prev  = dut.u_cal.win_ref;
  end

  // one case
  integer passed = 0, failed = 0;

  // exp_mask: bit b set when band b is an accepted result; exp_fail 2 accepts either
  task automatic run_case(input string name, input real f7, input real a, input integer n,
                          input integer stop_at, input integer resume_at, input bit [7:0] exp_mask,
                          input integer exp_fail, input integer restart);
    integer cyc, done_cyc, k, limit;
    logic [6:0] outs;
    string  counts;
    errors = 0;
    f7_ghz = f7;
    a_cap  = a;
    n_div  = n;
    vco_on = (f7 > 0.0);
    steady = vco_on;
    // reset with the clocks running, release away from a ref edge
    @(negedge clk_ref);
    rst_n = 1'b0;
    start = 1'b0;
    repeat (3) @(negedge clk_ref);
    #(($urandom(seed) % 1000) + 100);
    seed  = seed + 7;
    rst_n = 1'b1;
    repeat (4) @(negedge clk_ref);
    if (!(hold === 1'b1 && pump_en === 1'b0 && cal_done === 1'b0 && band === 3'b100))
      fail_check("outputs not at reset values while idle");
    for (k = 0; k <= restart; k++) begin
      n_win   = 0;
      run_len = 0;
      start   = 1'b1;
      limit   = FIRST_COUNT_CYC + ((vco_on && stop_at == 0) ? 260 : 330);
      done_cyc = -1;
      for (cyc = 0; cyc < limit && done_cyc < 0; cyc++) begin
        @(negedge clk_ref);
        if (stop_at != 0 && cyc == stop_at) begin
          vco_on = 1'b0;
          steady = 1'b0;
        end
        if (resume_at != 0 && cyc == resume_at) vco_on = 1'b1;
        if (cal_done === 1'b1) done_cyc = cyc;
        else begin
          if (hold !== 1'b1 || pump_en !== 1'b0 || cal_fail !== 1'b0)
            fail_check("hold/pump_en/cal_fail moved during the search");
          if (cyc < FIRST_COUNT_CYC && band !== 3'b100) fail_check("band left 100 during the settle");
        end
      end
      if (done_cyc < 0) begin
        fail_check($sformatf("no cal_done within %0d ref cycles", limit));
      end else begin
        if (!exp_mask[band]) fail_check($sformatf("band %0d not expected", band));
        if (exp_fail < 2 && cal_fail !== exp_fail[0])
          fail_check($sformatf("cal_fail %b, expected %0d", cal_fail, exp_fail));
        if (hold !== 1'b0 || pump_en !== 1'b1) fail_check("hold/pump_en not released at cal_done");
        if (n_win < 4 || n_win > 5) fail_check($sformatf("%0d count windows, expected 4 or 5", n_win));
        else if (win_len[0] != 16 || win_len[1] != 16 || win_len[2] != 16 || win_len[3] != 64 ||
                 (n_win == 5 && win_len[4] != 64))
          fail_check($sformatf("window lengths %0d %0d %0d %0d %0d", win_len[0], win_len[1],
                               win_len[2], win_len[3], win_len[4]));
        outs = {band, hold, pump_en, cal_done, cal_fail};
        repeat (64) begin
          @(negedge clk_ref);
          if ({band, hold, pump_en, cal_done, cal_fail} !== outs) fail_check("outputs moved after cal_done");
        end
      end
      start = 1'b0;  // a later rising edge restarts
      repeat (3) @(negedge clk_ref);
    end
    counts = " (ring stopped)";
    if (vco_on) counts = "";
    for (k = 0; k < 8 && vco_on; k++)
      counts = {counts, $sformatf(" %.1f", 64.0 * TREF / tfb_ps(k))};
    if (errors == 0) passed = passed + 1;
    else failed = failed + 1;
    $display("%-4s %-26s band %0d cal_fail %0b done after %0d ref cycles | ideal 64-cycle counts by band:%s",
             (errors == 0) ? "PASS" : "FAIL", name, band, cal_fail, done_cyc, counts);
  endtask

  // cases
  // Targets: N x 312.5 MHz = 3.75 (N = 12), 4.375 (14), 5.0 GHz (16). With a = 0.16 the band steps run
  // from 8.2 % (band 0 to 1) to 16 % (6 to 7); denominators 1 + a (7 - b) = 2.12 1.96 1.80 1.64 1.48
  // 1.32 1.16 1.00.
  real g;
  localparam integer STOP = FIRST_COUNT_CYC;
  initial begin
    #1;
    $display("# band search bench: FIRST_COUNT_CYC = %0d", FIRST_COUNT_CYC);
    // target in a middle band: band 3 1 % below 4.375 GHz
    run_case("middle band", 4.375 * 0.99 * 1.64, 0.16, 14, 0, 0, 8'b0000_1000, 0, 0);
    // target at the lowest band: band 0 1 % below 3.75 GHz, and 2.5 % above it
    run_case("lowest band, below", 3.75 * 0.99 * 2.12, 0.16, 12, 0, 0, 8'b0000_0001, 0, 0);
    run_case("lowest band, above", 3.75 * 1.025 * 2.12, 0.16, 12, 0, 0, 8'b0000_0001, 0, 0);
    // target at the highest band: band 7 1 % above 5.0 GHz, and 5 % below it
    run_case("highest band, above", 5.0 * 1.01, 0.16, 16, 0, 0, 8'b1000_0000, 0, 0);
    run_case("highest band, below", 5.0 / 1.05, 0.16, 16, 0, 0, 8'b1000_0000, 0, 0);
    // between bands 4 and 5 (step 12.1 %): at 35 % of the step (band 4 nearer), at 65 % (band 5 nearer)
    g = (1.32 / 1.48);
    run_case("between 4-5, 35 %", 4.375 * 1.48 / $pow(1.0 / g, 0.35), 0.16, 14, 0, 0, 8'b0001_0000, 0, 0);
    run_case("between 4-5, 65 %", 4.375 * 1.48 / $pow(1.0 / g, 0.65), 0.16, 14, 0, 0, 8'b0010_0000, 0, 0);
    // exactly on band 4: the first step counts 16 and keeps the bit, band 4 is kept
    run_case("on band 4", 4.375 * 1.48, 0.16, 14, 0, 0, 8'b0001_0000, 0, 0);
    // just above band 4 (2 %): its 16-cycle count may read 16 or 17, either way band 4 is kept
    run_case("2 % above band 4", 4.375 * 1.48 / 1.02, 0.16, 14, 0, 0, 8'b0001_0000, 0, 0);
    // unreachable: target 30 % above band 7, 25 % below band 0
    run_case("unreachable, above 7", 5.0 / 1.30, 0.16, 16, 0, 0, 8'b1000_0000, 1, 0);
    run_case("unreachable, below 0", 3.75 * 1.25 * 2.12, 0.16, 12, 0, 0, 8'b0000_0001, 1, 0);
    // fast corner: a steep bank reaching 10 GHz at band 7, target in band 1
    run_case("fast corner, steep", 10.0, 0.28, 12, 0, 0, 8'b0000_0010, 0, 0);
    // fastest fb: every band at 1.2 ns fb period (10 GHz / 12); counts 42.7 and 170.7, no wrap
    run_case("fb at 1.2 ns, flat", 10.0, 0.0, 12, 0, 0, 8'b0000_0001, 1, 0);
    // The cal_fail limits with exact counts (no jitter; a half count reads one of its two neighbours):
    // band 7 kept at 56.5 (passes) and 54.5 (fails), band 0 kept at 75.5 (passes) and 77.5 (fails). The limits are
    // checked against the block's own so that a bench copy can't drift from them.
    if (dut.u_cal.SLOW_LIMIT != SLOW_LIMIT || dut.u_cal.FAST_LIMIT != FAST_LIMIT) begin
      failed = failed + 1;
      $display("FAIL limits: block %0d and %0d, bench %0d and %0d", dut.u_cal.SLOW_LIMIT,
               dut.u_cal.FAST_LIMIT, SLOW_LIMIT, FAST_LIMIT);
    end else begin
      passed = passed + 1;
      $display("PASS limits: block and bench both %0d and %0d", SLOW_LIMIT, FAST_LIMIT);
    end
    jit_ps = 0.0;
    run_case("fail limit, band 7 at 56.5", 5.0 * 56.5 / 64.0, 0.16, 16, 0, 0, 8'b1000_0000, 0, 0);
    run_case("fail limit, band 7 at 54.5", 5.0 * 54.5 / 64.0, 0.16, 16, 0, 0, 8'b1000_0000, 1, 0);
    run_case("fail limit, band 0 at 75.5", 5.0 * 75.5 / 64.0 * 2.12, 0.16, 16, 0, 0, 8'b0000_0001, 0, 0);
    run_case("fail limit, band 0 at 77.5", 5.0 * 77.5 / 64.0 * 2.12, 0.16, 16, 0, 0, 8'b0000_0001, 1, 0);
    jit_ps = 15.0;
    // A wide top step (35 %): band 6 counts 54.8, nearer but under the slow limit, band 7 counts 74.0
    // and passes, so the search keeps band 7.
    run_case("wide step, nearer band fails", 5.0 * 54.8 / 64.0 * 1.35, 0.35, 16, 0, 0, 8'b1000_0000, 0, 0);
    // fb beyond its range (0.6 ns, 20 GHz / 12): the 64-cycle count saturates at 255, never wraps
    run_case("fb at 0.6 ns, saturating", 20.0, 0.0, 12, 0, 0, 8'b0000_0001, 1, 0);
    // Ring paused across the first two windows: both read 0 (no stale count), bits 2 and 1 are kept,
    // band 7 (26 counts of 16) clears bit 0 and the check then goes from band 6 (89.6) to band 5
    // (78.7, above the fast limit like band 6), so band 5 is kept with cal_fail.
    run_case("ring pauses in windows 1-2", 4.375 * 0.99 * 1.64, 0.16, 14, STOP + 5, STOP + 45,
             8'b0010_0000, 1, 0);
    // ring stopped throughout, and stopping during the binary steps: bounded, cal_fail
    run_case("ring stopped", 0.0, 0.16, 14, 0, 0, 8'b1000_0000, 1, 0);
    run_case("ring stops in the binary steps", 4.375 * 1.64, 0.16, 14, STOP + 30, 0, 8'b1111_1111, 1, 0);
    // restart: start falls and rises again after cal_done; the second search gives the same band
    run_case("restart after done", 4.375 * 0.99 * 1.64, 0.16, 14, 0, 0, 8'b0000_1000, 0, 1);
    // the boundary case again, with other jitter seeds (and so other ref-to-fb phases)
    seed = 1234;
    run_case("on band 4, seed 1234", 4.375 * 1.48, 0.16, 14, 0, 0, 8'b0001_0000, 0, 0);
    seed = 98765;
    jit_ps = 40.0;
    run_case("on band 4, 40 ps jitter", 4.375 * 1.48, 0.16, 14, 0, 0, 8'b0001_0000, 0, 0);
    jit_ps = 15.0;
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "band search bench failed");
    $finish;
  end

  // bound on the whole run
  initial begin
    #(600 * 1000 * 1000);
    // count the case that hung as failed, beside those that finished
    $display("FAIL the case after the last one listed did not finish");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "bench timed out");
  end

endmodule
