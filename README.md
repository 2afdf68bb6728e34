# Akerin

Akerin is the transmit-clock PLL of a 5 GHz serial-link PHY on ASAP7 low-threshold FinFETs, designed at
transistor level: an integer-N charge-pump loop that multiplies a 312.5 MHz reference by 12 to 16 to give
3.75 to 5.0 GHz, at 0.7 V ± 5% from −40 to 125 °C. The oscillator is a five-stage current-starved ring with
eight switched-capacitor bands; before the analog loop closes, a calibrated binary band search in the logic
counts divided ring cycles against the reference and places the ring, so that the loop locks at every
corner with no hand bring-up. It is a pre-layout design on predictive models: every analog block is a
hand-written SPICE subcircuit in blocks/, the logic is SystemVerilog in rtl/, and the behavioural model
(model/) is an ngspice loop with an OpenVAF ring and the RTL through d_cosim.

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
 bias: beta multiplier + start-up; V/R reference I_u = k·vdd/R_u (pump unit, ring's I0); vmid buffered in hold
 logic (rtl/): band search (built); sequencer, lock and loss-of-lock, loss of reference, registers (not yet)
```

## Results

Every figure below is from the clean-clone run of `.ci/run` on 2026-12-21 at 22:57 (`signoff run
signoff/akerin.toml`, all five corners of the limits file); "schematic" means transistors (ASAP7 LVT,
0.15 fF on every net, ideal R and C with the corner's spread), "model" the behavioural loop. The worst
value over the corners is given, with its corner.

| row | limit | value | corner | run (bench) | source |
|---|---|---|---|---|---|
| vco_low | ≤ 3.75 GHz | 2.44 GHz | ff_hot | `vco`: band 0 at 0.20 V | schematic |
| vco_high | ≥ 5.0 GHz | 7.31 GHz | ss_hot | `vco`: band 7 at 0.45 V | schematic |
| band_overlap | ≥ 8% | 24.8% | ss_hot | `vco`: each adjacent pair over 0.20–0.45 V | schematic |
| handover | ≥ 80 ps | 98.9 ps | ss_cold | `selector`: 12 handovers both ways at swept select times | schematic |
| duty_stretch (stretch) | 48–52% | 48.9–50.3% | ss_cold, ss_hot | `buffer`: 30 mismatch seeds, 3.75 and 5.0 GHz | schematic |
| lock_tt | ≤ 30 ps | 1.04 ps | tt | `loop`: whole loop on transistors, started in lock, 100 ps reference step, 250 ns, largest \|fb − ref\| over the last 10 cycles | schematic |
| lock | ≤ 30 ps | 6.94 ps | ss_cold | `loop`, as lock_tt, every corner (tt 1.04, ss_hot 2.39, ff_hot 1.22, ff_cold 2.64 ps) | schematic |
| divide_ratio | ≤ 0 | 0 | every corner | `loop`: ring cycles per feedback cycle in the closed loop (N = 16), and the open-loop divider at N = 12..16 at the ring's highest frequency + 10% | schematic |
| power | ≤ 13 mW | 0.457 mW | tt | `loop`: mean supply power over the last 10 cycles at N = 16, 20 fF load (the logic's power not included) | schematic |
| model_agreement | ≤ 20% | 14.1% | ss_cold | `loop`: the model's and the transistors' responses to the same step (tt 4.6, ss_hot 5.4, ff_hot 3.1, ff_cold 3.6%) | model and schematic |
| lock_time, bandwidth, phase_margin, jitter, lock_point | | not measured | | `model` bench not built yet | |
| hold_settle, ref_spur, static_phase_error | | not measured | | `hold`, `pump`, `detector` benches not built yet | |
| logic_bench, logic_cases, logic_reset, flow_routed, flow_slack | | not measured | | logic bench and flow not built yet | |

The VCO bench also prints the bands at vmid: band 0 from 1.61 (ss_cold) to 3.23 GHz (ff_cold), band 7
from 5.98 (ss_hot) to 8.01 GHz (ff_cold), so the search's judgement at vmid alone covers 3.75–5.0 GHz at
every corner; the corner spread K is 2.01 (band 0) and 1.34 (band 7). The model's cold start (the RTL band
search through d_cosim from vctrl = 0, then the loop closing) at N = 16 picks band 5 at tt and locks at
0.3686 V 1.20 µs after reset release; over the corners it picks bands 4 to 6 and locks in 0.98 to
1.36 µs (model, printed as notes by the `loop` bench; the lock_time row itself needs the `model` bench). The planted selector fault (tests/faults/) is
caught by row handover at every corner.

Rows not met, and parts not built yet, are listed in signoff/pending, which CI prints. The lock
transient at tt (doc/plots/lock_transient.png) is the tt transistor run of the same `.ci/run` with the
model's step response replotted beside it; the tuning curves (doc/plots/vco_tuning.png) are the `vco`
bench at tt (schematic).

## Commands

- Main job, the typical-corner closed loop (its lock figures, and doc/plots/lock_transient.png):
  `make loop-tt`
- Tests (unit tests, the logic's tests, then `signoff run` whole on each configuration in signoff/):
  `make check`

`.ci/run` installs the pinned Python packages (ci/requirements.txt), builds everything from source
(`make build`: the OpenVAF ring model and the band search's d_cosim library), runs `make check`, prints
signoff/pending and each bench's wall time per corner.

## CI cost

The `.ci/run` of 2026-12-21 22:57 on 8 cores took 51 minutes: 41 minutes of benches (all five corners of
all four benches run together), 5 minutes of the planted fault's reruns, and the build and tests. Each
bench's wall time a corner, as `.ci/run` prints it: `loop` 1834–1948 s, `vco` 422–469 s, `buffer`
398–429 s, `selector` 266–389 s. This misses the plan's budgets (the loop bench at most 25 minutes a
corner, a whole run at most 40 minutes): the loop bench's whole-loop transistor run takes a 2 ps maximum
step, which the ff_cold corner needs (doc/failures/loop-trap-stall.md), and it repeats the VCO
sweep that the `vco` bench also runs, since benches share no results.

## Tools the project needs

ngspice 45 with OSDI and XSPICE (d_cosim), OpenVAF, Verilator and Icarus Verilog, Python 3.11 with numpy
(pytest, scipy and matplotlib are installed by .ci/run), the ASAP7 kit under $PDK_ROOT, and `signoff`, the
project's sign-off. signoff's last line is its verdict: only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is on the pending list, and is not a sign-off.

## Layout of the tree

| folder | what |
|---|---|
| blocks/ | the nine analog leaf blocks, one .subckt a file, and akerin_pll.sp wiring them |
| benches/ | the signoff benches (`vco`, `loop`) and development decks |
| akerin/ | Python: ngspice runner and table reader, measurements, VCO and divider characterisation, the model's driver |
| model/ | the behavioural loop: OpenVAF ring, XSPICE detector and divider, pump, filter, RTL through d_cosim |
| rtl/ | SystemVerilog logic (the band search) and its d_cosim wrapper |
| tests/ | unit tests (pytest), RTL tests (tests/rtl), cases/ (inputs written here), faults/ (planted bugs) |
| doc/ | datasheet.md, review.md (the review table), logic.md, failures/ (design failures), plots/ |
| signoff/ | akerin.toml, the locked limits copy akerin.limits.toml, and pending |
