# Model fit: the detector run stalled trap with a 10 ps maximum step

**Run:** the first block-fit deck of akerin/blockfit.py (bias, detector, pump, hold path in one
transient, 10 ps maximum step), `signoff sim` at tt with a development configuration.

**What happened:** "Timestep too small ... trouble with node en" at 20.07 ns, the first reference edge;
ngspice exit 1. Gear integration failed at the same edge. 20 fF on every control net and on ref and fb,
and a 1 Ω source on en, did not help. A copy with the pump and filter removed stalled too (reported at
pump_en), so the detector's own edges were the cause, not the node ngspice named.

**Cause:** the detector's latches switch in a few ps; with a 10 ps ceiling trap's step control could
not recover at the edge (the same stall as the loop deck's at ff_cold with 4 ps, in the note on the loop bench's trap stall).
5 ps and 2 ps ran through.

**Fix:** two decks. The detector run (bias, detector, the pump as its load) takes a 5 ps ceiling and
starts its clocks at 6 ns; the hold run (bias and filter, no fast edge) takes 50 ps. The pump's currents
come from the pump's own characterisation (akerin.pumpchar). Both runs together took 26 s at tt.
