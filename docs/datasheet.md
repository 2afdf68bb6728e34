# Akerin datasheet (first cut)

Akerin is an integer-N charge-pump PLL on ASAP7 LVT FinFETs: 312.5 MHz × N, N = 12..16, 3.75 to 5.0 GHz,
0.7 V ± 5%, −40 to 125 °C. Pre-layout, on predictive models; every analog block is a hand-written
transistor schematic simulated with an estimated 0.15 fF on every net and ideal R and C with ±20% spread.
This page gives the IP's figures; each block has a page of its own:
[bias and VCO](bias-vco.md), [detector, pump and filter](pfd-cp-lpf.md), [divider](divider.md),
[selector and output buffer](selector-outbuf.md), [logic](logic.md), and the model in
[model/README.md](../model/README.md) and the band search in [rtl/README.md](../rtl/README.md).

## Pins of akerin_pll (blocks/akerin_pll.sp)

| pin | dir | what |
|---|---|---|
| vdd, vss | supply | 0.7 V ± 5% |
| ref | in | 312.5 MHz reference (also the bypass clock) |
| rst_n | in | 0 resets the divider and puts the output on bypass |
| en | in | 1 enables bias and ring |
| hold, holdb | in | 1/0: vctrl tied to the buffered vmid (band search) |
| pump_en | in | 1 enables the detector (0 holds up = dn = 0) |
| band2..0 | in | ring band, code up = frequency up |
| icp2..0 | in | pump current (icp + 1) × I_u, I_u = 0.6·vdd/R_u (4 µA at tt); 3 = 16 µA |
| m4, s1, s0 | in | N = 4M + S: m4 = 1 gives M = 4 (S must be 0), else M = 3; S = s1 s0 |
| sel_vco | in | 1 hands the output over to the ring, glitch-free |
| out | out | the clock, into 20 fF |
| vctrl, ck, fb | observe | control voltage, ring output, divided clock |

The logic (rtl/) drives every input but ref, vdd and vss. Built so far: the band search
(akerin_bandcal); the sequencer, lock detector, loss-of-reference monitor and registers are not built
yet (docs/logic.md).

## Figures

FIGURES_TABLE

## What is not measured yet

The rows in signoff/pending: the model bench (lock time, bandwidth, phase margin, jitter and lock point
at every ratio), the hold bench, the pump bench (reference spur), the detector bench (static phase error
over mismatch), the logic bench and its flow, the noise budget and the wire-load report. Jitter is not
stated: no noise budget exists yet, and the jitter of a noiseless transient is never given as random
jitter.
