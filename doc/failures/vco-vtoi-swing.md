# VCO: the V-to-I lost its gain at the ends of the control range

Runs: `signoff sim dev/bias-vco.toml vco` at tt, ss_hot, ff_hot (2026-12-21 20:14..20:36), then a DC probe
of the V-to-I (vctrl swept 0.10..0.55 V, error = v(vr) - vctrl) at ss_cold, ss_hot
and ff_hot, 20:49..20:52; schematic.

Seen: the tuning curves flattened below 0.20 V (tt band 7: +7% from 0.15 to 0.20 V where f proportional to
(vctrl + V0) gives +17%; ff_hot +2%). The probe showed why: at ff_hot v(vr) stood 55 mV above vctrl at
0.20 V and 96 mV at 0.15 V, with the amplifier output g pinned at 0.457 V.

Cause: at low vctrl the PMOS input half must hold g near vdd - Vsg(Mvi). With 16-fin Mvi/Mvc the needed Vsg
at 13..27 uA (ff) was only 0.26..0.28 V, so g had to sit at 0.46 V, above what the PMOS pair's tail node
(vctrl + Vsg of a 4-fin input at 2 uA) allows: the output device went into triode and the gain collapsed.
At the other end (0.5 V, ss_cold) g must fall to ~0.22 V, the NMOS half's floor. The window for g between
the two halves was about 0.15 V wide; the corners need about 0.25 V.

Fix: input pairs 1 fin at l = 40n with 8 uA tails (4 uA a side: higher Vgs widens g's window on both
sides, and l = 40n raises the gain), mirror loads 4 fins, Mvi = Mvc = 10 fins (g moves into the window),
Cc = 80 fF. Probe after the fix (ff_hot): 23.6 mV at 0.20 V, 1.1 mV at 0.35 V, -4.8 mV at 0.45 V; ss_cold
within 0.5..5.5 mV over 0.20..0.45 V. What remains is a loop gain of about 11 (a Kvco some 9% under
1/R_deg at ss_hot and ff_hot) and compression outside 0.20..0.45 V; the tuning table, and so the model,
carries it. A second gain stage would remove it at the cost of another pole in the V-to-I.
