# Detector bench: 11 to 12 minutes a corner against a 7-minute aim

**Run:** copies of seed folders from the clean-clone CI run, rerun alone with ngspice and `rusage`
(one run at a time), and `signoff sim signoff/akerin.toml detector` at tt and ss_hot.
Schematic.

**Before:** 30 seeds of 2.6k accepted steps (3.2k with rejections) and 10.1k Newton iterations each,
19 s a seed at tt on the shared machine and 21 to 27 s in CI. Device evaluation takes 17 of the 19 s,
so KLU instead of Sparse made no difference.

**What costs the steps:** the gaps between levels already have no clock edges. Each of the ten cycles
(the warm-up and nine measured) takes about 190 steps and 850 iterations, nearly all of them in the
110 ps after the rising edges (about 1 ps steps) and the 60 ps after the falling edges. Each 30 ns
gap takes 300 steps and 690 iterations at the 100 ps ceiling. No step needed more than 5 iterations
(itl4 = 5 gave the same run), so the 556 rejected steps are truncation-error rejections.

**What does not help:**

- A warm-up cycle after each gap moved the offsets of seeds 7100 and 7122 at tt by at most
  0.023 ps, so the first cycle after a gap is like any other. The first cycle after pump_en is
  not: over the CI seeds its charge differs from the next 0 ps cycle's by up to 36 aC (1.9 ps).
- Shorter gaps: vctrl's current comes within 0.15 nA of its final value 27 to 28 ns after either
  step for most of the slowest seeds at ss_hot, ss_cold and ff_cold (13 to 24 ns at tt and ff_hot).
  At ss_cold seeds 7120 and 7122 are still 1 to 2 nA off 30 ns after the step to 0.45 V, which moves
  their offsets there by 0.1 to 0.2 ps.
- Clock sources as B sources with tanh edges (no breakpoints) stopped at 2.95 ns on "timestep too
  small" at the first edge.
- trtol = 10 saves 8% of the iterations but moved seed 7124's offset at 0.20 V by 0.31 ps.

**Numerics at tt**, offsets against a run at a 50 ps ceiling with trtol = 4:

| ceiling, trtol | iterations (seed 7100) | seed 7100 | seed 7124 |
|---|---|---|---|
| 100 ps, 7 (before) | 10.1k | 0.001 ps | 0.087 ps |
| 200 ps, 7 (after) | 9.26k | 0.108 ps | 0.091 ps |
| 200 ps, 10 | 8.42k | 0.047 ps | 0.395 ps |
| 50 ps, 4 | 13.5k | | |

**Tried:** the seeds at a 200 ps ceiling, the power-up at 100 ps. Seed 7100 then took 2.14k steps
and 9.26k iterations instead of 2.61k and 10.1k. Its wall time on the shared machine varied from 16 to
22 s for either deck, so the iteration count is the measure of the gain (8%).

| corner | spe_ps at 0.20 V, vmid, 0.45 V (100 ps) | 200 ps | largest change of a seed's offset | steps a seed | bench |
|---|---|---|---|---|---|
| tt | 12.58, 11.40, 12.44 | 12.64, 11.43, 12.43 | 0.14 ps | 2.59k to 2.14k | 9.2 min |
| ss_hot | 13.71, 12.85, 16.03 | 13.67, 12.84, 16.05 | 0.15 ps | 2.42k to 1.99k | 8.9 min |

The bench times are from `signoff sim` with the machine's load average at 4 to 5. Every seed's iu_cp
stayed within 0.03 mV over its windows (SETTLE_V is 2 mV), and the same three ss_hot seeds have a
level outside the offsets run as before.

**Seen at the other corners:** the detector bench at ss_cold and ff_cold with the 200 ps ceiling
(`signoff sim` in a clean clone, 2026-12-22) stopped at seed 7122 on "Timestep too small ... trouble
with node en" (at 18.1 ns, in the first gap, at ss_cold; at 3.8 ns, the warm-up cycle, at ff_cold).

**Fix:** none for the cost. The seeds run at the 100 ps ceiling again, with which every seed ran at
every corner in the clean-clone CI runs.

**Still missing:** the 7-minute aim. The edges set the cost, and a looser truncation test there
moves offsets by tenths of a picosecond.
