"""Tests of the selstop bench's measurement code on synthetic waveforms."""

import importlib.util
import pathlib

import numpy as np
import pytest

_PATH = pathlib.Path(__file__).resolve().parents[1] / "benches" / "selstop.py"
_spec = importlib.util.spec_from_file_location("selstop_bench", _PATH)
stop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(stop)

PS = 1e-12
NS = 1e-9
VDD = 0.7
T = np.arange(0.0, 40 * NS, 1 * PS)
T_STOP = 6 * NS
T0 = T_STOP + 100 * PS
T_RELEASE = 14 * NS


def square(period, t=T, delay=0.0):
    """0/VDD square wave, high for the first half of each period after delay."""
    return np.where(((t - delay) % period) < period / 2, VDD, 0.0)


def returning(delay=60 * PS, park=VDD):
    """ck until the stop, parked until the release, low, then ref delayed by `delay` from its ref edge."""
    ref = square(stop.T_REF, delay=0.3 * NS)
    out = np.where(T < T_STOP, square(200 * PS), park)
    on = np.searchsorted(T, 18.5 * NS)          # inside a low phase of ref
    out[T >= T_RELEASE] = 0.0
    out[on:] = square(stop.T_REF, delay=0.3 * NS + delay)[on:]
    return ref, out


def table(ref, out, selout=None):
    zero = np.zeros_like(T)
    return {"time": T, "v(ref)": ref, "v(selout)": out if selout is None else selout, "v(out)": out,
            "v(xsel.en_ref)": zero, "v(xsel.en_vco)": zero, "v(xsel.release)": zero}


def test_clean_return_gives_ref_half_period():
    ref, out = returning()
    p, back = stop.judge(table(ref, out), VDD, T0)
    assert back == 1
    assert p == pytest.approx(1600.0, abs=1.0)


def test_return_from_ck_parked_low():
    ref, out = returning(park=0.0)
    p, back = stop.judge(table(ref, out), VDD, T0)
    assert back == 1 and p == pytest.approx(1600.0, abs=1.0)


def test_ck_pulses_before_the_window_are_not_counted():
    ref, out = returning()
    assert stop.min_pulse(T, out, VDD, T0) == pytest.approx(1600 * PS, abs=2 * PS)
    assert stop.min_pulse(T, out, VDD, T_STOP - 300 * PS) == pytest.approx(100 * PS, abs=2 * PS)


def test_glitch_at_the_release_is_caught():
    ref, out = returning()
    out[(T >= T_RELEASE + 200 * PS) & (T < T_RELEASE + 240 * PS)] = VDD
    p, back = stop.judge(table(ref, out), VDD, T0)
    assert back == 1 and p == pytest.approx(40.0, abs=1.0)


def test_shorter_of_two_pulses_in_either_order():
    for first, second in ((40, 90), (90, 40)):
        ref, out = returning()
        a = T_RELEASE + 300 * PS
        out[(T >= a) & (T < a + first * PS)] = VDD
        b = a + 1 * NS
        out[(T >= b) & (T < b + second * PS)] = VDD
        p, _ = stop.judge(table(ref, out), VDD, T0)
        assert p == pytest.approx(40.0, abs=1.0)


def test_glitch_at_either_output_is_caught():
    ref, out = returning()
    glitch = out.copy()
    glitch[(T >= T_RELEASE + 200 * PS) & (T < T_RELEASE + 230 * PS)] = VDD
    p, _ = stop.judge(table(ref, out, selout=glitch), VDD, T0)
    assert p == pytest.approx(30.0, abs=1.0)
    tab = table(ref, glitch, selout=out)
    p, _ = stop.judge(tab, VDD, T0)
    assert p == pytest.approx(30.0, abs=1.0)


def test_runt_counts_as_a_pulse():
    ref, out = returning()
    out[(T >= T_RELEASE + 500 * PS) & (T < T_RELEASE + 550 * PS)] = 0.3
    p, back = stop.judge(table(ref, out), VDD, T0)
    assert back == 1 and p == pytest.approx(50.0, abs=1.0)


def test_stuck_output_did_not_return():
    ref, _ = returning()
    out = np.where(T < T_STOP, square(200 * PS), VDD)
    assert stop.judge(table(ref, out), VDD, T0) == (0.0, 0)


def test_inverted_or_late_output_did_not_return():
    ref, out = returning(delay=stop.T_REF / 2 + 60 * PS)
    assert stop.judge(table(ref, out), VDD, T0)[1] == 0
    ref, out = returning(delay=0.5 * NS)
    assert stop.judge(table(ref, out), VDD, T0)[1] == 0


def test_output_on_ck_at_the_end_did_not_return():
    ref, _ = returning()
    out = square(200 * PS)
    assert stop.judge(table(ref, out), VDD, T0) == (0.0, 0)


def test_missing_or_garbled_input_fails():
    ref, out = returning()
    tab = table(ref, out)
    del tab["v(out)"]
    with pytest.raises(ValueError):
        stop.judge(tab, VDD, T0)
    tab = table(ref, out)
    tab["v(ref)"] = ref.copy()
    tab["v(ref)"][100] = np.nan
    with pytest.raises(ValueError):
        stop.judge(tab, VDD, T0)
    tab = table(ref, out)
    tab["v(selout)"] = out[:-5]
    with pytest.raises(ValueError):
        stop.judge(tab, VDD, T0)
    tab = table(ref, out)
    tab["time"] = T[::-1].copy()
    with pytest.raises(ValueError):
        stop.judge(tab, VDD, T0)
    with pytest.raises(ValueError):
        stop.judge(table(ref, out), VDD, 50 * NS)


def test_case_parks_ck_each_way():
    high = stop.case("h.spice", "c.spice", "high", 1 * NS)
    low = stop.case("h.spice", "c.spice", "low", 1 * NS)
    assert "ckrest={0} ckpulse={vdd}" in high
    assert "ckrest={vdd} ckpulse={0}" in low
    assert ".include h.spice\n.include c.spice\n" in high
    assert f"ncyc={stop.N_CK}" in high
    t_sel0 = float(high.split("tsel0=")[1].split()[0])
    assert t_sel0 == pytest.approx(stop.stop_time() + 1 * NS, rel=1e-4)


def test_stop_time_is_the_last_source_edge():
    assert stop.stop_time() == pytest.approx(stop.T_CK0 + (stop.N_CK - 0.5) * stop.T_CK)


def test_end_time_counts_from_the_first_ref_fall_after_sel_vco():
    fall = stop.T_REF0 + 2 * stop.T_REF
    tail = 7.25 * stop.T_REF + stop.LAG_MAX
    assert stop.end_time(fall - 50 * PS) == pytest.approx(fall + tail)
    assert stop.end_time(fall + 50 * PS) == pytest.approx(fall + stop.T_REF + tail)


def test_ref_start_level_and_next_edge():
    high, delay = stop.ref_start(0.5 * NS, 0.0)
    assert high and delay == pytest.approx(1.1 * NS)
    high, delay = stop.ref_start(2.0 * NS, 0.0)
    assert not high and delay == pytest.approx(1.2 * NS)
    high, delay = stop.ref_start(-0.7 * NS, 0.0)
    assert not high and delay == pytest.approx(0.7 * NS)
    assert stop.ref_source(0.5 * NS, 0.0)[:2] == ("{vdd}", "0")
    assert stop.ref_source(2.0 * NS, 0.0)[:2] == ("0", "{vdd}")


def test_ref_start_inside_an_edge_fails():
    for t in (5 * PS, 1.61 * NS, 3.21 * NS):
        with pytest.raises(ValueError):
            stop.ref_start(t, 0.0)


def test_quiet_start_skips_edges():
    assert stop.quiet_start(1.0 * NS, 0.0) == pytest.approx(1.0 * NS)
    assert stop.quiet_start(1.65 * NS, 0.0) == pytest.approx(1.75 * NS)
    assert stop.quiet_start(1.59 * NS, 0.0) == pytest.approx(1.75 * NS)
    assert stop.quiet_start(3.25 * NS, 0.0) == pytest.approx(3.35 * NS)


def test_tail_starts_at_rest_away_from_ref_edges():
    for _, _, delay in stop.CASES:
        t_sel0 = stop.stop_time() + delay
        t_tail = stop.tail_start(t_sel0)
        assert t_tail >= max(stop.stop_time(), t_sel0) + stop.T_PARKED
        stop.ref_start(t_tail, stop.T_REF0 - stop.T_REF / 2)
        assert t_tail < stop.end_time(t_sel0) - 3 * stop.T_REF


def test_tail_case_holds_every_free_node():
    start = {"ref": 0.7, "rsts": 0.7, "xsel.en_ref": 0.69, "out": 0.01, "cki": 0.0}
    text = stop.case("h.spice", "c.spice", "high", 0.5 * NS, start)
    ics = [ln for ln in text.splitlines() if ln.startswith(".ic")]
    assert ics == [".ic v(out)=0.01", ".ic v(ref)=0.7", ".ic v(xsel.en_ref)=0.69"]
    assert stop.TAIL_OPTIONS in text
    t_sel0 = stop.stop_time() + 0.5 * NS
    t_stop = float(text.split("tstop=")[1].split()[0])
    assert t_stop == pytest.approx(stop.end_time(t_sel0) - stop.tail_start(t_sel0), rel=1e-5)
    assert f"tmax={stop.T_TAIL_MAX:.1e}" in text
    first = stop.case("h.spice", "c.spice", "high", 0.5 * NS)
    assert ".ic" not in first and stop.TAIL_OPTIONS not in first
    assert float(first.split("tstop=")[1].split()[0]) == pytest.approx(stop.tail_start(t_sel0), rel=1e-6)


def _piece(t0, t1, n, level):
    t = np.linspace(t0, t1, n)
    tab = {"time": t}
    for name in stop.COLUMNS[1:]:
        tab[name] = np.full(n, level)
    return tab


def test_stitch_shifts_the_tail_and_drops_its_first_point():
    first = _piece(0.0, 2 * NS, 5, 0.1)
    tail = _piece(0.0, 1 * NS, 3, 0.6)
    tab = stop.stitch(first, tail, 2 * NS)
    assert np.allclose(tab["time"], [0, 0.5 * NS, 1 * NS, 1.5 * NS, 2 * NS, 2.5 * NS, 3 * NS])
    assert np.allclose(tab["v(out)"], [0.1] * 5 + [0.6] * 2)


def test_stitch_fails_on_a_gap_or_garbled_part():
    first = _piece(0.0, 2 * NS, 5, 0.1)
    with pytest.raises(ValueError):
        stop.stitch(first, _piece(0.0, 1 * NS, 3, 0.6), 2.5 * NS)
    with pytest.raises(ValueError):
        stop.stitch(first, _piece(0.1 * NS, 1 * NS, 3, 0.6), 2 * NS)
    tail = _piece(0.0, 1 * NS, 3, 0.6)
    del tail["v(xsel.release)"]
    with pytest.raises(ValueError):
        stop.stitch(first, tail, 2 * NS)


def test_ring_timing_and_end():
    t_sel, r_en, t_shared = stop.ring_timing()
    assert stop.EN_WAIT_CYC >= 2
    assert t_sel == pytest.approx(stop.T_REF1 + stop.LAUNCH)
    assert r_en - (t_sel - stop.LAUNCH) == pytest.approx(stop.EN_WAIT_CYC * stop.T_REF)
    assert t_shared == pytest.approx(r_en - stop.T_LEAD)
    assert stop.ring_end() == pytest.approx(r_en + 2.25 * stop.T_REF + stop.LAG_MAX)
    t_sel, r_en0, _ = stop.ring_timing(0)
    assert r_en0 == pytest.approx(r_en) and t_sel == pytest.approx(r_en + stop.LAUNCH)
    assert stop.ring_end(0) == pytest.approx(r_en + 8.25 * stop.T_REF + stop.LAG_MAX)
    assert stop.first_part_length(0.1 * NS) == pytest.approx(stop.T_LEAD + stop.LAUNCH + 0.1 * NS + stop.T_STOPPED)


def test_ring_tail_starts_with_ref_steady():
    _, _, t_shared = stop.ring_timing()
    for phase in np.linspace(0.0, 0.2 * NS, 9):
        stop.ref_start(t_shared + stop.first_part_length(phase), stop.T_REF1)
    stop.ref_start(t_shared, stop.T_REF1)


def test_wait_is_checked_against_the_logic(tmp_path):
    assert stop.check_wait() >= stop.EN_WAIT_CYC
    pkg = tmp_path / "pkg.sv"
    pkg.write_text("localparam int unsigned STOP_WAIT_CYC = 3;\n")
    assert stop.check_wait(pkg, 2) == 3
    assert stop.check_wait(pkg, 3) == 3
    with pytest.raises(stop.spice.SimError):
        stop.check_wait(pkg, 4)
    with pytest.raises(stop.spice.SimError):
        stop.check_wait(pkg, 1)
    pkg.write_text("localparam int unsigned STOP_WAIT_CYC = ;\n")
    with pytest.raises(ValueError):
        stop.check_wait(pkg, 2)
    with pytest.raises(ValueError):
        stop.check_wait(tmp_path / "none.sv", 2)


def _ck(pulses, t_end=2 * NS):
    """0/VDD ck with the given (start, width) high pulses."""
    v = np.zeros_like(T)
    for a, w in pulses:
        v[(T >= a) & (T < a + w)] = VDD
    return T[T <= t_end], v[T <= t_end]


def test_ck_stop_counts_rises_and_finds_the_cut_pulse():
    t, ck = _ck([(0.1 * NS, 100 * PS), (0.3 * NS, 100 * PS), (0.5 * NS, 30 * PS)])
    rises, last, shortest = stop.ck_stop(t, ck, VDD, 0.45 * NS)
    assert rises == 3
    assert last == pytest.approx(30 * PS, abs=2 * PS)
    assert shortest == pytest.approx(30 * PS, abs=2 * PS)
    t, ck = _ck([(0.1 * NS, 100 * PS), (0.3 * NS, 170 * PS)])
    rises, last, shortest = stop.ck_stop(t, ck, VDD, 0.25 * NS)
    assert rises == 2 and last == pytest.approx(170 * PS, abs=2 * PS)
    assert shortest == pytest.approx(170 * PS, abs=2 * PS)


def test_ck_stop_shortest_in_either_order():
    for first, second in ((40, 90), (90, 40)):
        t, ck = _ck([(0.3 * NS, first * PS), (0.6 * NS, second * PS)])
        assert stop.ck_stop(t, ck, VDD, 0.25 * NS)[2] == pytest.approx(40 * PS, abs=2 * PS)


def test_ck_stop_garbled_fails():
    t, ck = _ck([(0.1 * NS, 100 * PS)])
    ck[10] = np.nan
    with pytest.raises(ValueError):
        stop.ck_stop(t, ck, VDD, 0.0)


def test_bisect_bounds_finds_the_rise_of_the_count():
    ph = [0.0, 50 * PS, 100 * PS, 150 * PS]
    assert stop.bisect_bounds(ph, [1, 1, 1, 2], 200 * PS) == (100 * PS, 150 * PS)
    assert stop.bisect_bounds(ph, [1, 2, 2, 2], 200 * PS) == (0.0, 50 * PS)
    assert stop.bisect_bounds(ph, [1, 1, 1, 1], 200 * PS) == (150 * PS, 200 * PS)
    assert stop.bisect_bounds([150 * PS, 0.0, 100 * PS, 50 * PS], [2, 1, 1, 1], 200 * PS) == (100 * PS, 150 * PS)
    with pytest.raises(ValueError):
        stop.bisect_bounds([0.0], [1], 200 * PS)
