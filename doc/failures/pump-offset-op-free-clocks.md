# Pump bench: the offset runs' operating point with ref and fb left free

**Run:** `signoff sim signoff/akerin.toml pump --corner ss_cold --at vdd=0.735` and
`signoff sim signoff/akerin.toml pump --corner ff_hot --at vdd=0.665` (schematic).

**What happened:** at ss_cold and 0.735 V, pump-code3-offset stopped at t = 67 fs on "Timestep too
small ... trouble with node en". Its operating point had ref at 0.785 V, 50 mV above the supply, with the
ref inverter's input at vdd, and 6.2e6 A in the supply source. At ff_hot and 0.665 V, pump-code7-offset
printed "singular matrix: check nodes n.xpfd.ndq_p3#t and xpfd.qdb" at its operating point. Dynamic gmin
stepping then found it and the run went through, but the offset and ripple runs allow no singular
matrix, so the bench stopped. The bench gave no spur at either crossing.

**Cause:** the offset and ripple runs hold every node at its power-up value except the nodes of the
sources and controls that they set, and that list also held out ref and fb, the outputs of the clock
inverters. Their inputs (rs, fs) sit at vdd at the power-up's end and at each run's start, so nothing
moves them at t = 0. With every node of the detector held but its two inputs, Newton converged on a
false point at ss_cold (ref above the supply, 6e6 A in the supply), and at ff_hot it met a singular
pivot in the detector. On copies of the failing decks cut to 2 ns, holding
ref and fb ran both with no warning. Leaving vmid free also cured ss_cold, and `gmin=1e-15` did not.

**Fix:** start_state in benches/pump.py holds ref and fb at their power-up values too.

| pump bench | before | after |
|---|---|---|
| ss_cold, 0.735 V | stopped in pump-code3-offset | spur_dbc -106.36 to -89.64 (6 values), lock offsets +0.40 to +1.36 ps |
| ff_hot, 0.665 V | stopped in pump-code7-offset | spur_dbc -96.07 to -84.20 (6 values), lock offsets -1.57 to +3.63 ps |
| ff_hot, 0.665 V, code 3 | -93.58, -89.06, -84.19 dBc | -93.61, -89.06, -84.20 dBc |
| tt, kvco_ghz_per_v | 11.6585, 11.8933, 12.7403 | unchanged |
| tt, code 3 spur_dbc | -99.45, -95.23, -83.14 | -102.95, -95.23, -83.14 |
| tt, code 7 spur_dbc | -105.47, -93.03, -85.76 | -117.59, -91.21, -85.76 |

At tt the operating point moved by 7 nV at ref and fb and by nothing visible elsewhere. The worst spur at
each code (0.45 V) moved by 0.003 dB, but the ripples under 1.5 µV moved by up to 0.27 µV, which is 12 dB
at 0.20 V with code 7 (0.29 to 0.07 µV). These follow the lock offsets, which moved by up to 0.03 ps
(code 7 at 0.20 V, -0.168 to -0.139 ps): 0.03 ps of code 7's 32 µA onto C2 is about 1.4 µV. The offsets
carry a numerical floor of that order. The code 7 offset deck at tt from before this change, run again
with ref and fb held at its own solved values, which leaves every printed node voltage of the operating
point as it was, moved the offset at 0.45 V by 0.013 ps (1.714 to 1.728 ps). A change to this run's start
therefore cannot keep the ripples under about 1.5 µV within 0.1 dB, and those ripples lie 8 to 34 dB
under the worst spur. The pump page's tt rows, from an earlier commit, give 0.44 and 0.41 µV at 0.20 V
(codes 3 and 7), against 0.57 and 0.29 µV before this change and 0.38 and 0.07 µV after it.
