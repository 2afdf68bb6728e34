# Loop bench: the reference phase step came out 5 to 9 ps larger than asked

**Run:** `signoff run signoff/akerin.toml` in a clean clone, bench `loop` at every corner (schematic, the
step run resumed from the open-loop run).

**What happened:** the step run asks for a 100 ps step (STEP_PS), but the first phase error measured
105.3 ps (ss_hot) to 108.6 ps (tt, ff_hot).

**Cause:** the stepped reference edge was placed from the last open-loop fb edge as if the ring already
ran at the target frequency. The open-loop ring runs 0.2 to 0.4% slow until the step run moves vctrl to
the corrected start voltage, and about 2.2 ns of the fb cycle have passed by then, so the next fb edge
came 5 to 9 ps later than predicted.

**Fix:** step_times finishes the open-loop cycle at the open-loop fb period (N_LOOP / f_meas) and
predicts the edges after the resume at the target period.

| Corner (2.5 ps largest step) | Step before | Step after |
|---|---|---|
| tt | 109.7 ps | 101.8 ps |
| ff_cold | 109.2 ps | 101.5 ps |
