Akerin review table
===================

Each finding of the plan's design review (DR-1 to DR-9), each case of the second review of the plan
(cases 1 to 5), each finding of the review of the first loop (R-1 to R-12) and of the read of the revised
plan (P-1 to P-5) has one row: the case that fails, its severity, the fix (or the reason for none) and
the test or run that covers it. A part that is not built yet names its key in signoff/pending, under
which CI prints it.

Severity: *high* means that a locked row fails or a part can't work as the circuits stand, *medium*
that a row or a test would pass on a faulty design, *low* that text is untrue.

Design review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 26 7 30 29

   * - finding
     - failing case
     - severity
     - fix
     - test or run
   * - DR-1
     - Cold start at ss_cold with C1 at 0 V: vmid can't pre-charge the filter before the first count.
     - high
     - vmid = 0.465·vdd from a resistor ratio, push-pull buffered while hold = 1 (blocks/akerin_bias.sp);
       hold gate in blocks/akerin_lpf.sp; the search waits FIRST_COUNT_CYC reference cycles with
       hold = 1 (R-1).
     - Row hold_settle, `hold` bench from C1 at 0 V and 0.45 V: not in CI yet
       (``akerin:spec:hold_settle``, ``bench-hold``).
   * - DR-2
     - The search keeps the band below the target; the lock point leaves the pump's range.
     - high
     - Band b and its neighbour counted over 64 cycles, the nearer kept; vmid a fixed fraction of vdd.
     - `vco` bench: dr2_margin_pct per band at every corner (schematic); row lock_point (`model` bench)
       not in CI yet (``akerin:spec:lock_point``).
   * - DR-3
     - Loop gain spreads beyond 4–16 MHz and 50° over corners, Icp and R, C.
     - high
     - V-to-I forcing vctrl across an ideal R_deg plus I0 from the V/R reference; pump unit current from
       the same reference.
     - Rows bandwidth and phase_margin (`model` bench, with R and C at ×0.8 and ×1.2): not in CI yet
       (``akerin:spec:bandwidth``, ``akerin:spec:phase_margin``).
   * - DR-4
     - Loss of reference drags vctrl away, and the ref-clocked logic can't react.
     - high
     - akerin_refmon in the fb domain drops the pump and locked itself (rtl/akerin_refmon.sv).
     - Logic bench's loss-of-reference case: not built yet (``logic-refmon``,
       ``akerin:spec:logic_bench``).
   * - DR-5
     - Lock windows sample at the edges the loop aligns; ±1 counts raise loss of lock in steady lock.
     - high
     - Windows launched on the reference's falling edge; lock on \|Δcount\| ≤ 1 (rtl/akerin_lockdet.sv).
     - Logic-bench case sweeping the ref-to-fb offset through 0 ± 5 ps: not built yet
       (``logic-lockdet``).
   * - DR-6
     - Static phase error with one mismatch draw a device: 64–160 ps at 3σ.
     - high
     - Pump sources and mirror references as arrays of unit instances (blocks/akerin_cp.sp).
     - Row static_phase_error, `detector` bench over 30 seeds: not in CI yet
       (``akerin:spec:static_phase_error``, ``bench-detector``).
   * - DR-7
     - The band plan tolerates 2.0× of corner spread; the plan fed it 2.6×.
     - high
     - Hold-point current from the V/R reference; band capacitors sized from the measured spread K.
     - `vco` bench at five corners (schematic): K = 2.01 (band 0) and 1.34 (band 7), rows vco_low,
       vco_high and band_overlap met; doubled wire load not run (``wire-load-report``).
   * - DR-8
     - Jitter budget mis-added and not stated at the worst corner.
     - medium
     - Every term at (125 °C, fc_min, R ×1.2, peak Kvco/f); the noise budget carries each source.
     - Noise budget with each source's share at every corner: not in CI yet (``akerin:spec:jitter``,
       ``noise-budget``).
   * - DR-9
     - The CI budget didn't add up.
     - medium
     - A cost allowance for each bench (runs × steps × devices × 23 µs) before it is built.
     - .ci/run prints each bench's wall time a corner and the core-minutes of the benches and the
       fault reruns (tools/bench_times.py; tests/test_bench_times.py).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 26 7 30 29

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - No transistor run makes the prescaler divide by 5.
     - high
     - The transistor divider runs open loop at N = 12..16 at the ring's highest frequency + 10%.
     - `loop` bench: second count_error value (row divide_ratio), every corner (schematic).
   * - 2
     - A repeated band search counts before vctrl settles.
     - high
     - Every search, not only the one after reset, waits FIRST_COUNT_CYC reference cycles with
       hold = 1 (rtl/akerin_pkg.sv).
     - Logic-bench case of a re-search from vctrl = 0: not built yet (``case-research-settle``).
   * - 3
     - Loss of reference during a band search is never flagged.
     - high
     - akerin_refmon armed whenever the ring runs, 8 fb edges while the pump is off.
     - Logic-bench case: not built yet (``case-lor-during-search``).
   * - 4
     - Lock declared on a frequency error that loss of lock rejects.
     - high
     - The loss-of-lock conditions apply during acquisition too, and restart the window count.
     - Logic-bench case: not built yet (``case-lock-on-slip``).
   * - 5
     - A ring sized by the plan's rule raises cal_fail at the end ratios.
     - high
     - The bands at vmid alone cover 3.75–5.0 GHz at every corner.
     - `vco` bench (schematic): f_vmid_b0_ghz 1.61–3.23 GHz and f_vmid_b7_ghz 5.98–8.01 GHz over the
       five corners.

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 26 7 30 29

   * - finding
     - failing case
     - severity
     - fix
     - test or run
   * - R-1
     - hold_settle at every corner: C1 charges through R, 21 mV at tt and 33 mV at ss_cold from 0 V
       (limit 10).
     - high
     - A timed wait of FIRST_COUNT_CYC = 128 reference cycles before every search, read from
       rtl/akerin_pkg.sv by the hold bench and the model (akerin/rtlconst.py).
     - Row hold_settle, `hold` bench from 0 V and 0.45 V: not in CI yet (``akerin:spec:hold_settle``).
   * - R-2
     - Control-chain noise gives about 9 ps of jitter against 5 ps.
     - high
     - Filtered gates on the fixed-current mirrors, then the V-to-I, copies and ring at several times
       the current at unchanged gm/I.
     - Noise budget by source, rows jitter and jitter_stretch (`model` bench),
       doc/plots/phase_noise.png: not in CI yet (``akerin:spec:jitter``).
   * - R-3
     - Static phase error has no room for leakage at ff_hot; up current droops at 0.45 V at ss_hot.
     - high
     - Leakage path and droop repaired; unit instances in the detector and dump amplifier.
     - Row static_phase_error, `detector` bench with the real vmid node and hold gate: not in CI yet
       (``akerin:spec:static_phase_error``).
   * - R-4
     - Single-instance bias mirrors: Icp σ ≈ 34%, bandwidth 3.6 MHz at 2σ at ss_hot, N = 13.
     - high
     - Mirrors and amplifier pairs split into unit instances.
     - Seeded Icp and vmid spread in the datasheet, bandwidth and phase margin at the 3σ Icp as notes
       of the `model` bench: not built yet.
   * - R-5
     - The dump amplifier can't carry pump codes of 4 and above.
     - high
     - Amplifier sized for the highest code the registers allow.
     - `pump` bench at the highest code: not in CI yet (``akerin:spec:ref_spur``, ``bench-pump``).
   * - R-6
     - The model is fitted only on the ring; icp, delays, hold and V-to-I pole are fixed values.
     - medium
     - Every parameter fitted from a block run at the corner in the same bench (akerin/blockfit.py).
     - `model` bench prints each fitted parameter with its run: not in CI yet (``bench-model``).
   * - R-7
     - The loop bench trusts a failed calibration.
     - medium
     - The bench stops on cal_fail, no lock, a start outside 0.20–0.45 V or an open-loop frequency
       error out of bounds.
     - tests/test_loop_bench.py: stops on cal_fail, no lock and lock point, start voltage bounds,
       open-loop bound both ways.
   * - R-8
     - Simulator failures pass: "singular matrix" never fatal, unequal d_cosim times, a dead run read
       from the previous table, a fixed PDK_ROOT fallback.
     - medium
     - akerin/spice.py: "singular matrix" fatal unless the run lists it in its allow list; d_cosim's
       time report fails unless its two times are equal; the run folder is emptied before each run;
       PDK_ROOT and the kit's model must exist.
     - tests/test_spice.py: singular matrix fatal and allowed per run, equal and unequal d_cosim times
       (both ways) and a report without times, a reused folder after a dead run, a missing PDK_ROOT
       and kit, an ngspice abort with exit code 0.
   * - R-9
     - Two cell reasons untrue: akerin_lpf's says the loop stands in, akerin_pfd's cites the divider.
     - low
     - Each cell names the bench that exercises it (signoff/akerin.toml): akerin_lpf and akerin_bias
       the `hold` bench; akerin_pfd the `detector` bench (not changed yet).
     - Row hold_settle (`hold` bench) for the filter and bias; row static_phase_error (`detector`
       bench) for the detector: not in CI yet (``akerin:spec:hold_settle``,
       ``akerin:spec:static_phase_error``).
   * - R-10
     - Tests that can't catch their fault: equal errors in loop.analyse's test; no known answer for the
       buffer's duty, the VCO power, the model's hold error, the selector's unfinished handover or the
       agreement's truncation; no ngspice abort with exit 0; tests/test_model.py skips quietly.
     - medium
     - Known-answer cases with unequal values in both orders; the agreement refuses lists of unequal
       length and the loop bench pairs cycles by index from the step; a missing simulator fails.
     - tests/test_buffer_bench.py (duty of the bench's windows), tests/test_selector_bench.py
       (unfinished handovers print 0), tests/test_measure.py (unequal lengths both ways),
       tests/test_spice.py (abort with exit 0), tests/test_loop_bench.py, tests/test_model.py
       (hold error known answer).
   * - R-11
     - Untrue text: `make vco-tt` writes no plot, a 4 ps step that is 2 ps, functions and tables in
       model/README.md that don't exist, a synthesis size no target makes, files citing the plan.
     - low
     - The text made true, or the target that makes it.
     - A grep of every file for citations of other documents and for runs a clone can't repeat.
   * - R-12
     - With uneven steps the search can keep a band 5.7% off over one 4.9% off, and raise cal_fail on
       a reachable target.
     - high
     - A bit is kept when its count is 16 or less, then the nearest of b − 1, b, b + 1 is kept;
       cal_fail only when the kept band can't reach the target inside the lock control range
       (rtl/akerin_bandcal.sv).
     - `make rtl-ctrl-bench`, case "R-12 uneven steps": band 5 kept in 64 of 64 start phases.

Read of the revised plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 26 7 30 29

   * - finding
     - failing case
     - severity
     - fix
     - test or run
   * - P-1
     - Faults rerun whole benches at every corner: about 510 core-minutes against 220.
     - medium
     - A cost allowance for each bench, one coarse ring table a bench, the whole-transistor run only as
       long as its rows need; at most 45 minutes on 8 cores and 300 core-minutes.
     - .ci/run prints the core-minutes of the benches and the fault reruns (tools/bench_times.py).
       The `buffer` bench (2 ps maximum step, shorter stretches) and the `selector` bench (3 ps, eight
       handovers) are cut to allowances of 3.9 and 2.4 minutes a corner, with their figures within
       0.02% and 0.3 ps of the 1 ps runs and the selector fault still caught.
   * - P-2
     - Most of R-2's repairs move another row.
     - high
     - Filtered mirror gates, then more current at unchanged gm/I with the ring scaled up.
     - The noise budget's shares and the `vco` bench's rows at every corner after the change: not in CI
       yet (``akerin:spec:jitter``).
   * - P-3
     - A fast hold network spends R-3's leakage room.
     - medium
     - The timed wait of R-1, with the first-count time read from the RTL.
     - Row hold_settle (`hold` bench) and row static_phase_error (`detector` bench): not in CI yet.
   * - P-4
     - A budget without the control chain prints about 3.9 ps while the chain alone gives 9.
     - high
     - The chain's sources by name, each through ∂f/∂I measured at the corner, each with its share.
     - Known white-FM case reproduced within 20% (tests/test_noise.py): not in CI yet
       (``noise-budget``).
   * - P-5
     - The C++ driver could be a toy that no row runs.
     - medium
     - The logic bench's scenarios are the driver's, built by g++ in CI; logic_cases counts them.
     - Rows logic_bench and logic_cases: not in CI yet (``akerin:spec:logic_cases``, ``bringup-cpp``).
