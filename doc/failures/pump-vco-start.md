# Pump bench's VCO run from a plain operating point

**Run:** `signoff sim signoff/akerin.toml pump --corner tt`, schematic, with the VCO run's power-up ramp
and uic replaced by a DC operating point.

**Cause:** the VCO run spent 55 ns powering up the bias block from 0 V with uic before the ring was
enabled (217 s of the bench's 361 s at tt). A plain DC operating point of the same deck failed at tt
("Transient op failed, timestep too small", trouble with node en).

**Fix:** the VCO run takes the ring table's start. A power-up run with the ring parked (uic, 50 ps step,
120 ns) is checked for I0 and a flat tail and writes its nodes; the measured run holds those nodes by
.ic, releases the ring at t = 0 and checks I0 again. The run took 151 s at tt (bench 249 s) and 206 s at
ff_cold (bench 320 s). Kvco moved by at most 0.7% and spur_dbc by at most 0.06 dB at tt, ss_cold and
ff_cold.
