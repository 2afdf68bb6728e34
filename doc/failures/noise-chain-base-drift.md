# Noise budget: the chain's base window read while iu_vco still drifted

**Run:** `signoff sim signoff/akerin.toml model --corner ff_cold` on the VCO at three times the current
(schematic noise sources, model loop).

**Seen:** the bench stopped with "iu_vco sits +0.163 mV from its base in the pd window, against an iu
step of +0.777 mV" at N = 15, where at most a fifth of the iu step may be left. At N = 16 the same
check read 0.2%.

**Cause:** at N = 16 the base window follows twenty kicks, about 15 ns after the restart from the
settling run. At the other ratios, which measure the chain alone with no kicks, it opened 1 ns after
the restart's two periods, while iu_vco was still drifting. The drift counted into the iu and pd
steps' gains too: the share left in the pd window was 8% to 15% at ss_hot and tt on the same netlist.

**Fix:** with no kicks the base window now opens CHAIN_SETTLE_S = 6 ns after the restart's two periods
(akerin/noise.py). What is left of the iu step in the pd window fell to 0.0 to 4.0% at every corner
and ratio. The worst jitter moved from 3.382 to 3.392 ps at ss_hot and from 2.596 to 2.615 ps at tt.
The 5 ns more of ring transient at four ratios, at the bench's 1.5 ps largest step, took the bench's
CPU time from 285 to 331 s at tt and from 257 to 334 s at ss_hot (machine shared, load 4 to 8).
