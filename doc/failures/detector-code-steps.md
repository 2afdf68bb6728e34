# Detector bench: codes 2 and 5 at every level would triple the hot corners' cost

**Run:** copies of the detector bench through `signoff sim` (schematic): seeds 7100 and 7101 at
ff_hot with codes 2 and 5 stepped after code 3 at every level, three offsets each and 30 ns of
clock-free time after each code step; seeds 7120 to 7122 at ss_cold and ff_cold for the level order
and the step ceiling.

**What failed:** the extra codes with their own three offsets at every level took a seed from 2.6k to
8.0k accepted steps (61 s a seed against about 20 s), three times the hot corners' allowance. A code
step also disturbs vctrl's current for longer than a level step's cycles allow: from code 2 to code 5
at 0.20 V the current into vctrl was still 21 nA off 7.5 ns after the step and needed 12 to 15 ns
to come within 1 nA (seeds 7100 and 7101). Every other code step came within 0.4 nA in 7.5 ns, which
moves an offset by under 0.1 ps.

**Cause:** a column that a code step turns on moves its gate line (gp) from vdd to vpb, and that charge
kicks vpb. The replica loop recovers vpb, and its recovery reaches vctrl through Crx. The step from
code 2 to code 5 turns on five source columns at once.

**Fix:** each extra code runs one cycle at zero offset, and its zero-charge offset is that cycle's
charge over code 3's slope at the same level, scaled by (code + 1)/4. For seeds 7100 and 7101 at
ff_hot this reads 0.0 to 0.2 ps under a three-offset fit of the same code. The hot corners run code 2
at 0.20 V and 0.45 V and code 5 at 0.45 V, each after an 8 ns code step: 3.42k steps a seed, 17.2 min
by the allowance formula. Code 5 at 0.20 V would need a 15 ns step and take the bench over 18 minutes
at the hot corners. Code 3 is worst at a range end at every corner, so vmid is left to code 3.

**Tried for code 3's cost, and dropped:**

- Running the levels from 0.45 V down: at ss_cold the step down from 0.45 V left seed 7122's current
  2 nA off after 24 ns, as the step up to 0.45 V does for seeds 7120 and 7122, so both gaps stay at
  30 ns.
- A 150 ps step ceiling: 11% fewer steps and offsets within 0.15 ps at ss_cold, but seed 7122 stopped
  at ff_cold on "timestep too small ... trouble with node en" at 94.4 ns, as it did at 200 ps.

**Still open:** code 3 alone costs 13.0 min a corner by the formula at tt and the cold corners (12.8
before the dump amplifier's nine transistors), over a 12-minute aim.
