# Noise budget: the pump's noise current was an assumed gm/I

**Runs:** `signoff sim signoff/akerin.toml model --corner ss_hot` (schematic noise sources, model loop)
before the change (commit 4e02e07, `--out build/sig-phase-noise-before`), after it (an earlier form of this change, whose commit is not kept, with the ratio scaling's change), and with the divider's measured
jitter too (`make phase-noise`, folder build/sig-phase-noise).

**What was assumed:** the pump's current noise in lock was 2 x 4kT·γ·(gm/I)·Icp·d, with gm/I = 10 /V,
γ = 1 and d = t_on·fref, about 1.0e-25 A²/Hz at ss_hot. Nothing in the budget came from the pump
itself.

**Measurement:** the pump bench (`benches/noise_pump.sp`) holds vctrl at the N = 16 lock point with a
voltage source and reads that source's current through a 1 V/A sense source (Hsense), so .noise gives
the current into vctrl directly. The bias block and the pump run at code 3 with hold low, up and dn
both on, then again both off. The bias block starts from the settled ring bench's nodes, and the run
fails unless I_u lies between 2 and 8 µA. Both runs together take about 6 s a corner.

At ss_hot the on-state current is 7.5 to 8.0e-24 A²/Hz from 0.3 to 4 MHz. Its flicker part reaches
6.4e-22 A²/Hz at 1 kHz, and a second band of up to 2.9e-22 A²/Hz lies between 60 MHz and 1 GHz. Its
largest devices there are the replica amplifier's pairs and loads (Nqn, Nqp, Nql), whose noise moves
vpb above the replica loop's bandwidth. The off-state current is the replica loop's noise through Crx
and the amplifiers' gates on vctrl. It is 1.3e-26 A²/Hz at 1 MHz and rises as f² to 7e-23 A²/Hz at
400 MHz.

**How the budget takes it:** in lock the switched part (on less off) flows only for the reset pulse,
so it is the on-state noise times a pulse train of duty d = 0.0176. Below fref its PSD is d² S_sw(f)
plus each harmonic's band folded down with weight d² sinc²(k·d). White noise alone gives d·S_sw, and
flicker keeps only d². The off-state current adds at full duty. `akerin.noise.pump_current` does
this, and tests/test_noise.py checks it with a white, an off-state, a flicker and a single-harmonic
input. The vpb band folds down from the harmonics of fref, so it sets most of the result.

| ss_hot, N = 16 lock point (0.3527 V) | A²/Hz at 1 MHz |
|---|---|
| assumed gm/I of 10 /V | 1.0e-25 |
| d times the on-state white level | 1.35e-25 |
| switched part with the harmonics folded | 7.90e-25 |
| off state | 1.3e-26 |
| s_icp the budget now uses | 8.05e-25 |

| ss_hot | pump share before | after | jitter_ps before | after | with the divider measured |
|---|---|---|---|---|---|
| N = 16 | 0.294 ps | 1.387 ps | 4.255 | 4.466 | 4.467 |
| N = 12 | 0.307 ps | 1.502 ps | 4.165 | 4.695 (with the ratio scaling's change) | 4.695 |

The N = 16 figures change by the pump alone, because the ring's sources at N = 16 are the same in
both runs. The pump is now the fifth largest source, after the V-to-I's Mvi and Mvc, the diode Nd, the
V-to-I amplifier and the filter resistor.

**Spread over the lock points:** the bench measures the pump at the N = 16 lock point only. The same
pump bench (`akerin.noise.measure_pump`) run with the model bench's ss_hot corner files at the other
ratios' lock points gave s_icp at 1 MHz of 8.48e-25 (0.2824 V), 8.45e-25
(0.3305 V) and 7.53e-25 A²/Hz (0.3719 V). The pump share at a ratio can therefore be up to about 3%
larger than the budget shows.

**Seen on the way:** at 0.3305 V the operating point first met "singular matrix: check nodes
n.xcp.npd02#di" before dynamic gmin stepping found it, once for op and once for .noise. The bench
allows that note only at a device's internal node, and only when a completed search follows each one
(`akerin.noise.check_searches`).

**Left as it is:** the on-state noise is taken from a held DC state, so the switches' own transients in
the 56 ps pulse are not in it. The on and off currents are taken as uncorrelated, although the replica
amplifier drives both.


**Outcome in the product:** not landed in this issue. The commits of this attempt are not kept in the
repository, so its runs can't be repeated from a clone; its figures stand as recorded here. Only the budget's decks
landed. The measured pump noise run finds no operating point at ff_cold (see the note on the pump noise
bench at ff_cold), and the model bench must run at every corner. The budget in CI still uses the assumed
gm/I, which this attempt shows to be optimistic: jitter at ss_hot 4.70 ps with the measured pump against
4.26 ps with the assumed one.

## Second attempt: landed, with the pump bench started from its own power-up

**Runs:** `signoff sim signoff/akerin.toml model --corner C --out build/sig-after-C` on commit eee2505 at
tt, ss_cold, ff_hot and ff_cold, and `make phase-noise` (the model bench at ss_hot, folder
build/sig-phase-noise) on the same commit. The figures before are the model bench on commit 86d9163
at tt and ss_hot (`--out build/sig-before-C`) and CI's model bench on commit 3a4b444 at the other three
corners, which gave the same figures at ss_hot.

**Change:** the pump bench and `akerin.noise.pump_current` came over from the first attempt as they
were, and the budget now takes s_icp from them at every corner, with no assumed gm/I left. The bench
starts each state from a 3 ns power-up of its own deck, which the note on the pump noise bench at
ff_cold describes. The ratio scaling and the divider's measurement stay out (see their notes).

**Result:** the pump's share of the jitter grows 3.9 to 5.8 times at the five corners. It is now the
fourth largest share at ss_hot, N = 16 (1.44 ps), after the V-to-I's Mvi and Mvc (1.90 ps), the diode
Nd (1.82 ps) and the filter resistor (1.70 ps). No other printed figure of the model bench moved by
more than 1e-3 of its value.

| Corner | s_icp at 1 MHz | Pump share before | after | jitter_ps before | after | Worst ratio |
|---|---|---|---|---|---|---|
| tt | 8.54e-25 A²/Hz | 0.210 ps | 1.017 ps | 3.381 | 3.524 | N = 16 |
| ss_hot | 8.08e-25 A²/Hz | 0.300 ps | 1.438 ps | 4.181 | 4.411 | N = 16 |
| ss_cold | 7.13e-25 A²/Hz | 0.216 ps | 1.218 ps | 3.797 | 3.982 | N = 13 |
| ff_hot | 1.09e-24 A²/Hz | 0.208 ps | 0.817 ps | 3.254 | 3.349 | N = 12 |
| ff_cold | 9.26e-25 A²/Hz | 0.153 ps | 0.718 ps | 2.848 | 2.933 | N = 15 |

The jitter row (5 ps) holds at every corner with 0.59 ps to spare at ss_hot. The stretch row (4 ps)
was already missed at ss_hot and now misses by 0.41 ps there, and ss_cold meets it by 0.02 ps. The pump
runs add 3 to 13 s to each corner's model bench.
