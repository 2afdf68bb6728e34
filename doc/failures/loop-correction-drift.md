# Loop bench: the correction check could not tell a dead pump from drift

**Run:** `benches/loop.py` check_correction, on the phase errors a dead pump would give with the ring
0.205% fast (fb ahead by 6.56 ps a reference cycle), 21 cycles from a 101.8 ps step.

**What happened:** the check asked only that the error be positive at the step, smaller a cycle later
and smaller in size at the end. The drifting errors met all three, and their last 10 cycles stayed
within 29.7 ps, so row lock_tt (30 ps) would have passed a loop whose pump did nothing.

**Cause:** a ring running fast moves fb earlier every cycle, which looks like a correction.

**Fix:** the step run's error must fall over its first 3 cycles by more than the open-loop run's own
drift over those cycles (`open_loop_drift`, from the frequency that run measured: TREF − N/f). The bench
prints both. tests/test_loop_bench.py fails the drifting run and passes a correction larger than the
drift, with the two values in both orders and with a slow ring.

The loop bench at tt (`signoff sim signoff/akerin.toml loop --corner tt --out build/sig-loop-tt`)
brought the 101.9 ps step in by 36.3 ps over the first 3 cycles, with the open-loop ring 0.337% slow
(−10.83 ps a cycle), and still reads phase_error_ps 10.49 and agreement_pct 2.59. Note that the check
would also stop a working loop whose open-loop ring ran more than about 0.37% fast at tt's rate of
correction; the open-loop rings have run 0.2 to 0.4% slow at the corners measured so far.

**Later:** the drift now comes from a run of the step run's own case with the pump held off
(`pump_off_drift`), because the open-loop run sits at the model's lock point and not at the step run's
start. At ss_hot with R and C at x0.8 the two were 0.65% apart (see the note on the step not told from
drift at that crossing).
