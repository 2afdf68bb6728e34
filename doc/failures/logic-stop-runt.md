# Logic: run = 0 stopped the ring on the edge that sent the output to bypass (R-26)

Run: `make rtl-ctrl-bench`, cases "run = 0 from lock", "run = 1 written during the stop's wait" and
"stop while lor is held with the output on the VCO", and a check on every fall of en outside reset.

What failed: with the output on the VCO, run = 0 dropped en and sel_vco on one ref edge. The selector
needs two ck falls, or its ref-side release of up to 17.6 ns, to leave the ring, so a ring stopped on
that edge can cut its last pulse to a runt on the pin (9 to 74 ps in the review's ngspice run of the
VCO block). Before the fix each of the three cases saw en fall 0 ref cycles after sel_vco, with no fb
edge in between.

Fix: a stop takes the sequencer to a new state STOP (code 7), in which sel_vco, pump_en and hold fall at
once and the ring runs on. en falls STOP_WAIT_CYC (8) ref cycles later, and the state reads OFF. The same
holds from LOR, where the output is still on the VCO. A run = 1 written during the wait does not shorten
it: en falls at its end and rises again with hold one cycle later. The driver's `stop()` waits for OFF
before `power_up()` writes RATIO and the pump codes. After the fix en falls exactly 8 ref cycles after
sel_vco in all three cases (7 and 8 fb edges in the wait of the two stops from lock), and every
case locks again.
