# rtl: the controller bench lost lock after a reference stop (bench fault)

Run: `make rtl-ctrl-bench`, cases after the loss-of-reference cases.

What failed: the slipping-loop case saw counts of 30 and 33 where 31 and 32 were due.

Cause: the bench's ring followed a fixed grid of reference rising edges at TREF/2 + k TREF. Stopping the
reference low and starting it again moved its rising edges by half a period, so the bench's locked fb
edges fell on the reference's falling edges, where the lock windows' boundaries are launched.

Fix: the bench's ring takes its grid from the last reference rising edge it saw. The block was not
changed.
