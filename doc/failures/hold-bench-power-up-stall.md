# Hold bench: the time step stalled in the power-up

**Run:** the first hold deck (benches/hold.sp) at ss_cold through `signoff sim signoff/akerin.toml hold
--corner ss_cold`, supply at 0.665 V from the start, en and hold raised at 2 ns behind 1 kOhm, maximum
step 0.5 ns.

**What happened:** "Timestep too small ... trouble with node en", first in the operating point (en and
hold low), then, with the operating point skipped (`uic`), at 66 ps of a supply ramp, and with a slower
ramp 0.2 to 0.3 ns after en rose. The bias block alone failed the same way; neither the filter, the
pump nor the parked VCO was the cause. 20 fF of wire on the driven control nodes, gear, a lower trtol,
rshunt and gmin did not help. A maximum step of 20 ps ran at every corner, at 156 s a corner.

**Cause:** trap's charge tolerance. A node of these blocks holds about 1e-16 C, so with the default
chgtol (1e-14 C) the charge term of the truncation-error test never shortens the step through a fast
edge, and the Newton iteration fails on the long step that follows.

**Fix:** the bench powers up as the VCO bench does (the supply, en and hold ramp together from 0 V in
0.2 ns; vctrl and C1 carry their start voltage as initial conditions; the first count is timed from
hold's own mid-supply crossing), and the deck sets `chgtol=1e-16`, with which a 100 ps maximum step runs
at every corner. At ss_cold its figures (2.6091 and 1.5731 mV) agree with the 20 ps run's (2.6090 and
1.5725 mV), and a corner takes about 30 s.
