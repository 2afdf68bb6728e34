"""Akerin divider open-loop run on transistors."""

import argparse
import sys

import numpy as np

from akerin import measure as meas, spice

RATIOS = (12, 13, 14, 15, 16)
PERIODS = 7        # fb periods spent at each ratio
SETTLE = 2         # fb periods after a ratio change that are not counted
EDGE = 20e-12      # edge time of every bench source
T_RAMP = 200e-12   # supply ramp at power-up
SIGMA_VT = 0.012   # threshold mismatch sigma of one transistor instance (V)
DECK = spice.ROOT / "benches" / "divider.sp"


def ratio_codes(n):
    """(m4, s1, s0) for N = 4M + S: M = 3 with S = 0..3 gives 12..15, M = 4 with S = 0 gives 16."""
    if n == 16:
        return 1, 0, 0
    if 12 <= n <= 15:
        s = n - 12
        return 0, (s >> 1) & 1, s & 1
    raise ValueError(f"ratio {n} is outside 12..16")


def schedule(f_in, ratios, periods=PERIODS):
    """(reset release, [(N, t_start, t_end)], stop time) for one run at input frequency f_in (Hz)."""
    if f_in <= 0:
        raise ValueError(f"input frequency must be positive, is {f_in}")
    if not ratios:
        raise ValueError("no ratio asked for")
    t = t_rst = max(2e-9, 16.0 / f_in)          # >= 3 prescaler cycles with rst_n low
    segs = []
    for n in ratios:
        ratio_codes(n)
        dt = periods * n / f_in
        segs.append((n, t, t + dt))
        t += dt
    return t_rst, segs, t + 2.0 / f_in


def _pwl(levels_times, vdd):
    """PWL text for a 0/1 level list [(t, level)] with EDGE-long ramps; the first entry is at t = 0."""
    pts = [f"0 {levels_times[0][1] * vdd:.4g}"]
    cur = levels_times[0][1]
    for t, lv in levels_times[1:]:
        if lv != cur:
            pts.append(f"{t:.6e} {cur * vdd:.4g}")
            pts.append(f"{t + EDGE:.6e} {lv * vdd:.4g}")
            cur = lv
    return "pwl(" + " ".join(pts) + ")"


def case(header, netlist, f_in, ratios, vdd, step=1e-12, duty=0.5, periods=PERIODS, max_step=None):
    """The case.inc of one run of the divider deck: corner files, the clock's and the transient's
    parameters, and the ratio and reset sources. duty: the clock source's high share. max_step: the
    transient's largest step, step when None."""
    t_rst, segs, t_stop = schedule(f_in, ratios, periods)
    per = 1.0 / f_in
    e_ck = min(EDGE, per / 4)                   # the source's edges; the driver sharpens them
    if not 0.2 <= duty <= 0.8:
        raise ValueError(f"duty {duty} is outside 0.2..0.8")
    if max_step is not None and not max_step > 0:
        raise ValueError(f"the largest step must be positive, is {max_step}")
    bits = {"m4": [], "s1": [], "s0": []}
    for n, t0, _ in segs:
        m4, s1, s0 = ratio_codes(n)
        for k, v in (("m4", m4), ("s1", s1), ("s0", s0)):
            bits[k].append((t0 if bits[k] else 0.0, v))
    lines = [f"* Akerin divider case at {f_in / 1e9:.4g} GHz, written by akerin.divchar",
             f".include {header}", f".include {netlist}",
             f".param tramp={T_RAMP:g} tedge={e_ck:g} tlow={(1 - duty) * per - e_ck:.6e} tck={per:.6e}",
             f".param tstep={step:.3g} tstop={t_stop:.6e} tmax={max_step or step:.3g}",
             f"* ratios {' '.join(str(n) for n in ratios)} in turn, generated from the schedule"]
    lines += [f"Vc{k} {k}_s 0 {_pwl(v, vdd)}" for k, v in bits.items()]
    lines.append(f"Vrst rst_s 0 {_pwl([(0.0, 0), (t_rst, 1)], vdd)}")
    return "\n".join(lines) + "\n"


def analyse(tab, f_in, ratios, vdd, periods=PERIODS):
    """Counts per ratio, block powers (mW) and the mc margin (ck periods) from one run's table."""
    t_rst, segs, _ = schedule(f_in, ratios, periods)
    t = tab["time"]
    half = vdd / 2.0
    ck = meas.crossings(t, tab["v(ck)"], half, "rise")
    fb = meas.crossings(t, tab["v(fb)"], half, "rise")
    counts = {}
    for n, t0, t1 in segs:
        e = fb[(fb > t0) & (fb < t1)]
        counts[n] = [int(c) for c in counts_between(ck, e, SETTLE)]
        if not counts[n]:
            raise spice.SimError(f"ratio {n}: fewer than {SETTLE + 2} fb edges in its stretch")
    t0, t1 = segs[0][1], segs[-1][2]
    p_ps = meas.mean_power(t, tab["i(Vdp)"], vdd, t0, t1) * 1e3
    p_sw = meas.mean_power(t, tab["i(Vds)"], vdd, t0, t1) * 1e3
    p_ck = meas.mean_power(t, tab["i(Vdk)"], vdd, t0, t1) * 1e3
    if any(n not in (12, 16) for n in ratios):      # mc moves only when S > 0
        margin, delay = mc_margin(t, tab, ck, half, t0)
    else:
        margin, delay = np.nan, np.nan
    fb_delay = fb_delays(t, tab, ck, fb[(fb > t0) & (fb < t1)], half)
    w = (t >= t0) & (t <= t1)
    duty = meas.duty(t[w], tab["v(ck)"][w], half)
    return {"counts": counts, "power_prescaler_mw": p_ps, "power_swallow_mw": p_sw,
            "power_ck_driver_mw": p_ck, "mc_margin_periods": margin * f_in,
            "mc_delay_ps": delay * 1e12, "ck_duty_pct": duty,
            "fb_delay_ps": float(np.mean(fb_delay)) * 1e12,
            "fb_delay_spread_ps": float(np.ptp(fb_delay)) * 1e12}


def counts_between(ck_edges, fb_edges, skip):
    """ck rising edges in [fb[k], fb[k+1]) for each adjacent pair of fb edges after the first skip."""
    ck_edges = np.asarray(ck_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    for name, e in (("ck", ck_edges), ("fb", fb_edges)):
        if e.ndim != 1 or not np.all(np.isfinite(e)) or np.any(np.diff(e) <= 0):
            raise ValueError(f"{name} edges must be finite and strictly ascending")
    fb_edges = fb_edges[skip:]
    if fb_edges.size < 2:
        return np.array([], dtype=int)
    if ck_edges.size == 0 or ck_edges[0] >= fb_edges[0]:
        raise ValueError("ck edges must start before the first counted fb edge")
    return np.diff(np.searchsorted(ck_edges, fb_edges, side="left")).astype(int)


def mc_margin(t, tab, ck, half, t_from):
    """(setup, delay) in s: the least time from an mc mid-swing crossing to the next decision edge
    (the ck edge that drops q2), and the least time from a decision edge to the mc crossing after it."""
    q2f = meas.crossings(t, tab["v(xps.q2)"], half, "fall")
    mc = np.sort(np.concatenate([meas.crossings(t, tab["v(mc)"], half, e) for e in ("rise", "fall")]))
    mc = mc[mc > t_from]
    # decision edge of each q2 fall: the last ck rising crossing before it
    j = np.searchsorted(ck, q2f) - 1
    dec = ck[j[j >= 0]]
    k = np.searchsorted(dec, mc)
    ok = (k < dec.size) & (k > 0)
    if not np.any(ok):
        raise spice.SimError("no mc transition lies between two prescaler decision edges")
    return float(np.min(dec[k[ok]] - mc[ok])), float(np.min(mc[ok] - dec[k[ok] - 1]))


def fb_delays(t, tab, ck, fb, half):
    """Delay (s) of each fb rising edge from the ck edge that caused it: the decision edge (last ck
    rising crossing) before the last q2 fall before that fb edge."""
    q2f = meas.crossings(t, tab["v(xps.q2)"], half, "fall")
    i = np.searchsorted(q2f, fb) - 1
    if fb.size == 0 or np.any(i < 0):
        raise spice.SimError("an fb edge has no prescaler cycle before it")
    j = np.searchsorted(ck, q2f[i]) - 1
    if np.any(j < 0):
        raise spice.SimError("a q2 fall has no ck edge before it")
    return fb - ck[j]


def with_mismatch(netlist_text, seed, sigma=SIGMA_VT):
    """The cell netlist with a threshold offset delvtrand ~ N(0, sigma) on every transistor instance
    (lines starting with N), drawn in order from a fixed seed."""
    rng = np.random.default_rng(seed)
    out, n = [], 0
    for line in netlist_text.splitlines():
        if line[:1] in "Nn" and ("nmos" in line or "pmos" in line):
            line = f"{line.split('$')[0].rstrip()} delvtrand={rng.normal(0.0, sigma):.5f}"
            n += 1
        out.append(line)
    if n == 0:
        raise ValueError("the netlist holds no transistor instance")
    return "\n".join(out) + "\n"


def characterise(f_in_ghz, ratios=RATIOS, files=None, name=None, duty=0.5, seed=None, periods=PERIODS,
                 max_step=None):
    """Run the divider at f_in_ghz (GHz) through ratios; see analyse() for what it returns.

    One transient walks through the ratios in order, switching m4, s1 and s0 at the end of each
    ratio's stretch. For each ratio N it counts the ck cycles between adjacent fb rising edges once the
    counter has run SETTLE fb periods at that ratio. The same run gives the mean supply power of each
    block and the mc timing margin, from mc's mid-swing crossing to the prescaler's next decision edge
    (the ck edge on which q2 falls) in ck periods, nan when every ratio has S = 0.
    seed: a fixed mismatch draw (SIGMA_VT threshold offset on every block transistor); None = none.
    periods: fb periods at each ratio, the first SETTLE of them not counted. max_step: the
    transient's largest step (s); None takes the output step, min(1 ps, a hundredth of a ck period)."""
    hdr, net = files or spice.corner_files()
    inputs = {}
    if seed is not None:
        # write the seed's netlist into the run folder, one delvtrand a transistor
        inputs["cells_mismatch.spice"] = with_mismatch(open(net).read(), seed)
        net = "cells_mismatch.spice"
        name = name or f"divchar_{f_in_ghz:.4g}ghz_seed{seed}"
    vdd = float(spice.corner_param("vdd"))
    f_in = float(f_in_ghz) * 1e9
    step = min(1e-12, 1.0 / f_in / 100.0)
    name = name or f"divchar_{f_in_ghz:.4g}ghz"
    inputs["case.inc"] = case(hdr, net, f_in, tuple(ratios), vdd, step, duty, periods, max_step)
    print(f"# divchar: {name} at {f_in_ghz:g} GHz, ratios {list(ratios)}", flush=True)
    if not DECK.is_file():
        raise spice.SimError(f"missing deck {DECK}")
    d, _ = spice.run(DECK.read_text(), name, inputs=inputs)
    tab = spice.read_table(d / "tr.txt", ["time", "v(ck)", "v(fb)", "v(mc)", "v(xps.q2)",
                                          "i(Vdp)", "i(Vds)", "i(Vdk)"])
    return analyse(tab, f_in, tuple(ratios), vdd, periods)


def measure(f_in_ghz, ratios=RATIOS, files=None):
    """dict N -> list of input cycles counted between adjacent fb rising edges, at f_in_ghz (GHz)."""
    return characterise(f_in_ghz, ratios, files)["counts"]


def count_error(counts):
    """max |count - N| over every ratio and interval (0 when every ratio counts right)."""
    if not counts or any(len(c) == 0 for c in counts.values()):
        raise ValueError("a ratio has no counted interval")
    return max(max(abs(c - n) for c in cs) for n, cs in counts.items())


def main(argv=None):
    """Print count_error, the block powers and the mc margin at each frequency and seed; 1 when a run
    counts wrong (unless --fmax)."""
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("f_ghz", type=float, nargs="+", help="input frequencies (GHz)")
    ap.add_argument("--fmax", action="store_true",
                    help="also print the highest of the given frequencies below the first that counts wrong")
    ap.add_argument("--ratios", type=int, nargs="+", default=list(RATIOS), help="ratios, in run order")
    ap.add_argument("--duty", type=float, default=0.5, help="high share of ck at the driver's output")
    ap.add_argument("--seeds", type=int, nargs="+", default=[None],
                    help="fixed mismatch seeds (12 mV sigma on every transistor); default none")
    ap.add_argument("--ss", type=float, metavar="F_GHZ",
                    help="at the slow process corners run this one frequency instead")
    a = ap.parse_args(argv)
    corner = spice.corner_param("corner", "?")
    if a.ss is not None and spice.corner_param("process", "") == "ss":
        a.f_ghz = [a.ss]
    best, bad = None, False
    for f, seed in ((f, s) for f in a.f_ghz for s in a.seeds):
        r = characterise(f, tuple(a.ratios), duty=a.duty, seed=seed)
        err = count_error(r["counts"])
        src = f"schematic, divider open loop, {corner}, {f:g} GHz, ck duty {a.duty:g}"
        if seed is not None:
            src += f", mismatch seed {seed}"
        for n, cs in r["counts"].items():
            print(f"# N = {n}: counts {cs}", flush=True)
        print(f"# ck duty at the prescaler's input {r['ck_duty_pct']:.1f}%; fb rises "
              f"{r['fb_delay_ps']:.1f} ps (spread {r['fb_delay_spread_ps']:.2f} ps) after its ck edge",
              flush=True)
        spice.figure("count_error", err, src)
        spice.figure("power_prescaler_mw", r["power_prescaler_mw"], src)
        spice.figure("power_swallow_mw", r["power_swallow_mw"], src)
        spice.figure("power_ck_driver_mw", r["power_ck_driver_mw"], src + ", ck driver's last "
                     "inverter with the prescaler's clock pin")
        if np.isfinite(r["mc_margin_periods"]):
            spice.figure("mc_margin_periods", r["mc_margin_periods"], src)
            spice.figure("mc_delay_ps", r["mc_delay_ps"], src + ", decision edge to mc")
        if err == 0 and not bad:
            best = f
        else:
            bad = True
            if not a.fmax:
                return 1
    if a.fmax:
        if best is None:
            raise spice.SimError("no frequency counted right")
        spice.figure("f_max_ghz", best, f"schematic, divider open loop, {corner}, "
                     f"highest of {a.f_ghz} GHz below the first wrong count")
    return 0


if __name__ == "__main__":
    sys.exit(main())
