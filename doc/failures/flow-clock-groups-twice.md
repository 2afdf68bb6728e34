# flow: two copies of the clock groups after the tree

Run: `make flow` on the first SDC, then `grep -A3 set_clock_groups` in results/.../6_final.sdc.

What failed: the final SDC held the asynchronous groups twice, as group1 and group2. No slack moved,
but every later step read and wrote both.

Cause: flow/post_cts.tcl reads the SDC a second time once the tree is built, so that the port budgets
count from the clock's mean arrival. create_clock replaces a clock of the same name, but an unnamed
set_clock_groups adds a new group each time.

Fix: the groups are named (`set_clock_groups -name ref_fb ...`), and the second reading replaces them.
A trial in OpenSTA on the tree's database (4_1_cts.odb) read the SDC twice and wrote one group.
