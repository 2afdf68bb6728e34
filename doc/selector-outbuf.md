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

The ck side turns off on ck's own falling edges, so a stopped ring (en = 0 parks ck high, and a fault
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
5.0 GHz behind a 4/5-fin inverter. sel_vco and rst_n come through 1 kOhm with 20 ps edges. The bench
makes 8 handovers, alternately each way, one every 7.725 ns, so the select edge meets 8 phases of ref
and all 8 phases (25 ps apart) of ck. min_pulse_ps is the shortest pulse between vdd/2 crossings, or a
runt at vdd/4 or 3vdd/4, that starts in a handover's slot, at the selector's out or at the pin. It is
printed once a handover, and a handover that does not finish in its slot prints 0.

| corner | min_pulse_ps, 8 handovers (limit 80) | handovers finished | run |
|---|---|---|---|
| tt | 98.91 .. 98.99 | 8 of 8 | `signoff sim signoff/akerin.toml selector --corner tt` |
| ss_cold | 99.06 .. 99.18 | 8 of 8 | same, `--corner ss_cold` |
| ff_hot | 99.37 .. 99.41 | 8 of 8 | same, `--corner ff_hot` |
| ss_hot | 99.35 .. 99.40 | 8 of 8 | same, `--corner ss_hot` |
| ff_cold | 99.10 .. 99.21 | 8 of 8 | same, `--corner ff_cold` |

In every handover the shortest pulse is a whole half period of ck, 100 ps less the path's duty error.
No handover made a shorter pulse or a runt. The tt and ss_cold rows, and their power figures below,
were run on the bench's plain deck. At tt every printed digit agrees with the run before the deck was
moved out of the script, and at ss_cold every figure agrees to the digits shown. The other corners are
from the earlier deck, with the same circuit, sources and step.

### Return from a stopped ring

The selstop bench has the same selector, buffer, load and sources, with ref at 3.2 ns. The pin is
handed to ck, then the ck source stops after its 27th pulse. In case park-high, ck rests high and
sel_vco falls 0.5 ns after the last ck edge. In case park-low-sel-first, ck rests low and sel_vco falls
150 ps before it, as when run = 0 lowers en and sel_vco together, so the ck flops see one more ck fall.
min_pulse_ps is the shortest pulse or runt, at the selector's out or the pin, from the stop (or from
sel_vco falling, in the second case) to the run's end, two ref cycles after the return. returned is 1
when every ref edge of those last two cycles has exactly one pin edge the same way within 0.3 ns. A case
that does not return prints min_pulse_ps = 0.

| corner | min_pulse_ps (limit 80) | returned | release after sel_vco falls (park-high, park-low-sel-first) | en_ref on after sel_vco falls | run |
|---|---|---|---|---|---|
| tt | 99.07 | 1, 1 | 7.09 ns, 7.74 ns | 13.49 ns, 14.14 ns | `signoff sim signoff/akerin.toml selstop --corner tt` |
| ss_cold | 99.25 | 1, 1 | 7.09 ns, 7.74 ns | 13.49 ns, 14.14 ns | same, `--corner ss_cold` |
| ff_hot | 99.48 | 1, 1 | 7.08 ns, 7.73 ns | 13.49 ns, 14.14 ns | same, `--corner ff_hot` |
| ss_hot | 99.47 | 1, 1 | 7.10 ns, 7.75 ns | 13.50 ns, 14.15 ns | same, `--corner ss_hot` |
| ff_cold | 99.21 | 1, 1 | 7.08 ns, 7.73 ns | 13.48 ns, 14.13 ns | same, `--corner ff_cold` |

The shortest pulse in every run is the last whole ck pulse of case park-low-sel-first. In case
park-high it is 1598.7 .. 1598.9 ps, half a period of ref, because the pin's parked high ends at the
release and the low that follows ends at the first whole ref pulse. Release and en_ref come on ref
falls, so they hardly move with the corner.

### Duty at the pin

The buffer bench drives the selector, the buffer and 20 fF from the ring, with the bias block and the
V-to-I on transistors, vctrl behind 1 kOhm, and ck loaded by the prescaler and the selector as in the
PLL. At each corner the ring runs in the band that the search keeps for 3.75 and for 5.0 GHz (the
nearest at vmid), at the vctrl that gives the frequency in the VCO bench's table at that corner, and the
nominal run must come within 2% of it. A power-up with the ring parked and the selector in reset comes
first, then a nominal run at each frequency, which releases the ring and hands the selector over. Each
of 30 fixed seeds (numpy's default generator, seeds 4000..4029) draws a 12 mV sigma delvtrand for every
transistor of the VCO, the selector and the buffer, and runs from the nominal run's state at the pin's
last rising edge for 2.9 periods. duty_pct is the mean over the whole periods from 0.6 periods on, at
vdd/2 of the pin, once a seed and frequency. The bias block and the prescaler are not seeded, because
they set the frequency and the load, not the duty.

| corner | f (GHz) | band, vctrl | nominal (%) | 30 seeds, mean and sigma (%) | lowest .. highest (%) | outside 48..52 |
|---|---|---|---|---|---|---|
| tt | 3.75 | 4, 0.3243 V | 49.99 | 49.97, 1.32 | 46.93 .. 52.96 | 4 of 30 |
| tt | 5.0 | 5, 0.3793 V | 49.87 | 49.86, 1.28 | 47.11 .. 52.76 | 4 of 30 |
| ss_cold | 3.75 | 5, 0.3284 V | 49.88 | 49.85, 1.51 | 46.43 .. 53.28 | 4 of 30 |
| ss_cold | 5.0 | 6, 0.3423 V | 49.80 | 49.77, 1.53 | 46.35 .. 53.33 | 5 of 30 |
| ss_hot | 3.75 | 5, 0.3317 V | 50.00 | 49.94, 1.18 | 47.74 .. 52.63 | 4 of 30 |
| ss_hot | 5.0 | 6, 0.3540 V | 49.78 | 49.93, 1.17 | 47.88 .. 52.57 | 3 of 30 |
| ff_hot | 3.75 | 2, 0.3367 V | 50.17 | 50.11, 1.11 | 47.62 .. 52.66 | 4 of 30 |
| ff_hot | 5.0 | 4, 0.3636 V | 49.97 | 50.08, 1.10 | 47.67 .. 52.58 | 3 of 30 |
| ff_cold | 3.75 | 2, 0.3288 V | 50.11 | 50.04, 1.49 | 46.31 .. 53.36 | 4 of 30 |
| ff_cold | 5.0 | 4, 0.3497 V | 50.07 | 49.99, 1.50 | 46.31 .. 53.37 | 4 of 30 |

Runs: `signoff sim signoff/akerin.toml buffer --corner C` (schematic), about 4.2 minutes at tt and 4.8
at ss_cold on a shared machine. The tt and ss_cold rows were rerun once the seeds' runs took their
first guess from the nominal run, and every value agrees within 0.003%.

The stretch row misses at every corner, worst at ff_cold (46.31%) and ss_cold (53.33%). The cause is
the ring's own mismatch, about 1.3% sigma. The selector and buffer alone, fed from a 50% source behind
a 4/5-fin inverter (the buffer bench before the ring was added to it), gave 49.12 .. 49.99% over 30
seeds at tt and 48.92 .. 50.02% at ss_cold, a sigma of 0.19 to 0.32%. A continuous duty corrector at
the pin was sized and not built, because its settling takes 350 to 1800 cycles against the 2.9 periods
of a seed's run.

A seed's ring runs at its own frequency, up to 26% from the target at tt, because the bench keeps the
nominal band and vctrl where the loop would retune. The nominal duty moves by only 0.12% from 3.75 to
5.0 GHz, so that costs under 0.1%.

### Power

There is no row for power. The budget for the selector and buffer together is 0.8 mW, the selector's
own 0.3 mW and the buffer's 0.5 mW. The figures are from the selector bench's separate supplies, as
the mean over four ck periods on the VCO side and over one ref period in bypass.

| corner | selector, VCO side (uW) | selector, bypass (uW) | buffer into 20 fF, 5 GHz (uW) | buffer, bypass (uW) |
|---|---|---|---|---|
| tt | 6.5 | 3.7 | 91 | 4.3 |
| ss_cold | 5.2 | 3.0 | 77 | 3.7 |
| ff_hot | 8.8 | 5.2 | 112 | 5.8 |
| ss_hot | 5.7 | 3.3 | 79 | 4.1 |
| ff_cold | 7.9 | 4.6 | 107 | 5.0 |

These are the runs of the handover table. The selector's ck-side flops keep toggling in bypass, and
the stop release's three ref flops add about 0.2 uW in bypass at tt.

## Checked by a planted slip

The circuit fault `selector_rising_edge` on row handover puts the ck side's flops on the wrong clock
edge (their transmission-gate clocks swapped), so en_vco moves while ck is high. With the patch applied
in a copy of the tree (`git apply tests/faults/selector_rising_edge.patch`), `signoff sim
signoff/akerin.toml selector --corner tt` prints min_pulse_ps = 22.57 .. 25.37 ps on the VCO-to-bypass
handovers and 75.58 .. 75.59 ps on the bypass-to-VCO ones (schematic), and the row fails. signoff
reruns the fault at every corner.

## Known limits

- ck is 5.0 GHz in both handover benches at every corner, as the row states. ck at 6.5 GHz, the ring's
  fastest, has not been run.
- From a 50% source the path from ck to the pin sits 0.3 to 0.5% below 50 at 5 GHz, set by the output
  NAND's ck-side pull-up. A finer trim than whole fins was not tried.
- The duty figure holds the ring's mismatch but not the bias block's or the prescaler's, and a seed runs
  at the nominal band and vctrl, not retuned to the target.
- Handovers with sel_vco toggling faster than a handover takes were not run, and none of the three
  benches was run with cwire doubled.
- The stop release can cut a pulse in two cases, neither run. A ring slower than about 0.3 GHz with
  sel_vco low counts as stopped, so release may clear en_vco while ck is high. A ring that restarts less
  than about two of its periods before release fires still has en_vco high and can lose a pulse.
- The selstop bench places sel_vco at one phase of ref. The release is timed by ref alone, so other
  phases move it by whole ref periods only, but they were not run.
