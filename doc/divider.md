# Divider datasheet: akerin_prescaler and akerin_swallow

The feedback divider of the loop, N = 4M + S on transistors: a TSPC dual-modulus 4/5 prescaler
(`blocks/akerin_prescaler.sp`) clocked by the ring, and a pulse-swallow program and swallow
counter (`blocks/akerin_swallow.sp`) clocked by the prescaler's output. Every figure here is from
the schematic (transistors, ASAP7 LVT, every net loaded with cwire), run open loop by
`akerin/divchar.py`; none is from the model.

## Ports

| block | ports (in order) | notes |
|---|---|---|
| akerin_prescaler | vdd vss ck mc p | ck from the ring's restorer; mc = 1 divides by 5; p to the counter |
| akerin_swallow | vdd vss p m4 s1 s0 rst_n mc fb | m4, s1, s0 and rst_n static logic levels 0..vdd; mc to the prescaler; fb to the detector |

| ratio N | m4 | s1 s0 | M | S |
|---|---|---|---|---|
| 12 | 0 | 0 0 | 3 | 0 |
| 13 | 0 | 0 1 | 3 | 1 |
| 14 | 0 | 1 0 | 3 | 2 |
| 15 | 0 | 1 1 | 3 | 3 |
| 16 | 1 | 0 0 | 4 | 0 |

m4 = 1 with S > 0 is no product ratio; it gives 17, 18 and 20 (S = 1, 2, 3).

## How it works

Prescaler: three TSPC flip-flops on ck's rising edge, state (q1 q2 q3) with q1+ = nor(q2, q3),
q2+ = q1, q3+ = q2·mc. mc = 0 cycles 000 100 110 010 (4 states); mc = 1 appends 001 (5 states).
Each flop samples its inverting stage-1 gate, so the logic is folded into the flops (a nand in
FF1 and FF3); one static inverter (q2 to q2b) closes the FF2-to-FF1 loop. p = not q2 through two
inverters: it rises once per prescaler cycle, on the ck edge on which q2 falls.

Only the mc sample taken on the edge that ends the second q2 = 1 state decides whether state
001 follows; that is the edge on which p rises (the decision edge). The counter moves mc on p's
rising edge, so mc changes a fixed delay after one decision edge (28 to 53 ps in the runs below,
always after q2 has fallen, which masks mc at FF3) and must be settled before the next, at least
4 ck periods later. Required: settled at least 1 ck period before it. Measured: 3.68 to 3.79 periods at the stated
frequencies at every corner, 2.9 at 30 GHz (tt).

Counter: a mod-M state counter (a, b) on p's rising edge, a+ = not b · (not a + m4) · rst_n,
b+ = a (M = 3: 00 10 01; M = 4: 00 10 11 01), and a registered mc+ = s1·s0 + s1·not b +
s0·not a·not b, high in S of the M cycles. A cycle that follows an mc = 1 cycle is 5 ck periods
long, so any M adjacent cycles hold 4M + S periods. fb is b through two inverters (4-fin driver):
one rising edge per N ck cycles, high for 4 or 5 of 12..15 periods (M = 3) or 8 of 16 (M = 4).

Reset is synchronous: rst_n = 0 clears a on the next p edge and b on the one after, and holds fb
low (no fb edges) while it lasts; it needs the ring to run. From any power-up state the prescaler
and the counter enter their cycles within two edges.

After a change of m4 or s1 s0 the first one or two fb intervals may have any length between the
old and the new ratio; the run below ignores two fb periods after each change.

## Loads and levels (for the blocks around it)

| pin | load or drive |
|---|---|
| ck | 27 fins of gate (9 per flop) and cwire; full-swing 0..vdd clock; counts right at ck duty 35.8% and 65.8% (ss_cold, 7.5 GHz) |
| fb | driven by a 4-fin inverter; loaded in the runs by three 3-fin inverters |
| m4 s1 s0 rst_n | gates of 2 to 4 devices of 2 to 3 fins each; run through 1 kOhm with 20 ps edges |
| fb delay | fb rises a fixed delay after the decision ck edge (see the table): a static offset the loop absorbs |

Device count: prescaler 37 transistors, counter 49 (86 together).

## Figures (schematic, open loop, every ratio 12..16 in one run)

Each run: `signoff sim benches/dev/divider.toml BENCH --corner C` (the development configuration in benches/dev/),
which runs `python3 -m akerin.divchar F` at the corner; the clock is a pulse source behind a
two-inverter driver in the deck, controls through 1 kOhm with 20 ps edges, 7 fb periods at each
ratio of which the last 4 are counted. count_error = max |counted ck cycles between adjacent fb
rising edges - N|. Power is the mean supply power of each block over the counted run; the power of
ck's driver (its last inverter with the prescaler's clock pin) is printed apart.

| corner | f_in (GHz) | count_error | prescaler (mW) | counter (mW) | mc settled before the decision (ck periods) | mc after the decision (ps) | run |
|---|---|---|---|---|---|---|---|
| tt | 7.5 | 0 | 0.0096 | 0.0027 | 3.73 | 36 | `divider`, tt |
| ff_hot | 7.5 | 0 | 0.0129 | 0.0044 | 3.76 | 32 | `divider`, ff_hot |
| ff_cold | 7.5 | 0 | 0.0113 | 0.0032 | 3.79 | 28 | `divider`, ff_cold |
| ss_cold | 6 | 0 | 0.0062 | 0.0017 | 3.75 | 42 | `divider`, ss_cold |
| ss_hot | 6 | 0 | 0.0070 | 0.0023 | 3.71 | 47 | `divider`, ss_hot |
| ss_cold, ck duty 35.8% | 7.5 | 0 | 0.0078 | 0.0021 | 3.69 | 42 | `divduty`, ss_cold |
| ss_cold, ck duty 65.8% | 7.5 | 0 | 0.0077 | 0.0021 | 3.69 | 42 | `divduty65`, ss_cold |
| ss_cold, cwire 0.3 fF | 6 | 0 | 0.0089 | 0.0024 | 3.68 | 53 | `divider --at cwire=0.3f`, ss_cold |

fb rises 49.6 ps (tt), 45.0 ps (ff_hot) and 56.7 ps (ss_cold) after its decision ck edge, with a
spread under 1 ps over the run (the same runs). Power of ck's driver with the clock pin: 6.5 uW at
tt, 7.5 GHz.

Budgets: prescaler <= 0.6 mW, counter <= 0.4 mW. Measured: below 0.013 and 0.0045 mW at the stated
frequencies at every corner; 0.037 and 0.010 mW at 30 GHz at tt.

Highest input frequency: at tt every ratio counts right at every frequency tried, up to 30 GHz
(bench `divfmax` at tt, three runs: 7.5, 9, 10.5, 12, 13.5 GHz; 13.5, 15, 16.5, 18, 20 GHz; 20, 23,
26, 30 GHz; ck swings rail to rail at 30 GHz behind the deck's driver). The failing frequency was
not searched for: 30 GHz is a lower bound, four times the fast corners' 7.5 GHz. At 30 GHz mc is
still settled 2.9 ck periods before the decision. At ss_cold every ratio counts right
at 7.5, 9, 10.5 and 12 GHz (bench `divfmax`, ss_cold), twice the planned 6 GHz. At ff_hot (the
leakiest corner for the dynamic nodes) the ratios 12, 15 and 16 count right at 1 and 2 GHz (bench `divlow`, ff_hot).

Doubled wire load (cwire = 0.3 fF) at ss_cold, 6 GHz: count_error 0, mc settled 3.68 periods
before the decision (bench `divider --at cwire=0.3f`).

## Not done, and known weaknesses

- Mismatch: three fixed seeds only (12 mV threshold sigma on each of the 86 transistors, drawn by
  `divchar.with_mismatch`), at ss_cold, 6 GHz: every ratio counts right, mc settled 3.75 periods
  before the decision, fb delay within 0.5 ps of the nominal run (bench `divmm`, seeds 1 2 3).
  The same three seeds at ff_hot, 7.5 GHz: every ratio counts right, mc settled 3.76 periods before
  the decision (bench `divmm`, ff_hot). No statistical run of more seeds.
- Stage-3 dip: a TSPC output that stays high across an edge dips while its stage-2 node discharges;
  q2 dips to 0.45 V at ss_cold (0.665 V supply) and 0.48 V at tt. The two inverters to p filter it
  (p stays within 10 mV of its rail); fb and mc stay within 35 mV of theirs (read from the
  tables of the tt, ss_cold and ff_hot runs at the stated frequencies).
- No DC operating point with ck or p held at a rail (dynamic nodes; doc/failures/prescaler-dc-operating-point.md).
  A deck with these blocks must ramp its supplies, start with uic, or drive ck from the ring.
- The dynamic nodes hold state for half a ck period; counted right at 1 GHz at ff_hot. Below that,
  and with the ring stopped, the state is lost (it recovers within two edges when ck returns).
- Reset is synchronous on p: it takes effect only while the ring runs.
