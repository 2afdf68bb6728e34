# Output path datasheet: akerin_selector and akerin_outbuf

The loop's output path on transistors: a glitch-free selector (`blocks/akerin_selector.sp`) between
the reference (bypass) and the ring (VCO), and a four-stage inverter buffer (`blocks/akerin_outbuf.sp`)
into the 20 fF pin load. Every figure here is from the schematic (ASAP7 LVT transistors, every net
loaded with cwire = 0.15 fF) run through signoff with `benches/dev/selector-outbuf.toml`; none is from the model.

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
| 0 | 1 | ref, after a glitch-free handover |
| 1 | 1 | ck, after a glitch-free handover |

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
- **A handover needs both clocks running.** The side being left turns off only on its own clock's
  falling edges, so with a stopped ring (en = 0) the output can't leave ck for ref by sel_vco, nor
  leave a dead reference for ck. Use rst_n to force bypass when the ring is stopped.

Buffer: inverters of 2, 8, 24 and 64 fins (NMOS = PMOS), tapers 4, 3, 2.7 and a fanout of 2.7
into 20 fF; non-inverting, so out has ck's polarity. Every device on the ck-to-pin duty path, in
both blocks, is split into parallel unit instances, because the mismatch the benches apply is a
12 mV threshold draw per device instance (see doc/failures/outbuf-duty-mismatch.md).

## Figures (schematic)

Selector bench (`benches/selector.py`, bench `selector`): selector loaded by the buffer and 20 fF;
ref 312.5 MHz (period 3.207 ns, 0.2% long so its phase walks 7 ps a cycle against ck) behind a
3-fin inverter; ck 5.0 GHz behind a 4/5-fin inverter; sel_vco and rst_n behind 1 kOhm with 20 ps
edges; 12 handovers, alternately each way, one every 7.725 ns, so the select edge lands at 12
phases of ref and 8 phases (25 ps apart) of ck. min_pulse_ps is the shortest pulse between vdd/2
crossings (or runt at vdd/4 or 3vdd/4) that starts in a handover's slot, at the selector's output
and at the pin, the smaller printed, once per handover; a handover that does not finish in its slot
prints 0.

| corner | min_pulse_ps, 12 handovers (limit >= 80) | at the selector's output | at the pin | handovers finished | run (start time) |
|---|---|---|---|---|---|
| tt | 99.06 .. 99.18 | 99.1 .. 99.2 | 99.3 .. 99.4 | 12 of 12 | `signoff sim benches/dev/selector-outbuf.toml selector --corner tt`, 20:48 |
| ss_cold | 98.87 .. 99.01 | 98.9 .. 99.0 | 99.1 .. 99.3 | 12 of 12 | same, `--corner ss_cold`, 20:52 |
| ff_hot | 99.42 .. 99.55 | 99.4 .. 99.5 | 99.6 .. 99.7 | 12 of 12 | same, `--corner ff_hot`, 20:57 |
| ss_hot | 99.25 .. 99.41 | | | 12 of 12 | same, `--corner ss_hot`, 21:05 |
| ff_cold | 98.98 .. 99.10 | | | 12 of 12 | same, `--corner ff_cold`, 21:09 |

In every handover the shortest pulse is a whole half period of ck (100 ps less the path's duty
error); no handover made a shorter pulse or a runt, at any of the five corners.

Buffer bench (`benches/buffer.py`, bench `buffer`): the selector on ck drives the buffer and 20 fF,
ck 3.75 GHz then 5.0 GHz in one run from a 50% source behind a 4/5-fin inverter; 30 fixed seeds
(numpy default generator, seeds 4000..4029) of a 12 mV sigma delvtrand on every transistor instance
of both blocks; duty_pct at vdd/2 of the pin, each seed and frequency.

| corner | f (GHz) | nominal (%) | 30 seeds: mean +- sigma (%) | lowest .. highest (%) | run (start time) |
|---|---|---|---|---|---|
| tt | 3.75 | 49.75 | 49.71 +- 0.19 | 49.37 .. 50.01 | `signoff sim benches/dev/selector-outbuf.toml buffer --corner tt`, 20:43 |
| tt | 5.0 | 49.65 | 49.61 +- 0.25 | 49.15 .. 50.01 | same run |
| ss_cold | 3.75 | 49.69 | 49.65 +- 0.24 | 49.20 .. 50.02 | same, `--corner ss_cold`, 20:38 |
| ss_cold | 5.0 | 49.58 | 49.52 +- 0.32 | 48.92 .. 50.02 | same run |
| ff_hot | 3.75 | 49.87 | 49.84 +- 0.16 | 49.57 .. 50.10 | same, `--corner ff_hot`, 21:00 |
| ff_hot | 5.0 | 49.82 | 49.78 +- 0.21 | 49.41 .. 50.13 | same run |

Every seed is inside the stretch limit 50 +- 2% at the three corners run; ss_hot and ff_cold were
not run.

Power (no row; the budget for selector + buffer is 0.8 mW, the selector's own 0.3 mW, the buffer's
0.5 mW): from the selector bench's separate supplies, mean over four ck periods on the VCO side and
one ref period in bypass.

| corner | selector, VCO side (uW) | selector, bypass (uW) | buffer into 20 fF, 5 GHz (uW) | buffer, bypass (uW) |
|---|---|---|---|---|
| tt | 6.5 | 3.5 | 90 | 4.3 |
| ss_cold | 5.2 | 2.9 | 76 | 3.7 |
| ff_hot | 8.6 | 4.8 | 111 | 5.8 |
| ss_hot | 5.6 | 3.1 | 79 | 4.1 |
| ff_cold | 7.9 | 4.3 | 106 | 4.9 |

Same runs as the selector table. The selector's ck-side flops keep toggling in bypass.

## Checked by a planted slip

With the ck side's flops on the wrong clock edge (their transmission-gate clocks swapped, so en_vco
moves while ck is high), the same bench at tt prints min_pulse_ps = 22.2 ps on every VCO-to-bypass
handover and 76.2 ps on every bypass-to-VCO one (schematic, the final design with the patch applied,
a one-off run at 21:12 with tt's header, in a folder outside the project). The patch is
tests/faults/selector_rising_edge.patch, the project's circuit [[fault]] `selector_rising_edge` on row
handover in signoff/akerin.toml, which signoff reruns at every corner.

## Not done, and known weaknesses

- ck is 5.0 GHz at every corner, as the row states. A one-off run at ff_hot with ck at 6.5 GHz
  (the ring's fastest; a one-off deck, on the first cut, before the duty path was split) handed over
  cleanly both ways: the shortest pulse, 76.3 ps, is ck's own half
  period (76.9 ps), below 80 ps only because the clock itself is.
- The selector bench costs 2.7 (tt) to 3.4 (ss_cold) minutes a corner, the buffer bench ~4.5
  minutes (31 runs of ~180 transistors); the plan had 1 and 0.5.
- The buffer's duty sits 0.3..0.5% below 50 at 5 GHz (the output NAND's pull-up: 2 fins give
  49.65% at tt, 3 fins 50.8%); a finer trim was not tried.
- The duty figure takes ck at 50%: the ring restorer's own duty error adds to it one for one.
- Handovers with sel_vco toggling faster than a handover takes were not run; nor was the buffer
  bench at ss_hot and ff_cold, nor either bench with cwire doubled.
