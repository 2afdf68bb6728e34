# Pump bench: merged units moved the small ripples by up to 13%

**Run:** `signoff sim signoff/akerin.toml pump --corner tt` and `--corner ff_hot` on 97af118 (full
cells) and with the merge alone (f85a8da with the VCO's power-up at 50 ps), on the shared machine
(load 5.0 to 8.2). Code 7's power-up, forced run and free run were then rerun alone from copies of
the bench's functions at reltol = 1e-5, once with the full cells and once merged, at tt and ff_hot.
Schematic.

**Seen:** The merge was expected to leave every figure within about 1e-4. Kvco did (within 1e-6), and
so did the worst spur of each corner (within 0.02 dB). The ripples under 1.5 µV did not: code 7 at
vmid moved from 1.41 to 1.22 µV at tt, and code 7 at 0.20 V from 1.14 to 0.99 µV at ff_hot, which
moves those spurs by 1.2 dB. The ripples over 2 µV moved by at most 0.3%.

**Cause:** The merge is exact for the circuit but not for ngspice's step control. A merged instance
carries m times a unit's charge and current, while each device's truncation-error and convergence
checks add a fixed absolute tolerance (chgtol, abstol) to the relative one, so the merged instance is
checked differently from its units. The runs then take slightly different time points (2,038 against
2,028 in code 7's forced run at tt). A ripple under 1.5 µV is about 1 aC a cycle on C2, which is the
floor of the runs at reltol = 1e-4, as the pump bench cost note found for the lock offsets.

**Fix:** The circuit and the bench's steps are unchanged. The merge was checked where that floor is
lower. At reltol = 1e-5 the full and the merged cells agree within 0.06% on every ripple over 0.9 µV,
and on the lock offsets within 0.002 ps.

| code 7 ripple at 0.20 V / vmid / 0.45 V (µV) | full, reltol 1e-4 | merged, reltol 1e-4 | full, reltol 1e-5 | merged, reltol 1e-5 |
|---|---|---|---|---|
| tt | 0.256 / 1.410 / 2.532 | 0.252 / 1.222 / 2.532 | 0.080 / 1.0432 / 2.5137 | 0.097 / 1.0428 / 2.5142 |
| ff_hot | 1.143 / 1.206 / 2.903 | 0.990 / 1.208 / 2.902 | 0.9693 / 1.1533 / 2.9349 | 0.9691 / 1.1526 / 2.9333 |

The 0.1 µV ripple at tt and 0.20 V is a spur under −110 dBc, and it stays at the floor at either
tolerance. Every spur moved by less than a tenth of its margin to −35 dBc. The bench stays at
reltol = 1e-4, since at 1e-5 a code's three runs take about 1.4 times as long.
