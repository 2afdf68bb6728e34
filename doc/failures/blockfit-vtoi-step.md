# Model fit: the V-to-I pole fit found no period inside the step

**Run:** `signoff sim signoff/akerin.toml model --corner tt`, the first model bench.

**What happened:** "no period reads inside the step's transition": the bench stopped after the ring table.

**Cause:** the fit used only periods that start after the vctrl step and read between 3% and 97% of the
change. The V-to-I settles in about 0.2 ns, less than one ring period in the low bands (0.45 ns in band
0), so the period that holds most of the transition straddles the step and was left out. The table's
run also steps vctrl down inside some bands, which the fit took as steps up.

**Fix:** the fit takes every period that ends after the step, with the part before the step in its
expected mean, and pairs each step with the level before it. At tt the 16 steps give 192 to 260 ps,
median 203 ps.
