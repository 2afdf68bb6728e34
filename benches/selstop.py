#!/usr/bin/env python3
"""Akerin selstop bench."""

import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import buffer  # noqa: E402
from akerin import measure, rtlconst, spice, vcochar  # noqa: E402

DECK = ROOT / "benches" / "selstop.sp"
RING_DECK = ROOT / "benches" / "selstop_ring.sp"
COLUMNS = ["time", "v(ref)", "v(selout)", "v(out)", "v(xsel.en_ref)", "v(xsel.en_vco)", "v(xsel.release)"]
RING_COLUMNS = COLUMNS + ["v(ck)", "v(vmid)", "i(Viu)"]

T_REF = 3.2e-9
T_CK = 200e-12
EDGE = 20e-12
T_REF0 = 0.4e-9       # first ref fall
T_CK0 = 0.35e-9
T_RST = 0.15e-9
T_SEL1 = 0.25e-9      # en_ref falls at the second ref fall after this (3.6 ns), en_vco rises ~0.4 ns later
N_CK = 27             # ck pulses: the output is on ck for about 1.6 ns when the ring stops
LAG_MAX = 0.3e-9      # ref to pin is ~60 ps; an inverted output lags by half a ref period
N_FOLLOW = 2          # ref cycles at the end that the output must follow
T_MAX = 3e-12         # 4 and 5 ps stalled trap at ff_cold (trouble with node ref)
NEVER = 1.0           # a source time past the end of every run

# Each run goes on from its first part's nodes once ck rests, with a long step: nothing but ref moves.
# It takes the power-up's options, with which trap shortens the step at each ref edge. With chgtol
# alone, one ring tail of 49 stalled at ff_cold (node en); with both, all 49 ran at 50 and at 100 ps.
T_PARKED = 0.3e-9     # the first part's run past the later of the stop and sel_vco's fall
T_QUIET = 0.15e-9     # a ref edge and the pin's answer to it, which a start must not cut
T_TAIL_MAX = 50e-12
TAIL_OPTIONS = buffer.POWERUP_OPTIONS

# park: the level ck rests at; delay: sel_vco's fall after the ring's last edge. A negative delay is
# a ring that dies one ck fall after sel_vco falls.
CASES = (
    ("park-high", "high", 0.5e-9),
    ("park-low-sel-first", "low", -0.15e-9),
)

# The ring case: the VCO, its bias and ck's loads on transistors, stopped by en after sel_vco falls.
RING_F = 5.0e9
T_QUICK = (0.2e-9, 0.45e-9, 0.7e-9)   # three 125 ps ref pulses that hand the pin to the ring
T_REF1 = 1.0e-9       # first rise of the running ref, which launches sel_vco
LAUNCH = 20e-12       # the logic's outputs start to fall this long after ref starts to rise
EN_WAIT_CYC = 2       # ref periods from sel_vco to en, the fewest the selector's handover allows
T_LEAD = 50e-12       # the shared run ends this long before the ref rise that launches en
T_STOPPED = 0.5e-9    # a phase's first part runs this long past en's fall; the ring stops within it
N_COARSE = 4          # phases of en's fall across one ck period
N_BISECT = 4          # halvings of the interval in which a ck pulse is cut
RING_T_MAX = 3e-12


def stop_time():
    """Start of the ck source's last edge, after which ck rests."""
    return T_CK0 + (N_CK - 1) * T_CK + T_CK / 2


def end_time(t_sel0):
    """Run end: release at the third ref fall after t_sel0, en_ref two falls later, then the output
    must follow N_FOLLOW whole cycles, with the window opening a quarter period after ref rises."""
    first = T_REF0 + np.ceil((t_sel0 - T_REF0) / T_REF) * T_REF
    return first + (N_FOLLOW + 5.25) * T_REF + LAG_MAX


def ref_start(t_start, t_rise, period=T_REF):
    """(high, delay) of a ref that rises at t_rise + k period and is high for half of it, for a run
    that starts at t_start: high at the start, and the time to its next edge. A start inside an edge
    fails."""
    phase = (t_start - t_rise) % period
    half = period / 2
    if phase % half < EDGE:
        raise ValueError(f"a run starting at {t_start:.4e} s starts inside a ref edge")
    if phase < half:
        return True, half - phase
    return False, period - phase


def ref_source(t_start, t_rise):
    """The ref source's first level, second level and delay for a run that starts at t_start."""
    high, delay = ref_start(t_start, t_rise)
    levels = ("{vdd}", "0") if high else ("0", "{vdd}")
    return levels + (delay,)


def quiet_start(t_min, t_rise, period=T_REF):
    """The first time from t_min that is T_QUIET after a ref edge and at least EDGE before the next."""
    half = period / 2
    phase = (t_min - t_rise) % half
    if phase < T_QUIET:
        return t_min + T_QUIET - phase
    if phase > half - EDGE:
        return t_min + half - phase + T_QUIET
    return t_min


def tail_start(t_sel0):
    """Start of a case's tail: ck at rest and sel_vco low, away from a ref edge."""
    return quiet_start(max(stop_time(), t_sel0) + EDGE + T_PARKED, T_REF0 - T_REF / 2)


def case(hdr, net, park, delay, start=None):
    """The case.inc of one run: corner files, the ck source's rest level and the timing. With start
    (node -> V at the first part's end), the tail's."""
    t_sel0 = stop_time() + delay
    t_tail = tail_start(t_sel0)
    rest, pulse = ("0", "vdd") if park == "high" else ("vdd", "0")
    common = (f".include {hdr}\n.include {net}\n"
              f".param edge={EDGE:.4e} tref={T_REF:.4e} tck={T_CK:.4e} ncyc={N_CK}\n"
              f".param ckrest={{{rest}}} ckpulse={{{pulse}}}\n")
    if start is None:
        refa, refb, tref0 = ref_source(0.0, T_REF0 - T_REF / 2)
        return common + (f".param vdd0=0 refa={refa} refb={refb} tref0={tref0:.4e} tck0={T_CK0:.4e}\n"
                         f".param rst0=0 trst={T_RST:.4e} sel0=0 sel1={{vdd}} tsel1={T_SEL1:.4e} "
                         f"tsel0={t_sel0:.4e}\n"
                         f".param tstop={t_tail:.6e} tmax={T_MAX:.1e}\n")
    refa, refb, tref0 = ref_source(t_tail, T_REF0 - T_REF / 2)
    ics = buffer.held_ics(start, lambda n: True, DECK)
    return common + (f".param vdd0={{vdd}} refa={refa} refb={refb} tref0={tref0:.4e} tck0={NEVER}\n"
                     f".param rst0={{vdd}} trst={NEVER} sel0=0 sel1=0 tsel1={NEVER} tsel0={2 * NEVER}\n"
                     f".param tstop={end_time(t_sel0) - t_tail:.6e} tmax={T_TAIL_MAX:.1e}\n"
                     f"{TAIL_OPTIONS}\n{ics}\n")


def check_table(tab, columns=COLUMNS):
    """Time and waveforms present, finite and of one length, time increasing."""
    for name in columns:
        if name not in tab:
            raise ValueError(f"table has no column {name}")
    t = np.asarray(tab["time"], float)
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("time column missing or not increasing")
    for name in columns[1:]:
        v = np.asarray(tab[name], float)
        if v.shape != t.shape or not np.all(np.isfinite(v)):
            raise ValueError(f"column {name} garbled")
    return t


def stitch(first, tail, t_join, columns=COLUMNS):
    """One table from a run's first part and its tail, whose time starts at 0 at t_join; the tail's
    first point, which repeats the first part's last, is dropped."""
    t1, t2 = check_table(first, columns), check_table(tail, columns)
    if abs(t1[-1] - t_join) > 1e-12 or t2[0] != 0.0:
        raise ValueError(f"the first part ends at {t1[-1]:.6e} s and the tail starts at {t2[0]:.3e} s, "
                         f"not at {t_join:.6e} s and 0")
    out = {"time": np.concatenate([t1, t2[1:] + t_join])}
    for name in columns[1:]:
        out[name] = np.concatenate([np.asarray(first[name], float), np.asarray(tail[name], float)[1:]])
    return out


def edges(t, v, level):
    """Every crossing of level, either way, in time order."""
    return np.sort(np.concatenate([measure.crossings(t, v, level, "rise"),
                                   measure.crossings(t, v, level, "fall")]))


def runts(t, v, vdd):
    """(start, width) of every swing through vdd/4 and back with no vdd/2 crossing, or through 3vdd/4."""
    mid = edges(t, v, vdd / 2)
    starts, widths = [], []
    for frac, first, second in ((0.25, "rise", "fall"), (0.75, "fall", "rise")):
        a = measure.crossings(t, v, frac * vdd, first)
        b = measure.crossings(t, v, frac * vdd, second)
        for x in a:
            j = np.searchsorted(b, x)
            if j < b.size and not np.any((mid > x) & (mid < b[j])):
                starts.append(x)
                widths.append(b[j] - x)
    return np.array(starts), np.array(widths)


def min_pulse(t, v, vdd, t0):
    """Shortest pulse between vdd/2 crossings, or runt, that starts at or after t0; inf when none."""
    e = edges(t, v, vdd / 2)
    starts, widths = e[:-1], np.diff(e)
    rs, rw = runts(t, v, vdd)
    w = np.concatenate([widths[starts >= t0], rw[rs >= t0] if rs.size else []])
    return float(np.min(w)) if w.size else np.inf


def follows(t, ref, out, vdd, n=N_FOLLOW, lag_max=LAG_MAX):
    """True when every ref edge of the last n cycles has exactly one pin edge the same way within lag_max."""
    t_end = t[-1] - lag_max
    t_start = t_end - (n + 0.5) * T_REF
    for way in ("rise", "fall"):
        r = measure.crossings(t, ref, vdd / 2, way)
        r = r[(r >= t_start) & (r <= t_end)]
        if r.size < n:
            return False
        o = measure.crossings(t, out, vdd / 2, way)
        o = o[(o > r[0]) & (o <= r[-1] + lag_max)]
        if o.size != r.size:
            return False
        lag = o - r
        if np.any(lag <= 0) or np.any(lag > lag_max):
            return False
    return True


def judge(tab, vdd, t0):
    """(min_pulse_ps, returned) of one run; min_pulse_ps is 0 when the output did not return."""
    t = check_table(tab)
    if t0 >= t[-1]:
        raise ValueError("the run ends before the window opens")
    p = min(min_pulse(t, tab["v(selout)"], vdd, t0), min_pulse(t, tab["v(out)"], vdd, t0))
    back = follows(t, tab["v(ref)"], tab["v(out)"], vdd)
    if not back or not np.isfinite(p):
        return 0.0, 0
    return p * 1e12, 1


def first_cross(t, v, level, way, t0):
    """First crossing after t0, or None."""
    e = measure.crossings(t, v, level, way)
    e = e[e >= t0]
    return float(e[0]) if e.size else None


def ring_timing(wait=EN_WAIT_CYC):
    """(sel_vco's source edge, the ref rise that launches en, the shared run's end), in the shared
    run's time. en is launched EN_WAIT_CYC periods after T_REF1 and sel_vco wait periods before it."""
    r_en = T_REF1 + EN_WAIT_CYC * T_REF
    return r_en - wait * T_REF + LAUNCH, r_en, r_en - T_LEAD


def ring_end(wait=EN_WAIT_CYC):
    """End of a phase's tail in the shared run's time. The pin follows ref from the second ref rise
    after sel_vco's when the ring runs through the handover (wait of 2 or more), else from the sixth,
    after the stop release (at most 5.5 ref periods); then N_FOLLOW whole cycles."""
    t_sel, r_en, _ = ring_timing(wait)
    back = t_sel - LAUNCH + (2 if wait >= 2 else 6) * T_REF
    return max(r_en, back) + (N_FOLLOW + 0.25) * T_REF + LAG_MAX


def first_part_length(phase):
    """Length of a phase's first part: from the shared run's end to T_STOPPED past en's fall."""
    return T_LEAD + LAUNCH + phase + T_STOPPED


def check_wait(path=rtlconst.PKG, wait=EN_WAIT_CYC):
    """The logic's STOP_WAIT_CYC; fail when it is shorter than the bench's own wait or than the two ref
    periods the selector's handover takes."""
    logic = rtlconst.read("STOP_WAIT_CYC", path)
    if logic < wait or wait < 2:
        raise spice.SimError(f"the logic waits {logic} ref cycles from sel_vco to en and the bench {wait}: "
                             "the bench's wait must be at least 2 and at most the logic's")
    return logic


def ck_stop(t, ck, vdd, t_en):
    """(rises, last, shortest) of ck: rising crossings over the run, the width of its last high pulse
    (0 when none), and its shortest pulse or runt from t_en (inf when none)."""
    rises = measure.crossings(t, ck, vdd / 2, "rise")
    falls = measure.crossings(t, ck, vdd / 2, "fall")
    last = 0.0
    if rises.size:
        after = falls[falls > rises[-1]]
        if after.size:
            last = float(after[0] - rises[-1])
    return int(rises.size), last, min_pulse(t, ck, vdd, t_en)


def bisect_bounds(phases, counts, period):
    """The neighbouring phases (lo, hi) across which the count of ck pulses rises; when it rises
    nowhere inside the sweep, the last phase and the first plus one period."""
    order = np.argsort(phases)
    p, c = np.asarray(phases, float)[order], np.asarray(counts)[order]
    if p.size < 2:
        raise ValueError("the sweep needs at least two phases")
    for k in range(p.size - 1):
        if c[k + 1] > c[k]:
            return float(p[k]), float(p[k + 1])
    return float(p[-1]), float(p[0] + period)


def ring_params(vdd, band, vctrl, **p):
    """.param lines of one ring-deck run."""
    bits = [vdd * ((band >> k) & 1) for k in range(3)]
    base = {"vdd": vdd, "edge": EDGE, "vctrl": vctrl, "b2": bits[2], "b1": bits[1], "b0": bits[0],
            "tref": T_REF, "tq1": T_QUICK[0], "tq2": T_QUICK[1], "tq3": T_QUICK[2]}
    base.update(p)
    return [f".param {k}={v}" if isinstance(v, str) else f".param {k}={v:.9g}" for k, v in base.items()]


def merged_cells(net):
    """The run folder's cell netlist, with identical parallel units merged."""
    return {vcochar.CELLS: vcochar.merge_units(pathlib.Path(net).read_text())}


def ring_run(hdr, cells, name, params, start=None, hold=lambda n: True, options=""):
    """One run of the ring deck on the cells (file name -> text); its folder and table."""
    lines = [f".include {hdr}", f".include {vcochar.CELLS}", *params]
    if options:
        lines.append(options)
    if start is not None:
        lines.append(buffer.held_ics(start, hold, RING_DECK))
    d, log = spice.run(RING_DECK.read_text(), name, allow=(spice.SINGULAR_AT_OP,),
                       inputs={"case.inc": "\n".join(lines) + "\n", **cells})
    spice.check_op_log(log)
    return d, spice.read_table(d / "ring.tsv", RING_COLUMNS)


def ideal_case(hdr, cells, corner, label, park, delay):
    """Run one ideal-ck case, its first part and its tail; the stitched table and the folders."""
    t_tail = tail_start(stop_time() + delay)
    d1, _ = spice.run(DECK.read_text(), f"selstop-{label}-{corner}",
                      inputs={"case.inc": case(hdr, vcochar.CELLS, park, delay), **cells})
    first = spice.read_table(d1 / "selstop.txt", COLUMNS)
    start = vcochar.read_nodes(d1 / "nodes.raw")
    d2, _ = spice.run(DECK.read_text(), f"selstop-{label}-tail-{corner}",
                      inputs={"case.inc": case(hdr, vcochar.CELLS, park, delay, start), **cells})
    tail = spice.read_table(d2 / "selstop.txt", COLUMNS)
    return stitch(first, tail, t_tail), (d1, d2)


def ring_shared(hdr, cells, vdd, corner, band, vctrl, wait=EN_WAIT_CYC):
    """The power-up and the shared run of the ring case: the ring released, the pin handed to it, then
    sel_vco falling (when the wait is not 0). Its table, its end state and its folder."""
    t_sel, _, t_shared = ring_timing(wait)

    # power up with the ring parked and the selector in reset
    params = ring_params(vdd, band, vctrl, vdd0=0.0, tramp=buffer.POWERUP_RAMP_S, en0=0.0, ten=NEVER,
                         sel0=vdd, tsel=NEVER, rst0=0.0, trst=NEVER, refq=0.0, refa=0.0, refb=vdd,
                         tref0=NEVER, tstop=buffer.POWERUP_S, tsave=buffer.POWERUP_S - vcochar.POWERUP_TAIL_S,
                         tmax=buffer.POWERUP_STEP_S)
    d, tab = ring_run(hdr, cells, f"selstop-ring-powerup-{corner}", params, options=buffer.POWERUP_OPTIONS)
    vcochar.check_powerup(tab, d)
    up = vcochar.read_nodes(d / "nodes.raw")

    # release the ring, hand the pin to it, then let sel_vco fall
    refa, refb, tref0 = ref_source(0.0, T_REF1)
    params = ring_params(vdd, band, vctrl, vdd0=vdd, tramp=EDGE, en0=vdd, ten=NEVER, sel0=vdd,
                         tsel=t_sel if wait else NEVER, rst0=0.0, trst=buffer.T_RST, refq=vdd,
                         refa=refa, refb=refb, tref0=tref0, tstop=t_shared, tsave=0.0, tmax=RING_T_MAX)
    hold = lambda n: n not in buffer.CONTROL_NODES and not buffer.NOMINAL_FREE.fullmatch(n)  # noqa: E731
    d, tab = ring_run(hdr, cells, f"selstop-ring-shared-{corner}", params, up, hold)
    f = measure.frequency(tab["time"], tab["v(ck)"], vdd / 2, T_REF1, t_shared)
    if abs(f / RING_F - 1) > buffer.F_TOLERANCE:
        raise spice.SimError(f"band {band} at {vctrl:.4f} V runs at {f / 1e9:.4f} GHz, not "
                             f"{RING_F / 1e9:.2f} GHz within {100 * buffer.F_TOLERANCE:.0f}% ({d})")
    return tab, vcochar.read_nodes(d / "nodes.raw"), d, f


def ring_phase(hdr, cells, vdd, corner, band, vctrl, start, phase, wait=EN_WAIT_CYC):
    """Stop the ring by en at a phase after the ref rise that launches it, from the shared run's end
    state; the stitched table of the first part and its tail (time from 0 at the shared run's end),
    en's source edge in that time, and the folders."""
    _, r_en, t_shared = ring_timing(wait)
    t_en = r_en + LAUNCH + phase - t_shared
    length = first_part_length(phase)
    tag = f"{phase * 1e12:05.1f}ps"

    # stop the ring
    refa, refb, tref0 = ref_source(t_shared, T_REF1)
    sel = {"sel0": vdd, "tsel": t_en} if wait == 0 else {"sel0": 0.0, "tsel": NEVER}
    params = ring_params(vdd, band, vctrl, vdd0=vdd, tramp=EDGE, en0=vdd, ten=t_en, **sel, rst0=vdd,
                         trst=NEVER, refq=0.0, refa=refa, refb=refb, tref0=tref0, tstop=length, tsave=0.0,
                         tmax=RING_T_MAX)
    d1, first = ring_run(hdr, cells, f"selstop-ring-{tag}-{corner}", params, start)

    # follow ref to the end with the ring parked
    refa, refb, tref0 = ref_source(t_shared + length, T_REF1)
    params = ring_params(vdd, band, vctrl, vdd0=vdd, tramp=EDGE, en0=0.0, ten=NEVER, sel0=0.0, tsel=NEVER,
                         rst0=vdd, trst=NEVER, refq=0.0, refa=refa, refb=refb, tref0=tref0,
                         tstop=ring_end(wait) - t_shared - length, tsave=0.0, tmax=T_TAIL_MAX)
    d2, tail = ring_run(hdr, cells, f"selstop-ring-{tag}-tail-{corner}", params,
                        vcochar.read_nodes(d1 / "nodes.raw"), options=TAIL_OPTIONS)
    if measure.crossings(tail["time"], tail["v(ck)"], vdd / 2, "rise").size:
        raise spice.SimError(f"ck still ran {T_STOPPED * 1e9:.1f} ns after en fell ({d2})")
    return stitch(first, tail, length, RING_COLUMNS), t_en, (d1, d2)


def joined(shared, tab, t_shared):
    """The shared run followed by a phase's table, in the shared run's time."""
    return stitch(shared, tab, t_shared, RING_COLUMNS)


def ring_case(hdr, cells, vdd, corner, wait=EN_WAIT_CYC):
    """Stop the real ring at swept phases; print each phase's figures, return the worst."""
    logic = check_wait(wait=wait) if wait else None
    band, vctrl = buffer.operating_point(corner)[RING_F]
    t_sel, _, t_shared = ring_timing(wait)
    began = time.time()
    print(f"# selstop: ring: band {band}, vctrl {vctrl:.4f} V, en falls {wait} ref periods after sel_vco "
          f"(the logic: {logic}); power-up and shared run", flush=True)
    shared, start, d0, f = ring_shared(hdr, cells, vdd, corner, band, vctrl, wait)
    period = 1.0 / f
    print(f"# selstop: ring at {f / 1e9:.4f} GHz; shared run done ({time.time() - began:.0f} s)", flush=True)

    # sweep en's fall across one ck period, then halve the interval in which a ck pulse is cut
    results = {}

    def stop_at(phase):
        t_clock = time.time()
        tab, t_en, folders = ring_phase(hdr, cells, vdd, corner, band, vctrl, start, phase, wait)
        rises, last, shortest = ck_stop(tab["time"], tab["v(ck)"], vdd, t_en)
        whole = joined(shared, tab, t_shared)
        p, back = judge(whole, vdd, t_sel if wait else t_shared + t_en)
        results[phase] = (rises, p, back)
        short = f"{shortest * 1e12:.1f} ps" if np.isfinite(shortest) else "none"
        print(f"# selstop: ring, en {phase * 1e12:5.1f} ps after its ref edge: {rises} ck rises, last ck pulse "
              f"{last * 1e12:.1f} ps, shortest ck pulse after en falls {short}, ck ends at "
              f"{tab['v(ck)'][-1]:.3f} V; pin {p:.1f} ps, returned {back} ({time.time() - t_clock:.0f} s)",
              flush=True)
        src = f"schematic, ring case, en {phase * 1e12:.1f} ps after its ref edge, runs {d0} {folders[0]} {folders[1]}"
        spice.figure("min_pulse_ps", p, src)
        spice.figure("returned", back, src)

    for k in range(N_COARSE):
        stop_at(k * period / N_COARSE)
    lo, hi = bisect_bounds(list(results), [results[p][0] for p in results], period)
    for _ in range(N_BISECT):
        mid = 0.5 * (lo + hi)
        stop_at(mid)
        if results[mid][0] > results[lo][0]:
            hi = mid
        else:
            lo = mid
    print(f"# selstop: ring: a ck pulse is cut between {lo * 1e12:.1f} and {hi * 1e12:.1f} ps "
          f"({time.time() - began:.0f} s)", flush=True)
    return min(r[1] for r in results.values()), min(r[2] for r in results.values())


def main():
    hdr, net = spice.corner_files()
    vdd = float(spice.corner_param("vdd"))
    corner = spice.corner_param("corner", "tt")
    cells = merged_cells(net)
    worst_p, worst_back = np.inf, 1
    for label, park, delay in CASES:
        t_clock = time.time()
        print(f"# selstop: {label}: ck parks {park}, sel_vco falls {delay * 1e9:+.2f} ns from the stop, running",
              flush=True)
        tab, (d1, d2) = ideal_case(hdr, cells, corner, label, park, delay)
        t = tab["time"]
        t_sel0 = stop_time() + delay
        # open the window at sel_vco's fall, or half a ck period after the stop when that comes first
        t0 = min(t_sel0, stop_time() + T_CK / 2)
        p, back = judge(tab, vdd, t0)
        t_rel = first_cross(t, tab["v(xsel.release)"], vdd / 2, "rise", t_sel0)
        t_off = first_cross(t, tab["v(xsel.en_vco)"], vdd / 2, "fall", t_sel0)
        t_on = first_cross(t, tab["v(xsel.en_ref)"], vdd / 2, "rise", t_sel0)
        rel = "never" if t_rel is None else f"{(t_rel - t_sel0) * 1e9:.2f} ns"
        off = "never" if t_off is None else f"{(t_off - t_sel0) * 1e9:.2f} ns"
        on = "never" if t_on is None else f"{(t_on - t_sel0) * 1e9:.2f} ns"
        print(f"# selstop: {label}: after sel_vco falls, release {rel}, en_vco off {off}, "
              f"en_ref on {on}; shortest pulse {p:.1f} ps, returned {back} "
              f"({len(t)} points, {time.time() - t_clock:.0f} s)", flush=True)
        worst_p, worst_back = min(worst_p, p), min(worst_back, back)
        src = f"schematic, case {label}, runs {d1} {d2}"
        spice.figure("min_pulse_ps", p, src)
        spice.figure("returned", back, src)
    p, back = ring_case(hdr, cells, vdd, corner)
    worst_p, worst_back = min(worst_p, p), min(worst_back, back)
    print(f"# selstop: shortest pulse over the cases {worst_p:.1f} ps, returned {worst_back}", flush=True)
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "selstop")
