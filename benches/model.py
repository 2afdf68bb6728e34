#!/usr/bin/env python3
"""Akerin model bench."""

import multiprocessing
import os
import pathlib
import sys
from concurrent.futures import ProcessPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from akerin import blockfit, ctrl, model, noise, spice, vcochar  # noqa: E402

RATIOS = (12, 13, 14, 15, 16)
# Run each cold start 0.1 us past the lock time's limit (3 us), so that a lock up to the limit is still
# followed by the 10 good cycles that make it a lock.
T_COLD = 3.1e-6
# The cold starts run the event deck with the logic's own 10 ps d_cosim delay: a longer one delays every
# band, en and hold change and moves the phase at which the loop closes. d_cosim cuts any step longer
# than its delay, so the maximum step stays under it.
T_MAX = 9e-12
RC_CASES = ((0.8, 0.8), (0.8, 1.2), (1.2, 0.8), (1.2, 1.2))
# Seeded sigma of the pump unit current: the bias block's share, 30 seeds of 12 mV at tt
# (`signoff sim dev/bias-mismatch.toml spread --corner tt`). The pump's own arrays add to it.
ICP_SIGMA = 0.070
# the registers accept pump codes 2..5 (default 3)
PUMP_CODES = (2, 5)


class Stop(spice.SimError):
    """A result that voids the rest of the bench: a failed search, no lock, a lock point or an
    open-loop frequency outside its bounds."""


def check_cold(res, ratio):
    """Stop on cal_fail, on no lock at the end of the run, or on a lock point outside 0.20..0.45 V."""
    if res["cal_fail"]:
        raise Stop(f"N = {ratio}: the band search raised cal_fail (band {res['band']}); see {res['run']}")
    if not res["locked"]:
        raise Stop(f"N = {ratio}: not locked at the end of the cold start; see {res['run']}")
    v = res["vctrl_lock_v"]
    lo, hi = model.LOCK_RANGE
    if not lo <= v <= hi:
        raise Stop(f"N = {ratio}: lock point {v:.4f} V outside {lo:.2f}..{hi:.2f} V (band {res['band']}); "
                   f"see {res['run']}")
    return res


def ring_table():
    """One coarse ring table: every band at 0.20 V, vmid and 0.45 V."""
    vdd = float(spice.corner_param("vdd"))
    return vcochar.measure(levels=[0.20, model.VMID_FRAC * vdd, 0.45])


def powerup_nodes(table):
    """Every node at the end of the ring table's power-up run."""
    return vcochar.read_nodes(pathlib.Path(table["powerup"]) / "nodes.raw")


def characterise(divider_run=None, divider_source=None):
    """The ring table and every model parameter, fitted from block runs at this corner."""
    corner = spice.corner_param("corner", "?")
    print(f"# ring table at {corner}: 8 bands at 0.20 V, vmid, 0.45 V", flush=True)
    table = ring_table()
    print(f"# ring table done: {table['run']}, vmid {table['vmid']:.4f} V, "
          f"{table['f_ghz'].min():.3f}..{table['f_ghz'].max():.3f} GHz", flush=True)
    params, sources, extra = blockfit.fit(table, divider_run, divider_source)
    blockfit.report(params, sources, extra)
    return table, params, sources, extra


def cold(table, params, ratio):
    """A cold start at one ratio with the whole logic and its C++ driver, checked by check_cold."""
    if ratio == 16:
        ctrl.set_scenario("power_up_16")
    else:
        ctrl.set_scenario("power_up_n", ratio=ratio)
    res = model.cold_start(table, params, ratio=ratio, t_stop=T_COLD, name=f"model_cold_n{ratio}",
                           logic=ctrl.logic_text(params["t_div"]), logic_kind="the whole logic (d_cosim)",
                           events=("locked", "cal_fail"), divider=False, t_release=ctrl.T_RELEASE,
                           square=True, t_max=T_MAX)
    print(f"# N = {ratio}: band {res['band']} (cal_fail {res['cal_fail']}), hold falls at "
          f"{(res['t_close'] - res['t_release']) * 1e6:.3f} us, locked {res['locked']}, "
          f"lock point {res['vctrl_lock_v']:.4f} V, run to {res['t_slow'][-1] * 1e6:.3f} us in "
          f"{res['seconds']:.1f} s, {res['run']}", flush=True)
    return check_cold(res, ratio)


def cold_starts(table, params, ratios=RATIOS, start=cold, side_by_side=True):
    """Every ratio's cold start, the first failure raised. Side by side, each runs in a process of its
    own, which sets its own driver scenario and runs one single-threaded ngspice in its own folder;
    otherwise they run one after another in this process."""
    if not side_by_side:
        return {n: start(table, params, n) for n in ratios}
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(len(ratios), mp_context=context) as pool:
        futures = {n: pool.submit(start, table, params, n) for n in ratios}
    return {n: futures[n].result() for n in ratios}


def check_margin(g, case):
    """Stop on a loop whose phase margin is not positive, after its figure or note has been printed."""
    if not g["stable"]:
        raise Stop(f"{case}: the loop is not stable, phase margin {g['pm_deg']:.1f} deg at "
                   f"{g['bw_mhz']:.2f} MHz")
    return g


def loop_figures(g, case):
    """bw_mhz and pm_deg of one loop gain, the margin printed as it is even when not positive."""
    spice.figure("bw_mhz", g["bw_mhz"], case)
    spice.figure("pm_deg", g["pm_deg"], case)
    return check_margin(g, case)


def loop_note(g, ratio, what):
    """bw and pm of a case that no row judges, as a comment line."""
    print(f"# N = {ratio}: {what}: bw {g['bw_mhz']:.2f} MHz, pm {g['pm_deg']:.1f} deg (model)", flush=True)
    return check_margin(g, f"N = {ratio}, {what}")


def loop_rows(table, params, res, ratio, src):
    """bw_mhz and pm_deg at the corner's R and C and at the four R, C cases; the 3-sigma Icp and the
    pump codes at the ends of the registers' range as notes."""
    at = dict(band=res["band"], vctrl=res["vctrl_lock_v"], ratio=ratio)
    g = model.loop_gain(table, params, **at)
    case = f"{src}, N = {ratio}, band {res['band']}, linearised loop gain"
    loop_figures(g, f"{case}, corner R and C")
    for rs, cs in RC_CASES:
        gc = model.loop_gain(table, params, r_scale=rs, c_scale=cs, **at)
        loop_figures(gc, f"{case}, every R x{rs}, every C x{cs} of nominal")
    if ICP_SIGMA is None:
        print(f"# N = {ratio}: bw and pm at the 3-sigma Icp not given: the seeded Icp spread is not "
              f"measured yet", flush=True)
    else:
        for k in (-3, 3):
            gs = model.loop_gain(table, params, icp_scale=1 + k * ICP_SIGMA, **at)
            loop_note(gs, ratio, f"Icp {k:+d} sigma ({100 * k * ICP_SIGMA:+.0f}%)")

    # Scale Icp = (code + 1) I_u from the fitted code, because the pump is fitted at one code only.
    for code in PUMP_CODES:
        scale = (code + 1) / (blockfit.ICP_CODE + 1)
        gp = model.loop_gain(table, params, icp_scale=scale, **at)
        loop_note(gp, ratio, f"pump code {code} (Icp x{scale:.2f} of code {blockfit.ICP_CODE}'s fit)")
    return g


def jitter_rows(sources, s_icp, t_jit_div, params, res, ratio, g, src):
    """jitter_ps from the noise budget, with each source's share as notes."""
    loop = {"ratio": ratio, "fref": model.FREF, "icp": g["icp"], "kvco": g["kvco_ghz_per_v"] * 1e9,
            "r": params["r"], "c1": params["c1"], "c2": params["c2"], "tau_vi": params["tau_vi"],
            "t_on": params["t_on"], "s_icp": s_icp, "divider_jitter": t_jit_div}
    j = noise.jitter(sources, loop)
    noise.report(j, f"N = {ratio}")
    spice.figure("jitter_ps", j["jitter_ps"], f"{src}, N = {ratio}, band {res['band']}, noise budget "
                 f"(an estimate from the ring's impulse sensitivity and .noise; reference ideal)")
    return j


def main():
    corner = spice.corner_param("corner", "?")

    # run the divider fit with its gate nodes saved for the noise budget
    print(f"# divider run at {corner}, N = 16, {blockfit.DIVIDER_GHZ:g} GHz, gate nodes saved", flush=True)
    div = noise.divider_run()
    table, params, _, _ = characterise(div["counts_run"], f"divider run {div['run']} at N = 16, "
                                                          f"{blockfit.DIVIDER_GHZ:g} GHz (schematic)")
    src = f"model fitted at {corner} to this bench's block runs"
    # Run the cold starts in turn: each takes seconds in the event deck, so five processes side by
    # side would save little wall time and load the machine that the other benches share.
    colds = cold_starts(table, params, side_by_side=False)
    runs = {}
    for n in RATIOS:
        res = colds[n]
        spice.figure("lock_time_us", res["lock_time_us"], f"{src}, N = {n}, cold start from vctrl = 0, {res['run']}")
        spice.figure("vctrl_lock_v", res["vctrl_lock_v"], f"{src}, N = {n}, mean of the last 10 cycles, {res['run']}")
        print(f"# N = {n}: |vctrl - vmid| at the first count {res['hold_error_mv']:.1f} mV "
              f"({(res['t_count'] - res['t_hold']) * 1e9:.0f} ns after hold rises; model)", flush=True)
        runs[n] = (res, loop_rows(table, params, res, n, src))

    # Measure the ring and the chain at the N = 16 lock point, and the chain alone at every other
    # ratio's: the chain's gains follow the band and the control level, not the frequency.
    top, _ = runs[max(RATIOS)]
    measured = {}
    for n in sorted(RATIOS, reverse=True):
        res, _ = runs[n]
        f_ghz = model.ring_f(model.fit_vco(table), res["band"], res["vctrl_lock_v"])
        print(f"# noise runs at {corner}, N = {n}: band {res['band']}, {res['vctrl_lock_v']:.4f} V, "
              f"{f_ghz:.3f} GHz{'' if res is top else ', the chain alone'}", flush=True)
        measured[n] = noise.measure(res["band"], res["vctrl_lock_v"], f_ghz, powerup_nodes(table),
                                    name="noise" if res is top else f"noise_n{n}", ring=res is top)
    sources = measured[max(RATIOS)]
    at_ratio = {n: s if s is sources else noise.with_ring(s, sources) for n, s in measured.items()}

    # measure the divider's added jitter at the divider run's last fb edges
    t_jit_div, edges, worst = noise.divider_jitter(div)
    for k, edge in enumerate(edges):
        print(f"# noise: divider fb edge {k}: " + ", ".join(f"{n} {s * 1e15:.0f} fs" for n, s in edge.items()),
              flush=True)
    print(f"# noise: divider {t_jit_div * 1e12:.3f} ps an fb edge (edge {worst}, the larger), "
          f"from {div['run']}", flush=True)

    # measure the pump's noise current at the same lock point
    print(f"# noise: pump at {top['vctrl_lock_v']:.4f} V, code {noise.PUMP_CODE}, up and dn both on, then off, "
          f"each from its own power-up", flush=True)
    pump = noise.measure_pump(top["vctrl_lock_v"], sources["bias_nodes"])
    s_icp = noise.pump_current(pump, params["t_on"], model.FREF)
    parts = s_icp.parts
    print(f"# noise: pump current noise {s_icp(1e6):.3e} A^2/Hz at 1 MHz (switched part folded "
          f"{parts['folded']:.3e}, duty {parts['duty']:.4f} x white {parts['d_times_white']:.3e}, off state "
          f"{parts['off_at_1mhz']:.3e}), runs {', '.join(pump['runs'])}", flush=True)
    jit = {n: jitter_rows(at_ratio[n], s_icp, t_jit_div, params, res, n, g, src) for n, (res, g) in runs.items()}
    plot_dir = os.environ.get("AKERIN_PLOT_DIR")
    if plot_dir:
        last, _ = runs[16]
        model.plot_cold_start(last, pathlib.Path(plot_dir) / "model_cold_start.png",
                              f"Akerin model cold start, {corner}, N = 16, band {last['band']} (model)")
        worst = max(jit, key=lambda n: jit[n]["jitter_ps"])
        noise.plot(jit[worst], pathlib.Path(plot_dir) / "phase_noise.png",
                   f"Akerin phase noise by source, {corner}, N = {worst} "
                   f"(estimate: schematic sources, model loop)")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "model")
