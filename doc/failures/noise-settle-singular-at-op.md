# Model bench: the noise settling run stopped on a singular matrix at tt

**Run:** clean-clone `.ci/run` of 2026-12-22 from 23:51, bench `model` at tt (schematic), the noise
budget's settling run (noise_settle), the first run of it from the ring table's power-up.

**What happened:** the bench stopped with "noise_settle: Warning: singular matrix: check nodes
n.xvco.nxr#t and r5", and every model row gave no value at tt. The same deck had run at tt and ss_cold
on the same code before, with the lock point at another vctrl in the fifth digit.

**Cause:** the warning came from Newton's first try at the operating point, before dynamic gmin
stepping, which then found it, and the run went on to write its table. The parked ring's r5 sits under
the off Nxr, as in the ring table's own start (see the note on the ring table's power-up start). The runner takes any singular matrix
as fatal unless the run allows it, and this run did not.

**Fix:** the rule the detector bench already used moved into akerin/spice.py (SINGULAR_AT_OP,
check_op_log): a run may allow a singular matrix at a device's internal node, and then fails unless
every such line comes before stepping completes. The settling run and the detector's seeds both use it.
The model bench then ran through at tt in the clean-clone CI run of 2026-12-23 from 00:38.
