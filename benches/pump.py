"""Akerin pump bench: reference spur from the locked pump's control ripple."""

import pathlib
import re
import sys
import time

import numpy as np

sys.path.insert(0, ".")
from akerin import measure as ms  # noqa: E402
from akerin import pumpchar, spice, vcochar  # noqa: E402

DECK = pathlib.Path(__file__).with_name("pump.sp")

CODES = (3, 7)
TREF = 3.2e-9
VMID_RATIO = 0.465
# The power-up of each code ramps the supply, holds the bias's gate filter until T_HOLD and ends at
# POWERUP_S; the offset and ripple runs start from its nodes, with pump_en rising at T_PUMP.
T_HOLD = 50e-9
POWERUP_S = 56e-9
POWERUP_SAMPLE_S = 2e-9
T_PUMP = 1e-9
T_FIRST = 3e-9
LEAD = 0.4e-9
RELEASE_BEFORE = 0.8e-9  # the forcing lets go this long before each measured edge
GAP_S = 30e-9            # unmeasured time between levels: the replica loop settles in up to 20 ns (ss_hot, 0.45 V)
STEP_IN_GAP = 0.5e-9
# Take the 0 ps cycle second, so that at the first level it is the third cycle after pump_en, as the free
# run's measured one: the pump's charge still moves by up to 0.8 aC a cycle there (ff_hot). The lock
# offsets lie within -2.4 to +5.9 ps over the corners.
OFFSETS_S = (10e-12, 0.0)
MIN_SLOPE_A = 5e-6     # charge per offset under this means the pump or its bias is not running
G_FORCE = 0.1
MAX_STEP_S = 100e-12
KVCO_BAND = 7           # the highest band has the highest gain (f is proportional to the ring current)
KVCO_DV = 0.025
VCO_DECK = pathlib.Path(__file__).with_name("pump_vco.sp")
VCO_FREE_NODES = ("ven", "iu_b", "iu_vco")  # solved by the measured run's operating point with the ring on
# Start band 7's capacitor plates 80 mV under their ring node, where the ring's swing leaves them, so that
# the ring runs only 1 ns before the first level's settling. The plates float behind off switches, and from
# the parked ring's levels they took about 5 ns of oscillation to get there at the hot corners.
PLATE = re.compile(r"xvco\.x([1-5])[124]")
PLATE_DROP_V = 0.08
VCO_START_S = 1e-9
VCO_SETTLE_S = 0.7e-9
VCO_MEASURE_S = 1.0e-9
VCO_MAX_STEP_S = 2e-12  # the ring table's step
CELLS = ("akerin_bias", "akerin_pfd", "akerin_cp", "akerin_lpf", "akerin_vco", "akerin_prescaler", "akerin_selector")


def levels(vdd):
    """The lock control range's ends and vmid."""
    return (0.20, VMID_RATIO * vdd, 0.45)


def offset_plan():
    """Forced run: (level, offset, ref edge) of every cycle, the level steps and the run's end.

    As in the detector bench: a warm-up cycle, then the offsets of each level with a gap between levels.
    """
    cycles, steps, t = [(None, OFFSETS_S[0], T_FIRST)], [], T_FIRST + TREF
    for lv in range(3):
        for off in OFFSETS_S:
            cycles.append((lv, off, t))
            t += TREF
        if lv < 2:
            steps.append(t - LEAD + STEP_IN_GAP)
            t += GAP_S
    return cycles, steps, t - LEAD + 50e-12


def ripple_plan():
    """Free run: (level, ref edge, measured) of every cycle, the level steps, gate points and end.

    Two forced warm-up cycles after pump_en, then one free cycle a level, measured, so that the first
    level's cycle is the third after pump_en, as the forced run's 0 ps cycle. The forcing lets go
    RELEASE_BEFORE ahead of each measured edge and holds vctrl again through each step and gap, so that
    the pump's replica loop settles.
    """
    cycles = [(None, T_FIRST + k * TREF, False) for k in range(2)]
    steps, gate, t = [], [(0.0, 1.0)], T_FIRST + 2 * TREF
    for lv in range(3):
        if lv:
            gate += [(t - LEAD + 0.1e-9, 0.0), (t - LEAD + 0.12e-9, 1.0)]
            steps.append(t - LEAD + STEP_IN_GAP)
            t += GAP_S
        gate += [(t - RELEASE_BEFORE, 1.0), (t - RELEASE_BEFORE + 20e-12, 0.0)]
        cycles.append((lv, t, True))
        t += TREF
    return cycles, steps, gate, t - LEAD + 50e-12


def _params(vdd, code, steps, t_end):
    lv = levels(vdd)
    return {
        "powerup": 0, "vstart": vdd, "thold": 2e-9, "tpump": T_PUMP, "tend": t_end, "maxstep": MAX_STEP_S,
        "gforce": G_FORCE, "tstep2": steps[0], "tstep3": steps[1], "level1": lv[0], "level2": lv[1],
        "level3": lv[2], "icp2": (code >> 2) & 1, "icp1": (code >> 1) & 1, "icp0": code & 1,
    }


def _include(header, params, ref, fb, gate, vdd, state):
    lines = [f".include {header}", ".include cells.sp"]
    lines += [f".param {k}={v:.6g}" for k, v in params.items()]
    lines.append(pumpchar.clock_source("Vrs", "rs", ref, TREF, vdd))
    lines.append(pumpchar.clock_source("Vfs", "fs", fb, TREF, vdd))
    lines.append("Vgate gate 0 " + pumpchar.pwl(gate))
    lines.append(".tran 1p {tend} 0 {maxstep}")
    lines += [f".ic v({n})={v:.6g}" for n, v in sorted(state.items())]
    return "\n".join(lines) + "\n"


def powerup_include(header, vdd, code):
    """The power-up of one code: supply and controls from 0 V, vctrl forced at the first level, no clocks."""
    params = _params(vdd, code, offset_plan()[1], POWERUP_S)
    params.update(powerup=1, vstart=0.0, thold=T_HOLD, tpump=2 * POWERUP_S, tstep2=2 * POWERUP_S,
                  tstep3=3 * POWERUP_S)
    lines = [f".include {header}", ".include cells.sp"]
    lines += [f".param {k}={v:.6g}" for k, v in params.items()]
    lines += ["Vrs rs 0 {vdd}", "Vfs fs 0 {vdd}", "Vgate gate 0 1"]
    # Start the bias's enable delay at vdd, as at the operating point of the runs that follow.
    lines.append(".ic v(xbias.den)={vdd}")
    lines.append(f".options interp\n.tran {POWERUP_SAMPLE_S:.6g} {{tend}} 0 {{maxstep}} uic")
    return "\n".join(lines) + "\n"


def offset_include(header, vdd, code, state):
    cycles, steps, t_end = offset_plan()
    ref = [t for _, _, t in cycles]
    fb = [t + off for _, off, t in cycles]
    return _include(header, _params(vdd, code, steps, t_end), ref, fb, [(0.0, 1.0)], vdd, state)


def ripple_include(header, vdd, code, lock, state):
    """Free run with fb at each level's lock offset (lock: three offsets in seconds), the warm-up at the
    first level's."""
    cycles, steps, gate, t_end = ripple_plan()
    ref = [t for _, t, _ in cycles]
    fb = [t + lock[0 if lv is None else lv] for lv, t, _ in cycles]
    return _include(header, _params(vdd, code, steps, t_end), ref, fb, gate, vdd, state)


def start_state(tab):
    """Every node's voltage at the power-up's end, the clock and control sources' nodes left out (the
    runs set them)."""
    state = pumpchar.last_state(tab)
    missing = [n for n in ("vmid", "vctrl", "xbias.gf", "xcp.rx") if n not in state]
    if missing:
        raise spice.SimError(f"the power-up's state has no node {', '.join(missing)}")
    # Hold ref and fb, because rs and fs sit at vdd at the power-up's end and at each run's start. Left
    # free, the operating point at ss_cold and 0.735 V converged falsely (ref at 0.785 V, 6e6 A in the
    # supply), and at ff_hot and 0.665 V it met a singular matrix.
    ours = {"rs", "fs", "gate", "pump_en", "pes", "hs", "hold", "hbs", "holdb", "ens", "en",
            "vdd", "c2s", "c1s", "c0s", "icp2", "icp1", "icp0", "lev", "fn", "vctrl", "venc", "xlpf.nz"}
    return {n: v for n, v in state.items() if n not in ours}


def lock_offsets(t, i):
    """Zero-charge offset (s) at each level from the forced run, and whether it lay inside the offsets run."""
    cycles = [c for c in offset_plan()[0] if c[0] is not None]
    q = pumpchar.cycle_charges(t, i, [(e - LEAD, e - LEAD + TREF) for _, _, e in cycles])
    out = []
    for lv in range(3):
        sel = [k for k, c in enumerate(cycles) if c[0] == lv]
        out.append(pumpchar.zero_offset([cycles[k][1] for k in sel], q[sel], MIN_SLOPE_A))
    return out


def ripple(t, v, t0, n_periods, f_ref):
    """Peak amplitude (V) of v at f_ref over n whole periods from t0, after removing the straight line
    through v at both ends (a drift; a periodic ripple has equal values there)."""
    t1 = t0 + n_periods / f_ref
    v0, v1 = np.interp(t0, t, v), np.interp(t1, t, v)
    flat = v - (v0 + (v1 - v0) * (t - t0) / (t1 - t0))
    return ms.tone_amplitude(t, flat, f_ref, t0, t1)


def ripples(t, v):
    """Ripple amplitude (V) at fref at each level from the free run."""
    cycles = ripple_plan()[0]
    out = []
    for lv in range(3):
        first = min(e for c_lv, e, m in cycles if c_lv == lv and m)
        out.append(ripple(t, v, first - LEAD, 1, 1.0 / TREF))
    return out


def vco_plan(vdd):
    """VCO run: the six levels, their (settle end, measure end) windows and the run's end."""
    lv = levels(vdd)
    pts = sorted(x + s * KVCO_DV for x in lv for s in (-1, 1))
    windows, t = [], VCO_START_S
    for _ in pts:
        windows.append((t + VCO_SETTLE_S, t + VCO_SETTLE_S + VCO_MEASURE_S))
        t += VCO_SETTLE_S + VCO_MEASURE_S
    return pts, windows, t


def vco_include(header, vdd, start=None):
    """case.inc of the VCO run: the power-up with the ring parked, or with start (node -> V at the end of
    the power-up) the measured run that holds those nodes and steps vctrl."""
    pts, windows, t_end = vco_plan(vdd)
    params = {"band2": (KVCO_BAND >> 2) & 1, "band1": (KVCO_BAND >> 1) & 1, "band0": KVCO_BAND & 1,
              "tramp": vcochar.POWERUP_RAMP_S}
    src = [(0.0, pts[0])]
    if start is None:
        params.update(powerup=1, ring=0, vstart=0.0, tend=vcochar.POWERUP_S,
                      tstart=vcochar.POWERUP_S - vcochar.POWERUP_TAIL_S, maxstep=vcochar.TABLE_POWERUP_STEP_S)
    else:
        params.update(powerup=0, ring=1, vstart=vdd, tend=t_end, tstart=0.0, maxstep=VCO_MAX_STEP_S)
        for v, (w0, _) in zip(pts[1:], windows[1:]):
            t = w0 - VCO_SETTLE_S
            src += [(t, src[-1][1]), (t + 20e-12, v)]
    lines = [f".include {header}", ".include cells.sp"]
    lines += [f".param {k}={v:.6g}" for k, v in params.items()]
    lines.append("Vvcs vcs 0 " + pumpchar.pwl(src))
    text = "\n".join(lines) + "\n"
    if start is not None:
        text += vcochar.held_ics(start, VCO_DECK.read_text() + text, VCO_FREE_NODES) + "\n"
        # Start the VCO's solved nodes from their power-up values. From zero, Newton's first try met a
        # singular matrix at xvco.ckb at ss_cold with R and C at x0.8, a node outside every device.
        text += vco_guesses(start) + "\n" + plate_ics(start) + "\n"
    return text


def vco_guesses(start):
    """.nodeset lines for the VCO's own nodes but the ring's (the nodes that the measured run's operating
    point solves with the ring on), at their values in start."""
    return "\n".join(f".nodeset v({n})={v:.9g}" for n, v in sorted(start.items())
                     if n.startswith("xvco.") and n not in vcochar.RING_NODES and not PLATE.fullmatch(n))


def plate_ics(start):
    """.ic lines that start each band capacitor's plate PLATE_DROP_V under its ring node's power-up value."""
    plates = {n: int(PLATE.fullmatch(n).group(1)) for n in start if PLATE.fullmatch(n)}
    if len(plates) != 15:
        raise spice.SimError(f"the power-up's nodes hold {len(plates)} band capacitor plates, not 15")
    return "\n".join(f".ic v({n})={start[f'xvco.r{k}'] - PLATE_DROP_V:.9g}" for n, k in sorted(plates.items()))


def vco_run(header, vdd, net_text):
    """Power up the bias with the ring parked, check it, and run the VCO from the saved nodes; the
    measured run's table (time, v(ck), i(Viu)) and its folder. net_text is the cell netlist as cell_text
    gives it, and the ck stage is read with its units merged too."""
    deck = VCO_DECK.read_text()
    ck_stage = vcochar.merge_units(vcochar.read_deck(vcochar.SELECTOR_CK))
    loads = {"cells.sp": net_text, vcochar.SELECTOR_CK.name: ck_stage}
    up, _ = spice.run(deck, "pump-vco-powerup", inputs={"case.inc": vco_include(header, vdd), **loads})
    tail = spice.read_table(up / "tail.tsv", ["time", "v(vmid)", "i(Viu)"])
    vcochar.check_powerup(tail, up)
    print(f"# bias powered up: I0 {tail['i(Viu)'][-1] * 1e6:.1f} uA, vmid {tail['v(vmid)'][-1]:.4f} V", flush=True)
    start = vcochar.read_nodes(up / "nodes.raw")
    # The ring's internal device nodes can print a singular matrix while gmin stepping finds the
    # operating point from the held start, as in the ring table's run.
    folder, log = spice.run(deck, "pump-vco", allow=(spice.SINGULAR_AT_OP,),
                            inputs={"case.inc": vco_include(header, vdd, start), **loads})
    spice.check_op_log(log)
    tab = spice.read_table(folder / "ck.tsv", ["time", "v(ck)", "i(Viu)"])
    vcochar.check_start(tab["i(Viu)"][0], f"at t = 0 ({folder})")
    return tab, folder


def gains(vdd, t, ck):
    """Kvco (Hz/V) at the three levels from the VCO run, central differences; and the six frequencies."""
    pts, windows, _ = vco_plan(vdd)
    f = []
    for v, (w0, w1) in zip(pts, windows):
        try:
            f.append(ms.frequency(t, ck, vdd / 2, w0, w1))
        except ValueError as e:
            raise spice.SimError(f"band {KVCO_BAND} at {v:.3f} V: {e}") from None
    return [(f[2 * k + 1] - f[2 * k]) / (2 * KVCO_DV) for k in range(3)], f


def cell_text(netlist):
    """The cell netlist's text with its identical parallel units merged, as every run of the bench reads it.
    The bench draws no mismatch, so the merge is exact."""
    path = pathlib.Path(netlist)
    if not path.is_file():
        raise spice.SimError(f"missing cell netlist {netlist}")
    text = path.read_text()
    for cell in CELLS:
        if f".subckt {cell}" not in text.lower():
            raise spice.SimError(f"the cell netlist has no {cell}")
    return vcochar.merge_units(text)


def main():
    header, netlist = spice.corner_files()
    vdd = float(spice.corner_param("vdd"))
    net_text = cell_text(netlist)
    lv = levels(vdd)
    deck = DECK.read_text()
    start = time.time()

    print(f"# pump: oscillator gain of band {KVCO_BAND} at {lv[0]:.3f} {lv[1]:.3f} {lv[2]:.3f} V", flush=True)
    tab, folder = vco_run(header, vdd, net_text)
    kv, freqs = gains(vdd, tab["time"], tab["v(ck)"])
    for x, g in zip(lv, kv):
        print(f"# kvco at {x:.3f} V: {g / 1e9:.2f} GHz/V ({time.time() - start:.0f} s)", flush=True)
    print("# band 7 f (GHz): " + " ".join(f"{x / 1e9:.4f}" for x in freqs), flush=True)
    src_vco = f"schematic, run {folder.name}, band {KVCO_BAND}"
    for g in kv:
        spice.figure("kvco_ghz_per_v", g / 1e9, src_vco)

    for code in CODES:
        up, _ = spice.run(deck, f"pump-code{code}-powerup",
                          inputs={"case.inc": powerup_include(header, vdd, code), "cells.sp": net_text})
        state = start_state(spice.read_table(up / "state.tsv"))
        folder, _ = spice.run(deck, f"pump-code{code}-offset",
                              inputs={"case.inc": offset_include(header, vdd, code, state), "cells.sp": net_text})
        tab = spice.read_table(folder / "pump.tsv", ["time", "i(Vfam)"])
        lock = lock_offsets(tab["time"], tab["i(Vfam)"])
        print(f"# code {code}: lock offsets {' '.join(f'{x * 1e12:+.2f}' for x, _ in lock)} ps "
              f"({time.time() - start:.0f} s)", flush=True)
        folder2, _ = spice.run(deck, f"pump-code{code}-ripple",
                               inputs={"case.inc": ripple_include(header, vdd, code, [x for x, _ in lock], state),
                                       "cells.sp": net_text})
        tab2 = spice.read_table(folder2 / "pump.tsv", ["time", "v(vctrl)"])
        amps = ripples(tab2["time"], tab2["v(vctrl)"])
        src = f"schematic, runs {folder.name} and {folder2.name}, code {code}"
        for x, (off, inside), a, g in zip(lv, lock, amps, kv):
            note = "" if inside else " (outside the offsets run)"
            print(f"# code {code} at {x:.3f} V: lock offset {off * 1e12:+.2f} ps{note}, "
                  f"ripple {a * 1e6:.2f} uV, kvco {g / 1e9:.2f} GHz/V", flush=True)
            spice.figure("ripple_uv", a * 1e6, src)
            spice.figure("spur_dbc", ms.spur_dbc(g, a, 1.0 / TREF), src + f", kvco of band {KVCO_BAND}")
        print(f"# code {code} done ({time.time() - start:.0f} s)", flush=True)
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "pump")
