# Driver host test: the register model searched from OFF with run = 0

Run: `make sw-test`, test "power-up writes RATIO, the pump codes, EVENTS and run only once the stop has
ended".

What was seen: after the model of the logic was given the stop's wait, its RATIO write in `power_up()`
set a restart, and the model started a search from OFF although run was 0. The ICP_HI write then landed
in SEARCH and the EVENTS and run writes in a second STOP, so the test failed. The RTL ignores a restart
in OFF, where only run = 1 starts a search.

Fix: the model ignores a restart in OFF and in STOP, as the sequencer does. After the fix every write of
`power_up()` after the stop lands in OFF, and the host test passes 35 of 35. With the driver's old
`stop()`, which did not wait, this test and two others fail.
