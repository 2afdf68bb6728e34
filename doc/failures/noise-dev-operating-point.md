# Noise budget: a .noise operating point failed at ff_cold and ss_cold

**Run:** the model bench on a copy of the tree with the planted fault lpf_c1_tenth (C1 2 pF),
`signoff sim signoff/akerin.toml model --corner ff_cold`, run folder
build/sig-model-fault/spec/model/ff_cold/noise_dev. The clean tree passed at every corner.

**What happened:** the sixth of the 20 ring bias points (band 4, vctrl 0.3494 V) found no operating
point. Dynamic gmin stepping, true gmin stepping and source stepping failed, then "Transient op failed,
timestep too small ... trouble with node en", so the corner ended in an error instead of the fault's
expected phase-margin failure.

**Cause:** every .noise point solved its operating point from zero. With the ring nodes held part-way
through the swing, the bias block's beta multiplier (which also has a zero-current solution) and the
VCO's two-pair V-to-I amplifier leave Newton a long way to go, and at -40 C the off-currents no longer
pin the inner nodes. Which point fails depends on the lock point, so a clean run passing says little.

**Fix:** a settling run of the same bench (power-up from 0 V, 50 ns, 5 ps steps) now comes first. Its
last values start the ring transient through `.ic`, and the nodes that stay within 20 mV over its last
ns (inside the bias block and the VCO, and the bias outputs) go to the .noise deck as `.nodeset`. The
circuit is unchanged. The ff_cold point then converged, the fault copy missed row phase_margin at
ff_cold as it should (pm_deg 11.86 to 22.41 deg), and at tt the 20 points' noise tables matched the old
ones within 1%. A 10 ps step in the settling run stalled trap during the power-up at ff_cold.

**Seen again at ss_cold:** the fault copy (band 6, vctrl 0.3418 V) then failed at the 11th point. The
same deck without the nodeset failed at the 6th point, and with a nodeset from the ring transient at
each point's own time (one run a point) at the first. `.options rshunt=1e12` alone passed there but
failed the ff_cold deck, and it moves the chain's noise (up to 8% at 1 GHz, more below 10 kHz) because
the chain runs leave iu_vco and pd on 1 TOhm. So the bench reruns the .noise deck with the nodeset and
rshunt only when an operating point fails, and prints that it did.

**Seen again in CI:** the clean-clone `.ci/run` of 2026-12-22 from 18:56 ran the fault at every corner.
It missed phase_margin at tt, ss_hot, ff_hot and ff_cold, but at ss_cold (band 6, vctrl 0.3419 V) an
operating point failed with the nodeset and again with rshunt, so the bench stopped and that corner gave
no value. The fault stays listed in signoff/pending. The next attempt is a continuation: step the held ring
nodes from the settled state to each bias point in small steps (a .dc sweep of the holding sources), so
that every Newton start lies next to its solution.
