# vco: the seeded band margin and the V-to-I amplifier's single devices

**Run:** `make band-margin-seeded` (the vco bench at ss_hot with AKERIN_VCO_SEEDS=30, seeds 5000 to
5029, schematic), with `signoff sim signoff/akerin.toml vco --corner C` at the five corners and
`signoff sim dev/bias-mismatch.toml spread --corner ss_hot` for each change.

**Before** (the blocks of commit 5e453f8): dr2_margin_seeded_pct = -2.15% (seed 5026) with 6 of 30 seeds
below 0. Band 7's tuning below vmid was 18.9 +- 3.0% over the seeds against 17.76% nominal, and its
nominal margin at ss_hot was +1.14%. The cause recorded then was the vmid buffer's offset and the ratio
of the V-to-I copy and the I0 mirror.

**What was missed:** the V-to-I amplifier's offset adds to vctrl in I_v = vr/R_deg + I0, and it moves
the tuning below vmid as the vmid offset does, at about a third of its weight a millivolt. Its two
input pairs (11 fins each side), its four mirror loads (22 fins) and its tails were single instances,
each drawn at the full 12 mV, while Mvi and Mvc were already five units a side and the I0 mirror is
degenerated.

## Attempt 1: vmid buffer units and degenerated amplifier loads

The blocks of commit 380bcb0.

The vmid buffer's pair went from 8 + 8 to 16 + 16 one-fin units and its loads from 4 + 4 to 8 + 8 (24
transistors more in the bias block, 101 to 125). The V-to-I amplifier's four loads got source resistors
of 2.7 kOhm (60 mV at 22 uA), meant to divide their share of the offset by about 1 + gm·Rs = 2 (4
resistors, no transistor).

| figure (ss_hot, schematic) | before | attempt 1 |
|---|---|---|
| band 7 DR-2 margin, nominal | +1.14% | +2.67% |
| band 7 tuning below vmid, nominal | 17.76% | 19.37% |
| vmid sigma, bias block alone (30 seeds) | 8.95 mV | 5.78 mV |
| vmid mean offset, bias block alone | +2.8 mV | +5.8 mV |

The nominal margin rose because the degenerated loads raise the amplifier's gain, so the V-to-I
follows 1/R_deg more closely and both sides of vmid tune further. The seeded run failed at seed 5019
(`the ring was still moving inside a window: period drift 0.53%`). After the step from vmid to 0.45 V
band 6's period still moved from 184.9 to 183.4 ps over the window's last six periods, a tail of about
1% a nanosecond that the nominal table does not show (0.29% at most). The run then printed nothing,
because the bench collected every seed before printing. The 21 tables that had finished gave a margin
of +4.57 +- 2.63% (worst -0.59%, seed 5007, one below 0) and a tuning below vmid of 21.7 +- 3.1%. The
mean moved up by the nominal gain, but the spread did not fall.

The bench now prints every measured seed before it fails a seed whose table failed.

## Attempt 2: the amplifier's pairs and PMOS-pair loads as units

The pairs became eleven one-fin units a side and the PMOS-pair loads eleven two-fin units a side (60
transistors more, 123 to 183 in the VCO). The nominal circuit is the same, and the five corners' figures
equal attempt 1's to the printed digits. A first cut that also split the four tail devices (191
transistors) stopped the vco bench at ss_cold: the table's operating point reported
`singular matrix: check nodes xvco.ckb and vddv#branch` before gmin stepping found it, and the bench
allows only an internal node's singular matrix there. The tails stay single devices.

| band 7 at ss_hot (schematic) | before | attempt 2 |
|---|---|---|
| dr2_margin_seeded_pct, worst of 30 | -2.15% (seed 5026) | +0.96% (seed 5017) |
| seeds below 0 | 6 | 0 |
| DR-2 margin over the seeds, mean +- sigma | +1.97 +- 2.63% | +3.30 +- 1.39% |
| tuning below vmid over the seeds | 18.9 +- 3.0% | 20.0 +- 1.8% |
| vmid over the seeds | 0.3121 V +- 8.3 mV | 0.3144 V +- 5.7 mV |
| transistors, bias block and VCO | 101 + 123 | 125 + 183 |
| seeded run, wall time (two runs at a time) | 9.7 min | 13.0 min |

**Fix:** attempt 2 is kept. The 84 added transistors and 4 resistors are carried by every bench that
holds the bias block or the ring (the vco bench goes from 296 to 380 devices). The largest draw left is
the vmid offset (5.7 mV sigma, at about 0.2% of tuning a millivolt), and the nominal margin at ss_cold
(+1.78%) is now the least of the five corners.
