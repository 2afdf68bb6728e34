# Bias: the doubled vmid buffer pair raised vmid's sinking Rout at ss_hot

**Run:** `signoff sim dev/bias-vco.toml bias --corner ss_hot` (schematic) on the blocks of
commit 5e453f8 and of commit 2ddb178, whose vmid buffer pair and loads were doubled in units to cut the
vmid offset for band 7's seeded margin.

**Seen:** vmid's output resistance sinking 60 uA rose from 346 to 454 Ohm, against the 500 Ohm it must
meet while hold = 1, and vmid's offset on the nominal schematic from +1.6 to +3.0 mV. The sourcing
side hardly moved (73 and 72 Ohm), nor did tt (33 / 53 Ohm sourcing / sinking before, 32 / 55 after),
and ss_cold sinks with 56 Ohm.

**Cause:** the 16 + 16 pair and 8 + 8 loads carry the same 4 uA tail, so each fin runs at half the
current. The pair's Vsg falls, tb sits lower, and gb, which must rise towards tb to turn Npo off while
the class-A sink (66 uA at ss_hot) takes 60 uA from vmid, has less room. Note that the same mechanism
leaves vmid unregulated in lock at ff_hot (0.463 V in the hold-leak run against 0.465 vdd = 0.342 V),
where Npo's subthreshold current at gb's highest level exceeds the 4 uA keeper.

**Attempt, not landed** (commit a1fb1b0, reverted in the next): A2 as two copies of the 8 + 8 buffer in
parallel: the tail Ntb from 4 to 8 fins, Rsm1 and Rsm2 from 25 to 12.5 kOhm (50 mV at 4 uA again) and Cm
from 100 to 200 fF, so that every device runs at the old current a fin and A2's loop bandwidth stays
where it was.

| figure (bias bench, schematic) | 8 + 8 pair | 16 + 16 pair, 4 uA | 16 + 16 pair, 8 uA |
|---|---|---|---|
| Rout sinking 60 uA, ss_hot | 346 Ohm | 454 Ohm | 366 Ohm |
| Rout sourcing 60 uA, ss_hot | 73 Ohm | 72 Ohm | 75 Ohm |
| vmid offset, ss_hot | +1.6 mV | +3.0 mV | +2.3 mV |
| bias power in hold, ss_hot | 0.149 mW | 0.149 mW | 0.150 mW |
| Rout sinking / sourcing, tt | | 55 / 32 Ohm | 54 / 33 Ohm |

With `signoff sim dev/bias-mismatch.toml spread --corner ss_hot` (30 seeds) the attempt keeps
the doubled pair's vmid sigma (5.71 mV against 5.78 mV, and 8.95 mV with the 8 + 8 pair) and lowers the
mean offset from +5.8 to +4.8 mV.

It was not landed because the vco bench at five corners, the seeded band margin, the hold bench and
the loop bench, which a change to the vmid buffer must pass, did not fit in the time left. It is the
next change to the block, with those runs.
