# Pump noise bench: no operating point at ff_cold

**Run:** `signoff sim signoff/akerin.toml model --corner ff_cold --out build/sig-noise-ff_cold`, twice.

**What happened:** the first run (an earlier form of the pump noise run, whose commit is not kept) stopped at the pump noise bench: dynamic gmin, true
gmin and source stepping all failed for the on state ("trouble with node xbias.enb"). tt, ss_hot,
ss_cold and ff_hot passed. With a 10 GOhm shunt from every node (a second form, not kept either) the on state solved
by source stepping, but the off state failed every search again, after "singular matrix: check nodes
n.xcp.npd02#di", so the bench stopped on that run.

**Cause, not yet confirmed:** at -40 C the inner nodes of the pump's off columns are held only by
leakage, as in the detector bench, and the pump bench starts them from zero with only the bias block's
nodes as a guess.

**Not fixed:** the model bench fails at ff_cold with the pump noise bench in it. The next attempt is
to start the pump's nodes from a power-up transient of the same deck, held by .ic as the pump and
detector benches do.


**Outcome in the product:** not landed in this issue. The commits of this attempt are not kept in the
repository, so its runs can't be repeated from a clone; its figures stand as recorded here. Only the budget's decks
landed. The measured pump noise run finds no operating point at ff_cold (see the note on the pump noise
bench at ff_cold), and the model bench must run at every corner.

## Second attempt: the pump's nodes from a power-up of the same bench

**Runs:** `signoff sim signoff/akerin.toml model --corner C --out build/sig-after-C` at each corner, first
on commit 4266918, then on commit eee2505.

**Change:** `benches/noise_pump.sp` gained a power-up mode (powerup = 1) in which the bench's own
transient runs 3 ns, and each state (on, then off) runs its power-up before its .noise run. The .noise
run's operating point starts from the power-up's end state as .nodeset. The deck, the held vctrl and
the tolerances of op and .noise are unchanged. The transient uses the pump bench's chgtol of 1e-16.

**What was seen:** on commit 4266918 the power-up's operating point held only the settled bias block
by .ic. ff_cold then passed, but ss_cold stopped in the same way as before ("trouble with node
xbias.enb", every search failed). Holding the bias block by .ic or by .nodeset, with or without the
nodes that the ring bench leaves elsewhere, passed at one cold corner and failed at the other, and at
ff_cold a lock point 21 µV higher (0.3494 against 0.349379 V) turned a pass into a failure. A power-up
with uic and no operating point was also tried, and the bias block fell to its zero-current state
within 6 ns at tt.

**Cause:** at -40 C the inner nodes of the off columns (columns 4 to 7 at code 3, nodes sk4_1 to
sk7_3 and sr4_1 to sr7_3) are held only by leakage, so a search with them free converged or not as the
rounding fell. The converged runs put them at their column's common node, sn or sp, within 0.5 mV.

**Fix (commit eee2505):** the power-up's operating point holds those 24 nodes by .ic, 50 mV below
(sk) and above (sr) vctrl, as the detector bench holds them, together with the settled bias block.
The nodes that the ring bench leaves elsewhere stay free: the enable delay (the deck starts den at
vdd), holdb, nbd and gb (hold is high there), and iu_cp (a diode stands in for the pump there). The
.noise run's .nodeset then places the off columns' inner nodes at the power-up's sn and sp, because
from where the 3 ns left them the .noise run found no operating point at ss_cold. With the off
columns held, every one of 24 trial power-ups passed (ff_cold and ss_cold, on and off, three sets of
held bias nodes, .ic and .nodeset), and the model bench passed at every corner.

| Corner | Before: pump noise bench | After: s_icp at 1 MHz | After: model bench wall time |
|---|---|---|---|
| tt | passed | 8.536e-25 A²/Hz | 350 s |
| ss_hot | passed | 8.076e-25 A²/Hz | 339 s |
| ss_cold | passed | 7.126e-25 A²/Hz | 357 s |
| ff_hot | passed | 1.087e-24 A²/Hz | 297 s |
| ff_cold | no operating point | 9.261e-25 A²/Hz | 375 s |

Both states of the pump together take 3 to 13 s a corner (two power-ups and two .noise runs).
