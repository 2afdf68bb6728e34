# Model bench: the phase margin wrapped at ±180°

**Run:** the linearised loop gain (`akerin.model.loop_gain`) with the values the model bench fitted at
tt (N = 16, band 6, 0.272 V) and C1 at 0.5 pF in place of 20 pF.

**What happened:** the margin was taken as 180° + angle(L(fc)). With C1 at 0.5 pF the zero sits above
fc, the phase at 15.1 MHz falls just past −180°, and angle() wraps it to about +176°, so the bench would
have printed a margin of 355.7° for a loop whose true margin is −4.3°. The row (at least 50°) would
have passed an unstable loop, and so would the R, C and Icp cases, which use the same function with no
time-domain run behind them.

**Cause:** angle() returns the principal value, which is not the loop's phase once the delay and poles
take it below −180°.

**Fix:** `loop_factors` sums the phases of L's factors (the two integrators, the zero, the pole, the
detector's half period of delay and the V-to-I pole), which never wraps, and `loop_gain` reports
`stable`. The model bench prints bw_mhz and pm_deg as they are, then stops when the margin is not
positive; the notes (±3σ Icp, pump codes 2 and 5) stop in the same way after they are printed.
tests/test_model.py checks the margin against the phase unwrapped along a sweep from 1 kHz, and reads
−4.3° for the tt fit with C1 at 0.5 pF; tests/test_loop_bench.py checks that the bench prints the
negative figure and then stops.

The planted fault with C1 at 2 pF (tests/faults/lpf_c1_tenth.patch), run with `signoff sim
signoff/akerin.toml model --corner tt` on a patched copy, still locks at every ratio and prints
pm_deg from 11.3 to 21.9° (positive, so the bench runs to its end), and row phase_margin fails on
those figures.
