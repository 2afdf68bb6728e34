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
       loss-of-reference monitor, synchronisers; drives en, hold, pump_en, band, icp, m4, s, sel_vco
 sw/: C++ bring-up driver on the register bus
```

## Results

The figures come from the clean-clone run of `.ci/run` on 2026-12-23 from 16:48 (commit 56efabc, `signoff run
signoff/akerin.toml`, all five corners of the limits file), except where a row names another run.
"Schematic" means transistors (ASAP7 LVT, 0.15 fF on every net, ideal R and C with the corner's spread).
"Model" means the behavioural loop, fitted at each corner to block runs of the same bench. The worst value
over the corners is given, with its corner.

| row | limit | value | corner | run (bench) | source |
|---|---|---|---|---|---|
| vco_low | ≤ 3.75 GHz | 2.37 GHz | ff_hot | `vco`: band 0 at 0.20 V | schematic |
| vco_high | ≥ 5.0 GHz | 7.22 GHz | ss_hot | `vco`: band 7 at 0.45 V | schematic |
| band_overlap | ≥ 8% | 25.8% | ss_cold | `vco`: each adjacent pair over 0.20–0.45 V | schematic |
| lock_time | ≤ 3 µs | 2.69 µs | tt, ss_hot, ss_cold | `model`: cold start from vctrl = 0 with the whole logic and the driver in d_cosim, N = 12..16; lock needs 13 exact count windows | model |
| bandwidth | 4–16 MHz | 7.10–8.30 MHz | ff_hot (both ends) | `model`: linearised loop at each ratio's lock point, at the corner's R and C and at every R, C ×0.8 and ×1.2 | model |
| phase_margin | ≥ 50° | 60.7° | ss_hot | `model`: as bandwidth, the sum of the factors' phases with the detector's sampling delay and the fitted V-to-I pole | model |
| jitter | ≤ 5 ps | 4.42 ps | ss_hot | `model`: noise budget, 10 kHz–100 MHz, every ratio (an estimate: ring ISF and .noise of the schematic, the pump's own .noise runs, the model's loop, reference ideal) | model, estimate |
| jitter_stretch (stretch) | ≤ 4 ps | 4.42 ps, missed at ss_hot only (tt 3.53) | ss_hot | as jitter | model, estimate |
| lock_point | 0.20–0.45 V | 0.278–0.386 V | ss_cold (lowest), ff_cold (highest) | `model`: mean vctrl over the last 10 cycles of each cold start | model |
| hold_settle | ≤ 10 mV | 2.62 mV | ss_cold | `hold`: \|vctrl − vmid\| 128 ref cycles after hold rises, from 0 V and 0.45 V | schematic |
| hold_settle_vdd (project row) | ≤ 10 mV | 4.04 mV | ss_cold | `hold`: as hold_settle, from vctrl and C1 at vdd | schematic |
| ref_spur | ≤ −35 dBc | −82.2 dBc | ff_hot | `pump`: ripple at fref and band 7's Kvco, 0.20 V, vmid, 0.45 V, codes 3 and 7 | schematic |
| static_phase_error | ≤ 30 ps | 15.8 ps | ss_cold | `detector`: \|mean\| + 3σ over 30 seeds of 12 mV, at 0.20 V, vmid, 0.45 V, code 3, and codes 2 and 5 at the hot corners (tt 11.9, ss_hot 15.0, ff_hot 10.0, ff_cold 9.9 ps) | schematic |
| handover | ≥ 80 ps | 98.9 ps | tt | `selector`: 8 handovers both ways at swept select times | schematic |
| handover_stopped (project row) | ≥ 80 ps | 99.1 ps | tt | `selstop`: the ring stops with the output on the VCO (ck parked high, and low), then sel_vco falls | schematic |
| handover_stopped_returned (project row) | ≥ 1 | 1 | every corner | `selstop`: the output follows ref at the end | schematic |
| duty_stretch (stretch) | 48–52% | 47.4–52.6%, missed at every corner | ss_cold (low), ff_cold (high) | `buffer`: the ring at 3.75 and 5.0 GHz through the selector and buffer, 30 seeds on every device of the ring, selector and buffer | schematic |
| lock_tt | ≤ 30 ps | 7.6 ps | tt | `loop`: whole loop on transistors resumed from its open-loop run, 102 ps reference step, largest \|fb − ref\| over the last 10 cycles; the settling to the static error from the model's run of the same step | schematic |
| lock | ≤ 30 ps | 14.3 ps | ff_hot | `loop`, as lock_tt (tt 7.6, ss_hot 9.9, ss_cold 9.3, ff_cold 13.4 ps) | schematic |
| divide_ratio | ≤ 0 | 0 | every corner | `loop`: ring cycles a feedback cycle in the closed loop (N = 16), and the divider open loop at N = 12..16 | schematic |
| power | ≤ 13 mW | 1.89 mW | tt | `loop`: mean supply power over the last 10 cycles at N = 16, 20 fF load (the logic's power not included) | schematic |
| model_agreement | ≤ 20% | 7.2% | ss_hot | `loop`: the model's and the transistors' responses to the same step, paired cycle by cycle | model and schematic |
| logic_bench | ≤ 0 | 0 | tt | `logic`: eleven scenarios of the C++ driver through the model with the whole logic | model |
| logic_cases | ≥ 8 | 11 | tt | `logic`, as above | model |
| logic_reset | ≤ 0 | 0 | tt | `logic`: Icarus reset test of akerin_ctrl, with rst_n low from time zero | RTL simulation |
| flow_routed, flow_slack | | not measured | | the stock flow is not built yet | |

The `model` bench also prints, as notes, bandwidth and phase margin at ±3σ of the pump unit current
(σ = 7.0% from the bias block's seeded run, `signoff sim dev/bias-mismatch.toml spread --corner
tt`) and at pump codes 2 and 5, the ends of the range the registers accept. The noise budget's largest
shares at ss_hot are the V-to-I pass and copy devices, the diode Nd and the V-to-I amplifier (model
bench notes, same run). Two make targets run outside CI and are recorded on the block pages:
`make pump-dump` (the dump node at code 7, ss_cold, 30 seeds: 68.7 mV at 3σ against 80 mV) and
`make band-margin-seeded` (band 7's tuning margin at ss_hot over 30 seeds: +0.96% at worst, seed 5017,
with the V-to-I amplifier and the vmid buffer in unit instances). The phase-noise plot doc/plots/phase_noise.png is `make phase-noise` (the model
bench at ss_hot), the lock transient doc/plots/lock_transient.png is `make loop-tt`, the tuning curves
doc/plots/vco_tuning.png are `make vco-tt`, and doc/plots/hold_settle.png is the hold bench at ss_cold.

Rows not met, and parts not built yet, are listed in signoff/pending, which CI prints. Three planted
faults are in signoff/akerin.toml, and the CI run above caught each of them: the selector's flops on the
wrong edge (row handover), the lock windows launched on the ref rising edge (row logic_bench), and the
filter's C1 at a tenth (row phase_margin, a model row, missed at all five corners). The logic's layout
fault comes with the flow.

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

The clean-clone `.ci/run` of 2026-12-23 from 16:48 (commit 56efabc) on 8 cores, with the machine to
itself, took 60.0 minutes: 40.1 minutes of benches, 19.1 minutes of fault reruns, and the build and
tests. The benches took 303.2 core-minutes and the fault reruns 52.3, 355.5 core-minutes in all. That is
over the 45 minutes and 300 core-minutes aimed at, and signoff/pending lists it. Each bench's wall time
a corner, as `.ci/run` printed them:

| bench | minutes a corner | fault rerun |
|---|---|---|
| detector | 15.4 to 16.0, 25.1 and 26.2 at ss_hot and ff_hot (codes 2 and 5 too) | |
| loop | 15.2 to 16.1 | |
| logic | 10.2 (tt only) | logic_window_rising_edge, 12.4 |
| model | 6.1 to 6.8 | lpf_c1_tenth, 6.1 to 6.6 at each corner |
| pump | 5.0 to 6.4 | |
| buffer | 4.2 to 4.9 | |
| vco | 2.4 to 2.7 | |
| selector | 1.3 to 2.1 | selector_rising_edge, 1.4 to 2.0 at each corner |
| hold, selstop | 1.3 to 1.9, 0.8 to 1.0 | |

signoff starts the benches in the order of the rows in the limits file, so the loop bench starts about
20 minutes in and ends the bench phase. A fault's reruns run two at a time, so the model bench's five
reruns for lpf_c1_tenth take three rounds and set the fault phase. The ring table, which the vco,
model, loop and logic benches each run, starts from a power-up run with the ring parked and sweeps the
bands at each control level in turn. The detector's seeds start from their own operating points, the
loop's step run resumes from its open-loop run, and the model bench runs its five cold starts side by
side.

## Tools the project needs

ngspice 45 with OSDI and XSPICE (d_cosim), OpenVAF, Verilator and Icarus Verilog, g++, Python 3.11 with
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
| sw/ | the C++ bring-up driver, its DPI glue and its build rules |
| tests/ | unit tests (pytest), RTL tests (tests/rtl), cases/ (inputs written here), faults/ (planted bugs) |
| doc/ | the datasheet, the review table, the block pages, the logic page, the wire-load and crossing reports, failure notes (failures/), plots (plots/) |
| signoff/ | akerin.toml, the locked limits copy akerin.limits.toml, and pending |
