"""Akerin behavioural loop model: build the ngspice decks, run them, return the loop's response.

The loop (model/akerin_loop.sp, filled here):
  ring      f(vctrl, band): piecewise linear through the VCO bench's table (fit_vco), end slopes beyond
            it; continuous phase in Verilog-A (model/akerin_vco.va)
  divider   XSPICE d_fdiv, N = ratio, delay t_div
  detector  XSPICE tri-state PFD: two d_dff and an AND reset with delay t_rst; held reset while pump_en = 0
  pump      i = Iup(vctrl) up - Idn(vctrl) dn (constant Icp, or the pump bench's fitted curves)
  filter    R = 5k, C1 = 20p, C2 = 0.67p, each times the corner's rspread / cspread
  hold      vmid (the table's measured vmid, else 0.465 vdd) through Rout, current limited to the
            buffer's drive, while hold = 1
  logic     fixed levels (band, hold = 0, pump_en = 1), or the RTL band search through d_cosim

Public functions:
  cold_start(vco_table, corner=None, ratio=16, ...) -> dict   filter at 0 V, reset released at 3.5 ns,
                                                              RTL band search, lock
  step(vco_table, corner=None, band, vctrl0, ratio=16, step_ps=100, t_stop=250e-9) -> dict
  closed(vco_table, corner=None, band, vctrl0, ratio=16, t_stop=...) -> dict   fixed band from vctrl0
  loop_gain(vco_table, corner=None, band, vctrl, ratio) -> dict(bw_mhz, pm_deg)   linearised loop
  fit_vco(table), dev_table(vdd)

Sign convention everywhere: phase error = fb rising edge - ref rising edge (s), positive = fb late.
A phase step of step_ps moves every reference edge step_ps EARLY of the locked position, so the
first phase errors read +step_ps.
"""

import os
import pathlib
import re
import string
import subprocess
import sys
import time

import numpy as np

from akerin import measure, spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "model" / "akerin_loop.sp"
VA = ROOT / "model" / "akerin_vco.va"
OSDI = ROOT / "build" / "model" / "akerin_vco.osdi"

FREF = 312.5e6
TREF = 1.0 / FREF
VMID_FRAC = 0.465          # vmid = 0.465 vdd (architecture: bias block)
LOCK_PS = 30.0             # lock: |phase error| under 30 ps (limits: lock_time)

# Loop parameters of the first cut (architecture, "Analog blocks"); the bench refits what it measures.
DEFAULTS = dict(
    icp=16e-6,        # pump current at code 3 and tt, (3+1)*I_u, I_u = 4 uA; scales as vdd/rspread
    t_div=30e-12,     # divider: ring edge to fb edge
    t_ff=10e-12,      # detector flop: clock to up/dn, and reset to clear
    t_rst=60e-12,     # detector reset delay (AND plus the delay chain that clears the dead zone)
    t_edge=10e-12,    # up/dn rise and fall at the pump
    r_hold=1.0e3,     # vmid buffer Rout (<= 500) plus the hold gate (<= 2k at ss_cold): tt estimate
    i_hold=60e-6,     # vmid buffer drive each way (>= 60 uA)
    tau_vi=100e-12,   # V-to-I amplifier pole (placeholder until the VCO bench fits it; any value under
                      # 1 ns moves the phase margin by under 0.04 deg at 10 MHz)
)


# ---------------------------------------------------------------------------------------------
# Inputs: corner, tuning table, pump
# ---------------------------------------------------------------------------------------------

def corner_values(corner=None):
    """vdd, rspread, cspread of the corner: from the dict given, else from signoff's SIGNOFF_* variables."""
    if corner is None:
        corner = {k: float(spice.corner_param(k)) for k in ("vdd", "rspread", "cspread")}
    c = {k: float(corner[k]) for k in ("vdd", "rspread", "cspread")}
    for k, v in c.items():
        if not np.isfinite(v) or v <= 0:
            raise ValueError(f"corner {k} = {v} is not a positive number")
    return c


def dev_table(vdd=0.7):
    """A MADE-UP tuning table of the right shape, for development until the VCO bench's table exists.

    f = fc_b (vctrl + 0.15) / (0.325 + 0.15), fc_b from 3.5 to 5.4 GHz over the 8 bands (even steps
    in log f). Never a figure: the loop bench feeds the table the VCO bench measures at its corner.
    """
    v = np.linspace(0.15, 0.50, 8)
    fc = 3.5 * (5.4 / 3.5) ** (np.arange(8) / 7.0)
    return {"vctrl": v, "f_ghz": fc[:, None] * (v[None, :] + 0.15) / (0.325 + 0.15),
            "vdd": vdd, "vmid": VMID_FRAC * vdd, "made_up": True}


def read_tuning(path):
    """A tuning table written by akerin.vcochar.write_table (tuning.txt): the same dict as measure()
    returns (vctrl, f_ghz, vdd, vmid), for model runs on a table measured earlier."""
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


NLEV = 8                   # control levels the ring model takes (model/akerin_vco.va)


def fit_vco(table):
    """The ring model's parameters from a tuning table: piecewise linear through every point.

    table: dict with 'vctrl' (K ascending levels, 2 <= K <= 8, V) and 'f_ghz' (8 x K, GHz), optionally
    'vmid' (the hold target and the centre of the lock range; else 0.465 vdd). A table of fewer than 8
    levels is extended along its end slope (which the model follows beyond the table anyway).
    Returns dict(levels (8, V), f (8 bands x 8 levels, GHz), vfit (vmid), vlo, vhi (the table's ends),
    max_err_pct (0: the interpolation passes through every point)).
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
    while len(lev) < NLEV:                          # extend the end segment
        dv = lev[-1] - lev[-2]
        for r in ff:
            r.append(r[-1] + (r[-1] - r[-2]))
        lev.append(lev[-1] + dv)
    return {"levels": np.array(lev), "f": np.array(ff), "vfit": vfit, "vlo": float(v[0]),
            "vhi": float(v[-1]), "max_err_pct": 0.0}


def ring_f(fit, band, v):
    """f (GHz) of one band at control voltage v, as the Verilog-A ring computes it (piecewise linear,
    end slopes beyond the levels, floor 0.05 GHz)."""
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


def _pump_expr(pump, vdd, rspread, icp):
    """Iup and Idn as B-source expressions of v(vctrl).

    pump None: constant Icp = icp * (vdd/0.7) / rspread (I_u = k vdd / R_u, architecture DR-3).
    pump dict: 'vctrl' (V, ascending), 'i_up' and 'i_dn' (A, positive magnitudes), from the pump bench,
    held flat beyond the table's ends (pwl).
    """
    if pump is None:
        i = icp * (vdd / 0.7) / rspread
        return f"{i:.6g}", f"{i:.6g}", i
    v = np.asarray(pump["vctrl"], float)
    out = []
    for key in ("i_up", "i_dn"):
        i = np.asarray(pump[key], float)
        if i.shape != v.shape or v.size < 2 or np.any(np.diff(v) <= 0) or not np.all(np.isfinite(i)):
            raise ValueError(f"pump table {key} must match an ascending vctrl")
        pts = ", ".join(f"{a:.5g}, {b:.6g}" for a, b in zip(v, i))
        out.append(f"pwl(v(vctrl), {pts})")
    return out[0], out[1], float(np.interp(VMID_FRAC * vdd, v, pump["i_up"]))


# ---------------------------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------------------------

def osdi_path():
    """The compiled ring; built (make -f model/model.mk model) when missing or older than its source."""
    if not OSDI.is_file() or OSDI.stat().st_mtime < VA.stat().st_mtime:
        p = subprocess.run(["make", "-s", "-f", "model/model.mk", "model"], cwd=ROOT,
                           capture_output=True, text=True)
        if p.returncode != 0 or not OSDI.is_file():
            raise spice.SimError(f"openvaf build of {VA} failed: {p.stdout}{p.stderr}")
    return OSDI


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
    return " ".join(f"{t:.7e} {v:.4g}" for t, v in pts)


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


def build_deck(fit, corner, ratio, ref_edges, t_stop, vctrl0, logic, logic_kind, title,
               pump=None, t_max=4e-12, t_print=1e-9, pump_on=True, events=(), **over):
    c = corner_values(corner)
    p = dict(DEFAULTS, **over)
    i_up, i_dn, icp = _pump_expr(pump, c["vdd"], c["rspread"], p["icp"])
    if not pump_on:
        i_up = i_dn = "0"
    if not 12 <= int(ratio) <= 16:
        raise ValueError(f"ratio {ratio} outside 12..16")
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
        vdd=f"{c['vdd']:.6g}", rspread=f"{c['rspread']:.6g}", cspread=f"{c['cspread']:.6g}",
        vmid=f"{fit['vfit']:.6g}",
        ref_pwl=ref_pwl(ref_edges, t_stop, c["vdd"]),
        phi0="0.25",
        vco_table=_vco_params(fit),
        ratio=str(int(ratio)), ratio_half=str(int(ratio) // 2), div_count0=str(int(ratio) // 2 + 1),
        t_div=f"{p['t_div']:.4g}", t_ff=f"{p['t_ff']:.4g}", t_rst=f"{p['t_rst']:.4g}",
        t_edge=f"{p['t_edge']:.4g}", c_vi=f"{p['tau_vi'] / 1e3:.4g}",
        i_up=i_up, i_dn=i_dn, i_hold=f"{p['i_hold']:.4g}", r_hold=f"{p['r_hold']:.4g}",
        logic=logic, vctrl0=f"{vctrl0:.6g}",
        t_print=f"{t_print:.4g}", t_stop=f"{t_stop:.6g}", t_max=f"{t_max:.4g}", post=post,
    )
    return string.Template(TEMPLATE.read_text()).substitute(sub), icp


# ---------------------------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------------------------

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


def edge_errors(ref_edges, fb_edges):
    """Per-cycle phase error by the loop bench's own rule (akerin.measure.phase_errors): for each
    reference edge, the nearest fb edge minus it (s, positive = fb late); reference edges with no fb
    edge within half a reference period are left out. Returns (kept reference edges, errors)."""
    return measure.phase_errors(ref_edges, fb_edges, with_times=True)


def _run(deck, name):
    t0 = time.time()
    d, log = spice.run(deck, name, osdi=[osdi_path()])
    return d, log, time.time() - t0


# ---------------------------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------------------------

def step(vco_table, corner=None, band=0, vctrl0=0.325, ratio=16, step_ps=100.0, t_stop=250e-9,
         pump=None, name="model_step", **over):
    """Phase-step response from lock at a fixed band.

    The filter starts at vctrl0 (C1 and C2 pre-charged); every reference edge sits step_ps EARLY of
    the position where the fb edge falls in lock (found by a short pre-run of the same loop with the
    reference held off), so the first phase errors read about +step_ps and decay.
    Returns dict(t (ref edge times, s), phase_error (s, one per reference cycle), vctrl (t_slow, v),
    run, seconds, band, icp).
    """
    fit = fit_vco(vco_table)
    c = corner_values(corner)
    logic = fixed_logic(band)
    # pre-run, reference held low: where does the free fb edge fall, and at what period?
    n_pre = 12
    t_pre = n_pre * TREF
    deck, _ = build_deck(fit, c, ratio, [], t_pre, vctrl0, logic, "fixed levels",
                         f"step pre-run, band {band}, N = {ratio}, pump off", pump, pump_on=False, **over)
    d, _, _ = _run(deck, name + "_pre")
    fb = rising(*read_events(d / "fb_events.txt"))
    if fb.size < 2:
        raise spice.SimError(f"{name}: the pre-run gave {fb.size} feedback edges")
    t_fb0 = fb[0]                                        # the first fb edge: ring edge N - N//2 - 1
    if not 0 < t_fb0 - step_ps * 1e-12 < TREF:
        raise ValueError(f"step of {step_ps} ps puts the first reference edge outside the first period")
    edges = t_fb0 - step_ps * 1e-12 + TREF * np.arange(int((t_stop - t_fb0) / TREF) + 1)
    deck, icp = build_deck(fit, c, ratio, edges, t_stop, vctrl0, logic, "fixed levels",
                           f"phase step {step_ps:g} ps, band {band}, N = {ratio}", pump, **over)
    d, _, secs = _run(deck, name)
    fb = rising(*read_events(d / "fb_events.txt"))
    ref = rising(*read_events(d / "ref_events.txt"))
    t_ref, err = edge_errors(ref, fb)
    slow = spice.read_table(d / "slow.txt", ["time", "v(vctrl)"])
    return {"t": t_ref, "phase_error": err, "t_slow": slow["time"], "vctrl": slow["v(vctrl)"],
            "run": str(d), "seconds": secs, "band": int(band), "icp": icp}


def closed(vco_table, corner=None, band=0, vctrl0=0.0, ratio=16, t_stop=2e-6, pump=None,
           name="model_closed", **over):
    """The loop closed from t = 0 at a fixed band, filter starting at vctrl0, reference from 1 ns."""
    fit = fit_vco(vco_table)
    c = corner_values(corner)
    edges = 1e-9 + TREF * np.arange(int((t_stop - 1e-9) / TREF) + 1)
    deck, icp = build_deck(fit, c, ratio, edges, t_stop, vctrl0, fixed_logic(band), "fixed levels",
                           f"closed loop, band {band}, N = {ratio}, from vctrl = {vctrl0:g} V", pump, **over)
    d, _, secs = _run(deck, name)
    return _loop_result(d, secs, band, icp, fit, t_close=0.0)


def _loop_result(d, secs, band, icp, fit, t_close):
    fb = rising(*read_events(d / "fb_events.txt"))
    ref = rising(*read_events(d / "ref_events.txt"))
    t_ref, err = edge_errors(ref, fb)
    slow = spice.read_table(d / "slow.txt", ["time", "v(vctrl)"])
    res = {"t": t_ref, "phase_error": err, "t_slow": slow["time"], "vctrl": slow["v(vctrl)"],
           "run": str(d), "seconds": secs, "band": int(band), "icp": icp,
           "t_close": t_close}
    res.update(lock_figures(ref, t_ref, err, slow["time"], slow["v(vctrl)"], t_close))
    return res


def lock_figures(ref, t_ref, err, t_slow, vctrl, t_close, n_last=10):
    """Lock figures from the per-cycle phase errors after the loop closes (at t_close).

    A reference cycle is bad when |error| > 30 ps or when it has no fb edge within half a period
    (ref edges missing from t_ref). lock_time_us: the first reference edge after the last bad one
    (absolute time, us); locked: the last n_last reference cycles are all good; vctrl_lock_v: mean
    vctrl over the last n_last reference cycles.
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
    m = (t_slow >= ref[-1] - n_last * TREF) & (t_slow <= ref[-1])
    if not np.any(m):
        raise ValueError("no vctrl sample in the last reference cycles")
    return {"lock_time_us": t_lock * 1e6, "locked": bool(locked), "vctrl_lock_v": float(np.mean(vctrl[m]))}


CAL_TEMPLATE = ROOT / "model" / "akerin_cal.sp"
CAL_LIB = {"verilator": ROOT / "build" / "rtl" / "akerin_cal_cosim.so",     # rtl/rtl.mk: make rtl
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


def cold_start(vco_table, corner=None, ratio=16, t_stop=3e-6, pump=None, name="model_cold",
               logic_sim="verilator", **over):
    """Cold start: filter at 0 V, reset released at T_RELEASE, the RTL band search with the loop open
    (hold = 1, pump off), then the loop closes and locks.

    Returns dict(band, cal_fail, vctrl_lock_v, lock_time_us (from reset release), locked, t (ref edges),
    phase_error (s, per ref cycle, NaN where no fb edge within Tref/2), t_close (s, hold falls),
    t_cal_done, bands (event times and codes), t_slow/vctrl, run, seconds).
    """
    fit = fit_vco(vco_table)
    c = corner_values(corner)
    edges = 1e-9 + TREF * np.arange(int((t_stop - 1e-9) / TREF) + 1)
    deck, icp = build_deck(fit, c, ratio, edges, t_stop, 0.0, cal_logic(logic_sim),
                           f"the RTL band search ({logic_sim})",
                           f"cold start, N = {ratio}, band search by the RTL", pump,
                           events=("cal_done", "cal_fail"), **over)
    d, _, secs = _run(deck, name)
    tb, bits = read_bus_events(d / "band_events.txt", 3)
    codes = bits[:, 0] * 4 + bits[:, 1] * 2 + bits[:, 2]
    th, vh = read_events(d / "hold_events.txt")
    tc, vc = read_events(d / "cal_done_events.txt")
    tf, vf = read_events(d / "cal_fail_events.txt")
    falls = th[1:][(vh[1:] == 0) & (vh[:-1] == 1)]
    if falls.size == 0:
        raise spice.SimError(f"{name}: hold never fell: the band search did not finish; see {d}")
    t_close = float(falls[-1])
    done = rising(tc, vc)
    band = int(codes[tb <= t_close + 1e-12][-1])
    res = _loop_result(d, secs, band, icp, fit, t_close)
    res["lock_time_us"] -= T_RELEASE * 1e6
    # |vctrl - vmid| when the first count starts: 2 reset-synchroniser cycles + 32 settle cycles after
    # the release (rtl/README.md); the hold_settle row's quantity, here from the model's Rout and slew
    t_count = T_RELEASE + 34 * TREF
    vmid = fit["vfit"]
    res["hold_error_mv"] = abs(float(np.interp(t_count, res["t_slow"], res["vctrl"])) - vmid) * 1e3
    res.update({"cal_fail": int(vf[tf <= t_close + 1e-9][-1]) if np.any(tf <= t_close + 1e-9) else 0,
                "t_cal_done": float(done[0]) if done.size else float("nan"),
                "t_release": T_RELEASE, "band_events": (tb, codes)})
    return res


def loop_gain(vco_table, corner=None, band=0, vctrl=0.325, ratio=16, pump=None, r_scale=None,
              c_scale=None, **over):
    """Open-loop unity-gain frequency and phase margin of the same loop, linearised at vctrl:

        L(s) = Icp * Kvco * Z(s) / (N s) * exp(-s Tref/2) / (1 + s tau_vi)
        Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))

    Kvco (Hz/V) is the table's slope of the band at vctrl (over +-5 mV), Icp the pump current there (the mean of up
    and down for a fitted pump), exp(-s Tref/2) the detector's sampling delay. R and C take the
    corner's spread, or r_scale / c_scale in its place (the 0.8 / 1.2 cases). Returns dict(bw_mhz,
    pm_deg, kvco_ghz_per_v, icp).
    """
    fit = fit_vco(vco_table)
    c = corner_values(corner)
    p = dict(DEFAULTS, **over)
    rs = c["rspread"] if r_scale is None else float(r_scale)
    cs = c["cspread"] if c_scale is None else float(c_scale)
    if pump is None:                          # I_u = k vdd / R_u: the pump scales with the resistors too
        icp = p["icp"] * (c["vdd"] / 0.7) / rs
    else:
        icp = 0.5 * float(np.interp(vctrl, pump["vctrl"], pump["i_up"]) +
                          np.interp(vctrl, pump["vctrl"], pump["i_dn"]))
    dv = 5e-3                                  # Kvco: the table's slope over +-5 mV
    kvco = (ring_f(fit, band, vctrl + dv) - ring_f(fit, band, vctrl - dv)) / (2 * dv) * 1e9
    if kvco <= 0 or icp <= 0:
        raise ValueError(f"no loop gain at vctrl = {vctrl}: Kvco {kvco:g} Hz/V, Icp {icp:g} A")
    R, C1, C2 = 5e3 * rs, 20e-12 * cs, 0.67e-12 * cs

    def L(f):
        s = 2j * np.pi * f
        z = (1 + s * R * C1) / (s * (C1 + C2) * (1 + s * R * C1 * C2 / (C1 + C2)))
        return icp * kvco * z / (ratio * s) * np.exp(-s * TREF / 2) / (1 + s * p["tau_vi"])

    lo, hi = 1e4, 1e10
    if not abs(L(lo)) > 1 > abs(L(hi)):
        raise ValueError("the loop gain does not cross unity between 10 kHz and 10 GHz")
    for _ in range(200):                     # bisection in log f, bounded by a count
        mid = np.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(L(mid)) > 1 else (lo, mid)
    fc = np.sqrt(lo * hi)
    pm = 180.0 + np.degrees(np.angle(L(fc)))
    return {"bw_mhz": float(fc / 1e6), "pm_deg": float(pm), "kvco_ghz_per_v": float(kvco / 1e9),
            "icp": float(icp)}


def _check():
    """make model-check: a fixed-band closed loop at tt from the made-up table (development only)."""
    corner = {"vdd": 0.7, "rspread": 1.0, "cspread": 1.0}
    tab = dev_table(0.7)
    r = closed(tab, corner, band=4, vctrl0=0.325, ratio=16, t_stop=1.5e-6, name="model_check")
    print(f"model check (made-up table, tt, band 4, N = 16): lock {r['lock_time_us']:.3f} us, "
          f"vctrl {r['vctrl_lock_v']:.4f} V, locked {r['locked']}, run {r['seconds']:.1f} s, {r['run']}")
    return 0 if r["locked"] else 1


def plot_cold_start(res, path, title):
    """Lock transient of a cold start: vctrl, band code and per-cycle phase error (PNG)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a, b) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    rel = T_RELEASE if "t_release" in res else 0.0
    a.plot((res["t_slow"] - rel) * 1e6, res["vctrl"], lw=0.8, label="vctrl")
    a.axhspan(0.20, 0.45, color="0.92", label="lock control range")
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


def _bench(table_kind):
    """Command bench (dev config): cold start at every ratio and a 100 ps step at N = 16, at the corner
    that signoff hands this process; prints figures with the run that made each. table_kind "made-up"
    uses dev_table (development only); "vco" measures the tuning table on transistors first
    (akerin.vcochar, which needs the bias, VCO and load cells in the bench's netlist)."""
    corner = corner_values(None)
    name = spice.corner_param("corner", "?")
    if table_kind in ("vco", "file"):
        if table_kind == "vco":
            from akerin import vcochar
            tab = vcochar.measure()
        else:
            tab = read_tuning(os.environ["AKERIN_TUNING"])
        fit = fit_vco(tab)
        src = f"model fitted to the VCO bench (schematic) at {name} ({tab.get('run', '?')}), constant Icp"
        print(f"# tuning table: {len(tab['vctrl'])} levels {tab['vctrl'][0]:.3f}..{tab['vctrl'][-1]:.3f} V, "
              f"vmid {fit['vfit']:.4f} V, piecewise linear", flush=True)
    else:
        tab = dev_table(corner["vdd"])
        src = f"model, MADE-UP tuning table (development), constant Icp, corner {name}"
    last = None
    for n in (12, 13, 14, 15, 16):
        r = cold_start(tab, corner, ratio=n, name=f"model_cold_n{n}")
        print(f"# N = {n}: band {r['band']} (cal_fail {r['cal_fail']}), hold falls at "
              f"{(r['t_close'] - r['t_release']) * 1e6:.3f} us, locked {r['locked']}, run {r['seconds']:.1f} s, "
              f"{r['run']}", flush=True)
        if not r["locked"]:
            raise spice.SimError(f"N = {n}: not locked at the end of the run {r['run']}")
        spice.figure("lock_time_us", r["lock_time_us"], f"{src}, N = {n}, {r['run']}")
        spice.figure("vctrl_lock_v", r["vctrl_lock_v"], f"{src}, N = {n}, {r['run']}")
        print(f"# N = {n}: |vctrl - vmid| at the first count {r['hold_error_mv']:.1f} mV (model, r_hold "
              f"{DEFAULTS['r_hold']:g} Ohm assumed)", flush=True)
        for rs, cs in ((None, None), (0.8, 0.8), (0.8, 1.2), (1.2, 0.8), (1.2, 1.2)):
            g = loop_gain(tab, corner, band=r["band"], vctrl=r["vctrl_lock_v"], ratio=n, r_scale=rs, c_scale=cs)
            case = "corner R, C" if rs is None else f"R x{rs}, C x{cs}"
            spice.figure("bw_mhz", g["bw_mhz"], f"{src}, N = {n}, band {r['band']}, {case}, linear loop gain")
            spice.figure("pm_deg", g["pm_deg"], f"{src}, N = {n}, band {r['band']}, {case}, linear loop gain")
        last = r
    s = step(tab, corner, band=last["band"], vctrl0=last["vctrl_lock_v"], ratio=16, name="model_step_n16")
    pk = float(np.nanmax(np.abs(s["phase_error"])))
    spice.figure("step_peak_ps", pk * 1e12, f"{src}, N = 16, 100 ps step, {s['run']}")
    spice.figure("step_last10_ps", float(np.nanmax(np.abs(s["phase_error"][-10:]))) * 1e12,
                 f"{src}, N = 16, 100 ps step, last 10 cycles, {s['run']}")
    plot_dir = os.environ.get("AKERIN_PLOT_DIR")
    if plot_dir:
        plot_cold_start(last, pathlib.Path(plot_dir) / "model_cold_start.png",
                        f"Akerin model cold start, {name}, N = 16, band {last['band']} "
                        + ("(VCO bench table, constant Icp)" if table_kind != "made-up"
                           else "(MADE-UP tuning table, constant Icp)"))
    return 0


if __name__ == "__main__":
    try:
        if "--check" in sys.argv:
            sys.exit(_check())
        if "--bench" in sys.argv:
            kind = "vco" if "--vco" in sys.argv else "file" if os.environ.get("AKERIN_TUNING") else "made-up"
            sys.exit(_bench(kind))
    except (spice.SimError, ValueError) as e:
        print(f"model failed: {e}", file=sys.stderr)
        sys.exit(1)
    print("usage: python3 -m akerin.model --check | --bench [--vco]  (AKERIN_TUNING=tuning.txt: a table "
          "measured earlier)", file=sys.stderr)
    sys.exit(2)
