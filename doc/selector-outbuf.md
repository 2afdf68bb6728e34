# Output path datasheet: akerin_selector and akerin_outbuf

The loop's output path on transistors: a glitch-free selector (`blocks/akerin_selector.sp`) between
the reference (bypass) and the ring (VCO), and a four-stage inverter buffer (`blocks/akerin_outbuf.sp`)
into the 20 fF pin load. Every figure here is from the schematic (ASAP7 LVT transistors, every net
loaded with cwire = 0.15 fF) run through signoff; none is from the model. The selector has 190
transistors and the buffer 48.

## Ports

| block | ports (in order) | notes |
|---|---|---|
| akerin_selector | vdd vss ref ck sel_vco rst_n out | ref 312.5 MHz, ck the ring's restorer; sel_vco, rst_n static logic levels 0..vdd; out to akerin_outbuf only |
| akerin_outbuf | vdd vss in out | in from the selector; out the pin, 20 fF (the load is not in the block) |

Input loads (gate fins, ~0.06 fF a fin, estimate): ref and ck 9 fins each (~0.5 fF), sel_vco and
rst_n 2 fins each (~0.12 fF). The selector's out sees the buffer's 2-fin first stage (~0.25 fF).

| sel_vco | rst_n | out |
|---|---|---|
| x | 0 | ref (asynchronously: en_ref set, en_vco cleared) |
| 0 | 1 | ref, after a glitch-free handover, also when ck has stopped |
| 1 | 1 | ck, after a glitch-free handover (both clocks must run) |

## How it works

out = (ref · en_ref) + (ck · en_vco), as NAND-NAND. Each enable is the output of two static
transmission-gate master-slave flops clocked on the falling edge of its own clock:
en_ref from d = not sel · not en_vco on ref, en_vco from d = sel · not en_ref on ck. An enable moves
only just after its own clock has fallen, while that clock is low, so its gate can neither cut a
pulse short nor start one; and a side is enabled only once the other side's second flop has turned
off, so the two are never on together. The pin therefore shows whole pulses of the old clock, a low
gap, then whole pulses of the new one.

- Handover latency: bypass to VCO at most two ref periods plus two ck periods (6.4 + 0.4 ns at
  5 GHz); VCO to bypass at most two ck periods plus two ref periods. The low gap between the clocks
  lasts from the old clock's last falling edge to the new clock's first rising edge after its enable.
- Clock to enable on the ck side: en_vco falls 16 ps (ss_cold) and 12 ps (ff_hot) after the
  selector's output falls, which itself lags ck's falling edge by roughly 10 ps: about 26 and 22 ps
  from ck, an estimate well inside ck's low phase (100 ps at 5 GHz, 77 ps at 6.5 GHz).
- Reset: rst_n = 0 sets the ref side's flops and clears the ck side's at once. It is not a
  glitch-free path: asserting it while the output is on ck can cut a ck pulse.

### Return to bypass from a stopped ring

The ck side turns off on ck's own falling edges, so a stopped ring (en = 0 parks ck high, and a fault
can park it either way) would hold en_vco on. A stop release takes the output back to ref instead.
Three falling-edge flops on ref sample en_vco. They are held clear while sel_vco is high and in reset.
Two ref falls after a sample that found en_vco high, their output (release) clears the ck flops through
the ck side's reset net, and the ref side then turns on through its normal path, two ref falls later.

- Release fires only once sel_vco has been low for two whole ref periods (6.4 ns). A running ring has
  cleared en_vco by then with two ck falls, down to about 0.3 GHz, so on a running ring the release
  only clears flops that are already clear. The slowest ring is about 1.6 GHz at vmid in band 0.
- With ck parked high, the pin falls when release clears en_vco and stays low until the first whole
  ref pulse. With ck parked low, the pin is already low. Either way no pulse is cut.
- Release stays high for three ref periods, so the clear is not a self-timed pulse. A ring that restarts
  while sel_vco is still low stays off, because its flops are cleared and their input is low.
- Latency from sel_vco falling to the first ref pulse at the pin: at most five ref periods plus half
  a period (17.6 ns).
- The reverse still needs both clocks: with the reference stopped, the output can't leave ref for ck.

Buffer: inverters of 2, 8, 24 and 64 fins (NMOS = PMOS), tapers 4, 3, 2.7 and a fanout of 2.7
into 20 fF; non-inverting, so out has ck's polarity. Every device on the ck-to-pin duty path, in
both blocks, is split into parallel unit instances, because the mismatch the benches apply is a
12 mV threshold draw per device instance (see doc/failures/outbuf-duty-mismatch.md).

## Figures (schematic)

Selector bench (`benches/selector.py`, bench `selector`): selector loaded by the buffer and 20 fF;
ref 312.5 MHz (period 3.207 ns, 0.2% long so its phase walks 7 ps a cycle against ck) behind a
3-fin inverter; ck 5.0 GHz behind a 4/5-fin inverter; sel_vco and rst_n behind 1 kOhm with 20 ps
edges; 8 handovers, alternately each way, one every 7.725 ns, so the select edge lands at 8 phases
of ref and all 8 phases (25 ps apart) of ck. min_pulse_ps is the shortest pulse between vdd/2
crossings (or runt at vdd/4 or 3vdd/4) that starts in a handover's slot, at the selector's output
and at the pin, the smaller printed, once per handover; a handover that does not finish in its slot
prints 0.

| corner | min_pulse_ps, 8 handovers (limit >= 80) | handovers finished | run |
|---|---|---|---|
| tt | 98.91 .. 98.99 | 8 of 8 | `signoff sim signoff/akerin.toml selector --corner tt` |
| ss_cold | 99.06 .. 99.18 | 8 of 8 | same, `--corner ss_cold` |
| ff_hot | 99.37 .. 99.41 | 8 of 8 | same, `--corner ff_hot` |
| ss_hot | 99.35 .. 99.40 | 8 of 8 | same, `--corner ss_hot` |
| ff_cold | 99.10 .. 99.21 | 8 of 8 | same, `--corner ff_cold` |

In every handover the shortest pulse is a whole half period of ck (100 ps less the path's duty
error); no handover made a shorter pulse or a runt.

Selstop bench (`benches/selstop.py` with `benches/selstop.sp`, bench `selstop`): the same selector,
buffer, load and sources as the selector bench, with ref at 3.2 ns. The output is handed to ck, then
the ck source stops after its 27th pulse. In case park-high, ck rests high and sel_vco falls 0.5 ns
after the last ck edge. In case park-low-sel-first, ck rests low and sel_vco falls 150 ps before it,
as when run = 0 lowers en and sel_vco together, so the ck flops see one more ck fall. min_pulse_ps is
the shortest pulse (or runt), at the selector's output or the pin, that starts after the stop (after
sel_vco falls in the second case) and before the run ends, two ref cycles after the return. returned
is 1 when every ref edge of those last two cycles has exactly one pin edge the same way within 0.3 ns.
A case that does not return prints min_pulse_ps = 0.

| corner | min_pulse_ps (limit >= 80) | returned | release after sel_vco falls (park-high, park-low-sel-first) | en_ref on after sel_vco falls | run |
|---|---|---|---|---|---|
| tt | 99.07 | 1, 1 | 7.09 ns, 7.74 ns | 13.49 ns, 14.14 ns | `signoff sim signoff/akerin.toml selstop --corner tt` |
| ss_cold | 99.25 | 1, 1 | 7.09 ns, 7.74 ns | 13.49 ns, 14.14 ns | same, `--corner ss_cold` |
| ff_hot | 99.48 | 1, 1 | 7.08 ns, 7.73 ns | 13.49 ns, 14.14 ns | same, `--corner ff_hot` |
| ss_hot | 99.47 | 1, 1 | 7.10 ns, 7.75 ns | 13.50 ns, 14.15 ns | same, `--corner ss_hot` |
| ff_cold | 99.21 | 1, 1 | 7.08 ns, 7.73 ns | 13.48 ns, 14.13 ns | same, `--corner ff_cold` |

The shortest pulse in every run is the last whole ck pulse of case park-low-sel-first. In case
park-high it is 1598.7 .. 1598.9 ps, a half period of ref: the pin's parked high ends at the release,
and the low that follows ends at the first whole ref pulse. Release and en_ref come on ref falls, so
they hardly move with the corner. Before the stop release, the same bench at tt gave min_pulse_ps = 0
and returned = 0 in both cases (doc/failures/selector-stopped-ring.md).

Buffer bench (`benches/buffer.py` with `benches/buffer.sp`, bench `buffer`): the ring drives the
selector, the buffer and 20 fF, with the bias and the V-to-I on transistors, vctrl behind 1 kOhm and ck
loaded by the prescaler and the selector, as in the PLL. At each corner the ring runs in the band that
the search keeps for 3.75 and for 5.0 GHz (the nearest at vmid), at the vctrl that gives the frequency
in the vco bench's table at that corner; the nominal run must come within 2% of it. A power-up with the
ring parked and the selector in reset, then a nominal run at each frequency, which releases the ring and
hands the selector over. Each of 30 fixed seeds (numpy default generator, seeds 4000..4029) draws a
12 mV sigma delvtrand for every transistor of the VCO, the selector and the buffer, and runs from the
nominal run's state at the pin's last rising edge for 2.9 periods; duty_pct is the mean over the whole
periods from 0.6 periods on, at vdd/2 of the pin, once a seed and frequency. The bias and the prescaler
are not seeded, because they set the frequency and the load, not the duty.

| corner | f (GHz) | band, vctrl | nominal (%) | 30 seeds: mean +- sigma (%) | lowest .. highest (%) | outside 48..52 |
|---|---|---|---|---|---|---|
| tt | 3.75 | 4, 0.3243 V | 49.99 | 49.97 +- 1.32 | 46.93 .. 52.96 | 4 of 30 |
| tt | 5.0 | 5, 0.3793 V | 49.87 | 49.86 +- 1.28 | 47.11 .. 52.76 | 4 of 30 |
| ss_cold | 3.75 | 5, 0.3284 V | 49.88 | 49.85 +- 1.51 | 46.43 .. 53.28 | 4 of 30 |
| ss_cold | 5.0 | 6, 0.3423 V | 49.80 | 49.77 +- 1.53 | 46.35 .. 53.33 | 5 of 30 |
| ss_hot | 3.75 | 5, 0.3317 V | 50.00 | 49.94 +- 1.18 | 47.74 .. 52.63 | 4 of 30 |
| ss_hot | 5.0 | 6, 0.3540 V | 49.78 | 49.93 +- 1.17 | 47.88 .. 52.57 | 3 of 30 |
| ff_hot | 3.75 | 2, 0.3367 V | 50.17 | 50.11 +- 1.11 | 47.62 .. 52.66 | 4 of 30 |
| ff_hot | 5.0 | 4, 0.3636 V | 49.97 | 50.08 +- 1.10 | 47.67 .. 52.58 | 3 of 30 |
| ff_cold | 3.75 | 2, 0.3288 V | 50.11 | 50.04 +- 1.49 | 46.31 .. 53.36 | 4 of 30 |
| ff_cold | 5.0 | 4, 0.3497 V | 50.07 | 49.99 +- 1.50 | 46.31 .. 53.37 | 4 of 30 |

Runs: `signoff sim signoff/akerin.toml buffer --corner C` (schematic), two corners at a time on a
shared machine: 4.8 minutes at tt and 4.2 to 5.4 at the other corners, against an allowance of 4.9.
The stretch row misses at every corner, worst at ff_cold (46.31%) and ss_cold
(53.33%) (doc/failures/buffer-ring-duty-mismatch.md). A
seed's ring runs at its own frequency, up to 26% from the target at tt, because the bench keeps the
nominal band and vctrl where the loop would retune; the nominal duty moves by only 0.12% from 3.75 to
5.0 GHz, so that costs under 0.1%.

The selector and buffer alone, fed from a 50% source behind a 4/5-fin inverter (the bench before the
ring was added), gave 49.12 .. 49.99% over 30 seeds at tt and 48.92 .. 50.02% at ss_cold, a sigma of
0.19 to 0.32%. The ring's own mismatch, about 1.3% (sigma), sets the figure.

Power (no row; the budget for selector + buffer is 0.8 mW, the selector's own 0.3 mW, the buffer's
0.5 mW): from the selector bench's separate supplies, mean over four ck periods on the VCO side and
one ref period in bypass.

| corner | selector, VCO side (uW) | selector, bypass (uW) | buffer into 20 fF, 5 GHz (uW) | buffer, bypass (uW) |
|---|---|---|---|---|
| tt | 6.5 | 3.7 | 91 | 4.3 |
| ss_cold | 5.2 | 3.0 | 77 | 3.7 |
| ff_hot | 8.8 | 5.2 | 112 | 5.8 |
| ss_hot | 5.7 | 3.3 | 79 | 4.1 |
| ff_cold | 7.9 | 4.6 | 107 | 5.0 |

Same runs as the selector table. The selector's ck-side flops keep toggling in bypass, and the stop
release's three ref flops add about 0.2 uW in bypass at tt.

## Checked by a planted slip

With the ck side's flops on the wrong clock edge (their transmission-gate clocks swapped, so en_vco
moves while ck is high), the selector bench at tt prints min_pulse_ps = 22.6 .. 25.4 ps on the
VCO-to-bypass handovers and 75.6 ps on the bypass-to-VCO ones (schematic, the design with the stop
release, the patch applied with `patch -p1` in a copy of the tree and `signoff sim
signoff/akerin.toml selector --corner tt` run there). The patch is
tests/faults/selector_rising_edge.patch, the project's circuit [[fault]] `selector_rising_edge` on row
handover in signoff/akerin.toml, which signoff reruns at every corner.

## Not done, and known weaknesses

- ck is 5.0 GHz at every corner, as the row states. A one-off run at ff_hot with ck at 6.5 GHz
  (the ring's fastest; a one-off deck, on the first cut, before the duty path was split) handed over
  cleanly both ways: the shortest pulse, 76.3 ps, is ck's own half
  period (76.9 ps), below 80 ps only because the clock itself is.
- The selector bench took 2.0 minutes at tt with 8 handovers, the selstop bench about 1 minute a
  corner, while other runs shared the machine.
- From a 50% source the path from ck to the pin sits 0.3..0.5% below 50 at 5 GHz (the output NAND's
  pull-up: 2 fins give 49.65% at tt, 3 fins 50.8%); a finer trim was not tried. With the ring the
  nominal is 49.87% at 5 GHz (tt).
- The duty figure holds the ring's mismatch but not the bias block's or the prescaler's, and a seed
  runs at the nominal band and vctrl, not retuned to the target.
- Handovers with sel_vco toggling faster than a handover takes were not run; nor was any of the
  three benches with cwire doubled.
- The stop release can cut a pulse in two cases, neither run. A ring slower than about 0.3 GHz with
  sel_vco low counts as stopped, so release may clear en_vco while ck is high. A ring that restarts
  less than about two of its periods before release fires still has en_vco high and can lose a pulse.
- The selstop bench places sel_vco at one phase of ref; the release is timed by ref alone, so other
  phases move it by whole ref periods only, but they were not run.
