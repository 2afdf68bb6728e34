# Loop bench: the whole transistor loop found no operating point

**Run:** the first transistor loop deck of benches/loop.py at tt (signoff sim, development
configuration, 2026-12-21 20:25), all nine blocks wired by blocks/akerin_pll.sp, supplies and static
controls as constant sources.

**What happened:** "Transient solution failed" before the first time step, every node nan.

**Cause:** the TSPC divider's dynamic nodes and the selector's and detector's static latches have no
single DC operating point with the clocks held at a rail (see the notes on the
prescaler's DC operating point and on the selector's operating point at ss_cold); together they left the Newton iteration nothing to settle on.

**Fix:** the loop deck starts as a power-up: the supply and every static control ramp from 0 V in
200 ps, the divider and selector are held in reset for 1 ns, and only the two filter capacitors carry
an initial condition (the lock point). The same deck then ran at tt (6 ns in 19 s).

**Seen again at ss_cold and ff_cold** (`signoff sim signoff/akerin.toml loop`, clean clone, 2026-12-21
22:38): the open-loop run read vctrl at 3 mV and 13 mV instead of the 0.32 and 0.34 V start. The
operating point had failed (gmin and source stepping), ngspice fell back to its transient operating
point, and that drops the initial conditions: both filter capacitors started at 0 V. **Fix:** the
loop deck skips the operating point (`uic`); every node starts at 0 V with the supplies but the two
filter capacitors, which start at the lock point.
