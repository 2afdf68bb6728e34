# buffer: the bench ran over its allowance, half of every seed's run was gmin stepping

**Run:** `signoff sim signoff/akerin.toml buffer --corner tt` (schematic), with the bench's progress
lines and each run folder's start and end. The bench took 356 s at tt (5.9 minutes) against its
allowance of 4.9 minutes.

| part | runs | wall time at tt |
|---|---|---|
| power-up | 1 | 12.7 s |
| nominal runs | 2 | 8.2 s and 9.0 s |
| seed runs | 60 | 323 s, 5.4 s a run |
| between runs (Python, netlist draws) | 62 | 1.8 s |

**Cause:** the seed runs take 91% of the bench. The deck of seed 4000 at 5.0 GHz was rerun with `ngspice -b run.sp` in
its run folder. The whole run took 4.8 s, and the same deck stopped after 1 ps of transient took 2.5 s. Loading the
kit's model and parsing the deck take 0.03 s, so the start-up of ngspice costs nothing. The rest is the
operating point. A seed's run solves the V-to-I and the diodes' nodes for its own devices, and from zero
Newton's first try fails, so every seed ran dynamic gmin stepping before its transient.

**Fix:** each seed's solved nodes start from the nominal run's values as a .nodeset, so Newton converges
at once and no gmin stepping is run. The deck by hand then took 2.5 s for the whole run, with the duty
within 0.00002% of the run from zero. The nominal runs still step gmin (about 2.4 s each). A first guess
for them was not tried, because their solved nodes have no running state to start from. The power-up keeps its 120 ns, which the bias
block needs at ss_cold.

| figure | before | after |
|---|---|---|
| bench time at tt | 356 s | 251 s, on a more loaded machine (load average 4 to 7 against 3 to 4) |
| seed run at tt | 5.4 s | 3.4 s |
| duty_pct and duty_nominal_pct at tt, 62 values | 46.93 .. 52.96% | largest change 0.0023%, mean 0.0002% |
| bench time at ss_cold, both run side by side | 416 s | 286 s |
| seed run at ss_cold, side by side | 6.2 s | 4.1 s |
| duty_pct and duty_nominal_pct at ss_cold, 62 values | 46.35 .. 53.33% | largest change 0.0011% |

The before figures are the bench at the commit before this change, the after figures the bench with it.
The ss_cold pair ran at the same time on the same machine (load 7 to 11), so their times compare
directly. Every duty stays far inside 0.02% of its value before. The allowance's step counts do not
change, because gmin stepping was never in them.
