# VCO bench: trap stalled at ff_cold with a 3 ps maximum step

Run: `signoff sim dev/bias-vco.toml vco --corner ff_cold`, 2026-12-21 20:37..20:41 (three attempts).

Seen: "Timestep too small; time = 51.8 ns (then 38.3 ns, 24.1 ns), timestep = 3.75e-24: trouble with node
en"; ngspice exit 1, the bench exited 1 and printed no figure. tt, ss_hot and ff_hot had run with the
same deck.

Cause: the sweep had been sped up by raising the maximum time step from 2 ps to 3 ps. At ff_cold the trap
integration then stalled mid-oscillation (no breakpoint near), reported at the VCO's en node, a node of
gate capacitance behind 1 kOhm. Adding 1 fF and then 20 fF of wire on the driven control nodes did not
help; the same deck with a 2 ps maximum step ran through.

Fix: MAX_STEP_S = 2 ps in akerin/vcochar.py (50 steps a cycle up to 10 GHz). The 20 fF of wire on the
control nodes stays (a logic output's wire is of that order). The cost is about 1.5x in steps.

A later attempt on the coarse table (tt, the 5.5x VCO, prescaler as the only real load) with a 4 ps
ceiling and `.options chgtol=1e-16`, which cured a similar stall in the detector's deck, stalled the
same way at 2.1 ns ("trouble with node en"). The ceiling stays at 2 ps.
