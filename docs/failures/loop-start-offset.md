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
