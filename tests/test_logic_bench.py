"""Tests of the logic bench's own measurement code (benches/logic.py)"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

CASES = ROOT / "tests" / "cases"
TREF = logic.TREF


# driver log

def test_driver_log_pass():
    log = logic.parse_driver_log((CASES / "logic_sw_pass.log").read_text())
    assert log["scenario"] == "power_up_16" and log["pass"]
    assert [name for name, _ in log["checks"]] == ["id", "locked", "ratio 16", "lock event"]
    assert all(ok for _, ok in log["checks"])
    assert log["results"] == {"band": 6}


def test_driver_log_miss():
    log = logic.parse_driver_log((CASES / "logic_sw_miss.log").read_text())
    assert not log["pass"] and log["missed"] == 1
    assert dict(log["checks"]) == {"band in use": True, "never locked": False}
    assert log["results"]["locked_reads"] == 12


@pytest.mark.parametrize("name", ["logic_sw_unfinished.log", "logic_sw_mismatch.log"])
def test_driver_log_refused(name):
    with pytest.raises(ValueError):
        logic.parse_driver_log((CASES / name).read_text())


def test_driver_log_empty():
    with pytest.raises(ValueError):
        logic.parse_driver_log("")


# digital events

T = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
V = np.array([0, 1, 0, 0, 1])


def test_value_at():
    assert logic.value_at(T, V, -1e-9) == -1
    assert logic.value_at(T, V, 0.5e-9) == 0
    assert logic.value_at(T, V, 1e-9) == 1
    assert logic.value_at(T, V, 2.5e-9) == 0
    assert logic.value_at(T, V, 9e-9) == 1


def test_rises_and_falls_are_not_swapped():
    assert np.allclose(logic.rises(T, V), [1e-9, 4e-9])
    assert np.allclose(logic.falls(T, V), [2e-9])
    assert np.allclose(logic.rises(T, V, after=1e-9), [4e-9])
    assert np.allclose(logic.rises(T, V, before=3e-9), [1e-9])


# analog figures

def test_droop_known_answer():
    t = np.linspace(0, 100e-9, 101)
    v = np.where(t < 40e-9, 0.30, 0.30 - 0.02 * np.minimum((t - 40e-9) / 20e-9, 1.0))
    assert logic.droop_mv(t, v, 40e-9, 90e-9) == pytest.approx(20.0, abs=1e-6)
    assert logic.droop_mv(t, v, 0.0, 30e-9) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(+0.010, -0.025), (-0.025, +0.010)])
def test_droop_takes_the_larger_excursion_either_order(first, second):
    t = np.linspace(0, 100e-9, 101)
    v = np.full(t.size, 0.30)
    v[(t >= 20e-9) & (t < 40e-9)] += first
    v[(t >= 60e-9) & (t < 80e-9)] += second
    assert logic.droop_mv(t, v, 10e-9, 90e-9) == pytest.approx(25.0, abs=1e-6)


def test_droop_outside_the_waveform_fails():
    t = np.linspace(0, 100e-9, 11)
    with pytest.raises(ValueError):
        logic.droop_mv(t, np.zeros(11), 50e-9, 200e-9)


def test_windows_run():
    w = 32 * TREF
    assert logic.windows_run(1e-6, 1e-6 + 110.5 * w) == 110
    assert logic.windows_run(1e-6, 1e-6 + 99.9 * w) == 99
    with pytest.raises(ValueError):
        logic.windows_run(2e-6, 1e-6)


# divider controls

def test_ratio_of_every_code():
    got = {(m4, s1, s0): logic.ratio_of(m4, s1, s0) for m4 in (0, 1) for s1 in (0, 1) for s0 in (0, 1)}
    assert got == {(0, 0, 0): 12, (0, 0, 1): 13, (0, 1, 0): 14, (0, 1, 1): 15,
                   (1, 0, 0): 16, (1, 0, 1): 17, (1, 1, 0): 18, (1, 1, 1): 20}


def test_m4_with_s_nonzero():
    tables = {"m4": (np.array([0.0, 1e-9, 3e-9]), np.array([0, 1, 0])),
              "s1": (np.array([0.0]), np.array([0])),
              "s0": (np.array([0.0, 2e-9, 4e-9]), np.array([0, 1, 0]))}
    assert logic.m4_with_s_nonzero(tables) == [2e-9]
    tables["s0"] = (np.array([0.0, 3e-9]), np.array([0, 1]))
    assert logic.m4_with_s_nonzero(tables) == []


# reference edges

def test_ref_edges_plain_gap_and_step():
    e = logic.ref_edges(1e-6)
    assert e[0] == pytest.approx(1e-9) and np.allclose(np.diff(e), TREF)
    g = logic.ref_edges(1e-6, gap=(200e-9, 400e-9))
    assert not np.any((g >= 200e-9) & (g < 400e-9))
    assert g[g >= 400e-9][0] - 400e-9 < TREF
    s = logic.ref_edges(1e-6, period_after=(500e-9, TREF / 0.88))
    d = np.diff(s)
    assert np.allclose(d[s[:-1] < 500e-9 - TREF], TREF)
    assert np.allclose(d[s[:-1] >= 500e-9], TREF / 0.88)


def test_ref_edges_jitter_is_seeded():
    a = logic.ref_edges(20e-6, jitter_ps=1.0)
    b = logic.ref_edges(20e-6, jitter_ps=1.0)
    assert np.array_equal(a, b)
    dev = a - logic.ref_edges(20e-6)
    assert np.std(dev) == pytest.approx(1e-12, rel=0.1)


def test_ref_edges_jitter_from():
    plain = logic.ref_edges(20e-6)
    late = logic.ref_edges(20e-6, jitter_ps=1.0, jitter_from=10e-6)
    assert np.array_equal(late[plain < 10e-6], plain[plain < 10e-6])
    dev = (late - plain)[plain >= 10e-6]
    assert np.std(dev) == pytest.approx(1e-12, rel=0.1)
    assert np.array_equal(late, logic.ref_edges(20e-6, jitter_ps=1.0, jitter_from=10e-6))


# lock-window offset sweep

W = logic.WINDOW


def _offset_at(points, t):
    return float(np.interp(t, [p[0] for p in points], [p[1] for p in points]))


def test_offset_schedule_shape():
    t_lock, t_stop = 2e-6, 2e-6 + (logic.LOCK_WINDOWS + 10) * W
    points, early, late = logic.offset_schedule(t_lock, t_stop)
    times = [p[0] for p in points]
    assert times == sorted(times) and times[-1] == t_stop
    # both ends held through their measured spans
    for t in np.linspace(*early, 5):
        assert _offset_at(points, t) == pytest.approx(logic.SWEEP_PS)
    for t in np.linspace(*late, 5):
        assert _offset_at(points, t) == pytest.approx(-logic.SWEEP_PS)
    assert early[0] >= t_lock and early[1] < late[0] and late[1] <= t_stop
    # the windows within DWELL_PS of zero
    grid = np.arange(0.0, t_stop, W / 64)
    near = np.array([abs(_offset_at(points, t)) <= logic.DWELL_PS + 1e-9 for t in grid])
    assert np.count_nonzero(near) * W / 64 == pytest.approx(logic.DWELL_WINDOWS * W, rel=0.02)
    # zero passed once, from + to -, between the measured ends
    crossing = grid[np.nonzero(np.diff([_offset_at(points, t) > 0 for t in grid]))[0]]
    assert crossing.size == 1 and early[1] < crossing[0] < late[0]


def test_offset_schedule_too_short_a_run():
    with pytest.raises(ValueError):
        logic.offset_schedule(2e-6, 2e-6 + 30 * W)


def test_offset_current_sign_and_scale():
    text = logic.offset_current([(0.0, 7.0), (1e-6, -3.5)], 16e-6)
    assert text.startswith("pwl(time, ") and text.endswith(")")
    values = [float(x) for x in text[len("pwl(time, "):-1].split(",")]
    # 7 ps of a 3.2 ns period at 16 uA: 35 nA drawn from vctrl, so fb runs late
    assert values[1] == pytest.approx(-7e-12 / TREF * 16e-6, rel=1e-3)
    assert values[1] == pytest.approx(-35e-9, rel=1e-3)
    assert values[3] == pytest.approx(17.5e-9, rel=1e-3)
    assert values[0] == 0.0 and values[2] == pytest.approx(1e-6)


def test_mean_offset_known_answer():
    t = 1e-9 + TREF * np.arange(200)
    err = np.where(t < 320e-9, 7e-12, -6e-12)
    assert logic.mean_offset_ps(t, err, (0.0, 300e-9)) == pytest.approx(7.0)
    assert logic.mean_offset_ps(t, err, (330e-9, 600e-9)) == pytest.approx(-6.0)


def test_mean_offset_too_few_edges():
    t = 1e-9 + TREF * np.arange(200)
    with pytest.raises(ValueError):
        logic.mean_offset_ps(t, np.zeros(200), (10e-9, 40e-9))
    with pytest.raises(ValueError):
        logic.mean_offset_ps([], [], (0.0, 1e-6))


# reset test output

def test_reset_count():
    assert logic.reset_count("PASS reset\nreset_unknowns = 0\n1 passed, 0 failed\n", 0) == 0
    assert logic.reset_count("FAIL reset\nreset_unknowns = 3\n0 passed, 1 failed\n", 1) == 3


@pytest.mark.parametrize("text, code", [
    ("1 passed, 0 failed\n", 0),
    ("reset_unknowns = 0\nreset_unknowns = 0\n", 0),
    ("reset_unknowns = 0\n0 passed, 1 failed\n", 1),
    ("reset_unknowns = x\n", 0),
])
def test_reset_count_refused(text, code):
    with pytest.raises(ValueError):
        logic.reset_count(text, code)


def test_reset_test_missing_file_fails(tmp_path):
    with pytest.raises(logic.spice.SimError):
        logic.reset_test(tmp_path / "tb_missing.sv")


def test_flat_above():
    table = {"vctrl": np.array([0.20, 0.33, 0.45, 0.50]), "f_ghz": np.tile([4.0, 4.5, 5.0, 5.2], (8, 1)), "vdd": 0.7}
    flat = logic.flat_above(table, 0.45)
    assert np.allclose(flat["vctrl"], [0.20, 0.33, 0.45, 0.50])
    assert np.allclose(flat["f_ghz"][3], [4.0, 4.5, 5.0, 5.0])
    three = {"vctrl": np.array([0.20, 0.33, 0.45]), "f_ghz": np.tile([4.0, 4.5, 5.0], (8, 1))}
    flat = logic.flat_above(three, 0.45)
    assert np.allclose(flat["vctrl"], [0.20, 0.33, 0.45, 0.50]) and np.allclose(flat["f_ghz"][0, 2:], 5.0)


# phase error of the last cycles

def _edges(n=20):
    return 1e-9 + TREF * np.arange(n)


def test_last_cycles_fb_after_the_done_flag():
    ref = _edges()
    fb = ref + 10e-12
    assert logic.last_cycles_ps(ref, fb, ref[-1] + 5e-12) == pytest.approx(10.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(-12e-12, 8e-12), (8e-12, -12e-12)])
def test_last_cycles_worst_either_order(first, second):
    ref = _edges()
    fb = ref + np.where(np.arange(ref.size) % 2, first, second)
    assert logic.last_cycles_ps(ref, fb, ref[-1] + TREF) == pytest.approx(12.0, abs=1e-6)


def test_last_cycles_missing_fb_edge():
    ref = _edges()
    fb = np.delete(ref + 5e-12, ref.size - 4)
    assert logic.last_cycles_ps(ref, fb, ref[-1] + TREF) == np.inf
    assert logic.last_cycles_ps(ref[:5], ref[:5], ref[4] + TREF) == np.inf


def test_nearest_bands_clear_winner_and_near_tie():
    # N = 16, target 5 GHz: 64 counts. Band 5 at 4.9 GHz counts 62.7; band 6 at 5.6 GHz counts 71.7.
    f = [2.2, 2.5, 2.8, 3.2, 3.8, 4.9, 5.6, 6.9]
    assert logic.nearest_bands(f, 16) == {5}
    # 4.5085 and 5.5555 GHz count 57.7 and 71.1: errors 6.3 and 7.1, within one count.
    f[5] = 4.5085
    f[6] = 5.5555
    assert logic.nearest_bands(f, 16) == {5, 6}
    # the same tie mirrored: the higher band nearer
    f[5], f[6] = 4.45, 5.5
    assert logic.nearest_bands(f, 16) == {5, 6}
    f[5], f[6] = 4.2, 5.3
    assert logic.nearest_bands(f, 16) == {6}


def test_nearest_bands_refuses_garbled_input():
    for bad in ([1.0] * 7, [1.0] * 7 + [float("nan")], [1.0] * 7 + [-1.0]):
        with pytest.raises(ValueError):
            logic.nearest_bands(bad, 16)


# the driver's sight of a lost reference

def _saw(ns):
    case = logic.Case("saw")
    res = {"driver": {"results": {} if ns is None else {"no_reference_ns": ns}}}
    logic.driver_saw(case, res, 3.0e-6, 4.0e-6, "bus time-out")
    return case.failures


def test_driver_saw_inside_the_outage():
    assert _saw(3176) == 0


@pytest.mark.parametrize("ns", [2900, 3000, 3400, 4100, None])
def test_driver_saw_early_late_or_never_fails(ns):
    # before the last edge, at it, past the limit, after the return, and no figure at all
    assert _saw(ns) == 1


# the event deck's logic

def test_logic_delay_exceeds_the_maximum_step():
    # d_cosim cuts a step longer than its delay, and a cut step that is then rejected leaves it ahead
    assert logic.T_MAX < logic.LOGIC_DELAY


def test_logic_text_delay_and_fb_delay():
    text = logic.ctrl.logic_text(50e-12, library="/nokit/akerin_ctrl_cosim.so", delay=40e-12)
    assert 'd_cosim simulation="/nokit/akerin_ctrl_cosim.so" delay=4e-11' in text
    assert "fb_delay d_buffer rise_delay=1e-11 fall_delay=1e-11" in text
    with pytest.raises(ValueError):
        logic.ctrl.logic_text(40e-12, library="/nokit/akerin_ctrl_cosim.so", delay=40e-12)
