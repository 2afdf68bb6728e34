# Bench decks: the committed decks agree with the string-built ones to the last bit, not bit for bit

**Run:** `signoff sim signoff/akerin.toml model --corner tt` and `signoff sim signoff/akerin.toml loop
--corner tt` (schematic), first at commit 4e02e07, whose block-fit, pump and loop decks were built from
Python strings, then with the committed decks (benches/fit_*.sp, benches/pump_iv*.sp,
benches/loop_*.sp), which take their corner files, parameters and generated sources from case.inc.
The pump's power-up and saved-state decks, which only the dump bench uses, were run both ways at code
7 and tt with vctrl at 0.20, 0.30 and 0.45 V.

**What happened:** the ring table (its deck did not change) and the filter's AC table came out byte
for byte the same. The detector, hold and pump tables moved in their last digits (39 nV on up
and dn, 0.4 nA of the hold current, the pump currents by under 2e-7 of their value). Every figure of
the model bench agreed within 1e-5 of its value. In the loop bench, every note and figure up to the
step run agreed to the printed digit, but the step run's phase errors moved by up to 49 fs a cycle,
so phase_error_ps moved by 3.2e-3 of its value and agreement_pct by 7.5e-3 (table).

**Cause:** ngspice reads a number as an integer mantissa times a power of ten, so two spellings of
one value ("0.7" and numparam's "7.000000000000000e-01", "2e-09" and "2.000000000000000e-09") can
differ in the last bit, and numparam writes every {} value back with 16 digits. The detector run is
sensitive to that bit: the old detector deck with only vdd, or only the supply ramp, spelled as
numparam writes it gave a different table, and so did the old deck with its clock sources moved to the
top (1 kOhm spelled "1k" instead of "1000" gave the same table). The fitted parameters then differ by
about 1e-7 of their value, the model's lock point at N = 16 by 1 uV (0.272036 V before, 0.272037 V
after), and the loop bench's transistor runs start from it. The open-loop ring keeps the phase that
start gives it, so the step run's edges land up to 49 fs apart. The model's step run takes the
transistor run's first error as its step (1.6 fs larger after the change), and its static error over
the last 10 cycles moved from -1.5 ps (largest 3.3 ps) to -1.6 ps (largest 2.4 ps). The step run itself
is not the source: the old step-run deck, with the supply spelled as numparam writes it or with its
reference source moved to the top, gave the old table byte for byte.

**Tried:** the pump decks with case.inc where the old deck had its vctrl source, so that every device
kept its place and its node number. The pump tables still differed by as much (0.9 uV against 1.2 uV
of the power-up's node voltages), so every deck keeps case.inc after its title line.

**Fix:** none in the decks. A figure compared across a change of deck text is compared against its own
numerical floor, which for the loop bench at tt is about 50 fs a cycle of the step run and 0.02
points of agreement_pct.

| tt, schematic | string-built decks | committed decks | relative |
|---|---|---|---|
| bw_mhz, worst of 20 | 7.52935 | 7.52942 | 9.3e-6 |
| jitter_ps, N = 12 | 3.97445 | 3.97443 | 5.0e-6 |
| vctrl_lock_v, N = 13 | 0.364561 | 0.364559 | 5.5e-6 |
| loop step, first error (ps) | 101.9019 | 101.9035 | 1.6e-5 |
| phase_error_ps | 10.3374 | 10.3039 | 3.2e-3 |
| power_mw | 1.57034 | 1.57034 | 1.3e-6 |
| count_error | 0 | 0 | 0 |
| agreement_pct | 2.23007 | 2.24686 | 7.5e-3 |
