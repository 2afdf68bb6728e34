# Logic: any second loss of lock in one band parked the part, however far apart (R-27)

Run: `make rtl-ctrl-bench`, cases "two losses of lock 30 us apart", "1.25 LOCK_HELD_CYC apart" and
"0.75 LOCK_HELD_CYC apart", each two 5 % ring kicks in band 6 of the tt-like bank.

What failed: the sequencer's memory of a loss of lock (lost_once) was cleared only by a new search from
the bus or by run = 0. Two kicks 30 µs apart parked the part with unstable after the second, and the
case expecting a relock saw 2 hand-overs instead of 3. The kicks 8.2 µs apart failed the same way.

Fix: the memory is cleared once the lock has held for LOCK_HELD_CYC (2048) ref cycles, 64 lock windows
or 6.55 µs, counted from the edge that hands the output over. After the fix the kicks 30 µs and 8.2 µs
apart both relock (3 hand-overs, unstable = 0), and kicks 4.9 µs apart still park with unstable after 2
hand-overs. A testbench copy with the time doubled or halved fails the 1.25 or the 0.75 case.

A loop that slips at a rail now parks only while its lock ends within LOCK_HELD_CYC: the testbench's
loop slipping a cycle every 1500 ref cycles parks with unstable after 2 hand-overs, and one slipping
every 1700 cycles relocks after each loss (6 hand-overs in 60 µs).
