"""Akerin VCO tuning table on transistors."""

import numpy as np

from akerin import measure as ms
from akerin import spice

BANDS = tuple(range(8))
SETTLE_S = 1.4e-9       # after a vctrl step of up to 0.13 V upwards (0.6% left after 1.0 ns at ss_hot)
SETTLE_DOWN_S = 1.8e-9  # downwards: near 0.20 V the V-to-I has less loop gain and settles more slowly
BAND_SETTLE_S = 0.6e-9  # after a band switch at constant vctrl: only the ring moves
# Lower bounds of each band's frequency at 0.20 V over the five corners (GHz, with ~5% margin): the
# windows hold WINDOW_PERIODS of these periods, so at least three rising crossings at any corner.
F_SLOW_GHZ = (1.2, 1.42, 1.69, 2.0, 2.37, 2.81, 3.34, 4.0)
WINDOW_PERIODS = 3.1
SETTLE_LIMIT = 0.005
START_S = 50.0e-9     # power-up: the bias block's start-up allowance, then the ring
MAX_STEP_S = 2e-12    # >= 50 steps a cycle up to 10 GHz; 3 ps made trap stall at ff_cold
EDGE_S = 20e-12
VMID_RATIO = 0.465


def default_levels(vdd):
    """The coarse table: the lock range's ends and vmid."""
    return np.array([0.20, VMID_RATIO * vdd, 0.45])


def window_s(band):
    """Measurement window of a band (s)."""
    return WINDOW_PERIODS / (F_SLOW_GHZ[band] * 1e9)


def schedule(levels, bands=BANDS):
    """Start and measurement window of each (band, level) step, in run order.

    Levels run up in even bands and down in odd ones (by position in the run, so any band list
    works), and a band keeps the last level of the band before it.
    """
    steps = []
    t = START_S
    order = list(range(len(levels)))
    for n, b in enumerate(bands):
        seq = order if n % 2 == 0 else order[::-1]
        for k, i in enumerate(seq):
            settle = BAND_SETTLE_S if k == 0 else (SETTLE_S if i > seq[k - 1] else SETTLE_DOWN_S)
            if n == 0 and k == 0:
                settle = 0.0
            m1 = t + settle + window_s(b)
            steps.append((b, i, t, t + settle, m1))
            t = m1
    return steps, t


def _pwl(points):
    """ngspice pwl() text from (time, value) pairs."""
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def _loads(netlist_text):
    """Instances that load ck: the real prescaler and selector when they are cells, else inverters."""
    low = netlist_text.lower()
    lines, real = [], []
    if ".subckt akerin_prescaler" in low:
        lines.append("xpre vdd 0 ck mcl p akerin_prescaler")
        lines.append("Vmc mcl 0 0")
        real.append("prescaler")
    else:
        lines.append("* stand-in for the prescaler's clock input: a kit INVx1-sized inverter (3/3 fins)")
        lines.append("Nlp1 ld1 ck 0 0 nmos_lvt l=20n nfin=3")
        lines.append("Nlp2 ld1 ck vdd vdd pmos_lvt l=20n nfin=3")
    if ".subckt akerin_selector" in low:
        lines.append("xsel vdd 0 refl ck sell rstl selout akerin_selector")
        lines.append("Vref refl 0 0")
        lines.append("Vsel sell 0 0")
        lines.append("Vrst rstl 0 {vdd}")
        lines.append("Csel selout 0 2f")
        real.append("selector")
    else:
        lines.append("* stand-in for the selector's ck input: a kit INVx1-sized inverter (3/3 fins)")
        lines.append("Nls1 ld2 ck 0 0 nmos_lvt l=20n nfin=3")
        lines.append("Nls2 ld2 ck vdd vdd pmos_lvt l=20n nfin=3")
    return "\n".join(lines), real


def deck(levels, vdd, header, netlist, bands=BANDS):
    """The deck text for one run over all bands and levels, and its total time."""
    steps, t_end = schedule(levels, bands)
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
    with open(netlist) as f:
        loads, real = _loads(f.read())
    text = f"""akerin_vco tuning: bias + vco + ck loads, bands and vctrl stepped in one run
.include {header}
.include {netlist}
* Power-up from 0 V (uic): the supply ramps in 0.2 ns with en = 1 and hold = 1, so each run starts the
* bias block from its zero state; the first level is measured after START_S. Static controls through 1 kOhm.
Vdd vdd 0 pwl(0 0 0.2n {{vdd}})
* the VCO has its own supply source so that its power is measured apart from the bias and the loads
Vddv vddv 0 pwl(0 0 0.2n {{vdd}})
Vens ens 0 pwl(0 0 0.2n {{vdd}})
Ren ens en 1k
Rbe ens ben 1k
Rho ens hold 1k
Vvcs vcs 0 {_pwl(vc)}
Rvc vcs vctrl 1k
Vb2s b2s 0 {_pwl(bits[2])}
Rb2 b2s band2 1k
Vb1s b1s 0 {_pwl(bits[1])}
Rb1 b1s band1 1k
Vb0s b0s 0 {_pwl(bits[0])}
Rb0 b0s band0 1k
* 20 fF of wire on each control node the deck drives: a node of gate capacitance alone behind 1 kOhm
* (tau ~ 0.1..1 ps, far under the time step) made trap ring and stalled the time step at ff_cold
Cwen en 0 20f
Cwbe ben 0 20f
Cwho hold 0 20f
Cwvc vctrl 0 20f
Cwb2 band2 0 20f
Cwb1 band1 0 20f
Cwb0 band0 0 20f
xbias vdd 0 ben hold vbn vbp iu_cp iu_vco vmid akerin_bias
* the pump's unit current goes into a diode as the pump's input presents it
Ncpd iu_cp iu_cp 0 0 nmos_lvt l=40n nfin=4
xvco vddv 0 en vctrl band2 band1 band0 vbn iu_vco ck akerin_vco
{loads}
.options method=trap
.tran 1p {t_end:.6e} 0 {MAX_STEP_S:.3e} uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata ck.tsv v(ck) v(vctrl) v(vmid) i(Vddv)
.endc
.end
"""
    return text, steps, real


def measure(levels=None, name="vcochar", bands=BANDS):
    """f(band, vctrl) at the corner signoff set up, from one transient of bias, VCO and ck's loads.

    The loads are the prescaler's and selector's clock inputs when those cells are in the netlist,
    else two INVx1-sized inverters (said in the table's header). Bands switch inside the run, and vctrl
    (behind 1 kOhm) steps through the levels, up in even bands and down in odd ones, so a band switch
    never comes with a vctrl step. Each level's frequency comes from the rising crossings of ck at
    vdd/2 over a window of WINDOW_PERIODS slowest periods, and a window whose first and last periods
    differ by more than SETTLE_LIMIT fails the run.

    Returns {'vctrl': levels (V), 'f_ghz': bands x levels, 'p_mw': the VCO's own supply power (mW),
    'bands', 'vdd', 'vmid' (measured, hold = 1), 'vmid_nominal', 'run' (folder), 'loads',
    'settle_pct' (largest period drift inside a window)}, and writes tuning.txt in the run folder.
    """
    header, netlist = spice.corner_files()
    vdd = float(spice.corner_param("vdd"))
    levels = default_levels(vdd) if levels is None else np.asarray(levels, dtype=float)
    bands = list(bands)
    if levels.ndim != 1 or levels.size < 2 or np.any(np.diff(levels) <= 0):
        raise spice.SimError(f"levels must be an ascending list of at least 2 voltages: {levels}")
    text, steps, real = deck(levels, vdd, header, netlist, bands)
    folder, _ = spice.run(text, name)
    tab = spice.read_table(folder / "ck.tsv", ["time", "v(ck)", "v(vmid)", "i(Vddv)"])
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
    # take vmid over the run's second half: it settles more slowly than the ring
    sel = t > t[-1] / 2
    vmid = float(np.mean(tab["v(vmid)"][sel]))
    out = {"vctrl": levels, "f_ghz": f, "p_mw": p, "bands": bands, "vdd": vdd, "vmid": vmid,
           "vmid_nominal": VMID_RATIO * vdd, "run": folder, "loads": real, "settle_pct": 100 * drift}
    write_table(folder / "tuning.txt", out)
    return out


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
