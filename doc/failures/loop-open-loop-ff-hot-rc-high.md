# Loop bench: the open-loop ring misses its start bound at ff_hot with R and C at x1.2

**Run:** `signoff sim signoff/akerin.toml loop --corner ff_hot --at rspread=1.2 --at cspread=1.2`
(schematic), one of the corners' crossings (`make crossings`), after the ring-table power-up was mended
for that crossing (see the note on the power-up stall at the crossings).

**Seen:** the ring table, the block fits and the model's cold start ran (lock in 2.686 us). The bench then
stopped on its own check of the open-loop run: the ring runs at 4.9497 GHz, 1.01% under 5.0 GHz, against
the bench's bound of 1.0%. No row of the loop bench is measured at this crossing.

**Cause, not confirmed:** the open-loop run starts the transistor loop at the vctrl that the model
locks at. At ff_hot the filter's R and C at x1.2 sit against the fast devices' normal x0.8, so the
block fits are taken far from the corner the ring table was tuned at, and the model's lock point puts the
ring 1% low. The bound guards the whole-loop step run, which must start close to lock.

**Not fixed:** the bound is not eased. The next attempt is to correct the open-loop start by the ring
table's own slope at the model's lock point before the run, as the model's lock point already is at the
five corners. The case is listed in the pending list with its figure.

**Later:** in `make crossings` on commit 057453e, after the singular-matrix allowance changed, the loop
bench ran at this crossing with exit 0.
