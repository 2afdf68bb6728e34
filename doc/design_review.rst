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
     - Row hold_settle, `hold` bench from C1 at 0 V and 0.45 V at every corner.
   * - DR-2
     - The search keeps the band below the target; the lock point leaves the pump's range.
     - high
     - Band b and its neighbour counted over 64 cycles, the nearer kept; vmid a fixed fraction of vdd.
     - `vco` bench: dr2_margin_pct per band at every corner (schematic); row lock_point, `model` bench:
       the lock vctrl of every ratio at every corner (model, fitted at the corner); the R-12 rows below.
   * - DR-3
     - Loop gain spreads beyond 4–16 MHz and 50° over corners, Icp and R, C.
     - high
     - V-to-I forcing vctrl across an ideal R_deg plus I0 from the V/R reference; pump unit current from
       the same reference.
     - Rows bandwidth and phase_margin, `model` bench: every ratio at every corner, at the corner's R
       and C and with all R and all C at ×0.8 and ×1.2 of nominal, the detector's sampling delay and
       the fitted V-to-I pole in the loop gain (model).
   * - DR-4
     - Loss of reference drags vctrl away, and the ref-clocked logic can't react.
     - high
     - akerin_refmon in the fb domain drops the pump and locked itself (rtl/akerin_refmon.sv).
     - Row logic_bench, `logic` bench: loss of reference while locked (pump off 25 ns after the last
       edge, lor raised, band held, the vctrl droop printed) and its return (the time to re-lock
       printed), and loss of reference during a search (model with the whole logic in d_cosim);
       tb_akerin_ctrl (Icarus).
   * - DR-5
     - Lock windows sample at the edges the loop aligns; ±1 counts raise loss of lock in steady lock.
     - high
     - Windows launched on the reference's falling edge; lock on \|Δcount\| ≤ 1 (rtl/akerin_lockdet.sv).
     - Row logic_bench, `logic` bench: 37 lock windows with the ref-to-fb offset swept from +7.6 to
       −6.3 ps, 24 of them within 1.5 ps of zero, under 1 ps rms reference jitter, no loss of lock (model); tb_akerin_lockdet (14
       known-answer cases). The planted fault logic_window_rising_edge (windows on the rising edge)
       is caught by the same case.
   * - DR-6
     - Static phase error with one mismatch draw a device: 64–160 ps at 3σ.
     - high
     - Pump sources and mirror references as arrays of unit instances (blocks/akerin_cp.sp).
     - Row static_phase_error, `detector` bench, 30 seeds of 12 mV delvtrand on every transistor of
       bias, detector, pump, filter and VCO (schematic): σ 3.5–4.3 ps at tt, 3.9–5.0 ps at ss_hot,
       2.6–2.9 ps at ff_hot; spe_ps 13.9, 16.4 and 10.0 ps.
   * - DR-7
     - The band plan tolerates 2.0× of corner spread; the plan fed it 2.6×.
     - high
     - Hold-point current from the V/R reference; band capacitors sized from the measured spread K.
     - `vco` bench at five corners (schematic, scaled VCO): K = 2.02 (band 0) and 1.37 (band 7), rows
       vco_low, vco_high and band_overlap met; doubled wire load not run (``wire-load-report``).
   * - DR-8
     - Jitter budget mis-added and not stated at the worst corner.
     - medium
     - Every term at (125 °C, fc_min, R ×1.2, peak Kvco/f); the noise budget carries each source.
     - akerin/noise.py prints each source's share at every ratio, called by the `model` bench at every
       corner; ss_hot (125 °C, R ×1.2) is the worst corner of the estimate with the first cut's loop
       values (4.56 ps at N = 16). Row jitter with the fitted loop, clean-clone CI run of 2026-12-23
       from 00:38: 4.54 ps at ss_hot at worst (model loop, schematic sources, an estimate).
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
     - Row logic_bench, `logic` bench: a search from vctrl near 0 V (26 mV) and one from vmid pick the
       same band (model); row hold_settle, `hold` bench, from 0 V and 0.45 V at every corner.
   * - 3
     - Loss of reference during a band search is never flagged.
     - high
     - akerin_refmon armed whenever the ring runs, 8 fb edges while the pump is off.
     - Row logic_bench, `logic` bench: the reference stops during a search, lor rises, and the search
       runs again after its return (model); tb_akerin_ctrl (Icarus).
   * - 4
     - Lock declared on a frequency error that loss of lock rejects.
     - high
     - The loss-of-lock conditions apply during acquisition too, and restart the window count.
     - tb_akerin_lockdet and tb_akerin_ctrl (Icarus): a loop slipping a cycle every 50 reference
       cycles never locks; row logic_bench, `logic` bench: a band override 2% below target never
       declares lock (model).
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
       rtl/akerin_pkg.sv by the hold bench and the model (akerin/rtlconst.py); hold gate 16 fins a
       device (blocks/akerin_lpf.sp).
     - Row hold_settle, `hold` bench (benches/hold.py) from 0 V and 0.45 V at every corner: at most
       2.61 mV (ss_cold, from 0 V; schematic); tests/test_hold_bench.py.
   * - R-2
     - Control-chain noise gives about 9 ps of jitter against 5 ps.
     - high
     - Filtered gates on the fixed-current mirrors (Rf = 20 MΩ, Cf = 1 pF, shorted while hold = 1)
       and a compensated bias divider (blocks/akerin_bias.sp), then the VCO at 5.5 times the current
       at unchanged gm/I: R_deg 1.709 kΩ, I0 88 µA, V-to-I, diodes, copies, ring and band capacitors
       ×5.5 (blocks/akerin_vco.sp), about 1.4 mW more at 5 GHz.
     - Noise budget (akerin/noise.py, schematic sources, first cut's loop values): 10.9 ps at tt
       before, 10.6 of it from the chain, confirming the case; after, 3.19 (ff_cold) to 4.56 ps (ss_hot).
       The `vco` bench's rows hold at all five corners after the change
       (doc/failures/vco-control-noise.md). Row jitter with the fitted loop (`model` bench, CI run of
       2026-12-23 from 00:38): 3.01 to 4.54 ps over the corners and ratios, met; the stretch row (4 ps) is missed
       at tt, ss_hot and ss_cold. doc/plots/phase_noise.png (`make phase-noise`, ss_hot).
   * - R-3
     - Static phase error has no room for leakage at ff_hot; up current droops at 0.45 V at ss_hot.
     - high
     - Leakage path and droop repaired. vmid is kept in lock by its buffer and a 4 µA keeper, so
       neither hold-gate device nears Vgs = 0 (blocks/akerin_bias.sp). A replica loop sets the pump's
       source to the sink's current at the vctrl in use, and the dump amplifier's pairs and loads are
       unit instances (blocks/akerin_cp.sp). The detector's flops stay single instances: with the
       mismatch drawn on them alone they add σ ≈ 1 ps.
     - Row static_phase_error, `detector` bench with the real vmid node and hold gate (schematic):
       13.9 ps at tt, 16.4 ps at ss_hot, 10.0 ps at ff_hot. Up/dn mismatch over 0.20–0.45 V, code 3,
       `pump_iv` in benches/dev/pfd-cp-lpf.toml: within 0.3% at tt, ss_cold and ff_cold, +1.7/−1.4% at
       ss_hot (was +7.4/−9.5%), +2.6% at 0.20 V at ff_hot. Hold-gate leakage into vctrl in lock at ff_hot,
       benches/dev/hold_leak.sp (DC, schematic): 0.31 nA with the first cut's floating vmid, 0.24 nA
       kept.
   * - R-4
     - Single-instance bias mirrors: Icp σ ≈ 34%, bandwidth 3.6 MHz at 2σ at ss_hot, N = 13.
     - high
     - Mirrors, amplifier pairs, the beta multiplier and the vmid sink split into unit instances;
       80 mV source resistors on the mirror groups; degenerated loads in the vmid buffer
       (blocks/akerin_bias.sp, 101 transistors).
     - benches/dev/bias_mismatch.py, 30 seeds at tt (schematic): I_u sigma 28.5% to 7.0%, I0 33.1% to
       6.8%, vmid 24 to 8.9 mV (doc/bias-vco.md); bandwidth and phase margin at the 3σ Icp as notes of
       the `model` bench.
   * - R-5
     - The dump amplifier can't carry pump codes of 4 and above.
     - high
     - Amplifier sized for the highest code the registers allow (code 7): tails of 56 units of vbn
       in each half, pairs and loads as unit instances (blocks/akerin_cp.sp).
     - Row ref_spur, `pump` bench at codes 3 and 7 (schematic): −83.4 dBc at tt, −89.6 dBc at ss_hot,
       worst over the lock control range.
   * - R-6
     - The model is fitted only on the ring; icp, delays, hold and V-to-I pole are fixed values.
     - medium
     - Every parameter fitted from a block run at the corner in the same bench (akerin/blockfit.py):
       the ring table and, from its steps, the V-to-I pole; the pump's currents against vctrl; the
       detector's delays, pulse and edges; the hold path's current against vctrl; the filter from an AC
       run; the divider's delay. No first-cut value reaches a bench (model/README.md).
     - `model` and `loop` benches print each fitted parameter with its run as a note (tt, schematic:
       pump 16.1 µA at vmid, t_up 23.9 ps, t_dn 23.2 ps, t_rst 17.1 ps, hold 1.34 kΩ about vmid,
       τ_vi 204 ps, t_div 49.6 ps); tests/test_blockfit.py (known answers of every fit). The planted
       fault lpf_c1_tenth (C1 2 pF) is seen through the filter fit: pm_deg 11–22° at tt.
   * - R-7
     - The loop bench trusts a failed calibration.
     - medium
     - The bench stops on cal_fail, no lock, a start outside 0.20–0.45 V or an open-loop frequency
       error out of bounds.
     - tests/test_loop_bench.py: stops on cal_fail, no lock and a lock point outside 0.20–0.45 V
       (`model` and `loop` benches), the start voltage, and the open-loop frequency bound (1%) both
       ways. The `model` bench has no open-loop run.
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
       the `hold` bench; akerin_pfd the `detector` bench; akerin_cp the `pump` bench.
     - Row hold_settle (`hold` bench) for the filter and bias; row static_phase_error (`detector`
       bench) for the detector; row ref_spur (`pump` bench) for the pump.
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
       0.02% and 0.3 ps of the 1 ps runs and the selector fault still caught. The ring table and the
       pump's VCO run start from a power-up with the ring parked, the detector's seeds from their own
       operating points, and the loop's step run resumes from its open-loop run with the settling shown
       by the model's run of the same step. The ring table sweeps the bands at each level in turn, the
       loop's transistor runs take a 2.5 ps maximum step, and the noise budget settles from the ring
       table's power-up. Clean-clone CI run of 2026-12-23 from 00:38: 233.8 core-minutes in 42.1
       minutes, both met; the detector and pump benches stay over their allowances (signoff/pending).
   * - P-2
     - Most of R-2's repairs move another row.
     - high
     - Filtered mirror gates, then more current at unchanged gm/I with the ring scaled up.
     - The `vco` bench's rows (vco_low, vco_high, band_overlap) met at all five corners on the scaled
       VCO, band 0 and 7 at vmid within 3.3% of the first cut, least DR-2 margin +1.08% (ss_hot); the
       noise budget's shares at every corner (doc/bias-vco.md). Row jitter with the fitted loop: 4.54 ps
       at worst (ss_hot), met, in the clean-clone CI run of 2026-12-23 from 00:38; bandwidth 6.71 MHz
       at least.
   * - P-3
     - A fast hold network spends R-3's leakage room.
     - medium
     - The timed wait of R-1, with the first-count time read from the RTL.
     - Row hold_settle (`hold` bench, at most 2.61 mV) and row static_phase_error (`detector`
       bench with the real vmid node and hold gate, 17.3 ps at worst, ss_cold).
   * - P-4
     - A budget without the control chain prints about 3.9 ps while the chain alone gives 9.
     - high
     - The chain's sources by name, each through ∂f/∂I measured at the corner, each with its share.
     - tests/test_noise.py: a white-FM case through a first-order loop and through the pump loop
       against closed forms (within 1% and 20%), the in-band pump and divider terms, the ISF fit with
       unequal kicks of both signs and a drifting ring, garbled inputs. The budget names 13 chain and
       ring groups; the first cut's chain gave 10.6 of 10.9 ps at tt. Row jitter, `model` bench:
       every ratio at every corner with each source's share printed (model loop, schematic sources).
   * - P-5
     - The C++ driver could be a toy that no row runs.
     - medium
     - The logic bench's scenarios are the driver's, built by g++ in CI; logic_cases counts them.
     - Rows logic_bench and logic_cases, `logic` bench: ten scenarios of the driver (sw/), built by g++
       and Verilator from sw/sw.mk in `make build`; `make sw-test` runs the driver against a register
       model.

Found while building the first loop
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 26 7 30 29

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - F-1
     - m4 = 1 with S > 0 divides by 17, 18 or 20.
     - medium
     - The ratio is decoded from the RATIO register in one place (rtl/akerin_pkg.sv), which sets m4 = 1
       only for N = 16 with S = 0; a write outside 12 to 16 is ignored.
     - tb_akerin_ctrl (Icarus): m4 and s checked at every ratio it locks at, and a monitor that counts
       any m4 = 1 with S ≠ 0 over the whole bench; row logic_bench, `logic` bench: the ratio-change case
       writes 11 and sees it ignored (model).
   * - F-2
     - With the ring stopped, only rst_n returns the output to bypass, and rst_n is no glitch-free path.
     - high
     - A ref-timed release in the selector (blocks/akerin_selector.sp): when sel_vco is low and the VCO
       side is still on after two ref falls, the ring has stopped, so the VCO side is cleared from the
       ref side, cutting no pulse, and the ref side enables through its normal path.
     - Rows handover_stopped and handover_stopped_returned, `selstop` bench: ck parked high and parked
       low at every corner (schematic); row handover still met (`selector` bench).
