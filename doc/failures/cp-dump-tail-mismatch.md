# cp: one threshold draw took the dump amplifier's tail under code 7

**Run:** `make pump-dump` (dev/pump_dump.py: bias and pump at code 7, up held on and then dn
held on, vctrl forced to 0.20 to 0.45 V in 50 mV steps, 30 seeds 7300..7329 of 12 mV delvtrand on every
transistor, each seed from the nominal power-up's state), ss_cold, schematic. The same bench ran on the
previous akerin_cp for the figures before.

**What failed:** with only one side on, the idle side's current flows through the dump node, and the
follower must carry it. The nominal cells held dump within 25 to 46 mV of vctrl, but 9 of the 30 seeds let
it run 129 to 367 mV away (seed 7300: +367 mV with dn alone at 0.20 V, -200 mV with up alone at
0.45 V). Over the seeds, |mean| + 3 sigma of dump - vctrl was 314 mV. The idle side's node follows dump,
and the next change-over shares that charge into vctrl, so the pump's gain falls during acquisition and
after a loss of reference.

**Cause:** each half's tail was one 56-fin device on vbn at l = 40n, in weak inversion: about 34 uA at
ss_cold against 25.5 uA at code 7. A 12 mV draw on that single instance moves it by about 35%, and vbn
follows the beta multiplier while the code's current follows I_u, so the ratio also moves with the
corner.

**Fix:** the tails come from I_u. The NMOS tail is four 3-fin units on iu_cp (17 to 23 I_u, 1.4 to 1.9
I_u a fin at every corner); the PMOS tail is five 8-fin units mirrored from a diode of two units, which
two 2-fin units on iu_cp feed with 8 I_u (20 I_u). Each tail is at least twice the code-7 current, and
its units average the draws (5 to 7% sigma for the NMOS tail, about 14% for the PMOS tail through its
mirror). akerin_cp has 9 more transistors (195).

**After:** |mean| + 3 sigma of dump - vctrl is 40 to 69 mV over the six levels (worst 68.7 mV, dn alone
at 0.20 V), the largest of any seed 57.1 mV (seed 7310). The nominal cells at the five corners keep
dump within 13 to 36 mV (and seeds 7300 and 7301 within 38 mV).
