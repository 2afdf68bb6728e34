# cp: large phase errors gave 20% less charge than Icp * dt

**Run:** `signoff sim dev/pfd-cp-lpf.toml pfdcp_dev --corner tt`, the dump amplifier with 4 uA
tails.

**What failed:** the net charge for fb lagging by 200 ps was +2.43 fC and for fb leading by 200 ps
-2.73 fC, against +-3.2 fC for 16 uA x 200 ps; near zero the slope was right (15.2 uA from -2 to +2 ps).

**Cause:** while only up (or only dn) is on, the other side's whole current flows into the dump node,
and the amplifier could sink or source only its 4 uA tails. The dump node slewed, the idle side's
common node (sn or sp) followed it, and when that side switched to vctrl at the reset its node
capacitance shared the difference into vctrl.

**Fix:** 16 uA tails in both halves (one half alone carries the code-3 current), pairs and mirrors
scaled with them. Codes above 3 still exceeded one half's tail (cp-dump-code7.md).
