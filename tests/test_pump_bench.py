"""Tests of the pump characterisation (akerin.pumpchar) and the pump bench's measurement (benches/pump.py)."""

import importlib.util
import pathlib
import re

import numpy as np
import pytest

from akerin import pumpchar, spice, vcochar
from deckparams import brace_names, include_params  # noqa: E402

_PATH = pathlib.Path(__file__).resolve().parents[1] / "benches" / "pump.py"
_spec = importlib.util.spec_from_file_location("pump_bench", _PATH)
pump = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(pump)

PS = 1e-12
VDD = 0.7


# pump current against vctrl

def iv_table(levels, up, dn, mid=0.3255):
    """A run table that holds up[k] (into vctrl) and -dn[k] from each level's start to its window's end."""
    windows, t_end = pumpchar.schedule(levels, mid)
    t = np.linspace(0.0, t_end, 200001)
    i = np.zeros_like(t)
    for phase, k, start, a, b in windows:
        sel = (t >= start + 0.5e-9) & (t <= b)
        i[sel] = up[k] if phase == "up" else -dn[k]
    return {"time": t, "i(Vvc)": i}


def test_currents_known_answer_up_and_dn_not_swapped():
    levels = np.array([0.2, 0.3, 0.45])
    up = np.array([16e-6, 15.5e-6, 14e-6])
    dn = np.array([15e-6, 16e-6, 16.5e-6])
    windows, _ = pumpchar.schedule(levels, 0.3255)
    i_up, i_dn = pumpchar.currents(iv_table(levels, up, dn), windows, levels)
    assert i_up == pytest.approx(up, rel=1e-6)
    assert i_dn == pytest.approx(dn, rel=1e-6)


def test_schedule_sweeps_from_the_middle_and_lies_inside_the_run():
    levels = pumpchar.default_levels(VDD)
    windows, t_end = pumpchar.schedule(levels, 0.3255)
    assert len(windows) == 2 * levels.size
    up = [levels[k] for phase, k, *_ in windows if phase == "up"]
    assert up[0] == pytest.approx(0.35) and up[up.index(max(up)) + 1] == pytest.approx(0.30)
    assert sorted(up) == pytest.approx(sorted(levels))
    starts = [w[2] for w in windows]
    assert all(np.diff(starts) > 0) and windows[-1][4] <= t_end
    assert all(start + pumpchar.STEP_S - pumpchar.AVERAGE_S <= a < b for _, _, start, a, b in windows)
    assert levels[0] == pytest.approx(0.05) and levels[-1] == pytest.approx(0.65)


def test_order_both_ways():
    assert pumpchar.order(np.array([0.1, 0.2, 0.3, 0.4]), 0.25) == [2, 3, 1, 0]
    assert pumpchar.order(np.array([0.4, 0.3, 0.2, 0.1]), 0.25) == [1, 0, 2, 3]


def test_currents_refuse_an_empty_window():
    levels = np.array([0.2, 0.3])
    windows, _ = pumpchar.schedule(levels, 0.3255)
    tab = {"time": np.array([0.0, 1e-9]), "i(Vvc)": np.array([0.0, 0.0])}
    with pytest.raises(spice.SimError):
        pumpchar.currents(tab, windows, levels)


def test_iv_refuses_bad_code_and_missing_corner(monkeypatch):
    with pytest.raises(ValueError):
        pumpchar.iv(code=8)
    with pytest.raises(ValueError):
        pumpchar.iv(code=2.5)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(spice.SimError):
        pumpchar.iv(code=3)


# mismatch, stimulus, charge and lock offset

NET = """.subckt a vdd vss x
N1 x x vss vss nmos_lvt l=20n nfin=2
N2 x vss vdd vdd pmos_lvt l=20n nfin=2
R1 x vss 1k
.ends a
"""


def test_with_mismatch_one_draw_per_transistor_and_fixed_seed():
    text, n = pumpchar.with_mismatch(NET, np.random.default_rng(5))
    assert n == 2
    assert text.count("delvtrand=") == 2 and "R1 x vss 1k\n" in text
    again, _ = pumpchar.with_mismatch(NET, np.random.default_rng(5))
    assert again == text
    other, _ = pumpchar.with_mismatch(NET, np.random.default_rng(6))
    assert other != text


def test_with_mismatch_sigma():
    big = ".subckt a x\n" + "".join(f"N{k} x x 0 0 nmos_lvt l=20n nfin=1\n" for k in range(4000)) + ".ends\n"
    text, _ = pumpchar.with_mismatch(big, np.random.default_rng(1))
    d = np.array([float(ln.split("delvtrand=")[1]) for ln in text.splitlines() if "delvtrand" in ln])
    assert np.std(d) == pytest.approx(0.012, rel=0.05)
    assert abs(np.mean(d)) < 0.001


def test_with_mismatch_refuses():
    with pytest.raises(spice.SimError):
        pumpchar.with_mismatch("R1 a b 1k\n", np.random.default_rng(1))
    with pytest.raises(spice.SimError):
        pumpchar.with_mismatch("N1 a b c d nmos_lvt\n+ nfin=2\n", np.random.default_rng(1))
    with pytest.raises(spice.SimError):
        pumpchar.with_mismatch("N1 a b c d nmos_lvt delvtrand=0.01\n", np.random.default_rng(1))


def test_clock_source_edges():
    line = pumpchar.clock_source("Vx", "x", [1e-9, 4.21e-9], 3.2e-9, VDD)
    assert line.startswith("Vx x 0 pwl(")
    nums = [float(v) for v in line[line.index("(") + 1:-1].split()]
    t, v = np.array(nums[0::2]), np.array(nums[1::2])
    assert np.all(np.diff(t) >= 0)
    falls = t[1:][(v[:-1] == VDD) & (v[1:] == 0.0)]
    assert falls == pytest.approx([1e-9 + 20e-12, 4.21e-9 + 20e-12])
    with pytest.raises(ValueError):
        pumpchar.clock_source("Vx", "x", [1e-9, 2e-9], 3.2e-9, VDD)


def test_cycle_charges_known_answer():
    t = np.array([0.0, 1.0, 1.0, 2.0, 3.0])
    i = np.array([1.0, 1.0, 3.0, 3.0, 3.0])
    assert pumpchar.cycle_charges(t, i, [(0.0, 1.0), (1.0, 3.0), (0.5, 2.5)]) == pytest.approx([1.0, 6.0, 0.5 + 4.5])
    with pytest.raises(ValueError):
        pumpchar.cycle_charges(t, i, [(0.0, 4.0)])
    with pytest.raises(ValueError):
        pumpchar.cycle_charges(t[::-1], i, [(0.0, 1.0)])


def test_zero_offset_piecewise_and_order():
    # slope 1 below zero offset, slope 2 above: the zero lies on the upper segment
    x = [-10.0, 0.0, 10.0]
    q = [-8.0, 2.0, 22.0]
    assert pumpchar.zero_offset(x, q) == pytest.approx((-2.0, True))
    assert pumpchar.zero_offset(x[::-1], q[::-1]) == pytest.approx((-2.0, True))
    assert pumpchar.zero_offset(x, [1.0, 3.0, 5.0]) == pytest.approx((-15.0, False))
    assert pumpchar.zero_offset(x, [-5.0, -3.0, -1.0]) == pytest.approx((15.0, False))
    with pytest.raises(ValueError):
        pumpchar.zero_offset(x, [5.0, 3.0, 1.0])
    with pytest.raises(ValueError):
        pumpchar.zero_offset([1.0], [1.0])
    with pytest.raises(ValueError):
        pumpchar.zero_offset(x, [1.0, np.nan, 2.0])


# pump bench

def test_ripple_known_amplitude_with_drift_removed():
    f = 312.5e6
    t = np.linspace(0.0, 20e-9, 40001)
    v = 0.3 + 2e-6 * np.sin(2 * np.pi * f * t + 0.4) + 1e-6 * np.sin(2 * np.pi * 3 * f * t) + 50.0 * t * 1e-6
    assert pump.ripple(t, v, 3.3e-9, 2, f) == pytest.approx(2e-6, rel=0.01)


def test_ripples_use_measured_cycles_of_each_level():
    cycles, steps, gate, t_end = pump.ripple_plan()
    t = np.linspace(0.0, t_end, 200001)
    v = np.full_like(t, 0.3)
    amp = (1e-6, 3e-6, 7e-6)
    for lv in range(3):
        edges = [e for c, e, _ in cycles if c == lv]
        sel = (t >= edges[0] - pump.LEAD - pump.TREF) & (t < edges[-1] + pump.TREF)
        v[sel] += amp[lv] * np.sin(2 * np.pi * t[sel] / pump.TREF)
    assert pump.ripples(t, v) == pytest.approx(amp, rel=0.01)
    # the forcing holds the warm-up cycle and each step, and lets go before each level's first edge
    gt = np.array([p[0] for p in gate])
    gv = [p[1] for p in gate]
    assert np.all(np.diff(gt) >= 0)
    for s in steps:
        assert np.interp(s, gt, gv) == 1.0
    assert np.interp(pump.T_FIRST, gt, gv) == 1.0
    for lv, e, measured in cycles:
        if lv is not None:
            assert np.interp(e - pump.LEAD, gt, gv) == 0.0
            assert np.interp(e - pump.LEAD + pump.TREF, gt, gv) == 0.0


def test_ripples_known_answer_per_level_and_only_the_measured_cycle():
    cycles, _, _, t_end = pump.ripple_plan()
    t = np.linspace(0.0, t_end, 400001)
    v = np.full_like(t, 0.3)
    amp = (2e-6, 1e-6, 4e-6)
    for lv, e, measured in cycles:
        if lv is None:
            continue
        t0 = e - pump.LEAD
        sel = (t >= t0) & (t < t0 + pump.TREF)
        # the settling cycle carries ten times the ripple, which must not be read
        a = amp[lv] if measured else 10 * amp[lv]
        v[sel] += a * (1.0 - np.cos(2 * np.pi * (t[sel] - t0) / pump.TREF))
    got = pump.ripples(t, v)
    assert got == pytest.approx(amp, rel=0.01)
    assert got != pytest.approx(amp[::-1], rel=0.01)


def test_free_run_measures_each_level_where_the_forced_run_takes_its_zero_offset():
    offset_cycles, offset_steps, _ = pump.offset_plan()
    ripple_cycles, ripple_steps, _, _ = pump.ripple_plan()
    # the first level: the third cycle after pump_en in both runs
    assert offset_cycles[2][:2] == (0, 0.0) and ripple_cycles[2][0] == 0 and ripple_cycles[2][2]
    assert offset_cycles[2][2] == pytest.approx(ripple_cycles[2][1])
    # the later levels: the same settling after the step in both runs
    for lv, (a, b) in enumerate(zip(offset_steps, ripple_steps), start=1):
        first_forced = min(e for c, _, e in offset_cycles if c == lv)
        first_free = min(e for c, e, _ in ripple_cycles if c == lv)
        assert first_forced - a == pytest.approx(first_free - b) == pytest.approx(pump.GAP_S, abs=1e-9)
    assert [lv for lv, _, m in ripple_cycles if m] == [0, 1, 2]


def test_ripple_run_puts_fb_at_each_levels_lock_offset():
    state = pump.start_state(pump_state())
    lock = (-2 * PS, 1 * PS, 4 * PS)
    text = pump.ripple_include("corner.spice", VDD, 3, lock, state)

    def falls(name):
        line = next(ln for ln in text.splitlines() if ln.startswith(name + " "))
        nums = [float(x) for x in line[line.index("(") + 1:line.rindex(")")].split()]
        t, v = np.array(nums[0::2]), np.array(nums[1::2])
        return t[:-1][np.isclose(v[:-1], VDD) & (v[1:] == 0.0)]

    cycles = pump.ripple_plan()[0]
    want = [lock[0 if lv is None else lv] for lv, _, _ in cycles]
    assert falls("Vfs") - falls("Vrs") == pytest.approx(want, abs=1e-3 * PS)


def test_gains_known_slope():
    pts, windows, t_end = pump.vco_plan(VDD)
    t = np.linspace(0.0, t_end, 2000001)
    freq = np.full_like(t, 1e9)
    for v, (w0, w1) in zip(pts, windows):
        freq[(t >= w0 - pump.VCO_SETTLE_S) & (t <= w1)] = 5e9 + 12e9 * (v - 0.3)
    phase = 2 * np.pi * np.cumsum(freq) * (t[1] - t[0])
    ck = VDD / 2 + VDD / 2 * np.sin(phase)
    kv, f = pump.gains(VDD, t, ck)
    assert kv == pytest.approx([12e9] * 3, rel=0.01)


def test_gains_fail_without_oscillation():
    pts, windows, t_end = pump.vco_plan(VDD)
    t = np.linspace(0.0, t_end, 1001)
    with pytest.raises(spice.SimError):
        pump.gains(VDD, t, np.zeros_like(t))


def test_lock_offsets_on_synthetic_charge():
    cycles, _, t_end = pump.offset_plan()
    lock = (-3 * PS, 1 * PS, 5 * PS)
    t, i = [0.0], [0.0]
    for lv, off, e in cycles:
        amp = 0.0 if lv is None else 16e-6 * (off - lock[lv]) / 41e-12
        for x, y in ((e + 49e-12, 0.0), (e + 50e-12, amp), (e + 90e-12, amp), (e + 91e-12, 0.0)):
            t.append(x)
            i.append(y)
    t.append(t_end)
    i.append(0.0)
    got = pump.lock_offsets(np.array(t), np.array(i))
    assert [x for x, _ in got] == pytest.approx(lock, abs=0.01 * PS)


def test_zero_offset_refuses_a_pump_that_barely_answers():
    x = [-10e-12, 0.0, 10e-12]
    q = [-1e-17, 0.0, 1e-17]                      # 1 uA: the bias has not started
    with pytest.raises(ValueError):
        pumpchar.zero_offset(x, q, min_slope=5e-6)
    assert pumpchar.zero_offset(x, [-1.6e-16, 0.0, 1.6e-16], min_slope=5e-6) == pytest.approx((0.0, True))


# VCO run from a settled start

def nodes_raw(names, values):
    """An ngspice ASCII raw file of one point."""
    rows = ["Title: power-up", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names) + 1}",
            "No. Points: 1", "Variables:", "\t0\ttime\ttime"]
    rows += [f"\t{k + 1}\tv({n})\tvoltage" for k, n in enumerate(names)]
    rows += ["Values:", " 0\t1.2e-07"] + [f"\t{v}" for v in values]
    return "\n".join(rows) + "\n"


def ring_nodes():
    """The ring's parked nodes and band 7's plates as a power-up leaves them: r1 high, the rest low."""
    ring = {f"xvco.r{k}": (0.6 if k == 1 else 0.25) for k in range(1, 6)}
    plates = {f"xvco.x{k}{b}": 0.01 for k in range(1, 6) for b in (1, 2, 4)}
    return {**ring, **plates}


def test_plates_start_under_their_own_ring_node():
    start = {**ring_nodes(), "xvco.r1": 0.6, "xvco.r3": 0.3, "xvco.vg": 0.1}
    ics = dict(ln[6:].split(")=") for ln in pump.plate_ics(start).splitlines())
    assert len(ics) == 15
    assert float(ics["xvco.x14"]) == pytest.approx(0.6 - pump.PLATE_DROP_V)
    assert float(ics["xvco.x32"]) == pytest.approx(0.3 - pump.PLATE_DROP_V)
    assert float(ics["xvco.x51"]) == pytest.approx(0.25 - pump.PLATE_DROP_V)
    assert 0.05 <= pump.PLATE_DROP_V <= 0.15
    del start["xvco.x24"]
    with pytest.raises(spice.SimError, match="14 band capacitor plates"):
        pump.plate_ics(start)


def test_vco_powerup_parks_the_ring_with_uic_and_holds_nothing():
    text = pump.vco_include("corner.spice", VDD)
    params = dict(ln[7:].split("=") for ln in text.splitlines() if ln.startswith(".param"))
    assert float(params["powerup"]) == 1 and float(params["ring"]) == 0 and float(params["vstart"]) == 0
    assert float(params["tend"]) >= 100e-9
    assert float(params["maxstep"]) == pytest.approx(vcochar.TABLE_POWERUP_STEP_S)
    assert not any(ln.startswith((".ic", ".nodeset")) for ln in text.splitlines())
    deck = pump.VCO_DECK.read_text()
    tran = [ln.split() for ln in deck.splitlines() if ln.strip().startswith("tran")]
    assert len(tran) == 2 and tran[0][-1] == "uic" and "uic" not in tran[1]
    assert ".tran" not in deck.lower()


def test_vco_tight_tolerances_in_the_powerup_only():
    deck = [ln.strip() for ln in pump.VCO_DECK.read_text().splitlines() if not ln.startswith("*")]
    assert not any("reltol" in ln or "chgtol" in ln for ln in deck if ln.lower().startswith(".option"))
    branch = deck[deck.index("if powerup"):deck.index("else")]
    assert "option reltol=1e-4 chgtol=1e-16 method=gear" in branch
    assert branch.index("option reltol=1e-4 chgtol=1e-16 method=gear") < [ln.startswith("tran") for ln in branch].index(True)
    assert not any("reltol" in ln for ln in deck[deck.index("else"):])


def test_vco_measured_run_holds_the_powerup_nodes_but_the_ring_control():
    start = {"vdd": 0.7, "vcs": 0.175, "vbn": 0.31, "vmid": 0.3255, "ck": 0.0, "ven": 0.0, "iu_b": 0.2,
             "iu_vco": 0.2, **ring_nodes(), "xvco.r1": 0.7, "xvco.vg": 0.1, "xsel.q1": 0.0}
    text = pump.vco_include("corner.spice", VDD, start)
    params = dict(ln[7:].split("=") for ln in text.splitlines() if ln.startswith(".param"))
    assert float(params["powerup"]) == 0 and float(params["ring"]) == 1
    assert float(params["vstart"]) == pytest.approx(VDD)
    _, windows, t_end = pump.vco_plan(VDD)
    assert float(params["tend"]) == pytest.approx(t_end, rel=1e-5)
    assert windows[0][0] == pytest.approx(pump.VCO_START_S + pump.VCO_SETTLE_S)
    ics = sorted(ln for ln in text.splitlines() if ln.startswith(".ic") and not pump.PLATE.search(ln))
    assert ics == [".ic v(ck)=0", ".ic v(vbn)=0.31", ".ic v(vmid)=0.3255", ".ic v(xsel.q1)=0",
                   ".ic v(xvco.r1)=0.7"] + [f".ic v(xvco.r{k})=0.25" for k in range(2, 6)]
    plates = [ln for ln in text.splitlines() if ln.startswith(".ic") and pump.PLATE.search(ln)]
    assert len(plates) == 15 and f".ic v(xvco.x14)={0.7 - pump.PLATE_DROP_V:.9g}" in plates
    # the VCO's solved nodes start from the power-up, the ring's, the plates' and the control's do not
    guesses = [ln for ln in text.splitlines() if ln.startswith(".nodeset")]
    assert guesses == [".nodeset v(xvco.vg)=0.1"]


def fake_vco_run(tmp_path, monkeypatch, powerup_i0=264e-6, start_i0=264e-6, raw=True):
    """vco_run on written tables: a flat power-up tail and a measured run with I0 = start_i0 at t = 0."""
    names, loads = [], []

    def run(text, name, inputs=None, allow=()):
        d = tmp_path / name
        d.mkdir(exist_ok=True)
        names.append(name)
        loads.append({k: v for k, v in inputs.items() if k != "case.inc"})
        if name.endswith("powerup"):
            (d / "tail.tsv").write_text(f"time v(vmid) i(Viu)\n9e-08 0.3255 {powerup_i0:.4e}\n"
                                        f"1.2e-07 0.3255 {powerup_i0:.4e}\n")
            if raw:
                ring = ring_nodes()
                (d / "nodes.raw").write_text(nodes_raw(["vbn", "ck", *ring], [0.31, 0.0, *ring.values()]))
        else:
            assert ".ic v(vbn)=0.31" in inputs["case.inc"].splitlines()
            (d / "ck.tsv").write_text(f"time v(ck) i(Viu)\n0 0 {start_i0:.4e}\n1e-9 0.7 264e-6\n")
        return d, ""

    monkeypatch.setattr(spice, "run", run)
    tab, _ = pump.vco_run("corner.spice", VDD, "* cells\n")
    return tab, names, loads


def test_vco_run_powers_up_then_runs_from_the_nodes(tmp_path, monkeypatch):
    tab, names, _ = fake_vco_run(tmp_path, monkeypatch)
    assert names == ["pump-vco-powerup", "pump-vco"]
    assert tab["i(Viu)"][0] == pytest.approx(264e-6)


def test_vco_runs_read_the_cells_given_and_the_ck_stage_merged(tmp_path, monkeypatch):
    print("both VCO runs: the cell text as handed over, the ck stage with its parallel units merged")
    _, _, loads = fake_vco_run(tmp_path, monkeypatch)
    raw = vcochar.SELECTOR_CK.read_text()
    merged = vcochar.merge_units(raw)
    assert count_devices(merged) < count_devices(raw)
    assert loads == [{"cells.sp": "* cells\n", "selector_ck.sp": merged}] * 2


@pytest.mark.parametrize("kw", [{"powerup_i0": 1e-9}, {"start_i0": 0.0}, {"start_i0": 600e-6}])
def test_vco_run_fails_a_bias_out_of_its_working_state(tmp_path, monkeypatch, kw):
    with pytest.raises(spice.SimError, match="working state"):
        fake_vco_run(tmp_path, monkeypatch, **kw)


def test_vco_run_fails_without_the_powerup_nodes(tmp_path, monkeypatch):
    with pytest.raises(spice.SimError, match="missing"):
        fake_vco_run(tmp_path, monkeypatch, raw=False)


# cell netlist, units merged

def count_devices(text):
    """Transistor instances of a netlist text, each counted once whatever its m."""
    return sum(1 for ln in text.splitlines() if ln[:1] in "Nn")


def cell_netlist(tmp_path, body, drop=None):
    """A cell netlist of the bench's cells, each a stub holding body but the one named drop."""
    text = "".join(f".subckt {c} vdd vss x\n{body}.ends {c}\n" for c in pump.CELLS if c != drop)
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_cell_text_merges_identical_parallel_units_only(tmp_path):
    print("two identical units become one with m = 2; another size or a seeded draw stays apart")
    body = ("N1 x x vss vss nmos_lvt l=20n nfin=2\nN2 x x vss vss nmos_lvt l=20n nfin=2\n"
            "N3 x x vss vss nmos_lvt l=20n nfin=3\nN4 x x vss vss nmos_lvt l=20n nfin=2 delvtrand=0.01\n")
    text = pump.cell_text(cell_netlist(tmp_path, body))
    cell = text.split(".ends")[0].splitlines()[1:]
    assert cell == ["N1 x x vss vss nmos_lvt l=20n nfin=2 m=2", "N3 x x vss vss nmos_lvt l=20n nfin=3",
                    "N4 x x vss vss nmos_lvt l=20n nfin=2 delvtrand=0.01"]
    assert count_devices(text) == 3 * len(pump.CELLS)


def test_cell_text_refuses_a_missing_cell_or_file(tmp_path):
    print("a netlist without the pump cell, or no netlist at all, fails")
    body = "N1 x x vss vss nmos_lvt l=20n nfin=2\n"
    with pytest.raises(spice.SimError, match="akerin_cp"):
        pump.cell_text(cell_netlist(tmp_path, body, drop="akerin_cp"))
    with pytest.raises(spice.SimError, match="missing cell netlist"):
        pump.cell_text(tmp_path / "nokit.spice")
    with pytest.raises(spice.SimError, match="unparsed"):
        pump.cell_text(cell_netlist(tmp_path, "N1 x x vss vss nmos_lvt l=20n nfin\n"))


# power-up and the runs from its state

def pump_state():
    """A power-up state table as ngspice writes it: nodes, a branch current and a device's inner node."""
    names = ["vmid", "vctrl", "xbias.gf", "xcp.rx", "xcp.vpb", "vbn", "iu_cp", "xcp.dump", "hold", "ref",
             "fb", "rs", "fs", "xlpf.nz", "vfam#branch", "n.xcp.nsk11#t"]
    return {"time": np.array([0.0, 56e-9]), **{n: np.array([0.0, 0.3 + 0.001 * k]) for k, n in enumerate(names)}}


def test_powerup_ramps_from_zero_with_uic_and_no_clock_edges():
    text = pump.powerup_include("corner.spice", VDD, 7)
    params = dict(ln.split()[1].split("=") for ln in text.splitlines() if ln.startswith(".param"))
    assert params["powerup"] == "1" and params["vstart"] == "0"
    assert float(params["thold"]) == pytest.approx(pump.T_HOLD) and pump.T_HOLD < pump.POWERUP_S
    # nothing moves during the power-up but the supply, the controls and hold
    for name in ("tpump", "tstep2", "tstep3"):
        assert float(params[name]) > pump.POWERUP_S
    assert params["icp2"] == "1" and params["icp1"] == "1" and params["icp0"] == "1"
    assert "Vrs rs 0 {vdd}" in text and "Vfs fs 0 {vdd}" in text
    tran = [ln for ln in text.splitlines() if ln.startswith(".tran")]
    assert len(tran) == 1 and tran[0].endswith(" uic")
    assert ".ic v(xbias.den)={vdd}" in text


def test_runs_start_from_the_state_at_their_lock_levels():
    state = pump.start_state(pump_state())
    for text in (pump.offset_include("corner.spice", VDD, 3, state),
                 pump.ripple_include("corner.spice", VDD, 3, [0.0, 0.0, 0.0], state)):
        params = dict(ln.split()[1].split("=") for ln in text.splitlines() if ln.startswith(".param"))
        assert params["powerup"] == "0" and float(params["vstart"]) == pytest.approx(VDD)
        assert float(params["tpump"]) == pytest.approx(pump.T_PUMP) and pump.T_PUMP < pump.T_FIRST
        tran = [ln for ln in text.splitlines() if ln.startswith(".tran")]
        assert len(tran) == 1 and "uic" not in tran[0]
        ic = [ln for ln in text.splitlines() if ln.startswith(".ic ")]
        assert len(ic) == len(state) and ".ic v(xcp.rx)=0.303" in ic


def test_start_state_leaves_the_sources_nodes_to_the_run():
    state = pump.start_state(pump_state())
    assert "xbias.gf" in state and "xcp.vpb" in state
    for node in ("vctrl", "xlpf.nz", "hold", "rs", "fs", "vfam#branch", "n.xcp.nsk11#t", "time"):
        assert node not in state
    # the clock inverters' outputs are held where the power-up left them
    assert state["ref"] == pytest.approx(0.309) and state["fb"] == pytest.approx(0.31)
    tab = pump_state()
    del tab["xbias.gf"]
    with pytest.raises(spice.SimError, match="xbias.gf"):
        pump.start_state(tab)


def test_deck_writes_the_state_in_the_power_up_only():
    deck = pump.DECK.read_text().lower()
    assert ".csparam powerup={powerup}" in deck
    assert not any(ln.startswith(".tran") for ln in deck.splitlines())
    a = deck.index("if powerup")
    assert "wrdata state.tsv all" in deck[a:deck.index("else", a)]
    assert "wrdata pump.tsv i(vfam) v(vctrl)" in deck[deck.index("else", a):]


# dump node with one side alone on

def test_dump_errors_known_answer_up_and_dn_not_swapped():
    levels = np.array([0.2, 0.3, 0.45])
    windows, t_end = pumpchar.schedule(levels, 0.3255)
    t = np.linspace(0.0, t_end, 200001)
    vctrl = np.zeros_like(t)
    dump = np.zeros_like(t)
    want = {"up": [-0.030, -0.020, -0.025], "dn": [0.040, 0.015, 0.020]}
    for phase, k, start, a, b in windows:
        sel = (t >= start) & (t <= b)
        vctrl[sel] = levels[k]
        dump[sel] = levels[k] + want[phase][k]
    e_up, e_dn = pumpchar.dump_errors({"time": t, "v(vctrl)": vctrl, "v(xcp.dump)": dump}, windows, levels)
    assert e_up == pytest.approx(want["up"], abs=1e-6)
    assert e_dn == pytest.approx(want["dn"], abs=1e-6)


def test_dump_deck_from_a_state_holds_it_and_starts_with_hold_high():
    levels = np.array([0.2, 0.3, 0.45])
    text, _ = pumpchar.deck(levels, 7, VDD, "corner.spice", "cells.sp", state={"vbn": 0.25, "xcp.dump": 0.3})
    assert text.startswith("Akerin pump current against vctrl: bias and pump from a saved state")
    assert ".include case.inc" not in text and ".include cells.sp" in text
    tran = [ln for ln in text.splitlines() if ln.startswith(".tran")]
    assert len(tran) == 1 and "uic" not in tran[0]
    assert ".ic v(vbn)=0.25" in text and ".ic v(xcp.dump)=0.3" in text
    assert "Vhold hold 0 pwl(0 {vdd} {thold} {vdd} {thold+20p} 0)" in text
    assert float(include_params(text)["thold"]) == pytest.approx(pumpchar.STATE_HOLD_S)
    assert "v(xcp.dump)" in next(ln for ln in text.splitlines() if ln.startswith("wrdata"))
    # every source starts at its run value: no supply ramp
    assert "Vdd vdd 0 pwl(0 {vdd} 1n {vdd})" in text
    up, _ = pumpchar.deck(levels, 7, VDD, "corner.spice", "cells.sp", powerup=True)
    assert "wrdata state.tsv all" in up and up.count(" uic") == 1 and "Vdd vdd 0 pwl(0 0 1n" in up
    assert float(include_params(up)["tstop"]) == pytest.approx(pumpchar.POWERUP_S)
    assert float(include_params(up)["thold"]) == pytest.approx(pumpchar.POWERUP_HOLD_S)


@pytest.mark.parametrize("kw", [{}, {"powerup": True}, {"state": {"vbn": 0.25}}])
def test_each_pump_deck_takes_exactly_the_parameters_its_include_sets(kw):
    levels = np.array([0.2, 0.3, 0.45])
    inc, _, path = pumpchar.case_include(levels, 3, VDD, "corner.spice", "cells.spice", **kw)
    deck = pumpchar.read_deck(path)
    assert inc.startswith("* Generated by akerin.pumpchar.case_include")
    assert brace_names(deck) == set(include_params(inc)) | {"vdd"}
    assert path.parent.name == "benches"


def test_iv_include_known_answer_turn_code_and_levels():
    levels = np.array([0.2, 0.3, 0.45])
    inc, windows, path = pumpchar.case_include(levels, 6, VDD, "corner.spice", "cells.spice")
    assert path == pumpchar.IV_DECK
    p = include_params(inc)
    # code 6: icp2 and icp1 on, icp0 off
    assert (p["icp2"], p["icp1"], p["icp0"]) == ("1", "1", "0")
    turn = next(w[2] for w in windows if w[0] == "dn")
    assert float(p["tturn"]) == pytest.approx(turn, rel=1e-6)
    assert float(p["tstop"]) == pytest.approx(pumpchar.schedule(levels, 0.3255)[1], rel=1e-6)
    assert float(p["tmax"]) == pytest.approx(pumpchar.MAX_STEP_S)
    vvc = next(ln for ln in inc.splitlines() if ln.startswith("Vvc vctrl 0 pwl("))
    values = [float(x) for x in vvc[vvc.index("(") + 1:vvc.rindex(")")].split()]
    for phase, k, _, a, b in windows:
        assert np.interp(0.5 * (a + b), values[0::2], values[1::2]) == pytest.approx(levels[k])
    assert ".ic" not in inc


def test_a_state_that_is_not_a_number_fails():
    levels = np.array([0.2, 0.3, 0.45])
    with pytest.raises(spice.SimError, match="vbn"):
        pumpchar.case_include(levels, 3, VDD, "corner.spice", "cells.sp", state={"vbn": float("nan")})


def test_a_deck_without_its_include_fails(tmp_path, monkeypatch):
    path = tmp_path / "pump_iv.sp"
    path.write_text(pumpchar.IV_DECK.read_text().replace(".include case.inc\n", ""))
    monkeypatch.setattr(pumpchar, "IV_DECK", path)
    with pytest.raises(spice.SimError, match="case.inc"):
        pumpchar.deck(np.array([0.2, 0.3]), 3, VDD, "corner.spice", "cells.sp")
    path.unlink()
    with pytest.raises(spice.SimError, match="missing deck"):
        pumpchar.deck(np.array([0.2, 0.3]), 3, VDD, "corner.spice", "cells.sp")


def test_last_state_keeps_nodes_only_and_needs_the_pumps():
    tab = {"time": np.array([0.0, 1e-9]), "vbn": np.array([0.1, 0.25]), "iu_cp": np.array([0.0, 0.38]),
           "xcp.vpb": np.array([0.0, 0.3]), "xcp.dump": np.array([0.0, 0.31]), "vdd#branch": np.array([0.0, 1e-5]),
           "n.xcp.nsk11#t": np.array([0.0, 0.2])}
    state = pumpchar.last_state(tab)
    assert state == {"vbn": 0.25, "iu_cp": 0.38, "xcp.vpb": 0.3, "xcp.dump": 0.31}
    del tab["xcp.dump"]
    with pytest.raises(spice.SimError, match="xcp.dump"):
        pumpchar.last_state(tab)


def test_dump_spread_known_answer_and_sign():
    a = np.array([[-30.0, 20.0], [-40.0, 60.0], [-20.0, 40.0]])
    (m0, s0, big0, w0), (m1, s1, big1, w1) = pumpchar.dump_spread(a)
    assert (m0, s0, big0) == pytest.approx((-30.0, 10.0, 40.0))
    assert w0 == pytest.approx(60.0)  # |mean| of a negative error
    assert (m1, s1, big1, w1) == pytest.approx((40.0, 20.0, 60.0, 100.0))
    assert np.array(pumpchar.dump_spread(a[::-1])) == pytest.approx(np.array(pumpchar.dump_spread(a)))


def test_dump_spread_refuses_garbled():
    with pytest.raises(ValueError):
        pumpchar.dump_spread(np.zeros((1, 4)))
    with pytest.raises(ValueError):
        pumpchar.dump_spread(np.array([1.0, 2.0]))
    with pytest.raises(ValueError):
        pumpchar.dump_spread(np.array([[1.0, np.nan], [2.0, 3.0]]))
