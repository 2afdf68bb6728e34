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
yet (doc/logic.md).

## Figures

All from the clean-clone `.ci/run` of 2026-12-21 22:57 unless a row says otherwise; "schematic" is
transistors, "model" the behavioural loop. Worst over the five corners unless a corner is named.

| quantity | value | limit | source |
|---|---|---|---|
| output range, band 0 at 0.20 V / band 7 at 0.45 V | ≤ 2.44 GHz / ≥ 7.31 GHz | ≤ 3.75 / ≥ 5.0 GHz | `vco` bench, schematic |
| bands at vmid (band 0 / band 7) | 1.61–3.23 / 5.98–8.01 GHz | cover 3.75–5.0 GHz | `vco` bench, schematic |
| adjacent-band overlap | ≥ 24.8% | ≥ 8% | `vco` bench, schematic |
| ring Kvco per band at vmid (tt) | 4.3–11.9 GHz/V | (spur budget assumed ≤ 7) | `vco` bench, schematic |
| lock: largest \|phase error\| over the last 10 cycles after a 100 ps step | 1.04 ps (tt), ≤ 6.94 ps (ss_cold) | ≤ 30 ps | `loop` bench, schematic |
| divider count error, N = 12..16 at the ring's highest frequency + 10% | 0 | 0 | `loop` bench, schematic |
| supply power, N = 16, 5 GHz, 20 fF load (tt) | 0.457 mW | ≤ 13 mW | `loop` bench, schematic |
| model vs transistors, phase-step response | ≤ 14.1% (ss_cold) | ≤ 20% | `loop` bench, model and schematic |
| shortest output pulse over handovers | 98.9 ps | ≥ 80 ps | `selector` bench, schematic |
| output duty, 30 mismatch seeds, 3.75 and 5.0 GHz | 48.9–50.3% | 48–52% (stretch) | `buffer` bench, schematic |
| band search (RTL) | 21 of 21 cases; cal_done 0.86 µs after reset release | | tests/rtl, Icarus; RTL simulation |
| cold start, N = 16 | band 5, vctrl 0.3686 V, lock 1.20 µs (tt); 0.98–1.36 µs over corners | 3 µs | `loop` bench notes, model |

## What is not measured yet

The rows in signoff/pending: the model bench (lock time, bandwidth, phase margin, jitter and lock point
at every ratio), the hold bench, the pump bench (reference spur), the detector bench (static phase error
over mismatch), the logic bench and its flow, the noise budget and the wire-load report. Jitter is not
stated: no noise budget exists yet, and the jitter of a noiseless transient is never given as random
jitter.
