# VCO bench: the operating point failed at ss_cold and ff_cold

Run: the first tuning deck of akerin/vcochar.py at ss_cold and ff_cold, 2026-12-21 20:00.

Seen: "Transient op failed, timestep too small ... trouble with node en"; the run aborted before the
transient (ngspice exit 1; the bench raised SimError as it should). tt, ss_hot and ff_hot converged.

Cause: the deck started from a DC operating point with the VCO disabled: the parked ring leaves four
ring nodes with no DC path but leakage, and the bias block has a second (zero-current) solution; at the
cold corners the Newton iterations did not settle.

Fix: the tuning deck (akerin/vcochar.py) no longer solves an operating point: it powers up from 0 V
(`uic`, supply and en ramping in 0.2 ns), so every run also starts the bias block from its zero state
through its start-up branch, and the first level is measured after 10 ns. All five corners run.
