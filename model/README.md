# model: Akerin's behavioural loop

The whole loop in one ngspice deck, fitted at a corner to the block benches, fast enough for cold starts
and band searches (a 3 µs cold start with the RTL band search runs in about 20 s at tt). Figures from it
are model figures and say so.

| file | what |
|---|---|
| `akerin_vco.va` | the ring: f(vctrl, band) piecewise linear through the VCO bench's table, continuous phase (OpenVAF) |
| `akerin_loop.sp` | the loop deck template: reference, ring, XSPICE divider and detector, pump, filter, hold |
| `akerin_cal.sp` | the logic section for a cold start: the RTL band search through d_cosim |
| `model.mk` | `make model`: compiles `akerin_vco.va` into `build/model/akerin_vco.osdi`; `make model-check` |

`akerin/model.py` fills the templates (Python `string.Template`, `${name}`), runs them through
`akerin.spice.run` and returns the results.

## Equations

Ring (`akerin_vco.va`), with the band bits decoded smoothly from their 0/vdd levels:

    vc      = clamp(vctrl, v0, v7)                           v0..v7: the table's control levels
    f_b     = sum_k f_b_k h_k(vc)                            GHz; h_k the hat on level k: piecewise
                                                             linear through every point of the table
    f       = max(f_b + s_b (vctrl - vc), fmin) * en         beyond the table: the end segment's slope s_b
    dphi/dt = f                                             phi in cycles, on an internal node (1 nF)
    ck      = vdd/2 (1 + tanh(4 sin(2 pi (phi + phi0))))     rising edge where phi + phi0 is an integer

`fit_vco(table)` takes the VCO bench's table (`akerin.vcochar.measure()`, or `read_tuning(tuning.txt)`:
`vctrl` with 2 to 8 levels, `f_ghz` 8 × levels, `vdd`, `vmid`) and extends a table of fewer than 8 levels
along its end slope; `ring_f(fit, band, v)` is the same curve in Python. The ring sees vctrl through the
V-to-I pole, a lag of `tau_vi` (100 ps placeholder).

Pump, filter and hold (`akerin_loop.sp`):

    i_pump = Iup(vctrl) up - Idn(vctrl) dn          up, dn: the detector's outputs, 0..1 with 10 ps edges
                                                    constant Icp = 16 µA (vdd/0.7)/rspread, or the pump
                                                    bench's curves as pwl(v(vctrl), ...) to their
                                                    compliance edges (argument pump=dict(vctrl, i_up, i_dn))
    R = 5k rspread, C1 = 20p cspread, C2 = 0.67p cspread      R and C1 in series to ground, C2 on vctrl
    i_hold = hold * clamp((vmid - vctrl)/r_hold, ±i_hold)     vmid: the table's measured vmid (else
                                                              0.465 vdd); r_hold = 1 kOhm (buffer Rout
                                                              and gate), i_hold = 60 µA (slew)

Detector and divider (XSPICE, every delay explicit): two `d_dff` with data high, clocked by ref and fb,
reset by (up AND dn) OR NOT pump_en after `t_rst` = 60 ps (flop delay `t_ff` = 10 ps); `d_fdiv` with
N = ratio and `t_div` = 30 ps. Bridges: `adc_bridge` at vdd/2 with 1 ps (the smallest it takes) for ref
and ck; `dac_bridge` for up/dn (0..1) and for band, en, hold (0..vdd, 20 ps edges).

Small-signal loop (`loop_gain`), at the lock point of the band:

    L(s) = Icp Kvco Z(s) / (N s) · exp(-s Tref/2) / (1 + s tau_vi),
    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2/(C1 + C2)))

gives `bw_mhz` (|L| = 1) and `pm_deg`, with the corner's spread or with R and C at 0.8 / 1.2 of nominal
(the pump follows R: I_u = k vdd / R_u).

## Parameters

Each run takes the corner (`vdd`, `rspread`, `cspread`, as a dict or from signoff's `SIGNOFF_*`
variables), the tuning table, an optional pump table, and keyword overrides of these first-cut values
(`akerin.model.DEFAULTS`), which the loop bench replaces with what its block runs measure:

| name | first cut | what |
|---|---|---|
| `icp` | 16 µA | pump current at code 3 and tt ((icp+1) × 4 µA); scaled by (vdd/0.7)/rspread |
| `t_div` | 30 ps | ring edge to fb edge |
| `t_ff` | 10 ps | detector flop: clock to output, reset to clear |
| `t_rst` | 60 ps | detector reset delay (sets the up/dn overlap) |
| `t_edge` | 10 ps | up/dn edges at the pump |
| `r_hold` | 1 kΩ | vmid buffer Rout plus hold gate |
| `i_hold` | 60 µA | vmid buffer drive each way (slew) |
| `tau_vi` | 100 ps | V-to-I amplifier pole |

## Use

```python
from akerin import model
tab = vcochar.measure()                                    # or model.dev_table(vdd): MADE-UP, development only
cold = model.cold_start(tab, ratio=16)                     # corner from SIGNOFF_VDD, _RSPREAD, _CSPREAD
stp = model.step(tab, band=cold["band"], vctrl0=cold["vctrl_lock_v"], ratio=16, step_ps=100, t_stop=250e-9)
g = model.loop_gain(tab, band=cold["band"], vctrl=cold["vctrl_lock_v"], ratio=16)
```

- `cold_start`: filter at 0 V; rst_n low until 3.5 ns (over the first reference edge at 1 ns), then the
  RTL band search (`rtl/akerin_bandcal.sv`, built by `make rtl` into `build/rtl/`; Verilator by default,
  `logic_sim="icarus"` for the four-state build) holds vctrl at vmid with the pump off, and releases the
  loop. Returns `band`, `cal_fail`, `vctrl_lock_v` (mean over the last 10 reference cycles),
  `lock_time_us` (from reset release to the reference edge after the last cycle with |phase error| over
  30 ps or with no fb edge within half a period), `locked`, `t`/`phase_error` (per reference cycle),
  `t_close` (hold falls), `hold_error_mv` (|vctrl − vmid| when the first count starts, 34 reference cycles
  after the release), `band_events`, the vctrl waveform on a 1 ns grid, `run` and `seconds`.
- `step`: a fixed band from lock, the filter pre-charged to `vctrl0`; every reference edge is `step_ps`
  early of the locked fb position (found by a short pre-run with the pump off), so the first phase error
  reads +step_ps. Returns `t`, `phase_error`, the vctrl waveform, `run`, `seconds`.
- `closed`: a fixed band, closed from t = 0 at any vctrl0. `transistor_ic(vctrl0)`: the .ic nodes of the
  transistor loop deck (vctrl, the filter's C1 node, and a kick on two ring nodes).
- Phase error everywhere: fb rising edge minus ref rising edge, in seconds, positive = fb late, by
  `akerin.measure.phase_errors` (a reference edge with no fb edge within half a period is left out).

Build: `make model` (or `make -f model/model.mk model`); `akerin.model` also builds the .osdi when it is
missing or older than the .va. Check: `make model-check` (a fixed-band closed loop at tt on the made-up
table). Development bench: `signoff sim benches/dev/model.toml model_dev --corner tt` (cold start at N = 12..16
and a 100 ps step on the made-up table; the loop bench feeds the table measured at its corner).

## Limits of the model

- Edges reach XSPICE at the first time point after the crossing. The 1 Ω / 1 pF node on the ring's output
  makes the step control put time points on every edge, which keeps that error to about ±0.5 ps (tmax is
  4 ps); a phase error read in lock dithers by about that much.
- The ring's frequency follows vctrl instantly apart from `tau_vi`; the band bits blend the two curves
  for the 20 ps the bridged bits take to move.
- The pump is a current source with fitted compliance, no charge sharing, no up/down mismatch unless the
  fitted curves carry it; the detector has no dead zone beyond its reset pulse.
- The logic is the RTL band search only; the sequencer, lock detector and loss-of-reference monitor come
  later. Until then, lock is judged from the phase error alone.

## Results at tt (model, on the VCO bench's first-cut table)

Run: `AKERIN_TUNING=build/dev/h5_vco_tuning_tt.txt AKERIN_PLOT_DIR=doc/plots signoff sim benches/dev/model.toml
model_dev --corner tt` (build/signoff/dev-model.sim.model_dev). The tuning table is the VCO bench's first cut at
tt (schematic: bias, VCO, prescaler and selector loads; build/signoff/dev-model.sim.model_vco, vcochar), the
pump a constant 16 µA, the other parameters the first-cut values above. Model figures; the loop bench
refits every parameter at each corner.

| N | band | cal_fail | hold falls (µs) | lock time (µs) | lock vctrl (V) | bw (MHz) | PM (°) | run time (s) |
|---|---|---|---|---|---|---|---|---|
| 12 | 3 | 0 | 0.862 | 1.178 | 0.357 | 6.95 | 64.8 | 16.6 |
| 13 | 4 | 0 | 0.855 | 1.191 | 0.290 | 8.02 | 64.6 | 17.0 |
| 14 | 4 | 0 | 0.858 | 1.060 | 0.327 | 7.51 | 64.7 | 16.8 |
| 15 | 4 | 0 | 0.852 | 1.210 | 0.364 | 7.06 | 64.8 | 18.5 |
| 16 | 5 | 0 | 0.852 | 1.194 | 0.285 | 8.18 | 64.5 | 19.1 |

Lock time is from the reset release, band search included (3 µs runs, RTL through d_cosim, Verilator).
bw and PM are at the corner's R and C; with R and C at 0.8 / 1.2 of nominal they stay within 6.8–8.4 MHz
and 61.2–65.3° at every ratio. 100 ps phase step at N = 16 from lock: first error +100.1 ps, largest
|error| over the last 10 cycles of 250 ns 2.8 ps. `hold_error_mv` (|vctrl − vmid| at the first count)
is 22 mV with the assumed 1 kΩ hold path: see doc/failures/model-hold-settle.md.
doc/plots/model_cold_start.png is the N = 16 run.
