Akerin review table
===================

Each finding against the design has one row: the case that fails, its severity, the fix or the reason
for none, and the test or run that covers it. Severity is *high* when a locked row fails or a part can't
work as the circuits stand, *medium* when a row or test would pass on a faulty design and *low* when text
is untrue, and figures are from the clean-clone CI run of 2026-12-23 from 06:45 unless a cell names
another run.

.. list-table::
   :header-rows: 1
   :widths: 7 27 7 30 29

   * - finding
     - failing case
     - severity
     - fix
     - test or run
   * - DR-1
     - At a cold start at ss_cold vmid can't pre-charge the filter before the first count, so the search starts on a slow ring.
     - high
     - A push-pull buffered vmid at 0.465·vdd drives the filter through the hold gate while hold = 1 (blocks/akerin_bias.sp, blocks/akerin_lpf.sp).
     - Row hold_settle, `hold` bench from C1 at 0 V and 0.45 V at every corner, reads 2.61 mV at worst (ss_cold).
   * - DR-2
     - The search keeps the band below the target, so the lock point can leave the pump's compliance.
     - high
     - After the binary steps band b and its neighbour towards the target are counted and the nearer is kept, and vmid is a buffered fixed fraction of vdd.
     - The `vco` bench prints dr2_margin_pct for every band at every corner, and row lock_point (`model` bench) reads 0.272 to 0.380 V.
   * - DR-3
     - The loop gain spreads beyond 4 to 16 MHz and 50° over the corners, the pump current and the R and C spread.
     - high
     - The V-to-I forces vctrl across an ideal R_deg and the pump unit current and I0 come from a V/R reference, so that N, process, temperature and the resistor spread cancel.
     - Rows bandwidth and phase_margin (`model` bench) at every ratio and corner, also with every R and C at ×0.8 and ×1.2, read 6.71 to 8.30 MHz and a phase margin of 60.5° at least.
   * - DR-4
     - When the reference stops, the pump drags vctrl away before the loss is seen and the ref-clocked logic can't react.
     - high
     - akerin_refmon counts fb edges in the fb domain and itself drops the pump enable and locked (rtl/akerin_refmon.sv).
     - The `logic` bench's lor_locked case and the case "loss of reference while locked, and its return" of `make rtl-ctrl-bench`.
   * - DR-5
     - Lock windows sample at the edges the loop aligns, so ±1 counts raise loss of lock in steady lock.
     - high
     - The windows are launched on the reference's falling edge, and once locked a window may count \|Δcount\| ≤ 1 (rtl/akerin_lockdet.sv).
     - The `logic` bench's lock_windows case sweeps the ref-to-fb offset through zero with no loss of lock, and the fault logic_window_rising_edge is caught at row logic_bench.
   * - DR-6
     - With one mismatch draw a device the static phase error at 3σ is several times the 30 ps limit.
     - high
     - Every pump current source and its mirror reference is an array of unit instances (blocks/akerin_cp.sp).
     - Row static_phase_error, `detector` bench over 30 seeds of 12 mV on every transistor, reads 17.4 ps at worst (ss_hot).
   * - DR-7
     - The band plan tolerates less corner spread of the ring than a hold-point current from the beta multiplier gives.
     - high
     - The hold-point current comes from the V/R reference and the band capacitors are sized from the measured corner spread.
     - The `vco` bench prints f_vmid_b0_ghz and f_vmid_b7_ghz at five corners, rows vco_low, vco_high and band_overlap are met, and `make wireload` gives the spread K at 0.15 and 0.3 fF.
   * - DR-8
     - The jitter budget was mis-added and not stated at the worst corner.
     - medium
     - Every term is stated at 125 °C, the lowest bandwidth, R ×1.2 and the peak Kvco/f, and the noise budget (akerin/noise.py) carries each source by name.
     - Row jitter, `model` bench, prints each source's share at every ratio and corner, the pump's from its own .noise runs, and reads 3.39 ps at worst (ss_hot) in the clean-clone CI run of 2026-12-24 from 06:42, where `make phase-noise` makes doc/plots/phase_noise.png.
   * - DR-9
     - The CI budget didn't add up.
     - medium
     - Every bench states its cost allowance (runs × steps × devices × 23 µs) in signoff/akerin.toml before it is built.
     - .ci/run prints each bench's wall time a corner and the core-minutes of benches and fault reruns (tools/bench_times.py, tests/test_bench_times.py).
   * - C-1
     - No transistor run makes the prescaler divide by 5.
     - high
     - The transistor divider runs open loop at N = 12 to 16 at the ring's highest frequency plus 10%.
     - Row divide_ratio, `loop` bench, reads 0 at every corner.
   * - C-2
     - A repeated band search counts before vctrl settles.
     - high
     - Every search, not only the one after reset, waits FIRST_COUNT_CYC reference cycles with hold = 1 (rtl/akerin_pkg.sv).
     - The `logic` bench's search_zero_vmid case picks the same band from vctrl near 0 V as from vmid, or the other band of a near tie within the search's one count.
   * - C-3
     - A loss of reference during a band search is never flagged.
     - high
     - akerin_refmon is armed whenever the ring runs and trips at 8 fb edges while the pump is off.
     - The `logic` bench's lor_search case and the case "loss of reference during a search" of `make rtl-ctrl-bench`.
   * - C-4
     - Lock is declared on a frequency error that loss of lock rejects.
     - high
     - The loss-of-lock conditions apply during acquisition too and restart the window count.
     - The case "slipping loop never locks" of `make rtl-ctrl-bench` and the `logic` bench's band_override case, 2% short of the target, never lock.
   * - C-5
     - With bands that don't cover 3.75 to 5.0 GHz at vmid, the search raises cal_fail at the end ratios.
     - high
     - The bands at vmid alone cover 3.75 to 5.0 GHz at every corner.
     - The `vco` bench prints f_vmid_b0_ghz and f_vmid_b7_ghz at five corners, and rows vco_low and vco_high read 2.41 GHz (ff_hot) and 7.17 GHz (ss_hot) at worst.
   * - R-1
     - C1 charges through R during hold, so vctrl is more than 10 mV from vmid at the first count at every corner.
     - high
     - Every search waits FIRST_COUNT_CYC = 128 reference cycles before its first count, and the hold bench and the model read that constant from rtl/akerin_pkg.sv (akerin/rtlconst.py).
     - Row hold_settle, `hold` bench, reads 2.61 mV at worst (ss_cold), and tests/test_hold_bench.py and tests/test_rtlconst.py check the bench and the constant.
   * - R-2
     - The ring's control-chain noise breaks the 5 ps jitter row, and no noiseless transient can show it.
     - high
     - The fixed-current mirrors have filtered gates (20 MΩ, 1 pF, blocks/akerin_bias.sp) and the VCO and its control chain run at I0 = 66 I_u at unchanged gm/I (R_deg 569.7 Ω, blocks/akerin_vco.sp).
     - Row jitter, `model` bench, reads 3.39 ps at worst (ss_hot) in the clean-clone CI run of 2026-12-24 from 06:42, within the stretch row jitter_stretch's 4 ps too.
   * - R-3
     - The static phase error has no room left for hold-gate leakage at ff_hot, and the up current droops at 0.45 V at ss_hot.
     - high
     - vmid is kept in lock by its buffer and a 4 µA keeper (blocks/akerin_bias.sp), and a replica loop sets the pump's source to the sink's current at the vctrl in use (blocks/akerin_cp.sp).
     - Row static_phase_error, `detector` bench with the real vmid node and hold gate, reads 17.4 ps at worst (ss_hot).
   * - R-4
     - Single-instance bias mirrors spread the pump current and vmid so far under mismatch that the bandwidth and the lock point leave their ranges at about 2σ.
     - high
     - The mirrors, amplifier pairs, beta multiplier and vmid sink are split into unit instances with source resistors on the mirror groups (blocks/akerin_bias.sp).
     - The seeded bias run `signoff sim dev/bias-mismatch.toml spread --corner tt` gives σ = 7.0% on I_u, at ±3σ of which the `model` bench prints bandwidth and phase margin as notes.
   * - R-5
     - The dump amplifier's tails can't carry the pump codes of 4 and above.
     - high
     - Each half's tail is 56 units of vbn, sized for code 7, the highest code the registers allow (blocks/akerin_cp.sp).
     - Row ref_spur, `pump` bench at codes 3 and 7, reads −82.6 dBc at worst (ff_hot).
   * - R-6
     - The model is fitted only on the ring, and its pump current, delays, hold path and V-to-I pole are fixed values.
     - medium
     - Every parameter is fitted from a block run at the corner in the same bench (akerin/blockfit.py).
     - The `model` and `loop` benches print each fitted parameter with its run, tests/test_blockfit.py gives every fit a known answer, and the fault lpf_c1_tenth misses row phase_margin at all five corners.
   * - R-7
     - The loop bench trusts a failed calibration.
     - medium
     - The bench stops on cal_fail, no lock, a start outside 0.20 to 0.45 V or an open-loop frequency error out of bounds.
     - tests/test_loop_bench.py checks each stop, with the open-loop bound both ways.
   * - R-8
     - Some simulator failures pass: a singular matrix, unequal d_cosim times, a dead run in a reused folder and a missing PDK_ROOT.
     - medium
     - akerin/spice.py fails each of them, and lets a singular matrix pass only where a run allows it during the search for the operating point.
     - tests/test_spice.py holds a case of each, and of an ngspice abort with exit code 0 (tests/cases/abort_exit0.sp).
   * - R-9
     - Two cell reasons are untrue: akerin_lpf's says the loop stands in, and akerin_pfd's cites the divider.
     - low
     - Each cell's reason in signoff/akerin.toml names the bench that exercises it.
     - Rows hold_settle (`hold` bench), static_phase_error (`detector` bench) and ref_spur (`pump` bench) judge the filter and bias, the detector and the pump.
   * - R-10
     - Several tests can't catch what they guard, from equal errors in the test of loop.analyse to a model test that skips quietly without ngspice.
     - medium
     - The tests use known answers with unequal values in both orders, and a missing simulator fails.
     - tests/test_loop_bench.py, test_buffer_bench.py, test_selector_bench.py, test_measure.py, test_spice.py and test_model.py hold those cases.
   * - R-11
     - Text was untrue: a plot target, a step size, functions and tables on the model page, a synthesis size with no target, and files citing other documents.
     - low
     - The text is made true, or the target that makes it is added.
     - `make vco-tt` writes doc/plots/vco_tuning.png and `make rtl-synth` prints the logic's size, and the rest is checked by reading.
   * - R-12
     - With uneven band steps the search can keep the farther of two bands, and raise cal_fail on a target that a band reaches.
     - high
     - A bit is kept when its count is 16 or less, the nearest of b − 1, b and b + 1 is kept, and cal_fail needs a target that no band reaches inside the lock control range (rtl/akerin_bandcal.sv).
     - The case "R-12 uneven steps, nearest band kept" of `make rtl-ctrl-bench` keeps the nearest band from 64 start phases of fb.
   * - R-13
     - With rst_n held low from power-up the fb domain is never reset, so lor and STATUS[2] are unknown and the search waits for ever.
     - high
     - The fb domain is reset from the ref domain's synchronised reset and en, so that it is asserted while rst_n is low whatever en does (rtl/akerin_ctrl.sv).
     - The phase "rst_n low from time zero" of `make rtl-ctrl-reset` (tests/rtl/tb_akerin_ctrl_reset.sv, row logic_reset), which fails on the old logic.
   * - R-14
     - Lock windows can't see a frequency error under about 1/128, so a loop slipping a cycle every 100 to 400 reference cycles declares lock and hands over again after each loss.
     - high
     - Lock needs 13 windows in a row that each count exactly 32 (LOCK_WINDOWS in rtl/akerin_lockdet.sv), and a second loss of lock in the same band parks the part on the reference with unstable (STATUS[13], EVENTS[4]).
     - Cases of `make rtl-ctrl-bench` slipping one cycle in 100 and one in 400 of both signs hand over at most once, an exact loop locks once, and the `logic` bench's band_override and lock_windows cases run through the model.
   * - R-15
     - A second loss of reference 11 to 15 edges after the first returned leaves trip clear for the whole outage, with no lor, no event and the output on the VCO.
     - high
     - The monitor clears trip on the rising edge of the release, and the sequencer raises the release again if trip is still held 32 cycles later (rtl/akerin_refmon.sv, rtl/akerin_seq.sv).
     - Cases of `make rtl-ctrl-bench` with two outages 8, 12 and 16 edges apart keep lor high throughout, and the 12-edge case fails on the old logic.
   * - R-16
     - cal_fail's limits come from a superseded ring table with no count of margin, so a band 12% off target is kept with cal_fail = 0, and acquisition never times out.
     - high
     - The limits (56 and 76 counts of 64) come from the vco bench at the five corners with one count of margin, the search keeps the nearer band unless only the other passes, and ACQ_TIMEOUT_CYC = 1024 parks the part with acq_timeout (STATUS[14], EVENTS[5]).
     - Cases of `make rtl-bench` and `make rtl-ctrl-bench` at both limits' edges and with every band 12% short of N = 16, and the `logic` bench's short_bands case.
   * - R-17
     - The driver counts its time-outs in reference cycles and reads lor through the ref domain, so on a part it can neither see a loss of reference nor time out.
     - high
     - The driver waits on the host's own timer, gives up a bus access that times out, reads the lor pin, returns at once from change_ratio to the current N, and its host test's fake device is stepped as the RTL is (sw/).
     - `make sw-test`, and the `logic` bench's lor_locked (seen by the bus time-out), lor_search (seen on the lor pin), ratio_change and band_override scenarios, which run every routine of the driver.
   * - R-18
     - The noise budget takes df/dV(pd) across a step that removes the iu_vco injection while it adds the pd one, so its largest share is too large.
     - medium
     - Each gain is taken against the base window by the pure function control_gains (akerin/noise.py).
     - A synthetic f = a·v_iu + b·v_pd with a ≠ b stepped in both orders (tests/test_noise.py), and row jitter with every source's share printed by the `model` bench.
   * - R-19
     - The phase margin wraps at ±180°, so an unstable loop reads a margin of about 355°.
     - medium
     - The margin is the sum of the phases of the loop's factors, and the `model` bench stops after printing a margin that is not positive (akerin/model.py, benches/model.py).
     - The tt fit with C1 = 0.5 pF must read −4.24° (tests/test_model.py), a negative margin stops the bench (tests/test_loop_bench.py), and the fault lpf_c1_tenth is caught by row phase_margin.
   * - R-20
     - check_correction in benches/loop.py can't tell correction from drift, so a dead pump with a slowly drifting ring passes.
     - medium
     - The correction over the first 3 cycles after the step must exceed the drift that the ring shows with the pump held off over the start of the settled step run itself, from 1 ns to the detector's enable, because the open-loop run sits at the model's lock point, which can be 0.6% off the ring.
     - The dead pump on a ring 0.205% fast must fail, a real correction must pass in both orders, and the pump-off drift is measured from 1 ns after the start to the enable, with the ring at other frequencies before and after that stretch, in both orders (tests/test_loop_bench.py). The `loop` bench (commit 16671d2, schematic) brings the step in by 31.2 ps over 3 cycles against a drift of −3.2 ps at tt, 25.8 against −3.3 ps at ss_hot and 38.5 against −2.9 ps at ff_hot.
   * - R-21
     - The buffer bench feeds the selector from a 50% source, so the duty figure leaves out the ring, whose single-device mirrors also spend the band margin under mismatch.
     - high
     - The ring's starvers, diodes, Mvi, Mvc, restorer and ck driver, and the V-to-I amplifier's pairs and loads and the vmid buffer's pair, are parallel unit instances of the same total fins, and the buffer bench runs from the ring with the ring, selector and buffer seeded.
     - `make band-margin-seeded` gives +0.96% at worst at ss_hot (seed 5017, no seed of 30 below 0); row duty_stretch (`buffer` bench) misses at every corner and is listed in signoff/pending (stretch-duty) with its failure notes.
   * - R-22
     - The static phase error is benched at pump code 3 only, while the off columns' leakage at the lowest codes adds an error that no bench sees.
     - medium
     - The registers hold each pump code to 2..5 (rtl/akerin_regs.sv), and the detector bench steps codes 2 and 5 at every control level in each seed's run at ss_hot and ff_hot.
     - Row static_phase_error, `detector` bench, with codes 2 and 5 at the hot corners and a per-seed check that each code step has settled.
   * - R-23
     - One 12 mV draw takes the dump tails under the code-7 current at ss_cold, and with only up or only down on the dump node runs away.
     - high
     - The dump tails come from I_u units on iu_cp, at least twice the code-7 current at every corner (blocks/akerin_cp.sp).
     - `make pump-dump` (code 7, ss_cold, 30 seeds) gives 68.7 mV of dump error at 3σ against 80 mV, where the old tails gave 314 mV.
   * - R-24
     - The hold gate's PMOS has its well on holdb, so its junctions forward-bias in hold, which the kit's cards carry no diodes to show.
     - high
     - The PMOS's well goes to vdd through a new first port of akerin_lpf (blocks/akerin_lpf.sp).
     - Rows hold_settle and hold_settle_vdd, `hold` bench from vctrl at 0 V, 0.45 V and vdd at every corner.
   * - R-25
     - Documents, failure notes and this table held untrue text, files that don't exist, machine paths and people, and this table was six long tables.
     - low
     - Each text is made true or removed, and this table has one row a finding and one sentence a cell.
     - None beyond reading the files.
   * - R-26
     - Stopping the part while the output is on the ring dropped en and sel_vco on one ref edge, so the ring's last pulse could reach the pin as a runt.
     - high
     - run = 0 enters STOP: sel_vco, pump_en and hold fall at once and en falls STOP_WAIT_CYC (8) ref cycles later (rtl/akerin_seq.sv), and the driver's `stop()` waits for OFF.
     - The cases "run = 0 from lock: sel_vco and pump_en first, en STOP_WAIT_CYC cycles later", "run = 1 written during the stop's wait" and "stop while lor is held with the output on the VCO" of `make rtl-ctrl-bench` (rows rtl_failures and rtl_cases, `rtl` bench), `make sw-test`, and the `selstop` bench's stop of the real ring by en at swept phases (row handover_stopped).
   * - R-27
     - Any second loss of lock in the same band parked the part, however long the lock between them had held.
     - medium
     - A lock held for LOCK_HELD_CYC (2048 ref cycles, 64 windows, 6.55 µs) forgets the earlier loss.
     - The cases "two losses of lock 30 us apart in one band: both relock", the same 1.25 and 0.75 LOCK_HELD_CYC apart (relock, then unstable) and the slow drifts of a cycle every 1500 and 1700 ref cycles of `make rtl-ctrl-bench` (`rtl` bench), and `make sw-test`.
   * - R-28
     - A loss of reference while parked in FAIL cleared cal_fail, acq_timeout or unstable on the return, searched and handed over with no host write.
     - medium
     - lor is raised while parked, and on the reference's return the sequencer goes back to FAIL with the same flag, with no lol and no search.
     - The cases "loss of reference parked with unstable / cal_fail / acq_timeout" and "research written while lor is held, parked" of `make rtl-ctrl-bench` (`rtl` bench), and `make sw-test`'s outage while parked with cal_fail.
   * - R-29
     - The clean-clone CI run of 56efabc took 60.0 minutes and 355.5 core-minutes on 8 cores, about three hours on a two-core machine against its 120-minute limit.
     - high
     - Each fault sits on a row of a short bench (loopgain_phase_margin, rtl_failures, handover), and the long benches are cut by their steps and runs, with their corners, seeds, cases and limits kept.
     - .ci/run prints each bench's core-minutes (tools/bench_times.py). The clean-clone CI run of 2026-12-24 from 06:42 took 43.0 minutes and 292.1 core-minutes (fault reruns 4.2 minutes), and that of 7d3ee15 from 08:35 44.0 minutes and 294.0, over the aim of 25 minutes and 180 core-minutes, and signoff/pending lists it (cost-ci) with its three attempts (the failure note on the CI cost with short benches).
   * - P-1
     - Faults rerun their row's bench at every corner, so the first cost target can't be met.
     - medium
     - Each bench has an allowance and one coarse ring table, and the whole-transistor run is only as long as its rows need, against a target of 45 minutes on 8 cores and 300 core-minutes.
     - .ci/run prints the wall time and the core-minutes (tools/bench_times.py); the clean-clone run of 2026-12-23 from 16:48 took 60.0 minutes and 355.5 core-minutes, and the clean-clone CI run of 2026-12-24 from 06:42 took 43.0 minutes and 292.1 core-minutes, within this target (see R-29).
   * - P-2
     - Most repairs of the control-chain noise move another row: the bandwidth, the tuning margin or the mirrors' saturation.
     - high
     - The repair is that of R-2, filtered mirror gates and then more current at unchanged gm/I with the ring scaled up.
     - Rows vco_low, vco_high, band_overlap, bandwidth (7.09 MHz at least) and jitter (3.39 ps at worst) are met at every corner on the scaled VCO in the clean-clone CI run of 2026-12-24 from 06:42.
   * - P-3
     - A hold network fast enough to settle C1 before the first count spends the leakage room of R-3.
     - medium
     - The timed wait of R-1 takes its place, with the first-count time read from the RTL.
     - Rows hold_settle (2.61 mV at worst) and static_phase_error (17.4 ps at worst, with the real vmid node and hold gate) are met.
   * - P-4
     - A budget that refers all noise through kicks on the ring nodes leaves out the control chain and would pass the jitter row.
     - high
     - The budget carries the chain's sources by name, each through ∂f/∂I measured at the corner, with its share printed.
     - tests/test_noise.py reproduces white-FM cases through a first-order loop and through the pump loop, and row jitter prints every source's share.
   * - P-5
     - No row ran the C++ driver, so the bring-up sequence in the datasheet could be one never run.
     - medium
     - The logic bench's scenarios are the driver's, built by g++ and Verilator in `make build` (sw/sw.mk).
     - Rows logic_bench and logic_cases, `logic` bench, run eleven scenarios, and `make sw-test` runs the driver against a register model.
   * - F-1
     - m4 = 1 with S > 0 divides by 17, 18 or 20.
     - medium
     - The ratio is decoded from the RATIO register in one place (rtl/akerin_pkg.sv), which sets m4 = 1 only for N = 16, and a write outside 12 to 16 is ignored.
     - The case "every ratio locks, m4 = 1 only with S = 0" of `make rtl-ctrl-bench` and the `logic` bench's ratio_change case.
   * - F-2
     - With the ring stopped, only rst_n returned the output to bypass, and rst_n is no glitch-free path.
     - high
     - A ref-timed stop release in the selector clears the VCO side once two ref falls find it still on (blocks/akerin_selector.sp).
     - Rows handover_stopped (99.1 ps at worst) and handover_stopped_returned, `selstop` bench at every corner.
