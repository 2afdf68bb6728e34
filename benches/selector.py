#!/usr/bin/env python3
"""Akerin selector bench: glitch-free handovers at swept select times"""

import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from akerin import measure, spice, vcochar  # noqa: E402

DECK = ROOT / "benches" / "selector.sp"
COLUMNS = ["time", "v(selout)", "v(out)", "v(xsel.en_ref)", "v(xsel.en_vco)", "i(vsel)", "i(vbuf)"]

T_REF = 3.207e-9      # reference period: 312.5 MHz, 0.2% long to walk its phase against ck
T_CK = 200e-12        # VCO at 5.0 GHz
EDGE = 20e-12         # edge time of every bench source
T_REF0 = 0.3e-9       # first ref rise
T_CK0 = 0.35e-9       # first ck rise
T_RST = 1.0e-9        # rst_n released
T_SEL0 = 2.0e-9       # first select edge
T_SLOT = 7.325e-9     # one handover: 2.28 ref and 36.625 ck periods, so each select edge meets new phases
# handovers, alternately bypass->VCO and VCO->bypass
# Eight meet all eight 25 ps phases of ck, four each way; more would repeat them.
N_HAND = 8
T_STEP = 3e-12        # maximum time step: pulses within 0.3 ps of a 1 ps run, at a third of its points


def case(hdr, net):
    """The .param include of the run: corner files and the bench's timing."""
    return (f".include {hdr}\n.include {net}\n"
            f".param edge={EDGE:.4e} tref={T_REF:.4e} tref0={T_REF0:.4e} tck={T_CK:.4e} tck0={T_CK0:.4e}\n"
            f".param trst={T_RST:.4e} tsel0={T_SEL0:.4e} tslot={T_SLOT:.4e} nhand={N_HAND}\n"
            f".param tmax={T_STEP:.1e}\n")


def pulses(t, v, level):
    """(start, width) of every pulse between adjacent crossings of level, either kind."""
    e = np.sort(np.concatenate([measure.crossings(t, v, level, "rise"),
                                measure.crossings(t, v, level, "fall")]))
    return e[:-1], np.diff(e)


def runts(t, v, vdd):
    """(start, width) of every runt: a rise through vdd/4 and the next fall back through it with no
    vdd/2 crossing between (a bump), or a fall through 3vdd/4 and the next rise (a dip)."""
    mid = np.sort(np.concatenate([measure.crossings(t, v, vdd / 2, "rise"),
                                  measure.crossings(t, v, vdd / 2, "fall")]))
    starts, widths = [], []
    for frac, first, second in ((0.25, "rise", "fall"), (0.75, "fall", "rise")):
        a = measure.crossings(t, v, frac * vdd, first)
        b = measure.crossings(t, v, frac * vdd, second)
        for x in a:
            j = np.searchsorted(b, x)
            if j == b.size:
                continue
            y = b[j]
            if not np.any((mid > x) & (mid < y)):
                starts.append(x)
                widths.append(y - x)
    return np.array(starts), np.array(widths)


def slot_min_pulse(t, v, vdd, a, b):
    """Shortest pulse between vdd/2 crossings, or runt at vdd/4 or 3vdd/4, starting in [a, b)."""
    s, w = pulses(t, v, vdd / 2)
    m = (s >= a) & (s < b)
    if not np.any(m):
        raise spice.SimError(f"no pulse in the slot [{a:.3e}, {b:.3e}]")
    p = float(np.min(w[m]))
    rs, rw = runts(t, v, vdd)
    if rs.size:
        k = (rs >= a) & (rs < b)
        if np.any(k):
            return min(p, float(np.min(rw[k]))), True
    return p, False


def handover(t, w, vdd, k):
    """Judge handover k: (figure in ps, selector-out pulse s, pin pulse s, finished, runt at either).

    It is finished when, 2 ps before its slot ends, only the new side's enable is high; the figure is
    the shorter of the two pulses, or 0 when the handover did not finish. Both outputs are taken
    because the selector makes a glitch and the buffer can narrow it, or swallow a runt.
    """
    a = T_SEL0 + k * T_SLOT
    b = a + T_SLOT
    if t[-1] < b - 2e-12:
        raise spice.SimError(f"the run ends at {t[-1]:.4e} s, before handover {k}'s slot does")
    to_vco = k % 2 == 0
    j = np.searchsorted(t, b - 2e-12)
    en_r, en_v = w["v(xsel.en_ref)"][j] > vdd / 2, w["v(xsel.en_vco)"][j] > vdd / 2
    done = bool((en_v and not en_r) if to_vco else (en_r and not en_v))
    p_sel, r_sel = slot_min_pulse(t, w["v(selout)"], vdd, a, b)
    p_out, r_out = slot_min_pulse(t, w["v(out)"], vdd, a, b)
    p = min(p_sel, p_out) * 1e12 if done else 0.0
    return p, p_sel, p_out, done, r_sel or r_out


def power_window(t, w, vdd, side):
    """[a, b] of a settled state: the four ck periods before handover 3's select edge (VCO side), or
    the first whole ref period after en_ref rises in handover 1 (bypass). Fails unless only that
    side's enable is high throughout."""
    if side == "vco":
        b = T_SEL0 + 3 * T_SLOT
        a = b - 4 * T_CK
    else:
        on = measure.crossings(t, w["v(xsel.en_ref)"], vdd / 2, "rise")
        on = on[on > T_SEL0 + T_SLOT]
        if not on.size:
            raise spice.SimError("en_ref never rises after handover 1's select edge")
        a = T_REF0 + np.ceil((on[0] - T_REF0) / T_REF) * T_REF
        b = a + T_REF
    m = (t >= a) & (t <= b)
    high = {"vco": "v(xsel.en_vco)", "bypass": "v(xsel.en_ref)"}[side]
    low = {"vco": "v(xsel.en_ref)", "bypass": "v(xsel.en_vco)"}[side]
    if not np.any(m) or np.min(w[high][m]) < vdd / 2 or np.max(w[low][m]) > vdd / 2:
        raise spice.SimError(f"the {side} side is not settled over [{a:.4e}, {b:.4e}] s")
    return a, b


def main():
    hdr, net = spice.corner_files()
    vdd = float(spice.corner_param("vdd"))
    corner = spice.corner_param("corner", "tt")
    began = time.time()
    print(f"# {corner}: {N_HAND} handovers over {(T_SEL0 + N_HAND * T_SLOT) * 1e9:.1f} ns, ck at "
          f"{1e-9 / T_CK:.1f} GHz: running", flush=True)
    # read the cells with their identical parallel units merged
    cells = {vcochar.CELLS: vcochar.merge_units(pathlib.Path(net).read_text())}
    d, _ = spice.run(DECK.read_text(), f"selector-{corner}",
                     inputs={"case.inc": case(hdr, vcochar.CELLS), **cells})
    print(f"# {corner}: run done ({time.time() - began:.0f} s)", flush=True)
    w = spice.read_table(d / "sel.txt", COLUMNS)
    t = w["time"]
    src = f"schematic, run {d}"
    worst = np.inf
    for k in range(N_HAND):
        a = T_SEL0 + k * T_SLOT
        p, p_sel, p_out, done, runt = handover(t, w, vdd, k)
        worst = min(worst, p)
        way = "bypass->VCO" if k % 2 == 0 else "VCO->bypass"
        ph_ref = ((a - T_REF0) % T_REF) / T_REF
        ph_ck = ((a - T_CK0) % T_CK) / T_CK
        print(f"# handover {k} {way} at {a*1e9:.3f} ns (ref phase {ph_ref:.2f}, ck phase {ph_ck:.3f}): "
              f"selector out {p_sel*1e12:.1f} ps, pin {p_out*1e12:.1f} ps{' (runt)' if runt else ''}"
              f"{'' if done else ', NOT FINISHED in its slot'}", flush=True)
        spice.figure("min_pulse_ps", p, src)

    # power on each side, over a settled stretch
    for label in ("vco", "bypass"):
        a, b = power_window(t, w, vdd, label)
        ps = measure.mean_power(t, w["i(vsel)"], vdd, a, b)
        pb = measure.mean_power(t, w["i(vbuf)"], vdd, a, b)
        spice.figure(f"selector_power_{label}_uw", ps * 1e6, src)
        spice.figure(f"outbuf_power_{label}_uw", pb * 1e6, src)
    print(f"# shortest over all handovers: {worst:.1f} ps", flush=True)


if __name__ == "__main__":
    spice.bench_main(main, "selector")
