# Power-ups stalled at 0.3 fF of wire on every net

**Run:** `make wireload WIRELOAD_JOBS=6` on commit c90d4cc, 2026-12-24 from 07:26, with the 0.15 fF
runs taken from that commit's clean-clone CI run (schematic). Stopped after 8 of its 50 runs.

**Seen:** the loop bench failed at 0.3 fF at tt, ss_cold and ff_cold in the detector fit's power-up,
and at ss_hot in the ring table's power-up, each with "Timestep too small ... trouble with node en".
The model bench failed at tt and ss_hot the same way. At 0.15 fF every one of these runs had passed.

**Cause:** two settling runs whose step control was blind to the nodes that switch in them.
- The detector fit's power-up ran trap at ngspice's default chgtol of 1e-14 C, where a node of the
  detector holds about 1e-16 C. Its latches resolve in the supply ramp, and trap could not follow
  them at any step. At 0.2 fF the same run stalled at tt. Holding pump_en low through the ramp moved
  the stall to ss_cold and ff_cold at 0.15 fF; trtol = 1 and gear each still stalled at two or more of
  the ten cases.
- The ring table's power-up already ran reltol 1e-4 and chgtol 1e-16, for the same reason at ×0.8 and
  ×1.2 of R and C. With the ring parked, the prescaler's node n11 was leaking down (0.31 to 0.19 V over the
  last 2 ns), and trap stalled 5.7 ns after the ramp at ss_hot, where the bias and vmid were still
  moving.

**Fix:** the detector fit's power-up runs at reltol 1e-4 and chgtol 1e-16 (the clocked run keeps the
defaults), and the ring table's power-up runs gear. Each deck, copied from the failed run's folder,
then ran at all five corners at 0.15 and at 0.3 fF with no stall (20 runs). Both runs only settle a
state that the measured runs start from. The next clean-clone CI run compares every figure with the
run of c90d4cc.

**Then:** the clean-clone CI run of b4f8a45 (2026-12-24 from 07:45) moved no figure of any bench by more
than 0.00024 of its unit against the run of c90d4cc, and no loop, detector, pump, hold, selector,
selstop or buffer figure at all. The model bench stopped at ss_cold: the noise budget's settling run at
N = 13 met "singular matrix: check nodes xvco.ckb and vddv#branch" at Newton's first try, and dynamic
gmin stepping then found the point. That is the ring table's own start's pair, which the table's run
allows and the settling run did not. The settling run now allows it on the same terms (the run still
fails unless stepping then completes).
