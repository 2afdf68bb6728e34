# Akerin review table

Each finding of the plan's design review (DR-1 to DR-9), and each case of the second review of the plan,
with the test or run that shows its fix, or the part not yet built that will. "Pending" names the key in
signoff/pending under which the open part is printed by CI.

## Design review of the plan

| finding | fix in the design | test or run that shows it | state |
|---|---|---|---|
| DR-1 hold voltage can't pre-charge the filter before the first count | bias block: vmid = 0.465·vdd from a resistor ratio, push-pull buffered only while hold = 1 (blocks/akerin_bias.sp); filter hold gate (blocks/akerin_lpf.sp); the band search waits 32 reference cycles with hold = 1 before its first count (rtl/akerin_bandcal.sv) | row hold_settle, `hold` bench: not built yet | pending: `akerin:spec:hold_settle`, `bench-hold` |
| DR-2 search truncates to the band below; lock point leaves the pump's range | the band search counts band b and its neighbour over 64 cycles and keeps the nearer; cal_fail on error > half the measured step + 1 count (rtl/akerin_bandcal.sv); vmid a fixed fraction of vdd | `vco` bench prints tune_up_pct and tune_dn_pct per band at every corner; the RTL test's between-bands case (tests/rtl); row lock_point (`model` bench) not built yet; the loop bench's model cold start locks at 0.32 to 0.37 V at N = 16 at the five corners (model, notes of the 22:57 run) | partly: the `vco` bench prints dr2_margin_pct (tuning above and below vmid less half the step, 1/64 and 2%) per band, 2.3% or more at every corner (signoff run of 2026-12-21 22:09); `akerin:spec:lock_point` pending |
| DR-3 loop gain spreads beyond 4–16 MHz and 50° | V-to-I forcing vctrl across an ideal R_deg plus I0 from the V/R reference (blocks/akerin_vco.sp, blocks/akerin_bias.sp); pump unit current from the same V/R reference | rows bandwidth and phase_margin (`model` bench): not built yet | pending: `akerin:spec:bandwidth`, `akerin:spec:phase_margin` |
| DR-4 loss of reference drags vctrl away; ref-clocked logic freezes | akerin_refmon in the fb domain (not built yet) | logic bench's loss-of-reference case: not built yet | pending: `logic-refmon`, `akerin:spec:logic_bench` |
| DR-5 lock detection samples at the aligned edges | lock windows launched on the ref falling edge, \|Δcount\| ≤ 1 rules (akerin_lockdet, not built yet) | logic-bench case sweeping the ref-to-fb offset through 0 ± 5 ps: not built yet | pending: `logic-lockdet` |
| DR-6 static phase error with one mismatch draw a device | pump current sources and mirror references as arrays of unit instances (blocks/akerin_cp.sp) | row static_phase_error (`detector` bench, 30 seeds): not built yet | pending: `akerin:spec:static_phase_error`, `bench-detector` |
| DR-7 band plan tolerates 2.0x of corner spread | hold-point current from the V/R reference; band caps sized from the measured spread K | `vco` bench at five corners (schematic, signoff run of 2026-12-21 22:09): K = 2.01 for band 0 and 1.34 for band 7 at vmid; rows vco_low, vco_high, band_overlap met at every corner; K with the doubled wire load not run yet | met at cwire 0.15 fF; doubled wire load pending (`wire-load-report`) |
| DR-8 jitter budget mis-added, not at the worst corner | budget restated at (125 °C, fc_min, R ×1.2, peak Kvco/f) | noise budget printing each source at every corner: not built yet | pending: `akerin:spec:jitter`, `noise-budget` |
| DR-9 CI budget didn't add up | one transistor loop run a corner, started in lock, 100 ps step, 250 ns at a 4 ps maximum step | .ci/run prints each bench's wall time per corner (tools/bench_times.py); run of 2026-12-21 22:57: loop bench 31–32 min a corner, whole run 51 min | budget missed (loop bench over 25 min, run over 40 min): README.md, "CI cost" |

## Second review of the plan (cases)

| case | state | what was done, or where the rule stands |
|---|---|---|
| 1 no transistor run makes the prescaler divide by 5 | fixed | the loop bench runs the transistor divider (prescaler + swallow) open loop at N = 12..16 at the VCO's highest frequency + 10% at every corner, and prints its worst count error as a second loop.count_error value (row divide_ratio) |
| 2 a repeated band search counts before vctrl settles | not built yet | rule for the sequencer (doc/logic.md): every search, not only the one after reset, waits with hold = 1 until vctrl is within 10 mV of vmid from any start; pending `case-research-settle` |
| 3 reference loss during a band search is never flagged | not built yet | rule for akerin_refmon (doc/logic.md): armed whenever the VCO is enabled, with a higher threshold (8 fb edges) while the pump is off; pending `case-lor-during-search` |
| 4 lock declared on a frequency error that loss of lock rejects | not built yet | rule for akerin_lockdet (doc/logic.md): the loss-of-lock conditions apply during acquisition too; a slip or same-sign ±1 in consecutive windows restarts the four-window count; pending `case-lock-on-slip` |
| 5 a ring sized by the plan's rule raises cal_fail at end ratios | fixed | the ring is sized so that the bands at vmid alone cover 3.75 to 5.0 GHz at every corner: the `vco` bench (schematic, signoff run of 2026-12-21 22:09) prints f_vmid_b0_ghz 1.61 to 3.23 GHz and f_vmid_b7_ghz 5.98 to 8.01 GHz over the five corners |
