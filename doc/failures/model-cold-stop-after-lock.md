# Model cold starts ended too soon after the lock flag

**Run:** `signoff sim signoff/akerin.toml model --corner ss_cold`, model, with each cold start ended
100 ns after the lock flag rose (to save run time).

**What failed:** at N = 13 the flag rose at 1.665 µs, but the phase error over the last 14 reference
cycles before the stop was still 25 to 39 ps, so the run did not count as locked and the bench stopped.
The lock detector compares counts over its windows, so the flag can rise while the phase still settles
toward the lock point (the filter's zero is near 1.6 MHz).

**Fix:** the cold starts run to T_COLD (3.5 µs) again, as they did before, and lock_time keeps the later
of the flag's rise and the last cycle over 30 ps.

A run cut into two parts with `stop when time > 2u` and `resume` in the deck's control section was tried
on the tt cold start at N = 16 (to stop once the phase had settled). After the resume, `eprint` held the
fb events only up to the stop (582 of 1051) and the run took 11 s against 27 s, so the event record does
not survive a resume. The cold starts therefore stay one run to T_COLD.
