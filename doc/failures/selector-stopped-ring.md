# selector: the output stayed on a stopped ring after sel_vco fell

**Run:** `signoff sim signoff/akerin.toml selstop --corner tt` on the selector as it was before the stop
release (the netlist of the previous commit), with the deck's `v(xsel.release)` probe removed because
that net did not exist yet. Schematic.

**What happened:** in both cases (ck parked high with sel_vco falling 0.5 ns after the stop, ck parked
low with sel_vco falling 150 ps before the last ck edge) en_vco never fell and en_ref never rose. The
pin stayed at ck's parked level to the end of the run: min_pulse_ps = 0 and returned = 0 in both cases.
The same was seen while building the first loop, where only rst_n took the output back to bypass.

**Cause:** the VCO side's enable came only from two falling-edge flops on ck. With the ring stopped (en
= 0 parks ck high) those flops never clock, so en_vco holds, and the ref side waits for en_vco to fall
before it turns on. The logic lowers sel_vco together with en on run = 0, and on a loss of lock when
the ring may be dead, so every one of those returns could hang on the dead ring. rst_n does clear the
flops, but it is asynchronous and can cut a running ck pulse.

**Fix:** a stop release in the selector. Three falling-edge flops on ref, held clear while sel_vco is
high and in reset, sample en_vco. Two ref falls after a sample that found it high, their output clears
the ck flops through the ck side's reset net, and the ref side then turns on through its normal path. A
running ring has cleared en_vco long before (two ck falls), so the clear can act only on a stopped ring,
where it cuts no pulse. After the fix, the same bench at every corner: min_pulse_ps 99.07 (tt) to 99.48
ps (ff_hot), the last whole ck pulse before the stop, and returned = 1 in both cases. The selector grew
from 122 to 190 transistors.
