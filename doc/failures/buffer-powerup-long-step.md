# buffer: the power-up stalled at long steps with chgtol alone

**Run:** the power-up of the buffer bench's circuit (bias, ring parked, prescaler, selector in reset,
buffer), run by hand on the selstop ring deck, which holds the same devices, at the five corners, the six
crossings of make crossings and the five corners with cwire doubled (16 settings, schematic). At 40 ps
it took 14 s of the buffer bench's 220 s at tt.

**What happened:**

| maximum step, options | settings that ran (of 16) | stall |
|---|---|---|
| 500 ps, chgtol = 1e-16 | 3 | node en in the supply ramp (ss_cold at 1.58 ns, and others) |
| 100 ps, chgtol = 1e-16 | 9 | node en, at every cold setting |
| 100 ps, reltol = 1e-4, chgtol = 1e-16 | 16 | none |
| 200 ps, reltol = 1e-4, chgtol = 1e-16 | 16 | none |
| 500 ps, reltol = 1e-4, chgtol = 1e-16 | 15 | one setting |

**Cause:** the supply ramp's edge on the control nodes behind 1 kOhm. chgtol lets trap shorten the
step on a fast edge, and without the tighter reltol Newton still failed on the long step that followed
at the cold settings.

**Fix:** the power-up takes the ring table's power-up options (reltol = 1e-4, chgtol = 1e-16) at a
200 ps maximum step, in the buffer bench and the selstop ring case. The bias settles to the same state
(vmid within 0.01 uV and I0 within 0.0002% of the 40 ps run at tt). The power-up took 4.6 s at tt.
duty_nominal_pct did not move in any printed digit at tt or ss_cold. With this and the seed runs' stop
after one whole period together, the 52 seed runs whose window held one period before and after moved
by 0.006% at most at tt and 0.007% at ss_cold, at most 0.32 and 0.54 of a tenth of their margin to 48
or 52%.
