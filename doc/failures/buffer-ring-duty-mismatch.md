# buffer: the ring's own mismatch takes the output duty outside 48..52%

**Run:** `signoff sim signoff/akerin.toml buffer --corner tt` (schematic), the ring at band 4 and
0.3243 V (3.75 GHz) and at band 5 and 0.3793 V (5.0 GHz), 30 seeds (4000..4029) of a 12 mV delvtrand on
every transistor of the VCO, the selector and the buffer, run folder build/sig-buffer-tt/spec/buffer/tt.
duty_pct 46.94..52.96%, 8 of the 60 values outside the stretch row's 48..52%.

| f (GHz) | nominal (%) | 30 seeds: mean +- sigma (%) | lowest .. highest (%) | outside 48..52 |
|---|---|---|---|---|
| 3.75 | 49.99 | 49.97 +- 1.31 | 46.94 .. 52.96 | 4 |
| 5.0 | 49.87 | 49.87 +- 1.28 | 47.11 .. 52.76 | 4 |

**Cause:** the ring's own threshold mismatch. The same selector and buffer fed from a 50% source gave
0.19 to 0.32% (sigma) over the same kind of seeds, so the ring adds about 1.3%. The duty of r5 is three
falling and two rising stage delays over the five of each, so a draw on one stage's starver moves its
share of the period directly. A seed's duty at the two frequencies is correlated 0.998, so each die
carries one fixed offset. The unit instances (four a starver, two and three a restorer device) already halve each
starver's share; more units would divide it further, at a cost in every bench that holds the ring.

**Fix:** not fixed; this is the stretch row's next attempt. A duty corrector between the restorer and
the selector (an integrator of the pin's duty trimming the restorer's threshold, or a
self-biased inverter stage with its own trip point held at the clock's mean) is the usual repair. It
was not built.
