# Step run resumed without the pump's replica node

**Run:** `signoff sim signoff/akerin.toml loop --corner tt`, schematic, with the step run resumed from the
open-loop run's saved nodes.

**Cause:** the step run starts from every node voltage the open-loop run wrote, with vctrl and C1 moved
to the corrected start. The pump's replica node (xpll.xcp.rx) follows vctrl through its replica loop,
and left at its old voltage it pulled vctrl by about 1.5 mV over the first 2 ns. The transistor and model
runs of the step then disagreed by 12.8% (agreement_pct).

**Fix:** rx is moved with vctrl and C1 to the corrected start. agreement_pct came to 2.4% at tt and
7.0% at ss_cold.
