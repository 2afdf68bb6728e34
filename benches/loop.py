#!/usr/bin/env python3
"""Akerin loop bench."""

import importlib.util
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from akerin import measure, spice  # noqa: E402
from akerin import blockfit, divchar, model, pumpchar, vcochar  # noqa: E402

SETTLE_UP_DECK = pathlib.Path(__file__).with_name("loop_settle_up.sp")
SETTLE_DECK = pathlib.Path(__file__).with_name("loop_settle.sp")
OPEN_DECK = pathlib.Path(__file__).with_name("loop_open.sp")
STEP_DECK = pathlib.Path(__file__).with_name("loop_step.sp")

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
# Register it by name, so that its results and errors pickle across the model bench's processes.
sys.modules["model_bench"] = model_bench
_spec.loader.exec_module(model_bench)
Stop = model_bench.Stop

FREF = 312.5e6
TREF = 1.0 / FREF
N_LOOP = 16
STEP_PS = 100.0
LAST = 10
# the open-loop run ends about 1 ns before its third fb edge after the reset (8.5 ns at tt), so the
# stepped reference edge comes early in the step run
PRE_STOP = 7.5e-9
PRE_WINDOW = 4e-9
# the detector's enable must come after the last free fb edge and before the stepped ref edge
ENABLE_GAP = 0.5e-9
ENABLE_FIRST = 0.1e-9
BIAS_STOP = 250e-9
# the settling run's supply ramp: at 0.2 ns trap stalls during the ramp with a 20 ps step
SETTLE_RAMP = 2e-9
# only the power-up needs 20 ps steps; the settling after it, resumed from its state, takes 100 ps
SETTLE_UP = 5e-9
SETTLE_STEP = 100e-12
BIAS_SETTLED_V = 0.5e-3
LOGIC_LEVEL = 0.15
NETS = ("v(vbn)", "v(vbp)", "v(iu_cp)", "v(vmid)", "v(up)", "v(upb)", "v(dn)", "v(dnb)")
EDGE = 20e-12
# Keep one largest step for the open-loop and step runs, because the ring's frequency moves with it (0.05%
# slower at 3 ps than at 2.5 ps) and the step run starts from the open-loop frequency. From 2.5 to 3 ps
# every figure moved by under a tenth of its margin at tt and ss_hot; at 4 ps trap stalls at ff_cold (see
# the loop bench's notes on its trap stall and on its cost).
T_MAX = 3e-12
OPEN_LOOP_BOUND = 0.01
SETTLED_PS = 20.0
# The step run ends MARGIN_CYCLES + LAST cycles after the model's error stays within 20 ps. Without the
# margin the last cycles still carry the step's tail (18.6 ps at tt, 24.5 ps at ss_cold).
MARGIN_CYCLES = 3
# cycles from the step over which the correction must beat the pump-off drift
CORRECTION_CYCLES = 3
# The step run holds the pump off until its enable and takes the drift from the ring over that stretch,
# from 1 ns after its start: before it the ring still answers the moved vctrl (0.02% slower at tt and
# 0.05% at ss_hot than over the stretch).
DRIFT_FROM = 1e-9
DRIFT_WINDOW = TREF / 2
# the model's runs of the nominal step, which sizes the transistor run, and of the transistors' own step
SETTLING_STOP = 250e-9
AGREEMENT_T_MAX = 1e-12   # the model's largest step in its run of the transistors' step
# room for the last fb edge after its reference edge (6 to 20 ps late at the five corners)
TAIL = 0.25e-9
DIVIDER_PERIODS = 5
REPLICA = "xpll.xcp.rx"
STATE_LINE = re.compile(r"\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)", re.IGNORECASE)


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


def merged_cells(netlist):
    """{the run folder's cell file: the cell netlist with identical parallel units merged}, as every
    transistor run of the bench reads it. The bench draws no mismatch, so the merge is exact."""
    if not pathlib.Path(netlist).is_file():
        raise spice.SimError(f"missing cell netlist {netlist}")
    return {vcochar.CELLS: vcochar.merge_units(pathlib.Path(netlist).read_text())}


def settled_state(vdd, vctrl, cells):
    """The settled node voltages of the bias, detector and pump at this corner with vctrl held at the
    start voltage, from runs of those blocks alone on the merged cells (merged_cells): a power-up over
    SETTLE_UP with 20 ps steps, then the rest of BIAS_STOP with up to SETTLE_STEP, resumed from the
    power-up's state. The clocks are low and the VCO's input diode loads iu_vco. Returns {node inside
    akerin_pll: volts} for the loop deck to start from; fails when a net between the blocks has not
    settled (settled())."""
    hdr, _ = spice.corner_files()
    text = cells[vcochar.CELLS]
    blocks = {"xb": ("akerin_bias", "xbias"), "xp": ("akerin_pfd", "xpfd"), "xc": ("akerin_cp", "xcp")}
    probes = {}
    for inst, (cell, name) in blocks.items():
        _, inner = subckt_nodes(text, cell)
        probes.update({f"v({inst}.{n})": f"xpll.{name}.{n}" for n in inner})
    for probe in NETS:
        probes[probe] = f"xpll.{probe[2:-1]}"
    d_up, _ = spice.run(pumpchar.read_deck(SETTLE_UP_DECK), "loop_settle_up",
                        inputs={"case.inc": bias_case(hdr, vcochar.CELLS, vctrl, probes, None), **cells})
    d, _ = spice.run(pumpchar.read_deck(SETTLE_DECK), "loop_settle",
                     inputs={"case.inc": bias_case(hdr, vcochar.CELLS, vctrl, probes,
                                                   read_state(d_up / "state.ic")), **cells})
    return settled(probe_table(d / "state.txt", probes), probes, NETS, vdd, f"see {d}"), d


def code_params(band, n=N_LOOP):
    """.param text of the logic's band, pump code and ratio bits in lock (controls)."""
    c = controls(band, n)
    return ".param " + " ".join(f"{k}={c[k]}" for k in ("band2", "band1", "band0", "icp2", "icp1", "icp0",
                                                          "m4", "s1", "s0"))


def bias_case(hdr, net, vctrl, probes, start):
    """The include of the bias, detector and pump alone. start None: the power-up from 0 V
    (SETTLE_UP_DECK), which ends by writing its state (state.ic); else the settling from the node
    voltages in start (SETTLE_DECK), which saves the probes."""
    c = controls(0, N_LOOP)
    lines = ["* Generated by benches/loop.py (bias_case)", f".include {hdr}", f".include {net}",
             f".param vstart={vctrl:.6f}", ".param " + " ".join(f"{k}={c[k]}" for k in ("icp2", "icp1", "icp0"))]
    if start is None:
        lines.append(f".param tramp={SETTLE_RAMP:.4e} tstop={SETTLE_UP:.4e}")
    else:
        lines.append(f".param tstop={BIAS_STOP - SETTLE_UP:.4e} tmax={SETTLE_STEP:g}")
        lines.append("* probes: every inner node of the three blocks and the nets between them")
        if not probes:
            raise spice.SimError("the settling run has no probe to save")
        lines.append(f".save {' '.join(probes)}")
        lines.append("* the power-up's state")
        lines += pumpchar.ic_lines(start)
    return "\n".join(lines) + "\n"


def probe_table(path, probes):
    """The settling run's table with its columns named as the probes (wrdata all names v(n) as n)."""
    names = {p: p[2:-1].lower() if p.lower().startswith("v(") else p.lower() for p in probes}
    tab = spice.read_table(path, ["time"] + sorted(set(names.values())))
    return {"time": tab["time"], **{p: tab[n] for p, n in names.items()}}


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


ENABLE_DELAY = ("xpll.xbias.den", "xpll.xbias.denb", "xpll.xbias.dens")


def start_nodes(vctrl0, bias=None, vdd=None):
    """Initial conditions of the open-loop run: both filter capacitors at vctrl0, and the bias,
    detector and pump in their settled state (settled_state). The run skips the operating point
    (uic); every other node starts at 0 V under the full supply (dynamic and latching nodes have no DC
    operating point of their own; see the loop's operating-point failure note).

    With bias given, the bias's enable delay starts as if en had just risen (den low), so Rf's bypass
    is on through the open-loop run, as it is while the ring starts in the search. The VCO's start
    from 0 V kicks the I0 mirror's gate gf, and with Rf in the path the kick stayed for microseconds
    (gf 3.6 mV above gr at tt, the ring 0.95% slow). The step run takes the delay back (resume_nodes)."""
    nodes = {"vctrl": vctrl0, "xpll.xlpf.nz": vctrl0}
    nodes.update(bias or {})
    if bias:
        if vdd is None:
            raise ValueError("the bias's start needs vdd")
        nodes.update(dict(zip(ENABLE_DELAY, (0.0, vdd, 0.0))))
    return nodes


def resume_nodes(state, vctrl, bias=None):
    """The open-loop run's last node voltages with both filter capacitors moved to vctrl. The pump's
    replica node rx moves by the same step, as it does through Crx in the circuit; held, it would
    kick vctrl by as much again over 2 ns. With bias given, the enable delay's nodes return to the
    bias's settled state, so that Rf is in gf's path again and holds it through the step run, as in
    lock: with the bypass left on, gf went on settling and the ring drifted (26.1 ps over the last 10
    cycles at tt against 8.3)."""
    for node in ("vctrl", "xpll.xlpf.nz", REPLICA):
        if node not in state:
            raise spice.SimError(f"the open-loop run's state has no node {node}")
    nodes = dict(state)
    nodes[REPLICA] = state[REPLICA] + vctrl - state["vctrl"]
    nodes.update({"vctrl": vctrl, "xpll.xlpf.nz": vctrl})
    if bias:
        nodes.update({n: bias[n] for n in ENABLE_DELAY})
    return nodes


def read_state(path):
    """Node voltages from ngspice's wrnodev file ('.ic v(node) = volts' a line, after '*' comment
    lines). Branch and device internal nodes (names with '#') are left out; any other line is an
    error."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise spice.SimError(f"missing state file {path}")
    state = {}
    for k, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        m = STATE_LINE.fullmatch(line.strip())
        if not m:
            raise spice.SimError(f"{path} line {k}: not an .ic line: {line!r}")
        name = m.group(1).lower()
        try:
            value = float(m.group(2))
        except ValueError:
            value = np.nan
        if not np.isfinite(value):
            raise spice.SimError(f"{path} line {k}: {name} has no finite value")
        if "#" not in name:
            state[name] = value
    if not state:
        raise spice.SimError(f"{path} holds no node voltage")
    return state


def loop_case(band, start, t_stop, ref_edges=(), pump_on_at=None):
    """The include of the whole loop on transistors: the corner header, the merged cells from the run
    folder (merged_cells), the loop's wiring, the stop and step, the lock's bits (code_params) and the
    node voltages in start. With pump_on_at (when the detector's enable rises, as the logic raises
    pump_en once the band is placed) it goes with STEP_DECK and holds the reference's edges; else with
    OPEN_DECK, whose run ends by writing its own state (state.ic)."""
    hdr, _ = spice.corner_files()
    lines = ["* Generated by benches/loop.py (loop_case)", f".include {hdr}", f".include {vcochar.CELLS}",
             f".include {ROOT}/blocks/akerin_pll.sp", f".param tstop={t_stop:.4e} tmax={T_MAX:g}",
             code_params(band)]
    if pump_on_at is not None:
        lines.append(f".param ton={pump_on_at:.4e}")
        lines.append("* reference edges from the step")
        vdd = float(spice.corner_param("vdd"))
        lines.append(f"Vref ref_s 0 PWL({ref_pwl(ref_edges, t_stop, vdd)})")
    lines.append("* node voltages at the start")
    lines += pumpchar.ic_lines({n: v for n, v in start.items() if n != "vdd"})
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


def run_cycles(errors):
    """Reference cycles of the transistor run from the step: the model's settled cycle (settled_index),
    MARGIN_CYCLES and the LAST cycles the lock figures take."""
    return settled_index(errors) + MARGIN_CYCLES + LAST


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


def transistor_step(fig, t_placed, tol=EDGE):
    """(time, size) in s of the step the transistor run took (analyse), for the model's run of the same
    step: the run's first reference edge, which must lie within tol of the stepped edge placed at
    t_placed, and the phase error read at that edge, which must be positive (fb late) and under half
    a reference period."""
    ref = np.asarray(fig["ref_edges"], float)
    if ref.size == 0 or not np.isfinite(ref[0]) or not abs(ref[0] - t_placed) <= tol:
        first = f"{ref[0] * 1e9:.4f} ns" if ref.size else "none"
        raise ValueError(f"the run's first reference edge ({first}) is not the step placed at "
                         f"{t_placed * 1e9:.4f} ns")
    t_err, err = np.asarray(fig["error_edges"], float), np.asarray(fig["errors"], float)
    at = np.nonzero(np.abs(t_err - ref[0]) <= tol)[0]
    if at.size != 1 or t_err.size != err.size:
        raise ValueError(f"no single phase error at the stepped reference edge ({at.size} found)")
    step = float(err[at[0]])
    if not 0 < step < TREF / 2:
        raise ValueError(f"the transistors read {step * 1e12:g} ps at the step, outside 0 to half a period")
    return float(ref[0]), step


def step_times(fb_edges, t_resume, period, step, period_open=None, earliest=ENABLE_FIRST):
    """(detector enable, first stepped reference edge) of the step run, in its own time from t_resume
    of the open-loop run whose fb rising edges are given. The free fb edges go on from the last one
    at period_open (the open-loop ring's own fb period; period when None) up to t_resume and at
    period after it; the reference edge falls step (s) before one of them, with the enable no sooner
    than earliest, at least ENABLE_GAP after the fb edge before it and ENABLE_GAP before the
    reference edge."""
    fb = np.asarray(fb_edges, float) - t_resume
    period_open = period if period_open is None else period_open
    if fb.size == 0 or not np.all(np.isfinite(fb)) or fb[-1] > 0:
        raise ValueError("the open-loop run has no fb edge before the step run's start")
    if not 0 < step < period / 2:
        raise ValueError(f"a step of {step * 1e12:g} ps does not fit in half of a {period * 1e9:g} ns period")
    if not period_open > -fb[-1]:
        raise ValueError(f"the last fb edge lies {-fb[-1] * 1e9:g} ns before the step run's start, "
                         f"over the open-loop period")

    # free fb edges: the open-loop cycle finishes at period
    def free(k):
        return fb[-1] if k == 0 else (1 + fb[-1] / period_open + k - 1) * period

    for k in range(1, 4):
        before, t_ref = free(k - 1), free(k) - step
        t_on = max(earliest, before + ENABLE_GAP, t_ref - TREF / 2)
        if t_ref - t_on >= ENABLE_GAP:
            return t_on, t_ref
    raise ValueError(f"no fb edge leaves room for the enable at a {period * 1e9:g} ns period")


def open_loop_drift(f_open, n=N_LOOP):
    """How far the open-loop fb edges move ahead of the reference a cycle (s): positive for a ring
    running fast, which a dead pump would show as a phase error falling by that much each cycle."""
    if not np.isfinite(f_open) or f_open <= 0:
        raise ValueError(f"no open-loop frequency to take the drift from: {f_open!r}")
    return TREF - n / f_open


def pump_off_drift(tab, t_from, t_on, vdd, window=DRIFT_WINDOW):
    """(drift a cycle in s, ring frequency in Hz) of the step run with the pump still off, from the
    ring's mean frequency between t_from and the detector's enable at t_on (open_loop_drift). A
    stretch shorter than window, or a run that ends before t_on, is an error."""
    t = np.asarray(tab["time"], float)
    if not t_on - t_from >= window:
        raise ValueError(f"the pump is off for {(t_on - t_from) * 1e9:.3f} ns from {t_from * 1e9:.3f} ns, "
                         f"under the {window * 1e9:.3f} ns the drift needs")
    if t.size == 0 or not t[-1] >= t_on:
        raise ValueError(f"the run ends before the detector's enable at {t_on * 1e9:.3f} ns")
    f = measure.frequency(t, tab["v(ck)"], vdd / 2, t_from, t_on)
    return open_loop_drift(f), f


def check_correction(errors, drift, where="", cycles=CORRECTION_CYCLES):
    """Stop unless the step run corrects its step: fb late at the step (positive), earlier on the next
    cycle, smaller in size at the run's end, and brought in over the first cycles by more than the
    ring's own drift from the same start with the pump off (pump_off_drift) would have moved it."""
    e = np.asarray(errors, float)
    if e.size < cycles + 1 or not np.all(np.isfinite(e)):
        raise ValueError(f"fewer than {cycles + 1} finite phase errors to judge the correction by")
    if not np.isfinite(drift):
        raise ValueError(f"the open-loop drift {drift!r} is not a number")
    if not (e[0] > 0 and e[1] < e[0] and abs(e[-1]) < e[0]):
        raise Stop(f"the step is not corrected: {e[0] * 1e12:+.1f} ps at the step, {e[1] * 1e12:+.1f} ps "
                   f"a cycle later, {e[-1] * 1e12:+.1f} ps at the end; {where}")
    corrected, drifted = e[0] - e[cycles], cycles * drift
    if not corrected > drifted:
        raise Stop(f"the step is not told from drift: {corrected * 1e12:.1f} ps corrected over the first "
                   f"{cycles} cycles, where the ring drifts {drifted * 1e12:+.1f} ps with the pump off; {where}")
    return e


def static_error(errors, n=LAST):
    """(mean, largest |error|) over the last n cycles of a settled run, in s."""
    e = np.asarray(errors, float)
    if e.size < n or not np.all(np.isfinite(e[-n:])):
        raise ValueError(f"{e.size} phase errors, fewer than the {n} a static error needs")
    return float(np.mean(e[-n:])), float(np.max(np.abs(e[-n:])))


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
    print(f"# divider on transistors at {f_div:.3f} GHz (the table's highest + 10%), N = 12..16, "
          f"{DIVIDER_PERIODS} fb periods each", flush=True)
    div = divchar.characterise(f_div, periods=DIVIDER_PERIODS, max_step=blockfit.DIVIDER_MAX_STEP_S)
    div_err = divchar.count_error(div["counts"])
    div_src = f"divider open loop at {corner}, N = 12..16, {f_div:.3f} GHz"
    print(f"# divider: worst count error {div_err} over {sum(map(len, div['counts'].values()))} intervals, "
          f"fb {div['fb_delay_ps']:.1f} ps after its ring edge", flush=True)
    params, sources, extra = blockfit.fit(table, divider_run=div, divider_source=f"{div_src} (schematic)")
    blockfit.report(params, sources, extra)

    # model cold start at N = 16: band and lock point
    cold = model_bench.cold(table, params, N_LOOP)
    band, vctrl0 = int(cold["band"]), float(cold["vctrl_lock_v"])
    print(f"# model cold start at {corner}: band {band}, lock vctrl {vctrl0:.4f} V, "
          f"lock time {cold['lock_time_us']:.3f} us", flush=True)

    # Read the cells with their identical parallel units merged in every transistor run below.
    _, net = spice.corner_files()
    cells = merged_cells(net)

    # settle the bias, detector and pump alone: the bias's own start takes 30 to 40 ns
    bias, d_bias = settled_state(vdd, vctrl0, cells)
    print(f"# bias, detector and pump settled alone at {corner}: {len(bias)} nodes; {d_bias}", flush=True)

    # Run the loop open at the model's lock point: the frequency error moves the start voltage over
    # the table's slope, and the run's last state, with vctrl moved there, starts the step run. The
    # ring's start kicks vctrl by about 1 mV, which C1 takes back over a few ns, so the correction
    # starts from the window's own mean vctrl.
    start = start_nodes(check_start(vctrl0), bias, vdd)
    d_open, _ = spice.run(pumpchar.read_deck(OPEN_DECK), "loop_open",
                          inputs={"case.inc": loop_case(band, start, PRE_STOP), **cells})
    pre = spice.read_table(d_open / "tr.txt", ["time", "v(fb)", "v(ck)", "v(vctrl)"])
    tp = pre["time"]
    f_meas = measure.frequency(tp, pre["v(ck)"], half, PRE_STOP - PRE_WINDOW, PRE_STOP)
    v_meas = float(np.mean(pre["v(vctrl)"][tp > PRE_STOP - PRE_WINDOW]))
    f_err = check_open_loop(f_meas, f_target)
    v_start = check_start(v_meas + (f_target - f_meas) / kvco_hz_per_v(table, band, v_meas))
    state = read_state(d_open / "state.ic")
    print(f"# open-loop run on transistors at {corner}: vctrl {v_meas:.4f} V, f {f_meas / 1e9:.4f} GHz "
          f"({100 * f_err:+.3f}%), start moved to {v_start:.4f} V; {len(state)} nodes at "
          f"{tp[-1] * 1e9:.1f} ns; {d_open}", flush=True)

    # Run the model through the nominal step to its static error. The cycle from which its error stays
    # within SETTLED_PS, a margin and LAST cycles size the transistor run.
    sizing = model.step(table, params, band=band, vctrl0=vctrl0, ratio=N_LOOP, step_ps=STEP_PS,
                        t_stop=SETTLING_STOP, name="model_step_sizing")
    n_cycles = run_cycles(sizing["phase_error"])
    k_md = settled_index(sizing["phase_error"])
    print(f"# model sizing run {sizing['run']} ({STEP_PS:g} ps, {len(sizing['phase_error'])} cycles): within "
          f"{SETTLED_PS:g} ps from cycle {k_md}", flush=True)

    # Place the step: the pump held off up to the enable, then the step and n_cycles from it.
    fb_open = measure.crossings(tp, pre["v(fb)"], half, "rise")
    t_on, t0 = step_times(fb_open, tp[-1], N_LOOP / f_target, STEP_PS * 1e-12, N_LOOP / f_meas,
                          earliest=DRIFT_FROM + DRIFT_WINDOW)
    edges = t0 + TREF * np.arange(n_cycles)
    t_stop = edges[-1] + TAIL
    print(f"# transistor run: pump off to {t_on * 1e9:.2f} ns, step at {t0 * 1e9:.2f} ns, "
          f"{n_cycles} reference cycles ({k_md} + {MARGIN_CYCLES} + {LAST}), {t_stop * 1e9:.1f} ns", flush=True)

    # step the reference on transistors, resumed from the open-loop state, until settled
    start_tr = resume_nodes(state, v_start, bias)
    case = loop_case(band, start_tr, t_stop, edges, pump_on_at=t_on)
    d, _ = spice.run(pumpchar.read_deck(STEP_DECK), "loop_tr", inputs={"case.inc": case, **cells})
    tr = spice.read_table(d / "tr.txt", ["time", "v(ref)", "v(fb)", "v(ck)", "v(vctrl)", "i(Vdd)"])
    fig = analyse(tr, vdd)
    t_step, step = transistor_step(fig, t0)
    err_tr = cycles_from_step(fig["error_edges"], fig["errors"], t_step, n_cycles)

    # Judge the correction against the drift with the pump off. The open-loop run sits at the model's
    # lock point, which the ring table's chord between its levels can put 0.6% off the ring, so only
    # the step run's own start gives the drift a dead pump would show.
    drift, f_off = pump_off_drift(tr, DRIFT_FROM, t_on, vdd)
    corrected = err_tr[0] - err_tr[CORRECTION_CYCLES]
    print(f"# pump off from {DRIFT_FROM * 1e9:g} to {t_on * 1e9:.2f} ns: f {f_off / 1e9:.4f} GHz "
          f"({100 * (f_off / f_target - 1):+.3f}%), the ring drifts {drift * 1e12:+.2f} ps a cycle "
          f"({CORRECTION_CYCLES * drift * 1e12:+.1f} ps over {CORRECTION_CYCLES}); the step corrected by "
          f"{corrected * 1e12:.1f} ps over the first {CORRECTION_CYCLES} cycles", flush=True)
    check_correction(err_tr, drift, f"see {d}")

    # Rerun the model at the step the transistors took, and compare the two cycle by cycle. The ring
    # drifts while the pump is off, so the transistors' step lands a few ps off the nominal one. A 1 ps
    # largest step keeps the model's cycle errors within about 0.3 ps rms of a smooth fit, as the
    # transistors' are; at the default 4 ps they scatter by about 1 ps.
    step_ps = step * 1e12
    stepped = model.step(table, params, band=band, vctrl0=vctrl0, ratio=N_LOOP, step_ps=step_ps,
                         t_stop=SETTLING_STOP, name="model_step", t_max=AGREEMENT_T_MAX)
    err_md = cycles_from_step(stepped["t"], stepped["phase_error"], stepped["t_step"], n_cycles)
    nominal = cycles_from_step(sizing["t"], sizing["phase_error"], sizing["t_step"], 1)
    agree = measure.agreement_pct(err_md, err_tr)
    mean_md, worst_md = static_error(stepped["phase_error"])
    print(f"# model step run {stepped['run']} ({step_ps:.1f} ps, {len(stepped['phase_error'])} cycles): static "
          f"error {mean_md * 1e12:+.1f} ps (largest {worst_md * 1e12:.1f} ps over the last {LAST} cycles)",
          flush=True)
    print(f"# step read {step_ps:.1f} ps on transistors and {err_md[0] * 1e12:.1f} ps in the model "
          f"({nominal[0] * 1e12:.1f} ps at the nominal {STEP_PS:g} ps); the last {LAST} cycles "
          f"within {fig['phase_error_ps']:.1f} ps on transistors and {np.max(np.abs(err_md[-LAST:])) * 1e12:.1f} "
          f"ps in the model", flush=True)

    src = (f"transistor loop run at {corner} resumed in lock, N = {N_LOOP}, band {band}, {step_ps:.1f} ps "
           f"step, {n_cycles} cycles, {d}")
    spice.figure("phase_error_ps", fig["phase_error_ps"], src + ", last 10 reference cycles (schematic)")
    spice.figure("count_error", float(fig["count_error"]), src + ", last 10 reference cycles (schematic)")
    spice.figure("count_error", float(div_err), f"transistor {div_src} (schematic)")
    spice.figure("power_mw", fig["power_mw"], src + ", mean supply power over the last 10 cycles, 20 fF load "
                 "(schematic)")
    spice.figure("agreement_pct", agree,
                 f"model step run {stepped['run']} of the transistors' {step_ps:.1f} ps step against the "
                 f"transistor loop run at {corner}, {n_cycles} reference cycles from the step (model and "
                 f"schematic)")

    plot_dir = os.environ.get("AKERIN_PLOT_DIR")
    if plot_dir:
        plot(plot_dir, corner, edges, err_tr, stepped, tr["time"], tr["v(vctrl)"], band)


def plot(folder, corner, t_ref, err_tr, model_run, t, vctrl, band):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a, b) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    t_md = (np.asarray(model_run["t"]) - model_run["t_step"]) * 1e9
    a.plot(t_md, np.asarray(model_run["phase_error"]) * 1e12, "-", lw=1.0, color="tab:orange",
           label="model, to the static error")
    a.plot((t_ref - t_ref[0]) * 1e9, err_tr * 1e12, "o", ms=3, color="tab:blue", label="transistors")
    a.axhspan(-30, 30, color="0.9")
    a.set_ylabel("fb - ref (ps)")
    a.legend()
    a.set_title(f"Akerin lock transient, {corner}, N = 16, band {band}, phase step\n"
                f"transistor run loop_tr (schematic), model run model_step (model)", fontsize=10)
    # draw vctrl from its own start: the two runs start at their own lock points
    t_slow = np.asarray(model_run["t_slow"])
    v_md = np.asarray(model_run["vctrl"]) - np.interp(model_run["t_step"], t_slow, model_run["vctrl"])
    b.plot((t_slow - model_run["t_step"]) * 1e9, v_md * 1e3, lw=0.6, color="tab:orange", label="model")
    b.plot((t - t_ref[0]) * 1e9, (vctrl - vctrl[0]) * 1e3, lw=0.6, color="tab:blue", label="transistors")
    b.set_ylabel("vctrl from its start (mV)")
    b.set_xlabel("time from the step (ns)")
    b.legend()
    fig.tight_layout()
    out = pathlib.Path(folder) / "lock_transient.png"
    fig.savefig(out, dpi=90)
    print(f"# plot written: {out}")


if __name__ == "__main__":
    spice.bench_main(main, "loop")
