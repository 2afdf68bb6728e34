# buffer: the ring's own mismatch takes the output duty outside 48..52%

**Run:** `signoff sim signoff/akerin.toml buffer --corner C` (schematic), the ring in the band that the
search keeps for 3.75 and 5.0 GHz at each corner, 30 seeds (4000..4029) of a 12 mV delvtrand on every
transistor of the VCO, the selector and the buffer, run folders build/sig-buffer-C/spec/buffer/C.
At tt duty_pct is 46.93..52.96%, 8 of the 60 values outside the stretch row's 48..52%; every corner
misses, worst at ff_cold (46.31..53.37%) and ss_cold (46.35..53.33%).

| corner | f (GHz) | nominal (%) | 30 seeds: mean +- sigma (%) | lowest .. highest (%) | outside 48..52 |
|---|---|---|---|---|---|
| tt | 3.75 | 49.99 | 49.97 +- 1.32 | 46.93 .. 52.96 | 4 |
| tt | 5.0 | 49.87 | 49.86 +- 1.28 | 47.11 .. 52.76 | 4 |
| ss_cold | 3.75 | 49.88 | 49.85 +- 1.51 | 46.43 .. 53.28 | 4 |
| ss_cold | 5.0 | 49.80 | 49.77 +- 1.53 | 46.35 .. 53.33 | 5 |
| ff_cold | 3.75 | 50.11 | 50.04 +- 1.49 | 46.31 .. 53.36 | 4 |
| ff_cold | 5.0 | 50.07 | 49.99 +- 1.50 | 46.31 .. 53.37 | 4 |

ss_hot (47.74..52.63%) and ff_hot (47.62..52.66%) miss too; the selector and buffer page has every corner.

**Cause:** the ring's own threshold mismatch. The same selector and buffer fed from a 50% source gave
0.19 to 0.32% (sigma) over the same kind of seeds, so the ring adds about 1.3% at tt and 1.5% at the
cold corners. The duty of r5 is three falling and two rising stage delays over the five of each, so a
draw on one stage's devices moves its share of the period directly. A seed's duty at the two
frequencies is correlated 0.998 (tt), so each die carries one fixed offset. The ring's starvers (4 units each),
its inverters (single 242-fin devices), the restorer and ck driver, and the V-to-I, diodes and band
switches all carry part of it.

More units would divide each share further, at a cost in every bench that holds the ring.

**Fix:** not fixed; this is the stretch row's next attempt. A duty corrector between the restorer and
the selector (an integrator of the clock's duty that trims the restorer's threshold) is the usual
repair. It was not built: the bench already takes 4.8 of its 4.9 minutes a corner at tt, and a corrector's settling
would lengthen every seed's run.
