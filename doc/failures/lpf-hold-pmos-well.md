# Hold gate's PMOS well on holdb

**Found by:** reading blocks/akerin_lpf.sp. No bench showed it, because the kit's BSIM-CMG cards carry
no junction diodes.

**Cause:** the hold gate's PMOS (Nhp) had its well on holdb. In hold, holdb is at 0 V while vmid sits at
0.31 to 0.35 V and vctrl can start anywhere up to vdd after a loss of lock at the rail. The device's
source and drain junctions then forward-bias into the well, which is driven by a logic output. On
silicon that current would load holdb's driver and pull vctrl and vmid during the settling that the
band search depends on.

**Fix:** the well is tied to vdd, and akerin_lpf gains a vdd port first in its list
(`akerin_lpf vdd vss vctrl vmid hold holdb`). In lock, holdb is at vdd, so the device sees the same
voltages there as before. The hold bench now also starts vctrl and C1 at vdd, judged by the project
row hold_settle_vdd.

| corner | from 0 V (mV) | from 0.45 V (mV) | from vdd (mV) |
|---|---|---|---|
| tt | 0.69 | 0.32 | 0.97 |
| ss_hot | 2.51 | 1.36 | 3.49 |
| ss_cold | 2.61 | 1.57 | 4.04 |
| ff_hot | 0.088 | 0.031 | 0.116 |
| ff_cold | 0.072 | 0.028 | 0.102 |

The figures are |vctrl − vmid| at the first count, from `signoff sim signoff/akerin.toml hold --corner C`
(schematic). At tt the two starts that the bench already ran read the same with the well on holdb
(0.689 and 0.325 mV), because the model has no junctions and the cards give the well almost no body
effect.
