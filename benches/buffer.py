#!/usr/bin/env python3
"""Akerin buffer bench: output duty from the ring through the selector and buffer"""

import pathlib
import re
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from akerin import measure, pumpchar, spice, vcochar  # noqa: E402

DECK = ROOT / "benches" / "buffer.sp"
COLUMNS = ["time", "v(out)", "v(ck)", "v(vmid)", "i(Viu)"]

N_SEEDS = 30          # mismatch seeds
SEED0 = 4000          # seed s seeds numpy's default generator with SEED0 + s, drawn in netlist order
SEEDED = ("akerin_vco", "akerin_selector", "akerin_outbuf")
TARGETS_HZ = (3.75e9, 5.0e9)
# The band the search keeps at each corner (the nearest at vmid) and the vctrl that gives the target in
# it, interpolated in the vco bench's table at the corner (schematic, unit-instance ring).
OPERATING = {
    "tt": {3.75e9: (4, 0.3243), 5.0e9: (5, 0.3793)},
    "ss_hot": {3.75e9: (5, 0.3317), 5.0e9: (6, 0.3540)},
    "ss_cold": {3.75e9: (5, 0.3284), 5.0e9: (6, 0.3423)},
    "ff_hot": {3.75e9: (2, 0.3367), 5.0e9: (4, 0.3636)},
    "ff_cold": {3.75e9: (2, 0.3288), 5.0e9: (4, 0.3497)},
}
F_TOLERANCE = 0.02    # the nominal ring within 2% of the target
EDGE = 20e-12
T_STEP = 2e-12        # maximum time step, as the vco bench's (ring frequency) and the old buffer bench's
T_RST = 0.1e-9
# The power-up ramps the supply over 4 ns: over the ring table's 2 ns, trap stalled in the ramp at
# ss_cold and ff_cold. It takes the ring table's power-up options, with which a 200 ps maximum step
# runs at the five corners, their crossings and doubled wire load (500 ps stalled at one of them). The
# bias block needs the ring table's 120 ns at ss_cold (at 100 ns I0 still moved 0.2%).
POWERUP_S = 120e-9
POWERUP_STEP_S = 200e-12
POWERUP_RAMP_S = 4e-9
POWERUP_OPTIONS = ".options reltol=1e-4 chgtol=1e-16"
REF_PULSES = (0.2e-9, 0.45e-9, 0.7e-9)   # ref rising edges; 125 ps high each
# The nominal run releases the ring at t = 0 and hands the selector over by about 0.8 ns; its duty is
# read over the last NOMINAL_PERIODS. Its state at the pin's last rising edge starts every seed's run.
# A seed's duty reads up to 2% off over the first period and is settled from the second on (5 GHz, tt).
# Its run stops one whole pin period after SETTLE_PERIODS, at the latest after SEED_PERIODS more, which
# hold a whole period for a ring up to 45% slower than the nominal one.
T_NOMINAL = 1.8e-9
NOMINAL_PERIODS = 3.2
SETTLE_PERIODS = 0.6
SEED_PERIODS = 2.3
# A seed's run solves the V-to-I and the diodes' nodes for its own devices and holds every other node
# at the nominal run's state. The amplifiers' bias diode pbl is held too: solved, it gave a singular
# matrix for seed 4009 at tt. The solved nodes start from their nominal values as a .nodeset, because
# from zero Newton fails and gmin stepping took half of each seed's run.
CHAIN_NODES = ("iu_b", "iu_vco", "xvco.tn", "xvco.a1", "xvco.g", "xvco.tp", "xvco.a2", "xvco.vr", "xvco.pd")
CONTROL_NODES = ("en", "vctrl", "band2", "band1", "band0", "iu_b", "iu_vco")
# The nominal run solves the nodes that en and the band move, and holds every other node where the
# power-up left it: solved, the amplifiers' bias diode pbl (tt) and the restorer's ckb (ss_cold) gave a
# singular matrix.
NOMINAL_FREE = re.compile(r"xvco\.(enb|bk\d|x\d\d|tn|a1|g|tp|a2|vr|pd)")

_SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)


def with_mismatch(net_text, rng, cells=SEEDED):
    """The netlist with a delvtrand on every transistor of the named subcircuits, drawn in netlist
    order, and the count."""
    out, block, name, n = [], [], None, 0
    for ln in net_text.splitlines():
        m = _SUBCKT.match(ln)
        if m:
            name, block = m.group(1).lower(), [ln]
            continue
        if name is None:
            out.append(ln)
            continue
        block.append(ln)
        if ln.lower().startswith(".ends"):
            text = "\n".join(block)
            if name in cells:
                text, k = pumpchar.with_mismatch(text, rng)
                n += k
                text = text.rstrip("\n")
            out.append(text)
            name, block = None, []
    if name is not None:
        raise spice.SimError(f"subcircuit {name} has no .ends")
    missing = [c for c in cells if not re.search(rf"^\.subckt\s+{c}\b", net_text, re.IGNORECASE | re.MULTILINE)]
    if missing:
        raise spice.SimError(f"the netlist has no {', '.join(missing)}")
    return "\n".join(out) + "\n", n


def driven_nodes(deck_text):
    """Nodes a voltage source of the deck drives (its first node)."""
    return {ln.split()[1].lower() for ln in deck_text.splitlines() if ln[:1] in ("V", "v")}


def held_ics(start, hold, deck=DECK):
    """.ic lines for the nodes of start that hold(name) keeps and no source of the deck drives."""
    driven = driven_nodes(deck.read_text())
    return "\n".join(f".ic v({n})={v:.9g}" for n, v in sorted(start.items()) if hold(n) and n not in driven)


def first_guesses(start, names):
    """.nodeset lines for the named nodes of start that no source of the deck drives."""
    driven = driven_nodes(DECK.read_text())
    missing = [n for n in names if n not in start]
    if missing:
        raise spice.SimError(f"the start state has no {', '.join(missing)}")
    return "\n".join(f".nodeset v({n})={start[n]:.9g}" for n in names if n not in driven)


def case(hdr, net, vdd, mode, band=0, vctrl=0.2, t_stop=None, t_save=0.0, start=None, hold=None, guess=()):
    """The .param include of one run. mode: powerup (supply ramp, ring parked, selector in reset),
    nominal (ring released, handover) or seed (from a running state, selector on the ring). guess: the
    solved nodes that start from their value in start."""
    bits = [vdd * ((band >> k) & 1) for k in range(3)]
    p = {"vdd": vdd, "edge": EDGE, "vctrl": vctrl, "b2": bits[2], "b1": bits[1], "b0": bits[0],
         "trst": T_RST, "tref1": REF_PULSES[0], "tref2": REF_PULSES[1], "tref3": REF_PULSES[2]}
    first = 0.0
    if mode == "powerup":
        p.update(vdd0=0.0, tramp=POWERUP_RAMP_S, en=0.0, rst0=0.0, refhi=0.0,
                 tstop=POWERUP_S, tsave=POWERUP_S - vcochar.POWERUP_TAIL_S, tmax=POWERUP_STEP_S)
    elif mode == "nominal":
        p.update(vdd0=vdd, tramp=EDGE, en=vdd, rst0=0.0, refhi=vdd, tstop=t_stop, tsave=t_save, tmax=T_STEP)
    elif mode == "seed":
        p.update(vdd0=vdd, tramp=EDGE, en=vdd, rst0=vdd, refhi=0.0, tstop=t_stop, tsave=t_save, tmax=T_STEP)
        first = t_save
    else:
        raise ValueError(f"unknown mode {mode}")
    lines = [f".include {hdr}", f".include {net}"]
    lines += [f".param {k}={v:.6g}" for k, v in p.items()]
    if mode == "powerup":
        lines.append(POWERUP_OPTIONS)
    lines += [".control", f"let tfirst = {first:.6g}", f"let vhalf = {vdd / 2:.6g}", ".endc"]
    if start is not None:
        lines.append(held_ics(start, hold))
        if guess:
            lines.append(first_guesses(start, guess))
    return "\n".join(lines) + "\n"


def run(text, name, inputs=None):
    """One run of the deck with its case; the folder and its pin table."""
    files = {"case.inc": text}
    files.update(inputs or {})
    d, log = spice.run(DECK.read_text(), name, allow=(spice.SINGULAR_AT_OP,), inputs=files)
    spice.check_op_log(log)
    return d, spice.read_table(d / "pin.tsv", COLUMNS)


def duty_in_window(t, v, level, t0, t1):
    """Duty (%) of the whole periods of v between t0 and t1, at level."""
    if not t1 > t0:
        raise ValueError(f"empty window {t0} .. {t1}")
    m = (t >= t0) & (t <= t1)
    return measure.duty(t[m], v[m], level)


def worst_duty(duties):
    """The duty farthest from 50%."""
    d = np.asarray(duties, dtype=float)
    if d.ndim != 1 or d.size == 0 or not np.all(np.isfinite(d)):
        raise ValueError(f"no duties to pick from: {duties}")
    return float(d[np.argmax(np.abs(d - 50.0))])


def operating_point(corner):
    """{target: (band, vctrl)} at the corner."""
    if corner not in OPERATING:
        raise spice.SimError(f"no band and vctrl for corner {corner}")
    op = OPERATING[corner]
    if sorted(op) != sorted(TARGETS_HZ):
        raise spice.SimError(f"corner {corner}: targets {sorted(op)} for {TARGETS_HZ}")
    return op


def main():
    hdr, net = spice.corner_files()
    vdd = float(spice.corner_param("vdd"))
    corner = spice.corner_param("corner", "tt")
    op = operating_point(corner)
    net_text = pathlib.Path(net).read_text()
    # read the cells with their identical parallel units merged (a seed's drawn units stay apart)
    cells = {vcochar.CELLS: vcochar.merge_units(net_text)}
    began = time.time()

    # power up with the ring parked and the selector in reset
    print(f"# {corner}: power-up", flush=True)
    first = op[TARGETS_HZ[0]]
    d, tab = run(case(hdr, vcochar.CELLS, vdd, "powerup", *first), f"buffer-{corner}-powerup", cells)
    vcochar.check_powerup(tab, d)
    up = vcochar.read_nodes(d / "nodes.raw")
    print(f"# {corner}: power-up done ({time.time() - began:.1f} s)", flush=True)

    # release the ring at each target, hand the selector over, keep the state at the last pin rise
    snapshots = {}
    for f in TARGETS_HZ:
        band, vctrl = op[f]
        t0 = time.time()
        t_save = T_NOMINAL - NOMINAL_PERIODS / f
        text = case(hdr, vcochar.CELLS, vdd, "nominal", band, vctrl, T_NOMINAL, t_save, up,
                    lambda n: n not in CONTROL_NODES and not NOMINAL_FREE.fullmatch(n))
        d, tab = run(text, f"buffer-{corner}-nominal-{f / 1e9:.2f}", cells)
        t, out = tab["time"], tab["v(out)"]
        f_meas = measure.frequency(t, tab["v(ck)"], vdd / 2)
        if abs(f_meas / f - 1) > F_TOLERANCE:
            raise spice.SimError(f"band {band} at {vctrl:.4f} V runs at {f_meas / 1e9:.4f} GHz, "
                                 f"not {f / 1e9:.2f} GHz within {100 * F_TOLERANCE:.0f}% ({d})")
        print(f"# {f / 1e9:.2f} GHz: band {band}, vctrl {vctrl:.4f} V, ring at {f_meas / 1e9:.4f} GHz "
              f"({time.time() - t0:.1f} s)", flush=True)
        spice.figure("duty_nominal_pct", duty_in_window(t, out, vdd / 2, t_save, T_NOMINAL),
                     f"schematic, no mismatch, {f / 1e9:.2f} GHz, run {d}")
        rise = measure.crossings(t, out, vdd / 2, "rise")[-1]
        snapshots[f] = (vcochar.read_nodes(d / "nodes.raw", at=rise), f_meas)

    # run each seed from the nominal state at each target
    duties = []
    seeds_began = time.time()
    for s in range(N_SEEDS):
        t0 = time.time()
        rng = np.random.default_rng(SEED0 + s)
        mm, n = with_mismatch(net_text, rng)
        for f in TARGETS_HZ:
            snap, f_meas = snapshots[f]
            t_save = SETTLE_PERIODS / f_meas
            t_stop = (SETTLE_PERIODS + SEED_PERIODS) / f_meas
            text = case(hdr, "cells_mismatch.spice", vdd, "seed", *op[f], t_stop, t_save, snap,
                        lambda n: n not in CHAIN_NODES and n not in CONTROL_NODES, CHAIN_NODES)
            d, tab = run(text, f"buffer-{corner}-seed{SEED0 + s}-{f / 1e9:.2f}",
                            {"cells_mismatch.spice": vcochar.merge_units(mm)})
            du = duty_in_window(tab["time"], tab["v(out)"], vdd / 2, t_save, t_stop)
            duties.append(du)
            spice.figure("duty_pct", du, f"schematic, seed {SEED0 + s} ({n} instances, "
                                        f"{pumpchar.SIGMA_VT * 1e3:.0f} mV), {f / 1e9:.2f} GHz, run {d}")
        print(f"# seed {SEED0 + s}: {s + 1} of {N_SEEDS} done ({time.time() - t0:.1f} s)", flush=True)
    print(f"# worst duty over {N_SEEDS} seeds: {worst_duty(duties):.2f} %", flush=True)
    print(f"# seed runs: {(time.time() - seeds_began) / 60:.2f} min", flush=True)
    print(f"# bench time: {(time.time() - began) / 60:.2f} min", flush=True)


if __name__ == "__main__":
    spice.bench_main(main, "buffer")
