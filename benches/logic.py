#!/usr/bin/env python3
"""Akerin logic bench"""

import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from akerin import blockfit, ctrl, model, rtlconst, spice, vcochar  # noqa: E402

TREF = model.TREF
WINDOW = 32 * TREF
RATIO_LOW = 12
OFFSET_PS = 5.0
# The sweep's ends are 7 ps so that the loop's own static offset still leaves both ends of 0 +- 5 ps inside
# them. Most windows are spent within 1.5 ps of zero, where the loop sits in lock and where a window
# boundary on fb's edge would move the counts.
SWEEP_PS = 7.0
DWELL_PS = 1.5
PLATEAU_WINDOWS = 4
RAMP_WINDOWS = 2
DWELL_WINDOWS = 89
LOCK_WINDOWS = 2 * PLATEAU_WINDOWS + 2 * RAMP_WINDOWS + DWELL_WINDOWS + 1
LEAST_WINDOWS = 100
JITTER_PS = 1.0
SEED = 6
LOR_LOCKED_GAP = 1.0e-6
LOR_SEARCH_GAP = 0.3e-6
FREQ_STEP = 0.75
# every band scaled so that band 7 at the hold voltage is 12% short of 5 GHz: it counts 56.3, passes the
# slow limit, and needs 13.6% of tuning up
SHORT = 0.88
# the override band held flat above 0.45 V one cycle in 400 short of the target: a loop that slips
# every 400 reference cycles at the rail
OVERRIDE_SHORT = 1.0 - 1.0 / 400.0
UNREACHABLE = 0.85
# the monitor's 4 fb edges, its synchronisers and the last reference period: about 7 fb periods
PUMP_OFF_LIMIT = 30e-9
# the driver's poll (50 ns), its access time-out (100 ns) and an access in flight
NO_REFERENCE_LIMIT = 250e-9
# The logic raises hold on the first edge out of reset, two edges before the driver's first write can stop
# it, so the search from 0 V starts from about 26 mV (this bench's search_zero_vmid case at tt, model).
ZERO_START_LIMIT = 0.05
T_CEILING = 8e-6
EVENTS = ("locked", "lol", "lor", "cal_fail", "sel_vco", "sw_done", "sw_pass", "m4", "s1", "s0", "en")
# The event deck's steps land on every ring edge, so the maximum step only bounds the filter's steps
# between edges. The d_cosim delay is kept above it: d_cosim cuts any step longer than its delay to
# show an output, and a cut step that ngspice then rejects leaves the logic ahead of the analog side.
T_MAX = 36e-12
LOGIC_DELAY = 40e-12

# Cost allowance: the fit's transistor runs (the three-level ring table, then the detector, hold, pump, filter
# and divider runs, 2.7 minutes together), then 12 model runs in the event deck, 55.1 us of model time in
# all at about 46k time points a microsecond and 23 us a point: 2.55M points x 23 us, 1.0 minute.
ALLOWANCE = ("ring table and block runs 2.7 min, then 12 model runs (55.1 us of model time, 2.55M points x 23 us) "
             "1.0 min, 3.7 min in all")


# ---- measurements (tests/test_logic_bench.py)

def parse_driver_log(text):
    """The driver's log: its checks, results and verdict. Raises ValueError on a log that has none."""
    checks, results, verdict = [], {}, None
    for line in text.splitlines():
        m = re.match(r"^check (.+): (ok|MISS) \(at \d+ ns\)$", line)
        if m:
            checks.append((m.group(1), m.group(2) == "ok"))
            continue
        m = re.match(r"^result (\w+) = (\d+)$", line)
        if m:
            results[m.group(1)] = int(m.group(2))
            continue
        m = re.match(r"^scenario (\w+): (pass|miss) \((\d+) checks, (\d+) missed\)$", line)
        if m:
            verdict = {"scenario": m.group(1), "pass": m.group(2) == "pass",
                       "count": int(m.group(3)), "missed": int(m.group(4))}
    if verdict is None:
        raise ValueError("the driver log has no verdict line: the scenario did not finish")
    if verdict["count"] != len(checks) or verdict["missed"] != sum(not ok for _, ok in checks):
        raise ValueError("the driver log's verdict does not match its check lines")
    if verdict["pass"] != (verdict["missed"] == 0):
        raise ValueError("the driver log's verdict contradicts its count of misses")
    return {"checks": checks, "results": results, **verdict}


def value_at(t, v, when):
    """A digital node's value at a time: its last event at or before it (-1 before the first)."""
    k = np.searchsorted(t, when, side="right") - 1
    return int(v[k]) if k >= 0 else -1


def rises(t, v, after=-np.inf, before=np.inf):
    """Times a digital node goes 0 -> 1 inside (after, before]."""
    r = model.rising(t, v)
    return r[(r > after) & (r <= before)]


def falls(t, v, after=-np.inf, before=np.inf):
    """Times a digital node goes 1 -> 0 inside (after, before]."""
    k = np.nonzero((v[1:] == 0) & (v[:-1] == 1))[0] + 1
    f = t[k]
    return f[(f > after) & (f <= before)]


def droop_mv(t, v, t0, t1):
    """Largest |v - v(t0)| over [t0, t1] (mV)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError("the droop interval is outside the waveform")
    base = float(np.interp(t0, t, v))
    w = (t >= t0) & (t <= t1)
    return float(np.max(np.abs(v[w] - base))) * 1e3


def windows_run(t_from, t_to, window=WINDOW):
    """Whole lock windows between two times."""
    if t_to < t_from:
        raise ValueError("the window span ends before it starts")
    return int((t_to - t_from) // window)


def last_cycles_ps(ref, fb, t_end, n=10):
    """Largest |fb - ref| (ps) over the last n reference edges half a period or more before t_end; inf when
    one of them has no fb edge within half a period. The driver's done flag rises just after a reference
    edge, so the fb edge of that last edge may fall after it."""
    ref = np.asarray(ref, float)
    ref = ref[ref <= t_end - TREF / 2][-n:]
    if ref.size < n:
        return np.inf
    _, err = model.edge_errors(ref, fb)
    return float(np.max(np.abs(err))) * 1e12 if err.size == n else np.inf


def nearest_bands(f_vmid_ghz, ratio, window=64, fref=model.FREF):
    """Bands the search may keep: those whose count over the check window at vmid lies within one
    count of the least error. The search resolves one count, so a target near the middle of two bands
    may end in either."""
    counts = np.asarray(f_vmid_ghz, float) * 1e9 / ratio / fref * window
    if counts.ndim != 1 or counts.size != 8 or not np.all(np.isfinite(counts)) or np.any(counts <= 0):
        raise ValueError(f"eight positive band frequencies expected, got {f_vmid_ghz}")
    err = np.abs(counts - window)
    return {int(k) for k in np.flatnonzero(err <= err.min() + 1.0)}


def ratio_of(m4, s1, s0):
    """N from the divider controls, as the prescaler and swallow counter divide."""
    s = 2 * s1 + s0
    return (16, 17, 18, 20)[s] if m4 else 12 + s


def m4_with_s_nonzero(tables):
    """Times at which m4 = 1 while S != 0, from the event tables of m4, s1 and s0."""
    times = np.unique(np.concatenate([tables[n][0] for n in ("m4", "s1", "s0")]))
    return [t for t in times
            if value_at(*tables["m4"], t) == 1 and (value_at(*tables["s1"], t) == 1 or value_at(*tables["s0"], t) == 1)]


def ref_edges(t_stop, gap=None, period_after=None, jitter_ps=0.0, jitter_from=0.0, seed=SEED):
    """Reference rising edges from 1 ns: an optional gap (t0, t1) with no edge, an optional new period
    (t0, period) from t0 on, and Gaussian edge jitter of a fixed seed on the edges from jitter_from on."""
    edges, t = [], 1e-9
    while t < t_stop:
        if not (gap and gap[0] <= t < gap[1]):
            edges.append(t)
        t += period_after[1] if period_after and t >= period_after[0] else TREF
    edges = np.array(edges)
    if jitter_ps:
        noise = np.random.default_rng(seed).normal(0.0, jitter_ps * 1e-12, edges.size)
        edges = edges + np.where(edges >= jitter_from, noise, 0.0)
    return edges


def offset_schedule(t_lock, t_stop, window=WINDOW):
    """The ref-to-fb offset asked of the lock-window case: (pwl points (s, ps), early span, late span).

    +SWEEP_PS from the start, ramped to +DWELL_PS, slowly to -DWELL_PS over DWELL_WINDOWS windows, then
    to -SWEEP_PS until t_stop; each end is measured over the second half of its plateau.
    """
    t_ramp = t_lock + PLATEAU_WINDOWS * window
    t_dwell = t_ramp + RAMP_WINDOWS * window
    t_out = t_dwell + DWELL_WINDOWS * window
    t_end = t_out + RAMP_WINDOWS * window
    half = PLATEAU_WINDOWS // 2 * window
    if t_stop < t_end + 2 * half:
        raise ValueError("the run stops before the sweep's last plateau is measured")
    # hold the last plateau with a point at t_stop: ngspice extends a pwl() along its last segment
    points = [(0.0, SWEEP_PS), (t_ramp, SWEEP_PS), (t_dwell, DWELL_PS), (t_out, -DWELL_PS), (t_end, -SWEEP_PS),
              (t_stop, -SWEEP_PS)]
    return points, (t_ramp - half, t_ramp), (t_end + half, t_end + 2 * half)


def offset_current(points, pump_amps):
    """The current into vctrl (B-source pwl text, A) that sets each offset: a current drawn from vctrl makes
    the pump source it back, so fb runs late by i / Icp of a reference period."""
    return "pwl(time, " + ", ".join(f"{t:.6g}, {-ps * 1e-12 / TREF * pump_amps:.4g}" for t, ps in points) + ")"


def mean_offset_ps(edge_times, errors, span, least=16):
    """Mean fb - ref (ps) over the edges inside span; fewer than least edges there is no measurement."""
    edge_times, errors = np.asarray(edge_times, float), np.asarray(errors, float)
    inside = (edge_times >= span[0]) & (edge_times <= span[1])
    if np.count_nonzero(inside) < least:
        raise ValueError(f"{np.count_nonzero(inside)} edges inside {span[0] * 1e6:.3f}..{span[1] * 1e6:.3f} us")
    return float(np.mean(errors[inside])) * 1e12


# ---- runs

class Case:
    """One scenario's checks, printed as they are made, and the number that failed."""

    def __init__(self, name):
        self.name = name
        self.failures = 0

    def check(self, what, ok, detail=""):
        if not ok:
            self.failures += 1
        print(f"# {self.name}: {what}: {'ok' if ok else 'FAILED'}{' (' + detail + ')' if detail else ''}",
              flush=True)
        return ok


def run_model(case, scenario, fit, params, edges, t_stop, vctrl0=0.0, extra="", tag="", **args):
    """One model run with the whole logic and the driver's scenario; the run stops when the driver is done."""
    logic = ctrl.logic_text(params["t_div"], delay=LOGIC_DELAY) + "\n" + ctrl.stop_when_done() + extra
    deck = model.build_deck(fit, params, 16, edges, t_stop, vctrl0, logic, "the whole logic (d_cosim)",
                            f"logic bench, case {case.name}, driver scenario {scenario}",
                            t_max=T_MAX, events=EVENTS, divider=False, square=True)
    ctrl.set_scenario(scenario, **args)
    t0 = time.time()
    d, _ = spice.run(deck, f"logic_{case.name}{tag}", osdi=[model.osdi_path()],
                     inputs={model.REF_FILE: model.ref_source(edges, t_stop)})
    secs = time.time() - t0
    ev = {n: model.read_events(d / f"{n}_events.txt") for n in EVENTS + ("hold", "pump_en", "ref", "fb")}
    tb, bits = model.read_bus_events(d / "band_events.txt", 3)
    ev["band"] = (tb, bits[:, 0] * 4 + bits[:, 1] * 2 + bits[:, 2])
    done = rises(*ev["sw_done"])
    t_end = float(done[0]) if done.size else t_stop
    slow = spice.read_table(d / "slow.txt", ["time", "v(vctrl)"])
    keep = slow["time"] <= t_end
    res = {"run": d, "seconds": secs, "events": ev, "t_end": t_end, "t": slow["time"][keep],
           "vctrl": slow["v(vctrl)"][keep]}
    print(f"# {case.name}: driver scenario {scenario}, model to {t_end * 1e6:.2f} us in {secs:.1f} s, {d}",
          flush=True)

    # judge the driver's own checks
    try:
        log = parse_driver_log((d / "akerin_sw.log").read_text())
    except (OSError, ValueError) as e:
        case.check("driver finished", False, str(e))
        res["driver"] = {"results": {}, "pass": False}
        return res
    for what, ok in log["checks"]:
        case.check(f"driver check {what}", ok)
    case.check("driver pass pin", value_at(*ev["sw_pass"], t_end) == int(log["pass"]))
    res["driver"] = log
    bad = m4_with_s_nonzero(ev)
    case.check("m4 only with S = 0", not bad, f"{len(bad)} events" if bad else "")
    return res


def locked_at_end(case, res, ratio):
    """Lock flag, output on the VCO, the divider at the ratio, and the phase error of the last cycles."""
    ev, t_end = res["events"], res["t_end"]
    case.check("locked at the end", value_at(*ev["locked"], t_end) == 1 and value_at(*ev["sel_vco"], t_end) == 1)
    n = ratio_of(*(value_at(*ev[k], t_end) for k in ("m4", "s1", "s0")))
    case.check(f"divider at N = {ratio}", n == ratio, f"N = {n}")
    worst = last_cycles_ps(rises(*ev["ref"]), rises(*ev["fb"]), t_end)
    case.check("last 10 cycles within 30 ps", worst <= model.LOCK_PS, f"{worst:.1f} ps")


def reset_count(stdout, returncode):
    """reset_unknowns from the reset test's output; a missing or repeated count, or a failed run that
    reports no unknown output, is an error."""
    counts = re.findall(r"^reset_unknowns = (\d+)$", stdout, re.MULTILINE)
    if len(counts) != 1:
        raise ValueError(f"the reset test printed {len(counts)} reset_unknowns lines, not one")
    unknowns = int(counts[0])
    if returncode != 0 and unknowns == 0:
        raise ValueError(f"the reset test exited {returncode} with no unknown output")
    return unknowns


def reset_test(tb=ROOT / "tests" / "rtl" / "tb_akerin_ctrl_reset.sv"):
    """reset_unknowns from the Icarus reset test of akerin_ctrl, and its run folder."""
    tb = pathlib.Path(tb)
    if not tb.is_file():
        raise spice.SimError(f"missing reset test {tb}")
    sources = [ROOT / "rtl" / "akerin_pkg.sv"] + sorted(
        p for p in (ROOT / "rtl").glob("*.sv")
        if p.name not in ("akerin_pkg.sv", "akerin_cal_cosim.sv", "akerin_ctrl_cosim.sv"))
    work = spice.workdir("logic_reset")
    vvp = work / "tb_akerin_ctrl_reset.vvp"
    p = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_akerin_ctrl_reset", "-o", str(vvp), str(tb)]
                       + [str(s) for s in sources], capture_output=True, text=True)
    if p.returncode != 0:
        raise spice.SimError(f"iverilog of the reset test failed: {p.stdout[-800:]}{p.stderr[-800:]}")
    p = subprocess.run(["vvp", "-n", str(vvp)], cwd=work, capture_output=True, text=True)
    (work / "reset.log").write_text(p.stdout + p.stderr)
    try:
        return reset_count(p.stdout, p.returncode), work
    except ValueError as e:
        raise spice.SimError(f"{e}; see {work / 'reset.log'}") from None


def flat_above(table, v_top):
    """A ring table cut at v_top and extended 50 mV above it with each band held at its v_top frequency."""
    v = np.asarray(table["vctrl"], float)
    keep = v < v_top - 1e-9
    levels = np.concatenate([v[keep], [v_top, v_top + 0.05]])
    f = np.array([np.concatenate([row[keep], [np.interp(v_top, v, row)] * 2]) for row in np.asarray(table["f_ghz"])])
    return dict(table, vctrl=levels, f_ghz=f)


class Bench:
    """The model fitted at the corner and what the later cases take from the power-up at N = 16."""

    def __init__(self, table, params, src):
        self.table = table
        self.params = params
        self.fit = model.fit_vco(table)
        self.vmid = self.fit["vfit"]
        self.src = src
        self.edges = ref_edges(T_CEILING)
        self.t_lock16 = None
        self.band16 = None


def power_up_16(b):
    case = Case("power_up_16")
    r = run_model(case, "power_up_16", b.fit, b.params, b.edges, T_CEILING)
    locked_at_end(case, r, 16)
    lock = rises(*r["events"]["locked"])
    if not lock.size:
        raise spice.SimError("power-up at N = 16 never locked: the later cases are placed from its lock time")
    b.t_lock16 = float(lock[0])
    b.band16 = int(value_at(*r["events"]["band"], b.t_lock16))
    print(f"# power_up_16: locked at {(b.t_lock16 - ctrl.T_RELEASE) * 1e6:.3f} us after reset release, "
          f"band {b.band16}, vctrl {r['vctrl'][-1]:.3f} V (model, {r['run']})", flush=True)
    return case


def power_up_12(b):
    case = Case("power_up_12")
    r = run_model(case, "power_up_n", b.fit, b.params, b.edges, T_CEILING, ratio=RATIO_LOW)
    locked_at_end(case, r, RATIO_LOW)
    return case


def cal_fail(b):
    # every band scaled so that band 7 at 0.45 V is 15% short of the target
    case = Case("cal_fail")
    f7 = model.ring_f(b.fit, 7, 0.45)
    slow = dict(b.table, f_ghz=np.asarray(b.table["f_ghz"]) * UNREACHABLE * 16 * model.FREF / 1e9 / f7)
    print(f"# cal_fail: every band scaled by {UNREACHABLE * 16 * model.FREF / 1e9 / f7:.3f} (a stimulus, not the fit)",
          flush=True)
    r = run_model(case, "cal_fail", model.fit_vco(slow), b.params, b.edges, T_CEILING)
    ev = r["events"]
    case.check("cal_fail raised", rises(*ev["cal_fail"]).size > 0 or value_at(*ev["cal_fail"], r["t_end"]) == 1)
    case.check("never locked", rises(*ev["locked"]).size == 0 and rises(*ev["sel_vco"]).size == 0)
    return case


def short_bands(b):
    case = Case("short_bands")
    f7 = model.ring_f(b.fit, 7, b.params["vmid_hold"])
    scale = SHORT * 16 * model.FREF / 1e9 / f7
    short = dict(b.table, f_ghz=np.asarray(b.table["f_ghz"]) * scale)
    print(f"# short_bands: every band scaled by {scale:.3f} (a stimulus, not the fit)", flush=True)
    fit = model.fit_vco(short)
    r = run_model(case, "power_up_16", fit, b.params, b.edges, T_CEILING)
    ev = r["events"]
    kept = value_at(*ev["band"], r["t_end"])
    case.check("band 7 kept, cal_fail 0", kept == 7 and rises(*ev["cal_fail"]).size == 0, f"band {kept}")
    locked_at_end(case, r, 16)
    print(f"# short_bands: band {kept} locked at {r['vctrl'][-1]:.3f} V (model, {r['run']})", flush=True)
    return case


def ratio_change(b):
    case = Case("ratio_change")
    r = run_model(case, "ratio_change", b.fit, b.params, b.edges, T_CEILING, ratio=RATIO_LOW)
    ev = r["events"]
    bypass = falls(*ev["sel_vco"])
    t_write = float(bypass[0]) if bypass.size else np.inf
    case.check("bypass during the change", np.isfinite(t_write))
    case.check("new search", rises(*ev["hold"], after=t_write - 1e-12).size > 0)
    locked_at_end(case, r, RATIO_LOW)
    return case


def loss_of_lock(b):
    # the reference steps down to 234.4 MHz once locked, so N = 16 then asks for 3.75 GHz
    case = Case("loss_of_lock")
    t_step = b.t_lock16 + 0.3e-6
    r = run_model(case, "loss_of_lock", b.fit, b.params,
                  ref_edges(T_CEILING, period_after=(t_step, TREF / FREQ_STEP)), T_CEILING)
    ev = r["events"]
    lol = rises(*ev["lol"], after=t_step)
    case.check("lol raised", lol.size > 0)
    t_lol = float(lol[0]) if lol.size else r["t_end"]
    case.check("bypass", value_at(*ev["sel_vco"], t_lol + TREF) == 0)
    case.check("re-search", rises(*ev["hold"], after=t_step).size > 0)
    case.check("locked at the end", value_at(*ev["locked"], r["t_end"]) == 1)
    print(f"# loss_of_lock: lol {(t_lol - t_step) * 1e9:.0f} ns after the step, band "
          f"{value_at(*ev['band'], t_step)} -> {value_at(*ev['band'], r['t_end'])} (model, {r['run']})", flush=True)
    return case


def lor_locked(b):
    case = Case("lor_locked")
    gap = (b.t_lock16 + 0.3e-6, b.t_lock16 + 0.3e-6 + LOR_LOCKED_GAP)
    edges = ref_edges(T_CEILING + LOR_LOCKED_GAP, gap=gap)
    r = run_model(case, "lor_locked", b.fit, b.params, edges, T_CEILING + LOR_LOCKED_GAP)
    ev = r["events"]
    last_ref = float(edges[edges < gap[0]][-1])
    back = float(edges[edges >= gap[1]][0])
    off = falls(*ev["pump_en"], after=last_ref, before=back)
    case.check("pump off", off.size > 0 and off[0] - last_ref <= PUMP_OFF_LIMIT,
               f"{(off[0] - last_ref) * 1e9:.1f} ns after the last edge" if off.size else "never")
    case.check("lor raised", rises(*ev["lor"], after=last_ref, before=back).size > 0)
    case.check("locked cleared", value_at(*ev["locked"], back) == 0)
    moved = ev["band"][1][(ev["band"][0] > last_ref) & (ev["band"][0] < back)]
    case.check("band held", moved.size == 0 and value_at(*ev["band"], back) == value_at(*ev["band"], last_ref))
    droop = droop_mv(r["t"], r["vctrl"], last_ref, back)
    held = abs(float(np.interp(back, r["t"], r["vctrl"]) - np.interp(last_ref, r["t"], r["vctrl"]))) * 1e3
    print(f"# lor_locked: vctrl droop {droop:.1f} mV at most and {held:.1f} mV when the reference returned, "
          f"over a {LOR_LOCKED_GAP * 1e6:.1f} us gap (model, {r['run']})", flush=True)
    relock = rises(*ev["locked"], after=back)
    if case.check("re-locked", relock.size > 0):
        print(f"# lor_locked: re-locked {(relock[0] - back) * 1e6:.3f} us after the reference returned "
              f"(model, {r['run']})", flush=True)
    driver_saw(case, r, last_ref, back, "bus time-out")
    return case


def driver_saw(case, res, last_ref, back, how):
    """The driver's own sight of the lost reference (its host-timer time, which is the model's), inside
    the outage and within NO_REFERENCE_LIMIT of its last reference edge."""
    t_seen = res["driver"]["results"].get("no_reference_ns", -1) * 1e-9
    case.check(f"driver saw the {how} during the outage",
               last_ref < t_seen < back and t_seen - last_ref <= NO_REFERENCE_LIMIT,
               f"{(t_seen - last_ref) * 1e9:.0f} ns after the last reference edge")


def lor_search(b):
    case = Case("lor_search")
    t_gap = ctrl.T_RELEASE + rtlconst.first_count_s() + 40 * TREF
    edges = ref_edges(T_CEILING + LOR_SEARCH_GAP, gap=(t_gap, t_gap + LOR_SEARCH_GAP))
    r = run_model(case, "lor_search", b.fit, b.params, edges, T_CEILING + LOR_SEARCH_GAP, lor_pin=1)
    ev = r["events"]
    case.check("lor raised", rises(*ev["lor"], after=t_gap, before=t_gap + LOR_SEARCH_GAP).size > 0)
    driver_saw(case, r, float(edges[edges < t_gap][-1]), float(edges[edges >= t_gap + LOR_SEARCH_GAP][0]),
               "lor pin")
    kept = int(value_at(*ev["band"], r["t_end"]))
    # judge at the hold voltage, where the search counts
    near = nearest_bands([model.ring_f(b.fit, k, b.params["vmid_hold"]) for k in range(8)], 16)
    case.check("same band as power-up, or its twin in a near tie", kept == b.band16 or {kept, b.band16} <= near,
               f"band {kept}, power-up {b.band16}, within one count of the nearest: {sorted(near)}")
    locked_at_end(case, r, 16)
    return case


def band_override(b):
    # The band below the searched one, held flat above 0.45 V a cycle in 400 short of the target: the
    # acquisition time-out parks it, and the release returns to the search, which locks.
    case = Case("band_override")
    band = max(b.band16 - 1, 0)
    flat = model.fit_vco(flat_above(b.table, 0.45))
    f_top = model.ring_f(flat, band, 0.45) * 1e9
    period = 16 / (f_top / OVERRIDE_SHORT)
    print(f"# band_override: band {band} held at {f_top / 1e9:.4f} GHz above 0.45 V (a stimulus, not the fit), "
          f"reference {1e-6 / period:.3f} MHz", flush=True)
    r = run_model(case, "band_override", flat, b.params, ref_edges(T_CEILING, period_after=(0.0, period)),
                  T_CEILING, band=band)
    ev = r["events"]
    # the last rise of hold is the park at the time-out; the release's search runs on from it
    parks = rises(*ev["hold"], after=ctrl.T_RELEASE + 8 * TREF)
    t_park = float(parks[-1]) if parks.size else r["t_end"]
    case.check("never locked in the override band",
               rises(*ev["locked"], before=t_park).size == 0 and rises(*ev["sel_vco"], before=t_park).size == 0)
    held = value_at(*ev["band"], t_park - TREF)
    case.check("override band in use", held == band, f"band {held}")
    closed = falls(*ev["hold"], before=t_park)
    waited = (t_park - float(closed[-1])) / period if closed.size else 0.0
    limit = rtlconst.read("ACQ_TIMEOUT_CYC")
    case.check("parked at the acquisition time-out", abs(waited - limit) <= 2.0,
               f"{waited:.1f} reference cycles after the loop closed, ACQ_TIMEOUT_CYC = {limit}")
    print(f"# band_override: band {band} closed, no lock, parked {waited:.0f} reference cycles later, released "
          f"to the search (model, {r['run']})", flush=True)
    locked_at_end(case, r, 16)
    return case


def search_zero_vmid(b):
    case = Case("search_zero_vmid")
    picked = {}
    for label, v0 in (("zero", 0.0), ("vmid", b.vmid)):
        r = run_model(case, "search_from_stop", b.fit, b.params, b.edges, T_CEILING, vctrl0=v0, tag=f"_{label}")
        hold_on = rises(*r["events"]["hold"], after=ctrl.T_RELEASE + 8 * TREF)
        t_hold = float(hold_on[0]) if hold_on.size else r["t_end"]
        # vctrl one print step before hold: the hold moves C2 within a nanosecond
        v_start = float(np.interp(t_hold - 1e-9, r["t"], r["vctrl"]))
        picked[label] = r["driver"]["results"].get("band", -1)
        print(f"# search_zero_vmid: from {label}, vctrl {v_start:.3f} V as hold rose, band {picked[label]} "
              f"(model, {r['run']})", flush=True)
        if label == "zero":
            case.check("search started near 0 V", v_start <= ZERO_START_LIMIT, f"{v_start * 1e3:.1f} mV")
    # judge at the hold voltage, where the search counts, as lor_search does
    near = nearest_bands([model.ring_f(b.fit, k, b.params["vmid_hold"]) for k in range(8)], 16)
    case.check("same band, or its twin in a near tie",
               min(picked.values()) >= 0 and (picked["zero"] == picked["vmid"] or set(picked.values()) <= near),
               f"band {picked['zero']} from 0 V, {picked['vmid']} from vmid, within one count of the nearest: "
               f"{sorted(near)}")
    return case


def lock_windows(b):
    # the ref-to-fb offset swept through 0 +- 5 ps by a current into vctrl, with 1 ps of edge jitter
    case = Case("lock_windows")
    t_stop = b.t_lock16 + (LOCK_WINDOWS + 10) * WINDOW
    points, early, late = offset_schedule(b.t_lock16, t_stop)
    sweep = "\n".join([
        "",
        f"* ---- offset sweep: a current into vctrl moves the static phase error from +{SWEEP_PS:g} to "
        f"-{SWEEP_PS:g} ps",
        f"Boffset 0 vctrl I = {offset_current(points, model.pump_at(b.params['pump'], b.vmid))}",
        ""])
    edges = ref_edges(t_stop, jitter_ps=JITTER_PS, jitter_from=b.t_lock16)
    r = run_model(case, "hold_lock", b.fit, b.params, edges, t_stop, extra=sweep, windows=LOCK_WINDOWS)
    ev = r["events"]
    lock = rises(*ev["locked"])
    t0 = float(lock[0]) if lock.size else r["t_end"]
    losses = falls(*ev["locked"], after=t0).size + rises(*ev["lol"], after=t0).size
    runs = windows_run(t0, r["t_end"])
    tr, err = model.edge_errors(rises(*ev["ref"]), rises(*ev["fb"]))
    try:
        ends = [mean_offset_ps(tr, err, early), mean_offset_ps(tr, err, late)]
    except ValueError as e:
        ends = [np.nan, np.nan]
        case.check("offset measured at both ends", False, str(e))
    print(f"# lock_windows: {runs} windows run, {losses} losses of lock, mean fb - ref {ends[0]:+.1f} ps at the "
          f"sweep's start and {ends[1]:+.1f} ps at its end, {DWELL_WINDOWS} windows asked within {DWELL_PS:g} ps "
          f"of zero (model, {r['run']})", flush=True)
    case.check(f"offset swept through 0 +- {OFFSET_PS:g} ps", ends[0] >= OFFSET_PS and ends[1] <= -OFFSET_PS,
               f"{ends[0]:+.1f} to {ends[1]:+.1f} ps")
    case.check(f"at least {LEAST_WINDOWS} windows run", runs >= LEAST_WINDOWS, f"{runs}")
    case.check("no loss of lock", losses == 0)
    return case


CASES = (power_up_16, power_up_12, cal_fail, short_bands, ratio_change, loss_of_lock, lor_locked, lor_search,
         band_override, search_zero_vmid, lock_windows)


def main():
    corner = spice.corner_param("corner", "?")
    print(f"# logic bench at {corner}: allowance {ALLOWANCE}", flush=True)
    vdd = float(spice.corner_param("vdd"))

    # fit the model from this bench's block runs
    levels = [0.20, model.VMID_FRAC * vdd, 0.45]
    print(f"# ring table at {', '.join(f'{x:.3f}' for x in levels)} V, {corner}", flush=True)
    table = vcochar.measure(levels=levels, name="logic_vcochar")
    params, sources, extra = blockfit.fit(table)
    blockfit.report(params, sources, extra)
    bench = Bench(table, params, f"model fitted at {corner} (ring table {table['run']}, blocks as listed)")

    # run every scenario
    failures = 0
    for run_case in CASES:
        case = run_case(bench)
        failures += case.failures
        print(f"# {case.name}: {case.failures} failed checks ({bench.src})", flush=True)

    unknowns, work = reset_test()
    print(f"# reset test of akerin_ctrl (Icarus): {unknowns} unknown outputs, {work}", flush=True)
    spice.figure("failures", failures, f"{len(CASES)} scenarios of the C++ driver through the model ({bench.src})")
    spice.figure("cases", len(CASES), "scenarios run, each a driver scenario")
    spice.figure("reset_unknowns", unknowns, f"Icarus reset test of akerin_ctrl, {work}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "logic")
