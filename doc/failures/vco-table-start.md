# Ring table's power-up start

**Run:** `signoff sim signoff/akerin.toml vco --corner tt` (and ss_cold, ff_cold), schematic, before and
after the change. The table run took 5.9 to 7.2 minutes a corner, and the vco, model, loop and logic
benches each run it, so it was the largest share of CI.

**Cause:** the run powered the bias block up from 0 V with uic and measured from 50 ns on, at a 2 ps
maximum step over the whole 117 ns, and ck was loaded by the whole 190-device selector. At ss_cold the
50 ns start was also too short: vmid was still 2.2 mV low at 50 ns and settled only near 65 ns, so
band 0 read 0.56% low at 0.20 V.

**What did not work:** a single DC operating point of the table deck returned NaN at ss_cold and
ff_cold, and the transient operating point stalled even at tt. Parking the ring with its nodes at the
exact rails left a node at 0 V with a singular matrix at ff_cold. A selector stand-in whose outside
terminals were tied straight to the rails also gave singular matrices.

**Fix:** the table now takes two runs. A power-up run with the ring parked (en = 0) at a 50 ps step
checks that I0 is 44 to 176 µA and that I0 and vmid are flat over its last 30 ns, and saves every node.
The table run solves its operating point from those nodes with en = 1 and releases the ring at t = 0,
with I0 checked again. The selector is represented by its ck input stage and that stage's fan-out
(34 devices with the selector's names and sizes, each outside net held at its bypass level through
10 kΩ), and a test ties the stand-in to blocks/akerin_selector.sp.

| corner | ring table before | after | largest entry change |
|---|---|---|---|
| tt | 5.9 min | 2.3 min | 0.047% |
| ss_cold | 5.9 min | 2.2 min | 0.56% (band 0 at 0.20 V, the old start) |
| ff_cold | 7.2 min | 2.3 min | 0.035% |
