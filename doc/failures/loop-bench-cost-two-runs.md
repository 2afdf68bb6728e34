# Loop bench: 13.7 minutes a corner against a 7-minute aim

**Run:** `signoff sim signoff/akerin.toml loop --corner tt --out build/sig-before-tt` on commit f69151b
(schematic and model), 13.7 minutes with a load average of 4 to 7 on the shared machine. The clean-clone
CI run of 56efabc, whose loop bench is the same, took 15.2 to 16.1 minutes a corner.

**Seen:** the step run of the whole transistor loop took 8.2 of the 13.7 minutes (27.9k steps for 22
reference cycles, 69 ns), the pump-off run 1.1 (4.6k steps) and the open-loop run 0.9. The ring table,
the divider at N = 12..16, the block fits, the model's cold start and the bias settling took 3.4
together.

**Cause:** every step of the whole loop evaluated 895 transistors at a 2.5 ps largest step, about 400
steps a nanosecond. The step run must last until the model's error stays within 20 ps, then 3 cycles of
margin and the 10 cycles the lock figures take. The pump-off run repeated the step run's start for 3
cycles to give the drift, and the model ran the step twice, once to size the run and once at the step the
transistors took.

## First fix, withdrawn: the two-run form

The model's 250 ns run of the transistors' step served as the settling run and gave phase_error_ps over
its last 10 cycles. The transistor run started in lock and ran the step and only the 10 reference cycles
after it, for the count, the power and the agreement. With a 3 ps largest step it took 7.6 to 8.3 minutes
a corner (commit 123aa25).

It is withdrawn. CI's acceptance allows the two runs only where the settling run on transistors would
take over 30 minutes a corner, and the settled transistor run takes about 5 minutes (the whole bench
about 8). The model's lock figure also hid the 3 to 7 ps by which the transistors sit above the model
from cycle 3 on (2.8 ps from the model at tt, where the settled transistor run reads 7.7 ps).

## Fix: the settled transistor run on merged units

The lock rows come from the settled transistor run again, and its cost is cut three ways:

- The bias settling, open-loop and step runs read the cells with each group of identical transistors in
  parallel merged into one instance with m = the group's count, as the ring table does. The whole loop
  evaluates 619 instances in place of 895 (bias 125 to 43, VCO 183 to 68, pump 195 to 166, output
  buffer 48 to 8, selector 190 to 180), the bias settling runs 276 in place of 387. The loop's runs
  draw no mismatch, so the merge is exact.
- The pump is held off over the step run's own start, from 1 ns to the detector's enable (at least
  1.6 ns), and the drift the correction is judged against is taken there, so the separate pump-off run
  is gone. The stepped reference edge falls at least 0.5 ns after the enable.
- One model run of the 100 ps step sizes the transistor run and is the run the agreement compares with.
  The model's sizing run of its own is gone. The 3 ps largest step of the two-run form is kept: from
  2.5 to 3 ps every figure moved by less than a tenth of its margin at tt and ss_hot.

The open-loop run at tt, from the same start state with only the merge changed (the run of
build/sig-before-tt rerun on the merged cells), reads the ring at 4.9727115 GHz against 4.9726574 GHz
(+1.1e-5), the mean vctrl over its last 4 ns equal to 2e-8 and the mean supply power −1.8e-5 apart. Its
fb edges lie 0.35 to 0.48 ps apart from the ring's start on. It took 29.5 s against 53 s.

## Figures

Each run is `signoff sim signoff/akerin.toml loop` at the corner named (schematic, and the model for
agreement_pct). 56efabc is the clean-clone CI run, "two-run" is commit 4b55076 (phase_error_ps from the
model), "now" is commit 16671d2. Times are wall minutes on the shared machine with the load average.

| corner | run | phase_error_ps | count_error | power_mw | agreement_pct | cycles | minutes (load) |
|---|---|---|---|---|---|---|---|
| tt | 56efabc | 7.591 | 0, 0 | 1.8869 | 5.689 | 22 | 15.2 to 16.1 (CI) |
| tt | two-run | 2.836 | 0, 0 | 1.8912 | 6.261 | 11 | 7.2 (2.1 to 3.3) |
| tt | now | 7.712 | 0, 0 | 1.8879 | 8.375 | 22 | 7.6 (1.1 to 4.1) |
| ss_hot | 56efabc | 9.915 | 0, 0 | 1.4602 | 7.218 | 20 to 22 | 15.2 to 16.1 (CI) |
| ss_hot | now | 10.668 | 0, 0 | 1.4608 | 8.011 | 22 | 6.9 (0.9 to 2.5) |
| ff_hot | 56efabc | 14.32 | 0, 0 | 2.7152 | 6.339 | 20 to 22 | 15.2 to 16.1 (CI) |
| ff_hot | now | 14.063 | 0, 0 | 2.7168 | 7.232 | 20 | 6.3 (1.2 to 2.0) |
| ss_cold | now | 10.428 | 0, 0 | 1.2820 | 8.652 | 22 | 6.0 (1.2 to 1.8) |
| ff_cold | now | 13.622 | 0, 0 | 2.3741 | 6.515 | 20 | 5.9 (1.1 to 1.9) |

Against 56efabc, phase_error_ps moved by +0.12, +0.75 and −0.26 ps at tt, ss_hot and ff_hot (a tenth of
the margin is 2.24, 2.01 and 1.57), and power_mw by +0.001 mW at tt (1.11). agreement_pct moved by +0.79
at ss_hot and +0.89 at ff_hot (1.28 and 1.37), but by +2.69 points at tt (1.43).

The move at tt has two parts. The model now runs the nominal 100 ps step, and the transistors read
103.3 ps at the step, because the ring still drifts by −1.07 ps a cycle over the pump-off stretch and,
since that stretch moved into the step run, the step falls one fb cycle later (101.8 ps at 1.1 ns
before it). The model reads 99.0 ps, so the two start 4.3 ps apart, and at
cycle 4 they are 8.65 ps apart, the largest difference (8.4% of 103.3 ps). The model's deck rerun with
its stepped edges 3.29 ps earlier, at the transistors' own step, gives 6.73 at tt, 6.75 at ss_hot and
6.06 at ff_hot. The remaining +1.0 point at tt against 56efabc lies in the difference of 6 to 7 ps that
holds from cycle 2 to the end of the run. It was not traced to one change: the 3 ps step, the pump-off
stretch ahead of the step and the block fits on merged units all came after 56efabc. A second model run
at the transistors' step would take about 2 s a corner.

Of the 7.6 minutes at tt, the ring table takes 0.9, the divider 0.5, the block fits 0.3, the model's cold
start 0.3, the bias settling 0.15, the open-loop run 0.5 and the step run 4.9 (24.2k steps, 71.7 ns).
`make loop-tt` at the end took 6.2 minutes at tt (load 1.3 to 1.9) with the same figures. The step run
ran through at 3 ps at ff_cold too. ss_cold and ff_cold were not run before the change.
