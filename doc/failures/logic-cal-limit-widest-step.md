# Logic: the tighter cal_fail limit failed targets midway in the widest band step

Run: the five-corner `vco` bench figures against the new limits, then `make rtl-bench`, case "wide
step, nearer band fails".

What failed: with one count of margin a kept band must count 56 or more. The widest step between bands
is 29.9 % (ss_cold). A target midway in it leaves the band below at 55.7 counts and the band above at
72.3, both within one count of each other's error. The search kept the nearer one, which can read 55,
and raised cal_fail for a target that the band above reaches with 11.5 % of tuning down.

Fix: the search keeps the nearer of b and its neighbour unless only the other passes the limits. Both
bands of a step fail together only for a step above 35.7 %, so every target from 3.75 to 5.0 GHz has a
passing band. The bench case (a 35 % step with the nearer band at 54.8 counts and the farther at 74.0)
keeps the farther band with cal_fail = 0.
