# buffer: the bench with the ring failed three ways before its first full run

**Run:** `signoff sim signoff/akerin.toml buffer --corner tt`, schematic, while the bench was built on
the ring (bias, VCO, prescaler, selector and buffer on transistors).

| failure | cause | fix |
|---|---|---|
| nominal run: `singular matrix: check nodes xvco.pbl and vdd#branch`, then gmin stepping found the operating point | the run solves the VCO's nodes with en = 1, and Newton's first try met the amplifiers' PMOS bias diode pbl | pbl is held at its power-up value with the ring nodes: vbn sets it, and en does not move it |
| seed 4000 at 5 GHz: `singular matrix: check nodes n.xvco.nps4b#t and vdd#branch` | a device's internal node in the first Newton step | the runs allow it under the project's rule (spice.SINGULAR_AT_OP, then spice.check_op_log) |
| seed 4011 at 3.75 GHz: one rising crossing in the window | at the nominal band and vctrl the seeded rings ran at periods of 211 to 283 ps against 266.7 ps, and a window of two nominal periods from a point of arbitrary phase can hold one rise | a seed's run starts from the nominal run's state at the pin's last rising edge and reads 0.6 to 3.0 nominal periods, which holds a whole period for a ring up to 45% slow |

The seeds' frequency spread is the V-to-I copy and the diode-to-starver mirrors: the bench keeps each
seed at the nominal band and vctrl, where the loop would retune it. The nominal duty moves by 0.12%
from 3.75 to 5.0 GHz, so a seed read up to 26% off its target moves by under 0.1%.
