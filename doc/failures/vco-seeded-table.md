# vco: the seeded ring table failed four times before its first full run

**Run:** `make band-margin-seeded` (`signoff sim signoff/akerin.toml vco --corner ss_hot` with
AKERIN_VCO_SEEDS=30), schematic, bands 6 and 7 at 0.20 V, vmid and 0.45 V for each of 30 seeds.

| failure | cause | fix |
|---|---|---|
| seed 5005: `2 ck edges in the window at 2.396 ns: settling needs two whole periods` | the seeded ring ran band 6 at 0.20 V at 2.92 GHz (period 342 ps), under the table's lower bound of 3.46 GHz, which sizes each window for three rising edges | the seeded tables' windows are 1.5 times longer (vcochar.measure's slow) |
| seed 5015: `Timestep too small; time = 2.475e-09 ... trouble with node "en"` in the power-up | trap stalled just after the 2 ns supply ramp at the power-up's 50 ps maximum step | the seeded power-ups take a 40 ps maximum step (25 and 40 ps both pass for seed 5015) |
| seed 5017: `singular matrix: check node n.xvco.nxr#t` in the table run's operating point, then gmin stepping found it | a device's internal node during the operating point's search | the table run allows it under the project's rule (spice.SINGULAR_AT_OP, then spice.check_op_log), as the buffer and detector benches do |
| seed 5029: `the bias block was still moving at the end of the power-up: I0 by 0.308%` | the seeded bias block (I0 = 68 uA for this seed) settles more slowly than the nominal one, which the 120 ns power-up was sized for | the seeded power-ups run 160 ns, after which seed 5029's I0 is flat to 0.005% over the last 30 ns |

The seeds ran band 6 at 0.20 V at 2.92 to 3.95 GHz against 3.68 GHz nominal, a spread of the
V-to-I copy and the diode-to-starver mirrors that the band search and the loop absorb, but that the
nominal table's windows do not.
