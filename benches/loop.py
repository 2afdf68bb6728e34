#!/usr/bin/env python3
"""Akerin loop bench."""

import importlib.util
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from akerin import measure, spice  # noqa: E402
from akerin import blockfit, divchar, model  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)
Stop = model_bench.Stop

FREF = 312.5e6
TREF = 1.0 / FREF
N_LOOP = 16
STEP_PS = 100.0
T_RST = 1.0e-9
LAST = 10
PRE_STOP = 24e-9
PRE_WINDOW = 8e-9
STEP_EDGE = 4
BIAS_STOP = 250e-9
# the settling run's supply ramp: at 0.2 ns trap stalls during the ramp with a 20 ps step
SETTLE_RAMP = 2e-9
BIAS_SETTLED_V = 0.5e-3
LOGIC_LEVEL = 0.15
NETS = ("v(vbn)", "v(vbp)", "v(iu_cp)", "v(vmid)", "v(up)", "v(upb)", "v(dn)", "v(dnb)")
R_SRC = 1e3
R_REF = 200.0
EDGE = 20e-12
T_MAX = 2e-12        # at 4 ps trap stalls at ff_cold (doc/failures/loop-trap-stall.md)
OPEN_LOOP_BOUND = 0.01
SETTLED_PS = 20.0
MARGIN_CYCLES = 3
SIZING_STOP = 250e-9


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


def subckt_nodes(text, name):
    """(ports, internal nodes) of one .subckt in a netlist: every node its devices touch."""
    lines = text.splitlines()
    head = [k for k, ln in enumerate(lines) if ln.lower().split()[:2] == [".subckt", name]]
    if len(head) != 1:
        raise spice.SimError(f"the cell netlist holds {len(head)} .subckt {name}")
    ports, nodes, k = lines[head[0]].split()[2:], [], head[0] + 1
    while k < len(lines) and not lines[k].lower().startswith(".ends"):
        cells = lines[k].split("$")[0].split()
        kind = cells[0][0].upper() if cells else "*"
        if kind in "NM":
            nodes += cells[1:5]
        elif kind in "RCL":
            nodes += cells[1:3]
        elif kind not in "*+":
            raise spice.SimError(f"{name}: no node rule for the line {lines[k]!r}")
        k += 1
    inner = sorted({n for n in nodes if n not in ports and n != "0"})
    return ports, inner


def settled_state(vdd, vctrl):
    """The settled node voltages of the bias, detector and pump at this corner with vctrl held at the
    start voltage, from a run of those blocks alone: a power-up with hold and pump_en low, the clocks
    low, the VCO's input diode on iu_vco, BIAS_STOP long. Returns {node inside akerin_pll: volts} for
    the loop deck to start from; fails when a net between the blocks has not settled (settled())."""
    hdr, net = spice.corner_files()
    text = open(net).read()
    blocks = {"xb": ("akerin_bias", "xbias"), "xp": ("akerin_pfd", "xpfd"), "xc": ("akerin_cp", "xcp")}
    probes = {}
    for inst, (cell, name) in blocks.items():
        _, inner = subckt_nodes(text, cell)
        probes.update({f"v({inst}.{n})": f"xpll.{name}.{n}" for n in inner})
    for probe in NETS:
        probes[probe] = f"xpll.{probe[2:-1]}"
    code = controls(0, N_LOOP)
    lines = [
        "* Akerin bias, detector and pump alone: settled state for the loop run",
        f".include {hdr}",
        f".include {net}",
        f"Vdd vdd 0 PWL(0 0 {SETTLE_RAMP:.4e} {vdd:.4g})",
    ]
    for name in ("en", "hold", "pump_en", "icp2", "icp1", "icp0"):
        lines += [f"V{name} {name}_s 0 PWL(0 0 {SETTLE_RAMP:.4e} {code[name] * vdd:.4g})",
                  f"R{name} {name}_s {name} {R_SRC:g}", f"Cw{name} {name} 0 20f"]
    lines += [
        "Vref ref 0 0",
        "Vfb fb 0 0",
        f"Vctrl vctrl 0 {vctrl:.6f}",
        "xb vdd 0 en hold vbn vbp iu_cp iu_vco vmid akerin_bias",
        "xp vdd 0 ref fb pump_en up upb dn dnb akerin_pfd",
        "xc vdd 0 up upb dn dnb icp2 icp1 icp0 vbn iu_cp vctrl akerin_cp",
        "* the VCO's input diode as iu_vco's load",
        "Nvcd iu_vco iu_vco 0 0 nmos_lvt l=40n nfin=16",
        ".options method=trap",
        f".tran 10p {BIAS_STOP:.4e} 0 20p uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "run",
        f"wrdata state.txt {' '.join(probes)}",
        ".endc",
        ".end",
    ]
    d, _ = spice.run("\n".join(lines) + "\n", "loop_settle")
    tab = spice.read_table(d / "state.txt", ["time"] + list(probes))
    return settled(tab, probes, NETS, vdd, f"see {d}"), d


def settled(tab, probes, nets, vdd, where=""):
    """The last value of each probe, renamed. The nets between the blocks (probes named in nets) must
    move by no more than BIAS_SETTLED_V over the run's last fifth, unless at a logic level (within
    LOGIC_LEVEL of vdd from a rail); nodes inside a block are taken as they are, because the inner
    nodes of an off stack settle by leakage over microseconds at -40 C."""
    t = tab["time"]
    late = t >= t[0] + 0.8 * (t[-1] - t[0])
    state = {}
    for probe, node in probes.items():
        v = tab[probe][late]
        logic = min(abs(v[-1]), abs(vdd - v[-1])) < LOGIC_LEVEL * vdd
        if probe in nets and np.ptp(v) > BIAS_SETTLED_V and not logic:
            raise spice.SimError(f"the bias, detector and pump have not settled: {probe} moves "
                                 f"{np.ptp(v) * 1e3:.2f} mV over the run's last fifth; {where}")
        state[node] = float(v[-1])
    return state


def start_nodes(vctrl0, bias=None):
    """Initial conditions of the run started in lock: both filter capacitors at the lock point, and the
    bias, detector and pump in their settled state (settled_state). The run skips the operating point
    (uic); every other node starts at 0 V under the full supply (dynamic and latching nodes have no DC
    operating point of their own: doc/failures/loop-operating-point.md)."""
    nodes = {"vctrl": vctrl0, "xpll.xlpf.nz": vctrl0}
    nodes.update(bias or {})
    return nodes


def transistor_deck(band, vctrl0, ref_edges, t_stop, vdd, ic_nodes, pump_on_at=None):
    """The whole loop on transistors, from the supply and static controls at full level and the nodes
    ic_nodes(vctrl0) gives. pump_on_at: when the detector's enable rises (as the logic raises pump_en
    once the band is placed); None keeps it low (the loop open)."""
    hdr, net = spice.corner_files()
    lines = [
        "* Akerin loop on transistors: started in lock, reference phase step",
        f".include {hdr}",
        f".include {net}",
        f".include {ROOT}/blocks/akerin_pll.sp",
        f"Vdd vdd 0 {vdd:.4g}",
        "* the logic's outputs and the reset, each through a real source impedance (own supply, not in power)",
    ]
    for name, level in controls(band, N_LOOP).items():
        if name == "pump_en":
            continue
        lines.append(f"V{name} {name}_s 0 {level * vdd:.4g}")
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
        "* the supply's node too: with uic a capacitor to vdd otherwise starts as if vdd were 0 V",
        f".ic v(vdd)={vdd:.4g}",
        *[f".ic v({n})={v:.6f}" for n, v in ic_nodes(vctrl0).items()],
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
    """Lock figures of the transistor run from its table (time, v(ref), v(fb), v(ck), i(Vdd)): per-cycle
    phase errors (fb edge minus ref edge, positive = fb late) with their reference edges, the largest
    |error| over the last LAST reference cycles, the largest |ck cycles between adjacent fb edges - N|
    over the last LAST fb intervals, and the mean supply power over the last LAST reference cycles."""
    t, half = tr["time"], vdd / 2
    ref_e = measure.crossings(t, tr["v(ref)"], half, "rise")
    fb_e = measure.crossings(t, tr["v(fb)"], half, "rise")
    ck_e = measure.crossings(t, tr["v(ck)"], half, "rise")
    if len(ref_e) < LAST + 1 or len(fb_e) < LAST + 1:
        raise ValueError(f"the run has {len(ref_e)} reference and {len(fb_e)} feedback edges, "
                         f"fewer than the {LAST + 1} the figures need")
    t_err, err = measure.phase_errors(ref_e, fb_e, with_times=True)
    return {
        "errors": err,
        "error_edges": t_err,
        "ref_edges": ref_e,
        "phase_error_ps": measure.last_cycles_max_abs(err, LAST) * 1e12,
        "count_error": measure.count_error(ck_e, fb_e[-(LAST + 1):], N_LOOP, skip=0),
        "power_mw": measure.mean_power(t, tr["i(Vdd)"], vdd, ref_e[-LAST - 1], ref_e[-1]) * 1e3,
    }


def check_open_loop(f_meas, f_target, bound=OPEN_LOOP_BOUND):
    """Stop when the open-loop ring misses its target by more than bound (a fraction)."""
    err = f_meas / f_target - 1.0
    if not abs(err) <= bound:
        raise Stop(f"the open-loop ring runs at {f_meas / 1e9:.4f} GHz, {100 * err:+.2f}% from "
                   f"{f_target / 1e9:.4f} GHz (bound {100 * bound:.1f}%)")
    return err


def check_start(v):
    """Stop when the transistor run would start outside the lock control range."""
    lo, hi = model.LOCK_RANGE
    if not lo <= v <= hi:
        raise Stop(f"the transistor run would start at {v:.4f} V, outside {lo:.2f}..{hi:.2f} V")
    return v


def settled_index(errors, limit_ps=SETTLED_PS):
    """The first cycle from which every |error| stays within limit_ps; errors in s from the step on."""
    e = np.abs(np.asarray(errors, float)) * 1e12
    if e.size == 0 or not np.all(np.isfinite(e)):
        raise ValueError("no finite phase errors to judge the settling by")
    out = np.nonzero(e > limit_ps)[0]
    k = int(out[-1]) + 1 if out.size else 0
    if k >= e.size:
        raise ValueError(f"the response never settles within {limit_ps:g} ps")
    return k


def cycles_from_step(t_edges, errors, t_first, n):
    """The errors of reference cycles 0..n-1 counted from the stepped edge at t_first. A cycle
    missing from the list (no fb edge within half a period) or a run shorter than n cycles is an
    error, so that two runs are compared cycle by cycle or not at all."""
    t_edges = np.asarray(t_edges, float)
    idx = np.rint((t_edges - t_first) / TREF).astype(int)
    if np.any(np.abs(t_edges - t_first - idx * TREF) > 0.25 * TREF):
        raise ValueError("a reference edge is off the reference grid")
    want = np.arange(n)
    keep = idx >= 0
    idx, err = idx[keep], np.asarray(errors, float)[keep]
    missing = np.setdiff1d(want, idx)
    if missing.size:
        raise ValueError(f"cycles {missing[:5].tolist()} of {n} have no phase error")
    return err[np.searchsorted(idx, want)]


def ring_edges_at(fb_edges, t_ring, f_meas, f_target):
    """Where the fb edges of an open-loop run fall once the ring runs at f_target instead of f_meas:
    the ring's phase from its first edge t_ring scales with the frequency."""
    fb = np.asarray(fb_edges, float)
    return t_ring + (fb - t_ring) * f_meas / f_target


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vdd = float(spice.corner_param("vdd"))
    half = vdd / 2
    f_target = N_LOOP * FREF

    # ring table, divider at every ratio, block fits
    print(f"# ring table at {corner}: 8 bands at 0.20 V, vmid, 0.45 V", flush=True)
    table = model_bench.ring_table()
    fmax = float(np.max(table["f_ghz"]))
    f_div = 1.1 * fmax
    print(f"# divider on transistors at {f_div:.3f} GHz (the table's highest + 10%), N = 12..16", flush=True)
    div = divchar.characterise(f_div)
    div_err = divchar.count_error(div["counts"])
    print(f"# divider: worst count error {div_err}, fb {div['fb_delay_ps']:.1f} ps after its ring edge",
          flush=True)
    params, sources, extra = blockfit.fit(
        table, divider_run=div, divider_source=f"divider open loop at {corner}, N = 12..16, {f_div:.3f} GHz (schematic)")
    blockfit.report(params, sources, extra)

    # model cold start at N = 16: band and lock point
    cold = model_bench.cold(table, params, N_LOOP)
    band, vctrl0 = int(cold["band"]), float(cold["vctrl_lock_v"])
    print(f"# model cold start at {corner}: band {band}, lock vctrl {vctrl0:.4f} V, "
          f"lock time {cold['lock_time_us']:.3f} us", flush=True)

    # the settled state of the bias, detector and pump, which both transistor runs start from: the
    # bias's own start takes 30 to 40 ns, longer than the step run could wait
    bias, d_bias = settled_state(vdd, vctrl0)
    print(f"# bias, detector and pump settled alone at {corner}: {len(bias)} nodes; {d_bias}", flush=True)

    def nodes(v):
        return start_nodes(v, bias)

    # One open-loop run at the model's lock point: the frequency error moves the start voltage over
    # the table's slope, and the fb edges, rescaled to the target frequency, place the stepped reference.
    d, _ = spice.run(transistor_deck(band, check_start(vctrl0), [], PRE_STOP, vdd, nodes), "loop_open")
    pre = spice.read_table(d / "tr.txt", ["time", "v(fb)", "v(ck)", "v(vctrl)"])
    tp = pre["time"]
    f_meas = measure.frequency(tp, pre["v(ck)"], half, PRE_STOP - PRE_WINDOW, PRE_STOP)
    v_meas = float(np.mean(pre["v(vctrl)"][tp > PRE_STOP - PRE_WINDOW]))
    f_err = check_open_loop(f_meas, f_target)
    v_start = check_start(vctrl0 + (f_target - f_meas) / kvco_hz_per_v(table, band, v_meas))
    print(f"# open-loop run on transistors at {corner}: vctrl {v_meas:.4f} V, f {f_meas / 1e9:.4f} GHz "
          f"({100 * f_err:+.3f}%), start moved to {v_start:.4f} V; {d}", flush=True)
    fb0 = measure.crossings(tp, pre["v(fb)"], half, "rise")
    ck0 = measure.crossings(tp, pre["v(ck)"], half, "rise")
    if len(fb0) <= STEP_EDGE or len(ck0) == 0:
        raise spice.SimError(f"the open-loop run gave {len(fb0)} feedback edges, not {STEP_EDGE + 1}")
    t0 = float(ring_edges_at(fb0, ck0[0], f_meas, f_target)[STEP_EDGE]) - STEP_PS * 1e-12

    # length of the transistor run: the model's settling to SETTLED_PS, a margin, and LAST cycles
    sizing = model.step(table, params, band=band, vctrl0=vctrl0, ratio=N_LOOP, step_ps=STEP_PS,
                        t_stop=SIZING_STOP, name="model_step_sizing")
    k_settled = settled_index(sizing["phase_error"])
    n_cycles = k_settled + MARGIN_CYCLES + LAST
    edges = t0 + TREF * np.arange(n_cycles)
    t_stop = edges[-1] + TREF / 2
    print(f"# model step settles within {SETTLED_PS:g} ps at cycle {k_settled}: transistor run of "
          f"{n_cycles} reference cycles, {t_stop * 1e9:.1f} ns", flush=True)

    d, _ = spice.run(transistor_deck(band, v_start, edges, t_stop, vdd, nodes,
                                     pump_on_at=t0 - TREF / 2), "loop_tr")
    tr = spice.read_table(d / "tr.txt", ["time", "v(ref)", "v(fb)", "v(ck)", "v(vctrl)", "i(Vdd)"])
    fig = analyse(tr, vdd)
    err_tr = cycles_from_step(fig["error_edges"], fig["errors"], fig["ref_edges"][0], n_cycles)

    # the model from the same state and the step the transistors saw
    step_ps = float(err_tr[0]) * 1e12
    stepped = model.step(table, params, band=band, vctrl0=vctrl0, ratio=N_LOOP, step_ps=step_ps,
                         cycles=n_cycles, name="model_step")
    err_md = cycles_from_step(stepped["t"], stepped["phase_error"], stepped["t_step"], n_cycles)
    agree = measure.agreement_pct(err_md, err_tr)

    src = f"transistor loop run at {corner}, N = {N_LOOP}, band {band}, {step_ps:.1f} ps step, {n_cycles} cycles, {d}"
    spice.figure("phase_error_ps", fig["phase_error_ps"], src + ", last 10 reference cycles (schematic)")
    spice.figure("count_error", float(fig["count_error"]), src + ", last 10 reference cycles (schematic)")
    spice.figure("count_error", float(div_err),
                 f"transistor divider open loop at {corner}, N = 12..16, {f_div:.3f} GHz (schematic)")
    spice.figure("power_mw", fig["power_mw"], src + ", mean supply power over the last 10 cycles, 20 fF load (schematic)")
    spice.figure("agreement_pct", agree,
                 f"model step run {stepped['run']} against the transistor loop run at {corner}, "
                 f"{n_cycles} reference cycles from the step (model and schematic)")

    plot_dir = os.environ.get("AKERIN_PLOT_DIR")
    if plot_dir:
        plot(plot_dir, corner, edges, err_tr, err_md, tr["time"], tr["v(vctrl)"], band)


def plot(folder, corner, t_ref, err_tr, err_md, t, vctrl, band):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a, b) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    a.plot(t_ref * 1e9, err_tr * 1e12, "o-", ms=3, label="transistors")
    a.plot(t_ref * 1e9, err_md * 1e12, "s--", ms=3, label="model")
    a.axhspan(-30, 30, color="0.9")
    a.set_ylabel("fb - ref (ps)")
    a.legend()
    a.set_title(f"Akerin lock transient, {corner}, N = 16, band {band}, phase step")
    b.plot(t * 1e9, vctrl, lw=0.6)
    b.set_ylabel("vctrl (V)")
    b.set_xlabel("time (ns)")
    fig.tight_layout()
    out = pathlib.Path(folder) / "lock_transient.png"
    fig.savefig(out, dpi=90)
    print(f"# plot written: {out}")


if __name__ == "__main__":
    spice.bench_main(main, "loop")
