# Detector bench: the first cycle after pump_en carried less charge

**Run:** `detector` deck with the level steps moved into 2 ns gaps (nine measured cycles, the first
right after pump_en rises), one nominal seed at tt.

**What failed:** the zero-charge offset at 0.20 V came out at -3.34 ps against -1.61 ps from the
earlier deck, which had an unmeasured cycle before it; the other two levels agreed within 0.03 ps.
The first cycle's net charge at a -10 ps offset was -0.044 fC against -0.128 fC one cycle later.

**Cause:** the first pulses after the detector leaves reset meet the pump's switch nodes (sp, sn) and
the dump node at their idle levels of the start-up, not at the levels they return to every cycle.

**Fix:** one unmeasured warm-up cycle at the first offset before the first level's three cycles.
The 0.20 V offset is then -1.70 ps (0.09 ps from the twelve-cycle deck), for 3.2 ns more a run.
