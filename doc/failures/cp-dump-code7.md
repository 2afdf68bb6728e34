# cp: the dump amplifier collapsed at the highest pump code

**Run:** a development deck of akerin.pumpchar (bias and pump, up held on and then dn held on, vctrl
forced to 0.20 V, vmid and 0.45 V, 1 ns a level) with the dump node recorded, through `signoff sim`
at ss_cold and ff_cold, codes 3 and 7, before and after the change.

**What failed:** with only one switch on, the idle side's whole current flows through the dump node,
and the first cut's amplifier (two follower halves with 16 uA tails from vbn) let the node run away
from vctrl. At code 7, dump - vctrl was -146 to -320 mV with up alone on and +158 to +397 mV with dn
alone on (ss_cold; -138 to -307 and +204 to +397 mV at ff_cold). At code 3 it was already 49 to 95 mV.
The idle side's node (sp or sn) follows the dump node, and the next change-over shares its charge into
vctrl: the pump's charge then depends on how long one side was on alone, which is a loss of gain at
large phase errors and during acquisition.

**Cause:** a half's tail was 16 units of vbn, about 11 uA at ss_cold against 12.7 uA at code 3 and
25 to 42 uA at code 7 (at the range ends only one half conducts). vbn spreads with the beta
multiplier while Icp follows the V/R reference, so the ratio moves with the corner.

**Fix:** tails of 56 units of vbn in each half (about 56 uA at tt against 32 uA at code 7), the pairs
as four 10-fin units and the loads as three 7-fin units a side. After: dump - vctrl -25 to
-41 mV and +24 to +46 mV at code 7, -12 to -21 and +13 to +25 mV at code 3 (ss_cold); -23 to -37 and
+24 to +42 mV at code 7 at ff_cold.

**Still open:** a follower that delivers its whole tail current keeps an error of 25 to 46 mV at
code 7. It matters only while one side is on alone (large phase errors); in lock both sides switch
within the static phase error of each other.
