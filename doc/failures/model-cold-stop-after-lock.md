# Model cold starts ended too soon after the lock flag

**Run:** `signoff sim signoff/akerin.toml model --corner ss_cold`, model, with each cold start ended
100 ns after the lock flag rose (to save run time).

**What failed:** at N = 13 the flag rose at 1.665 µs, but the phase error over the last 14 reference
cycles before the stop was still 25 to 39 ps, so the run did not count as locked and the bench stopped.
The lock detector compares counts over its windows, so the flag can rise while the phase still settles
toward the lock point (the filter's zero is near 1.6 MHz).

**Fix:** the cold starts run to T_COLD (3.5 µs) again, as they did before, and lock_time keeps the later
of the flag's rise and the last cycle over 30 ps.
