# model: a cubic per band missed the transistor tuning table by up to 1%

Run: the first ring model fitted to the VCO bench's first-cut table at tt (7 levels, 0.15 to 0.50 V,
8 bands).

What failed: the first ring model was a least-squares cubic per band about vmid. On the transistor table
its error was +1.0% at 0.20 V and −0.43% at 0.3255 V in every band (the table bends near 0.2 V, where
the V-to-I amplifier hands over between its NMOS and PMOS input pairs). The band search judges each band
at vmid, so the model would have misplaced a band boundary by about 0.4%, and the lock point by about
3 mV.

Cause: a cubic can't follow the kink of the two-pair amplifier; more terms would oscillate between the
7 points.

Fix: the ring (model/akerin_vco.va) interpolates the table piecewise-linearly through every point (hat
functions on 8 levels; a shorter table is extended along its end slope, which the model also follows
beyond the table). The table is reproduced exactly at each level (tests/test_model.py,
test_table_passes_through_every_point_and_extends_by_end_slope). On the same table the new ring locks
at every ratio 12 to 16 at tt.
