# Noise budget: the divider's added jitter was an assumed 0.1 ps an fb edge

**Runs:** `signoff sim signoff/akerin.toml model --corner ss_hot` (schematic noise sources, model loop)
before the change (`--out build/sig-phase-noise-before`) and after it (`make phase-noise`, folder
build/sig-phase-noise).

**What was assumed:** every fb edge carried 0.1 ps rms of white jitter from the transistor divider.
The budget refers it to the output as N² times its phase noise at fref, low-passed by the loop. Its
share was 0.031 ps at ss_hot.

**Measurement:** the fb edge follows its ck edge by t_div = 66.0 ps at ss_hot, through eight nodes
that switch in turn: q2 falls on the ck edge, then q2b, pb and p, and in the counter yb, b, bb and fb.
The divider bench (`benches/noise_divider.sp`) runs the prescaler and the counter at N = 16 from a
5 GHz clock and saves every node over the last two fb periods. For each of the eight nodes at its
mid-swing crossing, the point bench (`benches/noise_divider_point.sp`) holds every node that drives a
gate where the transient was, leaves the nodes inside series stacks free, and reads the noise current
into the node's holding source by .noise at 1 GHz. The source's current at the operating point is the
node's own charging current I there. The node adds

σ_t² = S_i · t_half / 2 / I²,  t_half = (vdd / 2) / slope,

the noise charge of its devices over its half swing divided by its current. The eight nodes add in
power, and the larger of the two saved fb edges is taken. tests/test_noise.py checks the formula with
a known answer, the path's crossings on a synthetic run, and the larger edge in both orders.

| ss_hot, node | σ_t |
|---|---|
| xps.pb (1-fin inverter) | 126 fs |
| xps.q2 | 110 fs |
| xsw.bb | 96 fs |
| p | 92 fs |
| xps.q2b | 92 fs |
| xsw.yb | 84 fs |
| xsw.b | 75 fs |
| fb | 75 fs |
| fb edge, in power | 0.269 ps |

At ss_cold the same bench gave 0.176 ps an edge. The bench takes about 22 s a corner at ss_hot (the
transient 20 s, the 16 points 2 s).

**Attempt on the way:** holding every node, the stacks' inner nodes too, put each stack's lower
devices' noise into the inner node's source instead of the node they drive, and counting every node
that crossed mid-swing between the ck edge and fb, not only the path's, gave 0.84 ps. Most of it came
from stack nodes and flops of the next cycle (xps.m21 405 fs, xsw.nm5 299 fs), which do not move
this fb edge.

**Effect:** at ss_hot the divider's share is now 0.081 to 0.085 ps over the five ratios, against 0.030
to 0.031 ps with the assumption. jitter_ps at N = 12 moves from 4.69458 to 4.69524 ps, against the run
with the measured pump and the assumed divider (an earlier form of the model bench, whose commit is not kept).

**Left as it is:** the formula takes each node's crossing to move the fb edge one for one. An impulse
sensitivity of each node to the fb edge (a kick at each node, as the ring's) would replace that, at
about 40 kicks and 3 min a corner. The divider bench's clock comes from an ideal source behind two
inverters, so the ring's restorer is not in it, and the ring's own noise before the ck edge is in the
ring's share.


**Outcome in the product:** not landed in this issue. The commits of this attempt are not kept in the
repository, so its runs can't be repeated from a clone; its figures stand as recorded here. Only the budget's decks
landed. The measured pump noise run finds no operating point at ff_cold (see the note on the pump noise
bench at ff_cold), and this estimate was built on top of that run. The budget in CI still uses the
assumed 0.1 ps an edge, against 0.16 to 0.27 ps estimated here, a change of under 0.001 ps of jitter.

## Second attempt: left out of the model bench for its cost

**Run:** the first attempt's divider benches only, for their cost. The pump's measurement landed on
its own (see the note on the pump's assumed gm/I), and this estimate was weighed against the model
bench's cost.

**Seen:** the divider bench took about 22 s a corner at ss_hot in the first attempt (the transient
20 s, the 16 points 2 s). Its two decks, run again on this design with the corner files of the model
bench at ss_hot (`make phase-noise` on commit eee2505), took 24 s and gave the same 0.269 ps an edge.
The model bench runs at five corners in CI and again five times as a fault rerun, while CI is near its
core-minute budget, so the budget's measured sources may add at most 0.3 min a corner, of which the
pump's runs take about 0.1 to 0.2 min. A divider bench of 0.4 min a corner does not fit, so it was not
ported.

**Outcome:** the budget keeps the assumed 0.1 ps an fb edge. The first attempt estimated 0.16 to
0.27 ps, which moved jitter_ps at ss_hot by under 0.001 ps (4.69458 to 4.69524 ps at N = 12), so the
assumption costs under 0.1% of the jitter row. A transient cut to the first fb edges after the reset
would be the way to bring the estimate in.

## Third attempt: measured in the model bench

**Runs:** `signoff sim signoff/akerin.toml model --corner tt` and `--corner ss_hot`, on b9607a1
(before) and on this change (after), one run at a time on a shared machine. Schematic noise sources,
model loop.

**What was changed:** the divider fit's own run gives the transient. `benches/noise_divider.sp` is the
divider fit's circuit and transient (N = 16 at 5 GHz over four fb periods, 2 ps maximum step) with every
gate node of the prescaler and the counter saved, and the model bench fits t_div from it in place of
the fit's run, so t_div is unchanged (50.3 ps at tt, 66.0 ps at ss_hot). The point bench
(`benches/noise_divider_point.sp`) and the formula are the first attempt's, on the run's last two fb
edges. The divider has no parallel units to merge. The transient costs nothing over the fit's, and the
16 point runs took about 2 s of CPU at either corner.

| node | tt | ss_hot |
|---|---|---|
| xps.pb (1-fin inverter) | 77 fs | 126 fs |
| xps.q2 | 68 fs | 110 fs |
| p | 53 fs | 96 fs |
| xsw.bb | 60 fs | 94 fs |
| xps.q2b | 55 fs | 92 fs |
| xsw.yb | 50 fs | 88 fs |
| xsw.b | 47 fs | 79 fs |
| fb | 42 fs | 69 fs |
| fb edge, in power | 0.162 ps | 0.271 ps |

The two edges read the same to the femtosecond, as the run is periodic by then. tests/test_noise.py
checks the formula with a known answer, the path's crossings on a synthetic run with a decoy crossing
of the other direction before each, a swapped edge and a missing node, the larger edge in both orders,
the point bench's reading of its tables and their garbled forms, and that the noise deck's circuit and
transient are the divider fit's.

**Effect:** the divider's share is 0.052 to 0.054 ps at tt and 0.083 to 0.087 ps at ss_hot, against
0.031 to 0.033 ps with the assumed 0.1 ps, which adds under 0.001 ps to jitter_ps. The rows moved
further with the chain measured at every ratio (see the note on the ring's noise scaled as f²).

**Outcome:** the budget no longer assumes the divider's jitter. The formula still takes each node's
crossing to move the fb edge one for one.
