# Detector bench: trap stopped at the detector's edges unless the step was under 6 ps

**Run:** the first `detector` deck (bias, detector, pump, filter, VCO input; 362 transistors), one
nominal seed at tt through `signoff sim`, with method=trap and a 10 to 50 ps maximum step.

**What failed:** ngspice stopped with "Timestep too small ... trouble with node en" at the first edge
after the supply ramp (pump_en rising, or the first reference edge once pump_en was driven stiffly).
The node it named changed with the deck's sources (en, hold, pump_en, ref) and was never the cause.
Gear failed at the same edge, and so did rshunt, a larger gmin and more iterations. The detector
alone, driven by its two input inverters, reproduced it: 6 ps ran, 8 ps stopped at 15.012 ns, in the
middle of the reference edge.

**Cause:** ngspice's truncation-error test on charge uses chgtol, 1e-14 C by default. A node of these
blocks holds about 1e-16 C, so the test passed trivially and trap took steps of several ps through a
latch's switching; the next step then failed to converge at any size.

**Fix:** `.options chgtol=1e-16` in the detector and pump decks. The detector deck then runs with a
50 ps ceiling in 2.4k steps (12k steps at a 5 ps ceiling, 55 s against 16 s at tt), and its three
zero-charge offsets agree with the 5 ps run within 0.04 ps (-1.61, +1.19, +3.33 ps against -1.60,
+1.15, +3.30 ps). chgtol = 3e-16 was 0.15 to 0.3 ps off and 1e-15 was 0.5 to 0.7 ps off.
