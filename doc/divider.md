# Divider

The divider gives the detector its feedback clock fb, one rising edge every N cycles of the ring's
clock ck, with N = 4M + S from 12 to 16. A TSPC dual-modulus 4/5 prescaler (akerin_prescaler) is
clocked by the ring, and a pulse-swallow counter (akerin_swallow) is clocked by the prescaler's output
p. You select N with m4, s1 and s0, which the logic decodes from the ratio register.

Every figure on this page is from the schematic (transistors, ASAP7 LVT, every net loaded with cwire),
run open loop. None is from the model.

## Programming

| ratio N | m4 | s1 s0 | M | S |
|---|---|---|---|---|
| 12 | 0 | 0 0 | 3 | 0 |
| 13 | 0 | 0 1 | 3 | 1 |
| 14 | 0 | 1 0 | 3 | 2 |
| 15 | 0 | 1 1 | 3 | 3 |
| 16 | 1 | 0 0 | 4 | 0 |

m4 = 1 with S > 0 is no product ratio. It gives 17, 18 and 20 (S = 1, 2, 3), and the logic never sets
it.

## Ports

| block | port | direction | level and load | driven by or drives |
|---|---|---|---|---|
| akerin_prescaler | vdd, vss | supply | 0.7 V ± 5% | |
| | ck | in | full swing 0..vdd, into 27 fins of gate (9 a flop) and cwire | the ring's restorer |
| | mc | in | 0..vdd, 1 divides by 5 and 0 by 4 | the swallow counter |
| | p | out | 0..vdd, ck/4 or ck/5 | the swallow counter's clock |
| akerin_swallow | vdd, vss | supply | 0.7 V ± 5% | |
| | p | in | 27 fins of gate (9 a flop) and cwire | the prescaler |
| | m4, s1, s0 | in | static 0..vdd, into gates of 2 to 4 devices of 2 to 3 fins each | the logic |
| | rst_n | in | static 0..vdd, 0 resets the counter | the logic |
| | mc | out | 0..vdd | the prescaler's FF3 |
| | fb | out | 0..vdd, one rising edge per N ck cycles, from a 4-fin inverter | the detector and the logic |

## Prescaler

Three TSPC flip-flops sample on the rising edge of ck. Each flop has three stages:

| stage | node | function |
|---|---|---|
| 1 | x | the inverting gate G of the inputs while ck is low (a static gate with a clocked PMOS in its pull-up) |
| 2 | y | NOT x, precharged high while ck is low and evaluated on the rising edge |
| 3 | q | NOT y while ck is high, held dynamically while ck is low |

A flop's output is therefore the sampled value of its stage-1 gate, and the next-state logic is folded
into the flops.

| flop | next state | gate G | output |
|---|---|---|---|
| FF1 | q1+ = NOR(q2, q3) | NAND(q2b, q3b) | q1b |
| FF2 | q2+ = q1 | NOT q1b | q2 |
| FF3 | q3+ = q2 AND mc | NAND(q2, mc) | q3b |

With mc = 0 the state (q1 q2 q3) cycles 000 100 110 010 (divide by 4). With mc = 1 it appends 001
(divide by 5). Every start state falls into the cycle within two edges. The loop from FF2 to FF1
passes two inverting flops but needs one inversion, so a static inverter from q2 to q2b closes it. That
inverter is the only static gate in a one-period path. p is NOT q2 through two more inverters, so
that the counter's clock load stays off the loop. p is high for 2 of the 4 or 5 ck periods and rises
once per prescaler cycle, on the ck edge on which q2 falls.

Only the mc sample taken on the edge that ends the second q2 = 1 state decides whether state 001
follows. That is the edge on which p rises (the decision edge). The counter moves mc on p's rising
edge, so mc changes a fixed delay after one decision edge, always after q2 has fallen, which masks mc
at FF3. It must be settled at least 1 ck period before the next decision edge, which comes at least
4 ck periods later. The figures below give the measured margin.

Devices are 2 fins unless the table below gives another size.

| devices | size | reason |
|---|---|---|
| stage-2 evaluate stacks | 3 fins | y must fall in a fraction of the 67 ps half period at 7.5 GHz, so that the dip on a held-high output is short |
| stage-3 pull-downs | 2 fins | smaller than the 3-fin stage-2 discharge, which keeps the dip small |
| FF2's output pull-up | 3 fins | q2 drives FF3, the loop inverter and p's inverters |
| FF3's pull-down stack | q2 next to x3 | q2 moves last, mc is slow |
| p's first inverter | 1 fin | a light load on the loop node q2b |
| p's second inverter | 3 fins | fan-out 9 into the counter's 27 clock fins, and a slow edge is fine at ck/4 |

## Swallow counter

A mod-M state counter (a, b) counts prescaler cycles on the rising edge of p, with M = 3 when m4 = 0
and M = 4 when m4 = 1. A third flop registers mc on the same edge, high in S of the M cycles. The
prescaler adds one ck period to each cycle that follows an mc = 1 cycle, so any M adjacent cycles hold
4M + S ck periods. fb is b through two inverters. It rises once per M prescaler cycles, and it is high
for 4 or 5 of 12 to 15 periods (M = 3) or 8 of 16 (M = 4).

| flop | next state | gate G, sampled | output |
|---|---|---|---|
| FA | a+ = NOT b AND (NOT a OR m4) AND rst_n | NOT(bb AND (ab OR m4) AND rst_n) | ab |
| FB | b+ = a | NOT ab | b |
| FM | mc+ = s1·s0 + s1·NOT b + s0·NOT a·NOT b | NOT(s1·(s0 + bb) + s0·ab·bb) | mcb |

The state (a b) cycles 00 10 01 at M = 3 and 00 10 11 01 at M = 4. The static inverter from b to bb
closes the a/b loop and feeds fb's driver, and mc is mcb through an inverter into the prescaler's FF3.
From any power-up state the counter enters its cycle within two p edges.

The flops are TSPC, as in the prescaler. p is at most 7.5 GHz / 4 = 1.9 GHz, so most devices are
2 fins. Stacks of three take 3 fins, and so do the stage-2 evaluate stacks, to keep the output's dip
short.

| devices | size | reason |
|---|---|---|
| rst_n in FA's pull-down | at the foot of the stack | a static input |
| mc driver | 2 fins | mc has at least 3 ck periods to settle |
| fb driver | 4 fins | a clean edge into a few inverter gates |
| loop inverter | 2 fins | drives FA, FM and fb's driver, about 10 fins |

## Reset and ratio changes

Reset is synchronous on p. rst_n = 0 clears a on the next p edge and b on the one after, and holds fb
low (no fb edges) while it lasts. It takes effect only while the ring runs, because p runs whenever
the ring does. In reset, mc is s1 OR s0, which is harmless.

After a change of m4 or s1 s0, the first one or two fb intervals can have any length between the old
and the new ratio. The runs below ignore two fb periods after each change.

## Results

Each run is `signoff sim dev/divider.toml BENCH --corner C`, and the table names its bench
and corner. Each bench runs every ratio 12 to 16 in one transient. The clock is a pulse source behind
a two-inverter driver in the deck, and the controls come through 1 kΩ with 20 ps edges. fb is loaded
by three 3-fin inverters. Each ratio runs 7 fb periods, of which the last 4 are counted, and
count_error is the largest |counted ck cycles between adjacent fb rising edges − N|. Power is the mean
supply power of each block over the counted run, and the power of ck's driver (its last inverter with
the prescaler's clock pin) is printed apart.

| corner | f_in (GHz) | count_error | prescaler (mW) | counter (mW) | mc settled before the decision (ck periods) | mc after the decision (ps) | bench |
|---|---|---|---|---|---|---|---|
| tt | 7.5 | 0 | 0.0096 | 0.0027 | 3.73 | 36 | `divider` |
| ff_hot | 7.5 | 0 | 0.0129 | 0.0044 | 3.76 | 32 | `divider` |
| ff_cold | 7.5 | 0 | 0.0113 | 0.0032 | 3.79 | 28 | `divider` |
| ss_cold | 6 | 0 | 0.0062 | 0.0017 | 3.75 | 42 | `divider` |
| ss_hot | 6 | 0 | 0.0070 | 0.0023 | 3.71 | 47 | `divider` |
| ss_cold, ck duty 35.8% | 7.5 | 0 | 0.0078 | 0.0021 | 3.69 | 42 | `divduty` |
| ss_cold, ck duty 65.8% | 7.5 | 0 | 0.0077 | 0.0021 | 3.69 | 42 | `divduty65` |
| ss_cold, cwire 0.3 fF | 6 | 0 | 0.0089 | 0.0024 | 3.68 | 53 | `divider --at cwire=0.3f` |

In these runs mc is settled 3.68 to 3.79 ck periods before the decision edge.

fb rises a fixed delay after its decision ck edge, a static offset that the loop absorbs. The delay is
49.6 ps at tt, 45.0 ps at ff_hot and 56.7 ps at ss_cold, with a spread under 1 ps over the run (the
same runs). The power of ck's driver with the clock pin is 6.5 µW at tt and 7.5 GHz.

The prescaler draws under 0.013 mW and the counter under 0.0045 mW at every corner at the frequencies
in the table, and 0.037 and 0.010 mW at 30 GHz at tt. Their budgets are 0.6 and 0.4 mW.

### Frequency range

At tt every ratio counts right at every frequency tried, up to 30 GHz. The bench `divfmax` runs 20,
23, 26 and 30 GHz, and the bench `divfmaxlow` runs 7.5 to 20 GHz in 1.5 GHz steps (both at tt). ck swings rail to rail at 30 GHz behind the
deck's driver, and mc is still settled 2.9 ck periods before the decision. The failing frequency was
not searched for, so 30 GHz is a lower bound, four times the fast corners' 7.5 GHz.

At ss_cold every ratio counts right at 7.5, 9, 10.5 and 12 GHz, twice the 6 GHz used above (bench
`divfmaxlow` at ss_cold, whose recorded run ended its frequency list at 12 GHz). At ff_hot, the leakiest corner for the dynamic nodes, the
ratios 12, 15 and 16 count right at 1 and 2 GHz (bench `divlow`, ff_hot).

### Mismatch

Three fixed seeds (12 mV threshold sigma on each of the 86 transistors) were run at ss_cold and 6 GHz.
Every ratio counts right, mc is settled 3.75 periods before the decision, and the fb delay stays within
0.5 ps of the nominal run (bench `divmm`, ss_cold, seeds 1 2 3). The same three seeds at ff_hot and
7.5 GHz count right with mc settled 3.76 periods before the decision (bench `divmm`, ff_hot).

## Devices

| block | transistors | C, cwire included |
|---|---|---|
| akerin_prescaler | 37 | 25 |
| akerin_swallow | 49 | 34 |

## Limitations

- Mismatch was run on three fixed seeds only, with no statistical run of more seeds.
- A TSPC output that stays high across an edge dips while its stage-2 node discharges. q2 dips to
  0.45 V at ss_cold (0.665 V supply) and 0.48 V at tt. The two inverters to p filter the dip, and p
  stays within 10 mV of its rail. fb and mc stay within 35 mV of theirs (read from the tt, ss_cold and
  ff_hot runs in the table).
- The divider has no DC operating point with ck or p held at a rail, because its dynamic nodes float
  (the prescaler's operating-point failure note). A deck with these blocks must ramp its supplies,
  start with uic, or drive ck from the ring.
- The dynamic nodes hold their state for half a ck period, and the divider counts right at 1 GHz at
  ff_hot. Below that, and with the ring stopped, the state is lost. It recovers within two edges when
  ck returns.
