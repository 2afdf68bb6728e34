# model: the divider's first edge discharged the filter before the first reference edge

Run: `akerin.model.step` on the made-up table, tt, band 4, N = 16, vctrl0 = 0.3797 V, 100 ps step
(first version of the deck).

What failed: the phase error started at +280 ps and grew by about 400 ps a cycle instead of decaying from
+100 ps; vctrl fell from 0.38 V to 0.33 V within the first 3 ns.

Cause: XSPICE `d_fdiv` with `i_count=0` raises its output on the ring's first rising edge (32 ps into the
run). With no reference edge before 3 ns, the detector's dn flop stayed set for a whole reference period
and the pump drew 16 µA × 3 ns = 48 fC off C2 (0.67 pF): about 70 mV of vctrl lost before the loop
started. The pre-run that placed the reference edges had the pump off and could not show it.

Fix: the divider's count starts at `high_cycles + 1` (`i_count = N/2 + 1`), so fb starts low and first
rises at ring edge N − N/2 − 1; the step's reference edges are placed from that first fb edge, which now
has a reference edge beside it. Tested: the first phase error reads +99 to +100 ps for a 100 ps step
(tests/test_model.py, test_step_reads_plus_step_first_and_settles).
