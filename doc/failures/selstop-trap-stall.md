# selstop bench: trap stalled with a 4 to 6 ps maximum step

**Run:** `signoff sim signoff/akerin.toml selstop` while its step was being chosen, at tt with a 6 ps
maximum step and at ff_cold with 5 ps.

**What happened:** "Timestep too small ... trouble with node ref", ngspice exit 1, so the bench exited 1
and printed no figure: at tt with 6 ps (5.49 ns into the run) and at ff_cold with 5 ps (2.76 ns). The
same deck had run at tt, ss_cold, ff_hot and ss_hot with 5 ps.

**Cause:** the stall the VCO and loop benches met at ff_cold (see their notes on trap stalls),
here reported at ref, the bench's node of gate capacitance behind the 3-fin source inverter. On copies of
the failing ff_cold deck, 4 ps stalled at 21.1 ns, and 5 ps with 1 fF added on ref and ck stalled at
5.2 ns. 3 ps, the selector bench's step, ran the deck through.

**Fix:** T_MAX = 3 ps in benches/selstop.py. To stay inside its allowance at that step, the bench runs two
cases instead of three (ck parked low now carries the case of sel_vco falling before the stop), and the
reference phase is placed so that the first handover and the return each start soon after a ref fall:
about 10.6k points a run, 2 runs x 10.7k x 242 devices x 23 us = 1.98 min.
