# Jitter: the VCO and its control chain at three times the current

This is the third recorded attempt on the stretch row jitter_stretch (4 ps); the control chain's noise
and the amplifier loads' noise are the first two.

**Run:** `signoff sim signoff/akerin.toml model --corner C` at the five corners (model loop with the
schematic's noise sources from the noise budget at every ratio's lock point), at ss_hot as
`make phase-noise`; the vco bench at the five corners and the loop, loopgain, pump, hold, buffer,
selector and selstop benches at tt on the scaled VCO.

**Before** (commit b1184ef, ss_hot): jitter_ps was 4.60, 4.41, 4.89, 4.60 and 4.41 ps at N = 12 to 16,
against the 4 ps stretch row. At N = 14 the shares were Mvi and Mvc 2.07 ps, the NMOS diode Nd 2.06,
the filter resistor 1.78, the V-to-I amplifier 1.67, the pump 1.53, Nmp and Npd 1.46, the starvers
1.09, VCO control other 1.06, the I0 mirror 1.03, R_deg 1.03 and the inverters 0.57. The VCO's own
sources held about 72% of the jitter power.

**Cause:** each device of the V-to-I, its amplifier, the diodes, the copies and the ring adds a noise
current that scales with its gm, while the ring's frequency follows the total current. At a fixed
gm/I, k times every current and width divides each source's share of the jitter power by k and
leaves V0, Kvco/f and the V-to-I's pole where they were. The loop power had room: 1.89 mW against
13 mW.

**What changed:** every width of the VCO's amplifier, V-to-I, diodes, copies, starvers, inverters,
band switches and disable devices is three times what it was, the band capacitors and Cc are three
times, R_deg and the source resistors a third, and the bias block's I0 mirror gives 66 I_u (Npvc
66 fins a unit, Rsvc 303 Ohm). The fixed load went from 3 to 10.3 fF a node, because the wire on a
ring node does not scale, so that band 7 sits where it sat. The restorer and the ck driver see the same
load and are unchanged. The benches that hang the VCO's diode on iu_vco (the pump's, the detector's
fit, the hold fit, the loop's settling decks, the pump noise deck and the dev bias decks) carry three
times its fins, and the kick and the control steps of the noise bench grow with the ring (3 fC,
9 uA).

| ss_hot, model with the schematic's noise sources | before | after |
|---|---|---|
| jitter_ps, worst ratio | 4.89 ps (N = 14) | 3.39 ps (N = 14) |
| jitter_ps, N = 12 to 16 | 4.41 to 4.89 ps | 3.11 to 3.39 ps |
| filter resistor, pump at N = 14 | 1.78, 1.53 ps | 1.77, 1.52 ps |
| Mvi and Mvc, Nd at N = 14 | 2.07, 2.06 ps | 1.20, 1.19 ps |
| V-to-I amplifier, Nmp and Npd at N = 14 | 1.67, 1.46 ps | 0.96, 0.81 ps |

The after column includes the chain's settling fix (failure note on the chain's base window); on the
scaled VCO that fix alone moved the worst ratio from 3.382 to 3.392 ps at ss_hot and from 2.596 to
2.615 ps at tt.

| scaled VCO | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| jitter_ps, worst ratio (model) | 2.62 | 3.39 | 2.95 | 2.36 | 2.02 |
| bandwidth, least (MHz) | 7.31 | 7.09 | 7.16 | 7.19 | 7.52 |
| phase margin, least (deg) | 61.4 | 60.7 | 61.0 | 61.4 | 61.8 |
| f_low / f_high (GHz, vco) | 1.673 / 8.387 | 1.260 / 7.197 | 1.223 / 7.524 | 2.361 / 9.078 | 2.304 / 9.501 |
| least DR-2 margin (vco) | +6.24% | +2.55% | +1.64% | +4.81% | +5.44% |

At tt the loop bench reads 5.02 mW (row power, 13 mW), the lock at 8.27 ps (30 ps) and the model's
agreement at 7.46% (20%); loopgain 7.47 MHz and 64.5 degrees, ref_spur −83.0 dBc, hold_settle
0.69 mV, handover 99.0 ps and handover_stopped 99.1 ps.

**Result:** jitter_stretch is met at every corner, with 0.61 ps of margin at ss_hot. The filter
resistor and the pump are now the largest shares; the next cut would be a lower R with the zero held
by a larger C1, or more pump current with R lowered to keep the bandwidth. The price is power: the
VCO takes 5.09 mW at the table point nearest 5 GHz (tt), against 1.70 mW.
