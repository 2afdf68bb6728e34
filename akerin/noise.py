"""Akerin phase-noise budget (an estimate)."""

import pathlib
import re
import shutil

import numpy as np

from akerin import measure as ms
from akerin import blockfit, divchar, pumpchar, spice, vcochar

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
SETTLE_DECK = BENCHES / "noise_settle.sp"
RING_DECK = BENCHES / "noise_ring.sp"
POINT_DECK = BENCHES / "noise_point.sp"
PUMP_DECK = BENCHES / "noise_pump.sp"
DIVIDER_DECK = BENCHES / "noise_divider.sp"
DIVIDER_POINT_DECK = BENCHES / "noise_divider_point.sp"

K_BOLTZMANN = 1.380649e-23
F_LO, F_HI = 1e4, 1e8          # integration band of the jitter row
STAGES = 5

# settling run, then the ring transient from its state: kicks, injections
SETTLE_S = 4.0e-9              # the ring's start and the V-to-I from the power-up's bias
SETTLE_MAX_STEP_S = 5e-12      # at 10 ps trap stalled in a power-up from 0 V at ff_cold
RESTART_S = 1.0e-9             # the ring's own swing after the restart from the settled state
STEADY_V = 0.02                # a node moving less over the settling run's last ns is steady
# Keep the ring transient's step and the kicks' spacing: at 2 ps and at 2.5 ps the ring starvers' share
# read 5% low (tt), and kicks 2.618 periods apart read it 18% high, the ring not yet recovered from the
# kick before.
MAX_STEP_S = 1.5e-12
KICKS = 20
KICK_SPACING = 3.618           # periods between kicks: the fraction walks the kicks through the cycle
# The kick and the control steps grow with the ring's node capacitance and the chain's current, so
# that they move the nodes by as much as they did at a third of the current.
KICK_Q = 3.0e-15               # charge of one kick (C), alternating in sign
KICK_WIDTH_S = 2e-12
DRIFT_DEGREE = 6
INJECT_A = 9.0e-6              # current stepped into iu_vco, then into pd, for df/dV
INJECT_SETTLE_S = 1.0e-9
INJECT_WINDOW_S = 1.0e-9
# With no kicks the base window opens this long after the restart's two periods: at 1 ns iu_vco was
# still drifting there, 0.16 mV against the iu step's 0.78 mV (ff_cold, N = 15).
CHAIN_SETTLE_S = 6.0e-9
MIN_STEP_V = 1e-4              # a control step must move its node by more than this
RETURN_FRACTION = 0.2          # share of the iu step that iu_vco may keep in the pd window
PHASES = 20                    # bias points of the cycle for .noise
MAX_HALVINGS = 4               # a failed step between bias points is split into at most 16

# pump noise run: code 3 at the lock level, up and dn both on, then both off
PUMP_CODE = 3
IU_RANGE_A = (2e-6, 8e-6)      # a beta multiplier in its zero-current state gives nA
PUMP_DRIVEN = ("vdd", "en", "hold", "icp2", "icp1", "icp0", "up", "upb", "dn", "dnb", "vctrl", "sense")
OFF_STACK_V = 0.05             # the off columns' inner nodes sit near sn and sp, about this far from vctrl
# bias nodes that the settled ring bench leaves elsewhere: its enable delay still rising, hold high (holdb,
# the vmid sink's gate nbd and the buffer's output gb), and iu_cp on a diode in place of the pump
BIAS_UNSETTLED = ("xbias.den", "xbias.denb", "xbias.dens", "xbias.holdb", "xbias.nbd", "xbias.gb", "iu_cp")

# divider runs: the fb edge's path from the ck edge, read at the run's last fb edges
DIVIDER_PATH = (("xps.q2", "fall"), ("xps.q2b", "rise"), ("xps.pb", "fall"), ("p", "rise"),
                ("xsw.yb", "fall"), ("xsw.b", "rise"), ("xsw.bb", "fall"), ("fb", "rise"))
DIVIDER_BLOCKS = (("xps", "akerin_prescaler"), ("xsw", "akerin_swallow"))
DIVIDER_SUPPLIES = ("vdd", "vss")
DIVIDER_EDGES = 2
DIVIDER_NOISE_HZ = 1e9         # the point bench's one frequency

# chain groups: (name, block, device-name pattern)
CHAIN_GROUPS = (
    ("V/R reference (Npr, A1, R_u)", "xbias", r"(npr|nta|nia|npa|ru|rspr)\w*"),
    ("I0 mirror (Npvc)", "xbias", r"(npvc|rsvc)\w*"),
    ("bias divider", "xbias", r"(rd\d|nxdv)\w*"),
    ("beta multiplier", "xbias", r"(nbp\d|nbn\d|rb|nsm|rsu|nst)\w*"),
    ("mirror gate filter (Rf)", "xbias", r"(rf|nbyp|nbyh|rdl|ndl)\w*"),
    ("V-to-I amplifier", "xvco", r"(nlb|nplb|ntn|nna|nnb|npma|npmb|nptp|nppa|nppb|nma|nmb)\w*"),
    ("V-to-I pass and copy (Mvi, Mvc)", "xvco", r"(nmvi|nmvc)\w*"),
    ("R_deg", "xvco", r"rdeg\w*"),
    ("NMOS diode Nd", "xvco", r"nd\w*"),
    ("PMOS copy and diode (Nmp, Npd)", "xvco", r"(nmp|npd)\w*"),
)
PD_GROUP = "PMOS copy and diode (Nmp, Npd)"
BIAS_OUTPUTS = ("vbn", "vbp", "iu_cp", "vmid")
RING_GROUPS = (
    ("ring inverters", r"(npi|ni)\d\w*"),
    ("ring starvers", r"(nps|ns)\d\w*"),
    ("band switches", r"n\d\d\w*"),
)


# ---------------------------------------------------------------------------------------------
# Netlist helpers
# ---------------------------------------------------------------------------------------------

def subckt(text, name):
    """Lines of one .subckt of a netlist, continuation lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        ln = raw.strip()
        low = ln.lower()
        if low.startswith(".subckt") and low.split()[1] == name:
            inside = True
        if inside:
            if ln.startswith("+") and lines:
                lines[-1] += " " + ln[1:]
            else:
                lines.append(ln)
            if low.startswith(".ends"):
                return lines
    raise spice.SimError(f"no .subckt {name} in the netlist")


def devices(lines):
    """Names (lower case) of the transistors and resistors of a subckt."""
    out = []
    for ln in lines[1:-1]:
        if ln and ln[0].lower() in "nr":
            out.append(ln.split()[0].lower())
    return out


PROBE_PORTS = ("r1", "r2", "r3", "r4", "r5", "pd")
TOP_NODES = ("vdd", "vddv", "ens", "en", "ben", "hold", "vcs", "vctrl", "b0s", "b1s", "b2s", "band0", "band1",
             "band2", "vbn", "vbp", "iu_cp", "iu_vco", "vmid", "ck", "ckl", "ckm") + PROBE_PORTS


HELD = ("v(r1)", "v(r2)", "v(r3)", "v(r4)", "v(r5)", "v(iu_vco)", "v(pd)")
DRIVEN_NODES = ("vdd", "vddv", "ens", "vcs", "b0s", "b1s", "b2s", "hiu", "hpd", "sense", "iu_vco", "pd",
                "r1", "r2", "r3", "r4", "r5")


def probe_vco(lines):
    """The VCO's own lines as akerin_vco_probe, with r1..r5 and pd brought out as ports."""
    head = lines[0].split()
    head[1] = "akerin_vco_probe"
    return "\n".join([" ".join(head + list(PROBE_PORTS))] + lines[1:-1] + [".ends akerin_vco_probe"])


def inner_nodes(lines):
    """Nodes of a subckt (lines as subckt() gives them) that are not its ports, in order of use."""
    ports = set(n.lower() for n in lines[0].split()[2:])
    out = []
    for ln in lines[1:-1]:
        if not ln or ln[0] in "*.":
            continue
        count = {"n": 4, "r": 2, "c": 2}.get(ln[0].lower())
        if count is None:
            raise spice.SimError(f"unexpected device line in a subckt: {ln}")
        for node in ln.split()[1:1 + count]:
            node = node.lower()
            if node not in ports and node not in ("0", "gnd") and node not in out:
                out.append(node)
    return out


def state_nodes(bias_lines, vco_lines):
    """Every node of the bench with a voltage to carry from the settling run to the ring transient."""
    nodes = [f"xbias.{n}" for n in inner_nodes(bias_lines)]
    nodes += [f"xvco.{n}" for n in inner_nodes(vco_lines) if n not in PROBE_PORTS]
    return TOP_NODES + tuple(nodes)


def noise_name(block, dev):
    """ngspice's name of a device's noise density inside an instance (onoise_n.xvco.nd)."""
    return f"onoise_{dev[0]}.{block}.{dev}"


def chain_group(block, dev):
    """The chain group of a device of the bias block (xbias) or the VCO (xvco), or None."""
    return group_of(dev, [(n, p) for n, b, p in CHAIN_GROUPS if b == block])


def noise_of(table, block, dev):
    """One device's noise density from a noise table; a device the table lacks is an error."""
    key = noise_name(block, dev)
    if key not in table:
        raise spice.SimError(f"the noise table has no {key}")
    return table[key]


def group_of(dev, groups):
    for name, pattern in groups:
        if re.fullmatch(pattern, dev):
            return name
    return None


# ---------------------------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------------------------

def lock_params(vctrl, band):
    """The .param line of the lock point: vctrl and the band's bits."""
    bits = " ".join(f"bit{k}={(band >> k) & 1}" for k in range(3))
    return f".param vlock={vctrl:.6g} {bits}"


def kick_times(t0, period, count=KICKS):
    return [t0 + j * KICK_SPACING * period for j in range(count)]


# Nodes the settling run's operating point solves afresh: the power-up left vctrl and the band at the
# ring table's first step, and pd with the VCO disabled.
OP_NODES = ("vctrl", "band0", "band1", "band2", "pd")


def powerup_ics(start, nodes, body):
    """.ic lines that hold the nodes of the ring table's power-up run (start, vcochar.read_nodes) which
    this bench shares, the ring's under the probe's port names; a bias node missing from start fails."""
    ring = {f"xvco.{p}": p for p in PROBE_PORTS if p != "pd"}
    shared = {ring.get(n, n): v for n, v in start.items()}
    shared = {n: v for n, v in shared.items() if n in nodes}
    missing = [n for n in nodes if (n.startswith("xbias.") or n in BIAS_OUTPUTS or n in ring.values())
               and n not in shared]
    if missing:
        raise spice.SimError(f"the power-up run's nodes lack {', '.join(missing[:5])}")
    return vcochar.held_ics(shared, body, vcochar.FREE_NODES + OP_NODES)


def settle_case(header, netlist, probe, vctrl, band, nodes, start):
    """case.inc of the settling bench (SETTLE_DECK): the bench started from the power-up run's bias and
    parked ring (start) and run for SETTLE_S, saving every node in nodes over its last 2 ns."""
    rows = [f".include {header}", f".include {netlist}", probe, lock_params(vctrl, band),
            f".param tstop={SETTLE_S:.6e} tstart={SETTLE_S - 2e-9:.6e} tmax={SETTLE_MAX_STEP_S:.3e}",
            "* generated: the power-up's nodes held in the operating point",
            powerup_ics(start, nodes, SETTLE_DECK.read_text()),
            "* generated: the nodes the ring bench restarts from",
            ".save " + " ".join(f"v({n})" for n in nodes)]
    return "\n".join(rows) + "\n"


def read_state(path, nodes):
    """The settling run's table (wrdata of the saved nodes, named bare) as time and v(node) columns."""
    tab = spice.read_table(path, ["time"] + list(nodes))
    return {"time": tab["time"]} | {f"v({n})": tab[n] for n in nodes}


def settled(tab, nodes):
    """The last value of each node of the settling run's table, and the nodes steady over its last ns."""
    t = tab["time"]
    late = t >= t[-1] - 1e-9
    if t[-1] - t[0] < 1e-9 or late.sum() < 3:
        raise spice.SimError("the settling run holds under 3 samples in its last ns")
    missing = [n for n in nodes if f"v({n})" not in tab]
    if missing:
        raise spice.SimError(f"the settling run's table lacks {', '.join(missing)}")
    state = {n: float(tab[f"v({n})"][-1]) for n in nodes}
    steady = {n: state[n] for n in nodes if np.ptp(tab[f"v({n})"][late]) < STEADY_V}
    return state, steady


def ring_case(header, netlist, probe, vctrl, band, period, state, kicks=KICKS):
    """case.inc of the ring bench (RING_DECK): one transient from the settled state, kicks charge kicks
    into r1, then current steps into iu_vco and pd. With no kicks the base window follows the restart
    after CHAIN_SETTLE_S. Returns (text, kick times, step windows)."""
    if not state:
        raise spice.SimError("the ring bench restarts from a settled state, and none was given")
    count = kicks
    kicks = kick_times(RESTART_S + 2 * period, period, count)
    pts = [(0.0, 0.0)]
    for j, tk in enumerate(kicks):
        amp = (1 if j % 2 == 0 else -1) * KICK_Q / KICK_WIDTH_S
        pts += [(tk, 0.0), (tk + KICK_WIDTH_S, amp), (tk + 2 * KICK_WIDTH_S, 0.0)]
    if count:
        t_i = kicks[-1] + 2 * period + INJECT_WINDOW_S
    else:
        t_i = RESTART_S + 2 * period + CHAIN_SETTLE_S + INJECT_WINDOW_S
    win = {"base": (t_i - INJECT_WINDOW_S, t_i)}
    t_iu = t_i + 50e-12
    win["iu"] = (t_iu + INJECT_SETTLE_S, t_iu + INJECT_SETTLE_S + INJECT_WINDOW_S)
    t_pd = win["iu"][1] + 50e-12
    win["pd"] = (t_pd + INJECT_SETTLE_S, t_pd + INJECT_SETTLE_S + INJECT_WINDOW_S)
    t_end = win["pd"][1] + 10e-12
    iu = [(0, 0), (t_i, 0), (t_iu, INJECT_A), (win["iu"][1], INJECT_A), (t_pd, 0)]
    pd = [(0, 0), (win["iu"][1], 0), (t_pd, INJECT_A)]

    def pwl(p):
        return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in p) + ")"
    rows = [f".include {header}", f".include {netlist}", probe, lock_params(vctrl, band),
            f".param tstop={t_end:.6e} tmax={MAX_STEP_S:.3e}",
            "* generated: every node restarted where the settling run left it",
            ".ic " + " ".join(f"v({n})={v:.9g}" for n, v in state.items()),
            "* generated: charge kicks into r1 and the control-node steps, measurement stimuli",
            f"Ik 0 r1 {pwl(pts)}", f"Iiu 0 iu_vco {pwl(iu)}", f"Ipd 0 pd {pwl(pd)}"]
    return "\n".join(rows) + "\n", kicks, win


ANALYSES = {None: 0, "ring": 1, "chain": 2}


def point_case(header, netlist, probe, vctrl, band, hold, nodeset, analysis):
    """case.inc of the point bench (POINT_DECK): one bias point with the ring held at hold (v(r1)..v(r5),
    v(iu_vco), v(pd)), its operating point from the nodeset, written to op.raw, then .noise. analysis
    "ring": the current into r1 as output; "chain": iu_vco and pd free above DC as outputs; None: the
    operating point only."""
    if analysis not in ANALYSES:
        raise ValueError(f"unknown analysis {analysis!r}")
    # The ring's points hold iu_vco and pd through 1 mOhm, the chain's through 1 TOhm.
    r_hold = "1e12" if analysis == "chain" else "1m"
    held = " ".join(f"hold{k}={hold[f'v(r{k})']:.9g}" for k in range(1, 6))
    rows = [f".include {header}", f".include {netlist}", probe, lock_params(vctrl, band),
            f".param {held}", f".param holdiu={hold['v(iu_vco)']:.9g} holdpd={hold['v(pd)']:.9g}",
            f".param rhold={r_hold} analysis={ANALYSES[analysis]}"]
    if nodeset:
        rows += ["* generated: the starting guess of every free node",
                 ".nodeset " + " ".join(f"v({n})={v:.12g}" for n, v in nodeset.items())]
    return "\n".join(rows) + "\n"


def read_raw(path):
    """An ngspice ASCII raw file of one real plot: dict of vector name -> array."""
    if not path.is_file():
        raise spice.SimError(f"missing noise table {path}")
    text = path.read_text().splitlines()
    try:
        nvar = int(next(ln for ln in text if ln.startswith("No. Variables:")).split(":")[1])
        npts = int(next(ln for ln in text if ln.startswith("No. Points:")).split(":")[1])
        iv = text.index("Variables:")
        ival = text.index("Values:")
        names = [text[iv + 1 + k].split()[1] for k in range(nvar)]
        vals = []
        for ln in text[ival + 1:]:
            parts = ln.split()
            if parts:
                vals.append(float(parts[-1]))
    except (StopIteration, ValueError, IndexError) as e:
        raise spice.SimError(f"garbled noise table {path}: {e}") from None
    if len(vals) != nvar * npts:
        raise spice.SimError(f"noise table {path}: {len(vals)} values for {nvar} x {npts}")
    a = np.array(vals).reshape(npts, nvar)
    if not np.all(np.isfinite(a)):
        raise spice.SimError(f"noise table {path} holds a non-finite value")
    out = {}
    for k, nm in enumerate(names):
        out.setdefault(nm.lower(), a[:, k])     # the first of repeated names (device totals come first)
    return out


# ---------------------------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------------------------

def isf_from_edges(edges, kicks, period_guess):
    """Phase shift of each kick from the rising ck edges of one noiseless run.

    Fits t_n = a + n T + sum_k c_k x^k (k = 2..6, x = n / edges) + sum_j d_j [t_n > t_j + T] by least
    squares, leaving out the edges within one period after a kick. The polynomial takes up a slow drift
    of the period, such as the bias still settling at the slow corners (at ss_cold a cubic left 64 fs
    rms, the sixth degree 4 fs). Returns (a, T, phase of each kick in cycles, dphi of each kick in rad).
    """
    e = np.asarray(edges, float)
    kicks = np.asarray(kicks, float)
    if e.size < 8 or kicks.size < 1:
        raise spice.SimError("too few ck edges to read the kicks")
    n = np.round((e - e[0]) / period_guess)
    if np.any(np.diff(n) != 1):
        n = np.arange(e.size, dtype=float)
    keep = np.ones(e.size, bool)
    for tk in kicks:
        keep &= ~((e > tk) & (e <= tk + 1.2 * period_guess))
    x = n / n[-1]
    cols = [np.ones(e.size), n] + [x ** k for k in range(2, DRIFT_DEGREE + 1)]
    cols += [(e > tk + 1.2 * period_guess).astype(float) for tk in kicks]
    a_mat = np.array(cols).T[keep]
    sol, *_ = np.linalg.lstsq(a_mat, e[keep], rcond=None)
    a, period, d = sol[0], sol[1], sol[DRIFT_DEGREE + 1:]
    # a ring still settling leaves residuals of its own; the kicks' steps must stand well above them
    resid = e[keep] - a_mat @ sol
    if np.sqrt(np.mean(resid ** 2)) > 0.2 * np.sqrt(np.mean(d ** 2)):
        raise spice.SimError(f"the kick fit leaves {np.sqrt(np.mean(resid ** 2)) * 1e15:.0f} fs rms against "
                             f"steps of {np.sqrt(np.mean(d ** 2)) * 1e15:.0f} fs rms: the ring was not steady")
    if not 0.5 * period_guess < period < 2 * period_guess:
        raise spice.SimError(f"the ring's period {period:g} s is far from the expected {period_guess:g} s")
    phase = np.mod((kicks - a) / period, 1.0)
    return a, period, phase, -2 * np.pi * d / period


def periodic_interp(x, xp, fp):
    """Linear interpolation of samples of a 1-periodic function."""
    o = np.argsort(xp)
    xp, fp = np.asarray(xp)[o], np.asarray(fp)[o]
    return np.interp(np.mod(x, 1.0), np.r_[xp[-1] - 1, xp, xp[0] + 1], np.r_[fp[-1], fp, fp[0]])


def ring_terms(phase, h, psi, s_white, s_flicker, stages=STAGES):
    """Frequency noise of one device of every stage: (white S_f in Hz^2/Hz, flicker S_f x f in Hz^2).

    phase, h: the ISF samples (cycles, rad/C); psi: the bias points (cycles) where the device's noise
    current into the held node is s_white (A^2/Hz) and s_flicker (A^2 at 1 Hz). White noise adds in
    power over the cycle; flicker is slow, so its modulated amplitude adds first.
    """
    grid = np.arange(400) / 400
    hg = periodic_interp(grid, phase, h)
    white = np.mean(hg ** 2 * periodic_interp(grid, psi, s_white))
    flicker = np.mean(hg * np.sqrt(periodic_interp(grid, psi, s_flicker))) ** 2
    return stages * white / (4 * np.pi ** 2), stages * flicker / (4 * np.pi ** 2)


def window_mean(t, v, t0, t1):
    w = (t >= t0) & (t <= t1)
    if w.sum() < 3:
        raise spice.SimError(f"window {t0:g}..{t1:g} s holds no samples")
    return float(np.trapezoid(v[w], t[w]) / (t[w][-1] - t[w][0]))


# Allow the singular-matrix notes of gmin stepping: the first point starts from the settled guess only,
# and its held ring nodes leave Newton a long way to go. A point that does not converge aborts its
# analysis (a fatal line), and every table must be there.
ALLOW = (r"singular matrix:\s+check node",)


def op_failed(err):
    """Whether a run's SimError is an operating point that did not converge."""
    text = str(err).lower()
    return any(k in text for k in ("op failed", "operating point", "timestep too small", "aborted"))


def read_op(path):
    """The free nodes of an op.raw, as a nodeset for the next point (the held and driven ones left out)."""
    out = {}
    for key, v in read_raw(path).items():
        node = key[2:-1] if key.startswith("v(") and key.endswith(")") else None
        if node and "#" not in node and node not in DRIVEN_NODES:
            out[node] = float(v[0])
    if not any(n.startswith("xbias.") for n in out) or not any(n.startswith("xvco.") for n in out):
        raise spice.SimError(f"{path} holds no node of the bias block or the VCO")
    return out


def run_point(case, name):
    """Run the point bench with one case.inc in folder name; return the folder."""
    return spice.run(POINT_DECK.read_text(), name, allow=ALLOW, inputs={"case.inc": case})[0]


def step(make_deck, hold_from, op_from, hold_to, analysis, name, halvings=0):
    """Run make_deck(hold_to, op_from, analysis) in folder name, from the operating point op_from of
    hold_from. When that operating point fails, reach hold_to through the halfway hold first, at most
    MAX_HALVINGS deep. Returns (folder, operating point at hold_to)."""
    try:
        folder = run_point(make_deck(hold_to, op_from, analysis), name)
        return folder, read_op(folder / "op.raw")
    except spice.SimError as e:
        if not op_failed(e) or halvings >= MAX_HALVINGS:
            raise
    print(f"# noise: {name} found no operating point from its neighbour's; stepping through the halfway "
          f"hold ({halvings + 1} of at most {MAX_HALVINGS} halvings)", flush=True)
    mid = {n: (hold_from[n] + hold_to[n]) / 2 for n in HELD}
    _, op_mid = step(make_deck, hold_from, op_from, mid, None, name + "_half", halvings + 1)
    return step(make_deck, mid, op_mid, hold_to, analysis, name, halvings + 1)


def noise_points(make_deck, samples, guide, name):
    """.noise at every bias point of samples, then the chain at the first, in sub-folders of name.

    Only the first point that converges starts from guide (the settled bias and VCO nodes). Every
    other point starts from the operating point of the one before it in the cycle, so the Newton
    iteration starts next to its solution. Returns (ring folders in sample order, chain folder).
    """
    # Run one deck a point, because ngspice starts the operating point of every analysis from zero and
    # the .nodeset, so a point cannot start from the solution of the one before it in the same run.
    base = spice.workdir(name)
    shutil.rmtree(base)
    base.mkdir(parents=True)
    start = None
    for k, s in enumerate(samples):
        try:
            folder = run_point(make_deck(s, guide, "ring"), f"{name}/ring_{k:02d}")
        except spice.SimError as e:
            if not op_failed(e):
                raise
            print(f"# noise: bias point {k} found no operating point from the settled nodes; "
                  f"starting the walk at the next", flush=True)
            continue
        start, ops, folders = k, {k: read_op(folder / "op.raw")}, {k: folder}
        break
    if start is None:
        raise spice.SimError(f"{name}: no bias point found its operating point from the settled nodes")

    # walk the cycle from the first point that converged
    for j in range(1, len(samples)):
        k, prev = (start + j) % len(samples), (start + j - 1) % len(samples)
        folders[k], ops[k] = step(make_deck, samples[prev], ops[prev], samples[k], "ring", f"{name}/ring_{k:02d}")
    chain, _ = step(make_deck, samples[0], ops[0], samples[0], "chain", f"{name}/chain")
    print(f"# noise: {len(samples)} bias points and the chain solved, the walk started at point {start}",
          flush=True)
    return [folders[k] for k in range(len(samples))], chain


def cycle_mean(t, v, edges, t0, t1):
    """Mean of v over the whole ring cycles inside t0..t1, from the first to the last rising edge there.

    A step of 3 uA moves iu_vco by about 1 mV under a ripple of tens of mV at the ring's frequency, so a
    part-cycle left in the mean moved df/dV by several percent.
    """
    inside = np.asarray(edges)[(np.asarray(edges) >= t0) & (np.asarray(edges) <= t1)]
    if inside.size < 3:
        raise spice.SimError(f"window {t0:g}..{t1:g} s holds under 2 ring cycles")
    return window_mean(t, v, inside[0], inside[-1])


def control_gains(windows, inject_a=INJECT_A):
    """The ring's control gains from the step windows, {name: (f, v_iu, v_pd)} for base, iu and pd.

    Each gain is taken against the base window, in whatever order the steps came. The iu step moves pd
    too (Nmp copies I_v), so df/dV(iu_vco) is the gain along the whole chain, as a source at iu_vco
    sees it; the pd step leaves iu_vco where it was, so df/dV(pd) is the PMOS side's own.
    """
    for k in ("base", "iu", "pd"):
        if k not in windows:
            raise spice.SimError(f"no {k} window for the control gains")
        if len(windows[k]) != 3 or not np.all(np.isfinite(np.asarray(windows[k], float))):
            raise spice.SimError(f"the {k} window is not a finite (f, v_iu, v_pd)")
    f0, iu0, pd0 = windows["base"]
    f_iu, iu1, _ = windows["iu"]
    f_pd, iu2, pd2 = windows["pd"]
    d_iu, d_pd = iu1 - iu0, pd2 - pd0
    if abs(d_iu) < MIN_STEP_V or abs(d_pd) < MIN_STEP_V:
        raise spice.SimError(f"a control step moved its node by under {MIN_STEP_V * 1e3:.1f} mV "
                             f"(iu_vco {d_iu * 1e3:+.3f} mV, pd {d_pd * 1e3:+.3f} mV)")

    # Fail when iu_vco has not come back for the pd step, because df/dV(pd) would then carry a share
    # of the iu gain.
    if abs(iu2 - iu0) > RETURN_FRACTION * abs(d_iu):
        raise spice.SimError(f"iu_vco sits {(iu2 - iu0) * 1e3:+.3f} mV from its base in the pd window, "
                             f"against an iu step of {d_iu * 1e3:+.3f} mV")
    return {"dfdv_iu": (f_iu - f0) / d_iu, "dfdv_pd": (f_pd - f0) / d_pd,
            "dfdi_iu": (f_iu - f0) / inject_a, "zi_iu": d_iu / inject_a}


def measure(band, vctrl, f_ghz, start, name="noise", ring=True):
    """The noise sources of the ring and its control chain at one band and vctrl of this corner.

    f_ghz: the table's frequency there (places the kicks). start: every node at the end of the ring
    table's power-up run (vcochar.read_nodes), where the settling run starts. ring: False runs the
    control chain alone, with no kicks and no ring points, and leaves "ring" empty for with_ring().
    Returns a dict for jitter().
    """
    header, netlist = spice.corner_files()
    vdd = float(spice.corner_param("vdd"))
    temp_c = float(spice.corner_param("temp"))
    text = open(netlist).read()
    vco_lines = subckt(text, "akerin_vco")
    bias_lines = subckt(text, "akerin_bias")
    probe = probe_vco(vco_lines)
    period = 1e-9 / f_ghz

    # Run both transients on the cells with their parallel units merged, which is exact. The .noise
    # points keep every device apart, because the budget reads each device's noise by its name.
    merged = vcochar.merge_units(text)
    cells = {vcochar.CELLS: merged}
    merged_probe = probe_vco(subckt(merged, "akerin_vco"))

    # settle the ring from the power-up's bias
    print(f"# noise: settling run from the power-up's bias, band {band}, vctrl {vctrl:.4f} V, "
          f"{SETTLE_S * 1e9:.0f} ns", flush=True)
    nodes = state_nodes(bias_lines, vco_lines)
    case = settle_case(header, vcochar.CELLS, merged_probe, vctrl, band, nodes, start)
    # Newton's first try can meet the ring table's singular pair (SINGULAR_RING_AT_OP), as the table's
    # own start does; check_op_log still fails it unless stepping then finds the point.
    sfolder, slog = spice.run(SETTLE_DECK.read_text(), f"{name}_settle",
                              allow=(spice.SINGULAR_AT_OP, spice.SINGULAR_RING_AT_OP),
                              inputs={"case.inc": case, **cells})
    spice.check_op_log(slog)
    tab = read_state(sfolder / "state.tsv", nodes)
    state, steady = settled(tab, nodes)

    # run the ring transient
    count = KICKS if ring else 0
    print(f"# noise: ring transient from the settled state, {count} kicks", flush=True)
    case, kicks, win = ring_case(header, vcochar.CELLS, merged_probe, vctrl, band, period, state, count)
    folder, _ = spice.run(RING_DECK.read_text(), f"{name}_isf", inputs={"case.inc": case, **cells})
    cols = ["time", "v(ck)", "v(r1)", "v(r2)", "v(r3)", "v(r4)", "v(r5)", "v(iu_vco)", "v(pd)"]
    tab = spice.read_table(folder / "isf.tsv", cols)
    t = tab["time"]
    edges = ms.crossings(t, tab["v(ck)"], vdd / 2, "rise")

    # control gains, each step against the base window
    f_base = ms.frequency(t, tab["v(ck)"], vdd / 2, *win["base"])
    f_iu = ms.frequency(t, tab["v(ck)"], vdd / 2, *win["iu"])
    f_pd = ms.frequency(t, tab["v(ck)"], vdd / 2, *win["pd"])
    windows = {}
    for k, f in (("base", f_base), ("iu", f_iu), ("pd", f_pd)):
        windows[k] = (f, cycle_mean(t, tab["v(iu_vco)"], edges, *win[k]),
                      cycle_mean(t, tab["v(pd)"], edges, *win[k]))
        print(f"# noise: {k} window, f {f / 1e9:.5f} GHz, iu_vco {windows[k][1] * 1e3:.3f} mV, "
              f"pd {windows[k][2] * 1e3:.3f} mV", flush=True)
    gain = control_gains(windows)
    print(f"# noise: f {f_base / 1e9:.4f} GHz, df/dV(iu_vco) {gain['dfdv_iu'] / 1e9:.3f} GHz/V, "
          f"df/dV(pd) {gain['dfdv_pd'] / 1e9:.3f} GHz/V, df/dI_v {gain['dfdi_iu'] * 1e-9 * 1e-6:.4f} GHz/uA",
          flush=True)

    guide = {n: v for n, v in steady.items() if n.startswith(("xbias.", "xvco.")) or n in BIAS_OUTPUTS}
    vco_devs, bias_devs = devices(vco_lines), devices(bias_lines)

    def make_deck(hold, nodeset, analysis):
        return point_case(header, netlist, probe, vctrl, band, hold, nodeset, analysis)
    if ring:
        seg = edges[(edges > kicks[0] - 4 * period) & (edges < win["base"][1])]
        a, t_ring, phase, dphi = isf_from_edges(seg, kicks, period)
        q = np.array([KICK_Q if j % 2 == 0 else -KICK_Q for j in range(KICKS)])
        h = dphi / q                              # rad per coulomb into r1
        n0 = np.floor((kicks[0] - a) / t_ring) - 1
    else:
        a, t_ring, n0 = edges[edges >= win["base"][0]][0], 1 / f_base, 0

    # sample the bias points over one clean cycle before the kicks, or the base window's first
    ts = a + (n0 + np.arange(PHASES) / PHASES) * t_ring
    samples = [{c: float(np.interp(x, t, tab[c])) for c in cols[2:]} for x in ts]
    psi = np.arange(PHASES) / PHASES
    if not ring:
        print("# noise: .noise of the chain", flush=True)
        chain_run = chain_point(make_deck, samples, guide, f"{name}_dev")
        groups, f_ch = chain_groups(chain_run, gain, bias_devs, vco_devs)
        return {"f0": f_base, "band": band, "vctrl": vctrl, "temp_c": temp_c, "vdd": vdd, "ring": {},
                "chain_f": f_ch, "chain": groups, "gain": gain, "runs": (str(sfolder), str(folder), str(chain_run))}

    # run the .noise points
    print(f"# noise: .noise at {PHASES} bias points and the chain", flush=True)
    ring_runs, chain_run = noise_points(make_deck, samples, guide, f"{name}_dev")
    ring_s = []
    for folder in ring_runs:
        r = read_raw(folder / "ring.raw")
        ring_s.append({d: noise_of(r, "xvco", d) ** 2 for d in vco_devs})
        f_ring = r["frequency"]

    # ring devices: white and flicker parts of each group, weighted by the ISF
    i_hi, i_lo = int(np.argmax(f_ring)), int(np.argmin(f_ring))
    groups_ring = RING_GROUPS + (("ring, other", r".*"),)
    ring = {g: {"white": 0.0, "flicker": 0.0} for g, _ in groups_ring}
    for d in vco_devs:
        s_w = np.array([s[d][i_hi] for s in ring_s])
        s_fl = np.clip(np.array([s[d][i_lo] for s in ring_s]) - s_w, 0, None) * f_ring[i_lo]
        w, fl = ring_terms(phase, h, psi, s_w, s_fl)
        g = group_of(d, groups_ring)
        ring[g]["white"] += w
        ring[g]["flicker"] += fl

    groups, f_ch = chain_groups(chain_run, gain, bias_devs, vco_devs)
    bias_nodes = {n: v for n, v in guide.items() if n.startswith("xbias.") or n in BIAS_OUTPUTS}
    return {"f0": f_base, "band": band, "vctrl": vctrl, "temp_c": temp_c, "vdd": vdd, "bias_nodes": bias_nodes,
            "ring": ring, "chain_f": f_ch, "chain": groups, "gain": gain,
            "isf": {"phase": phase, "h": h, "q": KICK_Q}, "runs": (str(sfolder), str(folder), str(chain_run.parent))}


def chain_groups(chain_run, gain, bias_devs, vco_devs):
    """The control chain's frequency noise by group from a chain point run, each device's noise at
    iu_vco or pd through the measured control gain: ({group: S_f in Hz^2/Hz}, frequencies)."""
    chain = {node: read_raw(chain_run / f"chain_{node}.raw") for node in ("iu_vco", "pd")}
    f_ch = chain["iu_vco"]["frequency"]
    groups = {}
    for blk, devs in (("xbias", bias_devs), ("xvco", vco_devs)):
        for d in devs:
            if group_of(d, RING_GROUPS) and blk == "xvco":
                continue
            gname = chain_group(blk, d) or ("bias, other" if blk == "xbias" else "VCO control, other")
            node, dfdv = ("pd", gain["dfdv_pd"]) if gname == PD_GROUP else ("iu_vco", gain["dfdv_iu"])
            groups.setdefault(gname, np.zeros_like(f_ch))
            groups[gname] = groups[gname] + dfdv ** 2 * noise_of(chain[node], blk, d) ** 2
    return groups, f_ch


def chain_point(make_deck, samples, guide, name):
    """The chain's .noise at the first bias point of samples whose operating point converges from the
    guide (the settled nodes). Returns its folder."""
    for k, s in enumerate(samples):
        try:
            return run_point(make_deck(s, guide, "chain"), f"{name}/chain")
        except spice.SimError as e:
            if not op_failed(e):
                raise
        print(f"# noise: bias point {k} found no operating point from the settled nodes; trying the next",
              flush=True)
    raise spice.SimError(f"{name}: no bias point found its operating point from the settled nodes")


def with_ring(chain, full):
    """Sources at a lock point where only the chain was measured (chain, measure(..., ring=False)): the
    ring's own devices from the full measurement (full) scaled as f^2 to the chain's frequency."""
    for k in ("f0", "chain", "chain_f"):
        if k not in chain:
            raise ValueError(f"the chain's sources lack {k}")
    if chain.get("ring"):
        raise ValueError("the chain's sources already hold ring terms")
    if not full.get("ring") or "f0" not in full:
        raise ValueError("the full sources hold no ring terms")
    f_c, f_full = float(chain["f0"]), float(full["f0"])
    if not (np.isfinite(f_c) and f_c > 0 and np.isfinite(f_full) and f_full > 0):
        raise ValueError(f"unusable frequencies {f_c:g} and {f_full:g} Hz")
    scale = (f_c / f_full) ** 2
    ring = {g: {k: scale * v[k] for k in ("white", "flicker")} for g, v in full["ring"].items()}
    return dict(chain, ring=ring, basis=f"chain measured at {f_c / 1e9:.4f} GHz, ring devices from "
                                        f"{f_full / 1e9:.4f} GHz scaled as f^2")


# ---------------------------------------------------------------------------------------------
# Pump noise
# ---------------------------------------------------------------------------------------------

def off_columns(code):
    """The pump's columns that a code leaves off: column 0 is always on, icp0 adds 1, icp1 2 and 3,
    icp2 4 to 7."""
    on = {0} | ({1} if code & 1 else set()) | ({2, 3} if code & 2 else set()) | (set(range(4, 8)) if code & 4 else set())
    return [k for k in range(8) if k not in on]


def off_stacks_at_rails(state, code=PUMP_CODE):
    """The power-up's end state with the off columns' inner nodes moved to their column's common node
    (sk to sn, sr to sp), where the operating point puts them. In 3 ns leakage moves them only a little
    from where the power-up held them, and the .noise run found no operating point from there (ss_cold)."""
    missing = [n for n in ("xcp.sn", "xcp.sp") if n not in state]
    if missing:
        raise spice.SimError(f"the pump's power-up has no node {', '.join(missing)}")
    out = dict(state)
    for k in off_columns(code):
        for j in (1, 2, 3):
            out[f"xcp.sk{k}_{j}"], out[f"xcp.sr{k}_{j}"] = state["xcp.sn"], state["xcp.sp"]
    return out


def pump_case(header, netlist, vctrl, on, start, powerup, code=PUMP_CODE):
    """case.inc of the pump bench (PUMP_DECK): vctrl held at vctrl, up and dn both on (on = 1) or both
    off (on = 0). powerup: the short transient, with start (the settled bias block's nodes) as .ic but
    BIAS_UNSETTLED (the deck starts the enable delay at vdd), and the off columns' inner nodes held
    OFF_STACK_V below and above vctrl. Otherwise op and .noise, with start (the power-up's end state)
    as .nodeset of every node that no source drives."""
    if not start:
        raise spice.SimError("the pump bench starts from a given state, and none was given")
    bits = " ".join(f"code{k}={(code >> k) & 1}" for k in range(3))
    rows = [f".include {header}", f".include {netlist}",
            f".param vlock={vctrl:.6g} {bits} on={int(on)} powerup={int(powerup)}"]
    if powerup:
        rows += ["* generated: the settled bias block's nodes, the power-up's start",
                 ".ic " + " ".join(f"v({n})={v:.9g}" for n, v in start.items() if n not in BIAS_UNSETTLED)]
        held = [f"v(xcp.sk{k}_{j})={vctrl - OFF_STACK_V:.6g} v(xcp.sr{k}_{j})={vctrl + OFF_STACK_V:.6g}"
                for k in off_columns(code) for j in (1, 2, 3)]
        if held:
            rows += ["* generated: the off columns' inner nodes, which only leakage holds",
                     ".ic " + " ".join(held)]
    else:
        rows += ["* generated: the power-up's end state, the operating point's starting guess",
                 ".nodeset " + " ".join(f"v({n})={v:.9g}" for n, v in start.items() if n not in PUMP_DRIVEN)]
    return "\n".join(rows) + "\n"


_SEARCH = re.compile(r"starting (dynamic gmin|true gmin|source) stepping|stepping completed|singular matrix",
                     re.IGNORECASE)


def check_searches(log):
    """Fail when a singular-matrix note of a log is not followed by a completed search of its own. The
    pump run solves its operating point twice, for op and again for .noise, so spice.check_op_log,
    which takes the first completed search for the whole log, would pass a second failed one."""
    pending = False
    for m in _SEARCH.finditer(log):
        word = m.group(0).lower()
        if word.startswith("singular"):
            pending = True
        elif word.endswith("completed"):
            pending = False
        elif pending and word.startswith("starting dynamic"):
            raise spice.SimError("a singular matrix with no completed operating-point search after it")
    if pending:
        raise spice.SimError("a singular matrix with no completed operating-point search after it")


def pump_psd(folder):
    """(frequency, PSD in A^2/Hz) of the current into vctrl from one pump run, after checking I_u at its
    operating point. The run reads the current through a 1 V/A sense source, so the output noise
    density in V/sqrt(Hz) is the current's in A/sqrt(Hz)."""
    op = read_raw(folder / "op.raw")
    if "i(viu)" not in op:
        raise spice.SimError(f"{folder / 'op.raw'} has no I_u (i(viu))")
    iu = abs(float(op["i(viu)"][0]))
    lo, hi = IU_RANGE_A
    if not lo <= iu <= hi:
        raise spice.SimError(f"I_u is {iu * 1e6:.3f} uA at the pump run's operating point, outside "
                             f"{lo * 1e6:.0f}..{hi * 1e6:.0f} uA: the bias block is not in its working state")
    raw = read_raw(folder / "pump.raw")
    for key in ("frequency", "onoise_spectrum"):
        if key not in raw:
            raise spice.SimError(f"{folder / 'pump.raw'} has no {key}")
    f = raw["frequency"]
    if f.size < 3 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise spice.SimError(f"{folder / 'pump.raw'}: the frequencies are not a rising positive sweep")
    return f, raw["onoise_spectrum"] ** 2


def measure_pump(vctrl, bias_nodes, name="noise_pump"):
    """The pump's noise current into vctrl held at vctrl, with up and dn both on and both off, at this
    corner: {"f", "s_on", "s_off" (A^2/Hz), "vctrl", "runs"}. Each state's .noise run starts from the
    end of its own power-up, which starts from the settled bias block (bias_nodes)."""
    header, netlist = spice.corner_files()
    deck = PUMP_DECK.read_text()
    out, runs = {"vctrl": vctrl}, []
    for on, key in ((1, "s_on"), (0, "s_off")):
        state = key[2:]

        # power up the pump beside the settled bias
        folder, log = spice.run(deck, f"{name}_{state}_powerup", allow=(spice.SINGULAR_AT_OP,),
                                inputs={"case.inc": pump_case(header, netlist, vctrl, on, bias_nodes, True)})
        spice.check_op_log(log)
        start = pumpchar.last_state(spice.read_table(folder / "state.tsv"))
        start = off_stacks_at_rails(start)

        # run op and .noise from the power-up's end
        folder, log = spice.run(deck, f"{name}_{state}", allow=(spice.SINGULAR_AT_OP,),
                                inputs={"case.inc": pump_case(header, netlist, vctrl, on, start, False)})
        check_searches(log)
        f, s = pump_psd(folder)
        if "f" in out and not np.array_equal(out["f"], f):
            raise spice.SimError("the pump's on and off runs have different frequencies")
        out["f"], out[key] = f, s
        runs.append(str(folder))
    out["runs"] = tuple(runs)
    return out


def pump_current(pump, t_on, fref):
    """The pump's noise current into vctrl as the loop sees it, a callable f -> A^2/Hz.

    In lock the switched part of the current (the on-state PSD less the off-state's) flows only for
    t_on a cycle, so it is the on-state noise times a pulse train of duty d = t_on fref. Below fref its
    PSD is d^2 S_sw(f) plus every harmonic's band folded down, sum over k != 0 of d^2 sinc^2(k d)
    S_sw(k fref); the harmonics past the run's last frequency take its value, so that the weights add
    up to d. White noise gives d S_sw; a slow (flicker) part keeps only d^2. The off-state current
    (the replica loop through Crx) flows all the time and adds as it is.
    """
    f_n = np.asarray(pump.get("f"), float)
    s_on, s_off = np.asarray(pump.get("s_on"), float), np.asarray(pump.get("s_off"), float)
    if f_n.ndim != 1 or f_n.size < 3 or s_on.shape != f_n.shape or s_off.shape != f_n.shape:
        raise ValueError("the pump's noise needs f, s_on and s_off of one length")
    if not (np.all(np.isfinite(s_on)) and np.all(np.isfinite(s_off)) and np.all(s_on >= 0)
            and np.all(s_off >= 0) and np.all(np.diff(f_n) > 0) and f_n[0] > 0):
        raise ValueError("the pump's noise holds a non-finite or negative value, or unsorted frequencies")
    duty = t_on * fref
    if not (np.isfinite(duty) and 0 < duty < 0.5):
        raise ValueError(f"the pump's duty t_on x fref = {duty} is not a reset pulse's")
    if f_n[-1] < 10 * fref:
        raise ValueError(f"the pump run ends at {f_n[-1]:g} Hz, under 10 harmonics of fref")
    s_sw = np.maximum(s_on - s_off, 0.0)

    def log_interp(y):
        return lambda v: np.exp(np.interp(np.log(v), np.log(f_n), np.log(np.maximum(y, 1e-300))))
    switched, steady = log_interp(s_sw), log_interp(s_off)
    k = np.arange(1, int(f_n[-1] / fref) + 1)
    weight = duty ** 2 * np.sinc(k * duty) ** 2
    rest = duty - duty ** 2 - 2 * weight.sum()
    folded = 2 * np.sum(weight * switched(k * fref)) + rest * s_sw[-1]

    def s_icp(f):
        return duty ** 2 * switched(np.asarray(f, float)) + folded + steady(np.asarray(f, float))
    s_icp.parts = {"duty": duty, "folded": folded, "d_times_white": duty * float(switched(1e6)),
                   "off_at_1mhz": float(steady(1e6))}
    return s_icp


# ---------------------------------------------------------------------------------------------
# Divider noise
# ---------------------------------------------------------------------------------------------

def divider_held(text):
    """The nodes the divider's point runs hold: every gate of the prescaler and the swallow counter
    (ports under their own names, inner nodes as xps.NAME and xsw.NAME) and the path's nodes."""
    held = []
    for inst, name in DIVIDER_BLOCKS:
        lines = subckt(text, name)
        ports = [n.lower() for n in lines[0].split()[2:]]
        for ln in lines[1:-1]:
            if not ln or ln[0].lower() != "n":
                continue
            words = ln.split()
            if len(words) < 6:
                raise spice.SimError(f"unparsed transistor line in {name}: {ln}")
            gate = words[2].lower()
            if gate in DIVIDER_SUPPLIES:
                continue
            node = gate if gate in ports else f"{inst}.{gate}"
            if node not in held:
                held.append(node)
    for node, _ in DIVIDER_PATH:
        if node not in held:
            held.append(node)
    return held


def divider_run(name="noise_divider"):
    """The divider fit's run (N = 16 at blockfit.DIVIDER_GHZ over its fb periods) with every held node
    saved. Returns {"counts_run": divchar.analyse's result, for the fit's t_div, "nodes": the saved
    table, "held": the held nodes, "run": the folder}."""
    header, netlist = spice.corner_files()
    vdd = float(spice.corner_param("vdd"))
    held = divider_held(open(netlist).read())
    f_in = blockfit.DIVIDER_GHZ * 1e9
    step = min(1e-12, 1.0 / f_in / 100.0)
    case = divchar.case(header, netlist, f_in, (16,), vdd, step, periods=blockfit.DIVIDER_PERIODS,
                        max_step=blockfit.DIVIDER_MAX_STEP_S)
    case += "* generated: every gate node of the divider, which the point runs hold\n"
    case += ".save " + " ".join(f"v({n})" for n in held) + "\n"
    folder, _ = spice.run(DIVIDER_DECK.read_text(), name, inputs={"case.inc": case})
    tab = spice.read_table(folder / "tr.txt", ["time", "v(ck)", "v(fb)", "v(mc)", "v(xps.q2)",
                                               "i(Vdp)", "i(Vds)", "i(Vdk)"])
    counts = divchar.analyse(tab, f_in, (16,), vdd, blockfit.DIVIDER_PERIODS)
    nodes = spice.read_table(folder / "nodes.tsv", ["time"] + held)
    return {"counts_run": counts, "nodes": nodes, "held": held, "run": str(folder)}


def crossing_slopes(t, v, level, direction):
    """Times and slopes (V/s) of the crossings of v through level in one direction, each interpolated
    between the two samples around it."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    times = ms.crossings(t, v, level, direction)
    i = np.clip(np.searchsorted(t, times, side="left"), 1, t.size - 1)
    return times, (v[i] - v[i - 1]) / (t[i] - t[i - 1])


def path_crossings(nodes, t_fb, vdd, span):
    """[(node, time, slope)] of the DIVIDER_PATH crossings that make the fb edge at t_fb, walked back
    from fb: each node's last crossing of its direction at or before the next one's. The path must
    lie within span (s)."""
    out, t_next = [], t_fb
    for node, direction in reversed(DIVIDER_PATH):
        if node not in nodes:
            raise spice.SimError(f"the divider run's table has no {node}")
        times, slopes = crossing_slopes(nodes["time"], nodes[node], vdd / 2, direction)
        k = np.flatnonzero(times <= t_next + 1e-15)
        if k.size == 0:
            raise spice.SimError(f"{node} has no {direction} crossing before {t_next:g} s")
        k = k[-1]
        out.append((node, float(times[k]), float(slopes[k])))
        t_next = times[k]
    if t_fb - t_next > span:
        raise spice.SimError(f"the fb edge at {t_fb:g} s starts {(t_fb - t_next) * 1e12:.1f} ps earlier at "
                             f"{DIVIDER_PATH[0][0]}, beyond {span * 1e12:.0f} ps: not one path")
    return out[::-1]


def node_jitter(s_i, current, slope, vdd):
    """Timing jitter (s rms) a node adds to its crossing: its noise charge over its half swing,
    s_i t_half / 2 with t_half = (vdd / 2) / slope, over its charging current at the crossing."""
    if not (s_i >= 0 and np.isfinite(s_i)) or not (abs(current) > 0 and np.isfinite(current)) or \
            not (abs(slope) > 0 and np.isfinite(slope)) or not vdd > 0:
        raise ValueError(f"node jitter of S = {s_i}, I = {current}, slope = {slope}, vdd = {vdd}")
    t_half = vdd / 2 / abs(slope)
    return float(np.sqrt(s_i * t_half / 2) / abs(current))


def divider_point_case(header, netlist, held, values, target):
    """case.inc of the divider point bench: every held node at its value, and the target's current
    into the sense source (1 V/A)."""
    missing = [n for n in held if n not in values]
    if target not in held or missing:
        raise spice.SimError(f"the divider point lacks {target if target not in held else ', '.join(missing)}")
    rows = [f".include {header}", f".include {netlist}",
            "* generated: every gate node held at the crossing"]
    rows += [f"Vh{k:02d} {n} 0 {values[n]:.9g}" for k, n in enumerate(held)]
    rows.append(f"Hsense sense 0 Vh{held.index(target):02d} 1")
    return "\n".join(rows) + "\n"


def divider_point(folder, source):
    """(S_i in A^2/Hz at DIVIDER_NOISE_HZ, the held source's current in A) from one point run."""
    op = read_raw(folder / "op.raw")
    key = f"i({source})"
    if key not in op:
        raise spice.SimError(f"{folder / 'op.raw'} has no {key}")
    raw = read_raw(folder / "point.raw")
    for k in ("frequency", "onoise_spectrum"):
        if k not in raw:
            raise spice.SimError(f"{folder / 'point.raw'} has no {k}")
    if raw["frequency"].size != 1 or not np.isclose(raw["frequency"][0], DIVIDER_NOISE_HZ):
        raise spice.SimError(f"{folder / 'point.raw'} is not one point at {DIVIDER_NOISE_HZ:g} Hz")
    return float(raw["onoise_spectrum"][0] ** 2), float(op[key][0])


def worst_edge(edges):
    """The edge whose nodes add up to the largest jitter in power: (its index, its jitter in s)."""
    if not edges or any(not e for e in edges):
        raise ValueError("no divider edge, or an edge with no node")
    total = [float(np.sqrt(sum(s ** 2 for s in e.values()))) for e in edges]
    k = int(np.argmax(total))
    return k, total[k]


def divider_jitter(run, name="noise_divider_dev"):
    """The divider's added jitter (s rms) on an fb edge, the larger of the run's last DIVIDER_EDGES,
    each from its path's nodes added in power. Each node's point holds every gate node where the
    transient was at the node's crossing, the node itself at vdd / 2. Returns (jitter, [{node: s}]
    an edge, the index of the larger edge)."""
    header, netlist = spice.corner_files()
    vdd = float(spice.corner_param("vdd"))
    nodes, held = run["nodes"], run["held"]
    t = nodes["time"]
    fb = ms.crossings(t, nodes["fb"], vdd / 2, "rise")
    if fb.size < DIVIDER_EDGES + 1:
        raise spice.SimError(f"the divider run holds {fb.size} fb edges, under {DIVIDER_EDGES + 1}")
    span = 1 / (blockfit.DIVIDER_GHZ * 1e9)
    base = spice.workdir(name)
    shutil.rmtree(base)
    edges = []
    for j, t_fb in enumerate(fb[-DIVIDER_EDGES:]):
        edge = {}
        for node, tc, slope in path_crossings(nodes, t_fb, vdd, span):
            values = {n: float(np.interp(tc, t, nodes[n])) for n in held}
            values[node] = vdd / 2
            case = divider_point_case(header, netlist, held, values, node)
            folder, _ = spice.run(DIVIDER_POINT_DECK.read_text(), f"{name}/edge{j}_{node.replace('.', '_')}",
                                  inputs={"case.inc": case})
            s_i, current = divider_point(folder, f"vh{held.index(node):02d}")
            edge[node] = node_jitter(s_i, current, slope, vdd)
        edges.append(edge)
    k, jit = worst_edge(edges)
    return jit, edges, k


# ---------------------------------------------------------------------------------------------
# Budget
# ---------------------------------------------------------------------------------------------

LOOP_KEYS = ("ratio", "fref", "icp", "kvco", "r", "c1", "c2", "tau_vi", "t_on", "s_icp", "divider_jitter")


def check_loop(loop):
    """Raise ValueError on a missing or unusable loop parameter."""
    need = ("f0",) if "open_loop" in loop else LOOP_KEYS
    for k in need:
        if k not in loop:
            raise ValueError(f"loop parameter {k} is missing")
    for k in LOOP_KEYS + ("f0", "temp_c"):
        if k not in loop or loop[k] is None or (k == "s_icp" and callable(loop[k])):
            continue
        try:
            v = float(loop[k])
        except (TypeError, ValueError):
            raise ValueError(f"loop parameter {k} = {loop[k]!r} is not a number") from None
        floor_ok = k in ("tau_vi", "t_on", "s_icp", "temp_c")
        if not np.isfinite(v) or (v < 0 and k != "temp_c") or (v == 0 and not floor_ok):
            raise ValueError(f"loop parameter {k} = {loop[k]} is not a usable value")


def open_loop(loop, f):
    """The loop gain at offset f (Hz), or the callable the loop dict carries in its place."""
    if "open_loop" in loop:
        return loop["open_loop"](f)
    s = 2j * np.pi * f
    r, c1, c2 = loop["r"], loop["c1"], loop["c2"]
    z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    tref = 1 / loop["fref"]
    return loop["icp"] * loop["kvco"] * z / (loop["ratio"] * s) * np.exp(-s * tref / 2) / (1 + s * loop["tau_vi"])


def jitter(sources, loop, f=None):
    """Output phase noise by source and the integrated jitter at one ratio.

    sources: measure()'s dict (or one of the same form). loop: ratio, fref, icp (A), kvco (Hz/V at the
    lock point), r (ohm), c1, c2 (F), tau_vi and t_on (s), s_icp (the pump's noise current into vctrl,
    A^2/Hz, a number or a callable of f, pump_current), divider_jitter (s rms an fb edge, white);
    optional f0 (Hz, default ratio x fref), temp_c, open_loop (a callable f -> loop gain, replacing the
    pump loop's). The ring's and the chain's S_f are taken as ~ f^2 from sources["f0"] to f0.
    """
    check_loop(loop)
    for k in ("f0", "ring", "chain", "chain_f"):
        if k not in sources:
            raise ValueError(f"noise sources lack {k}")
    f = np.logspace(np.log10(F_LO), np.log10(F_HI), 801) if f is None else np.asarray(f, float)
    f0 = float(loop.get("f0", loop.get("ratio", 0) * loop.get("fref", 0)))
    if not f0 > 0:
        raise ValueError("no output frequency: give f0, or ratio and fref")
    scale = (f0 / sources["f0"]) ** 2           # S_f of the ring and chain taken as ~ f^2
    g = open_loop(loop, f)
    hp = np.abs(1 / (1 + g)) ** 2
    lp = np.abs(g / (1 + g)) ** 2
    s_phi = {}
    for name, s in sources["ring"].items():
        s_phi[name] = scale * (s["white"] + s["flicker"] / f) / f ** 2 * hp
    cf = np.asarray(sources["chain_f"], float)
    for name, s in sources["chain"].items():
        s_f = np.exp(np.interp(np.log(f), np.log(cf), np.log(np.maximum(s, 1e-300))))
        s_phi[name] = scale * s_f / f ** 2 * hp
    if "open_loop" not in loop:
        temp = float(loop.get("temp_c", sources.get("temp_c", 27.0))) + 273.15
        s = 2j * np.pi * f
        vco = loop["kvco"] / (1j * f) / (1 + s * loop["tau_vi"])      # rad per volt on vctrl
        z = np.abs((1 + s * loop["r"] * loop["c1"]) /
                   (s * (loop["c1"] + loop["c2"]) * (1 + s * loop["r"] * loop["c1"] * loop["c2"] /
                                                    (loop["c1"] + loop["c2"]))))
        s_icp = loop["s_icp"](f) if callable(loop["s_icp"]) else float(loop["s_icp"])
        s_icp = np.broadcast_to(np.asarray(s_icp, float), f.shape)
        if not (np.all(np.isfinite(s_icp)) and np.all(s_icp >= 0)):
            raise ValueError("the pump's noise current is not finite and non-negative")
        s_phi["pump"] = s_icp * z ** 2 * np.abs(vco) ** 2 * hp
        t_r = loop["c1"] / (loop["c1"] + loop["c2"] + s * loop["r"] * loop["c1"] * loop["c2"])
        s_phi["filter R"] = 4 * K_BOLTZMANN * temp * loop["r"] * np.abs(t_r * vco) ** 2 * hp
        s_div = (2 * np.pi * loop["fref"] * loop["divider_jitter"]) ** 2 / (loop["fref"] / 2)
        s_phi["divider"] = loop["ratio"] ** 2 * s_div * lp
    shares = {k: float(np.sqrt(np.trapezoid(v, f)) / (2 * np.pi * f0) * 1e12) for k, v in s_phi.items()}
    total = sum(s_phi.values())
    jit = float(np.sqrt(np.trapezoid(total, f)) / (2 * np.pi * f0) * 1e12)
    if not np.isfinite(jit):
        raise ValueError("the integrated jitter is not finite")
    basis = sources.get("basis", f"measured at {sources['f0'] / 1e9:.4f} GHz, S_f scaled as f^2")
    return {"jitter_ps": jit, "shares_ps": shares, "f": f, "basis": basis,
            "divider_jitter": loop.get("divider_jitter"),
            "L_dbc": {k: 10 * np.log10(v / 2) for k, v in s_phi.items()},
            "L_total": 10 * np.log10(total / 2), "f0": f0}


def report(res, label):
    """Print each source's share, the largest first, and where the ring's and the divider's come from."""
    print(f"# noise budget {label}: estimate, from the ring's impulse sensitivity and .noise "
          f"(schematic); reference taken as ideal", flush=True)
    for k, v in sorted(res["shares_ps"].items(), key=lambda kv: -kv[1]):
        print(f"#   {k:34s} {v:7.3f} ps", flush=True)
    print(f"#   {'total (rss)':34s} {res['jitter_ps']:7.3f} ps, 10 kHz..100 MHz", flush=True)
    print(f"#   control {res['basis']}; pump from its own .noise runs at the N = 16 lock point; "
          f"divider {res['divider_jitter'] * 1e12:.3f} ps white an fb edge from its own runs", flush=True)


def plot(res, path, title, shown=8):
    """Phase noise by source (PNG): the largest shown sources apiece, the rest summed."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    order = sorted(res["L_dbc"], key=lambda k: -res["shares_ps"][k])
    rest = order[shown:]
    fig, ax = plt.subplots(figsize=(7.2, 4.4), dpi=100)
    for k, colour in zip(order[:shown], plt.cm.tab10.colors):
        ax.semilogx(res["f"], res["L_dbc"][k], lw=1.2, color=colour, label=f"{k} ({res['shares_ps'][k]:.2f} ps)")
    if rest:
        power = sum(10 ** (res["L_dbc"][k] / 10) for k in rest)
        share = np.sqrt(sum(res["shares_ps"][k] ** 2 for k in rest))
        ax.semilogx(res["f"], 10 * np.log10(power), "--", lw=1, color="0.5",
                    label=f"{len(rest)} others together ({share:.2f} ps)")
    ax.semilogx(res["f"], res["L_total"], "k", lw=2, label=f"total ({res['jitter_ps']:.2f} ps rms)")
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(title, fontsize=9)
    top = float(np.max(res["L_total"]))
    ax.set_ylim(top - 50, top + 5)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=6.5, loc="center left", bbox_to_anchor=(1.01, 0.5))
    fig.tight_layout()
    fig.savefig(path, bbox_inches="tight")
    plt.close(fig)
