# Model bench: a 30 ps d_cosim delay moved two lock times by a lock window

**Run:** `signoff sim signoff/akerin.toml model --corner ss_hot`, with the cold starts in the event deck
at a 27 ps maximum step and a 30 ps d_cosim delay (main's deck has 10 ps), model on schematic block
fits, against main (b99a9ef) at the same corner.

**Seen:** lock_time_us at N = 14 read 2.5831 µs against main's 2.6855, and at N = 16 2.6855 against
2.5831. These are moves of 0.33 and 0.25 of their margins to the 3 µs limit. Every other figure moved by
under 0.0001 of its margin. At tt the same deck moved no lock time by more than one reference cycle.

**Cause:** the d_cosim delay holds back every output of the logic, not fb only, whose own buffer is
shortened to make up for it. The band bits, en and hold changed 20 ps later than in main's deck, so the
ring reached the loop's close at another phase. At N = 14 the first phase error after hold fell read
1397 ps against main's 1471 ps, and at N = 16 hold fell one reference cycle later. The pull-in from
another phase ended its last inexact count in another 32-cycle window of the lock detector, so the
flag rose 102.4 ns earlier or later. The ring's numerics were not the cause. The same deck rerun by hand
at N = 14 with a 10 ps delay and an 8 ps maximum step read 1472.5 ps at the close and 2.6855 µs, as main.

**Fix:** the cold starts keep the logic's own 10 ps delay, and the maximum step is 9 ps so that d_cosim
never cuts a step (6b6295b). A cold start takes 4 to 5 s against 2 s at 27 ps and 15 to 19 s in main's
deck.

| lock_time_us at ss_hot (µs) | N = 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|
| main, smooth deck at 4 ps, 10 ps delay | 2.5831 | 2.7879 | 2.6855 | 2.5831 | 2.5831 |
| event deck at 27 ps, 30 ps delay | 2.5831 | 2.7879 | 2.5831 | 2.5831 | 2.6855 |
| event deck at 9 ps, 10 ps delay (6b6295b) | 2.5831 | 2.7879 | 2.6855 | 2.5831 | 2.5831 |
