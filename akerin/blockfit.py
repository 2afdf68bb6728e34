"""Akerin block runs and the model's fit."""

import pathlib

import numpy as np

from akerin import divchar, measure, model, pumpchar, spice, vcochar

TREF = model.TREF
EDGE = 20e-12
R_SRC = 1e3
R_CLK = 200.0
T_START = 20e-9
T_CLOCK = 6e-9
# A 10 ps maximum step stalls trap at the detector's edges; the hold run has no fast edge. Both runs
# ramp the supply over 2 ns: at 0.2 ns trap stalls during the bias's start at ss_cold.
T_MAX_DETECTOR = 5e-12
T_MAX_HOLD = 20e-12
T_RAMP = 2e-9
OFFSETS = (0.0, 0.0, 0.0, 60e-12, 60e-12, -60e-12, -60e-12)
HOLD_DWELL = 6e-9
HOLD_AVERAGE = 1e-9
HOLD_STEP = 0.02
ICP_CODE = 3
DIVIDER_GHZ = 5.0
DIVIDER_PERIODS = 5
# fb lands 0.2 ps later than with a 1 ps step; 4 ps loses fb edges at ff_cold
DIVIDER_MAX_STEP_S = 2e-12


def hold_levels(vdd):
    """Forced vctrl of the hold sweep in run order: vmid +- HOLD_STEP/4 and +- HOLD_STEP first (Rout
    and the vmid the path settles to), then further out on alternate sides, the drive at the ends last.
    A level far out saturates the vmid buffer, which then takes longer than a dwell to recover, so the
    levels near vmid never follow one."""
    vm = model.VMID_FRAC * vdd
    return np.round(np.array([vm - HOLD_STEP / 4, vm + HOLD_STEP / 4, vm - HOLD_STEP, vm + HOLD_STEP,
                              vm - 3 * HOLD_STEP, 0.40, 0.20, 0.45, 0.10, 0.60, 0.0]), 4)


def schedule(vdd):
    """Times of both runs: the detector's clock edges (fb at 0, +60 and -60 ps from ref), and the
    hold sweep's levels."""
    ref, fb = [], []
    for k, d in enumerate(OFFSETS):
        t = T_CLOCK + k * TREF
        ref.append(t + max(0.0, -d))
        fb.append(t + max(0.0, d))
    hold = T_START + np.arange(hold_levels(vdd).size) * HOLD_DWELL
    return {"ref": np.array(ref), "fb": np.array(fb), "detector_stop": T_CLOCK + len(OFFSETS) * TREF,
            "hold": hold, "hold_levels": hold_levels(vdd), "hold_stop": hold[-1] + HOLD_DWELL + 0.1e-9,
            "vdd": vdd}


def _pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.5g}" for t, v in points) + ")"


def _clock(edges, t_stop, vdd):
    pts = [(0.0, 0.0)]
    for t in edges:
        for ta, va in ((t - EDGE / 2, 0.0), (t + EDGE / 2, vdd),
                       (t + TREF / 2 - EDGE / 2, vdd), (t + TREF / 2 + EDGE / 2, 0.0)):
            if pts[-1][0] < ta < t_stop:
                pts.append((ta, va))
    return _pwl(pts)


def _stairs(rest, slots, levels, dwell):
    pts = [(0.0, rest)]
    for t, v in zip(slots, levels):
        pts += [(t, pts[-1][1]), (t + EDGE, v)]
    end = slots[-1] + dwell
    pts += [(end, levels[-1]), (end + EDGE, rest)]
    return _pwl(pts)


def _header(title, header, netlist, vdd, statics):
    lines = [f"* {title}", f".include {header}", f".include {netlist}", f"Vdd vdd 0 pwl(0 0 {T_RAMP:g} {vdd:.4g})"]
    # Static controls behind their source impedance, each with 20 fF of wire: a gate-only node behind
    # 1 kOhm makes trap ring and stall the time step.
    for name, level in statics.items():
        text = level if isinstance(level, str) else f"pwl(0 0 {T_RAMP:g} {level * vdd:.4g})"
        lines += [f"V{name} {name}_s 0 {text}", f"R{name} {name}_s {name} {R_SRC:g}", f"Cw{name} {name} 0 20f"]
    return lines


def _code():
    return {"icp2": (ICP_CODE >> 2) & 1, "icp1": (ICP_CODE >> 1) & 1, "icp0": ICP_CODE & 1}


def _tail(t_stop, t_max, table, vectors):
    return [".options method=trap", f".tran 1p {t_stop:.6e} 0 {t_max:g} uic", ".control",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=9", "run",
            f"wrdata {table} {vectors}", ".endc", ".end"]


def detector_deck(header, netlist, vdd):
    """Bias, detector and the pump it drives (vctrl held at vmid); clocks through 200 Ohm."""
    s = schedule(vdd)
    lines = _header("Akerin block fit: detector loaded by the pump", header, netlist, vdd,
                    {"en": 1, "hold": 1, "pump_en": 1, **_code()})
    lines += [
        f"Vref ref_s 0 {_clock(s['ref'], s['detector_stop'], vdd)}",
        f"Rref ref_s ref {R_CLK:g}",
        "Cwref ref 0 20f",
        f"Vfb fb_s 0 {_clock(s['fb'], s['detector_stop'], vdd)}",
        f"Rfb fb_s fb {R_CLK:g}",
        "Cwfb fb 0 20f",
        "xbias vdd 0 en hold vbn vbp iu_cp iu_vco vmid akerin_bias",
        "* the VCO's input diode as iu_vco's load",
        "Nvd iu_vco iu_vco 0 0 nmos_lvt l=40n nfin=8",
        "xpfd vdd 0 ref fb pump_en up upb dn dnb akerin_pfd",
        "xcp vdd 0 up upb dn dnb icp2 icp1 icp0 vbn iu_cp vctrl akerin_cp",
        f"Vctrl vctrl 0 {model.VMID_FRAC * vdd:.4g}",
    ]
    lines += _tail(s["detector_stop"], T_MAX_DETECTOR, "detector.txt", "v(ref) v(fb) v(up) v(dn)")
    return "\n".join(lines) + "\n"


def hold_deck(header, netlist, vdd):
    """Bias and the filter's hold path over a forced vctrl, with an ammeter between the vmid buffer and
    the hold gate."""
    s = schedule(vdd)
    lines = _header("Akerin block fit: the hold path", header, netlist, vdd, {"en": 1, "hold": 1, "holdb": 0})
    lines += [
        "xbias vdd 0 en hold vbn vbp iu_cp iu_vco vmid_b akerin_bias",
        "* the pump's and the VCO's input diodes as the bias outputs' loads",
        "Ncpd iu_cp iu_cp 0 0 nmos_lvt l=40n nfin=4",
        "Nvd iu_vco iu_vco 0 0 nmos_lvt l=40n nfin=8",
        "* ammeter between the vmid buffer and the hold gate",
        "Vm vmid_b vmid 0",
        "xlpf vdd 0 vh vmid hold holdb akerin_lpf",
        f"Vh vh 0 {_stairs(model.VMID_FRAC * vdd, s['hold'], s['hold_levels'], HOLD_DWELL)}",
    ]
    lines += _tail(s["hold_stop"], T_MAX_HOLD, "hold.txt", "i(Vm)")
    return "\n".join(lines) + "\n"


def _window_mean(t, y, t0, t1):
    w = (t >= t0) & (t <= t1)
    if np.count_nonzero(w) < 2:
        raise ValueError(f"no samples in [{t0 * 1e9:.3f}, {t1 * 1e9:.3f}] ns")
    return float(np.trapezoid(y[w], t[w]) / (t[w][-1] - t[w][0]))


def _after(edges, t, limit):
    """The first edge in [t, t + limit), or ValueError."""
    k = np.searchsorted(edges, t)
    if k >= edges.size or edges[k] - t >= limit:
        raise ValueError(f"no edge within {limit * 1e12:.0f} ps after {t * 1e9:.3f} ns")
    return float(edges[k])


def detector(tab, vdd, s):
    """Detector timing: ref-to-up and fb-to-dn delays (50% points), the up and dn pulse width with
    coincident edges, and the 20-80% rise time of up and dn."""
    t, half = tab["time"], vdd / 2
    ref = measure.crossings(t, tab["v(ref)"], half, "rise")
    fb = measure.crossings(t, tab["v(fb)"], half, "rise")
    out = {}
    for name, clk in (("up", ref), ("dn", fb)):
        v = tab[f"v({name})"]
        rise = measure.crossings(t, v, half, "rise")
        fall = measure.crossings(t, v, half, "fall")
        lo = measure.crossings(t, v, 0.2 * vdd, "rise")
        hi = measure.crossings(t, v, 0.8 * vdd, "rise")
        if clk.size != len(OFFSETS):
            raise ValueError(f"{clk.size} clock edges in the detector run, {len(OFFSETS)} expected")
        r = np.array([_after(rise, c, 0.5e-9) for c in clk])
        f = np.array([_after(fall, x, 1.0e-9) for x in r])
        r20 = np.array([_after(lo, c, 0.5e-9) for c in clk])
        r80 = np.array([_after(hi, x, 0.2e-9) for x in r20])
        same = np.array(OFFSETS) == 0
        out[f"t_{name}"] = float(np.median(r - clk))
        out[f"width_{name}"] = float(np.mean(f[same] - r[same]))
        out[f"rise_{name}"] = float(np.mean(r80 - r20))
    out["skew"] = out["t_dn"] - out["t_up"]
    return out


def hold(tab, s):
    """The hold path's current into vctrl at each forced level (A, positive = sourcing)."""
    t, i = tab["time"], tab["i(Vm)"]
    return np.array([_window_mean(t, i, a + HOLD_DWELL - HOLD_AVERAGE, a + HOLD_DWELL) for a in s["hold"]])


def pump(code=ICP_CODE):
    """Up and down current against vctrl (akerin.pumpchar), checked: both flow at vmid."""
    res = pumpchar.iv(code=code)
    vm = model.VMID_FRAC * float(spice.corner_param("vdd"))
    for name in ("i_up", "i_dn"):
        at_mid = float(np.interp(vm, res["vctrl"], res[name]))
        if not at_mid > 1e-6:
            raise ValueError(f"pump {name} at vmid is {at_mid * 1e6:.2f} uA: a dead pump or a wrong sign")
    return res


def fit_hold(levels, current):
    """The hold path as the model takes it: its current against vctrl (the pwl table itself), with
    Rout from the two levels next to vmid, the vmid it settles to, and the drive at the ends."""
    v = np.asarray(levels, float)
    i = np.asarray(current, float)
    if v.size != i.size or v.size < 4 or not np.all(np.isfinite(i)):
        raise ValueError("the hold fit takes levels with one finite current each")
    order = np.argsort(v)
    v, i = v[order], i[order]
    if np.any(np.diff(v) <= 0):
        raise ValueError("the hold levels repeat")
    k = int(np.nonzero(i > 0)[0][-1]) if np.any(i > 0) else -1
    if k < 0 or k + 1 >= v.size or not i[k + 1] < 0:
        raise ValueError(f"the hold path does not both source and sink: {np.round(i * 1e6, 2)} uA")
    r = (v[k + 1] - v[k]) / (i[k] - i[k + 1])
    vmid = v[k] + i[k] * r
    return {"hold": {"vctrl": v, "i": i}, "r_hold": float(r), "vmid_hold": float(vmid),
            "i_hold_src": float(i[0]), "i_hold_snk": float(-i[-1])}


def fit_detector(det):
    """Model delays from the detector's timing: the flops' clock-to-output delays t_up, t_dn (50% point
    less half the edge), the reset delay that gives the measured pulse width, and the edge time."""
    t_edge = 0.5 * (det["rise_up"] + det["rise_dn"]) / 0.6
    t_up = det["t_up"] - t_edge / 2
    t_dn = det["t_dn"] - t_edge / 2
    width = 0.5 * (det["width_up"] + det["width_dn"])
    # width = t_rst + the clear delay (mean of t_up and t_dn) + 2 ps of gate delays in the deck
    t_rst = width - 0.5 * (t_up + t_dn) - 2e-12
    if not t_rst > 1e-12:
        raise ValueError(f"the detector's pulse ({width * 1e12:.1f} ps) is shorter than its delays")
    return {"t_up": float(t_up), "t_dn": float(t_dn), "t_rst": float(t_rst), "t_edge": float(t_edge),
            "t_on": float(width)}


def run_blocks():
    """Run the detector and the hold decks at this corner; return (detector table, hold table,
    schedule, folders)."""
    header, netlist = spice.corner_files()
    vdd = float(spice.corner_param("vdd"))
    d_det, _ = spice.run(detector_deck(header, netlist, vdd), "blockfit_detector")
    det = spice.read_table(d_det / "detector.txt", ["time", "v(ref)", "v(fb)", "v(up)", "v(dn)"])
    d_hold, _ = spice.run(hold_deck(header, netlist, vdd), "blockfit_hold")
    hld = spice.read_table(d_hold / "hold.txt", ["time", "i(Vm)"])
    return det, hld, schedule(vdd), (d_det, d_hold)


# filter

def filter_deck(header, netlist, vdd):
    """The filter alone with its hold gate off: admittance at vctrl from an AC run."""
    vm = model.VMID_FRAC * vdd
    return "\n".join([
        "* Akerin filter: admittance at vctrl, hold gate off",
        f".include {header}",
        f".include {netlist}",
        f"Vhold hold_s 0 0",
        f"Rhold hold_s hold {R_SRC:g}",
        f"Vholdb holdb_s 0 {vdd:.4g}",
        f"Rholdb holdb_s holdb {R_SRC:g}",
        f"Vdd vdd 0 {vdd:.4g}",
        f"Vmid vmid 0 {vm:.4g}",
        f"Vac vh 0 dc {vm:.4g} ac 1",
        "xlpf vdd 0 vh vmid hold holdb akerin_lpf",
        ".ac dec 10 1k 10g",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "run",
        "let yr = -real(i(Vac))",
        "let yi = -imag(i(Vac))",
        "wrdata ac.txt yr yi",
        ".endc",
        ".end",
    ]) + "\n"


def fit_filter(f, y_re, y_im):
    """R, C1, C2 of a series R-C1 with C2 across it, from its admittance Y(f).

    Im(Y)/w at the lowest frequency gives C1 + C2, at the highest C2, and Re(Y) there 1/R; the fitted
    network must then match |Y| within 2% at every frequency.
    """
    f = np.asarray(f, float)
    y = np.asarray(y_re, float) + 1j * np.asarray(y_im, float)
    if f.size < 10 or y.size != f.size or np.any(np.diff(f) <= 0):
        raise ValueError("the filter's admittance needs at least 10 ascending frequencies")
    w = 2 * np.pi * f
    s0, s1 = 1j * w[0], 1j * w[-1]
    c2 = y[-1].imag / w[-1]
    c1 = y[0].imag / w[0] - c2
    r = 1.0 / y[-1].real if y[-1].real > 0 else -1.0
    for _ in range(8 if c1 > 0 and c2 > 0 and r > 0 else 0):
        c1 = -1.0 / (w[0] * (1.0 / (y[0] - s0 * c2)).imag)
        c2 = (y[-1] - s1 * c1 / (1 + s1 * r * c1)).imag / w[-1]
        r = (1.0 / (y[-1] - s1 * c2)).real
    if not (c1 > 0 and c2 > 0 and r > 0):
        raise ValueError(f"the filter does not fit R + C1 || C2 (R {r:g}, C1 {c1:g}, C2 {c2:g})")
    s = 1j * w
    model_y = s * c2 + s * c1 / (1 + s * r * c1)
    err = float(np.max(np.abs(np.abs(model_y) / np.abs(y) - 1)))
    if err > 0.02:
        raise ValueError(f"the filter's admittance departs {100 * err:.1f}% from R + C1 || C2")
    return {"r": float(r), "c1": float(c1), "c2": float(c2), "error": err}


def run_filter(name="blockfit_filter"):
    header, netlist = spice.corner_files()
    vdd = float(spice.corner_param("vdd"))
    d, _ = spice.run(filter_deck(header, netlist, vdd), name)
    tab = spice.read_table(d / "ac.txt", ["frequency", "yr", "yi"])
    return fit_filter(tab["frequency"], tab["yr"], tab["yi"]), d


# V-to-I pole

def step_tau(edges, t_step, f_before, f_after):
    """Time constant of a first-order frequency step, from the ring's rising edges around it.

    Each period between adjacent edges reads the mean frequency over it. For f(t) = f_after -
    (f_after - f_before) exp(-(t - t_step)/tau) the mean fraction of the change still to come over a
    period [a, b] is (max(0, t_step - a) + tau (exp(-max(0, a - t_step)/tau) - exp(-(b - t_step)/tau)))
    / (b - a). Every period that ends after t_step is fitted by a log-spaced search of tau over 1 ps to
    5 ns; a best fit at either end of that range is no fit.
    """
    e = np.asarray(edges, float)
    a, b = e[:-1], e[1:]
    use = b > t_step
    if np.count_nonzero(use) < 3 or f_after == f_before:
        raise ValueError("a frequency step needs a change and at least 3 periods ending after it")
    a, b = a[use], b[use]
    left = (f_after - 1.0 / (b - a)) / (f_after - f_before)
    taus = np.logspace(-12, np.log10(5e-9), 2000)[:, None]
    before = np.clip(t_step - a, 0.0, None)
    start = np.clip(a - t_step, 0.0, None)
    pred = (before + taus * (np.exp(-start / taus) - np.exp(-(b - t_step) / taus))) / (b - a)
    k = int(np.argmin(np.sum((pred - left) ** 2, axis=1)))
    if k in (0, taus.size - 1):
        raise ValueError("the step's periods fit no time constant between 1 ps and 5 ns")
    return float(taus[k, 0])


def vtoi_tau(table):
    """The V-to-I pole from the ring table's run: each step of vctrl inside a band, fitted by step_tau
    on the ring's edges (the run's waveform ck.tsv). Returns the median and the list."""
    path = pathlib.Path(table["run"]) / "ck.tsv"
    tab = spice.read_table(path, ["time", "v(ck)"])
    edges = measure.crossings(tab["time"], tab["v(ck)"], float(table["vdd"]) / 2, "rise")
    bands = list(table.get("bands", vcochar.BANDS))
    steps, _ = vcochar.schedule(np.asarray(table["vctrl"], float), bands)
    f = np.asarray(table["f_ghz"], float) * 1e9
    taus = []
    for (b0, i0, _, _, _), (b1, i1, t0, _, m1) in zip(steps[:-1], steps[1:]):
        if b0 != b1:
            continue
        row = bands.index(b1)
        inside = edges[(edges > t0 - 1e-9) & (edges < m1)]
        taus.append(step_tau(inside, t0 + vcochar.EDGE_S / 2, f[row, i0], f[row, i1]))
    if not taus:
        raise ValueError("the ring table holds no step of vctrl inside a band")
    return float(np.median(taus)), taus


# fit

def divider_delay(counts_run=None):
    """fb delay after its ring edge (s): from a divider run given, else a short one at N = 16, 5 GHz."""
    if counts_run is None:
        counts_run = divchar.characterise(DIVIDER_GHZ, ratios=(16,), periods=DIVIDER_PERIODS,
                                          name="blockfit_divider", max_step=DIVIDER_MAX_STEP_S)
    return counts_run["fb_delay_ps"] * 1e-12, counts_run


def fit(table, divider_run=None, divider_source=None, log=print):
    """Every model parameter from block runs at this corner. Returns (params, sources, runs)."""
    corner = spice.corner_param("corner", "?")
    c = model.corner_values(None)
    log(f"# fit: detector and hold runs at {corner}", flush=True)
    tab_det, tab_hold, s, (d_det, d_hold) = run_blocks()
    det = detector(tab_det, c["vdd"], s)
    hld = fit_hold(s["hold_levels"], hold(tab_hold, s))
    log(f"# fit: pump run at {corner}, code {ICP_CODE}", flush=True)
    pmp = pump()
    log(f"# fit: filter AC run at {corner}", flush=True)
    flt, d_filter = run_filter()
    log(f"# fit: V-to-I pole from the ring table's steps ({table['run']})", flush=True)
    tau, taus = vtoi_tau(table)
    if divider_run is None:
        log(f"# fit: divider run at {corner}, N = 16, {DIVIDER_GHZ:g} GHz", flush=True)
    t_div, div = divider_delay(divider_run)
    dfit = fit_detector(det)
    params = dict(c, r=flt["r"], c1=flt["c1"], c2=flt["c2"], pump=pmp, t_div=t_div, tau_vi=tau,
                  hold=hld["hold"], vmid_hold=hld["vmid_hold"], **dfit)
    model.check_params(params)
    detect = f"detector run {d_det} (schematic)"
    holds = f"hold run {d_hold} (schematic)"
    sources = {
        "r": f"filter AC run {d_filter} (schematic)", "c1": f"filter AC run {d_filter} (schematic)",
        "c2": f"filter AC run {d_filter} (schematic)",
        "pump": f"pump run {pmp['run']} (schematic, akerin.pumpchar)",
        "t_up": detect, "t_dn": detect, "t_rst": detect, "t_edge": detect, "t_on": detect,
        "hold": holds, "vmid_hold": holds,
        "tau_vi": f"ring table run {table['run']} (schematic), median of {len(taus)} steps",
        "t_div": divider_source or f"divider run at N = 16, {DIVIDER_GHZ:g} GHz (schematic)",
    }
    extra = {"detector": det, "hold": hld, "filter": flt, "taus": taus, "divider": div}
    return params, sources, extra


def report(params, sources, extra, log=print):
    """Print each fitted parameter with its source run, as notes."""
    p = params
    vm = model.VMID_FRAC * p["vdd"]
    rows = [
        ("r", f"{p['r'] / 1e3:.4g} kOhm"), ("c1", f"{p['c1'] * 1e12:.4g} pF"),
        ("c2", f"{p['c2'] * 1e12:.4g} pF"),
        ("pump", f"up {np.interp(vm, p['pump']['vctrl'], p['pump']['i_up']) * 1e6:.2f} uA, "
                 f"dn {np.interp(vm, p['pump']['vctrl'], p['pump']['i_dn']) * 1e6:.2f} uA at {vm:.3f} V; "
                 f"up {np.interp(0.45, p['pump']['vctrl'], p['pump']['i_up']) * 1e6:.2f}, "
                 f"dn {np.interp(0.45, p['pump']['vctrl'], p['pump']['i_dn']) * 1e6:.2f} uA at 0.45 V; "
                 f"up {np.interp(0.20, p['pump']['vctrl'], p['pump']['i_up']) * 1e6:.2f}, "
                 f"dn {np.interp(0.20, p['pump']['vctrl'], p['pump']['i_dn']) * 1e6:.2f} uA at 0.20 V"),
        ("t_up", f"{p['t_up'] * 1e12:.2f} ps"), ("t_dn", f"{p['t_dn'] * 1e12:.2f} ps "
                                                         f"(skew {extra['detector']['skew'] * 1e12:+.2f} ps)"),
        ("t_rst", f"{p['t_rst'] * 1e12:.2f} ps (pulse {extra['detector']['width_up'] * 1e12:.1f} ps up, "
                  f"{extra['detector']['width_dn'] * 1e12:.1f} ps dn)"),
        ("t_edge", f"{p['t_edge'] * 1e12:.2f} ps"),
        ("t_on", f"{p['t_on'] * 1e12:.1f} ps (the pump's on time a cycle in lock)"),
        ("hold", f"{extra['hold']['r_hold']:.0f} Ohm about vmid, {extra['hold']['i_hold_src'] * 1e6:.1f} uA "
                 f"sourced at {p['hold']['vctrl'][0]:.2f} V, {extra['hold']['i_hold_snk'] * 1e6:.1f} uA sunk at "
                 f"{p['hold']['vctrl'][-1]:.2f} V ({p['hold']['vctrl'].size} levels)"),
        ("vmid_hold", f"{p['vmid_hold']:.4f} V"),
        ("tau_vi", f"{p['tau_vi'] * 1e12:.0f} ps (steps {min(extra['taus']) * 1e12:.0f}.."
                   f"{max(extra['taus']) * 1e12:.0f} ps)"),
        ("t_div", f"{p['t_div'] * 1e12:.1f} ps"),
    ]
    for key, text in rows:
        log(f"# fit {key} = {text}: {sources[key]}", flush=True)
    log(f"# fit: filter admittance within {extra['filter']['error'] * 100:.2f}% of R + C1 || C2", flush=True)
