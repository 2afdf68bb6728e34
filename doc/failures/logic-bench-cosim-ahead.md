# Logic bench: d_cosim ran ahead of a rejected step

**Run:** `signoff sim signoff/akerin.toml logic --corner tt` with the first event deck (square ring,
reference from a file, 50 ps maximum step, d_cosim delay 10 ps), model.

**What was seen:** the ratio_change run stopped the bench: "d_cosim reports unequal times, XSPICE
3.872994988213709e-06 and the digital side 3.873e-06". The first five cases had passed.

**Cause:** two things together. d_cosim shows an output in time by cutting any step that ends more
than its delay after the output, so with 10 ps against 50 ps steps it cut steps often. The ring's step
bound then shrank from the cut point to the next (it bounds each step to the time left to its edge),
which makes ngspice reject the point, and the shorter step that replaced it ended 5 ps before the
reference edge d_cosim had already run to. A logic that runs ahead of the analog side can miss an
input, so the runner fails such a run. In that run 41k of 212k points were rejected.

**Fix:** the logic bench gives d_cosim a 40 ps delay, above the 36 ps maximum step, so it never cuts a
step, and fb's own delay is shortened by the same amount (t_div is unchanged). The ring cuts the time
to its next edge into equal steps of at most 0.95 of the maximum step, so its bound no longer shrinks
from one point to the next. The ratio_change run then logged no unequal times and rejected 12k of
217k points, and every case passed.
