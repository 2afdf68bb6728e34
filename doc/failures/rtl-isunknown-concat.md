# rtl: the reset test saw unknowns on known outputs (Icarus $isunknown on a concatenation)

Run: `make -f rtl/rtl.mk rtl-reset`, first run of tests/rtl/tb_akerin_bandcal_reset.sv (Icarus 13.0).

What failed: all five phases failed with `reset_unknowns = 908`, while the printed outputs were all 0/1
(band 100, hold 1, pump_en 0, cal_done 0, cal_fail 0).

Cause: a tool fault, not the block. In Icarus 13, `$isunknown({band, hold, ...})` returns 1 for a
concatenation of known signals; on a single vector it is right (checked in a three-line module:
`$isunknown({3'b100, 1'b1})` gives 1, `$isunknown(3'b100)` gives 0).

Fix: the test uses the reduction XOR, `(^{band, hold, pump_en, cal_done, cal_fail}) === 1'bx`, which is x
whenever any bit is x or z. Result: 5 passed, `reset_unknowns = 0`; removing the reset of one output flop
(cal_fail) on a copy makes three phases fail, so the check bites. Any later Icarus bench of the logic
should do the same.
