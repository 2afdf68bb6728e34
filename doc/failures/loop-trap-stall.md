# Loop bench: trap stalled at ff_cold with a 4 ps maximum step

**Run:** `signoff run signoff/akerin.toml` in a clean clone, 2026-12-21 22:09, bench `loop` at ff_cold
(schematic, the first open-loop run of the whole loop).

**What happened:** "Timestep too small; time = 2.486e-09, timestep = 5e-24: trouble with node en",
ngspice exit 1; the bench printed no figure at ff_cold. The same deck ran at tt, ss_hot and ff_hot.

**Cause:** the same stall as the VCO bench's (see the note on the VCO bench's trap stall): at ff_cold, trap integration with a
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

## The resumed runs at a longer step

**Run:** copies of the CI run's loop_open and loop_tr decks at ff_cold, then `signoff sim signoff/akerin.toml
loop --corner ff_cold` with 3 ps and with 2.5 ps (schematic).

**What happened:** once the open-loop run started from the settled bias and the step run from the
open-loop state, 3 ps ran through at ff_cold but 4 ps still stalled 0.47 ns into the step run ("trouble
with node en"). A 20 fF capacitor on en, or on every control net, moved the stall to 1.0 ns or to
sel_vco; Gear at 4 ps stalled at 65 ps. At 3 ps the run finished, but the agreement moved by 1.2 points.

**Cause:** the ring's frequency depends on the largest step. The open-loop ring at ff_cold sits 0.303%
below its target at 2 ps, 0.351% at 2.5 ps and 0.407% at 3 ps, so the step grows and the start voltage's
correction grows with it.

**Fix:** both transistor runs take 2.5 ps (T_MAX). The step run went from 31.5k to 25.2k steps at
ff_cold and from 33.1k to 26.5k at tt.

| ff_cold, before the step fix | 2 ps | 3 ps | 2.5 ps |
|---|---|---|---|
| phase_error_ps | 15.89 | 15.31 | 15.93 |
| power_mw | 2.2925 | 2.2953 | 2.2938 |
| agreement_pct | 3.95 | 5.17 | 4.06 |
| measured step (ps) | 107.9 | 110.9 | 109.2 |
