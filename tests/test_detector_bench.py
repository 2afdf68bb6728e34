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
ICP = 16e-6


def waveform(lock, slope=ICP, extra=None):
    """Current into vctrl: one 40 ps pulse a cycle carrying slope * (code + 1) / 4 * (offset - lock offset
    of its level and code); lock holds three offsets (every code) or {code: three offsets}. The run ends
    where the deck's does."""
    cycles, _, _, t_end = det.plan(extra)
    lock = lock if isinstance(lock, dict) else {c: lock for c in (2, 3, 5)}
    t, i = [0.0], [0.0]
    for lv, code, off, e in cycles:
        amp = 0.0 if lv is None else slope * (code + 1) / 4 * (off - lock[code][lv]) / 41e-12  # 40 ps flat, 1 ps ramps
        for x, y in ((e + 49e-12, 0.0), (e + 50e-12, amp), (e + 90e-12, amp), (e + 91e-12, 0.0)):
            t.append(x)
            i.append(y)
    t.append(t_end)
    i.append(0.0)
    return np.array(t), np.array(i)


def test_plan_covers_three_levels_three_offsets():
    w = det.windows()
    assert len(w) == 9
    assert sorted({x[0] for x in w}) == [0, 1, 2] and {x[1] for x in w} == {3}
    for lv in range(3):
        assert sorted(x[2] for x in w if x[0] == lv) == [-10 * PS, 0.0, 10 * PS]
    _, steps, code_steps, t_end = det.plan()
    assert code_steps == []
    # every level step falls outside every measured window, and every window inside the run
    for s in steps:
        assert not any(a <= s <= b for *_, a, b in w)
    assert all(b <= t_end for *_, b in w)


NS = 1e-9


def source_falls(line):
    """Times at which a clock source line from case_include falls (each one a rising clock edge)."""
    values = [float(x) for x in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    t, v = values[0::2], values[1::2]
    return [t[k - 1] for k in range(1, len(t)) if v[k - 1] > v[k]]


def test_plan_known_answer():
    cycles, steps, _, t_end = det.plan()
    assert len(cycles) == 10
    assert [x[0] for x in cycles] == [None, 0, 0, 0, 1, 1, 1, 2, 2, 2]
    edges = [e / NS for *_, e in cycles]
    assert edges == pytest.approx([3.0, 6.2, 9.4, 12.6, 45.8, 49.0, 52.2, 85.4, 88.6, 91.8])
    assert [s / NS for s in steps] == pytest.approx([15.9, 55.5])
    assert t_end / NS == pytest.approx(94.65)


def test_warm_up_cycle_is_not_measured():
    cycles, _, _, _ = det.plan()
    w = det.windows()
    assert len(w) == 9 and cycles[0][0] is None
    # its window would close where the first measured one opens
    assert w[0][3] == pytest.approx(cycles[0][3] - det.LEAD + det.TREF)
    # any charge in the warm-up cycle leaves the offsets as they are
    lock = (2.5 * PS, -4.0 * PS, 7.0 * PS)
    t, i = waveform(lock)
    pulse = (t > cycles[0][3] + 49.5 * PS) & (t < cycles[0][3] + 90.5 * PS)
    assert np.count_nonzero(pulse) == 2
    i[pulse] += 50e-6
    got = det.lock_offsets(t, i)
    for lv, want in enumerate(lock):
        assert got[3, lv][0] == pytest.approx(want, abs=0.01 * PS)


def test_gaps_are_clock_free_and_hold_the_level_steps():
    cycles, steps, _, _ = det.plan()
    w = det.windows()
    text = det.case_include("/x/header.spice", 0.7)
    lines = {ln.split()[0]: ln for ln in text.splitlines() if ln.startswith("V")}
    ref, fb = source_falls(lines["Vrs"]), source_falls(lines["Vfs"])
    assert ref == pytest.approx([e for *_, e in cycles], abs=1e-15)
    assert fb == pytest.approx([e + off for _, _, off, e in cycles], abs=1e-15)
    for k, step in enumerate(steps):
        last = max(b for lv, _, _, _, b in w if lv == k)
        first = min(a for lv, _, _, a, _ in w if lv == k + 1)
        assert first - last == pytest.approx(det.GAP_S)
        assert step - last == pytest.approx(det.STEP_IN_GAP)
        assert not any(last < e < first for e in ref + fb)


def test_lock_offsets_known_answer():
    lock = (2.5 * PS, -4.0 * PS, 7.0 * PS)
    t, i = waveform(lock)
    got = det.lock_offsets(t, i)
    assert sorted(got) == [(3, 0), (3, 1), (3, 2)]
    for lv, want in enumerate(lock):
        x, inside = got[3, lv]
        assert x == pytest.approx(want, abs=0.01 * PS)
        assert inside


def test_lock_offsets_outside_the_offsets_run_is_flagged():
    lock = (14.0 * PS, -12.0 * PS, 0.0)
    got = det.lock_offsets(*waveform(lock))
    assert got[3, 0][0] == pytest.approx(14.0 * PS, abs=0.01 * PS) and not got[3, 0][1]
    assert got[3, 1][0] == pytest.approx(-12.0 * PS, abs=0.01 * PS) and not got[3, 1][1]
    assert got[3, 2][1]


def test_leak_moves_the_lock_offset_by_leak_times_period_over_icp():
    # a steady 16 nA into vctrl must be balanced by 3.2 ps less up time a cycle
    leak = 16e-9
    t, i = waveform((0.0, 0.0, 0.0))
    i = i + leak
    got = det.lock_offsets(t, i)
    for x, _ in got.values():
        assert x == pytest.approx(-leak * det.TREF / ICP, abs=0.02 * PS)


def test_reversed_sign_fails():
    t, i = waveform((0.0, 0.0, 0.0))
    with pytest.raises(ValueError):
        det.lock_offsets(t, -i)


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
    t, i = waveform((0.0, 0.0, 0.0))
    keep = t < det.windows()[-1][4] - 1e-9
    with pytest.raises(ValueError):
        det.lock_offsets(t[keep], i[keep])


def test_garbled_charge_table_fails(tmp_path):
    from akerin import spice
    t, i = waveform((0.0, 0.0, 0.0))
    names = ["time", "i(Vforce)", "v(iu_cp)", "i(Viu)", "v(vmid)"]
    rows = [" ".join(f"{x:.10e}" for x in (a, b, 0.38, 4e-6, 0.33)) for a, b in zip(t, i)]
    good = tmp_path / "charge.tsv"
    good.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    tab = spice.read_table(good, names)
    det.lock_offsets(tab["time"], tab["i(Vforce)"])
    bad = tmp_path / "bad.tsv"
    bad.write_text(" ".join(names) + "\n" + "\n".join(rows[:40] + ["1.0e-9 nan-ish 0.38"] + rows[40:]) + "\n")
    with pytest.raises(Exception):
        spice.read_table(bad, names)
    with pytest.raises(Exception):
        spice.read_table(tmp_path / "missing.tsv", names)
    i_bad = tab["i(Vforce)"].copy()
    i_bad[len(i_bad) // 2] = np.nan
    with pytest.raises(ValueError):
        det.lock_offsets(tab["time"], i_bad)


def test_check_filter_needs_c1_node():
    good = ".subckt akerin_lpf vdd vss vctrl vmid hold holdb\nR1 vctrl nz 5k\nC1 nz vss 20p\n.ends\n"
    det.check_filter(good)
    with pytest.raises(Exception):
        det.check_filter(good.replace("nz", "n1"))
    with pytest.raises(Exception):
        det.check_filter("* nothing\n")


def test_case_include_has_sources_and_parameters():
    text = det.case_include("/x/header.spice", 0.7)
    assert text.startswith(".include /x/header.spice\n.include cells.sp\n")
    for name in ("tstep2", "tstep3", "level1", "level2", "level3", "tpump"):
        assert f".param {name}=" in text
    assert "Vrs rs 0 pwl(" in text and "Vfs fs 0 pwl(" in text
    lines = {ln.split()[0]: ln for ln in text.splitlines() if ln.startswith("V")}
    assert lines["Vc2s"] == "Vc2s c2s 0 pwl(0.000000e+00 0)"
    assert lines["Vc1s"] == "Vc1s c1s 0 pwl(0.000000e+00 0.7)"
    assert lines["Vc0s"] == "Vc0s c0s 0 pwl(0.000000e+00 0.7)"
    assert ".param maxstep=1e-10" in text
    assert ".param maxstep=1e-10" in det.start_include("/x/header.spice", 0.7, 3)


def bias_waveform(start_mv=0.0, kick_mv=10.0):
    """iu_cp at 0.38 V with a 10 mV, 5 ps kick at every ref edge, plus a linear drift of start_mv over
    the measured windows (positive: still rising at the first window)."""
    cycles, _, _, t_end = det.plan()
    w = det.windows()
    t0, t1 = w[0][3], w[-1][4]
    t = [0.0]
    for *_, e in cycles:
        t += [e, e + 1e-12, e + 5e-12, e + 6e-12]
    t = np.array(t + [t_end])
    v = 0.38 - start_mv * 1e-3 * np.clip((t1 - t) / (t1 - t0), 0.0, None)
    kick = np.zeros(t.size)
    kick[2::4] = kick_mv * 1e-3
    kick[3::4] = kick_mv * 1e-3
    return t, v + kick


def test_settled_bias_passes_despite_edge_kicks():
    t, v = bias_waveform(0.0)
    assert det.check_settled(t, v) < 0.1e-3


def test_settled_span_known_answer():
    # a 1.5 mV drift over the windows: the window means span a little under 1.5 mV
    t, v = bias_waveform(1.5, kick_mv=0.0)
    span = det.check_settled(t, v)
    assert 1.2e-3 < span < 1.5e-3


def test_bias_still_starting_fails():
    t, v = bias_waveform(3.0)
    with pytest.raises(ValueError, match="not settled"):
        det.check_settled(t, v)
    t, v = bias_waveform(-3.0)
    with pytest.raises(ValueError, match="not settled"):
        det.check_settled(t, v)


def test_settled_check_refuses_garbled():
    t, v = bias_waveform(0.0)
    with pytest.raises(ValueError):
        det.check_settled(t, v[:-1])
    v2 = v.copy()
    v2[len(v2) // 2] = np.nan
    with pytest.raises(ValueError):
        det.check_settled(t, v2)
    keep = t < det.windows()[-1][4] - 1e-9
    with pytest.raises(ValueError):
        det.check_settled(t[keep], v[keep])


def test_clocks_start_after_pump_enable():
    assert 0.0 < det.T_PUMP < det.T_FIRST < det.windows()[0][3]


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


HELD = ["xvco.r1", "xvco.sp2", "xvco.g", "xpfd.au", "ref", "up", "dnb", "xcp.sr4_1", "xcp.sk7_3"]
SOLVED = ["vdd", "vbn", "vmid", "vctrl", "xlpf.nz", "xbias.gf", "xbias.den", "xcp.rx", "xcp.sr1_2", "xcp.sk3_3"]


def state_table(skip=()):
    """The power-up's state table as ngspice writes it: every node, branch currents and device nodes."""
    names = [*SOLVED, *HELD, "vforce#branch", "n.xvco.nps3#t"]
    tab = {"time": np.array([0.0, 150e-9])}
    for k, name in enumerate(n for n in names if n not in skip):
        tab[name] = np.array([0.0, 0.01 * k])
    return tab


def test_start_guess_takes_the_last_row_of_every_node():
    tab = state_table()
    guess = det.start_guess(tab)
    assert "vforce#branch" not in guess and "n.xvco.nps3#t" not in guess and "time" not in guess
    assert len(guess) == len(SOLVED) + len(HELD)
    assert guess["vbn"] == pytest.approx(0.01)
    assert guess["xvco.r1"] == tab["xvco.r1"][-1]
    with pytest.raises(Exception, match="xbias.gf"):
        det.start_guess(state_table(skip=("xbias.gf",)))


def test_off_columns_follow_the_code():
    assert det.off_columns(3) == [4, 5, 6, 7]
    assert det.off_columns(7) == []
    assert det.off_columns(0) == [1, 2, 3, 4, 5, 6, 7]
    assert det.off_columns(4) == [1, 2, 3]


def test_held_nodes_are_the_latches_ring_and_off_columns_only():
    for node in HELD:
        assert det.held(node, code=3), node
    for node in SOLVED:
        assert not det.held(node, code=3), node
    # code 7 turns every column on: none of the pump's nodes is held
    assert not det.held("xcp.sr4_1", code=7)


def test_guess_lines_hold_some_nodes_and_guess_the_rest():
    guess = det.start_guess(state_table())
    lines = det.guess_lines(guess)
    ic = [ln for ln in lines if ln.startswith(".ic ")]
    nodeset = [ln for ln in lines if ln.startswith(".nodeset ")]
    assert len(ic) == len(HELD) and len(nodeset) == len(SOLVED) and len(lines) == len(guess)
    assert ".ic v(xcp.sr4_1)=" in "\n".join(ic) and ".nodeset v(vbn)=0.01" in nodeset
    text = det.case_include("/x/header.spice", 0.7, None, guess)
    assert all(ln in text.splitlines() for ln in lines)


def test_start_include_has_the_power_up_parameters():
    text = det.start_include("/x/header.spice", 0.7, 3)
    assert text.startswith(".include /x/header.spice\n.include cells.sp\n")
    for name in ("thold", "tend", "tsample", "maxstep", "level1", "icp2", "icp1", "icp0"):
        assert f".param {name}=" in text
    assert det.START_HOLD_S < det.START_END_S


def test_deck_starts_from_the_operating_point_and_writes_the_start_probes():
    deck = det.DECK.read_text().lower()
    tran = [ln for ln in deck.splitlines() if ln.startswith(".tran")]
    assert len(tran) == 1 and "uic" not in tran[0]
    wr = [ln for ln in deck.splitlines() if ln.startswith("wrdata charge.tsv")]
    assert len(wr) == 1
    for probe in ("i(vforce)", "v(iu_cp)", "i(viu)", "v(vmid)"):
        assert probe in wr[0]


def test_power_up_deck_writes_the_state_the_guess_needs():
    deck = det.START_DECK.read_text().lower()
    assert ".include start.inc" in deck
    tran = [ln for ln in deck.splitlines() if ln.startswith(".tran")]
    assert len(tran) == 1 and "uic" in tran[0]
    assert "wrdata state.tsv all" in deck and "wrdata start.tsv i(viu) v(vmid)" in deck
    # the enable delay starts high, so that the guess has the gate filter's bypass off as at DC
    assert ".ic v(xbias.den)={vdd}" in deck




HOT = {0: ((2, 8e-9),), 2: ((2, 8e-9), (5, 20e-9))}


def pwl_value(line, t):
    """A PWL source line's value at time t."""
    values = [float(x) for x in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    return float(np.interp(t, values[0::2], values[1::2]))


def test_extra_codes_follow_the_corner():
    for corner in ("ss_hot", "ff_hot"):
        extra = det.extra_at(corner)
        assert {lv: [c for c, _ in x] for lv, x in extra.items()} == {0: [2, 5], 1: [2, 5], 2: [2, 5]}
        assert all(gap >= 8e-9 for x in extra.values() for _, gap in x)
    # the slower corner settles longer
    assert det.extra_at("ss_hot")[2][1][1] > det.extra_at("ff_hot")[2][1][1]
    for corner in ("tt", "ss_cold", "ff_cold"):
        assert det.extra_at(corner) == {}
    assert det.blocks(HOT) == [(3, 0), (3, 1), (3, 2), (2, 0), (2, 2), (5, 2)]
    # the registers' lowest and highest codes are both there
    assert min(c for c, _ in det.blocks(HOT)) == 2 and max(c for c, _ in det.blocks(HOT)) == 5


def test_plan_with_extra_codes_known_answer():
    cycles, steps, code_steps, _ = det.plan(HOT)
    w = det.windows(HOT)
    assert len(w) == 12
    assert [x[1] for x in w if x[0] == 0] == [3, 3, 3, 2]
    assert [x[1] for x in w if x[0] == 1] == [3, 3, 3]
    assert [x[1] for x in w if x[0] == 2] == [3, 3, 3, 2, 5]
    for lv in range(3):
        assert sorted(x[2] for x in w if x[0] == lv and x[1] == 3) == [-10 * PS, 0.0, 10 * PS]
        assert all(x[2] == 0.0 for x in w if x[0] == lv and x[1] != 3)
    assert [c for _, c in code_steps] == [2, 3, 2, 5]
    # code 3 returns with the first level step, in the same gap
    assert code_steps[1][0] == pytest.approx(steps[0])
    # no code step inside a window, and each is followed by its clock-free time
    ref = [e for *_, e in cycles]
    fb = [e + off for _, _, off, e in cycles]
    gaps = [8e-9, det.GAP_S, 8e-9, 20e-9]
    for (t, _), gap in zip(code_steps, gaps):
        assert not any(a <= t <= b for *_, a, b in w)
        nxt = min(e for e in ref if e > t)
        assert nxt - t == pytest.approx(gap - det.STEP_IN_GAP + det.LEAD)
        assert min(e for e in fb if e > t) >= nxt - 10 * PS - 1e-15


def test_code_sources_hold_each_windows_code():
    text = det.case_include("/x/header.spice", 0.7, HOT)
    lines = {ln.split()[0]: ln for ln in text.splitlines() if ln.startswith("V")}
    for _, code, _, a, b in det.windows(HOT):
        mid = 0.5 * (a + b)
        got = sum(int(pwl_value(lines[f"Vc{bit}s"], mid) > 0.35) << bit for bit in (2, 1, 0))
        assert got == code, (mid, got, code)
        for bit in (2, 1, 0):
            assert pwl_value(lines[f"Vc{bit}s"], a) == pwl_value(lines[f"Vc{bit}s"], b)
    # the run starts at code 3, as its operating point does
    assert [pwl_value(lines[f"Vc{bit}s"], 0.0) for bit in (2, 1, 0)] == [0.0, 0.7, 0.7]


def test_lock_offsets_of_extra_codes_known_answer():
    # each code's charge scales with its current, (code + 1) units; a slope left unscaled would read
    # code 2 a third high and code 5 a third low
    lock = {3: (2.5 * PS, -4.0 * PS, 7.0 * PS), 2: (6.0 * PS, 0.0, 1.0 * PS), 5: (0.0, 0.0, 9.0 * PS)}
    got = det.lock_offsets(*waveform(lock, extra=HOT), HOT)
    assert sorted(got) == sorted(det.blocks(HOT))
    for (code, lv), (x, inside) in got.items():
        assert x == pytest.approx(lock[code][lv], abs=0.02 * PS), (code, lv)
        assert inside


def test_lock_offsets_of_extra_codes_in_both_orders_and_flagged_far_out():
    lock = {3: (0.0, 0.0, 0.0), 2: (14.0 * PS, 0.0, -3.0 * PS), 5: (0.0, 0.0, -14.0 * PS)}
    got = det.lock_offsets(*waveform(lock, extra=HOT), HOT)
    assert got[2, 0][0] == pytest.approx(14.0 * PS, abs=0.02 * PS) and not got[2, 0][1]
    assert got[5, 2][0] == pytest.approx(-14.0 * PS, abs=0.02 * PS) and not got[5, 2][1]
    assert got[2, 2][1]
    runs = det.blocks(HOT)
    spe = [[got[b][0] for b in runs], [got[b][0] + 1 * PS for b in runs]]
    worst = [x[2] for x in det.summary(spe, len(runs))]
    assert worst[runs.index((2, 0))] == pytest.approx(14.5 + 3 * np.sqrt(0.5))
    assert worst[runs.index((5, 2))] == pytest.approx(13.5 + 3 * np.sqrt(0.5))
    assert worst == pytest.approx([x[2] for x in det.summary(spe[::-1], len(runs))])


def settling_waveform(tail):
    """The known-answer waveform of HOT plus tail(time since the step) after every code step."""
    t, i = waveform((0.0, 0.0, 0.0), extra=HOT)
    _, steps, code_steps, t_end = det.plan(HOT)
    grid = np.union1d(t, np.linspace(0.0, t_end, 400001))
    i = np.interp(grid, t, i)
    for ts, _ in code_steps:
        if not any(abs(ts - s) < 1e-15 for s in steps):
            after = (grid > ts) & (grid < ts + 40e-9)
            i[after] += tail(grid[after] - ts)
    return grid, i


def test_code_step_tail_known_answer():
    # 20 nA decaying with 1 ns: what is left in code 2's window 7.5 ns after its step, over code 2's
    # current (3/4 of code 3's 16 uA)
    tau, amp = 1e-9, 20e-9
    got = det.check_code_steps(*settling_waveform(lambda x: amp * np.exp(-x / tau)), HOT)
    want = amp * tau * np.exp(-7.5e-9 / tau) * (1 - np.exp(-det.TREF / tau)) / (0.75 * ICP)
    assert got == pytest.approx(want, rel=0.05)


def test_code_step_still_settling_fails():
    # 50 nA decaying with 3.5 ns, as at ss_hot, leaves 1.0 ps in code 2's window after an 8 ns gap
    with pytest.raises(ValueError, match="step to code 2 .* had not settled"):
        det.check_code_steps(*settling_waveform(lambda x: 50e-9 * np.exp(-x / 3.5e-9)), HOT)
    with pytest.raises(ValueError, match="had not settled"):
        det.check_code_steps(*settling_waveform(lambda x: -50e-9 * np.exp(-x / 3.5e-9)), HOT)
    # a current still ramping is not a decay: 2 nA a ns held over the window is 0.53 ps
    with pytest.raises(ValueError, match="had not settled"):
        det.check_code_steps(*settling_waveform(lambda x: 2e-9 * x / 1e-9), HOT)
    # a ramp under the floor passes
    assert det.check_code_steps(*settling_waveform(lambda x: 0.01e-9 * x / 1e-9), HOT) == 0.0


def test_lock_offsets_of_one_offset_needs_code_3(monkeypatch):
    t, i = waveform((0.0, 0.0, 0.0), extra=HOT)
    # with one offset of its own, code 3 gives no slope for the extra codes to use
    monkeypatch.setattr(det, "OFFSETS_S", (0.0,))
    with pytest.raises(ValueError, match="no slope of code 3"):
        det.lock_offsets(t, i, HOT)
