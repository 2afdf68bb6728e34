# Output clock selector and buffer

The output path gives you one clock pin that carries either the reference (bypass) or the ring's ck,
and moves between them without a glitch. The selector (akerin_selector) picks the clock, and a
four-stage inverter buffer (akerin_outbuf) drives the 20 fF pin load. Both blocks are ASAP7 LVT
transistors at L = 20 nm, with cwire (0.15 fF at every corner) on every net. The selector has 190
transistors and the buffer 48. Every figure on this page is from the schematic run through signoff;
none is from the model.

## Ports

| block | pin | direction | range | driven by |
|---|---|---|---|---|
| akerin_selector | vdd, vss | supply | the corner's vdd | the PLL's supply |
| akerin_selector | ref | in | 312.5 MHz, 0 to vdd | the reference input |
| akerin_selector | ck | in | 1.6 to 6.5 GHz, 0 to vdd | the ring's restorer |
| akerin_selector | sel_vco | in | static logic level | the control logic |
| akerin_selector | rst_n | in | static logic level, low resets | the control logic |
| akerin_selector | out | out | the selected clock | to akerin_outbuf only |
| akerin_outbuf | vdd, vss | supply | the corner's vdd | the PLL's supply |
| akerin_outbuf | in | in | the selected clock | akerin_selector's out |
| akerin_outbuf | out | out | the clock pin, non-inverting | drives 20 fF (not in the block) |

| input | load (estimate) |
|---|---|
| ref, ck | 9 fins each, about 0.5 fF |
| sel_vco, rst_n | 2 fins each, about 0.12 fF |
| akerin_outbuf in | 2 fins, about 0.25 fF |

## Selecting the clock

You select the clock with sel_vco once rst_n is high. Both clocks must run for a handover.

| sel_vco | rst_n | pin |
|---|---|---|
| x | 0 | ref, at once (en_ref set, en_vco cleared) |
| 0 | 1 | ref, after a glitch-free handover, also when ck has stopped |
| 1 | 1 | ck, after a glitch-free handover |

The pin shows whole pulses of the old clock, a low gap, then whole pulses of the new one.

| handover | latency |
|---|---|
| bypass to VCO | at most two ref periods plus two ck periods (6.4 ns + 0.4 ns at 5 GHz) |
| VCO to bypass | at most two ck periods plus two ref periods |
| VCO to bypass with ck stopped | at most five and a half ref periods from sel_vco falling (17.6 ns) |

The low gap lasts from the old clock's last falling edge to the new clock's first rising edge after
its enable. Note that rst_n is not a glitch-free path. Asserting it while the pin is on ck can cut a
ck pulse.

## How the selector works

The pin is out = (ref · en_ref) + (ck · en_vco), built as NAND-NAND. Each enable is the output of two
static transmission-gate master-slave flops clocked on the falling edge of its own clock. en_ref takes
d = not sel · not en_vco on ref, and en_vco takes d = sel · not en_ref on ck. An enable moves only just
after its own clock has fallen, while that clock is low, so its gate can neither cut a pulse short nor
start one. A side is enabled only once the other side's second flop has turned off, so the two are
never on together.

On the ck side, en_vco falls about 16 ps (ss_cold) and 12 ps (ff_hot) after the selector's out falls,
which itself lags ck's fall by about 10 ps. These 26 and 22 ps (an estimate) must fit inside ck's low
phase, which is 100 ps at 5 GHz and 77 ps at 6.5 GHz.

### Return to bypass from a stopped ring

The ck side turns off on ck's own falling edges, so a stopped ring (en = 0 parks ck low, and a fault
can park it either way) would hold en_vco on. A stop release takes the pin back to ref instead. Three
falling-edge flops on ref sample en_vco, and they are held clear while sel_vco is high and in reset.
Two ref falls after a sample that found en_vco high, their output (release) clears the ck flops through
the ck side's reset net (rsti), and the ref side turns on through its normal path two ref falls later.

- Release fires only once sel_vco has been low for two whole ref periods (6.4 ns). A running ring has
  cleared en_vco by then with two ck falls, down to about 0.3 GHz, so on a running ring the release only
  clears flops that are already clear. The slowest ring is about 1.6 GHz at vmid in band 0.
- With ck parked high, the pin falls when release clears en_vco and stays low until the first whole
  ref pulse. With ck parked low, the pin is already low. Either way no pulse is cut.
- Release stays high for three ref periods, so the clear is not a self-timed pulse. A ring that restarts
  while sel_vco is still low stays off, because its flops are cleared and their input is low.
- The reverse needs both clocks. With the reference stopped, the pin can't leave ref for ck.

### Stopping the ring

Stop the ring only once the pin has left it. The logic lowers sel_vco first and en STOP_WAIT_CYC (8)
ref periods later, by which time the selector has left the ring (two ck falls) and handed the pin to
ref (two ref falls). en stops the ring wherever its cycle happens to be, and the ring's last ck pulse
comes out anywhere from a runt to nearly a whole ck period wide. While en_vco is on, the gate NAND
passes that pulse to the pin. With en and sel_vco falling on one ref edge, the selstop bench's ring
case shows a 23.4 ps pulse at the pin at tt.

## Sizes

Gates use equal NMOS and PMOS fins, because the kit's LVT devices are close in drive (FO4 at tt: tphl
5.9 ps, tplh 6.5 ps). A two-device stack is doubled.

| selector group | size | reason |
|---|---|---|
| ref clock inverters (rkb, rki) | 2 fins | drive 5 flops and rki (24 fins, about 1.5 fF), slow edges are harmless at 312.5 MHz |
| ck clock inverters (vkb, vki) | 2 fins | drive 2 flops and vki, with edges far inside 77 ps at 6.5 GHz |
| flops, ref and ck side, stop release | 1 fin, 2-fin stacks | minimum size keeps the ck load low |
| rst_ref inverter | 2 fins | resets 2 NANDs |
| rsti NOR | 2-fin PMOS stack, 1-fin NMOS | drives 4 NANDs (12 fins) |
| en_ref and en_vco drivers | 2 fins, en_ref's NMOS stack 3 fins | each drives its gate NAND and the other side's NOR |
| ref gate NAND (gr) | 2-fin PMOS, 3-fin NMOS stack | ref at the output end of the stack, the faster input |
| ck gate NAND (gv) | ck PMOS 2 x 1 fin, NMOS stack 3 x 1 fin | on the duty path, split into units |
| output NAND | ck-side PMOS 2 x 1 fin, NMOS stack 3 x 1 fin | 2 PMOS fins give 49.65% at 5 GHz, 3 fins give 50.8% |

Every device on the ck-to-pin path, in both blocks, is split into parallel unit instances. The
mismatch applied by the benches is a 12 mV threshold draw per device instance, and n units average it
down by the square root of n. The ref path carries 312.5 MHz, where a fraction of a picosecond is
nothing, so it is not split.

| buffer stage | fins (NMOS = PMOS) | units | input load | taper |
|---|---|---|---|---|
| 1 | 2 | 2 x 1 | 0.23 fF | 4 |
| 2 | 8 | 8 x 1 | 0.9 fF | 3 |
| 3 | 24 | 6 x 4 | 2.8 fF | 2.7 |
| 4 | 64 | 8 x 8 | 7.4 fF | fanout 2.7 into 20 fF |

The loads take about 0.12 fF per NMOS and PMOS fin pair (an estimate at tt). The total effort of 87 over
four stages, about 3 a stage, is a little under the usual 4, for sharper edges (about 10 ps at tt) at
the same input load. The chain is even, so the PMOS and NMOS imbalance cancels between stage pairs and
the pin has ck's polarity. At 5 GHz the buffer switches about 32 fF, or 80 uW by C V^2 f.

## Figures

### Handovers

The selector bench loads the selector with the buffer and 20 fF. ref runs at 312.5 MHz with a period
0.2% long (3.207 ns), so its phase walks 7 ps a cycle against ck, behind a 3-fin inverter. ck runs at
5.0 GHz behind a 4/5-fin inverter. Both clock sources are smooth periodic waves with a 16 ps 10-90%
edge, as a 20 ps ramp has, because a pulse source's corners are breakpoints after which the step
restarts short. sel_vco and rst_n come through 1 kOhm with 20 ps edges. The bench makes 8 handovers,
alternately each way, one every 7.325 ns (36.625 ck periods), so the select edge meets 8 phases of ref
and all 8 phases (25 ps apart) of ck, and the slowest handover (2 ref and 2 ck periods) ends 0.5 ns
before its slot does. min_pulse_ps is the shortest pulse between vdd/2 crossings, or a
runt at vdd/4 or 3vdd/4, that starts in a handover's slot, at the selector's out or at the pin. It is
printed once a handover, and a handover that does not finish in its slot prints 0.

| corner | min_pulse_ps, 8 handovers (limit 80) | handovers finished | run |
|---|---|---|---|
| tt | 99.04 .. 99.44 | 8 of 8 | `signoff sim signoff/akerin.toml selector --corner tt` |
| ss_cold | 98.95 .. 99.25 | 8 of 8 | same, `--corner ss_cold` |
| ff_hot | 99.55 .. 99.75 | 8 of 8 | same, `--corner ff_hot` |
| ss_hot | 99.19 .. 99.50 | 8 of 8 | same, `--corner ss_hot` |
| ff_cold | 98.88 .. 99.39 | 8 of 8 | same, `--corner ff_cold` |

In every handover the shortest pulse is a whole half period of ck, 100 ps less the path's duty error.
No handover made a shorter pulse or a runt. With pulse sources and 7.725 ns slots it read 98.91 ..
98.99 ps at tt.

The three benches read the cells with their identical parallel units merged into one instance each
(m = the count), which leaves the circuit as it is and cuts the devices a step evaluates. The tables
on this page are from the runs before that change. Rerun with merged units, every figure agrees within
0.08 ps and 0.1 uW (selector, tt and ff_cold), 0.03 ps (selstop, tt and ff_cold) and 0.0004% (buffer, tt and
ss_cold). With merged units the selector bench takes 42 s a corner at tt and ff_cold on a shared
machine (load 2.4 to 4.1).

### Return from a stopped ring

The selstop bench stops the ring while the pin is on it, in three cases. Two stop an ideal ck, with
the selector bench's selector, buffer, load and ck source, and ref at 3.2 ns through 1 kOhm. The pin
is handed to ck, then the ck source stops after its 27th pulse. In case park-high, ck rests high and
sel_vco falls 0.5 ns after the last ck edge. In case park-low-sel-first, ck rests low and sel_vco falls
150 ps before it, as when the ring dies one ck fall after sel_vco falls, so the ck flops see one more ck
fall. Each case runs at a 3 ps step until 0.3 ns after ck has come to rest, then goes on from its saved
nodes at 50 ps to the run's end, two ref cycles after the return. min_pulse_ps is the shortest pulse or
runt, at the selector's out or the pin, from the stop (or from sel_vco falling, in the second case) to
the run's end. returned is 1 when every ref edge of those last two cycles has exactly one pin edge the
same way within 0.3 ns. A case that does not return prints min_pulse_ps = 0.

| corner | min_pulse_ps, park-high and park-low-sel-first (limit 80) | returned | release after sel_vco falls | en_ref on after sel_vco falls |
|---|---|---|---|---|
| tt | 1599.10, 99.07 | 1, 1 | 7.09 ns, 7.74 ns | 13.49 ns, 14.14 ns |
| ss_cold | 1599.12, 99.25 | 1, 1 | 7.09 ns, 7.74 ns | 13.49 ns, 14.14 ns |
| ff_hot | 1599.17, 99.48 | 1, 1 | 7.08 ns, 7.73 ns | 13.49 ns, 14.14 ns |
| ss_hot | 1598.82, 99.47 | 1, 1 | 7.09 ns, 7.74 ns | 13.50 ns, 14.15 ns |
| ff_cold | 1599.22, 99.21 | 1, 1 | 7.08 ns, 7.73 ns | 13.48 ns, 14.13 ns |

In case park-low-sel-first the shortest pulse is the last whole ck pulse. In case park-high it is half
a period of ref, because the pin's parked high ends at the release and the low that follows ends at
the first whole ref pulse. Release and en_ref come on ref falls, so they hardly move with the corner.
With ref behind the selector bench's 3-fin inverter and one run at 3 ps, the tt figures were 1598.79
and 99.07 ps, with the same release and en_ref times.

The third case stops the real ring. The bias block, the VCO, its loads on ck as in the PLL (the
prescaler and the selector), the selector and the buffer with 20 fF are on transistors, and the ring
runs in the band and at the vctrl that give 5.0 GHz at the corner (the buffer bench's table; the run
must come within 2% of it). A power-up with the ring parked comes first. A shared run then releases
the ring, hands the pin to it with three quick ref pulses, starts ref at 312.5 MHz and lets sel_vco
fall 20 ps after a ref rise. en falls two ref periods later, at a phase after the ref rise that
launches it. The logic waits STOP_WAIT_CYC = 8 ref periods, and the bench fails when the logic's wait is
shorter than its own. Each phase starts from the shared run's saved nodes 50 ps before that ref rise,
runs at 3 ps until 0.5 ns after en falls, and goes on from its own saved nodes at 50 ps for two ref
cycles after the pin's return (the bench fails if ck still moves then). en falls at 4 phases spread
over one ck period, then at 4 halvings of the interval over which the count of ck pulses rises, that
is around the phase at which the ring's last pulse is cut. Each phase prints min_pulse_ps over the
whole stop, from sel_vco's fall through the handover to the run's end, and returned.

| corner | band, vctrl, ring | phases | shortest ck pulse of the ring | ck pulse cut between | min_pulse_ps at the pin (limit 80) | returned | ck after the stop |
|---|---|---|---|---|---|---|---|
| tt | 5, 0.3793 V, 4.994 GHz | 8 | 26.7 ps | 128.3 .. 131.4 ps | 99.7 | 1 | 0.000 V |
| ss_cold | 6, 0.3423 V, 4.991 GHz | 8 | 36.6 ps | 140.9 .. 144.0 ps | 99.6 | 1 | 0.000 V |
| ff_hot | 4, 0.3636 V, 4.999 GHz | 8 | 39.7 ps | 153.1 .. 156.3 ps | 99.9 | 1 | 0.000 V |
| ss_hot | 6, 0.3540 V, 5.004 GHz | 8 | 54.3 ps | 134.3 .. 137.4 ps | 99.5 | 1 | 0.000 V |
| ff_cold | 4, 0.3497 V, 4.995 GHz | 8 | 33.6 ps | 128.3 .. 131.4 ps | 99.7 | 1 | 0.000 V |

At every phase and corner the pin's shortest pulse is the last whole ck pulse before the handover to
ref. The ring's own cut pulse (27 to 54 ps on ck) never reaches the pin, because en_vco fell two ref
periods earlier. After every stop ck rests at 0 V: en = 0 parks r5 low through Nxr, and ck follows r5
through the restorer's two inverters. Phases that miss the cut give a whole last pulse, or one stretched
to 100 to 199 ps.

The order the logic used before, en and sel_vco on one ref edge, was run once by hand at tt (the ring
case's functions called with a wait of 0, schematic). At 131.4 ps the ring's last ck pulse was 25.7 ps
wide and reached the pin as 23.4 ps, and at 137.7 ps as 69.5 ps. Both miss the 80 ps limit, so the case
catches that order. Every phase still returned to ref, through the stop release.

Runs: `signoff sim signoff/akerin.toml selstop --corner C` (schematic), 65 s at tt and 71 s at ff_cold
with merged units on a shared machine (load 2.4 to 4.1).

### Duty at the pin

The buffer bench drives the selector, the buffer and 20 fF from the ring, with the bias block and the
V-to-I on transistors, vctrl behind 1 kOhm, and ck loaded by the prescaler and the selector as in the
PLL. At each corner the ring runs in the band that the search keeps for 3.75 and for 5.0 GHz (the
nearest at vmid), at the vctrl that gives the frequency in the VCO bench's table at that corner, and the
nominal run must come within 2% of it. A power-up with the ring parked and the selector in reset comes
first, then a nominal run at each frequency, which releases the ring and hands the selector over. Each
of 30 fixed seeds (numpy's default generator, seeds 4000..4029) draws a 12 mV sigma delvtrand for every
transistor of the VCO, the selector and the buffer, and runs from the nominal run's state at the pin's
last rising edge. duty_pct is the duty of the first whole period at vdd/2 of the pin from 0.6 periods
on, once a seed and frequency, and the seed's run stops at that period's closing rise (ngspice's stop
command), at the latest after 2.9 periods. The bias block and the prescaler are not seeded, because
they set the frequency and the load, not the duty.

| corner | f (GHz) | band, vctrl | nominal (%) | 30 seeds, mean and sigma (%) | lowest .. highest (%) | outside 48..52 |
|---|---|---|---|---|---|---|
| tt | 3.75 | 4, 0.3243 V | 49.98 | 50.22, 1.25 | 47.78 .. 52.35 | 3 of 30 |
| tt | 5.0 | 5, 0.3793 V | 49.86 | 50.07, 1.20 | 47.71 .. 52.11 | 3 of 30 |
| ss_cold | 3.75 | 5, 0.3284 V | 49.88 | 50.15, 1.42 | 47.45 .. 52.48 | 6 of 30 |
| ss_cold | 5.0 | 6, 0.3423 V | 49.82 | 50.06, 1.39 | 47.45 .. 52.40 | 6 of 30 |
| ss_hot | 3.75 | 5, 0.3317 V | 49.99 | 50.05, 1.12 | 47.84 .. 52.07 | 2 of 30 |
| ss_hot | 5.0 | 6, 0.3540 V | 49.78 | 50.04, 1.07 | 48.00 .. 51.99 | 1 of 30 |
| ff_hot | 3.75 | 2, 0.3367 V | 50.16 | 50.27, 1.07 | 48.12 .. 52.15 | 1 of 30 |
| ff_hot | 5.0 | 4, 0.3636 V | 49.97 | 50.24, 1.06 | 48.12 .. 52.13 | 1 of 30 |
| ff_cold | 3.75 | 2, 0.3288 V | 50.10 | 50.38, 1.41 | 47.72 .. 52.61 | 8 of 30 |
| ff_cold | 5.0 | 4, 0.3497 V | 50.07 | 50.31, 1.41 | 47.63 .. 52.57 | 7 of 30 |

Runs: `signoff sim signoff/akerin.toml buffer --corner C` (schematic), 2.4 minutes at tt and at ss_cold
with merged units on a shared machine (load 3.0 to 3.6). In a seed's run only the bias block and the
prescaler merge, because every seeded unit has its own draw. Before the seeds' runs stopped after one period, 8 of the 60 seed runs at
tt and at ss_cold averaged two whole periods; their figures moved by up to 0.067%, and the others by
up to 0.007%.

The stretch row misses at every corner, worst at ff_cold (8 and 7 seeds outside, 47.63 .. 52.61%).
The cause is the ring's own mismatch, about 1.1 to 1.4% sigma. The selector and buffer alone, fed from a 50% source behind
a 4/5-fin inverter (the buffer bench before the ring was added to it), gave 49.12 .. 49.99% over 30
seeds at tt and 48.92 .. 50.02% at ss_cold, a sigma of 0.19 to 0.32%. A continuous duty corrector at
the pin was sized and not built, because its settling takes 350 to 1800 cycles against the two or so
periods of a seed's run.

A seed's ring runs at its own frequency, up to 26% from the target at tt, because the bench keeps the
nominal band and vctrl where the loop would retune. The nominal duty moves by only 0.12% from 3.75 to
5.0 GHz, so that costs under 0.1%.

### Power

There is no row for power. The budget for the selector and buffer together is 0.8 mW, the selector's
own 0.3 mW and the buffer's 0.5 mW. The figures are from the selector bench's separate supplies, as
the mean over the four ck periods before handover 3's select edge on the VCO side, and over the first
whole ref period after en_ref rises in handover 1 in bypass. The bench fails if the other side's
enable is high in either window.

| corner | selector, VCO side (uW) | selector, bypass (uW) | buffer into 20 fF, 5 GHz (uW) | buffer, bypass (uW) |
|---|---|---|---|---|
| tt | 6.5 | 4.0 | 91 | 5.7 |
| ss_cold | 5.3 | 3.2 | 77 | 4.8 |
| ff_hot | 8.8 | 5.5 | 113 | 7.6 |
| ss_hot | 5.7 | 3.5 | 80 | 5.2 |
| ff_cold | 8.0 | 4.9 | 107 | 6.7 |

These are the runs of the handover table. The bypass window used to end at a select edge and began
before en_ref rose, so it held part of the handover's low gap: 3.7 uW and 4.3 uW at tt. The selector's ck-side flops keep toggling in bypass, and
the stop release's three ref flops add about 0.2 uW in bypass at tt.

## Checked by a planted slip

The circuit fault `selector_rising_edge` on row handover puts the ck side's flops on the wrong clock
edge (their transmission-gate clocks swapped), so en_vco moves while ck is high. With the patch applied
in a copy of the tree (`git apply tests/faults/selector_rising_edge.patch`), `signoff sim
signoff/akerin.toml selector --corner tt` prints min_pulse_ps = 22.63 .. 25.34 ps on the VCO-to-bypass
handovers and 75.51 .. 76.14 ps on the bypass-to-VCO ones (schematic), and the row fails. signoff
reruns the fault at every corner.

## Known limits

- ck is 5.0 GHz in both handover benches at every corner, as the row states. ck at 6.5 GHz, the ring's
  fastest, has not been run.
- From a 50% source the path from ck to the pin sits 0.3 to 0.5% below 50 at 5 GHz, set by the output
  NAND's ck-side pull-up. A finer trim than whole fins was not tried.
- The duty figure holds the ring's mismatch but not the bias block's or the prescaler's, and a seed runs
  at the nominal band and vctrl, not retuned to the target.
- Handovers with sel_vco toggling faster than a handover takes were not run. The selstop bench's ring
  case and its tails were not run with cwire doubled or at the crossings; the power-up's step was (a
  hand run of the power-up at all 16 settings).
- The stop release can cut a pulse in two cases, neither run. A ring slower than about 0.3 GHz with
  sel_vco low counts as stopped, so release may clear en_vco while ck is high. A ring that restarts less
  than about two of its periods before release fires still has en_vco high and can lose a pulse.
- The selstop bench's ideal cases place sel_vco at one phase of ref. The release is timed by ref alone,
  so other phases move it by whole ref periods only, but they were not run.
- The ring case stops the ring at 5 GHz only, in the band and at the vctrl for 5 GHz at each corner,
  and lets en fall 2 ref periods after sel_vco, not the logic's 8. That the logic keeps the order is
  the logic bench's case, not this bench's.
