# model: Akerin's behavioural loop

The whole loop in one ngspice deck, fast enough for cold starts with the logic: a Verilog-A ring, an
XSPICE detector and divider, the pump's measured currents, the filter, the hold path, and the logic
through d_cosim. Every parameter is fitted at the corner from block runs in the same bench
(`akerin/blockfit.py`), so a model figure belongs to one corner and one set of runs. Figures from it are
model figures and say so.

| file | what |
|---|---|
| `akerin_vco.va` | the ring: f(vctrl, band) piecewise linear through the ring table, continuous phase (OpenVAF) |
| `akerin_loop.sp` | the loop deck template: reference, ring, divider, detector, pump, filter, hold |
| `akerin_cal.sp` | the band search alone through d_cosim, for development runs of `akerin.model.cold_start` |
| `model.mk` | `make model` compiles `akerin_vco.va` into `build/model/akerin_vco.osdi`; `make model-check` |

`akerin/model.py` fills the templates (Python `string.Template`), runs them through `akerin.spice.run`
and reads the results. The benches `model` and `loop` (benches/) drive it.

## Equations

Ring (`akerin_vco.va`), the band bits decoded smoothly from their 0/vdd levels:

    vc      = clamp(vring, v0, v7)                   v0..v7: the table's levels (a 3-level table is
                                                     extended along its end slope)
    f_b     = piecewise linear through the table     GHz, band b
    f       = max(f_b(vc) + s_b (vring - vc), fmin) * en     s_b: the end segment's slope
    dphi/dt = f                                      phi in cycles, on an internal node
    ck      = vdd/2 (1 + tanh(4 sin(2 pi (phi + phi0))))
    vring   = vctrl through one pole of tau_vi       the V-to-I's lag

Pump, filter and hold (`akerin_loop.sp`):

    i_pump = Iup(vctrl) up - Idn(vctrl) dn           pwl through the pump run's points, flat beyond
    R, C1, C2                                        the filter's fitted values (the corner's spread in them)
    i_hold = hold * Ihold(vctrl)                     pwl through the hold run's points, flat beyond

Detector and divider (XSPICE): two `d_dff` with data high, up clocked by ref after `t_up`, dn by fb
after `t_dn`, both cleared by (up AND dn) OR NOT pump_en after `t_rst` and a clear delay of
(t_up + t_dn)/2; up and dn reach the pump through `dac_bridge` with `t_edge` ramps. `d_fdiv` with
N = ratio and `t_div`, unless the logic text brings its own divider (`build_deck(..., divider=False)`).

Linearised loop (`loop_gain`), at a band's lock point:

    L(s) = Icp Kvco Z(s) / (N s) · exp(-s Tref/2) / (1 + s tau_vi)
    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2/(C1 + C2)))

Kvco is the table's slope at the lock point and Icp the mean of the fitted up and down currents there.
With `r_scale` or `c_scale` every R or C sits at that multiple of nominal in place of the corner's
spread; the pump follows its V/R reference (Icp ∝ 1/R), and the ring is taken at the same lock point.
fc is where |L| falls through 1, and the phase margin is the sum of the factors' phases there:

    pm = atan(2π fc R C1) − atan(2π fc R C1 C2/(C1 + C2)) − π fc Tref − atan(2π fc tau_vi)

It is never wrapped, so an unstable loop reads a negative margin. The model bench prints it as it is
and then stops, because a loop whose margin is not positive voids the rest of its figures. The bench
also prints, as notes that no row judges, fc and pm at ±3σ of Icp and at pump codes 2 and 5, with Icp
scaled as (code + 1) I_u from the fit at code 3.

## Parameters

Each comes from a block run of the bench's own corner, all on the schematics, and the bench prints
each with its run.

| name | what | block run |
|---|---|---|
| ring table | f at 0.20 V, vmid and 0.45 V, every band; vmid | `akerin.vcochar.measure`: bias, VCO, prescaler and selector loads |
| `tau_vi` | V-to-I pole | the same run: each step of vctrl inside a band, fitted on the ring's periods (median of 16) |
| `pump` | Iup and Idn against vctrl, code 3, 0.05 V to vdd − 0.05 V | `akerin.pumpchar.iv`: bias and pump, up then dn held on |
| `t_up`, `t_dn` | ref to up, fb to dn, less half the edge | detector run: bias, detector, pump as its load, seven reference cycles with fb at 0 and ±60 ps |
| `t_rst` | reset delay giving the measured up and dn pulse with coincident edges | the same run |
| `t_edge` | up and dn 20–80% rise time / 0.6 | the same run |
| `hold`, `vmid_hold` | hold path current against vctrl; where it crosses zero | hold run: bias and filter, vctrl forced at eleven levels, ammeter at vmid |
| `r`, `c1`, `c2` | filter | AC run of the filter with its hold gate off |
| `t_div` | ring edge to fb edge | `akerin.divchar`: prescaler and swallow counter, N = 16 at 5 GHz (the loop bench takes its N = 12..16 run instead) |

`model.first_cut(corner)` gives the same keys from the first cut's sizing. It is made up, for tests and
`make model-check` only, and never feeds a figure.

## Use

```python
from akerin import blockfit, model, vcochar
table = vcochar.measure(levels=[0.20, 0.3255, 0.45])
params, sources, extra = blockfit.fit(table)              # at the corner signoff hands the bench
cold = model.cold_start(table, params, ratio=16)          # band search through d_cosim, then lock
g = model.loop_gain(table, params, band=cold["band"], vctrl=cold["vctrl_lock_v"], ratio=16)
stp = model.step(table, params, band=cold["band"], vctrl0=cold["vctrl_lock_v"], step_ps=100, cycles=40)
```

- `cold_start`: filter at 0 V, rst_n released at 3.5 ns, then the logic. The default logic is the band
  search alone (`akerin_cal.sp`); the benches pass the whole logic from `akerin.ctrl.logic_text` with
  `divider=False`. It returns `band`, `cal_fail`, `locked`, `vctrl_lock_v` (mean over the last 10
  reference cycles), `lock_time_us` (from the reset release to the later of the lock flag, when the logic
  has one, and the reference edge after the last cycle with |phase error| over 30 ps or no fb edge within
  half a period), `hold_error_mv` (|vctrl − vmid_hold| at the first count: hold's first rise plus
  `FIRST_COUNT_CYC` reference cycles, read from `rtl/akerin_pkg.sv`), the per-cycle phase errors and the
  vctrl waveform.
- `step`: a fixed band from lock, every reference edge `step_ps` early of the free fb edge (found by a
  pre-run with the pump off), for `cycles` reference cycles; the first error reads +step_ps.
- `closed`: a fixed band closed from t = 0 at any starting vctrl.
- Phase error everywhere: fb rising edge minus ref rising edge, positive = fb late, by
  `akerin.measure.phase_errors`.

Build: `make model`; `akerin.model` also builds the .osdi when it is missing or older than the .va.
Check: `make model-check` (a fixed-band closed loop on the made-up table and first-cut values).

## Limits of the model

- Edges reach XSPICE at the first time point after the crossing; a 1 Ω / 1 pF node on the ring's output
  makes the step control place a time point on every edge, which keeps that error near ±0.5 ps.
- The ring follows vctrl through one pole; the band bits blend two curves for the 20 ps they take to move.
- The pump is its DC current against vctrl: no charge sharing or switching transient beyond the
  detector's fitted pulse. The hold path is its DC current: the vmid buffer's own settling is not in it.
- The ring table has three levels a band, so the curve between them is a straight line; the loop bench's
  open-loop transistor run measures what that costs at its lock point.
