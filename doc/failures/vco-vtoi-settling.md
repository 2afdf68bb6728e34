# VCO: the widened V-to-I settled too slowly for the tuning sweep

Run: `signoff sim dev/bias-vco.toml vco --corner tt` with the V-to-I of the note on its lost gain at the range's ends (input pairs
1 fin, Cc = 80 fF), 2026-12-21 20:53..21:07 (two runs: levels alternately up and down, then always up);
periods read from the run's ck.tsv, schematic.

Seen: in the first run the bands swept downwards read up to 2% high at 0.20 V (band 3: 2.534 GHz against
2.443 GHz swept upwards). In the second, inside each 1 ns measurement window the period was still moving:
band 7 at 0.20 V went 198.8 -> 184.7 ps over eight periods, up to 1.9% across the window.

Cause: the 1-fin pairs at l = 40n give the amplifier about half the transconductance of the first cut, and
Cc had gone from 50 to 80 fF: the V-to-I's time constant grew from ~0.25 ns to ~0.75 ns, longer than the
0.7 ns the sweep waits after each step. (For the loop a 0.75 ns pole, ~210 MHz, is harmless; for the
bench it biased the table.)

Fix: input pairs 2 fins (still 4 uA each, so g keeps its window: DC probe at ff_hot 22.5 mV at 0.20 V, at
ss_cold under 5 mV over 0.20..0.45 V), Cc = 40 fF, and the sweep steps vctrl only upwards inside a band
with 1.8 ns more after the band's first level (the one 0.35 V step down). The coarse table that
followed (three levels, bands swept up and down in turn) settles each step for 1.4 ns up and 1.8 ns
down and fails a run whose window still drifts (akerin/vcochar.py).
