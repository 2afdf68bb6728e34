# Detector bench: the code steps of codes 2 and 5

**Run:** copies of the detector bench through `signoff sim` (schematic): seeds 7100 to 7104 at
ff_hot and 7100 to 7102 at ss_hot with codes 2 and 5 stepped after code 3, three offsets each, after
8 ns and after 30 ns of clock-free time; seeds 7120 to 7122 at ss_cold and ff_cold for the level order
and the step ceiling.

**What failed:**

- The extra codes with their own three offsets at every level took a seed from 2.6k to 8.0k accepted
  steps (61 s a seed against about 20 s), three times the hot corners' allowance.
- A code step disturbs vctrl's current for longer than a level's cycles allow. At ff_hot it comes
  within 0.4 nA in 7.5 ns, except from code 2 to code 5 at 0.20 V (12 to 15 ns). At ss_hot it decays
  with about 3.5 ns: after 8 ns the step to code 5 at 0.45 V was still 24 nA off for seed 7102, and its
  offset read 1.25 ps off the 30 ns run's. The first ss_hot run of the bench used 8 ns there too, and
  its figures for codes 2 and 5 are void.

**Cause:** a column that a code step turns on or off moves its gate line between vdd and vpb (gp) or
between iu_cp and 0 (gn), and the charge kicks vpb and iu_cp. The replica loop recovers vpb, and its
recovery reaches vctrl through Crx. The loop is slowest at ss_hot.

**Fix:**

- Each extra code runs one cycle at zero offset, and its zero-charge offset is that cycle's charge over
  code 3's slope at the same level, scaled by (code + 1)/4. Against a three-offset fit of the same code
  it reads within 0.3 ps (ff_hot, 5 seeds) and 0.4 ps (ss_hot, 3 seeds).
- The hot corners run code 2 at 0.20 V and 0.45 V and code 5 at 0.45 V. The clock-free time after a
  code step is 8 ns at ff_hot (within 0.04 ps of the 30 ns runs for all 5 seeds) and 13 ns (code 2) and
  22 ns (code 5) at ss_hot.
- Every seed checks each code step: from the current's means over the last three nanoseconds before the
  window it estimates what is left of the decay within the window, and fails above 0.5 ps. On the runs
  above it gives at most 0.07 ps for 8 ns at ff_hot, 0.6 to 2.4 ps for 8 ns at ss_hot and 0.02 ps for
  30 ns. In the bench's 30 seeds it is at most 0.10 ps at ff_hot and 0.40 ps at ss_hot.
- Code 5 at 0.20 V would take the hot corners over their 18-minute allowance; code 3 is worst at a range
  end at every corner, so vmid is left to code 3.

**Tried for code 3's cost, and dropped:**

- Running the levels from 0.45 V down: at ss_cold the step down from 0.45 V left seed 7122's current
  2 nA off after 24 ns, as the step up to 0.45 V does for seeds 7120 and 7122, so both gaps stay at
  30 ns.
- A 150 ps step ceiling: 11% fewer steps and offsets within 0.15 ps at ss_cold, but seed 7122 stopped
  at ff_cold on "timestep too small ... trouble with node en" at 94.4 ns, as it did at 200 ps.

**Still open:** code 3 alone costs 13.0 min a corner by the formula at tt and the cold corners (12.8
before the dump amplifier's nine transistors), over a 12-minute aim.
