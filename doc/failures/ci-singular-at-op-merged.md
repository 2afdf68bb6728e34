# CI: the ring table and a detector seed stopped on a singular matrix at the operating point

**Run:** the clean-clone `.ci/run` of 2026-12-23 from 11:54 (schematic), the first after the V-to-I
amplifier's unit instances, the ring-table power-up's tighter tolerances and the detector's new seeds'
draws had landed together.

**Seen:** at tt the ring table's run (vco, model, loop and logic benches) stopped on "singular matrix:
check nodes xvco.pbl and vddv#branch", and at ss_cold and ff_cold the detector's seed 7107 stopped on
"singular matrix: check node n.xcp.nsk53#di". In both logs the note comes before "Dynamic gmin stepping
completed", so the operating point was found and the transient ran. The runs stopped only because the
benches allowed a singular matrix at a device's #t node alone.

**Cause:** Newton's first try from the held start meets a singular matrix at a node that only the
stepping's gmin defines: the VCO's local PMOS bias against its supply while the ring's nodes are held
from the power-up, and a sink column's drain node in the detector's seeded pump. Each change passed its
own runs; the three together moved the start.

**Fix:** the allowance takes a device's internal drain and source nodes (#di, #si) beside #t, and the
ring table also takes a VCO node against a supply's branch. Every run that allows them still must show
the stepping completed after the last singular matrix, or it fails. `signoff sim signoff/akerin.toml
vco --corner tt` then ran: vco_low 1.678 GHz, vco_high 8.391 GHz, band_overlap 30.5%.
