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

RESULTS_TABLE

Rows not met, and parts not built yet, are listed in signoff/pending, which CI prints.

## Commands

- Main job, the typical-corner closed loop (its lock figures, and docs/plots/lock_transient.png):
  `make loop-tt`
- Tests (unit tests, the logic's tests, then `signoff run` whole on each configuration in signoff/):
  `make check`

`.ci/run` installs the pinned Python packages (ci/requirements.txt), builds everything from source
(`make build`: the OpenVAF ring model and the band search's d_cosim library), runs `make check`, prints
signoff/pending and each bench's wall time per corner.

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
| docs/ | datasheet.md, review.md (the review table), logic.md, failures/ (design failures), plots/ |
| signoff/ | akerin.toml, the locked limits copy akerin.limits.toml, and pending |
