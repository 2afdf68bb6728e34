# Dump bench: seeded runs that start from 0 V or from a guessed operating point

**Run:** the first cuts of dev/pump_dump.py at ss_cold, 30 seeds of 12 mV delvtrand, schematic.

**What failed:** from 0 V with uic, as akerin.pumpchar's current table starts, the bias of seeds 7310
and 7315 had not started after 60 ns (iu_cp at 0.06 V at 40 ns, the pump's up current 0.06 uA), and seed
7323 stopped on "timestep too small ... trouble with node en" at 0.7 ns in the supply ramp. From the
operating point with the nominal power-up's voltages as .nodeset, the nominal cells and seeds 7304 and
7327 found no operating point (gmin and source stepping failed).

**Cause:** the bias's enable delay and gate filter make its start from 0 V slow and seed-dependent at
-40 C, and the kit's model has no voltage limiting, so Newton does not always settle from a guess.

**Fix:** the bench powers up the nominal cells once (150 ns, hold high for the first 100 ns, the
enable delay started at vdd) and starts every seed from that state: the operating point holds every
node there by .ic and solves only the devices' inner nodes, and hold stays high for the first 30 ns, so
that the gate filter follows the seed's own amplifier before the first level at 60 ns. Each seed
checks that up and dn are at least half the nominal cells' currents. All 30 seeds ran, 6 s each.
