# Logic bench: search_zero_vmid at a near tie between bands 5 and 6

**Run:** the clean-clone CI run of 2026-12-24 from 04:10 (commit c010fef, the VCO at 66 I_u), logic
bench at tt (model).

**Seen:** row logic_bench read 1 against 0: the case search_zero_vmid kept band 5 from a search started
at 26 mV and band 6 from one started at vmid, and its check "same band" failed. Both searches locked.

**Cause:** at tt and N = 16 the target sits near the middle of bands 5 and 6 at vmid (4.50 and
5.54 GHz against 5.00 GHz). Their counts over the 64-cycle check window lie within one count of each
other's error, and the search resolves one count, so the ring's phase at the count decides between
them. The two starts leave the ring at different phases. On the VCO at 22 I_u both starts had kept the
same band.

**Fix:** the case judges as lor_search already does: the same band, or two bands that both lie within
one count of the least error at the hold voltage (nearest_bands in benches/logic.py). A start from 0 V
that counted a slow ring would still fail it, because it keeps a band outside that set. The rerun at
tt keeps band 5 from 0 V and band 6 from vmid, both within one count, and the case passes.
