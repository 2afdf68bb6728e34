# Loop bench: the step is not told from drift at ss_hot with R and C at x0.8

**Run:** `make crossings` on commit 057453e, the loop bench at `--corner ss_hot --at rspread=0.8 --at
cspread=0.8` (schematic), 51.3 minutes, exit 1.

**Seen:** the ring table, the block fits, the model's cold start and the open-loop run finished. The
bench then stopped on its own check of the step run: the loop's correction over the first 3 cycles
after the 100 ps reference step, 20.7 ps, does not exceed the drift that the open-loop run's own
frequency gives over them. No row of the loop bench is measured at this crossing.

**Cause, not confirmed:** with R and C at x0.8 the filter's zero and the loop's bandwidth move up, and at
ss_hot the open-loop start sits further from lock, so the drift over three cycles grows against the
correction. The check guards against a loop that only drifts.

**Not fixed:** the check is not eased. The case stands in the pending list with this note.

## Second attempt: the drift taken from the step run's own start

**Run:** `signoff sim signoff/akerin.toml loop --corner ss_hot --at rspread=0.8 --at cspread=0.8 --out
build/sig-loop-ssh-rc08` (schematic), on commit 560c2b8, 25 minutes. It stopped as before, with 20.7 ps
corrected against +59.4 ps of drift.

**Seen:** the settle and the carried state were not at fault. The open-loop run starts with vctrl and
the zero node at the model's lock point (0.3779 V) and hold low. vctrl dips to 0.3735 V in the first
0.2 ns as the ring's input pairs start, rises to 0.3794 V by 3.3 ns and relaxes to 0.3784 V at 7.5 ns
through R1 (R1 C2 is 2.1 ns at x0.8). Over the measuring window the ring held 5.029 to 5.034 GHz, so its
frequency had settled. The step run, resumed at the moved start (0.3736 V), brought the step in by
99.2, 93.2, 85.9, 78.5 ps over its first cycles, where the model's own sizing run of a 100 ps step gives
97.8, 90.3, 83.6, 76.7 ps, and it would have read 13.2 ps over its last 10 cycles.

**Cause:** the check took its drift from the open-loop run, which sits at the model's lock point, while
the step run starts from the voltage that run moved it to. The 0.6% between the two comes from the
ring table's three levels. Band 4 at this crossing reads 3.7768, 4.5914 and 5.4291 GHz at 0.20, 0.3092
and 0.45 V, so its slope falls from 7.48 to 5.95 GHz/V. A parabola through the three points lies 0.60%
above the chord at 0.3779 V, and the chord is what the model locks on. The ring therefore ran 0.622% fast
at the model's lock point, and the drift of +19.8 ps a cycle belonged to a voltage that the step run
never starts from. At tt band 5 bends the other way (the parabola lies 0.20% under the chord), and the
open-loop run there reads −0.48%, so the same figure made the check easier.

**Fix:** the bench now runs the step run's own case with the detector's enable after the run's end
(`loop_pump_off`, about a minute) over the first 3 cycles from the stepped edge, and takes the drift
from the ring's frequency there (`pump_off_drift`). The check and its 3 cycles are unchanged. The step
run's case is unchanged too, so its figures are the same. tests/test_loop_bench.py holds a known answer
with the ring at another frequency before the step (both orders), a slow ring, a short, garbled or
missing run, and the pump-off case against the step case.

| run (schematic) | pump-off ring | drift over 3 cycles | corrected | result |
|---|---|---|---|---|
| ss_hot, R and C x0.8, before | (open-loop run) 5.0311 GHz, +0.622% | +59.4 ps | 20.7 ps | stopped |
| ss_hot, R and C x0.8, after | 4.9986 GHz, −0.027% | −2.6 ps | 20.7 ps | every row met |
| tt, before | (open-loop run) 4.9761 GHz, −0.477% | −46.0 ps | 31.2 ps | every row met |
| tt, after | 4.9989 GHz, −0.023% | −2.2 ps | 31.2 ps | every row met |
| ss_hot, old drift from the same run | (open-loop run) 4.9809 GHz, −0.382% | −36.8 ps | 25.7 ps | would pass |
| ss_hot, after | 4.9992 GHz, −0.017% | −1.6 ps | 25.7 ps | every row met |

After the fix the crossing reads phase_error_ps 13.24 (at most 30), count_error 0, power_mw 1.902 and
agreement_pct 10.00 (at most 20), from `signoff sim signoff/akerin.toml loop --corner ss_hot --at
rspread=0.8 --at cspread=0.8` on commit 88a1d4a, 27 minutes. At tt (`signoff sim signoff/akerin.toml
loop --corner tt`) phase_error_ps 11.085, count_error 0, power_mw 1.8873 and agreement_pct 6.1543 read the
same before and after, and the step run's table is the same file.

At ss_hot (`signoff sim signoff/akerin.toml loop --corner ss_hot`, 16 minutes, after the fix only) the
bench reads phase_error_ps 10.34, count_error 0, power_mw 1.460 and agreement_pct 7.69. Its first row
in the table is computed from the open-loop run's frequency in that same run.
