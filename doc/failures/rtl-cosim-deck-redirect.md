# rtl: the d_cosim deck's pass/fail check read `>` as a redirect

Run: `ngspice -b ../../tests/rtl/cosim_bandcal.cir` from build/rtl, first version of the deck.

What failed: the simulation ran (band 5, cal_done at 865.6 ns), but the check printed "ambiguous output
redirect", left files named `0.35)` and `0.35)*4` in build/rtl, found no vector `band_code` and reported a
failure.

Cause: in ngspice's control language `>` and `<` redirect output, also inside `let` expressions.

Fix: the comparisons use `gt`, `lt` and `eq`. The deck now prints its result and quits 0 or 1; a copy
that expects band 4 instead of 5 exits 1, so `make rtl-cosim-test` fails on a wrong result.
