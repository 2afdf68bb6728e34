# Buffer and selector benches over their cost allowance

**Run:** `.ci/run` in a clean clone at the first loop's commit: `buffer` 398–429 s a corner and
`selector` 266–389 s, against allowances of 4 and 3 minutes. Schematic.

**Cause:** both benches ran with a 1 ps maximum step, so nearly every picosecond was a time point
(100.8k points for the selector's 95 ns at tt). The buffer ran 10 cycles at 3.75 GHz and 8 at 5.0 GHz in
each of its 31 runs, although the pin's duty is periodic to 0.001% from the second whole period after
the handover. The selector ran 12 handovers, of which the last four repeat the ck phases of the first
eight. The selector later grew from 122 to 190 devices (a release path on its ck side), which costs
both benches about 40% more a step.

**Fix:** the buffer takes a 2 ps maximum step and runs 6 cycles at 3.75 GHz and 3 at 5.0 GHz, each
window opening one period after a change; the selector takes a 3 ps step and runs 8 handovers, which
meet all eight 25 ps phases of ck. With T_STEP at 3 ps in benches/buffer.py the duty moved by
−0.16% at 5 GHz (tt); 2 ps stays within 0.02% of 1 ps at tt and ss_cold.

| bench, corner | before (1 ps, first cut) | after |
|---|---|---|
| `buffer` tt, duty_pct over 30 seeds | 49.15 .. 50.01% | 49.12 .. 49.99% |
| `buffer` ss_cold, duty_pct over 30 seeds | 48.92 .. 50.02% | 48.93 .. 50.04% |
| `buffer`, time points a run | 4.7k | 1.37k |
| `selector` tt, min_pulse_ps | 99.06 .. 99.18 ps | 98.91 .. 98.99 ps |
| `selector` ss_cold, min_pulse_ps | 98.87 .. 99.01 ps | 99.06 .. 99.18 ps |
| `selector`, time points | 100.8k | 26k |

The after figures are `signoff sim signoff/akerin.toml buffer --corner tt` (and `ss_cold`, and the
same for `selector`) on the 190-device selector; the seeds draw other devices than before, since the
netlist's order changed. Allowances: buffer 31 × 1.37k × 242 × 23 µs = 3.9 min, selector
26k × 242 × 23 µs = 2.4 min. The planted selector fault still reads 25.3 ps at tt and 29.6 ps at
ss_cold on a VCO-to-bypass handover.
