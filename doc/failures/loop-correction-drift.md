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
