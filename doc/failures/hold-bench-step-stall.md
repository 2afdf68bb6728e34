# Hold bench: a 500 ps maximum step stalled at ff_cold

**Run:** the hold bench's three decks by hand at the five corners with the maximum step raised from
100 ps, to cut their 4.2k steps a run (schematic).

**What happened:** at 500 ps, "Timestep too small ... trouble with node en" at ff_cold from 0.45 V,
9.06 ns into the run. At 1 ns the same stall came at tt from 0 V (10.3 ns). The runs that finished at
500 ps read within 1 uV of the 100 ps runs.

**Cause:** the stall of the bench's first note, in the bias block's start, once the step is long
enough that Newton fails on it even with chgtol = 1e-16.

**Fix:** 250 ps, half the step that stalled. It ran at the five corners, the six crossings of make
crossings and ff_cold with cwire doubled, with 1.7k steps a run.

| figure, schematic | 100 ps | 250 ps |
|---|---|---|
| error_mv, tt (0 V, 0.45 V) | 0.691804, 0.324094 mV | 0.691828, 0.324099 mV |
| error_vdd_mv, tt | 0.973152 mV | 0.97315 mV |
| error_mv, ss_cold (0 V, 0.45 V) | 2.61723, 1.57663 mV | 2.61725, 1.57663 mV |
| error_vdd_mv, ss_cold | 4.03957 mV | 4.03957 mV |
| bench time, tt and ss_cold (load 6 to 7) | 49.4 s and 60.5 s | 24.3 s and 23.6 s |

With the cells' parallel units merged as well (m = the count), the bench took 13.2 s at tt and 13.6 s
at ss_cold (load 2.5 to 3.6), and every figure stayed within 0.00004 mV.
