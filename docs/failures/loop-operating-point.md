# Loop bench: the whole transistor loop found no operating point

**Run:** the first transistor loop deck of benches/loop.py at tt (signoff sim, development
configuration, 2026-12-21 20:25), all nine blocks wired by blocks/akerin_pll.sp, supplies and static
controls as constant sources.

**What happened:** "Transient solution failed" before the first time step, every node nan.

**Cause:** the TSPC divider's dynamic nodes and the selector's and detector's static latches have no
single DC operating point with the clocks held at a rail (docs/failures/prescaler-dc-operating-point.md,
selector-op-ss-cold.md); together they left the Newton iteration nothing to settle on.

**Fix:** the loop deck starts as a power-up: the supply and every static control ramp from 0 V in
200 ps, the divider and selector are held in reset for 1 ns, and only the two filter capacitors carry
an initial condition (the lock point). The same deck then ran at tt (6 ns in 19 s).
