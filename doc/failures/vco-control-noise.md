# Jitter: the VCO's control chain set the ring's frequency noise

Runs: `akerin.noise.measure` at the N = 16 lock point and `akerin.noise.jitter` at every ratio, tt,
schematic, with the first cut's loop values (Icp 16 uA, R 5 kOhm, C1 20 pF, C2 0.67 pF, V-to-I pole
0.25 ns, pump on-time 70 ps, Kvco from the VCO bench's table at each lock point). These are estimates
from the ring's impulse sensitivity and .noise, with the reference taken as ideal.

## Seen

With the first cut's VCO and bias the budget gave 10.9 ps at N = 16 (limit 5 ps). The control chain
made 10.6 ps of it and the ring's own devices 2.3 ps:

| source | share (ps) |
|---|---|
| V/R reference (Npr, A1, R_u) | 5.4 |
| V-to-I pass and copy (Mvi, Mvc) | 4.2 |
| PMOS copy and diode (Nmp, Npd) | 4.1 |
| NMOS diode Nd | 3.9 |
| bias divider | 3.7 |
| V-to-I amplifier | 3.2 |
| I0 mirror | 2.4 |
| ring starvers | 2.2 |
| R_deg | 1.7 |
| filter R | 1.3 |

The chain's white frequency noise at 1 MHz was about 690 Hz/rtHz at 5 GHz (L(1 MHz) about -66 dBc/Hz),
against about 130 Hz/rtHz from the ring's own devices.

## Cause

The ring's frequency follows its control current (df/dI_v = 79 MHz/uA measured at 5 GHz, against f/I_v
= 91 MHz/uA), so every noise current in the chain is frequency noise. At 55 uA of control current each
device's noise is large relative to its current, and the reference device's and the divider's noise
reach I0 through the unfiltered mirror gate.

## What changed

1. The bias block filters the gate of the fixed-current mirrors and compensates its divider. With the
   first filter (4 MOhm and 100 fF, a 400 kHz pole) the V/R reference fell from 5.4 to 0.5 ps and the
   divider from 3.7 to 0.1 ps, but the filter resistor itself gave 12.9 ps: the mirrors saw its kT/C
   noise (about 200 uV rms on their gate) below the pole, and the loop passes much of it. The filter is
   now 20 MOhm with 1 pF (an 8 kHz pole), and each mirror group has a source resistor.
2. The VCO runs 5.5 times the current at the same fins per uA through the V-to-I amplifier, Mvi and
   Mvc, the diodes, the copies and the ring (R_deg 9.4 to 1.709 kOhm, band capacitors x5.5, I0 16 to 88
   uA). V0, Kvco/f and the band plan stay put, and 3 fF a ring node holds the top band where it was.
   The vco bench's rows hold at all five corners.

## Figure after

At tt with both changes, the same budget gives 3.66 ps at N = 16 (3.56 to 3.66 ps over N = 12 to 16),
and 3.19 (ff_cold) to 4.56 ps (ss_hot) over the five corners. The shares at tt:

| source | share (ps) |
|---|---|
| PMOS copy and diode (Nmp, Npd) | 1.71 |
| V-to-I pass and copy (Mvi, Mvc) | 1.67 |
| NMOS diode Nd | 1.53 |
| filter R | 1.30 |
| V-to-I amplifier | 1.26 |
| ring starvers | 0.92 |
| I0 mirror | 0.69 |
| R_deg | 0.68 |
| mirror gate filter (Rf) | 0.18 |
| V/R reference | 0.01 |

The row holds in this estimate; the stretch row (4 ps) misses at ss_hot and ss_cold. The model bench
prints the same budget with its fitted loop values, which move these shares.
