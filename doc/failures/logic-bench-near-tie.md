# Logic bench: the search after the reference's return kept the other band of a near tie

**Run:** `.ci/run` on a clean clone, 2026-12-22 (logic bench at tt, model fitted at tt to its own block
runs). The bench printed failures = 1: the lor_search case's check "same band as power-up" failed.

**What happened:** at tt and N = 16 the target (5.0 GHz) sits almost midway between two bands. During
a search vctrl is held at the hold voltage, 0.3212 V in the bench's hold fit, where the bench's ring
table gives band 5 at 4.471 GHz and band 6 at 5.511 GHz. They count 57.2 and 70.5 over the search's
64-cycle check window, 6.8 and 6.5 counts from 64. The search reads each count
within one, so either band can come out, depending on the phase of fb against ref when each window
opens. The power-up search kept band 6 (lock at 0.272 V); the search after the reference's return, and
both searches of the search_zero_vmid case, kept band 5. Both bands lock inside 0.20 to 0.45 V.

**Cause:** the check asked for more than the search promises. The search keeps the nearest band at vmid
within one count of the check window (1.6%), and two bands within one count of each other are equally
right.

**Fix:** the check now accepts the power-up band, or the other band when both lie within one count of
the least error at the hold voltage (`nearest_bands` in benches/logic.py, with tests of a clear winner, a tie
either way round and garbled input). The search_zero_vmid case keeps its strict "same band" check.

A first version of the fix judged the bands at the table's vmid level (0.3274 V) instead of the hold
voltage. There band 6 lies 1.3 counts farther than band 5, so the bench still failed (rerun at tt,
`signoff sim signoff/akerin.toml logic --corner tt`). The search counts at the hold voltage, so that is
where the check now judges.
