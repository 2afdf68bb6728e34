# Akerin logic: what is built and the rules for what is not yet

The logic is synthesisable SystemVerilog in rtl/, clocked by the reference (ref) and the divided VCO clock
(fb). Built so far: akerin_bandcal, the calibrated band search that places the ring before the loop closes
(rtl/README.md gives its ports and its d_cosim use). Not built yet, and listed in signoff/pending: the
top akerin_ctrl, akerin_regs, akerin_seq, akerin_lockdet, akerin_refmon and akerin_sync, the logic's
self-checking bench closed around the model, and the stock flow.

## Rules the parts not yet built must keep

These come from the plan and from cases found in a second read of it; each has a logic-bench case to
write with the part.

- Start-up and every re-search (sequencer). Hold (vctrl tied to the buffered vmid) is asserted together
  with en. Before every band search, the one after reset and each one after loss of lock, loss of
  reference or a ratio change, the sequencer waits with hold = 1 until vctrl has settled within 10 mV of
  vmid from any starting voltage (0 V after a long loss of reference, or a rail after loss of lock). The
  wait is sized from the hold bench's worst settling time at ss_cold, not fixed at the 32 cycles of the
  start from reset. Case: a re-search from vctrl = 0 V at ss_cold picks the same band as a search from
  vmid.
- Loss of reference (akerin_refmon, fb domain). It counts fb edges since the last synchronised ref edge
  whenever the VCO is enabled, not only while the pump is on: at 4 edges while the pump is on, and at 8
  while it is off (a band search visits high bands, where fb runs near 1.2 ns). On a trip it drops the
  detector's enable, clears locked, holds the band and raises lor (a pin). On return lor holds for 8 ref
  edges, then it is a loss of lock. Case: the reference stops during a band search; lor rises.
- Lock detection (akerin_lockdet). Windows of 32 ref cycles launched on the ref falling edge; lock on
  |Δcount| ≤ 1 for 4 windows. The loss-of-lock conditions (|Δcount| ≥ 2, same-sign ±1 in consecutive
  windows, a cycle slip) apply during acquisition too: any of them restarts the four-window count, so a
  loop slipping a cycle every 50 reference cycles never declares lock. Case: a band override 2% below
  target stays on bypass, unlocked, with locked never pulsing.
