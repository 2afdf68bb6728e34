# Logic bench: the offset sweep lost 0.5 ps at each end in the event deck

**Run:** `signoff sim signoff/akerin.toml logic --corner tt`, case lock_windows, model, with the event
deck at a 36 ps maximum step; then its deck to 3.2 µs by hand at several maximum steps.

**What was seen:** the sweep's ends read +7.1 and −5.6 ps, against +7.7 and −6.1 ps from the smooth
deck. The static error before the jitter starts read +7.11 ps at 36 ps, +7.12 at 25, +7.53 at 20, +7.02
at 15 and +7.44 at 10, against +7.64 and +7.71 ps from the smooth deck at 4 and 1 ps. The error did not
settle as the step shrank, so it was not a plain truncation error.

**Cause:** ngspice takes a backward Euler step from every XSPICE breakpoint, and `dac_bridge` sets one
where its ramp starts, not where it ends. That first step over the rising ramp of up or dn adds
(slope · h²/2) of charge, and its length h depends on the steps before it. With an offset, the pulse that
starts first got a step of about 3 ps and the other one under 1 ps, so the loop settled 0.5 ps nearer
zero. A copy of up and dn delayed by t_edge put a point on each ramp's end, but the step from the start
stayed as long and the error as large.

**Fix:** in the event deck up and dn reach the pump through a 1 Ω, 1 pF node, so the truncation error
shortens the step at each ramp's corners. The static error then read +7.71 ps at 36 and 20 ps, as the
smooth deck at 1 ps, the run took 2.6 s against 2.3 s, and the sweep's ends read +7.7 and −6.2 ps.
