"""Tests of the detector bench's measurement (benches/detector.py) on synthetic charge waveforms."""

import importlib.util
import pathlib

import numpy as np
import pytest

from akerin import pumpchar, spice

_PATH = pathlib.Path(__file__).resolve().parents[1] / "benches" / "detector.py"
_spec = importlib.util.spec_from_file_location("detector_bench", _PATH)
det = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(det)

PS = 1e-12
NS = 1e-9
ICP = 16e-6
CASES = pathlib.Path(__file__).resolve().parent / "cases"


def waveform(offset, lock, slope=ICP, code=3, leak=0.0):
    """One run's current into vctrl: a 40 ps pulse carrying slope * (code + 1) / 4 * (offset - lock)
    after the ref edge, a steady leak, and the run's end where the deck's is."""
    ref, _, _, t_end = det.plan(offset)
    amp = slope * (code + 1) / 4 * (offset - lock) / 41e-12  # 40 ps flat, 1 ps ramps
    t = np.array([0.0, ref + 49 * PS, ref + 50 * PS, ref + 90 * PS, ref + 91 * PS, t_end])
    i = np.array([0.0, 0.0, amp, amp, 0.0, 0.0]) + leak
    return t, i


def charge(offset, lock, **kw):
    """The charge of one run's window, measured as the bench does."""
    t, i = waveform(offset, lock, **kw)
    return float(pumpchar.cycle_charges(t, i, [det.plan(offset)[2]])[0])


def lock_of(lock, **kw):
    """Code 3's zero-charge offset, inside flag and slope, through the bench's two cycles."""
    q0 = charge(0.0, lock, **kw)
    side = det.side_offset(q0)
    return det.lock_offset(q0, charge(side, lock, **kw), side)


def test_plan_known_answer():
    ref, fb, (t0, t1), t_end = det.plan(-10 * PS)
    assert t0 == pytest.approx(det.T_OPEN)
    assert ref - t0 == pytest.approx(det.LEAD)
    assert fb - ref == pytest.approx(-10 * PS)
    assert t1 - t0 == pytest.approx(det.TREF)
    assert t_end > t1
    # the fb edge of the far side still falls inside the window, after the run's start
    assert t0 < det.plan(-det.SIDE_S)[1] and det.plan(det.SIDE_S)[1] < t1


def source_falls(line):
    """Times at which a clock source line falls (each one a rising clock edge)."""
    values = [float(x) for x in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    t, v = values[0::2], values[1::2]
    return [t[k - 1] for k in range(1, len(t)) if v[k - 1] > v[k]]


def source_lines(text):
    return {ln.split()[0]: ln for ln in text.splitlines() if ln.startswith("V")}


def test_case_include_has_one_cycle_at_the_offset_and_the_code():
    text = det.case_include("/x/header.spice", 0.7, 0.45, 5, 10 * PS)
    assert text.startswith(".include /x/header.spice\n.include cells.sp\n")
    for line in (".param level=0.45", ".param icp2=1", ".param icp1=0", ".param icp0=1",
                 ".param maxstep=5e-11"):
        assert line in text.splitlines(), line
    lines = source_lines(text)
    ref, fb = source_falls(lines["Vrs"]), source_falls(lines["Vfs"])
    assert len(ref) == 1 and len(fb) == 1
    assert fb[0] - ref[0] == pytest.approx(10 * PS, abs=1e-16)
    # the clocks fall again within the window: the falling edge's charge belongs to the cycle
    _, _, (t0, t1), _ = det.plan(10 * PS)
    rises = [float(x) for x in lines["Vrs"][lines["Vrs"].index("pwl(") + 4:-1].split()][0::2]
    assert t0 < ref[0] + det.TREF / 2 < t1 and max(rises) < t1
    assert "Vc2s" not in lines and "Vforce" not in lines


def test_code_state_known_answer():
    state = {f"xcp.{side}{k}_{j}": (0.1 if k < 4 else 0.6) + 0.01 * j
             for side in ("sr", "sk") for k in range(8) for j in (1, 2, 3)}
    state.update({"xcp.vpb": 0.31, "iu_cp": 0.38, "c2s": 0.0, "icp2": 0.0, "xcp.icb2": 0.7, "xcp.gp2": 0.7,
                  "xcp.gn2": 0.0, "c0s": 0.7, "icp0": 0.7, "xcp.icb0": 0.0, "xcp.gp0": 0.31, "xcp.gn0": 0.38,
                  "c1s": 0.7, "icp1": 0.7, "xcp.icb1": 0.0, "xcp.gp1": 0.31, "xcp.gn1": 0.38})
    assert det.code_state(state, 3, 0.7) == state
    five = det.code_state(state, 5, 0.7)
    # columns 4 to 7 turn on (column 0's nodes), 2 and 3 off (column 4's), 1 stays on
    assert five["xcp.sr6_2"] == state["xcp.sr0_2"] and five["xcp.sk7_3"] == state["xcp.sk0_3"]
    assert five["xcp.sr2_1"] == state["xcp.sr4_1"] and five["xcp.sk3_2"] == state["xcp.sk4_2"]
    assert five["xcp.sr1_1"] == state["xcp.sr1_1"]
    assert (five["icp2"], five["xcp.icb2"], five["xcp.gp2"], five["xcp.gn2"]) == (0.7, 0.0, 0.31, 0.38)
    assert (five["icp1"], five["xcp.icb1"], five["xcp.gp1"], five["xcp.gn1"]) == (0.0, 0.7, 0.7, 0.0)
    assert five["icp0"] == 0.7
    two = det.code_state(state, 2, 0.7)
    assert two["xcp.sr1_3"] == state["xcp.sr4_3"] and two["xcp.sr2_3"] == state["xcp.sr2_3"]
    assert (two["icp0"], two["xcp.gp0"], two["xcp.gn0"]) == (0.0, 0.7, 0.0)
    # the state of code 3 is left as it was
    assert state["xcp.sr6_2"] == pytest.approx(0.62)


def test_code_state_needs_the_pump_nodes():
    with pytest.raises(KeyError):
        det.code_state({"xcp.vpb": 0.31, "iu_cp": 0.38}, 5, 0.7)


def test_off_columns_follow_the_code():
    assert det.off_columns(3) == [4, 5, 6, 7]
    assert det.off_columns(7) == []
    assert det.off_columns(0) == [1, 2, 3, 4, 5, 6, 7]
    assert det.off_columns(2) == [1, 4, 5, 6, 7]
    assert det.off_columns(5) == [2, 3]


HELD = ["xvco.r1", "xvco.sp2", "xvco.ckb", "xpfd.au", "ref", "up", "dnb", "xcp.sr4_1", "xcp.sk7_3"]
SOLVED = ["vdd", "vbn", "vmid", "xbias.gf", "xbias.den", "xcp.rx", "xcp.sr1_2", "xcp.sk3_3", "xvco.g"]


def test_held_nodes_are_the_latches_ring_and_off_columns_where_they_settle():
    for node in HELD:
        assert det.held(node, 3, hold_off=True), node
    for node in SOLVED:
        assert not det.held(node, 3, hold_off=False), node
    # the VCO's amplifier is solved, its ring held
    assert not det.held("xvco.tn") and not det.held("xvco.g") and det.held("xvco.sn5") and det.held("xvco.pd")
    # the off columns are held only where they settle first, and with them the whole VCO
    assert not det.held("xcp.sr4_1", 3) and det.held("xcp.sr4_1", 3, hold_off=True)
    assert det.held("xvco.g", 3, hold_off=True) and not det.held("vbn", 3, hold_off=True)
    assert not det.held("xcp.sr4_1", 7, hold_off=True)
    assert det.held("xcp.sr2_1", 5, hold_off=True) and not det.held("xcp.sr4_1", 5, hold_off=True)


def test_only_the_cold_corners_settle_first():
    assert det.settles(-40.0)
    assert not det.settles(25.0) and not det.settles(125.0)


def test_guess_lines_hold_some_nodes_and_leave_vctrl_to_its_source():
    state = {n: 0.01 * k for k, n in enumerate(HELD + SOLVED + ["vctrl", "xlpf.nz"])}
    # the off columns' two nodes are held only where they settle first, and the amplifier's g with them
    for hold_off, n_held in ((True, len(HELD) + 1), (False, len(HELD) - 2)):
        lines = det.guess_lines(state, 3, hold_off)
        ic = [ln for ln in lines if ln.startswith(".ic ")]
        assert len(ic) == n_held and len(lines) == len(HELD) + len(SOLVED)
        assert not any("v(vctrl)" in ln or "v(xlpf.nz)" in ln for ln in lines)
    text = det.case_include("/x/header.spice", 0.7, 0.2, 3, 0.0, state, True)
    assert all(ln in text.splitlines() for ln in det.guess_lines(state, 3, True))


def test_settled_state_takes_every_node_but_the_latches():
    state = {"xcp.sr4_1": 0.47, "xcp.sr1_1": 0.65, "xvco.r2": 0.03, "xvco.g": 0.61, "ck": 0.0, "vbn": 0.30,
             "xpfd.uq1": 0.61, "xpfd.au": 0.70}
    settled = {n: v + 0.01 for n, v in state.items()} | {"xcp.rx": 0.18}
    got = det.settled_state(state, settled, 3)
    assert set(got) == set(state)
    for node in ("xcp.sr4_1", "xcp.sr1_1", "xvco.r2", "xvco.g", "ck", "vbn"):
        assert got[node] == settled[node], node
    # the latches keep the nominal state after a cycle, as in lock
    for node in ("xpfd.uq1", "xpfd.au"):
        assert got[node] == state[node], node
    with pytest.raises(spice.SimError, match="xvco.r2"):
        det.settled_state(state, {n: v for n, v in settled.items() if n != "xvco.r2"}, 3)


def test_settling_run_is_clock_free_and_writes_its_state():
    lines = det.case_include("/x/header.spice", 0.7, 0.2, 3, None).splitlines()
    assert f".param tend={det.SETTLE_S:.6g}" in lines and f".param maxstep={det.SETTLE_STEP_S:.6g}" in lines
    assert "Vrs rs 0 0.7" in lines and "Vfs fs 0 0.7" in lines
    cycle = det.case_include("/x/header.spice", 0.7, 0.2, 3, 0.0).splitlines()
    assert ".param maxstep=5e-11" in cycle
    # the settling run at gear, trtol 1 and its operating point's reltol throughout; a cycle at trap,
    # loosened to 3e-4 after its operating point
    assert f".options method=gear maxord=2 trtol={det.SETTLE_TRTOL:g}" in lines and det.SETTLE_TRTOL == 1
    assert f".csparam reltol_run={det.HELD_OP_RELTOL:.6g}" in lines
    assert ".options method=trap" in cycle and ".csparam reltol_run=0.0003" in cycle
    assert not any("gear" in ln for ln in cycle) and not any("trap" in ln for ln in lines)
    # the operating point solves tighter where the off columns are solved too
    assert f".options reltol={det.OP_RELTOL:.6g}" in cycle and det.OP_RELTOL < det.HELD_OP_RELTOL
    for offset in (None, 0.0):
        held_off = det.case_include("/x/header.spice", 0.7, 0.2, 3, offset, None, True).splitlines()
        assert f".options reltol={det.HELD_OP_RELTOL:.6g}" in held_off
    # where the off columns are held the VCO's amplifier is held too; elsewhere it is solved
    state = {"xvco.g": 0.61, "xvco.r1": 0.03, "xcp.sr4_1": 0.47, "vbn": 0.28}
    settle = det.case_include("/x/header.spice", 0.7, 0.2, 3, None, state, True).splitlines()
    assert ".ic v(xvco.g)=0.61" in settle and ".ic v(xcp.sr4_1)=0.47" in settle
    assert ".nodeset v(vbn)=0.28" in settle
    cycle = det.case_include("/x/header.spice", 0.7, 0.2, 3, 0.0, state).splitlines()
    assert ".nodeset v(xvco.g)=0.61" in cycle and ".ic v(xvco.r1)=0.03" in cycle
    assert det.SETTLE_S > 30 * det.TREF and det.SETTLE_STEP_S <= det.SETTLE_S / 20


def test_with_solved_replaces_the_solved_nodes_only():
    state = {"vbn": 0.28, "xcp.rx": 0.18, "xpfd.au": 0.7, "xvco.r1": 0.03, "xcp.sr4_1": 0.47, "up": 0.0}
    solved = {n: v + 0.01 for n, v in state.items()} | {"xcp.vpb": 0.31}
    got = det.with_solved(state, solved, 3, hold_off=False)
    assert set(got) == set(state)
    for node in ("vbn", "xcp.rx", "xcp.sr4_1"):
        assert got[node] == solved[node], node
    for node in ("xpfd.au", "xvco.r1", "up"):
        assert got[node] == state[node], node
    # where the off columns are held, their held voltages stay
    assert det.with_solved(state, solved, 3, hold_off=True)["xcp.sr4_1"] == state["xcp.sr4_1"]
    assert det.with_solved(state, {}, 3) == state


def test_row_state_keeps_nodes_only():
    tab = {"time": np.array([0.0, 1e-9]), "v(vbn)": np.array([0.1, 0.3]), "xcp.rx": np.array([0.2, 0.4]),
           "vforce#branch": np.array([1e-9, 2e-9]), "i(viu)": np.array([4e-6, 4e-6])}
    assert det.row_state(tab, 1) == {"vbn": 0.3, "xcp.rx": 0.4}


def state_table(skip=(), times=None):
    """The power-up's state table as ngspice writes it: rows every 5 ns, every node, a branch current
    and a device node."""
    times = np.arange(0.0, det.START_STATES_S[-1] + 1e-12, det.START_SAMPLE_S) if times is None else times
    names = ["vbn", "vmid", "vctrl", "iu_cp", "xbias.gf", "xcp.rx", "xcp.vpb", "xvco.r1", "xcp.sr0_1",
             "xcp.sr4_1", "vforce#branch", "n.xvco.nps3#t"]
    tab = {"time": times}
    for k, name in enumerate(n for n in names if n not in skip):
        tab[name] = 0.01 * k + times
    return tab


def test_start_states_take_the_row_of_each_level():
    states = det.start_states(state_table())
    assert len(states) == 3
    for ts, state in zip(det.START_STATES_S, states):
        assert state["vmid"] == pytest.approx(0.01 + ts)
        assert "vforce#branch" not in state and "n.xvco.nps3#t" not in state and "time" not in state


def test_start_states_refuse_a_missing_row_or_node():
    with pytest.raises(spice.SimError, match="xbias.gf"):
        det.start_states(state_table(skip=("xbias.gf",)))
    short = np.arange(0.0, det.START_STATES_S[-1] - 1e-9, det.START_SAMPLE_S)
    with pytest.raises(spice.SimError, match="no row"):
        det.start_states(state_table(times=short))


def test_start_plan_known_answer():
    edges, steps, t_end = det.start_plan()
    assert [e / NS for e in edges] == pytest.approx([154.0, 157.2, 192.2, 227.2])
    assert [s / NS for s in steps] == pytest.approx([160.5, 195.5])
    assert t_end == det.START_STATES_S[-1]
    # each state is read where a seed's window opens, one period after the level's window opened
    for ts, e in zip(det.START_STATES_S, edges[1:]):
        assert ts - (e - det.LEAD) == pytest.approx(det.TREF)
        assert ts / det.START_SAMPLE_S == pytest.approx(round(ts / det.START_SAMPLE_S))
    # a level step is 30 ns ahead of the next level's window, and no clock edge lies between
    for s, e in zip(steps, edges[2:]):
        assert e - det.LEAD - s >= 30 * NS - 1e-15
        assert not any(s < x < e for x in edges)
    assert det.START_HOLD_S < det.START_PUMP_S < edges[0] - 2 * NS


def test_start_include_has_the_power_up_parameters_and_clocks():
    text = det.start_include("/x/header.spice", 0.7)
    assert text.startswith(".include /x/header.spice\n.include cells.sp\n")
    for name in ("thold", "tpump", "tend", "tsample", "maxstep", "tstep2", "tstep3", "level1", "level2",
                 "level3", "icp2", "icp1", "icp0"):
        assert f".param {name}=" in text
    lines = source_lines(text)
    assert source_falls(lines["Vrs"]) == pytest.approx(det.start_plan()[0], abs=1e-15)
    assert source_falls(lines["Vfs"]) == source_falls(lines["Vrs"])


def test_side_offset_goes_toward_the_zero():
    assert det.side_offset(+1e-17) == -det.SIDE_S
    assert det.side_offset(-1e-17) == det.SIDE_S
    assert det.side_offset(0.0) == det.SIDE_S
    with pytest.raises(ValueError):
        det.side_offset(float("nan"))


def test_lock_offset_known_answer_both_sides():
    for lock in (2.5 * PS, -4.0 * PS, 9.0 * PS, -9.5 * PS):
        x, inside, slope = lock_of(lock)
        assert x == pytest.approx(lock, abs=0.01 * PS)
        assert inside
        assert slope == pytest.approx(ICP, rel=1e-3)


def test_lock_offset_takes_the_points_in_either_order():
    q0, q1 = charge(0.0, 3 * PS), charge(10 * PS, 3 * PS)
    a = det.lock_offset(q0, q1, 10 * PS)
    q0n, q1n = charge(0.0, -3 * PS), charge(-10 * PS, -3 * PS)
    b = det.lock_offset(q0n, q1n, -10 * PS)
    assert a[0] == pytest.approx(3 * PS, abs=0.01 * PS) and b[0] == pytest.approx(-3 * PS, abs=0.01 * PS)
    assert a[2] == pytest.approx(b[2])


def test_lock_offset_outside_the_offsets_run_is_flagged():
    x, inside, _ = lock_of(14.0 * PS)
    assert x == pytest.approx(14.0 * PS, abs=0.01 * PS) and not inside
    x, inside, _ = lock_of(-12.0 * PS)
    assert x == pytest.approx(-12.0 * PS, abs=0.01 * PS) and not inside


def test_leak_moves_the_lock_offset_by_leak_times_period_over_icp():
    # a steady 16 nA into vctrl must be balanced by 3.2 ps less up time a cycle
    leak = 16e-9
    x, _, _ = lock_of(0.0, leak=leak)
    assert x == pytest.approx(-leak * det.TREF / ICP, abs=0.02 * PS)


def test_reversed_sign_and_weak_slope_fail():
    q0, q1 = charge(0.0, 3 * PS), charge(10 * PS, 3 * PS)
    with pytest.raises(ValueError, match="does not rise"):
        det.lock_offset(-q0, -q1, 10 * PS)
    with pytest.raises(ValueError, match="under"):
        det.lock_offset(q0 / 10, q1 / 10, 10 * PS)


def test_extra_offsets_scale_with_the_code_current():
    # a slope left unscaled would read code 2 a third high and code 5 a third low
    _, _, slope = lock_of(1.0 * PS)
    for code, lock in ((2, 6.0 * PS), (5, -7.0 * PS), (2, -2.0 * PS), (5, 3.0 * PS)):
        x, inside = det.extra_offset(charge(0.0, lock, code=code), slope, code)
        assert x == pytest.approx(lock, abs=0.02 * PS), code
        assert inside
    x, inside = det.extra_offset(charge(0.0, 14 * PS, code=2), slope, 2)
    assert x == pytest.approx(14 * PS, abs=0.02 * PS) and not inside


def test_extra_offset_refuses_garbled():
    with pytest.raises(ValueError):
        det.extra_offset(float("nan"), ICP, 2)
    with pytest.raises(ValueError):
        det.extra_offset(1e-17, -ICP, 5)


def release(tail):
    """A run's current: the known-answer pulse at offset 0 plus tail(t) after t = 0."""
    t, i = waveform(0.0, 0.0)
    grid = np.union1d(t, np.linspace(0.0, t[-1], 200001))
    return grid, np.interp(grid, t, i) + np.where(grid > 0.0, tail(grid), 0.0)


def test_lead_charge_known_answer():
    # a steady 2 nA from the start: 2 nA over the window
    assert det.lead_charge(*release(lambda x: 2e-9 + 0 * x)) == pytest.approx(2e-9 * det.TREF, rel=1e-3)
    # 20 nA decaying with 0.1 ns: its mean over the lead's last third, held over the window
    tau, amp, h = 0.1 * NS, 20e-9, det.T_OPEN / 3
    want = amp * tau / h * (np.exp(-(det.T_OPEN - h) / tau) - np.exp(-det.T_OPEN / tau)) * det.TREF
    assert det.lead_charge(*release(lambda x: amp * np.exp(-x / tau))) == pytest.approx(want, rel=0.01)
    assert det.lead_charge(*release(lambda x: -amp * np.exp(-x / tau))) == pytest.approx(-want, rel=0.01)


def test_lead_check_fails_on_a_start_still_moving():
    # 2 nA held over the window is 0.4 ps at 16 uA, in either sign
    for amp in (2e-9, -2e-9):
        with pytest.raises(ValueError, match="start had not settled at 0.2 V"):
            det.check_lead(det.lead_charge(*release(lambda x: amp + 0 * x)), ICP, "at 0.2 V")
    # a release gone within the lead passes; 0.3 nA at 16 uA is 0.06 ps
    fast = det.lead_charge(*release(lambda x: 50e-9 * np.exp(-x / (0.02 * NS))))
    assert det.check_lead(fast, ICP, "") < 1e-15
    got = det.check_lead(det.lead_charge(*release(lambda x: 0.3e-9 + 0 * x)), ICP, "")
    assert got == pytest.approx(0.3e-9 * det.TREF / ICP, rel=1e-3)


def test_lead_charge_refuses_garbled():
    t, i = release(lambda x: 0 * x)
    i[3] = np.nan
    with pytest.raises(ValueError):
        det.lead_charge(t, i)
    with pytest.raises(ValueError):
        det.lead_charge(t[::-1], i[::-1])


def test_summary_known_answer_and_worst_in_both_orders():
    a = np.array([[1.0, -2.0, 3.0], [3.0, -4.0, 5.0]]) * PS
    s = det.summary(a)
    assert s[0][0] == pytest.approx(2.0)
    assert s[0][1] == pytest.approx(np.sqrt(2.0))
    assert s[1][2] == pytest.approx(3.0 + 3 * np.sqrt(2.0))
    s2 = det.summary(a[::-1])
    assert [x[2] for x in s2] == pytest.approx([x[2] for x in s])


def test_summary_refuses_garbled():
    with pytest.raises(ValueError):
        det.summary(np.zeros((1, 3)))
    with pytest.raises(ValueError):
        det.summary(np.zeros((5, 2)))
    with pytest.raises(ValueError):
        det.summary(np.array([[1.0, np.nan, 2.0], [1.0, 2.0, 3.0]]))


def test_truncated_run_fails():
    t, i = waveform(0.0, 0.0)
    keep = t < det.plan(0.0)[2][1] - NS
    with pytest.raises(ValueError):
        pumpchar.cycle_charges(t[keep], i[keep], [det.plan(0.0)[2]])


def test_charge_table_case_and_garbled_copies_fail(tmp_path):
    names = ["time", "i(Vforce)", "v(iu_cp)", "i(Viu)", "v(vmid)"]
    tab = spice.read_table(CASES / "detector_charge.tsv", names)
    q = pumpchar.cycle_charges(tab["time"], tab["i(Vforce)"], [det.plan(0.0)[2]])[0]
    # one 40 ps, 1.6 uA pulse: 64 aC
    assert q == pytest.approx(1.6e-6 * 41e-12, rel=1e-3)
    assert det.check_start(tab["time"], tab["i(Viu)"]) == pytest.approx(4e-6)
    lines = (CASES / "detector_charge.tsv").read_text().splitlines()
    bad = tmp_path / "bad.tsv"
    bad.write_text("\n".join(lines[:4] + ["1.0e-9 nan-ish 0.38"] + lines[4:]) + "\n")
    with pytest.raises(spice.SimError):
        spice.read_table(bad, names)
    with pytest.raises(spice.SimError):
        spice.read_table(tmp_path / "missing.tsv", names)
    bad.write_text("\n".join(lines[:1] + [ln.rsplit(" ", 1)[0] for ln in lines[1:]]) + "\n")
    with pytest.raises(spice.SimError):
        spice.read_table(bad, names)


def test_check_filter_needs_c1_node():
    good = ".subckt akerin_lpf vdd vss vctrl vmid hold holdb\nR1 vctrl nz 5k\nC1 nz vss 20p\n.ends\n"
    det.check_filter(good)
    with pytest.raises(Exception):
        det.check_filter(good.replace("nz", "n1"))
    with pytest.raises(Exception):
        det.check_filter("* nothing\n")


def test_settled_span_known_answer_and_failure():
    assert det.check_settled([0.380, 0.3812, 0.3805]) == pytest.approx(1.2e-3)
    assert det.check_settled([0.3812, 0.380]) == pytest.approx(1.2e-3)
    with pytest.raises(ValueError, match="differs between runs"):
        det.check_settled([0.380, 0.383])
    with pytest.raises(ValueError, match="differs between runs"):
        det.check_settled([0.383, 0.380, 0.381])


def test_settled_check_refuses_garbled():
    with pytest.raises(ValueError):
        det.check_settled([0.38])
    with pytest.raises(ValueError):
        det.check_settled([0.38, np.nan])


def start_table(i_u=4e-6, t0=0.0):
    """Time and I_u of a run whose operating point holds i_u; the bias stays there."""
    t = np.array([t0, 1e-9, 2e-9])
    return t, np.full(3, i_u)


def test_working_bias_start_passes():
    assert det.check_start(*start_table()) == pytest.approx(4e-6)


def test_zero_current_bias_start_fails():
    # the beta multiplier's other operating point: nA of leakage through its devices
    with pytest.raises(ValueError, match="bias is not running at the operating point"):
        det.check_start(*start_table(i_u=3e-9))
    with pytest.raises(ValueError, match="not running"):
        det.check_start(*start_table(i_u=0.0))


def test_bias_start_bounds_catch_a_factor_of_two_and_sign():
    for i_u in (1.5e-6, 9e-6, -4e-6):
        with pytest.raises(ValueError, match="I_u"):
            det.check_start(*start_table(i_u=i_u))
    for i_u in (3.2e-6, 5.3e-6):  # ss and ff: 0.6 vdd across 105 kOhm spread by 1.2 and 0.8
        det.check_start(*start_table(i_u=i_u))


def test_bias_start_check_refuses_garbled():
    t, i_u = start_table()
    with pytest.raises(ValueError, match="operating point"):
        det.check_start(t + 1e-12, i_u)
    with pytest.raises(ValueError):
        det.check_start(t, i_u[:-1])
    with pytest.raises(ValueError):
        det.check_start(t, np.full(3, np.nan))
    with pytest.raises(ValueError):
        det.check_start(t[:0], i_u[:0])


def test_extra_codes_follow_the_corner():
    for corner in ("ss_hot", "ff_hot"):
        assert det.extra_at(corner) == (2, 5)
    for corner in ("tt", "ss_cold", "ff_cold"):
        assert det.extra_at(corner) == ()
    assert det.blocks((2, 5)) == [(3, 0), (3, 1), (3, 2), (2, 0), (5, 0), (2, 1), (5, 1), (2, 2), (5, 2)]
    assert det.blocks() == [(3, 0), (3, 1), (3, 2)]


def test_deck_runs_one_level_and_code_from_the_operating_point():
    deck = det.DECK.read_text().lower()
    tran = [ln for ln in deck.splitlines() if ln.startswith(".tran")]
    assert len(tran) == 1 and "uic" not in tran[0]
    wr = [ln for ln in deck.splitlines() if ln.startswith("wrdata charge.tsv")]
    assert len(wr) == 1
    for probe in ("i(vforce)", "v(iu_cp)", "i(viu)", "v(vmid)"):
        assert probe in wr[0]
    sources = {ln.split()[0]: ln for ln in deck.splitlines() if ln.startswith("v")}
    assert sources["vforce"].split()[3] == "{level}" and sources["vc1"].split()[3] == "{level}"
    # reltol comes from case.inc until the switch, which falls before any window opens
    options = [ln for ln in deck.splitlines() if ln.startswith(".options")]
    assert len(options) == 1 and "reltol" not in options[0]
    control = deck[deck.index(".control"):]
    assert ("stop when time > 0.3n\nrun\nwrnodev op.ic\noption reltol=$&reltol_run\ndelete all\nresume\n"
            "wrnodev end.ic\n") in control
    # the method comes from case.inc too
    assert "method" not in options[0]
    assert 0.3e-9 < det.T_OPEN
    assert sources["vpes"].split()[3] == "{vdd}"
    for b in (2, 1, 0):
        assert sources[f"vc{b}s"].split()[3] == f"{{vdd*icp{b}}}"


def test_power_up_deck_writes_the_state_the_guess_needs():
    deck = det.START_DECK.read_text().lower()
    assert ".include start.inc" in deck
    tran = [ln for ln in deck.splitlines() if ln.startswith(".tran")]
    assert len(tran) == 1 and "uic" in tran[0] and "interp" in deck
    assert "wrdata state.tsv all" in deck and "wrdata start.tsv i(viu) v(vmid)" in deck
    assert "{tpump}" in deck and "{tstep2}" in deck and "{level3}" in deck
    # the enable delay starts high, so that the guess has the gate filter's bypass off as at DC
    assert ".ic v(xbias.den)={vdd}" in deck
