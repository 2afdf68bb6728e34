# selector: the handover bench found no operating point at ss_cold

**Run:** `signoff sim dev/selector-outbuf.toml selector --corner ss_cold` (first cut of
benches/selector.py). The same deck ran at tt and ff_hot.

**What happened:** ngspice stopped before the transient: "Transient op failed, timestep too small",
"trouble with node ref", after gmin and source stepping; the script exited 1 and no figure was printed.

**Cause:** the selector's four flops are static latches with keepers, so the DC operating point has
several solutions (each latch either way), and at -40 C on the slow models the Newton iteration from
the all-zero guess did not settle on any of them. The bench, not the block, was wrong: a real chip
powers up, it does not start from an operating point.

**Fix:** the benches ramp every supply from 0 V in the first 0.1 ns (50 ps in the buffer bench) with
rst_n held low, which sets the reference side's flops and clears the VCO side's, so the start is a
power-up under reset. The operating point at 0 V is trivial. With the ramp the same deck ran at ss_cold
(12 handovers, all finished, shortest pulse 98.9 ps at the selector's output). The selector needs
nothing: its reset state is defined at power-up by rst_n.
