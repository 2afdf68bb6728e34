# VCO bench: the coarse table's first schedule measured a ring still moving

Runs: the `vco` bench on the 5.5x VCO at ss_hot and ss_cold, schematic, with the three-level table
(0.20 V, vmid, 0.45 V), bands swept up and down in turn, and the settling check that fails a window
whose first and last periods differ by more than 0.5%.

## Seen

At ss_hot the run stopped with a drift of 0.65%, and again at 0.60% after the downward steps were given
1.6 ns. The slowest windows were downward steps to 0.20 V (band 7: 208.3 to 209.6 ps) and, in the
second run, upward steps to 0.45 V (band 6: 172.2 to 171.2 ps). At ss_cold the first window (band 0 at
0.20 V, 25 ns after power-up) held a single period of 1300 ps against about 800 ps settled.

## Cause

A 0.125 V step is twice the 60 mV steps of the seven-level table, and at ss_hot the V-to-I takes more
than 1 ns to settle after it, in both directions. At ss_cold the bias block's I0, now behind its
filtered mirror gate, reaches its final value only about 30 ns after the supply ramp, so the ring ran
slow until then. The prescaler's loading also modulates the period by about 0.2% peak to peak, which
leaves the check less room than its limit suggests.

## Fix

Each level now waits 1.4 ns after a step up and 1.8 ns after a step down, and the first window opens
50 ns after power-up (the bias block's start-up allowance). With these the bench passed at all five
corners, with the largest drift inside a window 0.18 to 0.25%. The run is 117 ns long, against 168 ns
for the seven-level table.
