# selstop: trap stalled at long steps in the ring case and in the tails

**Run:** decks of the selstop bench by hand while its cost was cut, at tt and ff_cold (schematic).
Each ideal case then ran about 10.6k steps at 3 ps, two thirds of them after ck had stopped, waiting
for the stop release and the return.

**What happened:** "Timestep too small", ngspice exit 1, in every try below.

| deck, part | maximum step, chgtol | stalled at |
|---|---|---|
| ring, shared run (ring running) | 6 ps, 1e-16 | node en, 2.22 ns |
| ring, a phase (en falling, 150 ps) | 20 ps, 1e-16 | node en, 0.38 ns |
| ring, a phase's tail (ring parked) | 20 and 50 ps, default | node en |
| ideal, whole run | 20 and 50 ps, 1e-16 | node ref, 0.86 to 3.76 ns |
| ideal, tail from saved nodes, ref behind its 3-fin inverter | 10, 20 and 50 ps, 1e-16 | node ref, at a ref edge 13.1 ns into the tail |
| ring, the tail of the phase at 131.4 ps, ff_cold, in the bench | 50 ps, 1e-16 | node en, 0.96 ns into the tail, just after a ref edge |

**Cause:** the stall the VCO, loop and selector benches meet at long steps, on a node of gate
capacitance (ref) or one coupled to the ring's moving nodes (en). A lower chgtol alone did not cure it
while ck moved.

**Fix:** every run is split where ck comes to rest. The part with ck moving keeps 3 ps and the default
options; the tail runs from its saved nodes at 50 ps with the power-up's options (reltol = 1e-4,
chgtol = 1e-16), with which trap shortens the step at each ref edge. chgtol alone let 48 of the 49
tails of the five corners' runs through and stalled the one above; with both options all 49 ran, at
50 ps and at 100 ps. In the ideal deck ref is driven through 1 kOhm, as in the buffer bench and the
ring case, in place of the 3-fin inverter.

| figure, tt | before (one run at 3 ps, ref inverter) | after (tail at 50 ps, ref through 1 kOhm) |
|---|---|---|
| min_pulse_ps, park-high | 1598.79 ps | 1599.10 ps |
| min_pulse_ps, park-low-sel-first | 99.0655 ps | 99.0655 ps |
| release, en_ref on after sel_vco falls | 7.09, 13.49 ns and 7.74, 14.14 ns | the same |
| points a case | 10.6k | 3.8k and 3.6k |
