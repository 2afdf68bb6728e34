# Loop bench: trap stalled at ff_cold with a 4 ps maximum step

**Run:** `signoff run signoff/akerin.toml` in a clean clone, 2026-12-21 22:09, bench `loop` at ff_cold
(schematic, the first open-loop run of the whole loop).

**What happened:** "Timestep too small; time = 2.486e-09, timestep = 5e-24: trouble with node en",
ngspice exit 1; the bench printed no figure at ff_cold. The same deck ran at tt, ss_hot and ff_hot.

**Cause:** the same stall as the VCO bench's (vco-trap-stall.md): at ff_cold, trap integration with a
4 ps maximum step stalls while the bias and ring start, reported at en, a gate-only node behind the
1 kOhm source. Tried on copies of the failing deck, each still stalling: Gear integration, reltol =
1e-4, trtol = 1, xmu = 0.4 (trap damping), gmin = 1e-13, 1 fF and 0.15 fF on every control net, and
100 Ohm sources. A 2 ps maximum step ran the deck through.

**Fix:** the loop bench's transistor runs use a 2 ps maximum step (T_MAX in benches/loop.py), at the
cost of a longer run at every corner.

**Also seen at ss_cold in the same run:** the bench stopped on "Warning: singular matrix" printed
during true-gmin stepping of the operating point, which then finished by the transient op. The runner
(akerin/spice.py) had listed that warning as fatal; it no longer does: a run that does fail still
reports "Timestep too small" or "simulation(s) aborted", which stay fatal.
