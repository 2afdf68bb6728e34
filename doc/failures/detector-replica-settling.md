# Detector bench: the replica loop's settling current read as pump charge

**Run:** `signoff sim signoff/akerin.toml detector --corner ss_hot`, with 12 ns between the control
levels (vctrl stepped 0.5 ns into the gap).

**What failed:** the bench stopped at seed 7119: "the charge rises by 4.23 uA of offset, under
5.00 uA". At 0.45 V the three cycles gave +0.086, +0.094 and +0.177 fC for -10, 0 and +10 ps, so the
-10 ps cycle carried almost none of the dn pulse's extra charge. Between the pulses the current into
vctrl fell from 80 to 40 to 20 nA over the three cycles, 0.26 to 0.06 fC a cycle.

**Cause:** after a step of vctrl the pump's replica loop settles, and Crx (1 pF from rx to vctrl)
carries its current into vctrl: rx - vctrl still moved from +0.9 to +5.9 mV over the 20 ns after the
step at 0.45 V at ss_hot, where only the NMOS half of the loop's amplifier conducts. In lock vctrl
does not step, so this is a fault of the bench's timing, not of the pump.

**Fix:** 30 ns between levels in the detector and pump benches, about 4 time constants of the slowest
settling seen; the gaps have no clock edges and cost about 400 steps a run.
