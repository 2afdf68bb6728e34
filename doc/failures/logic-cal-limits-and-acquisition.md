# Logic: cal_fail passed a band 12 % off target, and acquisition never timed out (R-16)

Runs: the `vco` bench at the five corners (`signoff sim signoff/akerin.toml vco --corner C`, schematic),
`make rtl-ctrl-bench` and `make rtl-bench` at the limits' edges, and every band 12 % short of N = 16.

What failed: SLOW_ERR_MAX = 9 and FAST_ERR_MAX = 14 came from a superseded ring table with no count of
margin. A count of 55 can be a true 54.x, which needs 18.3 % of tuning up against the least 17.26 %.
The sequencer also set no time limit on ACQUIRE, so a band that passed the search but could not pull in
left the part on bypass with no flag.

Fix: the limits come from the current table (least tune_up_pct 17.26 % at ff_hot, least tune_dn_pct
17.76 % at ss_hot) with one count of margin: a kept band fails below 56 or above 76 counts. ACQUIRE
times out after ACQ_TIMEOUT_CYC = 1024 ref cycles (akerin_pkg) into FAIL with acq_timeout set
(STATUS[14], EVENTS[5]). Every band 12 % short of 5 GHz keeps band 7 at 56.3 counts, which locks in the
model at tt (0.399 V) and times out in Icarus with a ring that tunes 10 % only.
