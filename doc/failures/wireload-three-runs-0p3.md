# Three runs failed at 0.3 fF of wire on commit 7d3ee15

**Run:** `make wireload WIRELOAD_JOBS=8` on commit 7d3ee15, 2026-12-24 from 09:22, with the 0.15 fF runs
from that commit's clean-clone CI run (schematic). 47 of the 50 runs at 0.3 fF ran, and no binding row
failed in them. doc/wireload.md records the three that did not run through.

**loopgain at ff_cold.** The ring table's operating point met "singular matrix: check nodes xvco.pbl and
vctrl" at Newton's first try, and dynamic gmin stepping then found the point. The table allowed that
pair only against a supply's branch. **Repair:** the rule also takes a VCO node against the driven
vctrl (akerin/spice.py, with tests); a run still fails unless stepping completes. `signoff sim
signoff/akerin.toml loopgain --corner ff_cold --at cwire=0.3f` on the repaired tree: 8.228 MHz and
61.96°, met.

**pump at ff_hot.** The pump bench's own VCO power-up stalled with trap on node en after the supply ramp,
as the ring table's power-up had. **Repair:** that power-up runs gear (benches/pump_vco.sp). The deck
copied from the failed run then ran at all five corners at 0.15 and 0.3 fF with no stall, and `signoff
sim signoff/akerin.toml pump --corner ff_hot --at cwire=0.3f` on the repaired tree read ref_spur
−79.7 dBc, met (−82.3 dBc at 0.15 fF).

**model at ff_cold.** The noise budget's .noise run of the control chain at N = 15 found no operating
point ("Timestep too small ... trouble with node en" in the noise analysis at 1 GHz). Not repaired: the
model rows at ff_cold are not known at 0.3 fF, and signoff/pending lists it. What it would take is a
start for that run's operating point from the settling run's state, as the chain's other ratios got.
