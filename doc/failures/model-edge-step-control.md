# model: edge times quantised to the maximum step

Runs: `akerin.model.step` and `closed` on the made-up table, tt, band 4, N = 16, before and after the
fix.

What failed: every phase error was a multiple of 4 ps (96, 88, 76, ... −1.9, −5.9 ps) and the locked
loop dithered by ±1.5 ps; the 4 ps maximum step was the resolution of every edge the detector saw.

Cause: `adc_bridge` fires at the first accepted time point after its input crosses the threshold. The
ring output had a 1 kΩ / 1 fF node meant to attract time points to its edges, but a 1 fF node holds
0.7 fC, under ngspice's charge tolerance (chgtol = 1e-14 C), so its truncation error never limited the
step, and ngspice stepped at tmax straight through the edges. (The bridges also refuse delays under 1 ps:
the 1e-15 s asked for was raised to 1e-12 s with a warning; it is now written as 1 ps.)

Fix: the node is 1 Ω / 1 pF (same 1 ps time constant, 0.7 pC of charge), so the step control now places
time points on every edge: the free-running fb period jitters by about ±0.5 ps at tmax = 4 ps, the step
response is no longer quantised, and the run grew from 1.6 s to 2.0 s for 250 ns. A 1 ps maximum step
everywhere would have cost about 4 times the run time.
