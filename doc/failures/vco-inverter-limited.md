# VCO: first ring was limited by its inverters, not its starvers

Run: bands 0 and 7 of the first cut of blocks/akerin_vco.sp at tt, 2026-12-21 19:52, schematic.

Seen: band 0 ran at 1.54..1.63 GHz and band 7 at 18.7..19.6 GHz over vctrl = 0.15..0.50 V: a 6%
tuning range where f proportional to I_v gives 70%, and a band ratio of 12.

Cause: the ring inverters had 6 fins (about 250 uA of drive) against starvers of 48/72 fins carrying
12 x I_v (0.4..0.8 mA), so the inverters set the stage current and vctrl had little left to control.
The band capacitors (3/6/12 fF) were 14x the ring's own node capacitance, hence the band ratio.

Fix: inverters 44/44 fins (5x the starvers' current, and their gate and drain capacitance is now the
ring's fixed load, about 8 fF a node, which does not spread with cspread), starvers 4x the diodes
(32/48 fins at l = 40n), Cu = 2.4 fF (7 Cu about 2x the fixed load). Band 7 / band 0 at vmid is now 3.1
at tt and tuning over 0.20..0.45 V is 1.53x (run `vco`, tt, 20:25).
