# Noise budget: the ring's noise was scaled as f² from the N = 16 lock point

**Runs:** `signoff sim signoff/akerin.toml model --corner ss_hot` (schematic noise sources, model loop)
before the change (commit 4e02e07, `--out build/sig-phase-noise-before`), after it (an earlier form of this change, whose commit is not kept, with the pump's change), and with the divider's measured jitter too
(`make phase-noise`, folder build/sig-phase-noise).

**What was assumed:** the ring's impulse sensitivity, its devices' noise and the control chain's noise
were measured only at the N = 16 lock point (band 6, 0.3527 V, 4.984 GHz at ss_hot), and every other
ratio took those sources scaled as f². The lower ratios lock in other bands at other control levels,
where the V-to-I's current and the ring's gains are not those of N = 16 scaled.

**Attempt:** the model bench now runs the same noise measurement at the N = 12 lock point too (band 5,
0.3305 V, 3.740 GHz at ss_hot, folders noise_n12_settle, noise_n12_isf and noise_n12_dev). At N = 12
the bench prints the budget with the N = 16 sources scaled as f² beside the budget from N = 12's own.
The control gains there are 32.2 GHz/V (iu_vco) and -14.7 GHz/V (pd), against 29.7 and -13.9 GHz/V
from the N = 16 gains (39.5 and -18.5 GHz/V) scaled as f.

| ss_hot, N = 12 | sources of N = 16 scaled as f² | N = 12's own |
|---|---|---|
| V-to-I pass and copy (Mvi, Mvc) | 1.855 ps | 2.008 ps |
| NMOS diode Nd | 1.776 ps | 1.943 ps |
| V-to-I amplifier | 1.740 ps | 1.890 ps |
| PMOS copy and diode (Nmp, Npd) | 1.291 ps | 1.382 ps |
| ring starvers | 1.078 ps | 1.148 ps |
| ring inverters | 0.544 ps | 0.561 ps |
| jitter_ps, with the measured pump | 4.417 | 4.695 |
| jitter_ps, with the measured pump and divider | 4.418 | 4.695 |

The shares in the first column are from the run before the change. They depend on neither the pump
nor the divider, so they are also those of the scaled sources after it. The jitter rows are from the
run after the change and from `make phase-noise`. The f² scaling read the N = 12 jitter 5.9% low.

**What changed:** the extra measurement costs about 1.1 min a corner (62 to 66 s at ss_hot with the
machine shared), well under the 2.5 min the bench could take, so it stays in the model bench. The budget at
each ratio takes S_f / f² of every source interpolated linearly in frequency between the two measured
points (`akerin.noise.between`), so N = 12 and N = 16 use their own sources and N = 13 to 15 lie
between them. A ratio outside the two points would take the nearer one scaled as f².

| ss_hot | N = 12 | N = 13 | N = 14 | N = 15 | N = 16 |
|---|---|---|---|---|---|
| jitter_ps before (assumed pump, f² scaling) | 4.165 | 4.239 | 4.226 | 4.197 | 4.255 |
| jitter_ps after (measured pump, interpolated) | 4.695 | 4.675 | 4.602 | 4.505 | 4.466 |
| jitter_ps with the divider measured too | 4.695 | 4.675 | 4.603 | 4.506 | 4.467 |

**Left as it is:** N = 13 to 15 lock in bands 5 and 6 at 0.28 to 0.37 V, so the interpolation in
frequency is not their own operating point. Its error there is not measured. At N = 12 and N = 16 it
is zero by construction.


**Outcome in the product:** not landed in this issue. The commits of this attempt are not kept in the
repository, so its runs can't be repeated from a clone; its figures stand as recorded here. Only the budget's decks
landed. The measured pump noise run finds no operating point at ff_cold (see the note on the pump noise
bench at ff_cold), and this measurement was built with it; it also adds about 1.1 min a corner to the
model bench. The budget in CI still scales as f^2 from N = 16, which is off by -5.9% (ss_hot) to +7.9%
(tt) at N = 12 in this attempt.

## Second attempt: left out of the model bench for its cost

**Run:** none of its own. The pump's measurement landed on its own (see the note on the pump's assumed
gm/I), and the N = 12 measurement was weighed against the model bench's cost.

**Seen:** the N = 12 lock point needs a settling run, a second ring transient with its 20 kicks and
the .noise points of its own, about 1.1 min a corner in the first attempt (62 to 66 s at ss_hot). The
model bench runs at five corners in CI and again five times as a fault rerun, while CI is near its
core-minute budget, so the budget's measured sources may add at most 0.3 min a corner.

**Outcome:** the ring's and the chain's sources are still measured at the N = 16 lock point only and
scaled as f² to the other ratios. In the first attempt that scaling read the N = 12 jitter 5.9% low at
ss_hot (4.417 against 4.695 ps from N = 12's own sources) and 7.9% high at tt.

## Third attempt: the chain at every ratio's own lock point

**Runs:** `signoff sim signoff/akerin.toml model --corner ss_hot` and `--corner tt`, on b9607a1 (before)
and on this change, one run at a time on a shared machine. A copy of the tree at 519d2e9 outside the
repository ran the full measurement (settling run, 20 kicks, 20 bias points and the chain) at every
ratio's lock point once at ss_hot, as the reference for the cheaper forms. Schematic noise sources, model loop.

**First try, the two ends:** the full measurement at the N = 12 and N = 16 lock points, and S_f / f² of
every group interpolated linearly in frequency between them for N = 13 to 15, as in the first attempt.
It added 40 s of CPU a corner (121.1 to 161.1 s at ss_hot). Against the reference it read N = 13 2.6%
high, N = 14 9.1% low and N = 15 4.8% low, and the f² scaling from N = 16 alone read N = 14 11.6% low.

**Cause:** the chain's gains follow the band and the control level, not the frequency. At ss_hot N = 12
and N = 13 lock in band 5 and N = 14 to 16 in band 6, and df/dV(iu_vco) is 32.1 GHz/V in band 5 at
both of its ratios and 39.4 to 40.0 GHz/V in band 6 at all three of its. N = 14 locks low in band 6
(0.285 V) at 4.37 GHz with N = 16's gain, so any rule in frequency alone reads it low.

**Fix:** the chain is measured at every ratio's own lock point, with no kicks and no ring points: the
settling run, a ring transient that steps iu_vco and pd 1 ns after its restart (5.1k steps against
14.0k with the kicks) and the chain's .noise at one bias point. The ring's own devices, about 7% of the
jitter power, come from the full measurement at N = 16 scaled as f². Against the full runs at the same
lock points, the chain-alone runs read df/dV(iu_vco) 0.8 to 1.1% lower and df/dV(pd) 0.2 to 0.8%
higher, and the jitter 0.4 to 1.8% low:

| ss_hot, jitter_ps | N = 12 | N = 13 | N = 14 | N = 15 | N = 16 |
|---|---|---|---|---|---|
| before (N = 16 scaled as f²) | 4.3725 | 4.4007 | 4.3965 | 4.3842 | 4.4061 |
| full measurement at each lock point (reference) | 4.6221 | 4.4822 | 4.9733 | 4.6688 | 4.4067 |
| the two ends, interpolated | 4.6198 | 4.5967 | 4.5227 | 4.4466 | 4.4067 |
| after: the chain at each lock point | 4.6020 | 4.4048 | 4.8851 | 4.6026 | 4.4067 |

| tt, jitter_ps | N = 12 | N = 13 | N = 14 | N = 15 | N = 16 |
|---|---|---|---|---|---|
| before (N = 16 scaled as f²) | 3.4886 | 3.5037 | 3.4901 | 3.4820 | 3.5191 |
| after: the chain at each lock point | 3.6934 | 3.5391 | 3.7814 | 3.6032 | 3.5193 |

The bench's CPU time is 167.0 s at ss_hot and 166.0 s at tt, against 121.1 and 124.9 s before (the
divider's jitter included), and the reference form took 247.1 s at ss_hot.

**Outcome:** the budget no longer scales the chain from N = 16. The worst ratio is now N = 14 at both
corners, 4.885 ps at ss_hot against the 5 ps row, where the scaling read 4.397 ps. The ring's own devices are still
scaled from N = 16, and the chain-alone runs read 0.4 to 1.8% under the full measurement at ss_hot.
