# Loop bench: the step is not told from drift at ss_hot with R and C at x0.8

**Run:** `make crossings` on commit 057453e, the loop bench at `--corner ss_hot --at rspread=0.8 --at
cspread=0.8` (schematic), 51.3 minutes, exit 1.

**Seen:** the ring table, the block fits, the model's cold start and the open-loop run finished. The
bench then stopped on its own check of the step run: the loop's correction over the first 3 cycles
after the 100 ps reference step, 20.7 ps, does not exceed the drift that the open-loop run's own
frequency gives over them. No row of the loop bench is measured at this crossing.

**Cause, not confirmed:** with R and C at x0.8 the filter's zero and the loop's bandwidth move up, and at
ss_hot the open-loop start sits further from lock, so the drift over three cycles grows against the
correction. The check guards against a loop that only drifts.

**Not fixed:** the check is not eased. The case stands in the pending list with this note.
