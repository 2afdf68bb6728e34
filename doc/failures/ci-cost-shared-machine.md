# CI: over its 45 minutes and 300 core-minutes while sharing the machine with the report runs

**Run:** the clean-clone `.ci/run` of 2026-12-23 from 12:35 (HOME empty, CI=true), commit 057453e. It
ended SIGNOFF OPEN with exit 0: every row met but the two flow rows, whose part is not built, and all
three planted faults caught. From about 12:50 the same machine also ran `make crossings` and the
0.3 fF runs of `make wireload` in another clone, at nice 19.

**Seen:** 51.5 minutes (spec 36.8, faults 13.9) and 325.6 core-minutes (286.4 benches, 39.2 fault
reruns), against 45 minutes and 300 core-minutes.

**Cause:** two parts. First, the report runs slowed every bench although they ran at the lowest
priority. The same benches at the same design in the run from 11:54, which had the machine to itself,
took 20 to 50% less (loop 635 to 650 s a corner against 757 to 871 s, pump 241 to 260 s against 305 to
366 s, the detector at ss_hot and ff_hot 1119 and 1152 s against 1511 and 1542 s). Second, the V-to-I
amplifier's and the vmid buffer's unit instances added 84 devices to every bench that holds the ring
or the bias, which the allowances in signoff/akerin.toml now count. From the 11:54 run's times, with the
runs that stopped there replaced by their corners' times, the benches would take about 223
core-minutes and the fault reruns about 37, about 260 in all, and the whole run about 44 minutes. That
is an estimate and was not run.

**Fix:** not shown. The next clean-clone run must have the machine to itself. The detector at ss_hot
and ff_hot, now the longest bench of a corner, starts after the loop bench in the configuration's order;
listing it first would start the longest runs first.
