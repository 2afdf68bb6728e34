# Logic: lock was declared on a loop slipping a cycle every 100 to 400 reference cycles (R-14)

Run: `make rtl-ctrl-bench` and `make rtl-lockdet-bench`, cases with fb drifting a cycle every 100 and
400 ref cycles after it follows the reference, and the window patterns of such loops.

What failed: lock needed four 32-cycle windows within ±1. A drift of one cycle in 400 moves a count by
one every 12.5 windows, which four windows can't see under a frequency error of about 1/128. A loop
parked at a rail 0.25 to 1 % off target declared lock, handed the output to the ring, lost lock at the
next slip, searched into the same band, and did it again, many times a run.

Fix: lock needs 13 windows in a row that each count exactly 32, which no loop slipping more often than
once in 448 cycles shows. A second loss of lock in the same band parks the sequencer with unstable set
(STATUS[13], EVENTS[4]) instead of a third hand-over. The rules for losing lock are unchanged, so the
offset sweep through 0 ± 5 ps still holds lock. After the fix the drifts of a cycle every 100 and 400
ref cycles hand over 0 times in 40 µs and end with acq_timeout, and a loop that loses lock twice in one
band hands over twice and parks with unstable. Lock now comes about 0.9 µs later (2.58 µs from reset
release at N = 16, tt, logic bench).
