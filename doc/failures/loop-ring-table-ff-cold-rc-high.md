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
