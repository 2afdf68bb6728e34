# rtl: the bench's VCO stopped after three edges (unsigned jitter)

Run: `make -f rtl/rtl.mk rtl-bench`, first run of tests/rtl/tb_akerin_bandcal.sv (Icarus 13).

What failed: 15 of 17 cases failed with every window counting 0 and no cal_done within 300 ref cycles;
only the two stopped-VCO cases passed. The behavioural VCO toggled fb three times and then waited.

Cause: the per-edge jitter was `jit_ps * (($urandom(seed) % 2001) - 1000) / 1000.0`. `$urandom` is
unsigned, so the subtraction wrapped to about 4e9 whenever the draw was below 1000, and the next fb edge
was scheduled some 60 µs later.

Fix: `int'($urandom(seed) % 2001) - 1000`. All cases then pass; the failure also showed that the stopped-
VCO path of the block (drain timeout, count 0, cal_fail at band 7) works, since the block finished
correctly with a dead fb.
