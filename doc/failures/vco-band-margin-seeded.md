# vco: the DR-2 band margin goes negative with mismatch at ss_hot

**Run:** `make band-margin-seeded` (`signoff sim signoff/akerin.toml vco --corner ss_hot` with
AKERIN_VCO_SEEDS=30), schematic, run folder build/sig-band-margin/spec/vco/ss_hot. Each of 30 seeds
(5000..5029) draws a 12 mV delvtrand for every transistor of the bias block, the VCO and the prescaler,
powers up on its own and measures bands 6 and 7 at 0.20 V, vmid and 0.45 V. The target prints
dr2_margin_seeded_pct = -2.15% (seed 5026) and exits 1.

| band 7 at ss_hot | nominal | 30 seeds: mean +- sigma | worst |
|---|---|---|---|
| DR-2 margin (%) | +1.14 | +1.97 +- 2.63 | -2.15 (seed 5026), 6 seeds below 0 |
| tuning below vmid (%) | 17.76 | 18.9 +- 3.0 | 13.78 (seed 5026) |
| vmid (V) | 0.3112 | 0.3121 +- 0.0083 | |
| band 7 at 0.20 V (GHz) | 4.79 | | 3.88 .. 5.41 |

**Cause:** the tuning below vmid is the side that sets band 7's margin at ss_hot, and two draws move
it. The vmid buffer's offset (8.3 mV sigma here) moves it by 0.20% a millivolt, which accounts for
about 1.7% of its 3.0% sigma. The rest (2.5%) is the ratio of the V-to-I's gain to I0: the V-to-I copy
(Mvi, Mvc), the diode-to-starver mirrors and the bias block's I0 mirror set how much of I_v vctrl
controls, and so the fractional tuning over a fixed 0.20 V lower end. Five units a device divide the
V-to-I copy's share by the square root of five (an estimate, not run apart), which is not enough
against a nominal margin of 1.14%.

**Fix:** not fixed. More units (or longer devices) in the V-to-I copy and in the bias block's I0
mirror, and a smaller offset in the vmid buffer, are the candidates; each needs its own seeded run. The
bias block was not changed here.
