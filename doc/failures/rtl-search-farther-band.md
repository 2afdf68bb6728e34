# rtl: the band search could keep the farther band

Run: `make rtl-ctrl-bench`, case "R-12 uneven steps, nearest band kept": an ss_cold-like bank with band 4
5.7 % below the 5.0 GHz target and band 5 3.0 % above it, 64 start phases of fb, no jitter.

What failed: the first cut of the search kept a bit only when its 16-cycle count was below 16. Band 4
counts 15.1 on average and reads 16 in some phases. In those the first cut cleared bit 2, ended its
binary steps on band 3, counted band 3 and its neighbour towards the target, band 4, and kept band 4
(5.7 % off). It never counted band 5, the nearest. Its cal_fail rule (error above half the measured step
plus one count) could also flag a target that a band reaches inside the lock control range.

Fix: a bit is kept when its count is 16 or less. The kept band is then at most 1/16 fast and the band
above it surely fast, so the nearest is b - 1, b or b + 1, and the sign of b's 64-cycle error names the
one neighbour to count. cal_fail compares the kept band's count with the least tuning any band has
inside the lock control range (below 55 or above 78 counts).

Figures after the fix: band 5 kept in 64 of 64 phases, and band 4 read 16 in 6 of them, so the case
reaches the phases where the first cut went wrong.
