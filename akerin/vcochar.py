"""Akerin VCO tuning table on transistors."""

import pathlib

import numpy as np

from akerin import measure as ms
from akerin import spice

BANDS = tuple(range(8))
# Settling after each kind of step. At ss_hot, the slowest corner, the first window after a vctrl step
# read 0.12% slow after 1.3 ns, against a run settled for 6 ns.
SETTLE_S = 2.0e-9       # after a vctrl step of up to 0.15 V upwards
BAND_SETTLE_S = 0.5e-9  # after a band switch at constant vctrl: only the ring moves
# Lower bounds of each band's frequency at 0.20 V over the five corners and their crossings (GHz, 5%
# under the slowest case, ff_cold with every R and C at x1.2 in every band): the windows hold
# WINDOW_PERIODS of these periods, so at least three rising crossings in every case. That crossing runs
# 9 to 17% under ss_cold in bands 4 to 7, so bounds taken from the five corners alone left windows too
# short there.
F_SLOW_GHZ = (1.13, 1.26, 1.43, 1.64, 1.93, 2.32, 2.91, 3.82)
WINDOW_PERIODS = 3.1
# Above 0.20 V each band's lower bound rises by this much a volt. Every table of the corners and the
# crossings stays at least 5% over the bound at each of its levels.
TUNE_SLOPE_PER_V = 1.7
SETTLE_LIMIT = 0.005
START_S = 1.0e-9      # the ring released at t = 0 from its held operating point
# Keep the step at 2 ps for accuracy: trap reads the fast bands slow at longer steps (band 7 at 0.45 V,
# tt: 0.15% at 2.5 ps, 0.43% at 3 ps).
MAX_STEP_S = 2e-12
EDGE_S = 20e-12
# The power-up run parks the ring, so its step can be 150 times the table's. At 300 ps it runs at the
# five corners and the six crossings under the power-up deck's tolerances, and ends with I0 within 1e-5
# and vmid within 0.1 uV of the 50 ps run. The supply ramps over 2 ns because at 0.2 ns trap stalls
# in the bias block's start at ss_cold.
POWERUP_S = 120e-9
TABLE_POWERUP_STEP_S = 300e-12
POWERUP_RAMP_S = 2e-9
POWERUP_TAIL_S = 30e-9  # the bias must be flat over this last stretch of the power-up
BIAS_DRIFT_I0 = 1e-3    # relative change of I0 over the tail (under 1e-4 at every corner)
BIAS_DRIFT_VMID = 0.5e-3  # change of vmid over the tail (V; 10 uV at most)
# I0 (264 uA at tt) within a factor of 2: the zero-current state gives nA
I0_MIN_A = 132e-6
I0_MAX_A = 528e-6
# The ring table's operating point holds every node where the power-up left it except these and the
# VCO's internal nodes, which it solves with en = 1. The ring stays held where the power-up parked it:
# held at exact rails instead, r5 sat at exactly 0 V under an off Nxr, and the kit's model gave a
# singular matrix at ff_cold.
FREE_NODES = ("en", "iu_b", "iu_vco")
RING_NODES = ("xvco.r1", "xvco.r2", "xvco.r3", "xvco.r4", "xvco.r5")
VMID_RATIO = 0.465


def default_levels(vdd):
    """The coarse table: the lock range's ends and vmid."""
    return np.array([0.20, VMID_RATIO * vdd, 0.45])


def window_s(band, vctrl=0.20, slow=1.0):
    """Measurement window of a band at a vctrl (s): WINDOW_PERIODS periods of its lower bound, divided
    by slow (a seeded ring may run slower than every corner's nominal one)."""
    gain = 1.0 + TUNE_SLOPE_PER_V * max(0.0, vctrl - 0.20)
    return WINDOW_PERIODS / (F_SLOW_GHZ[band] / slow * gain * 1e9)


def schedule(levels, bands=BANDS, slow=1.0):
    """Start and measurement window of each (band, level) step, in run order.

    The levels (ascending) run in turn, outermost, and the bands snake through each level (forward
    at even positions in the level list, backward at odd ones), so every band switch is to the band
    next in the list at constant vctrl and vctrl steps up once a level.
    """
    steps = []
    t = START_S
    for i in range(len(levels)):
        seq = list(bands) if i % 2 == 0 else list(bands)[::-1]
        for k, b in enumerate(seq):
            if k > 0:
                settle = BAND_SETTLE_S
            else:
                settle = SETTLE_S if i > 0 else 0.0
            m1 = t + settle + window_s(b, levels[i], slow)
            steps.append((b, i, t, t + settle, m1))
            t = m1
    return steps, t


TABLE_DECK = spice.ROOT / "benches" / "vco_table.sp"
POWERUP_DECK = spice.ROOT / "benches" / "vco_powerup.sp"
# the selector's ck stage in bypass, with its devices' names, sizes and nets
SELECTOR_CK = spice.ROOT / "benches" / "selector_ck.sp"
# the cell netlist's copy in each run folder, units merged
CELLS = "cells.spice"

PRESCALER_STAND_IN = """\
* stand-in for the prescaler's clock input: a kit INVx1-sized inverter (3/3 fins)
.subckt akerin_prescaler vdd vss ck mc p
Nlp1 p ck vss vss nmos_lvt l=20n nfin=3
Nlp2 p ck vdd vdd pmos_lvt l=20n nfin=3
.ends akerin_prescaler"""
SELECTOR_STAND_IN = """\
* stand-in for the selector's ck input: a kit INVx1-sized inverter (3/3 fins)
.subckt akerin_selector_ck vdd vss ck
Nls1 ld2 ck vss vss nmos_lvt l=20n nfin=3
Nls2 ld2 ck vdd vdd pmos_lvt l=20n nfin=3
.ends akerin_selector_ck"""


def _pwl(points):
    """ngspice pwl() text from (time, value) pairs."""
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def merge_units(text):
    """Netlist text with each group of identical transistors in parallel (one subcircuit, the same nodes,
    model and parameters) as one instance with m = the group's count. m scales every current and charge
    of the instance, so the run is the same while each step evaluates one device a group. Units that
    differ in any parameter (a seeded delvtrand) stay apart."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    out, groups = [], {}
    for line in lines:
        words = line.split("$")[0].split()
        if words and words[0].lower() in (".subckt", ".ends"):
            groups = {}
        if not words or words[0][0] not in "Nn":
            out.append(line)
            continue

        # split the terminals and model from the parameters
        k = next((j for j, w in enumerate(words) if "=" in w), len(words))
        m = [w[2:] for w in words[k:] if w.lower().startswith("m=")]
        params = [w for w in words[k:] if not w.lower().startswith("m=")]
        try:
            if k < 6 or len(m) > 1 or not all(len(w.split("=")) == 2 and all(w.split("=")) for w in params):
                raise ValueError
            m = float(m[0]) if m else 1.0
        except ValueError:
            raise spice.SimError(f"unparsed transistor line: {line.strip()}") from None
        key = (tuple(w.lower() for w in words[1:k]), tuple(sorted(w.lower() for w in params)))

        # count a repeated unit on its group's first line
        if key not in groups:
            groups[key] = [words[:k] + params, 0.0]
            out.append(groups[key])
        groups[key][1] += m
    return "\n".join(ln if isinstance(ln, str) else " ".join(ln[0] + [f"m={ln[1]:g}"] * (ln[1] != 1))
                     for ln in out) + "\n"


def _cells(netlist):
    """The include lines of the cells and of the loads on ck, the files they read from the run folder,
    and the loads' names: the real prescaler and the selector's ck stage when those cells are in the
    netlist, else inverter stand-ins. The cells and the ck stage are read with their units merged."""
    if not pathlib.Path(netlist).is_file():
        raise spice.SimError(f"missing cell netlist {netlist}")
    text = pathlib.Path(netlist).read_text()
    lines, files, real = [f".include {CELLS}"], {CELLS: merge_units(text)}, []
    if ".subckt akerin_prescaler" in text.lower():
        real.append("prescaler")
    else:
        lines.append(PRESCALER_STAND_IN)
    if ".subckt akerin_selector" in text.lower():
        lines.append(f".include {SELECTOR_CK.name}")
        files[SELECTOR_CK.name] = merge_units(read_deck(SELECTOR_CK))
        real.append("selector ck stage")
    else:
        lines.append(SELECTOR_STAND_IN)
    return lines, files, real


def read_deck(path):
    """A committed deck's text; SimError when the file is missing."""
    if not path.is_file():
        raise spice.SimError(f"missing deck {path}")
    return path.read_text()


def _params(values):
    """One .param line from (name, text) pairs."""
    return ".param " + " ".join(f"{k}={v}" for k, v in values)


def powerup_case(levels, vdd, header, netlist, bands=BANDS, slow=1.0, step=TABLE_POWERUP_STEP_S,
                 length=POWERUP_S):
    """The power-up's case.inc, the files it reads and the loads' names. The run ramps the supply with
    en = 0 (ring parked), hold = 1 and the first step's controls, and writes every node at its end and
    I0 and vmid over its last POWERUP_TAIL_S."""
    b, i = schedule(levels, bands, slow)[0][0][:2]
    cells, files, real = _cells(netlist)
    lines = ["* Akerin VCO power-up case, written by akerin.vcochar", f".include {header}", *cells,
             _params([("tramp", f"{POWERUP_RAMP_S:.6e}"), ("tstop", f"{length:.6e}"),
                      ("tstart", f"{length - POWERUP_TAIL_S:.6e}"), ("tmax", f"{step:.3e}")]),
             _params([("vctrl0", f"{levels[i]:.6g}")]
                     + [(f"bit{k}", f"{vdd * ((b >> k) & 1):.6g}") for k in (2, 1, 0)])]
    return "\n".join(lines) + "\n", files, real


def table_case(levels, vdd, header, netlist, bands=BANDS, start=None, slow=1.0):
    """The ring table's case.inc for one run over all bands and levels, the files it reads, its steps
    and the loads' names.

    start: node -> voltage at the end of the power-up run. The operating point holds each node at it
    (.ic without uic) except FREE_NODES and the VCO's own but RING_NODES, and the transient releases
    them at t = 0.
    """
    steps, t_end = schedule(levels, bands, slow)
    vc = [(0.0, levels[steps[0][1]])]
    bits = {k: [(0.0, vdd * ((steps[0][0] >> k) & 1))] for k in range(3)}
    for b, i, t0, _, _ in steps:
        v_prev = vc[-1][1]
        vc += [(t0, v_prev), (t0 + EDGE_S, levels[i])]
        for k in range(3):
            old = bits[k][-1][1]
            new = vdd * ((b >> k) & 1)
            if new != old:
                bits[k] += [(t0, old), (t0 + EDGE_S, new)]
    cells, files, real = _cells(netlist)
    sources = [f"Vvcs vcs 0 {_pwl(vc)}"] + [f"Vb{k}s b{k}s 0 {_pwl(bits[k])}" for k in (2, 1, 0)]
    ics = held_ics(start or {}, read_deck(TABLE_DECK) + "\n".join(sources + cells))
    lines = ["* Akerin VCO ring table case, written by akerin.vcochar", f".include {header}", *cells,
             _params([("tstop", f"{t_end:.6e}"), ("tmax", f"{MAX_STEP_S:.3e}")]),
             "* vctrl and band schedule, generated from the steps", *sources]
    if ics:
        lines += ["* the power-up's node voltages, generated", ics]
    return "\n".join(lines) + "\n", files, steps, real


def held_ics(start, body, free=FREE_NODES):
    """.ic lines that hold each node of start (node -> V) except the free ones, the VCO's own but
    RING_NODES, and the nodes a voltage source of body drives."""
    held = {n: v for n, v in start.items() if n not in free and (n in RING_NODES or not n.startswith("xvco."))}
    driven = {ln.split()[1] for ln in body.splitlines() if ln.startswith("V")}
    return "\n".join(f".ic v({n})={v:.9g}" for n, v in sorted(held.items()) if n not in driven)


def read_nodes(path, at=None):
    """Node voltages at the last point of an ngspice ASCII raw file, or at its last point no later than
    the time at: name -> V (internal device nodes left out)."""
    if not path.is_file():
        raise spice.SimError(f"missing power-up table {path}")
    lines = path.read_text().splitlines()
    try:
        nvar = int(next(ln for ln in lines if ln.startswith("No. Variables:")).split(":")[1])
        npts = int(next(ln for ln in lines if ln.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1] for k in range(nvar)]
        values = [float(ln.split()[-1]) for ln in lines[lines.index("Values:") + 1:] if ln.strip()]
    except (StopIteration, ValueError, IndexError) as e:
        raise spice.SimError(f"garbled power-up table {path}: {e}") from None
    if npts < 1 or len(values) != nvar * npts:
        raise spice.SimError(f"power-up table {path}: {len(values)} values for {nvar} x {npts}")
    k = npts - 1
    if at is not None:
        if names[0] != "time":
            raise spice.SimError(f"power-up table {path} has no time to pick a point by")
        times = np.array(values[0::nvar])
        if not times[0] <= at:
            raise spice.SimError(f"power-up table {path} starts after {at:.6e} s")
        k = int(np.nonzero(times <= at)[0][-1])
    last = values[k * nvar:(k + 1) * nvar]
    if not np.all(np.isfinite(last)):
        raise spice.SimError(f"power-up table {path} holds a non-finite value")
    return {n[2:-1]: v for n, v in zip(names, last) if n.startswith("v(") and "#" not in n}


def check_powerup(tail, folder="the run"):
    """Fail unless I0 and vmid are flat over the power-up's tail and I0 is in its working range."""
    i0, vmid = tail["i(Viu)"], tail["v(vmid)"]
    check_start(i0[-1], f"at the end of the power-up ({folder})")
    di0 = abs(i0[-1] / i0[0] - 1)
    dvmid = abs(vmid[-1] - vmid[0])
    if di0 > BIAS_DRIFT_I0 or dvmid > BIAS_DRIFT_VMID:
        raise spice.SimError(f"the bias block was still moving at the end of the power-up: I0 by "
                             f"{100 * di0:.3f}%, vmid by {dvmid * 1e3:.3f} mV over the last "
                             f"{POWERUP_TAIL_S * 1e9:.0f} ns ({folder})")


def measure(levels=None, name="vcochar", bands=BANDS, netlist=None, slow=1.0, powerup_step=TABLE_POWERUP_STEP_S,
            powerup_s=POWERUP_S):
    """f(band, vctrl) at the corner signoff set up, from one transient of bias, VCO and ck's loads.

    A power-up run with the ring parked and a long time step settles the bias block first. It must end
    with I0 and vmid flat (BIAS_DRIFT_I0, BIAS_DRIFT_VMID) and I0 in I0_MIN_A..I0_MAX_A, because the
    beta multiplier also has a zero-current state. The table's run starts from an operating point that
    holds those nodes, and its I0 at t = 0 must be in range too. Both runs read the cells with their
    identical parallel units merged (merge_units).

    The loads are the prescaler and the selector's ck stage when those cells are in the netlist, else
    two INVx1-sized inverters (said in the table's header). vctrl (behind 1 kOhm) steps through the
    levels once each, and at each level the bands are swept to and fro (schedule), so a band switch
    never comes with a vctrl step. Each level's frequency comes from the rising crossings of ck at
    vdd/2 over a window of WINDOW_PERIODS periods of the band's lower bound at that level (window_s),
    and a window whose first and last periods differ by more than SETTLE_LIMIT fails the run.

    Returns {'vctrl': levels (V), 'f_ghz': bands x levels, 'p_mw': the VCO's own supply power (mW),
    'bands', 'vdd', 'vmid' (measured over the windows, hold = 1), 'vmid_nominal', 'run' (folder),
    'powerup' (the power-up run's folder, with nodes.raw), 'loads', 'settle_pct' (largest period drift
    inside a window)}, and writes tuning.txt in the run folder. netlist: a cell netlist in place of the
    corner's (a seeded copy); slow: the windows' lower bounds are divided by it; powerup_step and
    powerup_s: the power-up run's maximum time step and length.
    """
    header, corner_netlist = spice.corner_files()
    netlist = corner_netlist if netlist is None else str(netlist)
    vdd = float(spice.corner_param("vdd"))
    levels = default_levels(vdd) if levels is None else np.asarray(levels, dtype=float)
    bands = list(bands)
    if levels.ndim != 1 or levels.size < 2 or np.any(np.diff(levels) <= 0):
        raise spice.SimError(f"levels must be an ascending list of at least 2 voltages: {levels}")

    # power up the bias with the ring parked
    print(f"# vcochar: {name} power-up, {powerup_s * 1e9:.0f} ns", flush=True)
    case, files, _ = powerup_case(levels, vdd, header, netlist, bands, slow, powerup_step, powerup_s)
    up, _ = spice.run(read_deck(POWERUP_DECK), name + "_powerup", inputs={"case.inc": case, **files})
    check_powerup(spice.read_table(up / "tail.tsv", ["time", "v(vmid)", "i(Viu)"]), up)
    start = read_nodes(up / "nodes.raw")

    # run the table from the held operating point
    case, files, steps, real = table_case(levels, vdd, header, netlist, bands, start, slow)
    print(f"# vcochar: {name} table, {len(steps)} steps", flush=True)
    folder, log = spice.run(read_deck(TABLE_DECK), name, allow=(spice.SINGULAR_AT_OP, spice.SINGULAR_RING_AT_OP),
                            inputs={"case.inc": case, **files})
    spice.check_op_log(log)
    tab = spice.read_table(folder / "ck.tsv", ["time", "v(ck)", "v(vmid)", "i(Vddv)", "i(Viu)"])
    check_start(tab["i(Viu)"][0], f"at t = 0 ({folder})")
    t, ck = tab["time"], tab["v(ck)"]
    f = np.full((len(bands), levels.size), np.nan)
    p = np.full_like(f, np.nan)
    edges = ms.crossings(t, ck, vdd / 2, "rise")
    drift = 0.0
    for b, i, _, m0, m1 in steps:
        w = (t >= m0) & (t <= m1)
        # mean VCO supply power over the window (trapezoid over the uneven time steps)
        p[bands.index(b), i] = -vdd * np.trapezoid(tab["i(Vddv)"][w], t[w]) / (t[w][-1] - t[w][0]) * 1e3
        try:
            f[bands.index(b), i] = ms.frequency(t, ck, vdd / 2, m0, m1) / 1e9
        except ValueError as e:
            raise spice.SimError(f"band {b} at {levels[i]:.3f} V: {e}") from None
        drift = max(drift, settle_drift(edges, m0, m1))
    if drift > SETTLE_LIMIT:
        raise spice.SimError(f"the ring was still moving inside a window: period drift {100 * drift:.2f}%")

    # take vmid over the measurement windows: the bias block is settled from the operating point
    w = np.zeros(t.size, bool)
    for _, _, _, m0, m1 in steps:
        w |= (t >= m0) & (t <= m1)
    vmid = float(np.mean(tab["v(vmid)"][w]))
    out = {"vctrl": levels, "f_ghz": f, "p_mw": p, "bands": bands, "vdd": vdd, "vmid": vmid,
           "vmid_nominal": VMID_RATIO * vdd, "run": folder, "powerup": up, "loads": real, "settle_pct": 100 * drift}
    write_table(folder / "tuning.txt", out)
    return out


def check_start(i0, where="at t = 0"):
    """Fail unless I0 shows the bias block in its working state, not the beta multiplier's zero-current
    state."""
    if not np.isfinite(i0) or not I0_MIN_A <= i0 <= I0_MAX_A:
        raise spice.SimError(f"the bias block is not in its working state: I0 = {i0 * 1e6:.2f} uA {where}, "
                             f"{I0_MIN_A * 1e6:.0f}..{I0_MAX_A * 1e6:.0f} uA expected")


def settle_drift(edges, m0, m1):
    """Relative change from the first to the last whole period inside [m0, m1]."""
    inside = edges[(edges >= m0) & (edges <= m1)]
    if inside.size < 3:
        raise spice.SimError(f"{inside.size} ck edges in the window at {m0 * 1e9:.3f} ns: "
                             "settling needs two whole periods")
    p = np.diff(inside)
    return abs(p[0] / p[-1] - 1.0)


def write_table(path, tab):
    """The tuning table as text: one row a band, one column a vctrl level."""
    loads = ", ".join(tab["loads"]) if tab["loads"] else "inverter stand-ins"
    rows = [f"# akerin_vco f (GHz), schematic; vdd = {tab['vdd']:.3f} V, vmid = {tab['vmid']:.4f} V; "
            f"ck loaded by {loads}",
            "band " + " ".join(f"{v:8.4f}" for v in tab["vctrl"])]
    for b, r in zip(tab["bands"], tab["f_ghz"]):
        rows.append(f"{b:4d} " + " ".join(f"{x:8.4f}" for x in r))
    path.write_text("\n".join(rows) + "\n")


def at(tab, band, v):
    """f (GHz) of one band at a vctrl inside the table, by linear interpolation."""
    x = tab["vctrl"]
    if not x[0] <= v <= x[-1]:
        raise ValueError(f"{v} V is outside the table's {x[0]}..{x[-1]} V")
    return float(np.interp(v, x, tab["f_ghz"][band]))


def read_tuning(path):
    """A tuning table written by write_table, back as a dict (vctrl, f_ghz, bands, vdd, vmid)."""
    lines = [ln for ln in open(path).read().splitlines() if ln.strip()]
    if len(lines) < 3 or not lines[0].startswith("#") or not lines[1].startswith("band"):
        raise ValueError(f"{path} is not a tuning table")
    head = lines[0]
    try:
        vdd = float(head.split("vdd = ")[1].split()[0])
        vmid = float(head.split("vmid = ")[1].split()[0])
        vctrl = np.array([float(x) for x in lines[1].split()[1:]])
        rows = [[float(x) for x in ln.split()] for ln in lines[2:]]
    except (IndexError, ValueError) as e:
        raise ValueError(f"{path}: garbled tuning table ({e})") from None
    if any(len(r) != vctrl.size + 1 for r in rows):
        raise ValueError(f"{path}: ragged tuning table")
    return {"vctrl": vctrl, "f_ghz": np.array([r[1:] for r in rows]), "bands": [int(r[0]) for r in rows],
            "vdd": vdd, "vmid": vmid}


def plot(tab, path, title):
    """A small PNG of the tuning curves: one line a band, the lock range and vmid marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    ax.axvspan(0.20, 0.45, color="0.92", label="lock range 0.20-0.45 V")
    for b, f in zip(tab["bands"], tab["f_ghz"]):
        ax.plot(tab["vctrl"], f, marker="o", ms=3, label=f"band {b}")
    ax.axvline(tab["vmid"], color="k", ls=":", lw=1, label=f"vmid {tab['vmid']:.3f} V")
    for g in (3.75, 5.0):
        ax.axhline(g, color="r", ls="--", lw=0.8)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("f (GHz)")
    ax.set_title(title, fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6.5, ncol=2, loc="upper left")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
