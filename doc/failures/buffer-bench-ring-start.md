# buffer: the bench with the ring failed seven ways before its first full runs

**Run:** `signoff sim signoff/akerin.toml buffer --corner tt`, schematic, while the bench was built on
the ring (bias, VCO, prescaler, selector and buffer on transistors).

| failure | cause | fix |
|---|---|---|
| nominal run at tt: `singular matrix: check nodes xvco.pbl and vdd#branch`, then gmin stepping found the operating point | the run solved every VCO node but the ring's with en = 1, and Newton's first try met the amplifiers' PMOS bias diode pbl | pbl held at its power-up value with the ring nodes |
| nominal run at ss_cold, with pbl held: `singular matrix: check nodes xvco.ckb and vdd#branch` | the same, at the restorer's output | the run solves only the nodes that en and the band move (enb, the band switches, the V-to-I and pd) and holds every other node at its power-up value |
| seed 4009 at 3.75 GHz, pbl solved in the seeds' runs: `singular matrix: check node xvco.pbl` | the same node, now in a seed's operating point | a seed's run holds pbl at the nominal run's state and solves only the V-to-I and the diodes |
| seed 4000 at 5 GHz: `singular matrix: check nodes n.xvco.nps4b#t and vdd#branch` | a device's internal node in the first Newton step | the runs allow it under the project's rule (spice.SINGULAR_AT_OP, then spice.check_op_log) |
| seed 4011 at 3.75 GHz: one rising crossing in the window | at the nominal band and vctrl the seeded rings ran at periods of 211 to 283 ps against 266.7 ps, and a window of two nominal periods from a point of arbitrary phase can hold one rise | a seed's run starts from the nominal run's state at the pin's last rising edge and reads 0.6 to 2.9 nominal periods, which holds a whole period for a ring up to 45% slow |

| power-up at ss_cold: `Timestep too small; time = 1.1446e-09 ... trouble with node "en"` | trap stalled in the 2 ns supply ramp at the ring table's 50 ps maximum step | the power-up takes a 40 ps step; it keeps 120 ns, because at 100 ns I0 still moved 0.20% over the last 30 ns at ss_cold |
| power-up at ff_cold, at 40 ps: `Timestep too small; time = 9.346e-10 ... trouble with node "en"` | the same stall in the 2 ns ramp | the supply ramps over 4 ns; the power-up then passes at all five corners at 40 ps (a 25 ps step with the 2 ns ramp also passed at ff_cold) |

The seeds' frequency spread is the V-to-I copy and the diode-to-starver mirrors: the bench keeps each
seed at the nominal band and vctrl, where the loop would retune it. The nominal duty moves by 0.12%
from 3.75 to 5.0 GHz, so a seed read up to 26% off its target moves by under 0.1%.
