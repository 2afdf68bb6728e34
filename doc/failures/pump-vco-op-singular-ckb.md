# Pump bench: the VCO run's operating point met a singular matrix at xvco.ckb

**Run:** `signoff sim signoff/akerin.toml pump --corner ss_cold --at rspread=0.8 --at cspread=0.8`
(schematic), run pump-vco, the measured VCO run that starts from the parked power-up's nodes.

**What happened:** "Warning: singular matrix: check nodes xvco.ckb and vdd#branch" at the operating
point. Dynamic gmin stepping then found it and the run went through, but the bench stopped, because the
run allows a singular matrix only at a device's internal node (n.<instance>#t). At ff_cold with R and C
at x1.2 the same run had met it at n.xvco.nxr#t, which is allowed.

**Cause:** the run holds the bias, the loads and the ring where the power-up left them and solves the
VCO's other nodes with the ring on. Newton's first try starts those nodes from zero, and the matrix it
builds there is singular. Which node is named depends on the corner. Holding ckb at its power-up value on
a copy of the failing deck (cut to 1 ns) only moved the warning to xvco.pbl and vctrl.

**Fix:** the VCO's solved nodes (its own nodes but the ring's) get their power-up values as a `.nodeset`
(vco_guesses in benches/pump.py), as the buffer bench's seeds do. The operating point still steps gmin,
because the control path moves far from its parked values, but none of the VCO's nodes starts from
zero. The other solved nodes (ven, iu_b, iu_vco) each sit on a resistor or a source. The cut copy ran
with no warning in 8.0 s (8.3 s before).

| pump bench | before | after |
|---|---|---|
| ss_cold, R and C x0.8 | stopped in pump-vco | kvco_ghz_per_v 14.14, 12.16, 9.88; spur_dbc -89.11 to -81.93 (6 values) |
| ff_cold, R and C x1.2 | ran, n.xvco.nxr#t at the operating point | ran, the same line; kvco_ghz_per_v 9.88, 10.40, 10.90; spur_dbc -102.64 to -91.17 |
| tt, kvco_ghz_per_v | 11.6585, 11.8933, 12.7403 | 11.6585, 11.8933, 12.7403 |
| ss_cold at 0.735 V and ff_hot at 0.665 V, kvco_ghz_per_v | 10.7505, 10.7173, 11.1084 and 11.61, 12.8601, 13.043 | the same |

At tt the run still steps gmin, and still prints the allowed line at n.xvco.nxr#t.
