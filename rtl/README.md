# rtl: the logic

| file | what |
|---|---|
| `akerin_bandcal.sv` | the band search (first cut for the first closed loop; the sequencer, lock detector, refmon and registers come around it later) |
| `akerin_cal_cosim.sv` | the band search with one input and one output vector, the top of the d_cosim library |
| `rtl.mk` | make fragment: `make rtl` builds the d_cosim library, `make rtl-test` runs the Icarus tests and the d_cosim deck |

## akerin_bandcal

Ports (all 0/1 logic, synchronous to `clk_ref` except `clk_fb`; `ref` is a keyword in SystemVerilog, so the
clocks are named `clk_ref` and `clk_fb` inside the RTL):

| port | dir | meaning |
|---|---|---|
| `clk_ref` | in | the reference, 312.5 MHz |
| `clk_fb` | in | the divided VCO clock (fb = f_vco / N, N the wanted ratio during the search); period ≥ 1.2 ns |
| `rst_n` | in | reset, asynchronous assert, release synchronised by two flops in each clock domain |
| `start` | in | a rising edge seen by `clk_ref` (re)starts the search; held at 1 through reset, the search begins right after reset |
| `band[2:0]` | out | ring band, code up = frequency up; 3'b100 in reset and while settling |
| `hold` | out | 1 in reset and during the search (filter held at vmid), 0 when done |
| `pump_en` | out | 0 in reset and during the search, 1 when done |
| `cal_done` | out | 1 when the search has finished and `band` is final |
| `cal_fail` | out | with `cal_done`: the kept band's error exceeds half its measured step + 1 count (DR-2) |

Sequence after a start: 32 ref cycles of settle (hold = 1, pump_en = 0, band = 100); bits 2, 1, 0 each
counted over 16 ref cycles (8 cycles of wait after each band change), count < 16 keeps the bit; band b and
its neighbour towards the target counted over 64 ref cycles each and the nearer kept (on a tie, b); then
hold = 0, pump_en = 1, cal_done = 1. A failed search (cal_fail = 1) also ends with hold = 0, pump_en = 1
in the kept band: the sequencer decides what follows.

Outputs are flops in the `clk_ref` domain and change just after a `clk_ref` rising edge.

### Figures (model: RTL simulation)

| figure | value | run |
|---|---|---|
| start to cal_done, fb running | 260–268 ref cycles (0.83–0.86 µs), of which 32 cycles (0.10 µs) bias settle | `make rtl-bench`, build/rtl/tb_akerin_bandcal.log |
| reset release to cal_done in d_cosim | 855.6 ns (Verilator), 852.4 ns (Icarus) | `make rtl-cosim-test`, build/rtl/cosim_bandcal*.log |
| start to cal_done, fb stopped | 325 ref cycles (1.04 µs), cal_fail = 1 at band 7 | `make rtl-bench` |
| count windows | 16, 16, 16, 64, 64 ref cycles; count = W·f_fb/f_ref within ±1, saturating at 255 | `make rtl-bench` |
| size (Yosys generic synthesis) | 63 flops (3 with asynchronous set), 425 cells | `yosys read_slang; synth -flatten` |

The architecture's budget gives the search 0.7 µs after the 0.1 µs bias wait; it takes 0.73–0.76 µs
(the five windows' drains and decisions add ≈ 5 cycles each).

### Limits of the search (known weaknesses)

- A 16-cycle count is ambiguous within 1/16 (6.25 %) below the target: a band up to 6.25 % slow may be
  judged fast and its bit cleared. The check then keeps that band (the neighbour of the binary result),
  which is the nearest band whenever the band step is at least 12.5 %. With a smaller step (the bottom
  bands of a capacitor bank), the kept band can be up to 6.25 % off when the next band up is nearer, and
  cal_fail can flag a lockable target when the step is below about 9.4 % (6 counts in 64).
- fb is expected at ≤ 1/1.2 ns. Faster, the counts saturate at 255 (no wrap); the decisions stay right.
- A fb stopped or slower than about ref/7 reads as 0 counts (no count is read while it can move).

## The d_cosim library

`make rtl` (from the repository root) builds, from the sources only:

- `build/rtl/akerin_cal_cosim.so`: Verilator, through ngspice's `vlnggen` script (the one to use: about
  4x faster than Icarus in ngspice, two-state);
- `build/rtl/akerin_cal_cosim.vvp`: Icarus, for `simulation="ivlng"` (four-state, so an unknown output
  would reach the analog side as such).

Both have the same ports and bit order: one input vector `din[3:0]` = {ref, fb, rst_n, start} and one
output vector `dout[6:0]` = {band[2:0], hold, pump_en, cal_done, cal_fail}; d_cosim numbers a vector's
bits MSB first, so the XSPICE node lists read in that order. The timescale is 1 ps / 1 ps. Nothing is
time-delayed inside; outputs appear after the d_cosim `delay` parameter.

### XSPICE instance lines (stable from here on)

`ROOT` is the repository's absolute path (for example `akerin.spice.ROOT` in Python): the decks run in
signoff's run folders, so the library's path must be absolute. `vdd` is the corner's supply parameter.

```
* band search (rtl/akerin_bandcal.sv) as one d_cosim instance: inputs {ref fb rst_n start}, outputs
* {band2 band1 band0 hold pump_en cal_done cal_fail}, both MSB first
abandcal [ref_d fb_d rstn_d start_d] [band2_d band1_d band0_d hold_d pump_en_d cal_done_d cal_fail_d] akerin_cal
.model akerin_cal d_cosim simulation="ROOT/build/rtl/akerin_cal_cosim.so" delay=10p

* analog clocks and controls in: threshold at vdd/2 (0.35 V at tt), 1 ps bridge delay
aclk_in [ref fb rst_n start] [ref_d fb_d rstn_d start_d] akerin_d_in
.model akerin_d_in adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p

* logic out to the analog blocks: 0..vdd with 20 ps edges
acal_out [band2_d band1_d band0_d hold_d pump_en_d cal_done_d cal_fail_d]
+ [band2 band1 band0 hold pump_en cal_done cal_fail] akerin_d_out
.model akerin_d_out dac_bridge out_low=0 out_high=0.7 t_rise=20p t_fall=20p
```

For the Icarus build, replace the model line with

```
.model akerin_cal d_cosim simulation="ivlng" sim_args=["ROOT/build/rtl/akerin_cal_cosim.vvp"] delay=10p
```

Notes for the model:

- Set `delay` (d_cosim's default is 1 ns) and every bridge delay in ps.
- One instance of the Verilator library per ngspice process: ngspice's Verilator shim keeps the previous
  outputs in a static table. (A 100 ns run under valgrind shows no invalid access from the library.)
- Clocks and reset: drive `rst_n` low from t = 0 for at least one ref period; `start` at 1 from t = 0
  begins the search at reset release. If `start` is pulsed instead, move it away from a ref rising edge
  (d_cosim orders simultaneous events arbitrarily). The search runs with the divider at the wanted N.
- Before the library's first input event the d_cosim outputs read 0 (Verilator: until the first ref or
  fb edge; Icarus: for the first `delay`); from then on, reset values hold: band = 100, hold = 1,
  pump_en = 0.
- `hold` and `pump_en` are complementary after reset; the PFD enable and the hold gate's complement
  (`holdb`) are made on the analog side (an inverter, or a second dac_bridge of opposite levels).
- adc_bridge adds up to one time step of jitter to ref and fb: keep the maximum step at or below a few ps
  around the clock edges; the counts tolerate ±1.
- d_cosim prints "XSPICE time is behind vtime:" followed by two times when an output event falls exactly
  on the analog time point; with equal times it is harmless (3 in 1 µs with the lines above, analog
  pulse clocks, both builds). Unequal times would mean the digital side ran past a rejected analog step
  (d_cosim cannot roll back): a run that logs unequal times should be treated as failed.

A deck that loads and runs the library against a banded digital oscillator is `tests/rtl/cosim_bandcal.cir`
(run by `make rtl-cosim-test`).
