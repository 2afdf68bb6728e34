# Ring table: its cost could not be halved by its steps

**Run:** the ring table alone (akerin.vcochar with the vco bench's corner files, schematic), one run at a
time on the shared machine at load 5 to 9, each compared with the vco bench's table at the same corner
on commit f69151b. The shorter settling was emulated on the edges of those runs, with each window
moved to the new settling after its own switch.

**Seen:** the table at tt took 114 s for 25.7k points of 380 devices, after an 8 s power-up. Every cut
of its steps either moved entries by more than 0.1% or saved a few percent.

| attempt | points or iterations at tt, before 25.7k and 3.23 a point | largest entry change |
|---|---|---|
| maximum step 4 ps | 12.9k points | -0.74% (tt, band 7 at 0.45 V) |
| maximum step 2.2 ps | 23.3k points at ff_cold (25.6k) | -0.062% (ff_cold, band 7 at 0.45 V) |
| vntol 1e-3 and abstol 1e-9 | 2.84 iterations a point | +0.30% (tt, band 3 at vmid) |
| the same and reltol 1e-2 | 2.36 iterations a point | +1.30% (tt, band 6 at 0.20 V) |
| 0.4 ns after a band switch (0.5 ns) | 4.1% fewer points | 0.107% (ss_hot, band 3 at vmid) |
| 1.6 ns after a vctrl step (2.0 ns) | 1.6% fewer points | 0.085% (ss_hot, band 7 at vmid) |

**Cause:** the windows take 35.6 of the run's 51.1 ns at tt, and their length is set by the slowest case,
so only the settling and the step were left to cut. Trap reads the ring slow in proportion to (f·h)², so
a longer step moves the fast bands most (at 4 ps, band 7 at 0.45 V moved 30 times as far as band 0 at
0.20 V). Looser Newton tolerances save the third iteration of most points, but read the ring fast by 0.2
to 1.3%. Moving a window changes where it falls in the four-cycle pattern that the prescaler puts on ck's
period (about 0.2% peak to peak), and at ss_hot, where a window holds two or three whole periods, that
alone moves an entry by up to about 0.1%.

**Fix:** the cost of each step was cut instead, and the schedule, the step and every window were kept.
Both runs read the cells with each group of identical parallel transistors as one instance with m =
its count, which is exact and evaluates 175 instances a step in place of 380. The power-up runs at a
300 ps maximum step in place of 50 ps, which ran at the five corners and the six crossings, and the
table run saves only the five vectors it writes.

| run | before | after |
|---|---|---|
| power-up and table at tt | 122.2 s (2462 + 25688 points) | 62.9 s (510 + 25688 points) |
| vco bench at tt, load 3 to 6 before and 6 to 7 after | 123.4 s | 63.9 s |
| largest change of a table entry, five corners | reference | 1.1e-6 (ff_cold) |
