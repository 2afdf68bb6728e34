`timescale 1ps / 10fs
// Akerin controller testbench

module tb_akerin_ctrl;
  import akerin_pkg::*;

  localparam real TREF = 3200.0;   // ps, 312.5 MHz

  logic        clk_ref = 1'b0, clk_fb = 1'b0, rst_n = 1'b1, we = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [15:0] wdata = 16'd0, rdata;
  logic [2:0]  band, icp;
  logic        m4;
  logic [1:0]  s;
  logic        en, hold, pump_en, sel_vco, locked, lol, lor, cal_fail;

  akerin_ctrl dut (
      .clk_ref, .clk_fb, .rst_n, .we, .addr, .wdata, .rdata,
      .band, .icp, .m4, .s, .en, .hold, .pump_en, .sel_vco, .locked, .lol, .lor, .cal_fail
  );

  // reference; it stops low while ref_on is 0
  bit  ref_on = 1'b1;
  real t_ref_rise = 0.0;
  always begin
    #(TREF / 2.0);
    if (ref_on || clk_ref) clk_ref = !clk_ref;
  end
  always @(posedge clk_ref) t_ref_rise = $realtime;

  // ring and divider
  // The ring runs at f_mid[band] (1 + x), x the offset that vctrl gives it: 0 while hold = 1; with the
  // loop closed it ramps to the target over settle_ps and, when the target lies inside the band's
  // tuning, fb then follows the reference's rising edges (plus offset_ps and jitter). fb = f_ring / N,
  // N from m4 and s. A followed fb can drift by drift cycles a ref cycle (a loop parked at a rail),
  // from the moment it follows or only while the output is on the VCO.
  real    f_mid [0:7];
  real    tune_up = 0.1726, tune_dn = 0.1776;
  real    drift = 0.0;
  bit     drift_on_vco = 1'b0;
  bit     pull_on = 1'b1;
  bit     broken = 1'b0;
  real    kick = 0.0;
  real    settle_ps = 900.0e3;
  real    offset_ps = 0.0, jit_ps = 2.0;
  integer slip_every = 0;
  real    ring_delay_ps = 500.0;
  integer seed = 11;

  real    x = 0.0, x0 = 0.0, t_close = 0.0;
  bit     loop_closed = 1'b0, phase_locked = 1'b0;

  function automatic integer ratio_n();
    return m4 ? 16 : 12 + s;
  endfunction

  function automatic real f_target();
    return ratio_n() * 0.3125;
  endfunction

  function automatic real need(input integer b);
    return f_target() / f_mid[b] - 1.0;
  endfunction

  function automatic bit reachable(input integer b);
    return need(b) <= tune_up && need(b) >= -tune_dn;
  endfunction

  function automatic real goal(input integer b);
    real g;
    g = need(b);
    if (g > tune_up) g = tune_up;
    if (g < -tune_dn) g = -tune_dn;
    return g;
  endfunction

  function automatic real jitter();
    return jit_ps * ($random(seed) % 1001) / 1000.0;
  endfunction

  always #100 begin
    real frac;
    if (en !== 1'b1 || hold !== 1'b0) begin
      x = 0.0;
      loop_closed  = 1'b0;
      phase_locked = 1'b0;
    end else if (broken) begin
      x = kick;
      loop_closed  = 1'b0;
      phase_locked = 1'b0;
    end else if (pump_en === 1'b1 && pull_on) begin
      if (!loop_closed) begin
        loop_closed = 1'b1;
        t_close = $realtime;
        x0 = x;
      end
      frac = ($realtime - t_close) / settle_ps;
      if (frac > 1.0) frac = 1.0;
      x = x0 + (goal(band) - x0) * frac;
      if (frac >= 1.0 && reachable(band)) phase_locked = 1'b1;
    end else begin
      loop_closed  = 1'b0;
      phase_locked = 1'b0;
    end
  end

  function automatic real fb_period();
    return 1000.0 * ratio_n() / (f_mid[band] * (1.0 + x));
  endfunction

  initial begin : ring
    real    t_ideal, t_edge, per;
    bit     was_locked;
    integer cycles;
    forever begin
      clk_fb = 1'b0;
      wait (en === 1'b1);
      #(ring_delay_ps);
      t_ideal    = $realtime;
      was_locked = 1'b0;
      cycles     = 0;
      while (en === 1'b1) begin
        t_edge = t_ideal + jitter() + (was_locked ? offset_ps : 0.0);
        if (t_edge > $realtime) #(t_edge - $realtime);
        if (en !== 1'b1) break;
        clk_fb = 1'b1;
        per = phase_locked ? TREF : fb_period();
        #(per / 2.0);
        clk_fb = 1'b0;
        if (phase_locked && was_locked) begin
          t_ideal = t_ideal + TREF * (1.0 + ((drift_on_vco && sel_vco !== 1'b1) ? 0.0 : drift));
          cycles  = cycles + 1;
          if (slip_every != 0 && cycles % slip_every == 0) t_ideal = t_ideal + TREF;
        end else if (phase_locked) begin
          t_ideal    = t_ref_rise + TREF * $ceil(($realtime + TREF / 4.0 - t_ref_rise) / TREF);
          was_locked = 1'b1;
        end else begin
          t_ideal    = t_ideal + per;
          was_locked = 1'b0;
        end
      end
    end
  end

  // checks
  integer errors = 0, passed = 0, failed = 0;

  function automatic void check(input bit ok, input string what);
    if (!ok) begin
      errors = errors + 1;
      if (errors <= 6) $display("    check failed at %0.1f ns: %s", $realtime / 1000.0, what);
    end
  endfunction

  // m4 = 1 only with S = 0
  integer m4_bad = 0;
  always @(m4 or s) #0 if (m4 === 1'b1 && s !== 2'b00) m4_bad = m4_bad + 1;

  // en and hold rise together; hold = 1 keeps pump and output off; sel_vco rises with locked
  always @(posedge en) #1 check(hold === 1'b1, "en rose without hold");
  always @(negedge clk_ref) begin
    if (hold === 1'b1) check(pump_en === 1'b0 && sel_vco === 1'b0, "pump or output on while hold = 1");
  end
  always @(posedge sel_vco) #1 check(locked === 1'b1, "sel_vco rose without locked");

  // first count window of every search, in ref cycles from hold rising and from the search's start
  real    t_hold_rise = 0.0, t_cal_start = 0.0;
  bit     first_pending = 1'b0;
  integer searches = 0;
  real    least_from_hold = 1.0e9, least_from_start = 1.0e9;
  always @(posedge hold) t_hold_rise = $realtime;
  always @(posedge clk_ref)
    if (dut.u_cal.start === 1'b1) begin
      t_cal_start   = $realtime;
      first_pending = 1'b1;
    end
  always @(posedge dut.u_cal.win_ref)
    if (first_pending) begin
      real from_hold, from_start;
      first_pending = 1'b0;
      searches   = searches + 1;
      from_hold  = ($realtime - t_hold_rise) / TREF;
      from_start = ($realtime - t_cal_start) / TREF;
      if (from_hold < least_from_hold) least_from_hold = from_hold;
      if (from_start < least_from_start) least_from_start = from_start;
      check(hold === 1'b1, "first window opened with hold = 0");
      check(from_hold > FIRST_COUNT_CYC - 0.01 && from_start > FIRST_COUNT_CYC - 0.01,
            $sformatf("first window %.2f cycles after hold, %.2f after start", from_hold, from_start));
    end

  // hold falling and the acquisition time-out, for its length
  real t_hold_fall = 0.0, t_acq_timeout = 0.0;
  always @(negedge hold) t_hold_fall = $realtime;
  always @(posedge dut.acq_timeout) t_acq_timeout = $realtime;

  // lock windows judged, locked rises, lol rises
  integer windows = 0, lock_rises = 0, lol_rises = 0;
  always @(posedge clk_ref) if (dut.u_lockdet.new_win === 1'b1) windows = windows + 1;
  integer handovers = 0;
  always @(posedge locked) lock_rises = lock_rises + 1;
  always @(posedge lol) lol_rises = lol_rises + 1;
  always @(posedge sel_vco) handovers = handovers + 1;

  // searches started, and fb edges, for the cases that count them
  integer cal_starts = 0, fb_count = 0;
  always @(posedge clk_ref) if (dut.u_cal.start === 1'b1) cal_starts = cal_starts + 1;
  always @(posedge clk_fb) fb_count = fb_count + 1;

  // Every stop outside reset: en falls only after sel_vco and pump_en have been low for STOP_WAIT_CYC
  // ref cycles, so the selector has left the ring while it still runs.
  real t_sel_fall = -1.0e12, t_pump_fall = -1.0e12;
  always @(negedge sel_vco) t_sel_fall = $realtime;
  always @(negedge pump_en) t_pump_fall = $realtime;
  // Judge 1 ps after the edge, so that a sel_vco falling on the same edge has been timed.
  always @(negedge en)
    if (rst_n === 1'b1) begin
      real t_en;
      t_en = $realtime;
      #1;
      check(sel_vco === 1'b0 && pump_en === 1'b0 && t_en - t_sel_fall > STOP_WAIT_CYC * TREF - 1.0 &&
            t_en - t_pump_fall > STOP_WAIT_CYC * TREF - 1.0,
            $sformatf("en fell %.1f ref cycles after sel_vco, %.1f after pump_en", (t_en - t_sel_fall) / TREF,
                      (t_en - t_pump_fall) / TREF));
    end

  // band search: 16-cycle count of band 4, the first trial
  integer band4_short = -1;
  always @(posedge clk_ref)
    if (dut.u_cal.state == 3'd5 && dut.u_cal.ph == 3'd0) band4_short = dut.u_cal.meas;

  // bus
  task automatic bus_write(input logic [3:0] a, input logic [15:0] d);
    @(negedge clk_ref);
    we    = 1'b1;
    addr  = a;
    wdata = d;
    @(negedge clk_ref);
    we    = 1'b0;
  endtask

  task automatic bus_read(input logic [3:0] a, output logic [15:0] d);
    @(negedge clk_ref);
    addr = a;
    #1;
    d = rdata;
  endtask

  // case frame
  string  note;
  real    t_release;

  // tt-like bank: steps 10 % at the bottom to 24 % at the top
  task automatic bank_tt();
    real step [0:6];
    step = '{0.100, 0.115, 0.135, 0.155, 0.180, 0.210, 0.237};
    f_mid[0] = 2.270;
    for (int b = 1; b < 8; b++) f_mid[b] = f_mid[b - 1] * (1.0 + step[b - 1]);
  endtask

  // ss_cold-like bank: 1.61 GHz to 6.2 GHz, 31 % at the top
  task automatic bank_ss_cold();
    real step [0:6];
    step = '{0.104, 0.125, 0.150, 0.180, 0.215, 0.255, 0.311};
    f_mid[0] = 1.607;
    for (int b = 1; b < 8; b++) f_mid[b] = f_mid[b - 1] * (1.0 + step[b - 1]);
  endtask

  // scale the bank so that band b runs at f_ghz
  task automatic scale_bank(input integer b, input real f_ghz);
    real r;
    r = f_ghz / f_mid[b];
    for (int k = 0; k < 8; k++) f_mid[k] = f_mid[k] * r;
  endtask

  // nearest band at vmid to the target of ratio n
  function automatic integer nearest(input integer n);
    integer best;
    real    e, eb;
    best = 0;
    eb   = 1.0e9;
    for (int b = 0; b < 8; b++) begin
      e = (f_mid[b] > n * 0.3125) ? f_mid[b] / (n * 0.3125) - 1.0 : 1.0 - f_mid[b] / (n * 0.3125);
      if (e < eb) begin
        eb   = e;
        best = b;
      end
    end
    return best;
  endfunction

  task automatic reset_pulse();
    lock_rises  = 0;
    lol_rises   = 0;
    handovers   = 0;
    band4_short = -1;
    @(negedge clk_ref);
    rst_n = 1'b0;
    repeat (4) @(negedge clk_ref);
    #(700 + $unsigned($random(seed)) % 1200);
    rst_n     = 1'b1;
    t_release = $realtime;
    // the bus is out of reset two ref edges after rst_n rises
    repeat (3) @(negedge clk_ref);
  endtask

  task automatic begin_case();
    errors = 0;
    note   = "";
    m4_bad = 0;
    reset_pulse();
  endtask

  task automatic end_case(input string name);
    check(m4_bad == 0, "m4 = 1 with S != 0");
    if (errors == 0) passed = passed + 1;
    else failed = failed + 1;
    $display("%s %s%s", (errors == 0) ? "PASS" : "FAIL", name, note);
  endtask

  // wait up to max_cycles ref cycles for a condition
  task automatic wait_locked(input integer max_cycles, output bit ok);
    ok = 1'b0;
    for (int k = 0; k < max_cycles && !ok; k++) begin
      @(negedge clk_ref);
      ok = (locked === 1'b1);
    end
  endtask

  task automatic wait_state(input seq_state_t st, input integer max_cycles, output bit ok);
    ok = 1'b0;
    for (int k = 0; k < max_cycles && !ok; k++) begin
      @(negedge clk_ref);
      ok = (dut.state == st);
    end
  endtask

  // cases
  task automatic case_power_up(input integer n);
    bit          ok;
    logic [15:0] d;
    integer      want;
    bank_tt();
    begin_case();
    if (n != 16) bus_write(4'h1, 16'(n));
    wait_locked(1500, ok);
    check(ok, "no lock within 1500 ref cycles");
    want = nearest(n);
    check(band == 3'(want), $sformatf("band %0d, nearest %0d", band, want));
    check(m4 == (n == 16) && s == 2'(n % 4), $sformatf("m4 %b s %b for N = %0d", m4, s, n));
    check(sel_vco === 1'b1 && cal_fail === 1'b0 && lol === 1'b0 && lor === 1'b0, "status pins");
    check(hold === 1'b0 && pump_en === 1'b1 && en === 1'b1, "loop controls");
    bus_read(4'h5, d);
    check(d[0] && d[5] && !d[3] && d[4] && d[8:6] == band && d[12:9] == 4'(SEQ_LOCKED),
          $sformatf("STATUS 0x%04h", d));
    bus_read(4'h7, d);
    check(d == 16'hA4E1, $sformatf("ID 0x%04h", d));
    note = $sformatf(": band %0d, locked %.2f us after reset release (ring model settle %.1f us)",
                     band, ($realtime - t_release) / 1.0e6, settle_ps / 1.0e6);
    end_case($sformatf("power-up to lock, N = %0d", n));
  endtask

  task automatic case_unreachable(input real scale, input string name);
    bit          ok;
    logic [15:0] d;
    bank_tt();
    for (int b = 0; b < 8; b++) f_mid[b] = f_mid[b] * scale;
    begin_case();
    wait_state(SEQ_FAIL, 800, ok);
    check(ok, "no FAIL state within 800 ref cycles");
    repeat (400) begin
      @(negedge clk_ref);
      check(locked === 1'b0 && sel_vco === 1'b0, "locked or output on VCO");
    end
    check(cal_fail === 1'b1 && hold === 1'b1 && pump_en === 1'b0 && en === 1'b1, "parked outputs");
    bus_read(4'h6, d);
    check(d[2] === 1'b1, $sformatf("EVENTS 0x%04h", d));
    note = $sformatf(": band %0d kept, cal_fail %b, parked with hold = 1", band, cal_fail);
    end_case(name);
  endtask

  // Kept band at an exact 64-cycle count (half counts avoid the boundary's +-1)
  task automatic case_fail_limit(input integer b, input real count, input bit want_fail);
    bit ok;
    bank_tt();
    jit_ps = 0.0;
    scale_bank(b, 5.0 * count / 64.0);
    begin_case();
    wait_state(want_fail ? SEQ_FAIL : SEQ_LOCKED, 2000, ok);
    check(ok, want_fail ? "no FAIL state" : "no lock");
    check(band == 3'(b) && cal_fail === want_fail, $sformatf("band %0d cal_fail %b", band, cal_fail));
    jit_ps = 2.0;
    note = $sformatf(": band %0d counts %.1f of 64, cal_fail %b", b, count, cal_fail);
    end_case($sformatf("cal_fail limit, band %0d at %.1f counts", b, count));
  endtask

  task automatic case_ratio_change();
    bit ok;
    real t_sel, t_code;
    bank_tt();
    begin_case();
    wait_locked(1500, ok);
    check(ok, "no lock at N = 16");
    bus_write(4'h1, 16'd16);
    repeat (300) @(negedge clk_ref);
    check(locked === 1'b1 && sel_vco === 1'b1 && lock_rises == 1, "rewriting N = 16 disturbed the lock");
    fork
      bus_write(4'h1, 16'd13);
      begin
        @(negedge sel_vco) t_sel = $realtime;
      end
      begin
        @(m4 or s) t_code = $realtime;
      end
    join
    check(t_sel <= t_code, "ratio outputs moved before the output went to bypass");
    check(hold === 1'b1, "no re-search");
    wait_locked(1500, ok);
    check(ok, "no lock at N = 13");
    check(m4 === 1'b0 && s === 2'b01 && band == 3'(nearest(13)) && sel_vco === 1'b1,
          $sformatf("after the change: m4 %b s %b band %0d", m4, s, band));
    note = $sformatf(": 16 -> 13, band %0d, relocked %.2f us after the write", band,
                     ($realtime - t_sel) / 1.0e6);
    bus_write(4'h1, 16'd11);
    bus_write(4'h1, 16'd17);
    repeat (50) @(negedge clk_ref);
    check(m4 === 1'b0 && s === 2'b01 && locked === 1'b1, "a write outside 12..16 was taken");
    end_case("ratio change with bypass, re-search and hand-over");
  endtask

  task automatic case_loss_of_lock();
    bit ok;
    integer cycles;
    logic [15:0] d;
    bank_tt();
    begin_case();
    wait_locked(1500, ok);
    check(ok, "no first lock");
    kick_ring(cycles);
    check(sel_vco === 1'b0 && hold === 1'b1 && locked === 1'b0, "no bypass and re-search on lol");
    wait_locked(1500, ok);
    check(ok, "no lock after the re-search");
    check(lol === 1'b0 && sel_vco === 1'b1, "lol not cleared by the new lock");
    bus_read(4'h6, d);
    check(d[0] && d[3], $sformatf("EVENTS 0x%04h", d));
    bus_write(4'h6, 16'h0009);
    bus_read(4'h6, d);
    check(d == 16'h0000, $sformatf("EVENTS 0x%04h after clearing", d));
    note = $sformatf(": ring 5 %% fast, lol %0d ref cycles later, relocked in band %0d", cycles, band);
    end_case("loss of lock, bypass, re-search, relock");
  endtask

  task automatic case_lor_locked();
    bit ok;
    real t_stop, t_trip;
    integer fb_edges, ref_edges;
    logic [2:0] band_before;
    logic [15:0] d;
    bank_tt();
    begin_case();
    wait_locked(1500, ok);
    check(ok, "no first lock");
    band_before = band;
    @(negedge clk_ref);
    ref_on = 1'b0;
    t_stop = $realtime;
    fb_edges = 0;
    fork
      begin : count_fb
        forever @(posedge clk_fb) fb_edges = fb_edges + 1;
      end
      begin
        wait (lor === 1'b1);
        t_trip = $realtime;
      end
      #(100.0e3);
    join_any
    disable fork;
    check(lor === 1'b1, "no lor within 100 ns");
    #1;
    check(pump_en === 1'b0 && locked === 1'b0, "pump or locked on after the trip");
    check(sel_vco === 1'b1 && en === 1'b1 && hold === 1'b0 && band == band_before,
          "output, ring, hold or band moved");
    #(2.0e6);
    check(lor === 1'b1 && pump_en === 1'b0 && sel_vco === 1'b1 && band == band_before,
          "lor, pump, output or band moved while the reference was away");
    ref_on = 1'b1;
    ref_edges = 0;
    while (lor === 1'b1 && ref_edges < 100) begin
      @(posedge clk_ref);
      ref_edges = ref_edges + 1;
    end
    check(ref_edges >= 8 && lor === 1'b0, $sformatf("lor fell %0d ref edges after the return", ref_edges));
    repeat (4) @(negedge clk_ref);
    check(lol === 1'b1 && hold === 1'b1 && sel_vco === 1'b0, "no loss of lock after the return");
    wait_locked(1500, ok);
    check(ok, "no relock after the return");
    bus_read(4'h6, d);
    check(d[1] && d[0], $sformatf("EVENTS 0x%04h", d));
    note = $sformatf(": lor %.1f ns (%0d fb edges) after the last ref edge, held %0d ref edges, relocked",
                     (t_trip - t_stop) / 1000.0, fb_edges, ref_edges);
    end_case("loss of reference while locked, and its return");
  endtask

  task automatic case_lor_search();
    bit ok;
    real t_stop, t_trip;
    logic [2:0] band_stop;
    bank_tt();
    begin_case();
    repeat (200) @(negedge clk_ref);
    check(dut.state == SEQ_SEARCH && dut.u_cal.state != 3'd1, "not inside the binary steps");
    ref_on = 1'b0;
    t_stop = $realtime;
    band_stop = band;
    fork
      wait (lor === 1'b1);
      #(100.0e3);
    join_any
    disable fork;
    t_trip = $realtime;
    check(lor === 1'b1, "no lor within 100 ns");
    check(pump_en === 1'b0 && sel_vco === 1'b0, "pump or output on");
    #(1.0e6);
    check(lor === 1'b1 && hold === 1'b1 && band == band_stop, "lor, hold or band moved while away");
    ref_on = 1'b1;
    wait_locked(2000, ok);
    check(ok, "no lock after the return");
    check(band == 3'(nearest(16)), "wrong band after the re-search");
    note = $sformatf(": stopped in band %0d, lor %.1f ns later, relocked in band %0d",
                     band_stop, (t_trip - t_stop) / 1000.0, band);
    end_case("loss of reference during a search");
  endtask

  task automatic case_override(input real off, input bit pull, input string name);
    bit ok;
    integer b, w0;
    bank_tt();
    b = nearest(16);
    scale_bank(b, 5.0 * (1.0 + off));
    pull_on = pull;
    begin_case();
    bus_write(4'h2, 16'(b));
    bus_write(4'h0, 16'h0001);
    repeat (2) @(negedge clk_ref);
    w0 = windows;
    if (pull) begin
      wait_locked(1500, ok);
      check(ok, "no lock in the override band");
      check(band == 3'(b) && sel_vco === 1'b1, "band or output");
      note = $sformatf(": band %0d from BAND, locked, output on the VCO", band);
    end else begin
      logic [15:0] d;
      real         acq_cyc;
      repeat (FIRST_COUNT_CYC + ACQ_TIMEOUT_CYC + 32) begin
        @(negedge clk_ref);
        check(band == 3'(b) && sel_vco === 1'b0, "band or output");
      end
      acq_cyc = (t_acq_timeout - t_hold_fall) / TREF;
      check(lock_rises == 0 && dut.state == SEQ_FAIL && hold === 1'b1 && pump_en === 1'b0,
            "not parked after the acquisition time-out");
      check(acq_cyc > ACQ_TIMEOUT_CYC - 0.5 && acq_cyc < ACQ_TIMEOUT_CYC + 1.5,
            $sformatf("time-out %.1f ref cycles after the loop closed", acq_cyc));
      bus_read(4'h5, d);
      check(d[14] && !d[13] && !d[3] && !d[5] && d[12:9] == 4'(SEQ_FAIL), $sformatf("STATUS 0x%04h", d));
      bus_read(4'h6, d);
      check(d[5] && !d[3], $sformatf("EVENTS 0x%04h", d));
      note = $sformatf(": band %0d from BAND, %0d lock windows, no lock, acq_timeout %.0f cycles after the loop closed",
                       band, windows - w0, acq_cyc);
      // back to the search, with the loop pulling
      pull_on = 1'b1;
      bus_write(4'h0, 16'h0003);
      repeat (2) @(negedge clk_ref);
      check(dut.state == SEQ_SEARCH && dut.acq_timeout === 1'b0, "auto_cal did not clear the time-out");
      wait_locked(2000, ok);
      check(ok, "no lock after returning to the search");
    end
    pull_on = 1'b1;
    end_case(name);
  endtask

  // A write of BAND while the search is the source changes nothing; clearing auto_cal, a new BAND while
  // it is the source, and setting auto_cal again each start over with hold = 1.
  task automatic case_band_source();
    bit ok;
    integer b;
    logic [15:0] d;
    bank_tt();
    begin_case();
    wait_locked(1500, ok);
    check(ok, "no first lock");
    b = band;
    bus_write(4'h2, 16'(b - 1));
    repeat (3) @(negedge clk_ref);
    check(locked === 1'b1 && hold === 1'b0 && band == 3'(b), "BAND write disturbed the search's lock");
    bus_write(4'h2, 16'(b));
    bus_write(4'h0, 16'h0001);
    @(negedge clk_ref);
    check(hold === 1'b1 && sel_vco === 1'b0 && band == 3'(b), "clearing auto_cal did not start over");
    wait_locked(1500, ok);
    check(ok && band == 3'(b), "no lock in the override band");
    bus_write(4'h2, 16'(b - 1));
    @(negedge clk_ref);
    check(hold === 1'b1 && band == 3'(b - 1), "a new BAND did not start over");
    bus_read(4'h5, d);
    check(d[12:9] == 4'(SEQ_WAIT), $sformatf("STATUS 0x%04h, expected the override's wait", d));
    bus_write(4'h0, 16'h0003);
    @(negedge clk_ref);
    check(hold === 1'b1 && dut.state == SEQ_SEARCH, "setting auto_cal did not start a search");
    wait_locked(1500, ok);
    check(ok && band == 3'(b), "no lock after returning to the search");
    note = $sformatf(": band %0d by search, override and search again", band);
    end_case("band source changes start over");
  endtask

  task automatic case_r12();
    bit ok;
    integer runs, wrong, sixteen;
    real saved;
    // band 4 5.7 % below the target, band 5 3.0 % above: the nearer is band 5
    bank_ss_cold();
    scale_bank(4, 5.0 * (1.0 - 0.057));
    for (int k = 7; k >= 5; k--) f_mid[k] = f_mid[k] / f_mid[5] * 5.0 * 1.030;
    jit_ps = 0.0;
    saved = ring_delay_ps;
    runs = 0;
    wrong = 0;
    sixteen = 0;
    errors = 0;
    m4_bad = 0;
    for (int p = 0; p < 64; p++) begin
      ring_delay_ps = 500.0 + p * (1000.0 * 16 / f_mid[4]) / 64.0;
      reset_pulse();
      wait_state(SEQ_ACQUIRE, 800, ok);
      runs = runs + 1;
      if (!ok || band != 3'd5 || cal_fail !== 1'b0) wrong = wrong + 1;
      if (band4_short == 16) sixteen = sixteen + 1;
    end
    ring_delay_ps = saved;
    jit_ps = 2.0;
    check(wrong == 0, $sformatf("%0d of %0d searches kept another band", wrong, runs));
    check(sixteen > 0, "band 4 never counted 16: the case does not reach the old rule's miss");
    note = $sformatf({": band 4 -5.7 %%, band 5 +3.0 %%, band 5 kept in %0d of %0d start phases;",
                      " band 4 read 16 (the old rule's miss) in %0d"}, runs - wrong, runs, sixteen);
    end_case("uneven steps, nearest band kept");
  endtask

  task automatic case_offset_sweep();
    bit ok;
    integer w0, lol0;
    bank_tt();
    begin_case();
    wait_locked(1500, ok);
    check(ok, "no lock");
    w0   = windows;
    lol0 = lol_rises;
    jit_ps = 3.0;
    for (int k = 0; k <= 120 * 32; k++) begin
      offset_ps = -5.0 + 10.0 * k / (120.0 * 32.0);
      @(negedge clk_ref);
      check(locked === 1'b1 && sel_vco === 1'b1, "lock lost during the sweep");
    end
    check(lol_rises == lol0 && windows - w0 >= 100, $sformatf("%0d windows", windows - w0));
    note = $sformatf(": offset -5 to +5 ps, jitter +-%.0f ps, %0d windows, no loss of lock",
                     jit_ps, windows - w0);
    offset_ps = 0.0;
    jit_ps = 2.0;
    end_case("lock windows across the aligned edges");
  endtask

  // A slipping loop, either from the moment it closes or after the settling ramp, whose last windows
  // can count 33 and offset a slip in the drift.
  task automatic case_slipping(input real settle, input string name);
    integer w0;
    bank_tt();
    slip_every = 50;
    settle_ps  = settle;
    begin_case();
    w0 = windows;
    repeat (6000) @(negedge clk_ref);
    check(lock_rises == 0, "lock declared on a slipping loop");
    check(dut.state == SEQ_FAIL && dut.acq_timeout === 1'b1 && sel_vco === 1'b0, "no acquisition time-out");
    note = $sformatf(": one cycle slipped every 50 ref cycles, %0d windows, locked rose %0d times, acq_timeout",
                     windows - w0, lock_rises);
    slip_every = 0;
    settle_ps  = 900.0e3;
    end_case(name);
  endtask

  // A followed fb drifting by d cycles a ref cycle hands over at most once in 40 us and ends parked
  // with a flag; d = 0 locks once and stays locked.
  task automatic case_drift(input real d, input string name);
    string  flag;
    integer w0;
    bank_tt();
    drift = d;
    begin_case();
    w0 = windows;
    repeat (12500) @(negedge clk_ref);
    if (d == 0.0) begin
      check(handovers == 1 && locked === 1'b1 && sel_vco === 1'b1 && lol_rises == 0, "not locked once");
      flag = "locked";
    end else begin
      check(handovers <= 1, $sformatf("%0d handovers", handovers));
      check(dut.state == SEQ_FAIL && sel_vco === 1'b0 && (dut.acq_timeout === 1'b1 || dut.unstable === 1'b1),
            "not parked with a flag");
      flag = (dut.acq_timeout === 1'b1) ? "acq_timeout" : (dut.unstable === 1'b1) ? "unstable" : "no flag";
    end
    if (d == 0.0) note = ": exact frequency";
    else note = $sformatf(": one cycle %s every %.0f ref cycles", (d > 0.0) ? "lost" : "gained", 1.0 / $abs(d));
    note = $sformatf("%s, %0d handovers in 40 us, %0d windows, %s", note, handovers, windows - w0, flag);
    drift = 0.0;
    end_case(name);
  endtask

  // A loop that drifts once its output is on the VCO loses lock, searches again into the same band,
  // locks, and loses lock again: the second loss parks it with unstable set, after two handovers.
  task automatic case_unstable();
    bit ok;
    logic [2:0] b0;
    logic [15:0] d;
    bank_tt();
    drift        = 1.0 / 100.0;
    drift_on_vco = 1'b1;
    begin_case();
    wait_locked(2000, ok);
    b0 = band;
    wait_state(SEQ_FAIL, 6000, ok);
    check(ok && dut.unstable === 1'b1, "no unstable flag");
    check(handovers == 2 && lol_rises == 2 && band == b0, $sformatf("%0d handovers, %0d lol, band %0d then %0d",
          handovers, lol_rises, b0, band));
    check(hold === 1'b1 && pump_en === 1'b0 && sel_vco === 1'b0 && locked === 1'b0, "not parked on bypass");
    bus_read(4'h5, d);
    check(d[13] && !d[14] && d[12:9] == 4'(SEQ_FAIL), $sformatf("STATUS 0x%04h", d));
    bus_read(4'h6, d);
    check(d[4] && d[0], $sformatf("EVENTS 0x%04h", d));
    repeat (2000) @(negedge clk_ref);
    check(handovers == 2 && dut.state == SEQ_FAIL, "handed over again");
    // a research write clears it, and a steady loop locks
    drift = 0.0;
    bus_write(4'h0, 16'h0007);
    repeat (2) @(negedge clk_ref);
    check(dut.unstable === 1'b0 && dut.state == SEQ_SEARCH, "research did not clear unstable");
    wait_locked(2000, ok);
    check(ok && band == b0, "no lock after research");
    note = $sformatf(": band %0d, two handovers, parked with unstable, research locks again", b0);
    drift_on_vco = 1'b0;
    end_case("lock lost twice in the same band: unstable, no third handover");
  endtask

  // A second loss of reference gap ref edges after the first one's return.
  task automatic case_two_outages(input integer gap);
    bit ok;
    integer lor_low, edges;
    logic [15:0] d;
    bank_tt();
    begin_case();
    wait_locked(2000, ok);
    check(ok, "no first lock");
    @(negedge clk_ref);
    ref_on = 1'b0;
    #(1.0e6);
    ref_on = 1'b1;
    repeat (gap) @(posedge clk_ref);
    ref_on = 1'b0;
    #(100.0e3);
    lor_low = 0;
    repeat (900) begin
      #(1.0e3);
      if (lor !== 1'b1) lor_low = lor_low + 1;
    end
    check(lor_low == 0, $sformatf("lor low %0d ns of the second outage", lor_low));
    check(pump_en === 1'b0 && locked === 1'b0, "pump or locked on in the second outage");
    ref_on = 1'b1;
    edges = 0;
    while (lor === 1'b1 && edges < 300) begin
      @(posedge clk_ref);
      edges = edges + 1;
    end
    check(lor === 1'b0, "lor never fell after the second return");
    wait_locked(2000, ok);
    check(ok, "no lock after the second return");
    bus_read(4'h6, d);
    check(d[1], $sformatf("EVENTS 0x%04h", d));
    note = $sformatf(": lor held through the second outage, fell %0d ref edges after its return, relocked",
                     edges);
    end_case($sformatf("two losses of reference %0d edges apart", gap));
  endtask

  // Every band 12 % short of 5 GHz at vmid: band 7 counts 56.3, passes, and needs 13.6 % of tuning.
  task automatic case_short_bands(input real tu, input string name);
    bit ok;
    logic [15:0] d;
    bank_tt();
    scale_bank(7, 5.0 * 0.88);
    tune_up = tu;
    begin_case();
    ok = 1'b0;
    for (int k = 0; k < 2000 && !ok; k++) begin
      @(negedge clk_ref);
      ok = (dut.state == SEQ_LOCKED || dut.state == SEQ_FAIL);
    end
    check(ok && band == 3'd7 && cal_fail === 1'b0, $sformatf("state %0d, band %0d, cal_fail %b", dut.state, band,
          cal_fail));
    bus_read(4'h6, d);
    if (tu > 0.136) check(dut.state == SEQ_LOCKED && sel_vco === 1'b1, "no lock");
    else begin
      check(dut.state == SEQ_FAIL && dut.acq_timeout === 1'b1 && sel_vco === 1'b0 && lock_rises == 0,
            "no acquisition time-out");
      check(d[5], $sformatf("EVENTS 0x%04h", d));
    end
    note = $sformatf(": band %0d, cal_fail %b, %s", band, cal_fail,
                     (dut.state == SEQ_LOCKED) ? "locked" : (dut.acq_timeout === 1'b1) ? "acq_timeout" : "?");
    tune_up = 0.1726;
    end_case(name);
  endtask

  // Lose lock by a 5 % ring kick, and wait for lol.
  task automatic kick_ring(output integer cycles);
    kick   = goal(band) + 0.05;
    broken = 1'b1;
    cycles = 0;
    while (lol !== 1'b1 && cycles < 200) begin
      @(negedge clk_ref);
      cycles = cycles + 1;
    end
    check(lol === 1'b1, "no lol within 200 ref cycles of a kick");
    broken = 1'b0;
  endtask

  // Two losses of lock in one band, the second gap ref cycles after the relock: a lock that held for
  // LOCK_HELD_CYC forgets the first loss, so the second relocks; a shorter one parks with unstable.
  task automatic case_relock(input integer gap, input string name);
    bit ok, want_park;
    integer cycles;
    logic [2:0] b0;
    bank_tt();
    want_park = gap < LOCK_HELD_CYC;
    begin_case();
    wait_locked(1500, ok);
    check(ok, "no first lock");
    b0 = band;
    kick_ring(cycles);
    wait_locked(2000, ok);
    check(ok && band == b0, "no relock in the same band after the first loss");
    repeat (gap) begin
      @(negedge clk_ref);
      check(locked === 1'b1, "lock lost before the second kick");
    end
    kick_ring(cycles);
    if (want_park) begin
      wait_state(SEQ_FAIL, 20, ok);
      check(ok && dut.unstable === 1'b1 && sel_vco === 1'b0 && hold === 1'b1, "not parked with unstable");
      repeat (2000) @(negedge clk_ref);
      check(handovers == 2 && dut.state == SEQ_FAIL, $sformatf("%0d handovers", handovers));
    end else begin
      wait_locked(2000, ok);
      check(ok && band == b0 && dut.unstable === 1'b0, "no relock after the second loss");
      check(handovers == 3 && lol_rises == 2, $sformatf("%0d handovers, %0d lol", handovers, lol_rises));
    end
    note = $sformatf(": band %0d, second kick %0d ref cycles (%.1f us) after the relock, LOCK_HELD_CYC = %0d, %s",
                     b0, gap, gap * TREF / 1.0e6, LOCK_HELD_CYC, want_park ? "parked with unstable" : "relocked");
    end_case(name);
  endtask

  // A loop slipping a cycle every S ref cycles once it follows: below about 1600 its lock ends within
  // LOCK_HELD_CYC and the second loss parks it; above, each loss is forgotten and it relocks.
  task automatic case_slow_drift(input integer slip, input bit want_park);
    bank_tt();
    drift = 1.0 / slip;
    begin_case();
    repeat (18750) @(negedge clk_ref);
    if (want_park)
      check(handovers == 2 && dut.state == SEQ_FAIL && dut.unstable === 1'b1,
            $sformatf("%0d handovers, state %0d, unstable %b", handovers, dut.state, dut.unstable));
    else
      check(handovers >= 3 && dut.unstable === 1'b0, $sformatf("%0d handovers, unstable %b", handovers, dut.unstable));
    note = $sformatf(": %0d handovers, %0d lol in 60 us, %s", handovers, lol_rises,
                     (dut.unstable === 1'b1) ? "parked with unstable" : "never parked");
    drift = 0.0;
    end_case($sformatf("drift of a cycle every %0d ref cycles: %s", slip,
                       want_park ? "unstable after two handovers" : "relocks after each loss"));
  endtask

  // Park in FAIL with one flag, then a 1 us loss of reference: lor rises while parked, and on the
  // return the sequencer is back in FAIL with the same flag, with no search and no handover. With
  // research = 1, a research write while lor is still held starts a search at the return instead.
  task automatic case_outage_parked(input string flag, input bit research, input string name);
    bit ok, flag_on;
    integer h0, s0, l0, edges, lost;
    logic [15:0] d;
    bank_tt();
    if (flag == "unstable") begin
      drift        = 1.0 / 100.0;
      drift_on_vco = 1'b1;
    end else if (flag == "cal_fail") begin
      for (int b = 0; b < 8; b++) f_mid[b] = f_mid[b] * 0.55;
    end else begin
      scale_bank(7, 5.0 * 0.88);
      tune_up = 0.10;
    end
    begin_case();
    wait_state(SEQ_FAIL, 8000, ok);
    flag_on = (flag == "unstable") ? dut.unstable : (flag == "cal_fail") ? dut.cal_fail : dut.acq_timeout;
    check(ok && flag_on === 1'b1, $sformatf("not parked with %s", flag));
    bus_write(4'h6, 16'h003f);
    h0 = handovers;
    s0 = cal_starts;
    l0 = lol_rises;
    @(negedge clk_ref);
    ref_on = 1'b0;
    #(1.0e6);
    check(lor === 1'b1 && sel_vco === 1'b0 && pump_en === 1'b0, "no lor while parked, or the output or pump on");
    ref_on = 1'b1;
    edges = 0;
    if (research) begin
      repeat (4) @(posedge clk_ref);
      @(negedge clk_ref);
      check(dut.state == SEQ_LOR, "lor not held after the return");
      bus_write(4'h0, 16'h0007);
      edges = 6;
    end
    while (lor === 1'b1 && edges < 100) begin
      @(posedge clk_ref);
      edges = edges + 1;
    end
    check(lor === 1'b0, "lor never fell after the return");
    lost = 0;
    if (!research) begin
      repeat (3000) begin
        @(negedge clk_ref);
        flag_on = (flag == "unstable") ? dut.unstable : (flag == "cal_fail") ? dut.cal_fail : dut.acq_timeout;
        if (!(dut.state == SEQ_FAIL || dut.state == SEQ_LOR) || flag_on !== 1'b1 || hold !== 1'b1 ||
            pump_en !== 1'b0 || sel_vco !== 1'b0)
          lost = lost + 1;
      end
      check(lost == 0, $sformatf("left FAIL or lost the %s flag in %0d of 3000 cycles after the return", flag, lost));
      check(handovers == h0 && cal_starts == s0 && lol_rises == l0,
            $sformatf("%0d handovers, %0d searches, %0d lol after the return", handovers - h0, cal_starts - s0,
                      lol_rises - l0));
      bus_read(4'h6, d);
      check(d[1] && !d[3], $sformatf("EVENTS 0x%04h", d));
    end else begin
      wait_state(SEQ_SEARCH, 20, ok);
      check(ok && dut.cal_fail === 1'b0, "the research written during lor did not search");
      wait_state(SEQ_FAIL, 2000, ok);
      check(ok && dut.cal_fail === 1'b1 && handovers == h0 && cal_starts == s0 + 1,
            $sformatf("not parked with cal_fail again after one search: %0d searches", cal_starts - s0));
    end
    drift        = 0.0;
    drift_on_vco = 1'b0;
    tune_up      = 0.1726;
    if (research) note = $sformatf(": lor fell %0d ref edges after the return, searched once, parked with cal_fail again",
                                   edges);
    else note = $sformatf(": lor fell %0d ref edges after the return, FAIL with %s for 3000 cycles, no search, no handover",
                          edges, flag);
    end_case(name);
  endtask

  task automatic case_research();
    bit ok;
    logic [2:0] b0;
    logic [15:0] d;
    bank_tt();
    begin_case();
    wait_locked(1500, ok);
    check(ok, "no first lock");
    b0 = band;
    bus_write(4'h0, 16'h0007);
    @(negedge clk_ref);
    check(hold === 1'b1 && sel_vco === 1'b0, "no re-search");
    bus_read(4'h0, d);
    check(d == 16'h0003, $sformatf("CTRL reads 0x%04h", d));
    wait_locked(1500, ok);
    check(ok && band == b0, "no relock in the same band");
    note = $sformatf(": band %0d again", band);
    end_case("research bit");
  endtask

  // Sample each ref cycle after a stop's write: the cycles at which sel_vco and en were first seen low
  // and en seen high again, and the fb edges in between. The output, the pump and the hold must stay
  // off through the wait, and en must rise with hold.
  task automatic watch_stop(input integer cycles, output integer k_sel, output integer k_en,
                            output integer k_on, output integer fb_edges);
    integer n0;
    k_sel    = -1;
    k_en     = -1;
    k_on     = -1;
    fb_edges = 0;
    n0       = fb_count;
    for (int k = 0; k < cycles; k++) begin
      @(negedge clk_ref);
      if (k_sel < 0 && sel_vco === 1'b0) begin
        k_sel = k;
        n0    = fb_count;
      end
      if (k_en >= 0 && k_on < 0 && en === 1'b1) begin
        k_on = k;
        check(hold === 1'b1 && sel_vco === 1'b0 && dut.state == SEQ_SEARCH,
              $sformatf("en rose with hold %b sel_vco %b state %0d", hold, sel_vco, dut.state));
      end
      if (k_sel >= 0 && k_en < 0) begin
        if (en !== 1'b1) begin
          k_en     = k;
          fb_edges = fb_count - n0;
        end else
          check(sel_vco === 1'b0 && pump_en === 1'b0 && hold === 1'b0 && locked === 1'b0 &&
                dut.state == SEQ_STOP, $sformatf("in the stop's wait: sel_vco %b pump_en %b hold %b state %0d",
                                                 sel_vco, pump_en, hold, dut.state));
      end
    end
  endtask

  // Stop from lock: the output and the pump leave the ring on one edge, and the ring stops
  // STOP_WAIT_CYC cycles later. With again = 1, run = 1 is written during the wait: the stop still ends,
  // en stays low for a cycle or more, and the start that follows locks.
  task automatic case_stop(input bit again, input string name);
    bit ok;
    integer k_sel, k_en, k_on, fb_edges;
    logic [15:0] d;
    bank_tt();
    begin_case();
    wait_locked(1500, ok);
    check(ok && sel_vco === 1'b1, "no lock");
    d = 16'hffff;
    fork
      begin
        bus_write(4'h0, 16'h0002);
        if (again) bus_write(4'h0, 16'h0003);
        else bus_read(4'h5, d);
      end
      watch_stop(STOP_WAIT_CYC + 8, k_sel, k_en, k_on, fb_edges);
    join
    check(k_sel >= 0 && k_en - k_sel == STOP_WAIT_CYC,
          $sformatf("sel_vco low at cycle %0d, en at %0d: %0d cycles, not STOP_WAIT_CYC = %0d", k_sel, k_en,
                    k_en - k_sel, STOP_WAIT_CYC));
    check(fb_edges >= 2, $sformatf("%0d fb edges in the wait", fb_edges));
    if (!again) begin
      check(d[12:9] == 4'(SEQ_STOP) && !d[5] && !d[0], $sformatf("STATUS 0x%04h in the wait", d));
      check(k_on < 0, "the ring started again with run = 0");
      repeat (100) @(negedge clk_ref);
      check(dut.state == SEQ_OFF && en === 1'b0 && hold === 1'b0 && lor === 1'b0, "not stopped");
      bus_write(4'h0, 16'h0003);
    end else
      check(k_on > k_en, $sformatf("en low at cycle %0d, high again at %0d", k_en, k_on));
    wait_locked(1500, ok);
    check(ok, "no lock after run = 1");
    note = $sformatf(": sel_vco and pump_en low %0d ref cycles before en, %0d fb edges meanwhile", k_en - k_sel,
                     fb_edges);
    if (again) note = {note, $sformatf(", en low %0d cycle(s)", k_on - k_en)};
    note = {note, ", locked again"};
    end_case(name);
  endtask

  // Stop written while the sequencer holds lor after an outage, with the output still on the VCO.
  task automatic case_stop_lor();
    bit ok;
    integer k_sel, k_en, k_on, fb_edges;
    bank_tt();
    begin_case();
    wait_locked(1500, ok);
    check(ok, "no lock");
    @(negedge clk_ref);
    ref_on = 1'b0;
    #(1.0e6);
    check(lor === 1'b1 && sel_vco === 1'b1, "no lor, or the output left the VCO during the outage");
    ref_on = 1'b1;
    repeat (4) @(posedge clk_ref);
    @(negedge clk_ref);
    check(dut.state == SEQ_LOR && sel_vco === 1'b1, "not holding lor with the output on the VCO");
    fork
      bus_write(4'h0, 16'h0002);
      watch_stop(STOP_WAIT_CYC + 8, k_sel, k_en, k_on, fb_edges);
    join
    check(k_sel >= 0 && k_en - k_sel == STOP_WAIT_CYC && k_on < 0,
          $sformatf("sel_vco low at cycle %0d, en low at %0d, high again at %0d", k_sel, k_en, k_on));
    repeat (20) @(negedge clk_ref);
    check(dut.state == SEQ_OFF && lor === 1'b0 && dut.lor_ref === 1'b0, "lor or the sequencer not stopped");
    bus_write(4'h0, 16'h0003);
    wait_locked(1500, ok);
    check(ok, "no lock after run = 1");
    note = $sformatf(": sel_vco low %0d ref cycles before en, lor cleared by the stop, locked again", k_en - k_sel);
    end_case("stop while lor is held with the output on the VCO: sel_vco first, then en");
  endtask

  task automatic case_icp();
    bit ok;
    logic [15:0] d;
    logic [2:0] want [0:7];
    bank_tt();
    begin_case();
    bus_read(4'h3, d);
    check(d == 16'h3333, $sformatf("ICP_LO reads 0x%04h after reset", d));
    bus_write(4'h3, 16'hF765);   // bands 3..0 written as 7, 7, 6, 5, with the unused bits set
    bus_write(4'h4, 16'h0321);   // bands 7..4 written as 0, 3, 2, 1
    want = '{5, 5, 5, 5, 2, 2, 3, 2};
    bus_read(4'h3, d);
    check(d == 16'h5555, $sformatf("ICP_LO reads 0x%04h, codes above 5 held at 5", d));
    bus_read(4'h4, d);
    check(d == 16'h2322, $sformatf("ICP_HI reads 0x%04h, codes below 2 held at 2", d));
    wait_locked(2000, ok);
    check(ok, "no lock");
    check(icp == want[band], $sformatf("icp %0d in band %0d", icp, band));
    bus_write(4'h2, 16'd4);
    bus_write(4'h0, 16'h0005);
    repeat (5) @(negedge clk_ref);
    check(band == 3'd4 && icp == 3'd2, $sformatf("icp %0d in band %0d", icp, band));
    note = $sformatf(": icp follows the band in use, writes held to 2..5");
    end_case("pump code by band, held to 2..5");
  endtask

  task automatic case_ratios();
    bit ok;
    string got;
    bank_tt();
    begin_case();
    got = "";
    for (int n = 12; n <= 16; n++) begin
      bus_write(4'h1, 16'(n));
      wait_locked(1500, ok);
      check(ok && ratio_n() == n && m4 == (n == 16), $sformatf("N = %0d: m4 %b s %b", n, m4, s));
      got = {got, $sformatf(" %0d:%b%b", n, m4, s)};
    end
    note = $sformatf(": N:m4 s1 s0 =%s", got);
    end_case("every ratio locks, m4 = 1 only with S = 0");
  endtask

  initial begin
    $display("# akerin_ctrl bench: behavioural ring and divider, ref 312.5 MHz, FIRST_COUNT_CYC = %0d",
             FIRST_COUNT_CYC);
    case_power_up(16);
    case_power_up(12);
    case_ratios();
    case_unreachable(0.55, "target above band 7: cal_fail");
    case_unreachable(3.00, "target below band 0: cal_fail");
    case_fail_limit(7, 56.5, 1'b0);
    case_fail_limit(7, 54.5, 1'b1);
    case_fail_limit(0, 75.5, 1'b0);
    case_fail_limit(0, 77.5, 1'b1);
    case_short_bands(0.1726, "all bands 12 % short of N = 16: band 7 kept, locks");
    case_short_bands(0.10, "all bands 12 % short, ring tunes 10 % only: acquisition time-out");
    case_ratio_change();
    case_loss_of_lock();
    case_lor_locked();
    case_lor_search();
    case_override(-0.02, 1'b0, "band override 2 % below target never locks");
    case_override(-0.02, 1'b1, "band override with the loop pulling locks");
    case_band_source();
    case_r12();
    case_offset_sweep();
    case_slipping(1.0, "slipping loop never locks");
    case_slipping(900.0e3, "slipping loop after a settling ramp never locks");
    case_drift(0.0, "exact frequency: one handover, locked for 40 us");
    case_drift(1.0 / 100.0, "drift of a cycle every 100 ref cycles: at most one handover");
    case_drift(1.0 / 400.0, "drift of a cycle every 400 ref cycles: at most one handover");
    case_drift(-1.0 / 400.0, "fast drift of a cycle every 400 ref cycles: at most one handover");
    case_unstable();
    case_relock(9375, "two losses of lock 30 us apart in one band: both relock");
    case_relock(LOCK_HELD_CYC * 5 / 4, "two losses of lock 1.25 LOCK_HELD_CYC apart: both relock");
    case_relock(LOCK_HELD_CYC * 3 / 4, "two losses of lock 0.75 LOCK_HELD_CYC apart: unstable");
    case_slow_drift(1500, 1'b1);
    case_slow_drift(1700, 1'b0);
    case_outage_parked("unstable", 1'b0, "loss of reference parked with unstable: back to FAIL, no handover");
    case_outage_parked("cal_fail", 1'b0, "loss of reference parked with cal_fail: back to FAIL, no search");
    case_outage_parked("acq_timeout", 1'b0, "loss of reference parked with acq_timeout: back to FAIL, no search");
    case_outage_parked("cal_fail", 1'b1, "research written while lor is held, parked: one search at the return");
    case_two_outages(8);
    case_two_outages(12);
    case_two_outages(16);
    case_research();
    case_stop(1'b0, "run = 0 from lock: sel_vco and pump_en first, en STOP_WAIT_CYC cycles later");
    case_stop(1'b1, "run = 1 written during the stop's wait: the stop ends, then a new start");
    case_stop_lor();
    case_icp();

    errors = 0;
    check(searches > 0, "no search seen");
    note = $sformatf(": %0d searches, least %.0f ref cycles from hold rising, %.0f from the search's start",
                     searches, least_from_hold, least_from_start);
    end_case($sformatf("first window no earlier than FIRST_COUNT_CYC = %0d", FIRST_COUNT_CYC));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "akerin_ctrl bench failed");
    $finish;
  end

  // bound on the whole run
  initial begin
    #(2.0e9);
    // count the case that hung as failed, beside those that finished
    $display("FAIL the case after the last one listed did not finish");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "bench timed out");
  end

endmodule
