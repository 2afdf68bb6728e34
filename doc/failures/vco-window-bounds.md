# Ring table windows shorter than three periods

**Run:** the ring table at all five corners (`signoff sim signoff/akerin.toml vco --corner C`), schematic.

**Cause:** F_SLOW_GHZ in akerin/vcochar.py was meant to hold each band's lowest frequency at 0.20 V
over the corners, but bands 1 to 5 ran up to 7% below it at ss_cold and ss_hot, so some measurement
windows held only 2.9 periods of ck.

**Fix:** F_SLOW_GHZ now sits 5% under the slowest corner's frequency, and each window shrinks with
vctrl by the band's smallest tuning slope (1.7 per volt, at least 1.93 per volt seen at every corner).
Every window holds at least 3.26 periods. The settle times after a step moved to 1.3, 1.7 and 0.5 ns,
and the largest drift inside a window is 0.30% at ss_hot against the 0.5% limit.
