# Logic bench: a 12% reference step did not lose lock

**Runs:** the logic bench's loss_of_lock case at tt (model with the whole logic in d_cosim), run on its own
through the bench's functions with the first cut's parameters and ring table.

**First cut:** the reference stepped from 312.5 MHz to 275 MHz (a 12% longer period) 0.3 us after lock.
The driver waited 4000 reference cycles for the lol event and never saw it, so the case failed four
checks (driver not finished, lol not raised, no bypass, no re-search).

**Cause:** the bench, not the logic. The step asks for about 57 mV less vctrl, and the pump's current
through R (16 uA into 5 kOhm, 80 mV) moves the ring by more than that within the first reference cycle
of the error. The loop followed the new reference with less than one cycle of phase error, every lock
window counted 32 +- 1 with no drift, and the lock detector was right to keep the lock.

**Fix:** the reference steps to 234.4 MHz (a period 1/0.75 as long), so that N = 16 asks for 3.75 GHz,
which the searched band can't follow without slipping cycles. With the fitted model at tt, lol rises
146 ns after the step, the output goes to bypass, and the re-search moves from band 5 to band 4 and
locks (`signoff sim signoff/akerin.toml logic --corner tt`, case loss_of_lock).
