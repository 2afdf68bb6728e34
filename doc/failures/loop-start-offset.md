# Loop bench: the transistor run did not start in lock

**Run:** `signoff sim signoff/akerin.toml loop --corner tt`, 2026-12-21 21:32 (schematic loop run and
model step run at N = 16, band 5).

**What happened:** the run locked (largest |phase error| over the last 10 cycles 6.1 ps), but the
response to the 100 ps step decayed slowly with no undershoot, and agreement_pct read 38.5% (row
model_agreement: at most 20%). The bench also stopped on its count-error window ("the VCO edges start
after the first kept feedback edge").

**Cause:** the run started at the model's lock point, 0.3686 V, but the transistor loop locks at
0.3701 V: the ring in the loop ran 0.13% slow there (4.9936 GHz), a frequency step on top of the phase
step, which the loop removes only by charging C1. The count window cut the ring's edges at the same
time as the feedback edges, so the first interval had no ring edge before it.

**Fix:** an open-loop transistor run at the model's lock point measures the frequency over its settled
last 8 ns and corrects the start voltage by the error over the measured tuning slope; a second
open-loop run at the corrected voltage (5.0004 GHz at tt) gives the feedback edges that the reference
is placed against. The count window now takes all ring edges and the last 11 feedback edges. Rerun at
tt 2026-12-21 21:51: phase_error_ps 2.78, agreement_pct 17.4.

**Second attempt, and what was still wrong:** in the clean-clone signoff run of 2026-12-21 22:09 the
same bench read agreement_pct 35.8% at ss_hot: the transistor error decayed with a slow positive tail
(9.7 ps after 250 ns) where the model undershot. The runs then computed an operating point before the
power-up, and the start-up kicked vctrl up by 1 to 2 mV; that charge drained into C1 for tens of ns, so
the ring's frequency drifted after the window in which the open-loop run had measured it. **Fix:** with
`uic` (see the note on the loop's operating point) there is no kick (vctrl stays at its start to 0.1 mV), and the step
starts at the fifth feedback edge (about 16 ns), after the bias has settled. The `.ci/run` of
2026-12-21 22:57 read agreement_pct 4.6% at tt and 5.4% at ss_hot.
