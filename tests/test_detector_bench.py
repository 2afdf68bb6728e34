"""Tests of the detector bench's measurement (benches/detector.py) on synthetic charge waveforms."""

import importlib.util
import pathlib

import numpy as np
import pytest

from akerin import pumpchar

_PATH = pathlib.Path(__file__).resolve().parents[1] / "benches" / "detector.py"
_spec = importlib.util.spec_from_file_location("detector_bench", _PATH)
det = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(det)

PS = 1e-12
ICP = 16e-6


def waveform(lock, slope=ICP):
    """Current into vctrl: one 40 ps pulse a cycle carrying slope * (offset - lock offset of its level);
    the run ends where the deck's does."""
    cycles, _, t_end = det.plan()
    t, i = [0.0], [0.0]
    for lv, off, e in cycles:
        amp = 0.0 if lv is None else slope * (off - lock[lv]) / 41e-12  # 40 ps flat, 1 ps ramps
        for x, y in ((e + 49e-12, 0.0), (e + 50e-12, amp), (e + 90e-12, amp), (e + 91e-12, 0.0)):
            t.append(x)
            i.append(y)
    t.append(t_end)
    i.append(0.0)
    return np.array(t), np.array(i)


def test_plan_covers_three_levels_three_offsets():
    w = det.windows()
    assert len(w) == 9
    assert sorted({x[0] for x in w}) == [0, 1, 2]
    for lv in range(3):
        assert sorted(x[1] for x in w if x[0] == lv) == [-10 * PS, 0.0, 10 * PS]
    _, steps, t_end = det.plan()
    # every level step falls outside every measured window, and every window inside the run
    for s in steps:
        assert not any(a <= s <= b for _, _, a, b in w)
    assert all(b <= t_end for *_, b in w)


def test_lock_offsets_known_answer():
    lock = (2.5 * PS, -4.0 * PS, 7.0 * PS)
    t, i = waveform(lock)
    got = det.lock_offsets(t, i)
    for (x, inside), want in zip(got, lock):
        assert x == pytest.approx(want, abs=0.01 * PS)
        assert inside


def test_lock_offsets_outside_the_offsets_run_is_flagged():
    lock = (14.0 * PS, -12.0 * PS, 0.0)
    got = det.lock_offsets(*waveform(lock))
    assert got[0][0] == pytest.approx(14.0 * PS, abs=0.01 * PS) and not got[0][1]
    assert got[1][0] == pytest.approx(-12.0 * PS, abs=0.01 * PS) and not got[1][1]
    assert got[2][1]


def test_leak_moves_the_lock_offset_by_leak_times_period_over_icp():
    # a steady 16 nA into vctrl must be balanced by 3.2 ps less up time a cycle
    leak = 16e-9
    t, i = waveform((0.0, 0.0, 0.0))
    i = i + leak
    got = det.lock_offsets(t, i)
    for x, _ in got:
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
    keep = t < det.windows()[-1][3] - 1e-9
    with pytest.raises(ValueError):
        det.lock_offsets(t[keep], i[keep])


def test_check_filter_needs_c1_node():
    good = ".subckt akerin_lpf vss vctrl vmid hold holdb\nR1 vctrl nz 5k\nC1 nz vss 20p\n.ends\n"
    det.check_filter(good)
    with pytest.raises(Exception):
        det.check_filter(good.replace("nz", "n1"))
    with pytest.raises(Exception):
        det.check_filter("* nothing\n")


def test_case_include_has_sources_and_parameters():
    text = det.case_include("/x/header.spice", 0.7, 3)
    assert text.startswith(".include /x/header.spice\n.include cells.sp\n")
    for name in ("tstep2", "tstep3", "level1", "level2", "level3", "icp0", "thold", "tpump"):
        assert f".param {name}=" in text
    assert "Vrs rs 0 pwl(" in text and "Vfs fs 0 pwl(" in text
    assert ".param icp2=0" in text and ".param icp1=1" in text and ".param icp0=1" in text


def bias_waveform(start_mv=0.0, kick_mv=10.0):
    """iu_cp at 0.38 V with a 10 mV, 5 ps kick at every ref edge, plus a linear drift of start_mv over
    the measured windows (positive: still rising at the first window)."""
    cycles, _, t_end = det.plan()
    w = det.windows()
    t0, t1 = w[0][2], w[-1][3]
    t = [0.0]
    for _, _, e in cycles:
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
    keep = t < det.windows()[-1][3] - 1e-9
    with pytest.raises(ValueError):
        det.check_settled(t[keep], v[keep])


def test_clocks_start_after_hold_and_pump_enable():
    assert det.T_HOLD < det.T_PUMP < det.T_FIRST < det.windows()[0][2]
