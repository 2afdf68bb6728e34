# rtl: lock declared on a slipping loop after its settling ramp

Run: `make rtl-ctrl-bench`, the slipping-loop case, with the bench's ring settling over 0.9 µs and then
slipping one cycle every 50 reference cycles.

What failed: with the lock rules as first written (four windows of 31 to 33, no same-sign ±1 in two
windows in a row, the drift since the last bad window within ±1), locked rose 4 times in 6000 reference
cycles.

Cause: a +1 window from the end of the ramp and the −1 window of a slip cancel in the drift, and they
are not adjacent, so no rule saw them.

Fix: in lock every count is exactly 32, because the window boundaries sit half a period from the aligned
edges. A second window of 31 or 33 within four is now a cycle slip, and a bad window counts as one for
the next three. The case now passes both with and without the settling ramp (187 windows, locked never
rises). The price is lock time in the bench's ring: 2.08 µs became 2.39 µs at N = 16, because its linear
ramp leaves ±1 windows near the end of the settling.
