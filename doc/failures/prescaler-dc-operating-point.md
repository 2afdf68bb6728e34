# Prescaler and swallow counter: no DC operating point with the clock at a rail

**Run:** the first `divider` run at tt (`signoff sim dev/divider.toml divider --corner tt`), and
two hand decks of the divider alone (constant supplies, ck held at 0 V, at vdd and at vdd/2).

**What happened:** ngspice could not find the transient's initial operating point: dynamic gmin
stepping, true gmin stepping and source stepping all failed ("Timestep too small; trouble with node
ckb", later "trouble with node xps.m11", with a nan on the swallow counter's stack node nm2). With
`rshunt = 1e12` it still failed.

**Cause:** the TSPC flip-flops are dynamic. With ck (or p) steady at a rail, each stage-3 output and
each stack node between two off devices floats: it has no DC value, only the charge it held. The
matrix is near singular on those nodes, and the kit's BSIM-CMG model returns nan for a device whose
terminals all float. With ck at vdd/2 every clocked device conducts a little and source stepping
does converge.

**Fix:** the divider run starts as a power-up: every supply ramps from 0 V in 200 ps, so the
operating point is the trivial all-zero one and each dynamic node then starts from a defined state.
The divider enters its count cycle from any state within two edges (prescaler and counter), so
the start state does not matter. A deck that holds the divider with constant supplies must either
ramp them, start with `uic` and `.ic` on the nodes it needs, or drive ck from the ring, whose DC
point is mid-rail (found to converge in the hand deck with ck at vdd/2). Nothing in the blocks
changed.
