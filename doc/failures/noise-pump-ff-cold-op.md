# Pump noise bench: no operating point at ff_cold

**Run:** `signoff sim signoff/akerin.toml model --corner ff_cold --out build/sig-noise-ff_cold`, twice.

**What happened:** the first run (commit bee67e1 under the tag attempt-noise-measured) stopped at the pump noise bench: dynamic gmin, true
gmin and source stepping all failed for the on state ("trouble with node xbias.enb"). tt, ss_hot,
ss_cold and ff_hot passed. With a 10 GOhm shunt from every node (commit 2f98d80 under the tag attempt-noise-measured) the on state solved
by source stepping, but the off state failed every search again, after "singular matrix: check nodes
n.xcp.npd02#di", so the bench stopped on that run.

**Cause, not yet confirmed:** at -40 C the inner nodes of the pump's off columns are held only by
leakage, as in the detector bench, and the pump bench starts them from zero with only the bias block's
nodes as a guess.

**Not fixed:** the model bench fails at ff_cold with the pump noise bench in it. The next attempt is
to start the pump's nodes from a power-up transient of the same deck, held by .ic as the pump and
detector benches do.


**Outcome in the product:** not landed in this issue. The commits of this attempt are kept under the tag
attempt-noise-measured, so a clone can check them out and repeat its runs. Only the budget's decks
landed. The measured pump noise run finds no operating point at ff_cold (see the note on the pump noise
bench at ff_cold), and the model bench must run at every corner.
