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
- The model's run of the nominal 100 ps step sizes the transistor run, and a second model run at the
  step the transistors read is the one the agreement compares with (see below). The 3 ps largest step
  of the two-run form is kept: from 2.5 to 3 ps every figure moved by less than a tenth of its margin
  at tt and ss_hot.

The open-loop run at tt, from the same start state with only the merge changed (the run of
build/sig-before-tt rerun on the merged cells), reads the ring at 4.9727115 GHz against 4.9726574 GHz
(+1.1e-5), the mean vctrl over its last 4 ns equal to 2e-8 and the mean supply power −1.8e-5 apart. Its
fb edges lie 0.35 to 0.48 ps apart from the ring's start on. It took 29.5 s against 53 s.

## Figures

Each run is `signoff sim signoff/akerin.toml loop` at the corner named (schematic, and the model for
agreement_pct). 56efabc is the clean-clone CI run, "two-run" is commit 4b55076 (phase_error_ps from the
model), "merged" is commit 16671d2 (agreement against the model's nominal step) and "matched" is commit
46f22b9 (agreement against the model's run of the transistors' step). Times are wall minutes on the
shared machine with the load average.

| corner | run | phase_error_ps | count_error | power_mw | agreement_pct | cycles | minutes (load) |
|---|---|---|---|---|---|---|---|
| tt | 56efabc | 7.591 | 0, 0 | 1.8869 | 5.689 | 22 | 15.2 to 16.1 (CI) |
| tt | two-run | 2.836 | 0, 0 | 1.8912 | 6.261 | 11 | 7.2 (2.1 to 3.3) |
| tt | merged | 7.712 | 0, 0 | 1.8879 | 8.375 | 22 | 7.6 (1.1 to 4.1) |
| tt | matched | 7.712 | 0, 0 | 1.8879 | 6.790 | 22 | 6.1 (1.3 to 3.5) |
| ss_hot | 56efabc | 9.915 | 0, 0 | 1.4602 | 7.218 | 20 to 22 | 15.2 to 16.1 (CI) |
| ss_hot | merged | 10.668 | 0, 0 | 1.4608 | 8.011 | 22 | 6.9 (0.9 to 2.5) |
| ff_hot | 56efabc | 14.32 | 0, 0 | 2.7152 | 6.339 | 20 to 22 | 15.2 to 16.1 (CI) |
| ff_hot | merged | 14.063 | 0, 0 | 2.7168 | 7.232 | 20 | 6.3 (1.2 to 2.0) |
| ss_cold | merged | 10.428 | 0, 0 | 1.2820 | 8.652 | 22 | 6.0 (1.2 to 1.8) |
| ss_cold | matched | 10.428 | 0, 0 | 1.2820 | 9.289 | 22 | 6.1 (1.6 to 2.9) |
| ff_cold | merged | 13.622 | 0, 0 | 2.3741 | 6.515 | 20 | 5.9 (1.1 to 1.9) |

Against 56efabc, phase_error_ps moved by +0.12, +0.75 and −0.26 ps at tt, ss_hot and ff_hot (a tenth of
the margin is 2.24, 2.01 and 1.57), and power_mw by +0.001 mW at tt (1.11). On 16671d2 agreement_pct
moved by +0.79 at ss_hot and +0.89 at ff_hot (1.28 and 1.37), but by +2.69 points at tt (1.43).

## The agreement at the transistors' own step

**Seen:** on 16671d2 the model ran only the nominal 100 ps step, and the agreement compared with that
run. The transistors read 103.3 ps at the step at tt, because the ring still drifts by −1.07 ps a cycle
over the pump-off stretch and, since that stretch moved into the step run, the step falls one fb cycle
later (101.8 ps at 1.1 ns before it). The model read 99.0 ps, so the two started 4.3 ps apart, and at
cycle 4 they were 8.65 ps apart, the largest difference (8.4% of 103.3 ps).

**Fix:** the model runs the step a second time, at the transistors' own step, as it did before the
two-run form. The transistor run's first reference edge, which must be the stepped edge placed, and the
phase error read there (transistor_step) set the model's step, and the agreement compares with that
run. The nominal run still sizes the transistor run. The second run takes about 1.5 s a corner with its
pre-run.

**After (46f22b9):** at tt the model reads 102.7 ps at the 103.3 ps step, and agreement_pct falls from
8.38 to 6.79 (+1.10 points from 56efabc, within the 1.43). The hand rerun of 16671d2's model deck with
its stepped edges 3.29 ps earlier had given 6.73. The largest difference is now 7.0 ps at cycle 14,
part of the 6 to 7 ps by which the model sits below the transistors from cycle 4 to the end of the run.
That offset was not traced to one change: the 3 ps step, the pump-off stretch ahead of the step and
the block fits on merged units all came after 56efabc.

At ss_cold agreement_pct rose from 8.65 to 9.29, although the step now matches (the model reads 100.6 ps
at the transistors' 101.9 ps, against 98.0 ps at the nominal step) and cycles 0 to 3 lie closer. Against
a smooth fit, the model's errors scatter from cycle to cycle by 0.9 to 1.0 ps rms at ss_cold and 0.5 to
0.75 ps at tt, the transistors' by 0.2 to 0.3 ps, and in the matched run the scatter puts the largest
difference, 9.46 ps, at cycle 10, where the nominal run had 8.82 ps at cycle 16. The scatter comes from
the model's 4 ps largest step: the matched model deck of this run, rerun by hand at 1 ps, scatters by
0.34 ps rms and reads 7.96 at ss_cold and 6.87 at tt, at 3.2 s in place of 1.0 s a run. The model's step
is set in akerin/model.py, outside this bench, and was not changed. ss_hot, ff_hot and ff_cold were not
rerun with the matched step.

Of the 7.6 minutes at tt on 16671d2, the ring table takes 0.9, the divider 0.5, the block fits 0.3, the
model's cold start 0.3, the bias settling 0.15, the open-loop run 0.5 and the step run 4.9 (24.2k steps,
71.7 ns). `make loop-tt` at the end took 6.2 minutes at tt (load 1.3 to 1.9) with the same figures. The
step run ran through at 3 ps at ff_cold too. ss_cold and ff_cold were not run on unmerged units. With the
matched step (46f22b9) the bench took 6.1 minutes at tt and at ss_cold, every figure but agreement_pct
unchanged to the printed digit, and `make loop-tt` took 6.2 minutes (load 0.6 to 1.9) with the same
figures.

**The model's largest step in the agreement run:** at the model's default 4 ps the cycle errors of its
run scatter by 0.9 to 1.0 ps rms at ss_cold (0.2 to 0.3 ps on transistors), so where that scatter fell
moved agreement_pct. The run of the transistors' own step now takes a 1 ps largest step (about 2 s more a
corner). `signoff sim signoff/akerin.toml loop` then gave agreement_pct 7.66 at ss_cold (was 9.29) and
6.87 at tt (was 6.79), with phase_error_ps 10.50 and 7.71 ps, power 1.282 and 1.888 mW and count_error 0,
in 6.0 and 6.6 minutes with a load of 1 to 2.
