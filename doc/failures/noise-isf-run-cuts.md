# Noise budget: closer kicks moved the ring's share

**Run:** the model bench's noise runs (akerin/noise.py) at tt on commit f69151b, each variant from the
same fitted parameters, ring table and lock point (band 5, 0.3772 V), one run at a time. Schematic
noise sources, model loop.

**What was tried:** the ring transient with 20 kicks is the largest of the model bench's own runs
(16.3k steps at the 1.5 ps step, 56 s of CPU). Its length and step and the settling run before it were
cut one at a time. jitter_ps at N = 16 was 3.522 ps in the reference run, with 0.768 ps from the ring
starvers.

| change | jitter_ps at N = 16 | ring starvers' share | kept |
|---|---|---|---|
| restart 2 ns to 1 ns | 3.522 | 0.755 ps | yes |
| injection settling and windows 1.5 ns to 1.0 ns | 3.527 | 0.767 ps | yes |
| settling run 6 ns to 4 ns | 3.533 | 0.831 ps | yes |
| the three together | 3.518 | 0.778 ps | yes |
| the three, kicks 2.618 periods apart instead of 3.618 | 3.563 | 0.878 ps | no |
| kicks 2.618 periods apart alone | 3.552 | 0.903 ps | no |
| the three, ring step 2 ps | 3.508 | 0.731 ps | no |
| the three, ring step 2.5 ps | 3.513 | 0.731 ps | no |

**Cause:** with kicks 2.618 periods apart, about 1.4 periods lie between one kick's excluded edges and
the next kick, and the ring has not recovered its swing from the kick before. The starvers' share, which
is mostly flicker through the mean of the impulse sensitivity, then reads 15 to 18% high. The same share
scatters by about 5% between runs that differ only in how they start, so the longer steps' 6% is within
that scatter, but the step stays at 1.5 ps (133 steps a cycle at 5 GHz), already under the 200 a cycle
that jitter asks for.

**Fix:** the kicks' spacing and the 1.5 ps step stay. The restart, the injection windows and the
settling run are cut, which takes the ring transient to 14.0k steps (49 s of CPU) and the settling run
from 1.2k steps to 0.8k. Both transients now read the cells with identical parallel units as one
instance, and the ring transient takes 18.5 s in the model bench at tt.
