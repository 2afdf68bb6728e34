# Logic: a loss of reference un-parked a part parked in FAIL (R-28)

Run: `make rtl-ctrl-bench`, cases "loss of reference parked with unstable", "with cal_fail" and "with
acq_timeout" (a 1 µs outage each, then 3000 ref cycles watched), and "research written while lor is
held, parked".

What failed: on the reference's return the sequencer treated every loss of reference as a loss of lock
and started a search, which cleared the flag. Before the fix the unstable case left FAIL or lost its
flag in 1229 of the 3000 cycles and handed the output to the slipping ring once more, and the cal_fail
and acq_timeout cases each ran one search (282 and 1305 cycles out of FAIL).

Fix: the sequencer remembers that the reference went while it was parked. On the return it goes back to
FAIL with its flags, hold = 1 and the output on the reference, and raises no lol. A research, ratio or
band-source write that arrives while lor is still held is kept and starts the search at the return.
lor was already raised while parked, because the monitor runs whenever the ring does. After the fix all
three parked cases stay in FAIL with their flag for the 3000 cycles, with no search and no hand-over,
and the research written during lor's hold runs one search, which ends in cal_fail again.
