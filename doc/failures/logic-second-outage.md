# Logic: a second loss of reference soon after the first was never flagged (R-15)

Run: `make rtl-ctrl-bench`, cases "two losses of reference 8, 12 and 16 edges apart" (1 µs outages).

What failed: the monitor cleared its trip at the level of the release request. When the reference
stopped again 11 to 15 edges after it returned, the request was frozen at 1 in the stopped ref domain,
so the trip stayed clear for the whole second outage: no lor, no EVENTS bit, and the output left on the
ring. With the old clear the 12-edge case shows lor low for all 900 ns watched.

Fix: the monitor drops its trip only on the rising edge of the request, and not when its edge count has
already reached the limit again. The sequencer drops and raises the request again when the trip is
still held 32 cycles after it rose, and records EVENTS[1] once more. After the fix lor is high through
every second outage and falls 6, 66 and 15 ref edges after its return, and the loop locks again.
