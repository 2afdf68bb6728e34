# outbuf: the first cut's output duty sat 0.7% low

**Run:** `signoff sim dev/selector-outbuf.toml buffer --corner tt`, first cut (3 seeds):
duty_nominal_pct 49.49 (3.75 GHz) and 49.31 (5.0 GHz); the seeds 48.86..49.43. Inside 50 +- 2%, but 0.7%
of the window gone before mismatch.

**Cause:** probed stage by stage on the nominal run at 5 GHz (duty at vdd/2 of each node):
the bench's clock inverter (4/4 fins) gave ck 49.65%, because the kit's LVT PMOS is about 10%
weaker than the NMOS at equal fins (FO4: tplh 6.5 ps, tphl 5.9 ps); the selector's gate and output
NANDs moved it by -0.5%, and the buffer's four stages by +0.2% (the 1-fin first stage, driving 4 fins,
is the only stage whose rise/fall difference does not cancel against the next one's).

**Fix:** the bench's source inverter, which stands in for the VCO's output restorer, is 4 NMOS / 5 PMOS
fins, which puts ck at 50.00%; a restorer that is not at 50% is the VCO's error, and it goes straight to
the pin. Trying the selector's output NAND at 3 PMOS fins overshot (50.77% at 5 GHz); it stays at 2, and
the path from ck to the pin now costs -0.26% at 5 GHz (nominal 49.74%) and -0.19% at 3.75 GHz. Over
30 seeds at tt the duty is 49.68 +- 0.36% (sigma) at 5 GHz, extremes 48.60..50.41.

Later, the split of the duty path into unit instances (see the note on the buffer's duty under mismatch) moved the nominal to
49.65% at 5 GHz and 49.75% at 3.75 GHz (tt); the 30 seeds are now 49.61 +- 0.25% at 5 GHz.
