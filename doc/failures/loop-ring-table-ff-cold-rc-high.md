# Loop bench: the coarse ring table stops at ff_cold with R and C at x1.2

**Run:** `make crossings` on commit 057453e, the loop bench at `--corner ff_cold --at rspread=1.2 --at
cspread=1.2` (schematic).

**Seen:** the ring table's power-up ran, and the table stopped after 2.3 minutes with "2 ck edges in the
window at 13.786 ns: settling needs two whole periods". No row of the loop bench is measured at this
crossing.

**Cause, not confirmed:** a window of the loop bench's coarse table holds too few ring periods at this
crossing, so the table's settling check has nothing to judge. The vco bench's full table at the same
crossing ran after the power-up was mended (see the note on the power-up stall at the crossings), so the
ring itself oscillates there; the coarse table's window or its first level is the suspect.

**Not fixed:** the check is not eased. The case stands in the pending list with this note.

## Third attempt: window bounds from the slowest case

**Run:** the vco bench, the shortest one that shows the stop, at the same crossing before and after the
change (`signoff sim signoff/akerin.toml vco --corner ff_cold --at rspread=1.2 --at cspread=1.2`,
schematic), the vco bench at the other five crossings before the change and at ff_hot with R and C at
x1.2 again after it, the vco bench at tt before and after and at ff_cold after, and then the loop bench
at this crossing.

**Seen:** the vco bench stopped with the same message after 2.1 minutes. The window at 13.786 ns is band
5's at 0.20 V. The ring oscillates there at 2.448 GHz, settled at 408 ps periods after the band switch,
but the window is 3.1 periods of band 5's lower bound of 2.65 GHz, so it holds 2.86 of the ring's
periods, and at that phase only two rising edges fell inside it. Bands 4 to 7 at 0.20 V all ran under
their bounds (table below). Band 7's window held two edges as well, and band 4's held three by its phase.

**Cause:** the bounds were taken 5% under the slowest of the five corners, where R and C at x1.2 come
only with ss devices. With the same R and C, the ff devices run slower in the upper bands at 0.20 V.
ss_cold at vdd = 0.735 V, the same supply, R and C as this crossing, runs band 7 at 4.774 GHz, and this
crossing at 4.024 GHz. ff_hot with R and C at x1.2 also runs under the bounds in bands 4 to 7 (band 5 at
2.533 GHz), but its windows each caught three edges by their phase, so only ff_cold stopped.

**Fix:** each band's bound (F_SLOW_GHZ) is now 5% under the slowest of the five corners and the six
crossings, which is ff_cold with R and C at x1.2 in every band. The slope of the bound above 0.20 V (1.7
a volt) is unchanged: every entry of the eleven tables is at least 5.2% over its bound at its own level.
SETTLE_LIMIT and the three-edge check are unchanged. The table run grows from 48.4 to 51.1 ns at tt. The
ss and ff corners' tables are from the vco bench at each corner on commit 3a4b444, whose bias, VCO and
selector netlists are the ones measured here, and tt's is from the run below.

| band | bound before (GHz) | bound after (GHz) | slowest corner at 0.20 V (GHz) | ff_cold, R and C x1.2 (stopped run) | ff_hot, R and C x1.2 |
|---|---|---|---|---|---|
| 0 | 1.17 | 1.13 | 1.227 (ss_cold) | 1.197 | 1.266 |
| 1 | 1.31 | 1.26 | 1.384 (ss_cold) | 1.334 | 1.407 |
| 2 | 1.51 | 1.43 | 1.587 (ss_cold) | 1.508 | 1.585 |
| 3 | 1.76 | 1.64 | 1.854 (ss_cold) | 1.730 | 1.811 |
| 4 | 2.13 | 1.93 | 2.236 (ss_cold) | 2.033 | 2.119 |
| 5 | 2.65 | 2.32 | 2.782 (ss_cold) | 2.448 | 2.533 |
| 6 | 3.46 | 2.91 | 3.612 (ss_hot) | 3.069 | 3.144 |
| 7 | 4.55 | 3.82 | 4.711 (ss_hot) | 4.021 | 4.051 |

| run (schematic) | before | after |
|---|---|---|
| vco, ff_cold, R and C x1.2 | stopped at 13.786 ns | vco_low 1.197 GHz, vco_high 6.640 GHz, band_overlap 30.83%, largest drift inside a window 0.153% |
| vco, ff_hot, R and C x1.2 | vco_low 1.266 GHz, vco_high 6.388 GHz, band_overlap 26.69% | table entries within 1.0e-3 relative, vco_low 1.266 GHz, vco_high 6.388 GHz, band_overlap 26.82% |
| vco, tt | 52 figures, vco_low 1.678 GHz, vco_high 8.391 GHz, band_overlap 30.49% | table entries within 3.5e-4 relative (largest band 7 at 0.45 V, 8.3913 to 8.3942 GHz), vco_low 1.678 GHz, vco_high 8.394 GHz, band_overlap 30.52% |
| vco, ff_cold | commit 3a4b444: vco_low 2.309 GHz, vco_high 9.488 GHz, band_overlap 35.79% | table entries within 3.6e-4 relative, vco_low 2.309 GHz, vco_high 9.489 GHz, band_overlap 35.73% |
| loop, ff_cold, R and C x1.2 | stopped at 13.786 ns | lock 8.32 ps, divide_ratio 0, power 1.533 mW, model_agreement 2.48%, in 14.0 minutes |

At tt, 9 of the 52 figures moved by more than 1e-3 relative, all of them differences of table entries
(dr2_margin_pct, step_pct, overlap_pct, tune_up_pct, tune_dn_pct and one kvco_ghz_per_v). The largest is
band 7's dr2_margin_pct, 6.199 to 6.241%. Each window is now 4 to 19% longer and opens later, so it
averages more periods of a ring that still drifts by up to 0.29% inside a window, and a difference of two
entries magnifies that change. At ff_hot with R and C x1.2 the same effect moves band 7's dr2_margin_pct
from 0.085 to 0.011%.
