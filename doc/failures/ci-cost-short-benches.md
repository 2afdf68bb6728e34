# CI: short benches under the faults, and over a two-core machine's limit

**Run:** the clean-clone `.ci/run` of 2026-12-24 from 06:42 (HOME empty, CI=true), commit c90d4cc,
with nothing else on the machine. It ended SIGNOFF OPEN with exit 0: every row met but the two flow
rows, whose part is not built, and all three planted faults caught.

**Aim:** 25 minutes on 8 cores and 180 core-minutes, so that the flow's bench and fault fit in 30
minutes and 200 core-minutes, and a two-core machine finishes inside its 120-minute limit.

**Seen:** 43.0 minutes (benches 36.6, faults 4.2) and 292.1 core-minutes (279.8 benches, 12.3 fault
reruns). On two cores that is about 146 minutes, still over the limit. The clean-clone run of 7d3ee15 (2026-12-24
from 08:35, two fixes to settling runs later, its first 10 minutes beside one bench run) took 44.0
minutes and 294.0 core-minutes. With the flow bench and the fourth fault added, the clean-clone run
of 7a3bce4 (2026-12-24 from 10:44) took 57.2 minutes (spec 42.9, faults 11.3) and 367.5 core-minutes:
the flow bench 16.8, the flow fault's rerun 17.9, and the detector 96.2, loop 81.1 and model 47.5, each
5 to 25% above the run of 7d3ee15 beside the flow's two threads.

| bench | 56efabc, minutes a corner | c90d4cc, core-minutes a corner | c90d4cc, over its corners |
|---|---|---|---|
| detector | 15.4 to 16.0, 25.1 at ss_hot and 26.2 at ff_hot | 11.6 at tt, 14.6 to 16.1 cold, 20.6 and 24.4 hot | 87.2 |
| loop | 15.2 to 16.1 | 14.5 to 15.4 | 75.0 |
| model | 6.1 to 6.8 | 7.1 to 8.2 | 38.4 |
| buffer | 4.2 to 4.9 | 4.1 to 5.1 | 22.6 |
| selstop | 0.8 to 1.0 | 2.8 to 3.3 (the ring stopped by en added) | 15.0 |
| pump | 5.0 to 6.4 | 1.9 to 2.6 | 12.2 |
| vco | 2.4 to 2.7 | 2.1 to 2.4 | 11.0 |
| selector | 1.3 to 2.1 | 1.2 | 6.0 |
| logic | 10.2 | 4.4 | 4.4 |
| loopgain (new) | | 0.7 to 0.9 | 3.9 |
| hold | 1.3 to 1.9 | 0.4 to 0.6 | 2.4 |
| rtl (new) | | 1.6 | 1.6 |
| fault reruns | 52.3 core-minutes, 19.1 minutes | 12.3 core-minutes, 4.2 minutes | |

**Attempt 1 (commit 86d9163):** the benches listed longest first. No effect, because signoff starts them
in the rows' order (the note on the CI cost with the machine to itself).

**Attempt 2:** each fault on a short bench. The filter fault lpf_c1_tenth moved from the model bench's
phase_margin to the new loopgain bench's loopgain_phase_margin (under a minute a corner), and the logic
fault from the logic bench to the rtl bench's rtl_failures (1.2 minutes). The fault phase went from
19.1 to 4.2 minutes and from 52.3 to 12.3 core-minutes.

**Attempt 3:** the long benches cut by their steps and runs, with their corners, seeds and cases kept.
Identical parallel transistors merged into one instance in the ring table, the block fits, the noise
runs and the loop, selector, buffer, hold and pump benches. The detector's cycles each from their own
operating point with no level gaps or code steps. The pump's VCO run at a 2 ps step with two offsets a
level. The model bench's block fits and noise windows shortened. The logic bench on the model's event
deck. The notes on each bench's cost give its figures before and after. The benches went from 303.2 to
279.8 core-minutes, with the loopgain and rtl benches and the selstop bench's ring case added.

**Cause of what is left:** the detector (87 core-minutes) and the loop (75) are transistor runs whose
length the rows set. The detector's 30 seeds each run 9 cycles (3 levels, two offsets at code 3, and
codes 2 and 5 at the hot corners) on the whole pump, filter and VCO. The loop's settled run must hold
10 cycles after the error has settled, on 619 instances.

**Not fixed.** It stays in signoff/pending (cost-ci) with these figures. The ways left move work, not
limits: the detector's seeds on the pump and filter with the ring's control chain in place of the whole
VCO, and the loop's step run from a start nearer lock.
