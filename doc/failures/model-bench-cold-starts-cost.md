# Model bench: the cold starts cost 85 CPU-seconds a corner

**Runs:** `signoff sim signoff/akerin.toml model` at tt, ss_hot and ff_cold, one at a time on a machine
shared with other designers, on main (b99a9ef) and on 6b6295b. Model figures on schematic block fits.

**Seen:** on main the bench used 3.0 to 3.5 CPU-minutes a corner against an aim of 2.5. Its five cold
starts ran side by side at 15 to 19 s each, 0.86M to 0.94M time points each.

**Cause:** the cold starts ran the smooth deck at a 4 ps maximum step. Its 1 pF node on the ring's output
sets the step at every edge, and the reference's PWL adds breakpoints and a scan of the whole source at
every evaluation.

**Fix:** the cold starts run the event deck at a 9 ps maximum step, with the logic's 10 ps d_cosim delay
(model-cold-cosim-delay-lock-window.md), one after another in the bench's own process. Each takes 3.9 to
5.3 s for 0.40M time points. Run side by side they would save 17 to 19 s of wall time.

| corner | main: wall min, CPU-s (load) | 6b6295b: wall min, CPU-s (load) |
|---|---|---|
| tt | 2.32, 197.9 (3.1 to 5.0) | 2.44, 143.2 (2.4 to 3.1) |
| ss_hot | 1.98, 179.5 (3.6 to 4.8) | 2.21, 131.3 (2.8 to 2.6) |
| ff_cold | 2.40, 210.3 (2.2 to 4.1) | 2.32, 138.0 (2.5 to 2.3) |

Every figure at the three corners moved by under 0.008 of its margin. lock_time_us moved by one
reference cycle (3.2 ns) later at tt N = 13 and ff_cold N = 14 and 15. In those runs main's deck
scattered the error in lock by up to 3 ps, at times with fb ahead of ref, where the lock detector takes
an fb-domain toggle on the ref edge. The event deck holds the error steady at the same mean (+0.66
against +0.63 ps at tt, N = 13). vctrl_lock_v moved by
under 0.013 mV, bw_mhz by under 0.0005 MHz, pm_deg by under 0.001 deg and jitter_ps by under 0.0002 ps.
The ring table (49 to 61 s) now sets most of what is left.
