# Loop bench: 13.7 minutes a corner against a 7-minute aim

**Run:** `signoff sim signoff/akerin.toml loop --corner tt --out build/sig-before-tt` on commit f69151b
(schematic and model), 13.7 minutes with a load average of 4 to 7 on the shared machine. The clean-clone
CI run of 56efabc, whose loop bench is the same, took 15.2 to 16.1 minutes a corner.

**Seen:** the step run of the whole transistor loop took 8.2 of the 13.7 minutes (27.9k steps for 22
reference cycles, 69 ns), the pump-off run 1.1 (4.6k steps) and the open-loop run 0.9. The ring table,
the divider at N = 12..16, the block fits, the model's cold start and the bias settling took 3.4 together.

**Cause:** the step run carried the 100 ps step until the model's error stayed within 20 ps, then 3
cycles of margin and 10 more, so that its last 10 cycles could give phase_error_ps. Those cycles still
held the step's undershoot (cycle 21 read −7.6 ps on transistors and −12.9 ps in the model at tt), so the
run was long without being settled. The pump-off run repeated the step run's start for 3 cycles to give
the drift. At a 2.5 ps largest step the whole loop takes about 400 steps a nanosecond.

**Fix:** the two-run form. The model's 250 ns run of the transistors' own step is the settling run. The
transistor run starts in lock at the moved vctrl and holds the pump off from 1 ns until its enable, at
least 1.6 ns, which gives the drift. It then takes the step and the 10 reference cycles after it, and
the correction is judged over the first 3 of them as before. The stretch starts at 1 ns because the ring
still answers the moved vctrl before it: over the first ns it read 0.02% slower at tt and 0.05% slower
at ss_hot than over the stretch (2.5 ps runs). The model's sizing run and the separate pump-off run are
gone. The largest step of the open-loop and step runs then went from 2.5 to 3 ps, which ran through at
all five corners (4 ps stalled trap at ff_cold, see the note on the trap stall).

**What each figure now measures:**

| figure | before | now |
|---|---|---|
| phase_error_ps | largest \|fb − ref\| over the last 10 of the 20 to 22 cycles after the step (cycles 12 to 21 at tt), transistors | largest \|fb − ref\| over cycles 68 to 77 of the model's settling run of the same step, model |
| count_error | ring cycles in each of the last 10 fb intervals of the run, and the divider open loop at N = 12..16 | ring cycles in each of the 10 fb intervals from the step, and the divider open loop as before |
| power_mw | mean supply power over the same last 10 cycles, transistors | mean supply power over the 10 cycles from the step, transistors |
| agreement_pct | model against transistors over the step and the 19 to 21 cycles after it | model against transistors over the step and the 10 cycles after it |

Note that phase_error_ps no longer carries the step's tail, and that it does not show the 3 to 7 ps by
which the transistors sat above the model from cycle 3 on at tt, ff_hot and ss_hot. Read again from the
old runs over the new windows, power_mw moves by +0.003 mW at tt and ss_hot and +0.005 mW at ff_hot. The
old agreement_pct had its largest difference inside the first 11 cycles at tt (cycle 16 gave 5.69%, the
first 11 give 5.66%) and at ff_hot (cycle 4), but not at ss_hot, where cycle 16 gave 7.22% and the first
11 give 5.49%. The model's error there zigzags by 1 to 4 ps a cycle from cycle 15 on.

**Figures:** every run is `signoff sim signoff/akerin.toml loop` at the corner named (schematic; the
lock figure after the change from the model). "Before" is commit f69151b, "2.5 ps" the two-run form
(commit 39eccb4), "3 ps" commit 123aa25.

| corner | run | phase_error_ps | count_error | power_mw | agreement_pct | wall time (load average) |
|---|---|---|---|---|---|---|
| tt | before | 7.591 | 0, 0 | 1.8869 | 5.689 | 13.7 min (4 to 7) |
| tt | 2.5 ps | 2.254 | 0, 0 | 1.8903 | 6.106 | 9.8 min (5.5 to 6.4) |
| tt | 3 ps | 3.085 | 0, 0 | 1.8912 | 6.261 | 8.1 min (6.2 to 6.8) |
| ff_hot | before | 14.32 | 0, 0 | 2.7152 | 6.339 | 13.9 min (3 to 7) |
| ff_hot | 3 ps | 0.693 | 0, 0 | 2.7220 | 5.982 | 8.0 min (4.5 to 5.2) |
| ss_hot | before | 9.915 | 0, 0 | 1.4602 | 7.218 | 12.8 min (1.5 to 3.0) |
| ss_hot | 2.5 ps | 4.755 | 0, 0 | 1.4631 | 6.181 | 9.0 min (5.8 to 6.5) |
| ss_hot | 3 ps | 5.331 | 0, 0 | 1.4637 | 5.952 | 7.7 min (2.3 to 5.2) |
| ss_cold | 3 ps | 4.678 | 0, 0 | 1.2844 | 7.469 | 7.9 min (1.5 to 2.3) |
| ff_cold | 3 ps | 0.320 | 0, 0 | 2.3790 | 5.203 | 8.3 min (4.4 to 6.9) |

From 2.5 to 3 ps every figure moved by less than a tenth of its margin: at tt phase_error_ps by +0.83 ps
(a tenth is 2.8), power_mw by +0.001 mW (1.1) and agreement_pct by +0.16 points (1.4); at ss_hot by
+0.58 ps (2.5), −0.23 points (1.4) and +0.0006 mW. From before to 3 ps, power_mw moved by +0.004 mW at tt
and agreement_pct by +0.57, −0.36 and −1.27 points at tt, ff_hot and ss_hot (a tenth of the margin is
1.43, 1.37 and 1.28). ss_cold and ff_cold were not run before the change.

**Still missing:** at 7.6 to 8.3 minutes a corner the bench is over its 7-minute aim on this machine
(`make loop-tt` took 7.6 minutes with a load average of 4.0 to 4.8). Of the 8.1 minutes at tt, the ring
table takes 2.2, the block fits and the model's cold start 0.9, the divider 0.5, the bias settling 0.2,
the open-loop run 0.8 and the step run 3.5 (12.3k steps, 36.5 ns).
