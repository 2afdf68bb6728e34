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
