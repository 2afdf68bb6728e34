# Pump bench: the oscillator-gain run stalled trap at ff_cold

**Run:** `signoff sim signoff/akerin.toml pump --corner ff_cold`, run pump-vco (bias, band 7 of the VCO,
prescaler and selector, 5 ps maximum step, `.options method=trap chgtol=1e-16`).

**What failed:** "Timestep too small; time = 5.53e-08, timestep = 6.25e-24: trouble with node en",
0.33 ns after the ring was enabled, on its first output edges (ck rising through 0.36 V). ngspice exit 1,
so the bench gave no Kvco and no spur at ff_cold. tt, ss_hot, ff_hot and ss_cold had run with the same
deck.

**Cause:** the same trap stall at a fast edge that the VCO bench met at ff_cold. The edges are fastest
there, and chgtol alone, which cured the stall in the detector's deck, was not enough for the ring's
start. A copy of the run cut at 59 ns reproduced the stall at 55.33 ns in 49 s.

**Fix:** `reltol=1e-4` beside chgtol in the deck, as the pump's own deck already has. The cut copy then
ran through 59 ns (92 s). Gear integration also ran through (77 s) but was not taken, because it damps
the ring and the run measures its frequency. With the option the bench ran at ff_cold (schematic,
6.3 minutes): Kvco of band 7 14.09, 13.91 and 14.51 GHz/V, worst spur -84.3 dBc (limit -35). The
run takes 28k to 34k steps instead of about 16k (248 s at ff_cold against 93 s at ff_hot before the
change). The same tt deck run both ways moved band 7's frequencies up by 0.5 to 0.7% with reltol at
1e-4, and Kvco from 11.72, 11.73, 12.61 to 11.70, 11.90, 12.68 GHz/V, which changes a spur by at most
0.12 dB.

**Later:** once the measured run started from the parked power-up's nodes, the tight tolerances
were kept for the power-up only (see the note on the VCO run on default tolerances).
