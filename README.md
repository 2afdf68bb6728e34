# Akerin

Akerin gives you the transmit clock of a 5 GHz serial-link PHY on ASAP7 low-threshold FinFETs: 3.75 to
5.0 GHz from a 312.5 MHz reference, N = 12 to 16, at 0.7 V ± 5% from −40 to 125 °C. It is an integer-N
charge-pump PLL designed at transistor level, with a five-stage current-starved ring of eight
switched-capacitor bands. Before the analog loop closes, the logic places the ring's band by a
calibrated search, so the loop locks at every corner with no hand bring-up.

## How it works

After you release rst_n, the logic enables the bias and the ring and holds the loop filter at vmid, the
middle of the control range. It then searches the bands one bit at a time, counting divided ring cycles
against the reference, and keeps the band whose count lies nearest the target. It releases the filter,
enables the detector and the pump, and declares lock after 13 count windows in a row that count exactly
32. Once locked, the output selector hands the pin over from the reference to the ring without a glitch.
With the reset values the PLL locks at N = 16 (5.0 GHz) with no register write.

If lock is lost, the output returns to the reference and the search runs again by itself. If the
reference stops, the pump is turned off, the band and the output are held, lor is raised, and the
search runs again once the reference is back. A search that finds no band (cal_fail), a loop that does
not lock within 1024 reference cycles (acq_timeout), or a second loss of lock in the same band
(unstable) parks the PLL on the reference until you start a new search. The datasheet gives the pins,
the programming table, the registers and the bring-up sequence of the C++ driver.

```
 ref ──┬──────────────────────────────────────────────────────────────┐ bypass
       │   ┌─────┐ up,upb ┌────┐      ┌─────┐ vctrl ┌───────────────┐ ck │  ┌──────────┐   ┌────────┐
       └──►│ pfd │───────►│ cp │─────►│ lpf │──────►│ vco           │──┬─┴─►│ selector │──►│ outbuf │──► out (20 fF)
       ┌──►│     │ dn,dnb └────┘      └─────┘       │ V-to-I, ring, │  │   └──────────┘   └────────┘
       │   └─────┘   ▲icp[2:0]          ▲ hold, vmid  │ band[2:0]     │  │        ▲ sel_vco
       │      ▲pump_en                  │             └───────────────┘  │
       │ fb ┌──────────┐  p  ┌───────────┐ ◄── mc ──────────────────────┘ ck
       └────┤ swallow  │◄────┤ prescaler │◄─────────────────────────────────
            │ M=3,4 S=0..3   │ TSPC 4/5  │
            └──────────┘     └───────────┘
 bias: beta multiplier + start-up; V/R reference I_u = k·vdd/R_u (pump unit, ring's I0 through a
       filtered mirror gate); vmid buffered, kept in lock
 logic (rtl/, clocks ref and fb): akerin_ctrl = registers, sequencer, band search, lock and loss of lock,
       loss-of-reference monitor, synchronisers; drives en, hold, pump_en, band, icp, m4, s, sel_vco;
       placed and routed by the stock OpenROAD flow (flow/): 1840 cells, 218 µm² on a 24 × 24 µm die
 sw/: C++ bring-up driver on the register bus
```

## Results

The figures come from the clean-clone run of `.ci/run` on 2026-12-24 from 08:35 (commit 7d3ee15, `signoff run
signoff/akerin.toml`, all five corners of the limits file), except where a row names another run.
"Schematic" means transistors (ASAP7 LVT, 0.15 fF on every net, ideal R and C with the corner's spread).
"Model" means the behavioural loop, fitted at each corner to block runs of the same bench. The worst value
over the corners is given, with its corner.

| row | limit | value | corner | run (bench) | source |
|---|---|---|---|---|---|
| vco_low | ≤ 3.75 GHz | 2.36 GHz | ff_hot | `vco`: band 0 at 0.20 V | schematic |
| vco_high | ≥ 5.0 GHz | 7.20 GHz | ss_hot | `vco`: band 7 at 0.45 V | schematic |
| band_overlap | ≥ 8% | 25.7% | ss_cold | `vco`: each adjacent pair over 0.20–0.45 V | schematic |
| lock_time | ≤ 3 µs | 2.79 µs | ss_hot | `model`: cold start from vctrl = 0 with the whole logic and the driver in d_cosim, N = 12..16; lock needs 13 exact count windows | model |
| bandwidth | 4–16 MHz | 7.09–8.36 MHz | ss_hot (low), ff_cold (high) | `model`: linearised loop at each ratio's lock point, at the corner's R and C and at every R, C ×0.8 and ×1.2 | model |
| phase_margin | ≥ 50° | 60.7° | ss_hot | `model`: as bandwidth, the sum of the factors' phases with the detector's sampling delay and the fitted V-to-I pole | model |
| jitter | ≤ 5 ps | 3.39 ps | ss_hot | `model`: noise budget, 10 kHz–100 MHz, every ratio (tt 2.62, ss_cold 2.95, ff_hot 2.36, ff_cold 2.02 ps; an estimate: ring ISF and .noise of the schematic, the pump's own .noise runs, the model's loop, reference ideal) | model, estimate |
| jitter_stretch (stretch) | ≤ 4 ps | 3.39 ps | ss_hot | as jitter | model, estimate |
| lock_point | 0.20–0.45 V | 0.280–0.381 V | ss_cold (lowest), ff_hot (highest) | `model`: mean vctrl over the last 10 cycles of each cold start | model |
| hold_settle | ≤ 10 mV | 2.62 mV | ss_cold | `hold`: \|vctrl − vmid\| 128 ref cycles after hold rises, from 0 V and 0.45 V | schematic |
| hold_settle_vdd (project row) | ≤ 10 mV | 4.05 mV | ss_cold | `hold`: as hold_settle, from vctrl and C1 at vdd | schematic |
| ref_spur | ≤ −35 dBc | −82.3 dBc | ff_hot | `pump`: ripple at fref and band 7's Kvco, 0.20 V, vmid, 0.45 V, codes 3 and 7 | schematic |
| static_phase_error | ≤ 30 ps | 15.6 ps | ss_cold | `detector`: \|mean\| + 3σ over 30 seeds of 12 mV, at 0.20 V, vmid, 0.45 V, code 3, and codes 2 and 5 at the hot corners (tt 12.1, ss_hot 15.1, ff_hot 10.5, ff_cold 9.9 ps) | schematic |
| handover | ≥ 80 ps | 98.9 ps | ff_cold | `selector`: 8 handovers both ways at swept select times | schematic |
| handover_stopped (project row) | ≥ 80 ps | 99.1 ps | tt | `selstop`: the ring stops with the output on the VCO (ck parked high, and low), then sel_vco falls; and the real ring stopped by en at swept phases after sel_vco falls | schematic |
| handover_stopped_returned (project row) | ≥ 1 | 1 | every corner | `selstop`: the output follows ref at the end | schematic |
| duty_stretch (stretch) | 48–52% | 47.4–52.6%, missed at every corner | ss_cold (low), ff_cold (high) | `buffer`: the ring at 3.75 and 5.0 GHz through the selector and buffer, 30 seeds on every device of the ring, selector and buffer | schematic |
| lock_tt | ≤ 30 ps | 15.9 ps | tt | `loop`: whole loop on transistors resumed from its open-loop run, 102 ps reference step, largest \|fb − ref\| over the last 10 cycles of the settled run | schematic |
| lock | ≤ 30 ps | 19.9 ps | ff_cold | `loop`, as lock_tt (tt 15.9, ss_hot 12.5, ss_cold 13.3, ff_hot 19.7 ps) | schematic |
| divide_ratio | ≤ 0 | 0 | every corner | `loop`: ring cycles a feedback cycle in the closed loop (N = 16), and the divider open loop at N = 12..16 | schematic |
| power | ≤ 13 mW | 5.02 mW | tt | `loop`: mean supply power over the last 10 cycles at N = 16, 20 fF load (the logic's power not included; ff_hot 7.17 mW) | schematic |
| model_agreement | ≤ 20% | 4.7% | tt | `loop`: the model's and the transistors' responses to the same step, paired cycle by cycle | model and schematic |
| logic_bench | ≤ 0 | 0 | tt | `logic`: eleven scenarios of the C++ driver through the model with the whole logic | model |
| logic_cases | ≥ 8 | 11 | tt | `logic`, as above | model |
| logic_reset | ≤ 0 | 0 | tt | `logic`: Icarus reset test of akerin_ctrl, with rst_n low from time zero | RTL simulation |
| rtl_failures (project row) | ≤ 0 | 0 | no corner | `rtl`: the logic's five self-checking Icarus testbenches (stop, relock, outage while parked among them) | RTL simulation |
| rtl_cases (project row) | ≥ 102 | 102 | no corner | `rtl`, as above | RTL simulation |
| loopgain_bandwidth (project row) | 4–16 MHz | 7.02 MHz | ss_hot | `loopgain`: the linearised loop at N = 16 from the ring's bands at vmid and 0.45 V, the pump over the lock range and the filter's AC run | schematic |
| loopgain_phase_margin (project row) | ≥ 50° | 61.8° | ff_hot | `loopgain`, as above | schematic |
| flow_routed | ≤ 0 | 0 | slow and fast | `flow`: DRC violations, antenna violations and unrouted nets of akerin_ctrl through the stock OpenROAD flow (run on c1bc5be) | layout |
| flow_slack | ≥ 0 ns | 0.020 ns | fast (hold) | `flow`: worst setup and hold slack at the slow and fast corners with a 5% derate (setup 0.548 and 0.668 ns, hold 0.050 and 0.020 ns; run on c1bc5be) | layout |

The `model` bench also prints, as notes, bandwidth and phase margin at ±3σ of the pump unit current
(σ from the bias block's seeded run, `signoff sim dev/bias-mismatch.toml spread --corner tt`) and at
pump codes 2 and 5, the ends of the range the registers accept. Two make targets run outside CI and are
recorded on the block pages: `make pump-dump` (the dump node at code 7, ss_cold, 30 seeds) and
`make band-margin-seeded` (band 7's tuning margin at ss_hot over 30 seeds). The phase-noise plot
doc/plots/phase_noise.png is `make phase-noise` (the model bench at ss_hot), the lock transient
doc/plots/lock_transient.png is `make loop-tt`, the tuning curves doc/plots/vco_tuning.png are
`make vco-tt`, and doc/plots/hold_settle.png is the hold bench at ss_cold.

Rows not met, and parts not built yet, are listed in signoff/pending, which CI prints. Four planted
faults are in signoff/akerin.toml, and the CI run above caught each of them: the selector's flops on the
wrong edge (row handover, `selector` bench at every corner), the lock windows launched on the ref rising
edge (row rtl_failures, `rtl` bench), and the filter's C1 at a tenth (row loopgain_phase_margin,
`loopgain` bench, missed at all five corners). The fourth, fb's period in the logic's constraints
taken without the divider's ratio of 12 (105 ps), is caught by row flow_slack (−0.594 ns in the flow
bench's run on a patched copy of cf55451).

## Commands

- Main job, the typical-corner closed loop (its lock figures, and doc/plots/lock_transient.png):
  `make loop-tt`
- Tests (unit tests, the logic's and the driver's tests, then `signoff run` whole on each configuration
  in signoff/): `make check`

Two reports are make targets outside CI, each a generated page in doc/ that names its run and commit:

- `make wireload`: every bench with corners at every corner, at 0.15 fF and at 0.3 fF of wire on every
  local net, and the margin of each row at both loads (`WIRELOAD_JOBS` runs at once;
  `WIRELOAD_BASE=DIR` takes the 0.15 fF runs from a `signoff run` folder of the same commit).
- `make crossings`: each block's shortest bench at the corners' crossings (ss at −40 °C and 0.735 V, ff
  at 125 °C and 0.665 V, ss with every R and C at ×0.8 and ff with them at ×1.2, each at both
  temperatures).

## CI cost

The clean-clone `.ci/run` of 2026-12-24 from 06:42 (commit c90d4cc) on 8 cores, with the machine to
itself, took 43.0 minutes: 36.6 minutes of benches, 4.2 minutes of fault reruns, and the build and
tests. The benches took 279.8 core-minutes and the fault reruns 12.3, 292.1 core-minutes in all. That is
within 45 minutes and 300 core-minutes, and over the 25 minutes and 180 core-minutes that a two-core
machine needs, which signoff/pending lists (cost-ci). The run of 7d3ee15 (2026-12-24 from 08:35), whose
first 10 minutes shared the machine with one bench run, took 44.0 minutes and 294.0 core-minutes. With the
flow bench and its fault, the run of 7a3bce4 (2026-12-24 from 10:44) took 57.2 minutes and 367.5
core-minutes: the flow took 16.8 core-minutes, its fault's rerun 17.9 and the fault phase 11.3 minutes,
and every other bench ran 5 to 25% longer beside the flow's two threads. That is over the 45 minutes and
300 core-minutes of the flow's limit. Each bench's CPU time a corner, as `.ci/run`
printed them (tools/bench_times.py):

| bench | core-minutes a corner | over its corners | fault rerun |
|---|---|---|---|
| detector | 11.6 at tt, 14.6 to 16.1 cold, 20.6 and 24.4 at ss_hot and ff_hot (codes 2 and 5 too) | 87.2 | |
| loop | 14.5 to 15.4 | 75.0 | |
| model | 7.1 to 8.2 | 38.4 | |
| buffer | 4.1 to 5.1 | 22.6 | |
| selstop | 2.8 to 3.3 | 15.0 | |
| pump | 1.9 to 2.6 | 12.2 | |
| vco | 2.1 to 2.4 | 11.0 | |
| selector | 1.2 | 6.0 | selector_rising_edge, 1.2 to 1.7 at each corner |
| logic | 4.4 (tt only) | 4.4 | |
| loopgain | 0.7 to 0.9 | 3.9 | lpf_c1_tenth, 0.7 to 0.9 at each corner |
| hold | 0.4 to 0.6 | 2.4 | |
| rtl | 1.6 (no corner) | 1.6 | logic_window_rising_edge, 1.2 |

Each fault sits on a row of a short bench, so the fault phase takes about 4 minutes. The detector and
loop benches are three fifths of the cost. The detector runs each of its 30 seeds' cycles from its own
operating point at each level and code, and the loop's lock rows come from the settled whole-transistor
run after the step. The ring table, which the vco, model, loop and logic benches each run, reads
identical parallel transistors as one instance.

## Tools the project needs

ngspice 45 with OSDI and XSPICE (d_cosim), OpenVAF, Verilator and Icarus Verilog, OpenROAD-flow-scripts in
$FLOW_HOME with OpenROAD and Yosys (read_slang built in), g++, Python 3.11 with
numpy (pytest and matplotlib are installed by the commands above), the ASAP7 kit under $PDK_ROOT, and
`signoff`, the project's sign-off. signoff's last line is its verdict: only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and is not a sign-off.

## Layout of the tree

| folder | what |
|---|---|
| blocks/ | the nine analog leaf blocks, one .subckt a file, and akerin_pll.sp wiring them |
| benches/ | the signoff benches: decks and the Python that writes their cases and measures them |
| dev/ | development configurations and decks, run by hand or by the make targets outside CI |
| akerin/ | Python: ngspice runner, measurements, VCO, pump and divider characterisation, block fits, the model's driver, the noise budget |
| model/ | the behavioural loop: OpenVAF ring, XSPICE detector and divider, pump, filter, hold path |
| rtl/ | the logic, one module a file, and its d_cosim tops |
| flow/ | the logic's stock OpenROAD flow: config.mk, the constraints, the hooks, the run script and the layout plot |
| sw/ | the C++ bring-up driver, its DPI glue and its build rules |
| tests/ | unit tests (pytest), RTL tests (tests/rtl), cases/ (inputs written here), faults/ (planted bugs) |
| doc/ | the datasheet, the review table, the block pages, the logic page, the wire-load and crossing reports, failure notes (failures/), plots (plots/) |
| signoff/ | akerin.toml, the locked limits copy akerin.limits.toml, and pending |
