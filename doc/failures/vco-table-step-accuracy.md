# Ring table: a longer time step reads the fast bands slow

**Run:** the ring table alone (`vcochar.measure()` with the vco bench's corner files), schematic, one
run at a time on the shared machine, 2026-12-22. Each table was compared with the 2 ps table of the
clean-clone CI run at the same corner.

**Seen:** now that the table run starts from the power-up's held nodes, 3 and 4 ps ran through at tt,
but every longer step read the fast bands slow.

| maximum step | schedule | steps at tt | largest difference at tt |
|---|---|---|---|
| 4 ps | bands outermost | 15.5k | -0.55% (band 7 at vmid) |
| 4 ps, gear order 4 | levels outermost | 11.9k | -2.6% (band 7 at 0.45 V) |
| 3 ps | levels outermost | 15.8k | -0.43% (band 7 at 0.45 V) |
| 2.5 ps | levels outermost | 19.0k | -0.15% (band 7 at 0.45 V) |
| 5 ps, trtol = 1 | levels outermost | stalled at 24.0 ns | "timestep too small ... trouble with node en" |

**Cause:** trap's error on the ring's edges grows with the step, and above about 5 GHz a stage's
transition is only a few steps long at 3 ps. The error is a slow reading, not noise, so it does not
average out over a window.

**Also seen:** ck's period carries a four-cycle pattern of about 0.2% peak to peak from the prescaler,
so a window of three to four periods reads up to about 0.1% either way depending on where it starts.
Against a run settled for 6 ns after each vctrl step and 1.5 ns after each band switch, the 2 ps
table differs by up to 0.21% at ss_hot, 0.10% at ss_cold and 0.07% at tt. Any change of schedule
moves every window, so entries can move by that much between two correct schedules.

**Fix:** the step stays at 2 ps. The levels now run outermost and the bands snake through each level,
so vctrl steps twice (2.0 ns settling, as the first window after the step at ss_hot read 0.12% slow
after 1.3 ns) and each of the 21 band switches keeps its 0.5 ns. The run is 48.4 ns instead of 61.4 ns.

| corner | steps before | after | table seconds after (machine loaded) | largest difference to the 2 ps table | to the settled run, before / after |
|---|---|---|---|---|---|
| tt | 30.9k | 24.4k | 86 | 0.077% | 0.072% / 0.074% |
| ss_hot | 31.0k | 24.5k | 83 | 0.28% | 0.21% / 0.19% |
| ss_cold | 31.0k | 24.5k | 87 | 0.095% | 0.10% / 0.16% |
| ff_hot | 30.8k | 24.3k | 89 | 0.080% | not run |
| ff_cold | 30.8k | 24.3k | 90 | 0.064% | not run |

The table run took 103 s at tt before the change on the same machine under a lighter load.
