# Pump bench: the VCO run on default tolerances

**Run:** the pump bench's VCO power-up and measured run (schematic), rerun alone from the clean-clone
run's folders with `.options method=trap` and no reltol or chgtol, then the whole bench at tt and ff_cold.

**What failed:** three things, one after the other.

1. The power-up stopped on "Timestep too small, trouble with node en" in the supply ramp, at 1.13 ns at
   ss_cold and 0.92 ns at ff_cold.
2. At the ring table's 2 ps step the measured run read band 7 up to 0.3% slow, and Kvco 0.3 to 0.9% low
   at tt, against a run at reltol=1e-5 with a 1 ps step.
3. With the ring's start cut from 7 ns to 1 ns, band 7 read 0.24% fast at 0.175 V at ss_hot, and Kvco
   at 0.20 V 1.9% low.

**Cause:** the power-up meets the same charge-tolerance stall as the measured run did before
(see the note on the oscillator-gain run's stall at ff_cold). Trap at 2 ps leaves a frequency error that grows with frequency, so the
differences between levels carry it. Band 7's capacitors hang from the ring behind off switches, and their
bottom plates find their level through those switches once the ring runs. At the hot corners that takes
about 5 ns (ss_hot's period rose from 212 ps to 218.2 ps over the first 2.5 ns and by 0.4 ps more by 8 ns);
the cold corners settle within 1 ns.

**Fix:** the power-up keeps reltol=1e-4 and chgtol=1e-16, set in its own branch of the control block.
The measured run uses the default tolerances with a 1 ps maximum step and a 5 ns start. Band 7 then reads
within 0.06% of the reltol=1e-5 run at tt and 0.11% at ff_cold.

| Corner | Steps before | Steps after | Kvco before (GHz/V) | Kvco after (GHz/V) |
|---|---|---|---|---|
| tt | 17173 | 15241 | 11.70, 11.86, 12.65 | 11.66, 11.89, 12.74 |
| ff_cold | 23370 | 15241 | 14.03, 14.01, 14.57 | 14.05, 13.96, 14.48 |

Note that Kvco from 1 ns windows moves by up to 0.7% at tt and 2% at 0.20 V at ss_hot with the phase at
which the windows open. The prescaler loads ck in a pattern that repeats every 4 periods (about 0.15% of
a period peak to peak), and a window holds 4 to 9 periods. Counted over whole 4-period groups, the tt
runs before and after agree within 0.15%. spur_dbc moved by 0.06 dB at most at tt and ff_cold.
