# Detector bench: a loose operating point read as pump charge

**Run:** the detector bench with one cycle a run (commit 30ff91a's structure) at tt through `signoff
sim`, its deck at reltol 2e-4 throughout, and then clock-free runs of every seed at each level from
the same operating points (schematic).

**Seen:** the bench stopped at seed 7102 with "the start had not settled at 0.200 V, code 3: it could
move the offset by 0.398 ps (at most 0.10 ps)". In that run the current into vctrl jumped from +0.02 nA
at t = 0 to −0.53 nA at the first step and decayed over about 3 ns, −2.2 aC within the window. Over
the 90 seed-levels at tt, 15 clock-free runs left more than 0.05 aC in the window, up to 2.2 aC, and
the lead check read up to 0.33 ps. At reltol 1e-4 the worst was 0.83 aC and 0.097 ps.

**Cause:** Newton stops once each step is within reltol, so the operating point leaves the replica
loop's rx up to about 1 µV off the voltage that the transient then settles to (seed 7128 at 0.20 V:
0.1816099 V against 0.1816106 V). Crx, 1 pF from rx to vctrl, turns that settling into charge in the
window. Holding the ring, the detector's latches or the nets at the seed's own settled voltages left
the charge exactly as it was.

**Fix:** case.inc sets reltol = 3e-5 for the operating point and the first 0.3 ns, after which the
deck continues at 3e-4 (stop, option, resume). Every seed-level at tt, ss_hot and ff_hot converged at
3e-5, and the worst clock-free window fell to 0.54 aC (0.06 ps on the lead check). At 1e-5, 15 of 90
operating points at tt did not converge. Where the off columns are held (−40 C) every operating point
solves at 1e-4, because 4 of 90 settling runs failed at 3e-5. The settling run's 300 ns take out what
that leaves, and the cycles start from its final state.

**The cycle's reltol:** zero-charge offsets against runs at reltol 2e-5 and trtol 2, seeds 7100 and
7124 at 0.20 V and 0.45 V (the operating point at 3e-5, except the 1e-4 and 2e-4 rows at 1e-4):

| reltol after the operating point | largest offset error, tt | largest, ss_hot | iterations against 1e-4 |
|---|---|---|---|
| 1e-4 (the old deck) | 0.095 ps | 0.099 ps | 1 |
| 2e-4 | 0.185 ps | 0.125 ps | 0.82 |
| 3e-4 | 0.164 ps | 0.251 ps | 0.72 |
| 4e-4 | 0.297 ps | 0.408 ps | 0.67 |
| 5e-4 | 0.242 ps | 0.344 ps | 0.62 |

The deck takes 3e-4. The bench's figures before and after are in the note on the detector's single
cycle runs.
