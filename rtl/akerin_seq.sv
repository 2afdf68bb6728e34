`timescale 1ps / 1ps
// Akerin start-up and mode sequencer

module akerin_seq
  import akerin_pkg::FIRST_COUNT_CYC, akerin_pkg::ACQ_TIMEOUT_CYC, akerin_pkg::STOP_WAIT_CYC,
         akerin_pkg::LOCK_HELD_CYC, akerin_pkg::seq_state_t, akerin_pkg::ratio_code,
         akerin_pkg::SEQ_OFF, akerin_pkg::SEQ_SEARCH, akerin_pkg::SEQ_WAIT, akerin_pkg::SEQ_ACQUIRE,
         akerin_pkg::SEQ_LOCKED, akerin_pkg::SEQ_FAIL, akerin_pkg::SEQ_LOR, akerin_pkg::SEQ_STOP;
(
    input  logic       clk_ref,
    input  logic       rst_ref_n,

    // registers
    input  logic       run,
    input  logic       auto_cal,
    input  logic       research,
    input  logic       ratio_new,
    input  logic [4:0] ratio,
    input  logic [2:0] band_set,

    // band search
    output logic       cal_start,
    output logic       cal_freeze,
    input  logic [2:0] cal_band,
    input  logic       cal_done_in,
    input  logic       cal_fail_in,

    // lock and reference
    output logic       lock_clear,
    input  logic       lock_ok,
    input  logic       lor,
    output logic       release_req,

    // analog controls
    output logic       en,
    output logic       hold,
    output logic       pump_en,
    output logic       sel_vco,
    output logic       m4,
    output logic [1:0] s,
    output logic [2:0] band,

    // status and events
    output logic       locked,
    output logic       lol,
    output logic       cal_done,
    output logic       cal_fail,
    output logic       unstable,
    output logic       acq_timeout,
    output seq_state_t state,
    output logic       ev_lol,
    output logic       ev_lor,
    output logic       ev_fail,
    output logic       ev_lock,
    output logic       ev_unstable,
    output logic       ev_acq_timeout
);

  localparam int unsigned RETURN_EDGES = 8;
  localparam int unsigned RELEASE_CYC  = 32;   // the monitor's answer to a release, and the retry's low time
  localparam int unsigned TMR_MAX      = (ACQ_TIMEOUT_CYC > LOCK_HELD_CYC) ? ACQ_TIMEOUT_CYC : LOCK_HELD_CYC;
  localparam int unsigned TMR_W        = $clog2(TMR_MAX);

  logic [TMR_W-1:0] tmr;
  logic             use_set;
  logic [2:0]       band_fixed;
  logic             lost_once;
  logic [2:0]       lost_band;
  logic             lor_parked;    // the reference went while parked in FAIL
  logic             lor_restart;   // a new search was asked for while lor was held

  wire restart = research || ratio_new;

  assign band       = use_set ? band_fixed : cal_band;
  assign cal_freeze = lor || (state == SEQ_LOR);

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      state          <= SEQ_OFF;
      tmr            <= '0;
      use_set        <= 1'b0;
      band_fixed     <= 3'b100;
      cal_start      <= 1'b0;
      lock_clear     <= 1'b1;
      release_req    <= 1'b0;
      en             <= 1'b0;
      hold           <= 1'b0;
      pump_en        <= 1'b0;
      sel_vco        <= 1'b0;
      {m4, s}        <= ratio_code(5'd16);
      locked         <= 1'b0;
      lol            <= 1'b0;
      cal_done       <= 1'b0;
      cal_fail       <= 1'b0;
      unstable       <= 1'b0;
      acq_timeout    <= 1'b0;
      lost_once      <= 1'b0;
      lost_band      <= 3'd0;
      lor_parked     <= 1'b0;
      lor_restart    <= 1'b0;
      ev_lol         <= 1'b0;
      ev_lor         <= 1'b0;
      ev_fail        <= 1'b0;
      ev_lock        <= 1'b0;
      ev_unstable    <= 1'b0;
      ev_acq_timeout <= 1'b0;
    end else begin
      cal_start      <= 1'b0;
      ev_lol         <= 1'b0;
      ev_lor         <= 1'b0;
      ev_fail        <= 1'b0;
      ev_lock        <= 1'b0;
      ev_unstable    <= 1'b0;
      ev_acq_timeout <= 1'b0;

      // A new search asked for by the bus forgets an earlier loss of lock.
      if (restart) lost_once <= 1'b0;

      if (!run && state != SEQ_OFF && state != SEQ_STOP) begin
        // Stop in two steps: output to the reference and pump off now, the ring only after
        // STOP_WAIT_CYC cycles. The selector needs running ck edges to leave the ring, and a ring stopped
        // under it can cut its last pulse to a runt on the pin.
        state       <= SEQ_STOP;
        tmr         <= TMR_W'(STOP_WAIT_CYC - 1);
        hold        <= 1'b0;
        pump_en     <= 1'b0;
        sel_vco     <= 1'b0;
        lock_clear  <= 1'b1;
        release_req <= 1'b0;
        locked      <= 1'b0;
        lol         <= 1'b0;
        cal_done    <= 1'b0;
        cal_fail    <= 1'b0;
        unstable    <= 1'b0;
        acq_timeout <= 1'b0;
        lost_once   <= 1'b0;
      end else if (lor && state != SEQ_LOR && state != SEQ_OFF && state != SEQ_STOP) begin
        // Reference lost: the monitor has already cut the pump and cleared locked in the fb domain.
        // Band, hold, output selection and the flags stay where they are.
        state       <= SEQ_LOR;
        tmr         <= TMR_W'(RETURN_EDGES - 1);
        pump_en     <= 1'b0;
        lock_clear  <= 1'b1;
        locked      <= 1'b0;
        lor_parked  <= (state == SEQ_FAIL);
        lor_restart <= 1'b0;
        ev_lor      <= 1'b1;
      end else begin
        case (state)
          // Start only once a trip cleared by the stop has left the ref domain.
          SEQ_OFF:
            if (run && !lor) begin_search();

          // A run = 1 written during the wait does not shorten it: the ring stops, and the start
          // follows from OFF on the next edge.
          SEQ_STOP:
            if (tmr != '0) tmr <= tmr - 1'b1;
            else begin
              state <= SEQ_OFF;
              en    <= 1'b0;
            end

          // The search's done flag is stale while its start is on the way.
          SEQ_SEARCH:
            if (restart) begin_search();
            else if (!cal_start && cal_done_in) begin
              cal_done <= 1'b1;
              if (cal_fail_in) begin
                state    <= SEQ_FAIL;
                cal_fail <= 1'b1;
                ev_fail  <= 1'b1;
              end else close_loop();
            end

          SEQ_WAIT:
            if (restart) begin_search();
            else if (tmr != '0) tmr <= tmr - 1'b1;
            else begin
              cal_done <= 1'b1;
              close_loop();
            end

          SEQ_ACQUIRE:
            if (restart) begin_search();
            else if (lock_ok) begin
              state   <= SEQ_LOCKED;
              tmr     <= TMR_W'(LOCK_HELD_CYC - 1);
              sel_vco <= 1'b1;
              locked  <= 1'b1;
              lol     <= 1'b0;
              ev_lock <= 1'b1;
            end else if (tmr != '0) tmr <= tmr - 1'b1;
            else begin
              // no lock within ACQ_TIMEOUT_CYC: park on bypass and say so
              park();
              acq_timeout    <= 1'b1;
              ev_acq_timeout <= 1'b1;
            end

          // A second loss of lock in the same band parks the loop instead of handing over again:
          // the loop keeps slipping there. A lock held for LOCK_HELD_CYC forgets the first loss.
          SEQ_LOCKED:
            if (restart) begin_search();
            else if (!lock_ok) begin
              lol       <= 1'b1;
              ev_lol    <= 1'b1;
              lost_once <= 1'b1;
              lost_band <= band;
              if (lost_once && lost_band == band) begin
                park();
                unstable    <= 1'b1;
                ev_unstable <= 1'b1;
              end else begin_search();
            end else if (tmr != '0) tmr <= tmr - 1'b1;
            else lost_once <= 1'b0;

          SEQ_FAIL:
            if (restart) begin_search();

          // Reference back: hold lor for RETURN_EDGES edges, have the monitor drop its trip, then
          // treat it as a loss of lock. A part parked in FAIL goes back there with its flags, unless a
          // new search was asked for meanwhile. A trip still held RELEASE_CYC cycles after the release
          // means the reference went again before the monitor saw it: drop the release and raise it
          // again.
          SEQ_LOR: begin
            if (restart) lor_restart <= 1'b1;
            if (!lor) begin
              release_req <= 1'b0;
              if (lor_parked && !lor_restart && !restart) state <= SEQ_FAIL;
              else if (lor_parked) begin_search();
              else begin
                lol    <= 1'b1;
                ev_lol <= 1'b1;
                begin_search();
              end
            end else if (tmr != '0) tmr <= tmr - 1'b1;
            else begin
              release_req <= !release_req;
              tmr         <= TMR_W'(RELEASE_CYC - 1);
              if (release_req) ev_lor <= 1'b1;
            end
          end

          default: state <= SEQ_OFF;
        endcase
      end
    end

  // Hold the filter at vmid with the ring on, output on bypass, ratio and band source loaded, and
  // start the search or the timed wait of a band override.
  task automatic begin_search();
    if (auto_cal) state <= SEQ_SEARCH;
    else          state <= SEQ_WAIT;
    en          <= 1'b1;
    hold        <= 1'b1;
    pump_en     <= 1'b0;
    sel_vco     <= 1'b0;
    locked      <= 1'b0;
    lock_clear  <= 1'b1;
    {m4, s}     <= ratio_code(ratio);
    use_set     <= !auto_cal;
    band_fixed  <= band_set;
    cal_start   <= auto_cal;
    cal_done    <= 1'b0;
    cal_fail    <= 1'b0;
    unstable    <= 1'b0;
    acq_timeout <= 1'b0;
    tmr         <= TMR_W'(FIRST_COUNT_CYC - 1);
  endtask

  task automatic close_loop();
    state      <= SEQ_ACQUIRE;
    hold       <= 1'b0;
    pump_en    <= 1'b1;
    lock_clear <= 1'b0;
    tmr        <= TMR_W'(ACQ_TIMEOUT_CYC - 1);
  endtask

  // Park in FAIL: the filter held at vmid, the pump off, the output on the reference, the band kept.
  task automatic park();
    state      <= SEQ_FAIL;
    hold       <= 1'b1;
    pump_en    <= 1'b0;
    sel_vco    <= 1'b0;
    locked     <= 1'b0;
    lock_clear <= 1'b1;
  endtask

endmodule
