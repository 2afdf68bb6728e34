# Pump bench: 5.0 to 6.4 minutes a corner against a 2.5-minute aim

**Run:** `signoff sim signoff/akerin.toml pump --corner tt` and `--corner ff_hot` on f69151b (before)
and f13687f (after), and each piece of the bench (the VCO run, a code's power-up, forced run and free
run) rerun alone from copies of the bench's functions, one run at a time on the shared machine,
2026-12-23. Schematic. Step counts are the runs' table rows, and ngspice's rusage for the power-ups.

**Before:** 232 s at tt (load 1.4 rising to 7.1) and 259 s at ff_hot (load 4.6 to 7.5), against 137 s at
ff_hot after (load 5.8 to 6.5). The VCO run took half of it: 15.2k steps at a 1 ps maximum step, the
first 5 ns only for band 7's capacitor plates to settle, with ck loaded by the whole 190-device
selector. Each code's forced run took ten cycles (a warm-up and three offsets a level) and its free run
twelve (four a level, two measured). A cycle costs about 1.8 s, and each of a code's four 30 ns gaps
about 3 s, since its 300 steps at the 100 ps ceiling cost as much as the edges' steps.

**Fix:**

- The VCO run takes the ring table's 2 ps step and its ck stage of the selector in bypass. Band 7
  read the same within 1e-5 with either load at tt, because ck reaches the ring through two inverters.
- Band 7's plates start 80 mV under their ring node, where the ring's swing leaves them (about
  −0.1 V at the bottom of the swing at ss_hot and ff_hot), and the ring runs 1 ns before the first
  level's settling instead of 5 ns. At ss_hot the plates' swing then holds its level from the first
  nanosecond on.
- The forced run takes two offsets a level, +10 ps and then 0 ps. The chord from 0 to +10 ps is the
  segment that the three offsets used whenever the lock offset is positive.
- The free run takes two forced warm-up cycles and then one free cycle a level, measured from 0.4 ns
  after the forcing lets go. Over the old runs, that cycle read within 3% of the later ones at vmid
  and 0.45 V. At 0.20 V the pump's charge still moves after pump_en, so the warm-ups put the measured
  cycle third after pump_en, where the forced run's 0 ps cycle is.

| at tt | before | after |
|---|---|---|
| VCO run, steps | 15.2k at 1 ps, 536 devices | 5.6k at 2 ps, 380 devices |
| forced run, steps (code 3) | 2,641 | 2,028 |
| free run, steps (code 3) | 3,074 | 1,798 |
| bench | 232 s | 131 s (load 6.5 to 5.8), 122 s (load 4.6 to 5.1) |

**What did not work:**

- Offsets of +5 ps and 0 ps. The chord from 0 to 5 ps read the lock offset at 0.45 V 0.05 ps low at tt
  (1.686 against 1.740 ps, code 3), and the free run then carried −0.72 aC a cycle, against +0.08 aC
  at the old offset. The net charge of a free cycle was taken from vctrl with C2 and R1.
- Gaps of 20 ns. At ss_hot, code 7, the step to 0.45 V still draws 1.8 nA from the forcing at 20 ns
  (0.25 nA at 25 ns, 0.003 nA at 29 ns). At tt the free run's charge moved by 0.4 aC from one cycle to
  the next after a 20 ns gap, against 0.02 aC after 30 ns. The gaps stay at 30 ns.
- A shorter ring start without the plates' start. With the first window at 3 ns, Kvco at 0.20 V read
  3.9% low at ss_hot (8.72 against 9.06 GHz/V).
- A shorter power-up of the VCO run. At ss_cold I0 still moves by 0.28% from 60 to 90 ns, against the
  0.1% the power-up's check allows, so it stays at 120 ns.

**Figures before and after** (`pump` bench, schematic):

| corner | figure | before | after |
|---|---|---|---|
| tt | kvco_ghz_per_v | 12.18, 12.11, 12.96 | 12.16, 12.02, 12.88 |
| tt | ripple_uv, code 3 | 0.37, 0.92, 3.42 | 0.56, 0.95, 3.46 |
| tt | ripple_uv, code 7 | 0.34, 1.17, 2.51 | 0.26, 1.41, 2.53 |
| tt | spur_dbc, code 3 | −102.76, −95.00, −82.99 | −99.27, −94.76, −82.95 |
| tt | spur_dbc, code 7 | −103.45, −92.87, −85.69 | −106.07, −91.33, −85.65 |
| ff_hot | kvco_ghz_per_v | 9.60, 13.25, 14.47 | 9.61, 13.09, 14.33 |
| ff_hot | ripple_uv, code 3 | 2.22, 1.19, 3.34 | 2.11, 1.20, 3.35 |
| ff_hot | ripple_uv, code 7 | 1.76, 1.18, 2.88 | 1.14, 1.21, 2.90 |
| ff_hot | spur_dbc, code 3 | −89.35, −91.93, −82.22 | −89.78, −92.00, −82.28 |
| ff_hot | spur_dbc, code 7 | −91.38, −92.01, −83.53 | −95.10, −91.96, −83.53 |

Every spur moved by less than a tenth of its own margin to −35 dBc. The largest moves are those of the
ripples under about 1.5 µV, which follow the lock offsets, as the note on the offset runs' operating
point found. At ff_hot, code 7, 0.20 V the lock offset moved from −2.345 to −2.239 ps, and the free
run's net charge a cycle went from −3.0 aC to +1.3 aC, so the new offset lies nearer the free run's own
lock.
