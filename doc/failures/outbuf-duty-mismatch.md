# outbuf: duty under mismatch came within 0.2% of the limit at ss_cold

**Run:** `signoff sim dev/selector-outbuf.toml buffer --corner ss_cold` with the first cut
(buffer stages of 1, 4, 2 x 8 and 4 x 16 fins; the selector's ck-path NANDs as single 2- and 3-fin
devices): 30 seeds, duty at 5 GHz 49.60 +- 0.47% (sigma), lowest 48.20% against the stretch limit of 48.
Passed, with no margin for a second draw of seeds.

**Cause:** the bench draws one 12 mV threshold shift per device instance, whatever its size, so a
single large device averages nothing. The buffer's 1-fin and 4-fin first two stages and the output NAND's
pull-up, each a single instance, carried most of the measured sigma.

**Fix:** every device on the ck-to-pin path is split into parallel unit instances: the buffer is now
2 x 1, 8 x 1, 6 x 4 and 8 x 8 fins (stages of 2, 8, 24, 64 fins: the first stage doubled so it could be
split, tapers 4, 3, 2.7 and fanout 2.7 into 20 fF), and the selector's gv NAND and the output NAND's
ck-side devices are 1-fin instances. Rerun at ss_cold (same bench, same seeds): 49.52 +- 0.32% at
5 GHz, range 48.92..50.02; at 3.75 GHz 49.65 +- 0.24%. The remaining offset (-0.5%) is the output
NAND (2 PMOS fins: 49.65% at tt; 3 fins overshoot to 50.8%).
