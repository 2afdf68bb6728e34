# Jitter: the V-to-I amplifier's loads in the control chain's noise

**Run:** the model bench at ss_hot (model loop with the schematic's noise sources from the noise budget
at the N = 16 lock point), before as `make phase-noise` and after as
`signoff sim signoff/akerin.toml model --corner ss_hot --out build/sig-phase-noise`, the same run without
its plots.

**Before** (the netlist of commit 5e453f8): jitter_ps at ss_hot was 4.26 ps at N = 16 (4.17 to 4.26 ps
over N = 12 to 16), against the 4 ps stretch row. The largest shares were the V-to-I's Mvi and Mvc (1.92
ps), the diode Nd (1.85), the V-to-I amplifier (1.80), the filter resistor (1.66), the PMOS copy and
diode Nmp, Npd (1.34) and the ring's starvers (1.12).

**What was tried:** the amplifier's input-referred noise sets a noise voltage on vr, which R_deg turns
into control current, and its mirror loads add their own noise current at g. Source resistors of
2.7 kOhm (60 mV at 22 uA) under the four loads divide the loads' noise current by about 1 + gm·Rs,
and each resistor was expected to add less noise than it removes. The resistors do not touch the copies' gm/I, so
the V-to-I's loop gain does not fall. Degenerating Mvi and Mvc or the diode-to-starver mirrors instead
lowers that loop gain or moves the ring's headroom, and costs the tuning below vmid that band 7's
margin needs, so neither was run here.

| ss_hot, model with the schematic's noise sources | before | with the degenerated loads |
|---|---|---|
| jitter_ps, worst ratio | 4.26 ps (N = 16) | 4.19 ps (N = 16) |
| jitter_ps, N = 12 to 16 | 4.17 to 4.26 ps | 4.11 to 4.19 ps |
| V-to-I amplifier share at N = 16 | 1.80 ps | 1.44 ps |
| the four source resistors (VCO control, other) | | 0.88 ps |
| amplifier and its resistors together | 1.80 ps | 1.68 ps |
| V-to-I pass and copy, Nd, Nmp and Npd | 1.92, 1.85, 1.34 ps | 1.90, 1.82, 1.31 ps |

**Result:** the jitter fell by 0.07 ps and the stretch row (4 ps) still misses at ss_hot. The loads'
own share fell by a fifth, but the resistors add back most of it, because at 60 mV the degeneration is
only about gm·Rs = 1. The change is kept for the seeded band margin it also buys (the vmid and V-to-I
offsets, a separate note), not for its noise. What is left is spread over Mvi and Mvc, Nd, the filter
resistor and the PMOS copy, each 1.3 to 1.9 ps. Meeting 4 ps at ss_hot needs 1.6 ps² out of the budget,
for example 43% of Mvi and Mvc's noise power, or a smaller cut in several of these groups.
