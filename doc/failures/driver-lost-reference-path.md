# Driver: the loss-of-reference path could not run on a part (R-17)

Runs: `make sw-test`, and the logic bench's lor_locked and lor_search cases at tt
(`signoff sim signoff/akerin.toml logic --corner tt`, model with the whole logic in d_cosim).

What failed: every driver time-out was counted in reference cycles on the reference-clocked bus, and
STATUS[2] is the trip brought into the ref domain, so during an outage the driver could neither see lor
nor time out. The host test's register model returned STATUS_LOR during the outage, which the RTL never
does. change_ratio with the current N waited for a bypass that never comes and timed out, and
release_override was never called by any scenario.

Fix: the port supplies the host's own timer and accesses that give up after a time-out on it, and may
wire the lor pin. Every wait of the driver is counted on the host timer, and take_events() adds
NO_REFERENCE when an access times out or the pin is high. recover() waits for the bus, then out lor's
own hold (the first reads after the return show the state from before the loss), then for lock. The
cosim library gets a 100 MHz host clock, and the register model is stepped on reference edges as the
RTL is, with accesses that time out during an outage. An unchanged N returns at once (10 ns in the
logic bench), and band_override calls release_override. In the logic bench the driver saw the loss
176 ns after the last reference edge through its bus time-out and 111 ns after it through the pin.

The first cut of the driver read STATUS straight after release_override and took the acq_timeout flag of
the parked override for the new search's: a new start clears the flags a cycle after the write. Every
routine that starts a search now waits for cal_done to fall first.
