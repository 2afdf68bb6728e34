# RTL testbenches: a hung case reported "0 passed, 1 failed"

Run: `signoff sim signoff/akerin.toml rtl --corner tt` on a copy of the tree with the
logic_window_rising_edge fault applied.

What was seen: with no lock, the controller's ratio-change case waits for a hand-over that never comes,
and the testbench ends on its own 2 ms bound. That bound printed "0 passed, 1 failed" whatever had run,
so the bench's figures read failures = 1 and cases = 58, and the four cases that had already failed were
not counted.

Fix: the bounds of the controller, lock detector and band search testbenches print a FAIL line for the
case that did not finish and the counts so far, with that case added as failed. The same run now reads
7 passed, 5 failed in the controller's testbench (failures = 5, cases = 69), and the bench checks that
the PASS and FAIL lines agree with the summary.
