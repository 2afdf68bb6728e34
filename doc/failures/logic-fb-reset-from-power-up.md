# Logic: the fb domain was never reset with rst_n low from power-up (R-13)

Run: `make rtl-ctrl-reset`, phase "rst_n low from time zero": rst_n low from time zero with the
reference running, 2000 ref cycles, then release.

What failed: the fb domain's reset synchroniser took rst_n && en. The ring runs only while en = 1, so
with rst_n low from power-up no fb edge and no falling reset edge reached the fb flops. The reference
monitor's trip, lor and STATUS[2] stayed unknown, and after release the search waited in its settle
state for ever. The earlier reset test started with rst_n = 1 and drove a falling edge, so it never met
this case.

Fix: the fb domain is reset from the ref domain's synchronised reset and en (rst_ref_n && en). The ref
domain's reset is asserted on the first ref edge with rst_n low, so the fb flops are reset with no fb
edge. After the fix every output is known from the first ref edge, and the search ends after release
(7 passed, reset_unknowns = 0). The old wiring fails both new phases.
