"""Akerin behavioural loop model."""

import os
import pathlib
import re
import string
import subprocess
import sys
import time

import numpy as np

from akerin import measure, rtlconst, spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "model" / "akerin_loop.sp"
VA = ROOT / "model" / "akerin_vco.va"
OSDI = ROOT / "build" / "model" / "akerin_vco.osdi"

FREF = 312.5e6
TREF = 1.0 / FREF
VMID_FRAC = 0.465
LOCK_PS = 30.0
LOCK_RANGE = (0.20, 0.45)

# deck parameters, each fitted at the corner
PARAMS = ("vdd", "rspread", "cspread", "r", "c1", "c2", "pump", "hold", "vmid_hold", "t_div", "t_up",
          "t_dn", "t_rst", "t_edge", "tau_vi")


def corner_values(corner=None):
    """vdd, rspread, cspread of the corner: from the dict given, else from signoff's SIGNOFF_* variables."""
    if corner is None:
        corner = {k: float(spice.corner_param(k)) for k in ("vdd", "rspread", "cspread")}
    c = {k: float(corner[k]) for k in ("vdd", "rspread", "cspread")}
    for k, v in c.items():
        if not np.isfinite(v) or v <= 0:
            raise ValueError(f"corner {k} = {v} is not a positive number")
    return c


def first_cut(corner):
    """MADE-UP parameters from the first cut's sizing, for development runs and tests only.

    Never a figure: the benches take every parameter from blockfit.fit() at their corner.
    """
    c = corner_values(corner)
    icp = 16e-6 * (c["vdd"] / 0.7) / c["rspread"]
    vm = VMID_FRAC * c["vdd"]
    return dict(c, r=5e3 * c["rspread"], c1=20e-12 * c["cspread"], c2=0.67e-12 * c["cspread"],
                pump={"vctrl": np.array([0.0, c["vdd"]]), "i_up": np.array([icp, icp]),
                      "i_dn": np.array([icp, icp])},
                hold={"vctrl": np.array([vm - 0.06, vm + 0.06]), "i": np.array([60e-6, -60e-6])},
                vmid_hold=vm, t_div=30e-12, t_up=10e-12, t_dn=10e-12, t_rst=60e-12, t_edge=10e-12,
                tau_vi=100e-12, made_up=True)


def check_params(params):
    """The parameter dict, checked: every key present and positive where it must be."""
    missing = [k for k in PARAMS if k not in params]
    if missing:
        raise ValueError(f"model parameters missing: {', '.join(missing)}")
    for k in PARAMS:
        if k in ("pump", "hold"):
            continue
        v = float(params[k])
        if not np.isfinite(v) or (v <= 0 and k not in ("t_div", "t_up", "t_dn")):
            raise ValueError(f"model parameter {k} = {v} is not a positive number")
    for table, keys in (("pump", ("i_up", "i_dn")), ("hold", ("i",))):
        v = np.asarray(params[table]["vctrl"], float)
        for key in keys:
            i = np.asarray(params[table][key], float)
            if i.shape != v.shape or v.size < 2 or np.any(np.diff(v) <= 0) or not np.all(np.isfinite(i)):
                raise ValueError(f"{table} table {key} must match an ascending vctrl")
    return params


def dev_table(vdd=0.7):
    """A MADE-UP tuning table of the right shape, for development and tests only.

    f = fc_b (vctrl + 0.15) / (0.325 + 0.15), fc_b from 3.5 to 5.4 GHz over the 8 bands.
    """
    v = np.linspace(0.15, 0.50, 8)
    fc = 3.5 * (5.4 / 3.5) ** (np.arange(8) / 7.0)
    return {"vctrl": v, "f_ghz": fc[:, None] * (v[None, :] + 0.15) / (0.325 + 0.15),
            "vdd": vdd, "vmid": VMID_FRAC * vdd, "made_up": True}


def read_tuning(path):
    """A tuning table written by akerin.vcochar.write_table (tuning.txt), as measure() returns it."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise spice.SimError(f"missing tuning table {path}")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    m = re.search(r"vdd = ([0-9.]+) V, vmid = ([0-9.]+) V", lines[0]) if lines else None
    if not m or len(lines) != 10 or not lines[1].startswith("band"):
        raise spice.SimError(f"tuning table {path} is not 8 bands under a vdd/vmid header")
    try:
        v = np.array([float(x) for x in lines[1].split()[1:]])
        rows = [[float(x) for x in ln.split()] for ln in lines[2:]]
    except ValueError as e:
        raise spice.SimError(f"tuning table {path}: {e}") from None
    if [int(r[0]) for r in rows] != list(range(8)) or any(len(r) != v.size + 1 for r in rows):
        raise spice.SimError(f"tuning table {path}: bands 0..7 with one value a level expected")
    return {"vctrl": v, "f_ghz": np.array([r[1:] for r in rows]), "vdd": float(m.group(1)),
            "vmid": float(m.group(2)), "run": str(path.parent)}


NLEV = 8


def fit_vco(table):
    """The ring model's parameters from a tuning table: piecewise linear through every point.

    A table of fewer than 8 levels is extended along its end slope, which the model follows beyond
    the table anyway. Returns dict(levels, f (8 x 8, GHz), vfit (vmid), vlo, vhi).
    """
    v = np.asarray(table["vctrl"], float)
    f = np.asarray(table["f_ghz"], float)
    if v.ndim != 1 or f.shape != (8, v.size) or not 2 <= v.size <= NLEV:
        raise ValueError(f"tuning table must be vctrl (2..{NLEV} levels) and f_ghz (8 x levels); "
                         f"got {v.shape} and {f.shape}")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(f))) or np.any(np.diff(v) <= 0) or np.any(f <= 0):
        raise ValueError("tuning table must be finite, with ascending vctrl and positive frequencies")
    vdd = float(table.get("vdd", 0.7))
    vfit = float(table.get("vmid", VMID_FRAC * vdd))
    lev, ff = list(v), [list(r) for r in f]
    while len(lev) < NLEV:
        dv = lev[-1] - lev[-2]
        for r in ff:
            r.append(r[-1] + (r[-1] - r[-2]))
        lev.append(lev[-1] + dv)
    return {"levels": np.array(lev), "f": np.array(ff), "vfit": vfit, "vlo": float(v[0]),
            "vhi": float(v[-1])}


def ring_f(fit, band, v):
    """f (GHz) of one band at v, as the Verilog-A ring computes it (end slopes, floor 0.05 GHz)."""
    lev, fb = fit["levels"], fit["f"][int(band)]
    vc = min(max(float(v), lev[0]), lev[-1])
    f = float(np.interp(vc, lev, fb))
    if v < lev[0]:
        f += (fb[1] - fb[0]) / (lev[1] - lev[0]) * (v - vc)
    elif v > lev[-1]:
        f += (fb[-1] - fb[-2]) / (lev[-1] - lev[-2]) * (v - vc)
    return max(f, 0.05)


def _vco_params(fit):
    rows = [" ".join(f"v{k}={x:.6g}" for k, x in enumerate(fit["levels"]))]
    for b in range(8):
        rows.append(" ".join(f"f{b}_{k}={fit['f'][b, k]:.7g}" for k in range(NLEV)))
    return "\n+ ".join(rows)


def _pwl_expr(v, i):
    """A B-source pwl() of v(vctrl), held flat beyond the table's ends."""
    pts = ", ".join(f"{a:.5g}, {b:.6g}" for a, b in zip(np.asarray(v, float), np.asarray(i, float)))
    return f"pwl(v(vctrl), {pts})"


def pump_at(pump, v):
    """Mean of the up and down currents at v (A)."""
    return 0.5 * float(np.interp(v, pump["vctrl"], pump["i_up"]) + np.interp(v, pump["vctrl"], pump["i_dn"]))


# deck

def osdi_path():
    """The compiled ring; built (make -f model/model.mk model) when missing or older than its source."""
    if not OSDI.is_file() or OSDI.stat().st_mtime < VA.stat().st_mtime:
        p = subprocess.run(["make", "-s", "-f", "model/model.mk", "model"], cwd=ROOT,
                           capture_output=True, text=True)
        if p.returncode != 0 or not OSDI.is_file():
            raise spice.SimError(f"openvaf build of {VA} failed: {p.stdout}{p.stderr}")
    return OSDI


def ref_source(edges, t_stop):
    """The reference as a d_source file: rising at each time in edges, falling half a period later."""
    lines = ["* reference edges (s, state)", f"{0.0:.12e} 0s"]
    for t in edges:
        for ta, state in ((t, "1s"), (t + TREF / 2, "0s")):
            if 0.0 < ta < t_stop:
                lines.append(f"{ta:.12e} {state}")
    return "\n".join(lines) + "\n"


def ref_pwl(edges, t_stop, vdd, ramp=0.2e-12):
    """Ideal reference: rising at each time in edges, falling half a period later, 0.2 ps ramps."""
    pts = [(0.0, 0.0)]
    for t in edges:
        for ta, va in ((t - ramp / 2, 0.0), (t + ramp / 2, vdd),
                       (t + TREF / 2 - ramp / 2, vdd), (t + TREF / 2 + ramp / 2, 0.0)):
            if pts[-1][0] < ta < t_stop:
                pts.append((ta, va))
    if len(pts) == 1:
        pts.append((t_stop, 0.0))
    return " ".join(f"{t:.10e} {v:.4g}" for t, v in pts)


def fixed_logic(band):
    """The logic as constant levels: band, en = 1, hold = 0, pump_en = 1."""
    if not 0 <= int(band) <= 7:
        raise ValueError(f"band {band} outside 0..7")
    lv = {"band2_d": (band >> 2) & 1, "band1_d": (band >> 1) & 1, "band0_d": band & 1,
          "en_d": 1, "hold_d": 0, "pump_en_d": 1}
    lines = ["* ---- logic: fixed levels (no band search in this run)"]
    for node, bit in lv.items():
        lines.append(f"a{node} {node} {'pull_one' if bit else 'pull_zero'}")
    return "\n".join(lines)


def divider_text(ratio, t_div):
    """The fixed divider: d_fdiv, one fb rising edge each N ring cycles, t_div after the ring edge."""
    n = int(ratio)
    return "\n".join([
        f"* ---- divider: N = {n}; fb starts low and first rises at ring edge N - N/2 - 1 (0-based)",
        "adiv ck_d fb_d divn",
        f".model divn d_fdiv div_factor={n} high_cycles={n // 2} i_count={n // 2 + 1}",
        f"+ rise_delay={t_div:.4g} fall_delay={t_div:.4g}",
    ])


# ring output: smooth, or square with every step landing on an edge
SMOOTH_RING = """* The 1 ps RC on the ring output makes the step control place a time point on every edge, so the
* bridge fires within about 0.5 ps of the crossing with no 1 ps step everywhere.
Rck cki ck 1
Cck ck 0 1p"""
SQUARE_RING = """* The square output's steps land 0.1 ps past each edge, so the bridge fires there with no RC.
Rck cki ck 1"""
# The first step after a ramp of up or dn starts is backward Euler. A 1 ps RC after the bridge makes the
# step control shorten it; a long one would add charge to whichever pulse starts first.
SQUARE_PUMP = """aupdn [up_d dn_d] [up_r dn_r] pump_bridge
Rup up_r up_a 1
Cup up_a 0 1p
Rdn dn_r dn_a 1
Cdn dn_a 0 1p"""
REF_FILE = "ref.txt"


def build_deck(fit, params, ratio, ref_edges, t_stop, vctrl0, logic, logic_kind, title,
               t_max=4e-12, t_print=1e-9, pump_on=True, events=(), divider=True, square=False):
    """The loop deck. divider=False leaves the divider to the logic text, which then drives fb_d from ck_d.

    square=True gives the event deck: the ring's square output, whose steps land on its edges, and the
    reference as digital edges from REF_FILE, which the run must be given (ref_source). Neither needs a
    short maximum step.
    """
    p = check_params(params)
    if not 12 <= int(ratio) <= 16:
        raise ValueError(f"ratio {ratio} outside 12..16")
    pump = p["pump"]
    i_up, i_dn = ((_pwl_expr(pump["vctrl"], pump["i_up"]), _pwl_expr(pump["vctrl"], pump["i_dn"]))
                  if pump_on else ("0", "0"))
    t_clear = 0.5 * (p["t_up"] + p["t_dn"])
    post = "\n".join([
        "eprint fb_d > fb_events.txt",
        "eprint ref_d > ref_events.txt",
        "eprint hold_d > hold_events.txt",
        "eprint pump_en_d > pump_en_events.txt",
        "eprint band2_d band1_d band0_d > band_events.txt",
    ] + [f"eprint {e}_d > {e}_events.txt" for e in events] + [
        "linearize v(vctrl) v(n1)",
        "wrdata slow.txt v(vctrl) v(n1)",
    ])
    sub = dict(
        title=title, logic_kind=logic_kind,
        vdd=f"{p['vdd']:.6g}", vmid=f"{fit['vfit']:.6g}",
        ref_note=f", digital edges from {REF_FILE}" if square else ", 0.2 ps ramps at the listed edges",
        reference=(f'aref [ref_d] ref_source\n.model ref_source d_source input_file="{REF_FILE}"' if square else
                   f"Vref ref_a 0 PWL({ref_pwl(ref_edges, t_stop, p['vdd'])})\naref [ref_a] [ref_d] ref_bridge"),
        phi0="0.25", ring_mode=f" square=1 tstep={0.95 * t_max:.4g}" if square else "",
        ring_out=SQUARE_RING if square else SMOOTH_RING,
        pump_bridge=SQUARE_PUMP if square else "aupdn [up_d dn_d] [up_a dn_a] pump_bridge",
        vco_table=_vco_params(fit),
        divider=divider_text(ratio, max(p["t_div"], 1e-12)) if divider else
        "* ---- divider: in the logic text (it drives fb_d from ck_d)",
        t_up=f"{max(p['t_up'], 1e-12):.4g}", t_dn=f"{max(p['t_dn'], 1e-12):.4g}",
        t_clear=f"{max(t_clear, 1e-12):.4g}", t_rst=f"{p['t_rst']:.4g}", t_edge=f"{p['t_edge']:.4g}",
        c_vi=f"{p['tau_vi'] / 1e3:.4g}",
        i_up=i_up, i_dn=i_dn,
        r_filt=f"{p['r']:.6g}", c1_filt=f"{p['c1']:.6g}", c2_filt=f"{p['c2']:.6g}",
        i_hold=_pwl_expr(p["hold"]["vctrl"], p["hold"]["i"]),
        logic=logic, vctrl0=f"{vctrl0:.6g}",
        t_print=f"{t_print:.4g}", t_stop=f"{t_stop:.6g}", t_max=f"{t_max:.4g}", post=post,
    )
    return string.Template(TEMPLATE.read_text()).substitute(sub)


# results

def read_events(path):
    """XSPICE eprint output of one node: (times, values) with values 0, 1 or -1 (unknown)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise spice.SimError(f"missing event table {path}")
    t, v = [], []
    for ln in path.read_text().splitlines():
        m = re.match(r"^\s*([-+0-9.eE]+)\s+(\S+)\s*$", ln)
        if not m:
            continue
        try:
            tt = float(m.group(1))
        except ValueError:
            continue
        val = m.group(2)[0]
        t.append(tt)
        v.append(1 if val == "1" else 0 if val == "0" else -1)
    if not t:
        raise spice.SimError(f"event table {path} holds no events")
    return np.array(t), np.array(v)


def read_bus_events(path, n):
    """eprint output of several nodes: (times, list of n value columns)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise spice.SimError(f"missing event table {path}")
    t, cols = [], []
    for ln in path.read_text().splitlines():
        cells = ln.split()
        if len(cells) != n + 1:
            continue
        try:
            tt = float(cells[0])
        except ValueError:
            continue
        t.append(tt)
        cols.append([1 if c[0] == "1" else 0 if c[0] == "0" else -1 for c in cells[1:]])
    if not t:
        raise spice.SimError(f"event table {path} holds no events")
    return np.array(t), np.array(cols)


def rising(t, v):
    """Times at which a digital node goes to 1 from 0."""
    k = np.nonzero((v[1:] == 1) & (v[:-1] == 0))[0] + 1
    return t[k]


def first_high(t, v):
    """The first time a digital node reads 1 (its first event at 1 or its first rise)."""
    k = np.nonzero(v == 1)[0]
    if k.size == 0:
        raise spice.SimError("the node never reads 1")
    return float(t[k[0]])


def edge_errors(ref_edges, fb_edges):
    """Per-cycle phase error (fb edge minus ref edge, s, positive = fb late) by akerin.measure.phase_errors."""
    return measure.phase_errors(ref_edges, fb_edges, with_times=True)


def _run(deck, name, inputs=None):
    t0 = time.time()
    d, log = spice.run(deck, name, osdi=[osdi_path()], inputs=inputs)
    return d, log, time.time() - t0


def hold_error_mv(t_slow, vctrl, t_count, vmid):
    """|vctrl - vmid| (mV) at the first count, vctrl interpolated on its waveform."""
    t_slow = np.asarray(t_slow, float)
    if not t_slow[0] <= t_count <= t_slow[-1]:
        raise ValueError(f"the first count at {t_count * 1e9:.1f} ns is outside the run")
    return abs(float(np.interp(t_count, t_slow, vctrl)) - vmid) * 1e3


# runs

def step(vco_table, params, band=0, vctrl0=0.325, ratio=16, step_ps=100.0, t_stop=250e-9,
         name="model_step", cycles=None, t_max=4e-12):
    """Phase-step response from lock at a fixed band.

    Every reference edge sits step_ps early of where the free fb edge falls (a short pre-run with the
    pump off finds it), so the first phase errors read about +step_ps and decay. cycles: the number of
    reference edges from the step (then the run ends half a period after the last; else at t_stop).
    t_max: the largest step of both runs; at 4 ps the cycle errors scatter by about 1 ps rms.
    Returns t (ref edges), phase_error (s), t_slow and vctrl, run, seconds, band, t_step (the first
    stepped reference edge).
    """
    fit = fit_vco(vco_table)
    logic = fixed_logic(band)
    t_pre = 12 * TREF
    deck = build_deck(fit, params, ratio, [], t_pre, vctrl0, logic, "fixed levels",
                      f"step pre-run, band {band}, N = {ratio}, pump off", pump_on=False, t_max=t_max)
    d, _, _ = _run(deck, name + "_pre")
    fb = rising(*read_events(d / "fb_events.txt"))
    if fb.size < 2:
        raise spice.SimError(f"{name}: the pre-run gave {fb.size} feedback edges")
    t_fb0 = fb[0]
    if not 0 < t_fb0 - step_ps * 1e-12 < TREF:
        raise ValueError(f"step of {step_ps} ps puts the first reference edge outside the first period")
    count = int((t_stop - t_fb0) / TREF) + 1 if cycles is None else int(cycles)
    edges = t_fb0 - step_ps * 1e-12 + TREF * np.arange(count)
    if cycles is not None:
        t_stop = edges[-1] + TREF / 2
    deck = build_deck(fit, params, ratio, edges, t_stop, vctrl0, logic, "fixed levels",
                      f"phase step {step_ps:g} ps, band {band}, N = {ratio}", t_max=t_max)
    d, _, secs = _run(deck, name)
    fb = rising(*read_events(d / "fb_events.txt"))
    ref = rising(*read_events(d / "ref_events.txt"))
    t_ref, err = edge_errors(ref, fb)
    slow = spice.read_table(d / "slow.txt", ["time", "v(vctrl)"])
    return {"t": t_ref, "phase_error": err, "t_slow": slow["time"], "vctrl": slow["v(vctrl)"],
            "run": str(d), "seconds": secs, "band": int(band), "t_step": float(edges[0]),
            "ref_edges": ref}


def closed(vco_table, params, band=0, vctrl0=0.0, ratio=16, t_stop=2e-6, name="model_closed"):
    """The loop closed from t = 0 at a fixed band, filter starting at vctrl0, reference from 1 ns."""
    fit = fit_vco(vco_table)
    edges = 1e-9 + TREF * np.arange(int((t_stop - 1e-9) / TREF) + 1)
    deck = build_deck(fit, params, ratio, edges, t_stop, vctrl0, fixed_logic(band), "fixed levels",
                      f"closed loop, band {band}, N = {ratio}, from vctrl = {vctrl0:g} V")
    d, _, secs = _run(deck, name)
    return _loop_result(d, secs, band, t_close=0.0)


def _loop_result(d, secs, band, t_close, t_flag=None):
    fb = rising(*read_events(d / "fb_events.txt"))
    ref = rising(*read_events(d / "ref_events.txt"))
    t_ref, err = edge_errors(ref, fb)
    slow = spice.read_table(d / "slow.txt", ["time", "v(vctrl)"])
    res = {"t": t_ref, "phase_error": err, "t_slow": slow["time"], "vctrl": slow["v(vctrl)"],
           "run": str(d), "seconds": secs, "band": int(band), "t_close": t_close}
    res.update(lock_figures(ref, t_ref, err, slow["time"], slow["v(vctrl)"], t_close, t_flag=t_flag))
    return res


def lock_figures(ref, t_ref, err, t_slow, vctrl, t_close, n_last=10, t_flag=None):
    """Lock figures from the per-cycle phase errors after the loop closes (at t_close).

    A reference cycle is bad when |error| > 30 ps or it has no fb edge within half a period.
    lock_time_us: the later of the lock flag's rise (t_flag, when the logic has one) and the first
    reference edge after the last bad cycle (absolute time, us); locked: the last n_last cycles are
    good (and the flag, when given, has risen); vctrl_lock_v: mean vctrl over the last n_last cycles.
    """
    ref = np.asarray(ref, float)
    good = np.zeros(ref.size, bool)
    k = np.searchsorted(ref, t_ref)
    good[k[np.abs(err) <= LOCK_PS * 1e-12]] = True
    after = ref >= t_close
    if not np.any(after):
        raise ValueError("no reference edge after the loop closes")
    bad = np.nonzero(after & ~good)[0]
    first = int(bad[-1]) + 1 if bad.size else int(np.nonzero(after)[0][0])
    locked = first <= ref.size - n_last
    t_lock = float(ref[first]) if first < ref.size else float("nan")
    if t_flag is not None:
        locked = locked and np.isfinite(t_flag)
        t_lock = max(t_lock, float(t_flag))
    m = (t_slow >= ref[-1] - n_last * TREF) & (t_slow <= ref[-1])
    if not np.any(m):
        raise ValueError("no vctrl sample in the last reference cycles")
    return {"lock_time_us": t_lock * 1e6, "locked": bool(locked), "vctrl_lock_v": float(np.mean(vctrl[m]))}


CAL_TEMPLATE = ROOT / "model" / "akerin_cal.sp"
CAL_LIB = {"verilator": ROOT / "build" / "rtl" / "akerin_cal_cosim.so",
           "icarus": ROOT / "build" / "rtl" / "akerin_cal_cosim.vvp"}
T_RELEASE = 3.5e-9          # reset release: rst_n low over the first reference edge (at 1 ns)


def cal_lib(sim="verilator"):
    """The band search's d_cosim build (make rtl); AKERIN_CAL_LIB overrides the Verilator library."""
    env = os.environ.get("AKERIN_CAL_LIB") if sim == "verilator" else None
    lib = pathlib.Path(env or CAL_LIB[sim])
    if not lib.is_file() and not env:
        p = subprocess.run(["make", "-s", "rtl"], cwd=ROOT, capture_output=True, text=True)
        if p.returncode != 0:
            raise spice.SimError(f"make rtl failed: {p.stdout[-400:]}{p.stderr[-400:]}")
    if not lib.is_file():
        raise spice.SimError(f"the band search library {lib} is missing")
    return lib.resolve()


def cal_logic(sim="verilator", t_release=T_RELEASE):
    """The d_cosim instance of the band search: Verilator (two-state, faster) or Icarus (four-state)."""
    lib = cal_lib(sim)
    model_args = (f'simulation="{lib}"' if sim == "verilator"
                  else f'simulation="ivlng" sim_args=["{lib}"]')
    return string.Template(CAL_TEMPLATE.read_text()).substitute(
        t_release=f"{t_release:.6g}", t_release_end=f"{t_release + 20e-12:.6g}", cal_sim=model_args)


def cold_start(vco_table, params, ratio=16, t_stop=3.5e-6, name="model_cold", logic=None,
               logic_kind="the RTL band search", events=("cal_done", "cal_fail"), divider=True,
               t_release=T_RELEASE, square=False, t_max=4e-12):
    """Cold start: filter at 0 V, reset released at t_release, the logic's band search with the loop
    open (hold = 1, pump off), then the loop closes and locks.

    logic: XSPICE text of the logic (default the band search through d_cosim, Verilator). When events
    holds "locked", the lock flag's last rise counts in the lock time. square=True runs the event deck
    at the maximum step t_max, which the logic's d_cosim delay must exceed. Returns band, cal_fail,
    vctrl_lock_v, lock_time_us (from the reset release), locked, t and phase_error, t_close (hold
    falls), t_hold (hold first high), t_count (the first count: t_hold + the RTL's FIRST_COUNT_CYC),
    hold_error_mv, band_events, t_slow and vctrl, run, seconds.
    """
    # Keep the default band search to the smooth deck: its template fixes its own d_cosim delay, which
    # can't be checked against t_max here.
    if square and logic is None:
        raise ValueError("the event deck needs the caller's logic text, with a d_cosim delay above t_max")
    fit = fit_vco(vco_table)
    edges = 1e-9 + TREF * np.arange(int((t_stop - 1e-9) / TREF) + 1)
    text = cal_logic("verilator", t_release) if logic is None else logic
    deck = build_deck(fit, params, ratio, edges, t_stop, 0.0, text, logic_kind,
                      f"cold start, N = {ratio}, {logic_kind}", events=events, divider=divider,
                      t_max=t_max, square=square)
    d, _, secs = _run(deck, name, inputs={REF_FILE: ref_source(edges, t_stop)} if square else None)
    tb, bits = read_bus_events(d / "band_events.txt", 3)
    codes = bits[:, 0] * 4 + bits[:, 1] * 2 + bits[:, 2]
    th, vh = read_events(d / "hold_events.txt")
    falls = th[1:][(vh[1:] == 0) & (vh[:-1] == 1)]
    if falls.size == 0:
        raise spice.SimError(f"{name}: hold never fell: the band search did not finish; see {d}")
    t_close = float(falls[-1])
    t_flag = None
    if "locked" in events:
        tl, vl = read_events(d / "locked_events.txt")
        up = rising(tl, vl)
        t_flag = float(up[-1]) if up.size and vl[-1] == 1 else float("nan")
    band = int(codes[tb <= t_close + 1e-12][-1])
    res = _loop_result(d, secs, band, t_close, t_flag=t_flag)
    res["lock_time_us"] -= t_release * 1e6
    res["t_hold"] = first_high(th, vh)
    res["t_count"] = res["t_hold"] + rtlconst.first_count_s()
    res["hold_error_mv"] = hold_error_mv(res["t_slow"], res["vctrl"], res["t_count"], params["vmid_hold"])
    cal_fail = 0
    if "cal_fail" in events:
        tf, vf = read_events(d / "cal_fail_events.txt")
        cal_fail = int(vf[tf <= t_close + 1e-9][-1]) if np.any(tf <= t_close + 1e-9) else 0
    res.update({"cal_fail": cal_fail, "t_release": t_release, "band_events": (tb, codes)})
    return res


def loop_gain(vco_table, params, band=0, vctrl=0.325, ratio=16, r_scale=None, c_scale=None,
              icp_scale=1.0):
    """Open-loop unity-gain frequency and phase margin, linearised at vctrl:

        L(s) = Icp Kvco Z(s) / (N s) exp(-s Tref/2) / (1 + s tau_vi)
        Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))

    Kvco is the table's slope at vctrl (+-5 mV), Icp the mean of the fitted up and down currents there.
    R, C1, C2 are the fitted values (the corner's spread in them). r_scale / c_scale put every R / C at
    that multiple of nominal instead; the pump follows its V/R reference (I_u = k vdd / R_u), so Icp
    moves as 1/R with it. icp_scale multiplies Icp (the mismatch cases and other pump codes). Returns
    bw_mhz, pm_deg (negative for a loop that is not stable), stable, kvco_ghz_per_v, icp, r, c1, c2.
    """
    fit = fit_vco(vco_table)
    p = check_params(params)
    rs = 1.0 if r_scale is None else float(r_scale) / p["rspread"]
    cs = 1.0 if c_scale is None else float(c_scale) / p["cspread"]
    icp = pump_at(p["pump"], vctrl) / rs * float(icp_scale)
    dv = 5e-3
    kvco = (ring_f(fit, band, vctrl + dv) - ring_f(fit, band, vctrl - dv)) / (2 * dv) * 1e9
    if kvco <= 0 or icp <= 0:
        raise ValueError(f"no loop gain at vctrl = {vctrl}: Kvco {kvco:g} Hz/V, Icp {icp:g} A")
    R, C1, C2 = p["r"] * rs, p["c1"] * cs, p["c2"] * cs
    fc = unity_gain(lambda f: abs(loop_factors(f, icp, kvco, ratio, R, C1, C2, p["tau_vi"])[0]))
    pm = 180.0 + loop_factors(fc, icp, kvco, ratio, R, C1, C2, p["tau_vi"])[1]
    return {"bw_mhz": float(fc / 1e6), "pm_deg": float(pm), "kvco_ghz_per_v": float(kvco / 1e9),
            "icp": float(icp), "r": R, "c1": C1, "c2": C2, "stable": bool(pm > 0)}


def loop_factors(f, icp, kvco, ratio, r, c1, c2, tau_vi):
    """(|L|, phase of L in degrees) at f, the phase summed over L's factors so that it never wraps:
    -180 for the two integrators, the zero, the pole of C1 in series with C2, the detector's half
    period of delay and the V-to-I pole."""
    w = 2 * np.pi * f
    c_series = c1 * c2 / (c1 + c2)
    mag = (icp * kvco / (ratio * (c1 + c2) * w ** 2) * np.hypot(1, w * r * c1) / np.hypot(1, w * r * c_series)
           / np.hypot(1, w * tau_vi))
    phase = (-180.0 + np.degrees(np.arctan(w * r * c1) - np.arctan(w * r * c_series) - w * TREF / 2
                                 - np.arctan(w * tau_vi)))
    return mag, phase


def unity_gain(mag, lo=1e4, hi=1e10):
    """The frequency where mag(f) falls through 1, by bisection in log f."""
    if not mag(lo) > 1 > mag(hi):
        raise ValueError("the loop gain does not cross unity between 10 kHz and 10 GHz")
    for _ in range(200):
        mid = np.sqrt(lo * hi)
        lo, hi = (mid, hi) if mag(mid) > 1 else (lo, mid)
    return float(np.sqrt(lo * hi))


def _check():
    """make model-check: a fixed-band closed loop at tt on the made-up table and first-cut values."""
    tab = dev_table(0.7)
    params = first_cut({"vdd": 0.7, "rspread": 1.0, "cspread": 1.0})
    r = closed(tab, params, band=4, vctrl0=0.325, ratio=16, t_stop=1.5e-6, name="model_check")
    print(f"model check (MADE-UP table and parameters, tt, band 4, N = 16): lock {r['lock_time_us']:.3f} us, "
          f"vctrl {r['vctrl_lock_v']:.4f} V, locked {r['locked']}, run {r['seconds']:.1f} s, {r['run']}")
    return 0 if r["locked"] else 1


def plot_cold_start(res, path, title):
    """Lock transient of a cold start: vctrl, band code and per-cycle phase error (PNG)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a, b) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    rel = res.get("t_release", 0.0)
    a.plot((res["t_slow"] - rel) * 1e6, res["vctrl"], lw=0.8, label="vctrl")
    a.axhspan(*LOCK_RANGE, color="0.92", label="lock control range")
    if "band_events" in res:
        tb, codes = res["band_events"]
        a2 = a.twinx()
        a2.step((np.append(tb, res["t_slow"][-1]) - rel) * 1e6, np.append(codes, codes[-1]), where="post",
                color="C1", lw=0.8)
        a2.set_ylabel("band code", color="C1")
        a2.set_ylim(-0.5, 7.5)
    a.axvline((res["t_close"] - rel) * 1e6, color="0.5", ls=":", lw=0.8)
    a.set_ylabel("vctrl (V)")
    a.set_title(title, fontsize=9)
    e = res["phase_error"] * 1e12
    after = res["t"] >= res["t_close"]
    b.plot((res["t"][after] - rel) * 1e6, np.clip(e[after], -1600, 1600), ".", ms=2)
    b.axhspan(-LOCK_PS, LOCK_PS, color="0.85")
    b.axvline(res["lock_time_us"], color="C3", ls="--", lw=0.8)
    b.set_ylabel("fb - ref (ps)")
    b.set_xlabel("time from reset release (us)")
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


if __name__ == "__main__":
    if "--check" in sys.argv:
        try:
            sys.exit(_check())
        except (spice.SimError, ValueError) as e:
            print(f"model failed: {e}", file=sys.stderr)
            sys.exit(1)
    print("usage: python3 -m akerin.model --check   (the benches are benches/model.py and benches/loop.py)",
          file=sys.stderr)
    sys.exit(2)
