# Detector bench: a mismatch seed's bias was still starting at ss_cold

**Run:** `signoff sim signoff/akerin.toml detector --corner ss_cold`, with hold falling at 50 ns and the
first reference edge at 60 ns.

**What failed:** seed 7101 stopped the bench with "the charge does not rise with the offset:
[1.05e-16 1.04e-16 1.06e-16]" at 0.20 V. Its charges at vmid and 0.45 V drifted from cycle to cycle
(-2.1, -0.95, -0.62 fC at vmid) instead of rising by about 0.12 fC a 10 ps step as seed 7100's did.

**Cause:** the bias block was still starting. A copy of the run with its nodes written out shows the beta
multiplier of that seed settled within 2 ns but at a low current (vbn 0.273 V and 24 mV across R_b,
against 0.301 V and 43 mV for seed 7100), so A1's tail, a mirror of vbn, gave about 5 µA. A1 then slewed
gr and Cf (1.8 pF at ss) from 0.65 V to 0.27 V at 2.9 mV/ns, and iu_cp was 0.07 V at the first window and
0.38 V only from about 150 ns. Runs of the bias alone (diode loads, 300 ns) at ss_cold with the bench's
seeds settled iu_cp and iu_vco within 1 mV at 35 to 152 ns, 12 of 25 seeds after 50 ns (the other five
seeds stopped that deck on "timestep too small" and were not resolved there). The bench's 50 ns
came from the start at tt. The block itself meets what the logic needs: the first count window opens
128 reference cycles (410 ns) after hold rises with en, and pump_en rises only after the band search.

**Fix:** the bench releases hold at 200 ns, raises pump_en at 208 ns and starts its clocks at 210 ns. It
also writes iu_cp and fails when the mean of iu_cp over one measured cycle differs from another's by
more than 2 mV, so a bias still starting stops the bench by name instead of moving an offset. With that the
bench ran all 30 seeds at ss_cold (schematic, 16.6 minutes, about 31 s a seed instead of 22 s), every
seed's iu_cp within 0.01 mV over its windows: spe_ps 16.30, 15.42 and 17.18 at 0.20 V, vmid and 0.45 V
(limit 30). Seed 7101 gave +11.30, +11.03 and +10.90 ps, and seed 7100 the same figures as before
(+4.76, +5.42, +5.66 ps).

**Later:** the 200 ns start was replaced by a start from each seed's operating point, guessed from one nominal power-up a corner; the iu_cp
settle check stays.
