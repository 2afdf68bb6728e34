# Detector bench at 0.3 fF: the step to code 2 not settled at ss_hot

**Run:** `make wireload WIRELOAD_BASE=build/signoff/akerin` on commit 56efabc, the detector bench at
`--corner ss_hot --at cwire=0.3f` (schematic), 9.0 minutes, exit 1.

**Seen:** seeds 7100 to 7107 ran, with every code step settled within 0.30 ps. Seed 7108 stopped on
the bench's own check of the code steps: the step to code 2 at 177.9 ns (the 0.45 V level) had not
settled, because its current's change was -0.12 nA a ns in both of the last two nanoseconds before the
step's window. Held over the window, that change could move the offset by 0.57 ps, against the 0.50 ps
the bench allows. No value of static_phase_error was printed at ss_hot at this load. At 0.15 fF (the CI
run of the same commit) the row gives 15.0 ps at ss_hot, against 30.

**Cause, not confirmed:** the change does not decay from one nanosecond to the next, so it reads as a
slow drift at that level rather than the tail of the code step. The doubled wire load adds capacitance
on the pump's and the replica loop's nodes, which slows the recovery after a code step. A rerun of seed
7108 with more clock-free time was not made.

**Not fixed:** the check is not eased. A repair would lengthen the clock-free time after the step to
code 2 at ss_hot from 13 ns to the 22 ns that code 5 has. That adds 27 ns to each seed's run, which is
about 270 steps at the 100 ps step limit, or about 5% of a seed's 5,000 points at that corner. A rerun
would then show whether the drift is the code step's recovery or a level drift that more time does not
remove. The case is a line of signoff/pending.
