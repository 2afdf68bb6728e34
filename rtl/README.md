# rtl: the logic

The logic's design, ports, registers and rules are on the logic page. This page lists the files, the
make targets and the band search's d_cosim library.

| file | what |
|---|---|
| `akerin_ctrl.sv` | top of the logic: resets, the gates after the sequencer, the pins |
| `akerin_regs.sv` | register file and bus |
| `akerin_seq.sv` | start-up and mode sequencer |
| `akerin_bandcal.sv` | band search |
| `akerin_lockdet.sv` | lock detector |
| `akerin_refmon.sv` | loss-of-reference monitor |
| `akerin_sync.sv` | two-flop synchroniser |
| `akerin_pkg.sv` | FIRST_COUNT_CYC, ACQ_TIMEOUT_CYC, STOP_WAIT_CYC, LOCK_HELD_CYC, the sequencer's state codes, the ratio decode |
| `akerin_cal_cosim.sv` | the band search with one input and one output vector, top of its d_cosim library |
| `akerin_ctrl_cosim.sv` | akerin_ctrl with a reference-clocked bus master driven by the C++ driver, top of the whole logic's d_cosim library (built by `make sw-cosim`) |
| `rtl.mk` | make fragment, included by the top Makefile |

Compile the package first. The file lists in rtl.mk give the order.

## Make targets

| target | what it does |
|---|---|
| `make rtl` | builds the band search's d_cosim libraries in build/rtl/ |
| `make rtl-test` | lint, the three Icarus benches, both reset tests and the d_cosim decks |
| `make rtl-tb` | compiles the five Icarus testbenches into build/rtl/ (the `rtl` bench of signoff sets RTL_BUILD to its own run folder and runs them) |
| `make rtl-lint` | Verilator lint with all warnings, of akerin_ctrl and of akerin_cal_cosim |
| `make rtl-ctrl-bench`, `make rtl-lockdet-bench`, `make rtl-bench` | the self-checking benches of akerin_ctrl, the lock detector and the band search |
| `make rtl-ctrl-reset`, `make rtl-reset` | the reset tests, each printing `reset_unknowns = N` |
| `make rtl-cosim-test` | both d_cosim libraries in a small ngspice deck each, against a banded digital oscillator |
| `make rtl-synth` | Yosys generic synthesis of akerin_ctrl (read_slang, synth -flatten), printing the size |
| `make rtl-clean` | removes build/rtl/ |

The fragment also runs alone, for example `make -f rtl/rtl.mk rtl-test`. `make rtl-synth` reports 1266
cells, of which 220 are flip-flops. The testbenches print one line a case and "N passed, N failed", and
the target fails on a failed case.

## The band search's d_cosim library

`make rtl` builds, from the sources only:

- `build/rtl/akerin_cal_cosim.so` from Verilator, through ngspice's `vlnggen` script (two-state)
- `build/rtl/akerin_cal_cosim.vvp` from Icarus, for `simulation="ivlng"` (four-state, so an unknown
  output would reach the analog side as such)

Both have one input vector `din[3:0]` = {ref, fb, rst_n, start} and one output vector `dout[6:0]` =
{band[2:0], hold, pump_en, cal_done, cal_fail}. d_cosim numbers a vector's bits MSB first, so the XSPICE
node lists read in that order. A rising edge of start (or start held at 1 through reset) begins a
search. hold is 1 and pump_en 0 until cal_done, whatever the result. The timescale is 1 ps / 1 ps and
nothing inside is delayed. Outputs appear after the d_cosim `delay` parameter.

### XSPICE instance lines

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
  outputs in a static table.
- Drive `rst_n` low from t = 0 for at least one ref period. `start` at 1 from t = 0 begins the search
  at reset release. If `start` is pulsed instead, move it away from a ref rising edge (d_cosim orders
  simultaneous events arbitrarily). The search runs with the divider at the wanted N.
- The search waits FIRST_COUNT_CYC ref cycles before its first count, so cal_done comes 0.91 to 1.17 µs
  after reset release (1.18 µs in the Verilator deck, 1.15 µs in the Icarus deck below).
- Before the library's first input event the d_cosim outputs read 0 (Verilator: until the first ref or
  fb edge, Icarus: for the first `delay`). From then on, reset values hold: band = 100, hold = 1,
  pump_en = 0.
- `hold` and `pump_en` are complementary. The PFD enable and the hold gate's complement (`holdb`) are
  made on the analog side.
- adc_bridge adds up to one time step of jitter to ref and fb: keep the maximum step at or below a few ps
  around the clock edges. The counts tolerate ±1.
- d_cosim prints "XSPICE time is behind vtime:" followed by two times when an output event falls exactly
  on the analog time point; with equal times it is harmless. Unequal times would mean the digital side
  ran past a rejected analog step (d_cosim cannot roll back): a run that logs unequal times should be
  treated as failed.

`tests/rtl/cosim_bandcal.cir` and `cosim_bandcal_icarus.cir` load each library against a banded digital
oscillator (`make rtl-cosim-test`).
