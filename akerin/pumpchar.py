"""Akerin pump current against vctrl on transistors."""

import numpy as np

from akerin import spice

START_S = 60e-9       # bias start-up, at most 50 ns
# Power-up for a run's starting state: hold high first, so that the bias's gate filter follows its
# amplifier, then low as in the run.
POWERUP_HOLD_S = 100e-9
POWERUP_S = 150e-9
STATE_HOLD_S = 30e-9  # a run from a state: its gate filter follows its amplifier within 15 ns
STEP_S = 10e-9        # the replica loop settles a 50 mV step within 0.3% in about 6 ns
AVERAGE_S = 1.0e-9
TURN_S = 5.0e-9
EDGE_S = 20e-12
MAX_STEP_S = 100e-12
VMID_RATIO = 0.465


def default_levels(vdd):
    """Levels from 50 mV to vdd - 50 mV in 50 mV steps: both compliance edges and the lock range."""
    return np.round(np.arange(0.05, vdd - 0.05 + 1e-9, 0.05), 4)


def pwl(points):
    """ngspice pwl() text from (time, value) pairs."""
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def order(levels, mid):
    """Sweep order of one phase: from the first level at or above mid upward, then from mid downward.

    Starting in the middle keeps the replica loop out of its saturation at the compliance edges
    until the last points of each direction.
    """
    above = [i for i in np.argsort(levels) if levels[i] >= mid]
    below = [i for i in np.argsort(levels)[::-1] if levels[i] < mid]
    return above + below


def schedule(levels, mid):
    """(phase, level index, level start, window start, window end) of every point, and the run's end.

    Phase "up" holds up on, then phase "dn" holds dn on, each sweeping vctrl in order(). Each jump (a
    phase's first level, the first level below mid) gets TURN_S more.
    """
    windows, t = [], START_S
    for phase in ("up", "dn"):
        seq = order(levels, mid)
        for n, i in enumerate(seq):
            jump = n == 0 or (n > 0 and levels[i] < mid <= levels[seq[n - 1]])
            start = t
            t += STEP_S + (TURN_S if jump else 0.0)
            windows.append((phase, i, start, t - AVERAGE_S, t))
    return windows, t


def deck(levels, code, vdd, header, netlist, state=None, powerup=False):
    """The deck text: bias block and pump, up then dn held on, vctrl forced by an ideal source.

    The run powers up from 0 V with uic. With state (node -> V) it starts from those voltages instead:
    the operating point holds every node there (.ic) and solves the devices' internal nodes, and hold is
    high for the first STATE_HOLD_S, so that the bias's gate filter follows the cells' own amplifier.
    powerup ends the run at POWERUP_S and writes every node's voltage there (state.tsv).
    """
    windows, t_end = schedule(levels, VMID_RATIO * vdd)
    hold, rise, start = "0", vdd, ""
    if powerup:
        t_end = POWERUP_S
        hold = pwl([(0, 0), (1e-9, vdd), (POWERUP_HOLD_S, vdd), (POWERUP_HOLD_S + EDGE_S, 0)])
        # Start the bias's enable delay at vdd: its RC (about 200 ns) would still be low at the end.
        start = ".ic v(xbias.den)={vdd}"
    elif state is not None:
        hold, rise = pwl([(0, vdd), (STATE_HOLD_S, vdd), (STATE_HOLD_S + EDGE_S, 0)]), 0.0
        start = "\n".join(f".ic v({n})={v:.6g}" for n, v in sorted(state.items()))
    vc = [(0.0, levels[windows[0][1]])]
    for _, i, t0, _, _ in windows[1:]:
        vc += [(t0, vc[-1][1]), (t0 + EDGE_S, levels[i])]
    turn = next(w[2] for w in windows if w[0] == "dn")
    up = [(0, vdd - rise), (0.2e-9, vdd), (turn, vdd), (turn + EDGE_S, 0)]
    upb = [(0, 0), (turn, 0), (turn + EDGE_S, vdd)]
    dn = [(0, 0), (turn, 0), (turn + EDGE_S, vdd)]
    dnb = [(0, vdd - rise), (0.2e-9, vdd), (turn, vdd), (turn + EDGE_S, 0)]
    bits = "".join(
        f"Vic{k}s ic{k}s 0 pwl(0 {(vdd - rise) * ((code >> k) & 1):.4g} 0.2n {vdd * ((code >> k) & 1):.4g})\n"
        f"Ric{k} ic{k}s icp{k} 1k\nCic{k} icp{k} 0 20f\n"
        for k in range(3))
    text = f"""akerin_cp current against vctrl, code {code}: bias and pump, up then dn held on
.include {header}
.include {netlist}

* supply and static controls
Vdd vdd 0 pwl(0 {vdd - rise:.6g} 1n {vdd})
Vens ens 0 pwl(0 {vdd - rise:.6g} 1n {vdd})
Ren ens en 1k
Cen en 0 20f
Vhold hold 0 {hold}
{bits}
* switch gates, static through 1 kOhm
Vups ups 0 {pwl(up)}
Rup ups up 1k
Cup up 0 20f
Vupbs upbs 0 {pwl(upb)}
Rupb upbs upb 1k
Cupb upb 0 20f
Vdns dns 0 {pwl(dn)}
Rdn dns dn 1k
Cdn dn 0 20f
Vdnbs dnbs 0 {pwl(dnb)}
Rdnb dnbs dnb 1k
Cdnb dnb 0 20f

* blocks
xbias vdd 0 en hold vbn vbp iu_cp iu_vco vmid akerin_bias
xcp vdd 0 up upb dn dnb icp2 icp1 icp0 vbn iu_cp vctrl akerin_cp

* the VCO's input diode as iu_vco sees it
Nvcd iu_vco iu_vco 0 0 nmos_lvt l=40n nfin=16

* vctrl forced: the source's current is the pump's output current
Vvc vctrl 0 {pwl(vc)}

{start}
.options method=trap chgtol=1e-16{" interp" if powerup else ""}
.tran {"5n" if powerup else "1p"} {t_end:.6e} 0 {MAX_STEP_S:.3e}{"" if state is not None else " uic"}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
{"wrdata state.tsv all" if powerup else "wrdata iv.tsv i(Vvc) v(vctrl) v(iu_cp) v(xcp.dump)"}
.endc
.end
"""
    return text, windows


def _window_mean(t, y, t0, t1):
    w = (t >= t0) & (t <= t1)
    if np.count_nonzero(w) < 2:
        raise spice.SimError(f"fewer than 2 samples in [{t0:.3e}, {t1:.3e}]")
    return float(np.trapezoid(y[w], t[w]) / (t[w][-1] - t[w][0]))


def _phase_means(t, y, windows, levels):
    """Window means of y at each level, (with up alone on, with dn alone on)."""
    up = np.full(len(levels), np.nan)
    dn = np.full(len(levels), np.nan)
    for phase, k, _, t0, t1 in windows:
        (up if phase == "up" else dn)[k] = _window_mean(t, y, t0, t1)
    return up, dn


def currents(tab, windows, levels):
    """Up and dn current magnitudes (A) at each level from the run's table."""
    i_up, i_dn = _phase_means(tab["time"], tab["i(Vvc)"], windows, levels)
    return i_up, -i_dn


def last_state(tab):
    """Every node's voltage at a run's last row (internal device nodes and branch currents left out)."""
    state = {}
    for name, values in tab.items():
        if name == "time" or "#" in name or name.startswith("i("):
            continue
        state[name[2:-1] if name.startswith("v(") else name] = float(values[-1])
    missing = [n for n in ("vbn", "iu_cp", "xcp.vpb", "xcp.dump") if n not in state]
    if missing:
        raise spice.SimError(f"the power-up's state has no node {', '.join(missing)}")
    return state


def dump_errors(tab, windows, levels):
    """dump - vctrl (V) at each level with up alone on and with dn alone on, window means."""
    return _phase_means(tab["time"], tab["v(xcp.dump)"] - tab["v(vctrl)"], windows, levels)


def dump_spread(errors):
    """(mean, sigma, largest magnitude, |mean| + 3 sigma) of each column of an (n_seeds, n_points)
    array of dump - vctrl; sigma is the sample deviation. Needs two seeds and finite values."""
    a = np.asarray(errors, dtype=float)
    if a.ndim != 2 or a.shape[0] < 2 or a.shape[1] < 1 or not np.all(np.isfinite(a)):
        raise ValueError(f"need a finite (n_seeds >= 2, n_points) array, have shape {a.shape}")
    return [(float(np.mean(c)), float(np.std(c, ddof=1)), float(np.max(np.abs(c))),
             float(abs(np.mean(c)) + 3.0 * np.std(c, ddof=1))) for c in a.T]


def iv(code=3, levels=None, name=None):
    """Pump up and dn current (positive magnitudes, A) against a forced vctrl at this corner.

    Returns {"vctrl": V, "i_up": A, "i_dn": A, "code": code, "run": folder}.
    """
    if not isinstance(code, (int, np.integer)) or not 0 <= code <= 7:
        raise ValueError(f"code must be an integer 0..7, is {code!r}")
    header, netlist = spice.corner_files()
    text = open(netlist).read().lower()
    for cell in ("akerin_bias", "akerin_cp"):
        if f".subckt {cell}" not in text:
            raise spice.SimError(f"the cell netlist has no {cell}: the pump characterisation needs it")
    vdd = float(spice.corner_param("vdd"))
    levels = default_levels(vdd) if levels is None else np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 1 or not np.all(np.isfinite(levels)):
        raise ValueError(f"levels must be a list of voltages: {levels}")
    if np.any(levels < 0) or np.any(levels > vdd):
        raise ValueError(f"levels must lie in 0..vdd ({vdd} V): {levels}")
    deck_text, windows = deck(levels, int(code), vdd, header, netlist)
    folder, _ = spice.run(deck_text, name or f"pumpchar_code{code}")
    tab = spice.read_table(folder / "iv.tsv", ["time", "i(Vvc)"])
    i_up, i_dn = currents(tab, windows, levels)
    return {"vctrl": levels, "i_up": i_up, "i_dn": i_dn, "code": int(code), "run": folder}


# Mismatch, stimulus and lock offset shared by the pump and detector benches

SIGMA_VT = 0.012


def with_mismatch(net_text, rng, sigma=SIGMA_VT):
    """The cell netlist with a delvtrand drawn for every transistor instance, and the count."""
    lines = net_text.splitlines()
    out, n = [], 0
    for k, ln in enumerate(lines):
        if ln[:1] in ("N", "n") and len(ln.split()) >= 5:
            if k + 1 < len(lines) and lines[k + 1].startswith("+"):
                raise spice.SimError(f"device line continues on the next line, not handled: {ln}")
            if "delvtrand" in ln.lower():
                raise spice.SimError(f"device already carries a delvtrand: {ln}")
            ln = f"{ln} delvtrand={rng.normal(0.0, sigma):.6e}"
            n += 1
        out.append(ln)
    if n == 0:
        raise spice.SimError("no transistor found in the cell netlist")
    return "\n".join(out) + "\n", n


def clock_source(name, node, edges, period, vdd, edge=EDGE_S):
    """A PWL source line for an inverted clock stimulus: falls at each time in edges.

    The inverter after it turns each fall into a rising clock edge; the source rises again half a
    period later, so edges must lie more than half a period apart.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 1 or not np.all(np.isfinite(edges)):
        raise ValueError(f"edges must be a list of finite times: {edges}")
    if edges[0] <= edge or np.any(np.diff(edges) <= period / 2 + 2 * edge):
        raise ValueError("edges must start after the first source edge and lie over half a period apart")
    pts = [(0.0, vdd)]
    for e in edges:
        pts += [(e, vdd), (e + edge, 0.0), (e + period / 2, 0.0), (e + period / 2 + edge, vdd)]
    return f"{name} {node} 0 {pwl(pts)}"


def cycle_charges(t, i, starts):
    """Charge (C) of i over each window (t0, t1) in starts, trapezoid rule with the ends interpolated."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.ndim != 1 or t.size < 2 or t.size != i.size:
        raise ValueError("t and i must be 1-D arrays of equal length, at least 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(i))):
        raise ValueError("t or i holds a non-finite value")
    if np.any(np.diff(t) < 0):
        raise ValueError("time goes backwards")
    out = []
    for a, b in starts:
        if not (t[0] <= a < b <= t[-1]):
            raise ValueError(f"window [{a:.4e}, {b:.4e}] is not inside the run [{t[0]:.4e}, {t[-1]:.4e}]")
        # Keep samples on the window's ends: a step at an end (a repeated time point) then adds nothing.
        inner = (t >= a) & (t <= b)
        tt, ii = t[inner], i[inner]
        if tt.size == 0 or tt[0] > a:
            tt, ii = np.concatenate([[a], tt]), np.concatenate([[np.interp(a, t, i)], ii])
        if tt[-1] < b:
            tt, ii = np.concatenate([tt, [b]]), np.concatenate([ii, [np.interp(b, t, i)]])
        out.append(float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt))))
    return np.array(out)


def zero_offset(offsets, charges, min_slope=0.0):
    """The offset at which the net charge a cycle is zero, piecewise linear through the points.

    The charge must rise with the offset (more up charge as fb lags), on average by at least
    min_slope (C/s, a current). Outside the points the nearest segment is extended. Returns
    (offset, inside) with inside False when extended.
    """
    x = np.asarray(offsets, dtype=float)
    q = np.asarray(charges, dtype=float)
    if x.ndim != 1 or x.size < 2 or x.size != q.size:
        raise ValueError("need at least two offsets with one charge each")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(q))):
        raise ValueError("an offset or a charge is not finite")
    order = np.argsort(x)
    x, q = x[order], q[order]
    if np.any(np.diff(x) <= 0):
        raise ValueError("offsets repeat")
    if np.any(np.diff(q) <= 0):
        raise ValueError(f"the charge does not rise with the offset: {q}")
    slope = (q[-1] - q[0]) / (x[-1] - x[0])
    if slope < min_slope:
        raise ValueError(f"the charge rises by {slope * 1e6:.2f} uA of offset, under {min_slope * 1e6:.2f} uA")
    if q[0] > 0:
        k, inside = 0, False
    elif q[-1] < 0:
        k, inside = x.size - 2, False
    else:
        k, inside = int(np.searchsorted(q, 0.0) - 1), True
        k = max(k, 0)
    return float(x[k] - q[k] * (x[k + 1] - x[k]) / (q[k + 1] - q[k])), inside
