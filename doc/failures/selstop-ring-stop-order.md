# selstop: a runt on the pin when en and sel_vco fall on one ref edge

**Run:** the selstop bench's ring case at tt (schematic), called by hand with the bench's wait set to 0
ref periods, so that en and sel_vco fall together on the ref edge that launches en. This is the order
the sequencer used before its stop was split in two. The bench itself waits 2 ref periods.

**What happened:** en fell at 8 phases across one ck period, 4 spread evenly and 4 halvings around the
phase at which the ring's last ck pulse is cut. At 131.4 ps after the ref edge the ring's last ck pulse
was 25.7 ps wide and reached the pin as a 23.4 ps pulse. At 137.7 ps it was 70.4 ps on ck and 69.5 ps at
the pin. Both are under the 80 ps of row handover_stopped. The other phases gave whole or stretched
pulses (100.5 to 169.7 ps), and every phase returned to ref through the stop release.

**Cause:** en stops the ring at whatever point of its cycle en crosses. While sel_vco is still high,
en_vco is on and the gate NAND passes the cut pulse straight to the pin. The selector's ck-side flops
leave the ring only on ck's falling edges, so they can't protect a pulse that the ring itself cuts.

**Fix:** in the logic, sel_vco falls first and en falls STOP_WAIT_CYC (8) ref periods later. By then
the selector has left the ring (two ck falls) and handed the pin to ref (two ref falls). The bench
checks that the logic's wait is at least its own.

| ring case at tt, schematic | en with sel_vco (by hand) | en 2 ref periods after sel_vco (bench) |
|---|---|---|
| shortest ck pulse over the 8 phases | 25.7 ps | 26.7 ps |
| shortest pin pulse over the 8 phases | 23.4 ps | 99.7 ps (the last whole ck pulse before the handover) |
| returned | 1 at every phase | 1 at every phase |
