# Akerin loop model

The model gives you the whole loop in one ngspice deck, fast enough for cold starts with the logic. It
holds a Verilog-A ring, an XSPICE detector and divider, the pump's measured currents, the filter, the
hold path, and the logic through d_cosim. Every parameter is fitted at the corner from block runs in the
same bench (`akerin/blockfit.py`), so a model figure belongs to one corner and one set of runs. Figures
from it are model figures and say so.

| file | contents |
|---|---|
| `akerin_vco.va` | the ring, f(vctrl, band) piecewise linear through the ring table with continuous phase (OpenVAF) |
| `akerin_loop.sp` | the loop deck template with the reference, ring, divider, detector, pump, filter and hold |
| `akerin_cal.sp` | the band search alone through d_cosim, the default logic of `akerin.model.cold_start` |
| `model.mk` | make fragment, included by the top Makefile |

`akerin/model.py` fills the templates (Python `string.Template`), runs them through `akerin.spice.run`
and reads the results. The `model` and `loop` benches drive it.

## Building and checking

| target | what it does |
|---|---|
| `make model` | compiles `akerin_vco.va` into `build/model/akerin_vco.osdi` with OpenVAF |
| `make model-check` | a short closed loop in band 4 at N = 16 (`python3 -m akerin.model --check`), on a made-up table and the first-cut values. It fails unless the loop locks |
| `make model-clean` | removes `build/model/` |

The fragment also runs alone from the repository's root, for example `make -f model/model.mk model`.
`akerin.model` builds the .osdi itself when it is missing or older than the .va.

## Running the model

```python
from akerin import blockfit, model, vcochar
table = vcochar.measure(levels=[0.20, 0.3255, 0.45])
params, sources, extra = blockfit.fit(table)              # at the corner signoff hands the bench
cold = model.cold_start(table, params, ratio=16)          # band search through d_cosim, then lock
g = model.loop_gain(table, params, band=cold["band"], vctrl=cold["vctrl_lock_v"], ratio=16)
stp = model.step(table, params, band=cold["band"], vctrl0=cold["vctrl_lock_v"], step_ps=100, cycles=40)
```

| function | what it runs | what it returns |
|---|---|---|
| `cold_start` | the filter at 0 V, rst_n released at 3.5 ns, then the logic. The default logic is the band search alone. The benches pass the whole logic from `akerin.ctrl.logic_text` with `divider=False`, and the model bench runs it in the event deck (`square=True`, below) | `band`, `cal_fail`, `locked`, `vctrl_lock_v`, `lock_time_us`, `hold_error_mv`, the phase error of every cycle and the vctrl waveform |
| `step` | a fixed band from lock, with every reference edge `step_ps` early of the free fb edge for `cycles` reference cycles. The free edges come from a pre-run with the pump off | the phase error of every cycle, the first of which reads +step_ps, and the vctrl waveform |
| `closed` | a fixed band closed from t = 0 at any starting vctrl | as `cold_start`, with the lock time from t = 0 |
| `loop_gain` | the linearised loop at a band's lock point (below), with no simulation | `bw_mhz` (fc), `pm_deg`, `kvco_ghz_per_v`, `icp` and `stable` |

`vctrl_lock_v` is the mean over the last 10 reference cycles. `lock_time_us` runs from the reset
release to the later of two times, the lock flag's last rise when the logic has one, and the reference
edge after the last cycle with a phase error over 30 ps or no fb edge within half a period.
`hold_error_mv` is |vctrl − vmid_hold| at the first count, which comes FIRST_COUNT_CYC reference cycles
after hold first rises. The model reads FIRST_COUNT_CYC from `rtl/akerin_pkg.sv`.

`model.first_cut(corner)` gives the same keys as the fit from the first cut's sizing. Its values are
made up, for tests and `make model-check` only, and never feed a figure.

## Equations

The ring (`akerin_vco.va`) decodes the band bits smoothly from their 0/vdd levels.

    vc      = clamp(vring, v0, v7)                   v0..v7: the table's levels (a 3-level table is
                                                     extended along its end slope)
    f_b     = piecewise linear through the table     GHz, band b
    f       = max(f_b(vc) + s_b (vring - vc), fmin) * en     s_b: the end segment's slope
    dphi/dt = f                                      phi in cycles, on an internal node
    ck      = vdd/2 (1 + tanh(4 sin(2 pi (phi + phi0))))
    vring   = vctrl through one pole of tau_vi       the V-to-I's lag

The pump, filter and hold (`akerin_loop.sp`) are their fitted currents and values.

    i_pump = Iup(vctrl) up - Idn(vctrl) dn           pwl through the pump run's points, flat beyond
    R, C1, C2                                        the filter's fitted values (the corner's spread in them)
    i_hold = hold * Ihold(vctrl)                     pwl through the hold run's points, flat beyond

The detector is two XSPICE `d_dff` with data high. up is clocked by ref after `t_up` and dn by fb after
`t_dn`. Both are cleared by (up AND dn) OR NOT pump_en after `t_rst` and a clear delay of
(t_up + t_dn)/2. up and dn reach the pump through `dac_bridge` with `t_edge` ramps. The divider is
`d_fdiv` with N = ratio and `t_div`, unless the logic text brings its own divider
(`build_deck(..., divider=False)`).

### The event deck

`build_deck(..., square=True)` gives the event deck, which has the same equations and fitted values
and differs in where ngspice places its time points. The ring's output is square, and every step is
bound to end just past the ring's next edge.

    x       = phi + phi0
    ck      = vdd when frac(x) < 1/2, else 0
    rest    = (1/2 − frac(x)) / f  or  (1 − frac(x)) / f      time to the next edge
    h      <= rest / max(1, ceil(rest/tstep − 0.01)) + tland  tstep = 0.95 t_max, tland = 0.1 ps

The time to the edge is cut into equal steps, so the bound never shrinks from one point to the next,
which would make ngspice reject the point. The reference is a `d_source` reading digital edges from
`ref.txt` (`ref_source`: rising at each listed edge, falling half a period later), which the run is
given as an input file. `cold_start(..., square=True)` takes the caller's logic text only, not the
default band search. up and dn reach the pump through a 1 Ω, 1 pF node after their `dac_bridge`,
because ngspice takes a backward Euler step where each pump ramp starts. The node makes the step
control shorten that step, which would otherwise add charge to whichever pulse starts first.

d_cosim cuts any step that ends more than its delay after a logic output, and a cut step that ngspice
then rejects leaves the logic ahead of the analog side, which fails the run. The maximum step t_max
must therefore stay under the logic's d_cosim delay, and that delay under `t_div` (fb's own buffer
takes the rest).

| run | deck | maximum step | d_cosim delay |
|---|---|---|---|
| model bench cold starts (also the loop bench's N = 16 cold start) | event | 9 ps | 10 ps |
| logic bench | event | 36 ps | 40 ps |
| `step`, `closed` and `make model-check` (fixed logic levels) | smooth | 4 ps | none |

The model bench keeps the 10 ps delay of the smooth deck. A longer delay moves every band, en and
hold change of the logic, so the loop closes at another phase and its lock time can move by a whole
lock window. A 40 ps delay would also exceed `t_div` at ff_cold (39.6 ps).

### Loop gain

`loop_gain` takes the linearised loop at a band's lock point.

    L(s) = Icp Kvco Z(s) / (N s) · exp(-s Tref/2) / (1 + s tau_vi)
    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2/(C1 + C2)))

Kvco is the table's slope at the lock point and Icp the mean of the fitted up and down currents there.
With `r_scale` or `c_scale` every R or C sits at that multiple of nominal in place of the corner's
spread. The pump then follows its V/R reference (Icp ∝ 1/R), and the ring is taken at the same lock
point. fc is where |L| falls through 1, and the phase margin is the sum of the factors' phases there.

    pm = atan(2π fc R C1) − atan(2π fc R C1 C2/(C1 + C2)) − π fc Tref − atan(2π fc tau_vi)

The margin is never wrapped, so an unstable loop reads a negative margin. The model bench prints it as
it is and then stops, because a loop whose margin is not positive voids the rest of its figures. The
bench also prints fc and pm at ±3σ of Icp and at pump codes 2 and 5, as notes that no row judges, with
Icp scaled as (code + 1) I_u from the fit at code 3.

The `loopgain` bench (`benches/loopgain.py`) takes the same equations at N = 16 with no model run and
no cold start, so that a change in a block that moves the loop's gain shows at every corner in under a
minute. It runs bands 4 to 7 at vmid and 0.45 V after a power-up with the ring parked, and takes the
band the search would keep from their frequencies at vmid: of the two bands around N × fref, the one
whose 64-cycle count lies nearer 64, unless only the other passes the search's limits (read from
`rtl/akerin_bandcal.sv`). The lock point and Kvco come from that band's straight line between vmid and
0.45 V (or 0.20 V and vmid, in a second run, when the target lies under vmid), Icp from the pump's run
over 0.20 to 0.45 V at code 3, R, C1 and C2 from the filter's AC run, and tau_vi from the ring run's
one step of vctrl inside a band. Its figures lie within 1.1% (bandwidth) and 0.2° of the model bench's
at N = 16 and the corner's R and C:

| corner | loopgain bw_mhz, pm_deg | model bench bw_mhz, pm_deg (N = 16) |
|---|---|---|
| tt | 7.488, 64.47 | 7.499, 64.45 |
| ss_hot | 7.041, 64.39 | 7.115, 64.26 |

The figures are from `signoff sim signoff/akerin.toml loopgain` and `signoff sim signoff/akerin.toml
model` at each corner on commit f0b7ebc (schematic blocks, linearised loop).

### Noise budget

`akerin.noise.jitter` takes the loop gain above and adds each source's phase noise at the output,
the ring's and the control chain's high-passed by the loop, the divider's low-passed, and integrates
from 10 kHz to 100 MHz. The control chain's frequency noise is measured at every ratio's own lock
point: its gains df/dV at iu_vco and pd from current steps in a short ring transient, and its devices'
noise from .noise at one bias point of the cycle. The ring's own devices, weighted by the impulse
sensitivity from 20 kicks, are measured at the N = 16 lock point only, and the other ratios take them
scaled as f² (`akerin.noise.with_ring`).

The chain is measured at each lock point because its gains follow the band and the control level
rather than the frequency. At ss_hot, N = 13 locks in band 5 with the gain of N = 12 (32.1 GHz/V at
iu_vco) and N = 14 in band 6 with that of N = 16 (39.7 against 39.4 GHz/V), so S_f / f² interpolated
between the N = 12 and N = 16 points read N = 14's jitter 9% low (4.52 against 4.97 ps, in a trial of
the model bench at ss_hot on 519d2e9 with every ratio measured in full). The ring's own devices make
about 7% of the jitter power.
With them scaled from N = 16 and the chain from its short run, the budget reads 0.4 to 1.8% under the
full measurement at each lock point at ss_hot.

The divider adds white jitter σ_div to every fb edge, which reaches the output as N² times its phase
noise at fref:

    S_φ,div = N² (2π fref σ_div)² / (fref / 2)

σ_div comes from the path that makes the fb edge: q2 falls on the ck edge, then q2b, pb and p switch in
the prescaler and yb, b, bb and fb in the counter. At each node's mid-swing crossing in the divider
run, a point run holds every gate node where the run was, leaves the series stacks' inner nodes free,
and reads by .noise at 1 GHz the noise current S_i into the node's holding source and by its operating
point the node's charging current I. The node adds

    σ² = S_i t_half / 2 / I²,  t_half = (vdd / 2) / slope

the noise charge of its devices over its half swing divided by its current. The path's nodes add in
power, and the larger of the run's last two fb edges is taken. The formula takes each node's crossing
to move the fb edge one for one.

## Parameters

Each parameter comes from a block run at the bench's own corner, all on the schematics, and the bench
prints each with its run. The block runs and the noise budget's ring transients read the cells with each
group of identical parallel transistors as one instance with m = its count (`akerin.vcochar.merge_units`),
which is exact. The .noise points keep every device apart, because the budget reads each device's noise
by its name.

| name | what | block run |
|---|---|---|
| ring table | f at 0.20 V, vmid and 0.45 V in every band, and vmid | `akerin.vcochar.measure` with the bias, VCO, prescaler and selector loads |
| `tau_vi` | V-to-I pole | the same run, fitted on the ring's periods (median of 16) after each step of vctrl inside a band |
| `pump` | Iup and Idn against vctrl, code 3, 0.05 V to vdd − 0.05 V | `akerin.pumpchar.iv` with the bias and pump, up and then dn held on |
| `t_up`, `t_dn` | ref to up and fb to dn, less half the edge | detector run of the bias, detector and pump as its load: a 30 ns power-up with the clocks low, then seven 1 GHz cycles with fb at 0 and ±60 ps from the power-up's end |
| `t_rst` | reset delay that gives the measured up and dn pulse with coincident edges | the same run |
| `t_edge` | 20–80 % rise time of up and dn, divided by 0.6 | the same run |
| `hold`, `vmid_hold` | hold path current against vctrl, and where it crosses zero | hold run of the bias and filter, vctrl forced at eleven levels, ammeter at vmid |
| `r`, `c1`, `c2` | filter | AC run of the filter with its hold gate off |
| `t_div` | ring edge to fb edge | `akerin.divchar` with the prescaler and swallow counter, N = 16 at 5 GHz over four fb periods. The model bench runs the same circuit and transient in `benches/noise_divider.sp`, which also saves the gate nodes for the noise budget, and the loop bench takes its N = 12..16 run |

## Measurement conventions

The model's figures, like every bench's, are measured by `akerin.measure` in SI units (seconds, hertz,
volts, amperes and watts).

| input | form |
|---|---|
| waveform | a pair (t, v) of 1-D arrays of equal length with at least two samples, all finite, time non-decreasing |
| edge list | a 1-D array of finite times in strictly ascending order |
| level | a sample is high when v ≥ level and low when v < level |

ngspice can repeat a time point at a breakpoint, so equal times are accepted, but time going backwards
is garbled input. A rising crossing lies between a low sample and the next high one, and a falling
crossing between a high sample and the next low one, so the two kinds alternate. A crossing's time is
interpolated linearly between the two samples. The crossings have no hysteresis, so an edge that rings back across the
level counts as three edges.

The phase error of a reference edge is the nearest fb rising edge minus that ref rising edge, so a
positive error means fb is late (`akerin.measure.phase_errors`). A reference edge with no fb edge
within half a reference period is skipped.

Every measurement raises ValueError on missing, empty, mismatched, non-finite, unsorted or otherwise
garbled input, and when there is too little signal for the figure (too few edges, cycles or pulses). It
never returns a zero or an empty answer in place of a measurement.

## Limits of the model

- Edges reach XSPICE at the first time point after the crossing. In the smooth deck a 1 Ω, 1 pF node
  on the ring's output makes the step control place a time point on every edge, which keeps that error
  near ±0.5 ps, and the phase error in lock scatters by 1 to 3 ps about its mean. In the event deck
  each edge reaches XSPICE 0.1 ps late and the error in lock is steady. The closed loop of
  `tests/test_model.py` (made-up table and first-cut values, band 6, N = 16, pulled in over 367 ps)
  follows a run of the smooth deck at a 1 ps maximum step within 0.69 ps in the event deck at 9 ps or
  36 ps, and within 2.46 ps in the smooth deck at 4 ps (model, run through `build_deck` on 6b6295b).
- The lock detector samples a toggle of the fb domain on the ref edge, and in lock the two edges lie
  within a picosecond or two. The smooth deck's scatter can put fb ahead of ref at that sample, and the
  flag then rises one reference cycle (3.2 ns) earlier than in the event deck (tt at N = 13, ff_cold
  at N = 14 and 15). A change of the logic's output timing
  moves the phase at which the loop closes, and the flag can then rise a whole 32-cycle window
  (102.4 ns) earlier or later. A 30 ps d_cosim delay in place of 10 ps did so at ss_hot, N = 14 and 16.
- `lock_time_us` is set by the lock flag. In the model bench's runs at tt, ss_hot and ff_cold on
  6b6295b the last cycle with a phase error over 30 ps came 0.86 to 1.27 µs before the flag's last
  rise. The error falls through 30 ps at 0.8 to 4.6 ps a cycle, so the event deck's sub-picosecond
  error can move that cycle by a cycle or two (it moved by 0 to 2 against the smooth deck) and leaves
  the figure where the flag puts it.
- The ring follows vctrl through one pole. The band bits blend two curves for the 20 ps they take to
  move.
- The pump is its DC current against vctrl, with no charge sharing or switching transient beyond the
  detector's fitted pulse. The hold path is its DC current, and the vmid buffer's own settling is not in
  it.
- The ring table has three levels a band, so the curve between them is a straight line. The loop bench's
  open-loop transistor run measures what that costs at its lock point.
