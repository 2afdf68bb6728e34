# Logic bench: a longer maximum step alone saved little

**Run:** the logic bench's power_up_16 deck at tt (model, whole logic in d_cosim, 2.6 µs), rerun by hand
from its run folder with the maximum step changed, on the shared machine.

**What was seen:** at the bench's 4 ps maximum step the run took 14.9 s for 0.79M accepted and 0.11M
rejected time points, three Newton iterations each. At 8, 16 and 40 ps it took 13.5, 11.7 and 12.0 s,
still 0.57M accepted points, with more of them rejected.

**Cause:** the maximum step was not what set the step. The 1 Ω, 1 pF node on the ring's output makes the
truncation error shorten the step at every ring edge, which is its purpose, so a 5 GHz ring costs
about 40 points a cycle at any maximum step. The reference's PWL adds four breakpoints a period, each
followed by steps cut to a tenth of the gap to the next, and ngspice scans the whole PWL on every
evaluation (12 % of the run in a profile).

**Attempt that did not work:** the ring's edges from an XSPICE `d_osc` fed by the ring's frequency as a
voltage. It ran the same deck in 0.9 s, but it reads its control at t = 0 before the deck's initial
conditions apply, sees 0 Hz, and with some initial phases (45 to 90 degrees) its output rose once and
never fell again. An oscillator whose start depends on such a detail was not taken into the model.

**Fix:** the event deck (`akerin.model.build_deck(..., square=True)`). The Verilog-A ring gives a
square output and bounds every step to end 0.1 ps past its next edge, the reference is a `d_source`
file of digital edges, and the maximum step is 36 ps. The same power_up_16 deck runs in 1.5 to 2 s, and
the whole logic bench's 12 model runs took 38 s against 269 s before.
