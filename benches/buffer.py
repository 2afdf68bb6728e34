#!/usr/bin/env python3
"""Akerin buffer bench: output duty under threshold mismatch"""

import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from akerin import measure, spice  # noqa: E402

N_SEEDS = 30          # mismatch seeds
SEED0 = 4000          # seed s seeds numpy's default generator with SEED0 + s, drawn in netlist order
SIGMA_VT = 0.012      # threshold mismatch per instance, volts
EDGE = 20e-12         # edge time of every bench source
C_LOAD = "20f"        # output pin load
T_STEP = 2e-12        # maximum time step: within 0.02% of the duty at 1 ps, at half the cost
T_CK0 = 0.15e-9       # first ck edge
# (frequency, cycles run, cycles measured at the end of that stretch)
# The handover ends with out's first rise near 0.74 ns; that first period reads up to 0.05% high, and
# every later one is within 0.001% of the last, so each window opens a period after a change.
PLAN = ((3.75e9, 6, 3), (5.0e9, 3, 2))
REF_PULSES = (0.2e-9, 0.45e-9, 0.7e-9)   # ref rising edges; 125 ps high each

_DEVICE = re.compile(r"^(N\S+)(\s.*)$", re.IGNORECASE)


def with_mismatch(net_text, rng):
    """The cell netlist with a delvtrand on every transistor line (continuation lines are kept whole)."""
    lines = net_text.splitlines()
    out = []
    n = 0
    for k, ln in enumerate(lines):
        m = _DEVICE.match(ln)
        if m and not (k + 1 < len(lines) and lines[k + 1].startswith("+")):
            ln = f"{ln} delvtrand={rng.normal(0.0, SIGMA_VT):.6e}"
            n += 1
        elif m:
            raise spice.SimError(f"device line continues on the next line, not handled: {ln}")
        out.append(ln)
    if n == 0:
        raise spice.SimError("no transistor found in the cell netlist")
    return "\n".join(out) + "\n", n


def ck_pwl(vdd):
    """ck source: the complement of the clock (the deck's inverter restores it); and each stretch's window."""
    pts = [(0.0, vdd)]
    t = T_CK0
    windows = []
    for f, n_run, n_meas in PLAN:
        tp = 1.0 / f
        start = t
        for _ in range(n_run):
            pts += [(t, vdd), (t + EDGE, 0.0), (t + tp / 2, 0.0), (t + tp / 2 + EDGE, vdd)]
            t += tp
        # the source's falling edge is out's rising edge (one inversion here, none in the path)
        windows.append((f, start + (n_run - n_meas) * tp, t))
    return " ".join(f"{a:.6e} {b:.4f}" for a, b in pts), windows, t


def deck(hdr, net, vdd, table):
    ck, windows, t_stop = ck_pwl(vdd)
    ref = [(0.0, 0.0)]
    for r in REF_PULSES:
        ref += [(r, 0.0), (r + EDGE, vdd), (r + 125e-12, vdd), (r + 125e-12 + EDGE, 0.0)]
    ref = " ".join(f"{a:.6e} {b:.4f}" for a, b in ref)
    text = f"""* buffer bench: duty at the output pin
.include {hdr}
.include {net}
.options method=trap

* supplies ramp up from 0 in 50 ps: a power-up that the reset holds, in place of an operating point
* that the latches' keepers make bistable (it fails at ss_cold)
Vdrv vdrv 0 pwl(0 0 50p {{vdd}})
Vdd  vdd  0 pwl(0 0 50p {{vdd}})
* ck restorer, 5 PMOS fins to 4 NMOS: the kit's PMOS is about 10% weaker, and ck is then 50.0% at tt
Vcki cki 0 pwl({ck})
Ncs_n ck cki 0    0    nmos_lvt l=20n nfin=4
Ncs_p ck cki vdrv vdrv pmos_lvt l=20n nfin=5
* ref: three pulses walk the selector over to the VCO side, then it stays low
Vref refs 0 pwl({ref})
Rref refs ref 1k
Vrst rsts 0 pwl(0 0 0.1n 0 0.12n {{vdd}})
Rrst rsts rst_n 1k
Vsel sels 0 {{vdd}}
Rsel sels sel_vco 1k

xsel vdd 0 ref ck sel_vco rst_n selout akerin_selector
xbuf vdd 0 selout out akerin_outbuf
Cload out 0 {C_LOAD}

.tran 0.5p {t_stop + 50e-12:.4e} 0 {T_STEP:.1e}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata {table} v(out)
.endc
.end
"""
    return text, windows


def window_duties(t, v, windows, vdd):
    """[(frequency, duty %)] of out over each stretch's measured window, at vdd/2."""
    res = []
    for f, a, b in windows:
        m = (t >= a - 30e-12) & (t <= b + 30e-12)
        res.append((f, measure.duty(t[m], v[m], vdd / 2)))
    return res


def duties(d, windows, vdd):
    w = spice.read_table(d / "buf.txt", ["time", "v(out)"])
    return window_duties(w["time"], w["v(out)"], windows, vdd)


def main():
    hdr, net = spice.corner_files()
    vdd = float(spice.corner_param("vdd"))
    corner = spice.corner_param("corner", "tt")
    net_text = pathlib.Path(net).read_text()

    # nominal, no mismatch
    name = f"buffer-{corner}-nominal"
    text, windows = deck(hdr, net, vdd, "buf.txt")
    d, _ = spice.run(text, name)
    for f, du in duties(d, windows, vdd):
        spice.figure("duty_nominal_pct", du, f"schematic, no mismatch, {f/1e9:.2f} GHz, run {d}")

    worst = 0.0
    for s in range(N_SEEDS):
        rng = np.random.default_rng(SEED0 + s)
        name = f"buffer-{corner}-seed{SEED0 + s}"
        mm, n = with_mismatch(net_text, rng)
        text, windows = deck(hdr, "cells_mismatch.spice", vdd, "buf.txt")
        d, _ = spice.run(text, name, inputs={"cells_mismatch.spice": mm})
        for f, du in duties(d, windows, vdd):
            worst = max(worst, abs(du - 50.0))
            spice.figure("duty_pct", du, f"schematic, seed {SEED0 + s} ({n} instances, "
                                        f"{SIGMA_VT*1e3:.0f} mV), {f/1e9:.2f} GHz, run {d}")
    print(f"# worst |duty - 50| over {N_SEEDS} seeds: {worst:.2f} %", flush=True)


if __name__ == "__main__":
    spice.bench_main(main, "buffer")
