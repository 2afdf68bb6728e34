#!/usr/bin/env python3
"""Loop bench: the whole Akerin loop at one corner.

Runs, in this order, all at the corner that signoff hands this script:
 1. the VCO on transistors (bias, V-to-I, ring, bands, loaded by prescaler and selector): f(band, vctrl);
 2. the behavioural loop fitted to that table: a cold start from vctrl = 0 with the RTL band search
    (d_cosim) at N = 16, which gives the band and the lock-point control voltage;
 3. the transistor divider open loop at N = 12..16 at the VCO's highest frequency + 10%;
 4. the whole loop on transistors, started in lock at that band and control voltage, with the reference
    stepped 100 ps early, for 250 ns; and the behavioural loop from the same state and step.
Prints phase_error_ps, count_error, power_mw and agreement_pct, each after a line naming its run.
Exits non-zero when any simulation or measurement fails.
"""

import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from akerin import measure, spice  # noqa: E402
from akerin import divchar, model, vcochar  # noqa: E402

FREF = 312.5e6
TREF = 1.0 / FREF
N_LOOP = 16          # the power row is stated at N = 16 (5 GHz)
STEP_PS = 100.0      # reference phase step
T_STOP = 250e-9      # transistor run length
T_RAMP = 0.2e-9      # every supply and control ramps up from 0 V: the run starts as a power-up
T_RST = 1.0e-9       # divider and selector reset release
LAST = 10            # rows judge the last 10 reference cycles
PRE_STOP = 24e-9     # open-loop runs: the bias start-up (under 10 ns) and 5 feedback edges
PRE_WINDOW = 8e-9    # the settled end of an open-loop run, over which its frequency is measured
STEP_EDGE = 4        # the step starts at the fifth feedback edge of the open-loop run (about 16 ns)
R_SRC = 1e3          # source impedance of every static control and of the reset
R_REF = 200.0        # source impedance of the reference clock
EDGE = 20e-12        # edge time of every bench source
T_MAX = 2e-12        # largest time step: at 4 ps trap stalls at ff_cold (doc/failures/loop-trap-stall.md)


def kvco_hz_per_v(table, band, v, dv=5e-3):
    """Slope of one band's measured tuning curve at v (Hz/V), by linear interpolation of the table."""
    f = np.asarray(table["f_ghz"])[band] * 1e9
    x = np.asarray(table["vctrl"])
    k = (np.interp(v + dv, x, f) - np.interp(v - dv, x, f)) / (2 * dv)
    if not k > 0:
        raise ValueError(f"band {band} has no positive tuning slope at {v:.3f} V")
    return k


def ratio_codes(n):
    """Divider controls for N = 4M + S: M = 3 with S = 0..3 gives 12..15, M = 4 with S = 0 gives 16."""
    if n == 16:
        return {"m4": 1, "s1": 0, "s0": 0}
    if 12 <= n <= 15:
        s = n - 12
        return {"m4": 0, "s1": (s >> 1) & 1, "s0": s & 1}
    raise ValueError(f"ratio {n} is outside 12..16")


def controls(band, n, icp=3):
    """The logic's outputs in lock: static levels (1 = vdd)."""
    c = {"en": 1, "hold": 0, "holdb": 1, "pump_en": 1, "sel_vco": 1,
         "band2": (band >> 2) & 1, "band1": (band >> 1) & 1, "band0": band & 1,
         "icp2": (icp >> 2) & 1, "icp1": (icp >> 1) & 1, "icp0": icp & 1}
    c.update(ratio_codes(n))
    return c


def ref_pwl(edges, t_stop, vdd):
    """A reference clock with real edges: rising at each time in edges, falling half a period later."""
    pts = [(0.0, 0.0)]
    for t in edges:
        for ta, va in ((t - EDGE / 2, 0.0), (t + EDGE / 2, vdd),
                       (t + TREF / 2 - EDGE / 2, vdd), (t + TREF / 2 + EDGE / 2, 0.0)):
            if ta > pts[-1][0] and ta < t_stop:
                pts.append((ta, va))
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in pts)


def start_nodes(vctrl0):
    """Initial conditions of the run started in lock: both filter capacitors at the lock point. The run
    skips the operating point (uic): every other node starts at 0 V with the supplies, a power-up
    (dynamic and latching nodes have no DC operating point of their own, and where ngspice's
    operating point fails it drops the initial conditions: doc/failures/loop-operating-point.md)."""
    return {"vctrl": vctrl0, "xpll.xlpf.nz": vctrl0}


def transistor_deck(band, vctrl0, ref_edges, t_stop, vdd, ic_nodes, pump_on_at=None):
    """The whole loop on transistors. pump_on_at: when the detector's enable rises (as the logic
    raises pump_en once the band is placed); None keeps it low (the loop open)."""
    hdr, net = spice.corner_files()
    lines = [
        "* Akerin loop on transistors: started in lock, reference phase step",
        f".include {hdr}",
        f".include {net}",
        f".include {ROOT}/blocks/akerin_pll.sp",
        f"Vdd vdd 0 PWL(0 0 {T_RAMP:.4e} {vdd:.4g})",
        "* the logic's outputs and the reset, each through a real source impedance (own supply, not in power)",
    ]
    for name, level in controls(band, N_LOOP).items():
        if name == "pump_en":
            continue
        lines.append(f"V{name} {name}_s 0 PWL(0 0 {T_RAMP:.4e} {level * vdd:.4g})")
        lines.append(f"R{name} {name}_s {name} {R_SRC:g}")
    if pump_on_at is None:
        lines.append("Vpump_en pump_en_s 0 0")
    else:
        lines.append(f"Vpump_en pump_en_s 0 PWL(0 0 {pump_on_at:.4e} 0 {pump_on_at + EDGE:.4e} {vdd:.4g})")
    lines.append(f"Rpump_en pump_en_s pump_en {R_SRC:g}")
    lines.append(f"Vrst rst_n_s 0 PWL(0 0 {T_RST:.4e} 0 {T_RST + EDGE:.4e} {vdd:.4g})")
    lines.append(f"Rrst rst_n_s rst_n {R_SRC:g}")
    lines.append(f"Vref ref_s 0 PWL({ref_pwl(ref_edges, t_stop, vdd)})")
    lines.append(f"Rref ref_s ref {R_REF:g}")
    lines += [
        "xpll vdd 0 ref rst_n en hold holdb pump_en band2 band1 band0 icp2 icp1 icp0 m4 s1 s0",
        "+ sel_vco out vctrl ck fb akerin_pll",
        "* the 20 fF output load",
        "Cload out 0 20f",
        ".ic " + " ".join(f"v({n})={v:.5f}" for n, v in ic_nodes(vctrl0).items()),
        f".tran 1p {t_stop:.4e} 0 {T_MAX:g} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata tr.txt v(ref) v(fb) v(ck) v(vctrl) i(Vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def analyse(tr, vdd):
    """Lock figures of the transistor run from its table (time, v(ref), v(fb), v(ck), i(Vdd)):
    per-cycle phase errors (fb edge minus ref edge, positive = fb late), the largest |error| over the
    last LAST reference cycles, the largest |ck cycles between adjacent fb edges - N| over the last LAST
    fb intervals, and the mean supply power over the last LAST reference cycles."""
    t, half = tr["time"], vdd / 2
    ref_e = measure.crossings(t, tr["v(ref)"], half, "rise")
    fb_e = measure.crossings(t, tr["v(fb)"], half, "rise")
    ck_e = measure.crossings(t, tr["v(ck)"], half, "rise")
    if len(ref_e) < LAST + 1 or len(fb_e) < LAST + 1:
        raise ValueError(f"the run has {len(ref_e)} reference and {len(fb_e)} feedback edges, "
                         f"fewer than the {LAST + 1} the figures need")
    err = measure.phase_errors(ref_e, fb_e)
    return {
        "errors": err,
        "ref_edges": ref_e,
        "phase_error_ps": measure.last_cycles_max_abs(err, LAST) * 1e12,
        "count_error": measure.count_error(ck_e, fb_e[-(LAST + 1):], N_LOOP, skip=0),
        "power_mw": measure.mean_power(t, tr["i(Vdd)"], vdd, ref_e[-LAST - 1], ref_e[-1]) * 1e3,
    }


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vdd = float(spice.corner_param("vdd"))
    half = vdd / 2

    # 1. VCO curves on transistors at this corner.
    table = vcochar.measure()
    fmax = float(np.max(table["f_ghz"]))
    print(f"# vco: f(band, vctrl) measured on transistors at {corner}; highest {fmax:.3f} GHz", flush=True)

    # 2. Behavioural cold start with the RTL band search.
    cold = model.cold_start(table, ratio=N_LOOP)
    band, vctrl0 = int(cold["band"]), float(cold["vctrl_lock_v"])
    print(f"# model cold start at {corner}: band {band}, lock vctrl {vctrl0:.4f} V, "
          f"lock time {cold['lock_time_us']:.3f} us", flush=True)

    # 3. Transistor divider at every ratio at the VCO's highest frequency + 10%.
    div = divchar.measure(1.1 * fmax)
    div_err = max(max(abs(c - n) for c in counts) for n, counts in div.items())
    print(f"# divider on transistors at {1.1 * fmax:.3f} GHz, N = 12..16: worst count error {div_err}",
          flush=True)

    # 4. The whole loop on transistors, started in lock with a reference phase step. Open-loop runs
    #    (pump_en low, reference low) from the power-up find the transistor lock point and the feedback
    #    edges: the first corrects the start voltage by the frequency error it measures over its last
    #    PRE_WINDOW (the model's lock point is a fit, a few mV off), the second, at the corrected
    #    voltage, gives the edge times. The main run raises pump_en half a reference period before
    #    feedback edge STEP_EDGE, once the start-up has settled, and puts every reference edge from
    #    there on STEP_PS early.
    v_start = vctrl0
    for k in range(2):
        d, _ = spice.run(transistor_deck(band, v_start, [], PRE_STOP, vdd, start_nodes), f"loop_pre{k}")
        pre = spice.read_table(d / "tr.txt", ["time", "v(fb)", "v(ck)", "v(vctrl)"])
        tp = pre["time"]
        f_meas = measure.frequency(tp, pre["v(ck)"], half, PRE_STOP - PRE_WINDOW, PRE_STOP)
        v_meas = float(np.mean(pre["v(vctrl)"][tp > PRE_STOP - PRE_WINDOW]))
        print(f"# open-loop run {k} on transistors at {corner}: start {v_start:.4f} V, vctrl {v_meas:.4f} V, "
              f"f {f_meas / 1e9:.4f} GHz (target {N_LOOP * FREF / 1e9:.4f})", flush=True)
        if k == 0:
            # move the start by the frequency error over the measured slope
            v_start += (N_LOOP * FREF - f_meas) / kvco_hz_per_v(table, band, v_meas)
    fb0 = measure.crossings(tp, pre["v(fb)"], half, "rise")
    if len(fb0) <= STEP_EDGE:
        raise spice.SimError(f"the open-loop run gave {len(fb0)} feedback edges, not {STEP_EDGE + 1}")
    t0 = fb0[STEP_EDGE] - STEP_PS * 1e-12
    edges = t0 + TREF * np.arange(int((T_STOP - t0) / TREF) + 1)
    d, _ = spice.run(transistor_deck(band, v_start, edges, T_STOP, vdd, start_nodes,
                                     pump_on_at=t0 - TREF / 2), "loop_tr")
    tr = spice.read_table(d / "tr.txt", ["time", "v(ref)", "v(fb)", "v(ck)", "v(vctrl)", "i(Vdd)"])
    fig = analyse(tr, vdd)
    err_tr, ref_e, t = fig["errors"], fig["ref_edges"], tr["time"]

    # 5. The behavioural loop from the same state and step.
    stepped = model.step(table, band=band, vctrl0=vctrl0, ratio=N_LOOP, step_ps=STEP_PS, t_stop=T_STOP)
    err_md = np.asarray(stepped["phase_error"])
    k = min(len(err_md), len(err_tr))
    agree = measure.agreement_pct(err_md[:k], err_tr[:k])

    src = f"transistor loop run at {corner}, N = {N_LOOP}, band {band}, 100 ps step, {T_STOP * 1e9:.0f} ns"
    spice.figure("phase_error_ps", fig["phase_error_ps"], src + ", last 10 reference cycles (schematic)")
    spice.figure("count_error", float(fig["count_error"]), src + ", last 10 reference cycles (schematic)")
    spice.figure("count_error", float(div_err),
                 f"transistor divider open loop at {corner}, N = 12..16, {1.1 * fmax:.3f} GHz (schematic)")
    spice.figure("power_mw", fig["power_mw"], src + ", mean supply power over the last 10 cycles, 20 fF load (schematic)")
    spice.figure("agreement_pct", agree,
                 f"model step run vs the transistor loop run at {corner}, {k} reference cycles (model and schematic)")

    plot_dir = os.environ.get("AKERIN_PLOT_DIR")
    if plot_dir:
        plot(plot_dir, corner, ref_e[: len(err_tr)], err_tr, err_md, t, tr["v(vctrl)"], band)


def plot(folder, corner, t_ref, err_tr, err_md, t, vctrl, band):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a, b) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    k = min(len(err_md), len(err_tr))
    a.plot(t_ref[:k] * 1e9, err_tr[:k] * 1e12, "o-", ms=3, label="transistors")
    a.plot(t_ref[:k] * 1e9, err_md[:k] * 1e12, "s--", ms=3, label="model")
    a.axhspan(-30, 30, color="0.9")
    a.set_ylabel("fb - ref (ps)")
    a.legend()
    a.set_title(f"Akerin lock transient, {corner}, N = 16, band {band}, 100 ps step")
    b.plot(t * 1e9, vctrl, lw=0.6)
    b.set_ylabel("vctrl (V)")
    b.set_xlabel("time (ns)")
    fig.tight_layout()
    out = pathlib.Path(folder) / "lock_transient.png"
    fig.savefig(out, dpi=90)
    print(f"# plot written: {out}")


if __name__ == "__main__":
    spice.bench_main(main, "loop")
