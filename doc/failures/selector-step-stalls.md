# selector: a longer step stalled trap at node ref

**Run:** the selector bench's deck by hand, at tt and ff_cold (schematic), with its maximum step raised
from 3 ps and chgtol lowered to 1e-16, to cut its 26k steps. ff_cold was the slowest corner (96 s by
hand against 69 s at tt).

**What happened:**

| maximum step, chgtol, ref drive | tt | ff_cold |
|---|---|---|
| 4 ps, 1e-16, 3-fin inverter | not run | ran, 21.5k steps, pulses within 0.4 ps |
| 5 ps, 1e-16, 3-fin inverter | not run | "Timestep too small" at node ref, 8.86 ns |
| 6 ps, 1e-16, 3-fin inverter | ran, 16.3k steps, pulses within 0.3 ps | stalled at node ref, 0.32 ns |
| 6 ps, 1e-16, ref through 1 kOhm and 20 fF | not run | stalled at node ref, 1.94 ns |
| 10 and 20 ps, 1e-16, either drive | stalled at node ref | stalled at node ref |
| 6 ps, 1e-16, smooth sources | stalled at node ref, 8.87 ns | stalled at node ref, 0.26 ns |

**Cause:** the stall the selstop bench met at 4 to 6 ps, on the ref node, with ck running all through
the run. The step that runs at every corner has no margin above 4 ps, so a longer step would fail in
CI at a corner or crossing nobody tried.

**Fix:** the step stays at 3 ps. The clock sources became smooth periodic waves with the pulse
sources' edges, because the pulse sources' corners were breakpoints, after each of which the step
restarts short: 25.8k steps became 21.3k at tt. The slot was cut from 38.625 to 36.625 ck periods, which
still meets all eight 25 ps phases of ck and holds the slowest handover (2 ref and 2 ck periods, 6.8 ns)
with 0.5 ns to spare: 20.3k steps.

| figure, tt, schematic | before | after |
|---|---|---|
| min_pulse_ps, 8 handovers | 98.91 .. 98.99 ps | 99.04 .. 99.44 ps |
| steps | 25.8k | 20.3k |
| bench time (load 6 to 7) | 64.9 s | 56.7 s |
| planted fault selector_rising_edge | 22.57 .. 75.59 ps | 22.63 .. 76.14 ps |

With the cells' parallel units merged as well (242 devices to 192), the bench took 41.7 s at tt and
41.6 s at ff_cold (load 2.4 to 4.1), against 98 s at ff_cold before any of these cuts, and every
pulse moved by 0.08 ps at most (ff_cold before: 99.10 .. 99.15 ps, after: 98.88 .. 99.39 ps).
