#!/usr/bin/env python3
"""Akerin selstop bench."""

import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from akerin import measure, spice  # noqa: E402

DECK = ROOT / "benches" / "selstop.sp"
COLUMNS = ["time", "v(ref)", "v(selout)", "v(out)", "v(xsel.en_ref)", "v(xsel.en_vco)", "v(xsel.release)"]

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

# park: the level ck rests at; delay: sel_vco's fall after the ring's last edge. A negative delay is
# the stop of run = 0, where en and sel_vco fall on one ref edge and the ring dies after one more ck fall.
CASES = (
    ("park-high", "high", 0.5e-9),
    ("park-low-sel-first", "low", -0.15e-9),
)


def stop_time():
    """Start of the ck source's last edge, after which ck rests."""
    return T_CK0 + (N_CK - 1) * T_CK + T_CK / 2


def end_time(t_sel0):
    """Run end: release at the third ref fall after t_sel0, en_ref two falls later, then the output
    must follow N_FOLLOW whole cycles, with the window opening a quarter period after ref rises."""
    first = T_REF0 + np.ceil((t_sel0 - T_REF0) / T_REF) * T_REF
    return first + (N_FOLLOW + 5.25) * T_REF + LAG_MAX


def case(hdr, net, park, delay):
    """The .param include of one case: corner files, the ck source's rest level and the timing."""
    t_sel0 = stop_time() + delay
    rest, pulse = ("0", "vdd") if park == "high" else ("vdd", "0")
    return (f".include {hdr}\n.include {net}\n"
            f".param edge={EDGE:.4e} tref={T_REF:.4e} tref0={T_REF0:.4e} tck={T_CK:.4e} tck0={T_CK0:.4e}\n"
            f".param ncyc={N_CK} ckrest={{{rest}}} ckpulse={{{pulse}}}\n"
            f".param trst={T_RST:.4e} tsel1={T_SEL1:.4e} tsel0={t_sel0:.4e}\n"
            f".param tstop={end_time(t_sel0):.4e} tmax={T_MAX:.1e}\n")


def check_table(tab):
    """Time and waveforms present, finite and of one length, time increasing."""
    for name in COLUMNS:
        if name not in tab:
            raise ValueError(f"table has no column {name}")
    t = np.asarray(tab["time"], float)
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("time column missing or not increasing")
    for name in COLUMNS[1:]:
        v = np.asarray(tab[name], float)
        if v.shape != t.shape or not np.all(np.isfinite(v)):
            raise ValueError(f"column {name} garbled")
    return t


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


def main():
    hdr, net = spice.corner_files()
    vdd = float(spice.corner_param("vdd"))
    corner = spice.corner_param("corner", "tt")
    worst_p, worst_back = np.inf, 1
    for label, park, delay in CASES:
        t_clock = time.time()
        print(f"# selstop: {label}: ck parks {park}, sel_vco falls {delay * 1e9:+.2f} ns from the stop, running",
              flush=True)
        d, _ = spice.run(DECK.read_text(), f"selstop-{label}-{corner}",
                         inputs={"case.inc": case(hdr, net, park, delay)})
        tab = spice.read_table(d / "selstop.txt", COLUMNS)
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
        src = f"schematic, case {label}, run {d}"
        spice.figure("min_pulse_ps", p, src)
        spice.figure("returned", back, src)
    print(f"# selstop: shortest pulse over the cases {worst_p:.1f} ps, returned {worst_back}", flush=True)
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "selstop")
