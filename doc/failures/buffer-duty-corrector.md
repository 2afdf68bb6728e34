# buffer: a continuous duty corrector does not fit the buffer bench

**Run:** none of the corrector itself. This attempt on the stretch row duty_stretch (48..52% at the pin
over 30 seeds) is the sizing below, made from the benches' own figures. The
figure it starts from is `signoff sim signoff/akerin.toml buffer --corner tt` (schematic, seeds
4000..4029): 46.93..52.96% at tt, 8 of 60 values outside, and 46.31..53.37% over the five corners. The
selector's edge rates are read from the table of `signoff sim signoff/akerin.toml selector --corner tt`
(selout on the VCO side after the first handover).

**Cause of the spread:** the ring's own mismatch, about 1.3% sigma at tt and 1.5% at the cold corners,
against 0.19 to 0.32% for the selector and buffer alone. For 30 seeds to sit inside 50 +- 2%, the total
sigma must be about 0.7%, because the largest of 30 draws lies near 2.4 sigma and the nominal sits up to
0.2% below 50.

## The corrector sized

The corrector is the usual one: an RC average of the pin compared with vdd/2 by an amplifier whose
output trims the threshold of the buffer's first stage.

| quantity | figure | how it follows |
|---|---|---|
| offset to duty | 0.14% per mV (0.15% at ss_cold) | the pin's average is D x vdd, with vdd = 0.7 V (0.665 V) |
| offset of a unit-device amplifier | about 21 mV sigma, or 3.0% of duty | a pair and its mirror load, 12 mV per instance, load gm 0.7 of the pair's |
| offset budget | 0.4% of duty, 2.8 mV | leaves 0.5% with the selector and buffer, inside 0.7% |
| units a device for that budget | at least 55 | (21 / 2.8)^2 |
| devices added | about 230 | 4 x 55 in the input stage, with the tail, the output stage and the trim |
| trim range | +-4.6% of duty, +-9 ps at 5 GHz and +-12 ps at 3.75 GHz | 3 sigma of the ring at ss_cold |
| trim gain at stage 1 | 0.011% per mV at 5 GHz, 0.008% at 3.75 GHz | a threshold shift moves both edges of selout, whose slew at vdd/2 is 76 mV/ps rising and 111 mV/ps falling |
| threshold shift needed | +-420 mV at 5 GHz, +-550 mV at 3.75 GHz | trim range over trim gain, at a 0.665 V supply |
| filter time constant | 9 ns for 5 mV of ripple, 47 ns for 1 mV | ripple = vdd x D(1 - D) x T / tau at 3.75 GHz |
| settling to 0.1% from a 4.5% error | about 7.6 tau: 71 to 360 ns | unity gain at 0.5 / tau for 60 degrees of margin, then ln 45 time constants of 2 tau |
| settling in cycles | 350 to 1800 at 5 GHz | a seed's run now covers 2.9 periods |

## Cost in the buffer bench

A seed's run now takes about 0.35k time steps for its 2.9 periods, 120 a period at the 2 ps step. With
the fastest filter, each of the 60 seed runs needs about 42k steps on about 730 devices:
60 x 42k x 730 x 23 us = 11.7 hours a corner, against an allowance of 4.9 minutes (140 times over).
The 47 ns filter costs five times more, and even a corrector that settled in 100 cycles would take
3.4 hours a corner. Starting each seed from the trim it would settle at needs that trim, which is the
quantity under test, so a short run can't stand in for the settling.

## Outcome

Not built, because the analysis shows that no continuous corrector of this kind can be run by the bench.
Its offset can be met with at least 55 units a device, but its settling can't. The trim of the first
stage's threshold fails on its own too, because the selector's edges are so fast that the range needs
a shift close to the whole supply. A trim that reaches +-12 ps with about 150 mV of control needs a
stage of its own with edges of about 25 ps, which adds its own jitter at the pin.

| figure | before | after |
|---|---|---|
| duty_pct at tt, 30 seeds x 2 frequencies | 46.93 .. 52.96% | unchanged (no design change) |
| duty_pct over the five corners | 46.31 .. 53.37% | unchanged |

Two repairs stay open and fit the bench. The first is more unit instances in the ring's starvers,
inverters and restorer, whose shares are listed in the ring duty note. The second is a duty trim code
set once at start-up, like the band, which the bench could verify code by code in short runs.
