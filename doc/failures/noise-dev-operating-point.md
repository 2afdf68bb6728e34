# Noise budget: a .noise operating point failed at ff_cold and ss_cold

**Run:** the model bench on a copy of the tree with the planted fault lpf_c1_tenth (C1 2 pF),
`signoff sim signoff/akerin.toml model --corner ff_cold`, the stage noise_dev. The clean tree passed at
every corner.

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
no value, and the fault was listed in signoff/pending.

**Cause, found at ss_cold:** the CI run's noise deck, rerun alone, failed at bias points 4 and 8 of the
fault copy, and point 4 failed the same way in a deck of its own, with nan on every node after the
direct Newton iteration. ngspice starts the operating point of every analysis from zero and the
.nodeset, also between analyses of one .control run, so each of the 22 analyses had to reach its
solution from far away through gmin stepping. Which point failed was decided by rounding. With
`.options pivrel=0.1` the fault deck passed and the clean ss_cold deck failed at point 18, and with
`noopiter` the fault deck failed at point 17 instead.

**Fix, a walk round the cycle:** every bias point now runs in its own deck (folders
`noise_dev/ring_00` to `ring_19` and `noise_dev/chain`), which writes its operating point before its
.noise. The first point starts from the settled nodes as before. Every later point starts from a
.nodeset of every free node of the point before it in the cycle, so Newton starts next to its
solution and most points converge without gmin stepping. If a point still fails, it is reached
through the halfway hold (at most four halvings), and if the first point fails the walk starts at the
next. The rshunt fallback is removed, because nothing needs it. The circuit and the held values are
unchanged.

The ten noise decks of the CI run (five corners, clean and fault) were rerun this way from their own
settled nodes and samples. Every point converged without a halving, gmin stepping was used in 29 of the
210 runs, and the output noise matched the old tables within 3e-5 wherever the old deck had passed. At
ss_cold the fault copy's tables matched a `pivrel=0.1` run of the old deck within 7e-6.

In the model bench the fault copy then ran through at every corner and missed phase_margin, as it
should. The clean bench gave the CI run's figures at ss_cold and tt (jitter_ps within 1e-5 ps). The
noise stage (noise_dev) takes 6 to 9 s a corner, down from 26 s at tt.

| Corner | Fault, before | Fault, after: pm_deg | Fault, after: jitter_ps |
|---|---|---|---|
| tt | pm_deg 11.32 to 21.93 | 11.32 to 21.93 | 4.98 to 5.08 |
| ss_hot | pm_deg 10.33 to 21.21 | 10.33 to 21.21 | 5.90 to 6.08 |
| ss_cold | error, no value | 10.88 to 21.75 | 5.24 to 5.41 |
| ff_hot | pm_deg 11.21 to 22.09 | 11.21 to 22.09 | 5.28 to 5.54 |
| ff_cold | pm_deg 11.86 to 22.40 | 11.86 to 22.40 | 4.61 to 4.70 |
