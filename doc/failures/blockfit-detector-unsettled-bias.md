# Model fit: the detector run was clocked before the bias had settled

**Run:** the model bench's detector fit (`benches/fit_detector.sp`, akerin/blockfit.py) at every
corner on commit f69151b, run alone from the bench's own case files, while cutting its length. Schematic.

**What was seen:** the run ramps the supply over 2 ns and clocks seven 3.2 ns cycles from 6 ns, all at
the 5 ps step, 5.8k steps. At tt, ref to up read 29.8 ps in the first two cycles and 28.4 to 28.7 ps
from the third (15.6 ns) on. Started at 16 ns or later, every cycle after the first read within 0.05 ps
of a run started at 40 ns. The fitted t_up at ss_cold was 29.35 ps against 28.39 ps settled, so the
detector's skew read 1.35 ps instead of 0.37 ps.

**Cause:** the bias block is still starting 6 ns after the ramp, and the pump's switch nodes, which
load up and dn, follow it. The fit's median and means took in cycles from that start.

**Fix:** two runs of the same deck. A power-up with the clocks low runs to 30 ns at a 25 ps step and
writes every node. The clocked run holds those nodes in its operating point and clocks the same seven
cycles at 1 GHz from 1 ns, at the 5 ps step. The steps fall from 5.8k to 1.2k plus 1.75k, and the runs
from 19.3 s to 10.4 s of CPU (tt, one run at a time on a machine loaded 5 to 7), and to 7.8 s of wall
time in the model bench once the cells' parallel units were merged. At ss_cold a 20 ns power-up left
t_rst 0.4 ps short of a 100 ns one, and 30 ns came within 0.05 ps.

The power-up first ran at 50 ps and at 40 ps and stopped at 1.2 ns on "timestep too small, trouble with
node en" in the supply ramp (tt); 25 ps runs at every corner.

Clocking at 1 GHz rather than 312.5 MHz reads the settled delays about 0.15 ps lower (tt): the pump's
switch nodes recover less between pulses. Fitted values before and after (ps):

| corner | t_up | t_dn | t_rst | t_edge | t_on |
|---|---|---|---|---|---|
| tt | 23.91 / 23.77 | 23.18 / 23.13 | 16.77 / 17.16 | 9.52 / 9.49 | 42.31 / 42.61 |
| ss_hot | 32.71 / 32.59 | 32.15 / 32.07 | 21.78 / 21.96 | 10.18 / 10.14 | 56.21 / 56.29 |
| ss_cold | 29.35 / 28.39 | 28.00 / 28.01 | 17.53 / 18.46 | 9.36 / 9.18 | 48.20 / 48.66 |
| ff_hot | 22.22 / 22.17 | 21.95 / 21.89 | 14.72 / 14.77 | 7.68 / 7.78 | 38.80 / 38.80 |
| ff_cold | 18.34 / 18.37 | 18.06 / 18.11 | 14.01 / 14.32 | 7.91 / 7.78 | 34.21 / 34.56 |

The model bench's figures moved by under 0.02 of their margins at tt and ss_hot (model-bench-cost.md).
