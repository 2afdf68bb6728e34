"""Known-answer tests of akerin.measure: each tight enough to catch a factor of 2, a swapped edge or
a swapped sign; worst-case pickers fed unequal values in both orders; garbled input must raise."""

import math

import numpy as np
import pytest

from akerin import measure as m

PS = 1e-12
NS = 1e-9


def square(period, high, n, dt=1 * PS, edge=10 * PS, t_start=0.0, lo=0.0, hi=0.7):
    """A trapezoid clock: rising edge at t_start + k*period (mid-point at +edge/2), high for `high`
    (mid-point to mid-point), n periods, sampled every dt."""
    pts_t, pts_v = [t_start - period], [lo]
    for k in range(n):
        t0 = t_start + k * period
        pts_t += [t0, t0 + edge, t0 + high, t0 + high + edge]
        pts_v += [lo, hi, hi, lo]
    t = np.arange(t_start, t_start + n * period, dt)
    return t, np.interp(t, pts_t, pts_v)


# --- crossings ---------------------------------------------------------------------------------

def test_crossings_sine_rise_and_fall_at_known_phase():
    f, phi = 1e9, math.pi / 3
    t = np.linspace(0, 4 * NS, 40001)
    v = np.sin(2 * math.pi * f * t + phi)
    rise = m.crossings(t, v, 0.0, "rise")
    fall = m.crossings(t, v, 0.0, "fall")
    # Rising zero crossings at phase 2 pi k: t = k/f - 1/(6 f); falling at phase pi: t = k/f + 1/(3 f).
    np.testing.assert_allclose(rise, [5 / 6 * NS + k * NS for k in range(4)], atol=1e-3 * PS)
    np.testing.assert_allclose(fall, [1 / 3 * NS + k * NS for k in range(4)], atol=1e-3 * PS)


def test_crossings_interpolate_between_coarse_samples():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([0.0, 1.0, 0.0])
    assert m.crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert m.crossings(t, v, 0.25, "fall") == pytest.approx([2.5])


def test_crossings_repeated_time_point_is_allowed():
    t = np.array([0.0, 1.0, 1.0, 2.0])          # ngspice repeats a time point at a breakpoint
    v = np.array([0.0, 0.0, 1.0, 1.0])
    assert m.crossings(t, v, 0.5, "rise") == pytest.approx([1.0])


def test_crossings_none_is_empty_not_an_error():
    assert m.crossings([0, 1, 2], [0, 0.1, 0.2], 0.5).size == 0


@pytest.mark.xfail(reason="known miss: crossings has no hysteresis, so an edge that rings back "
                          "across the level counts as three edges and frequency reads high", strict=True)
def test_frequency_ringing_edge_counts_once():
    # A 1 GHz clock whose rising edges ring: 0 -> 0.40 -> 0.30 -> 0.70 V about a 0.35 V level.
    t, v = [], []
    for k in range(5):
        t0 = k * NS
        t += [t0, t0 + 5 * PS, t0 + 10 * PS, t0 + 15 * PS, t0 + 500 * PS, t0 + 510 * PS]
        v += [0.0, 0.40, 0.30, 0.70, 0.70, 0.0]
    assert m.frequency(np.array(t), np.array(v), 0.35) == pytest.approx(1e9, rel=1e-6)


def test_crossings_bad_edge_name():
    with pytest.raises(ValueError):
        m.crossings([0, 1], [0, 1], 0.5, "up")


# --- frequency, periods, duty, min_pulse ----------------------------------------------------------

def test_frequency_sine():
    t = np.linspace(0, 10 * NS, 100001)
    v = np.sin(2 * math.pi * 2.5e9 * t)
    assert m.frequency(t, v, 0.0) == pytest.approx(2.5e9, rel=1e-6)


def test_frequency_window_selects_the_part():
    # 1 GHz for the first 5 ns, then 2 GHz: the window must read the second part alone.
    t = np.linspace(0, 10 * NS, 200001)
    ph = np.where(t < 5 * NS, 2 * math.pi * 1e9 * t, 2 * math.pi * (5 + 2e9 * (t - 5 * NS)))
    v = np.sin(ph)
    assert m.frequency(t, v, 0.0, t0=5.5 * NS, t1=10 * NS) == pytest.approx(2e9, rel=1e-5)
    assert m.frequency(t, v, 0.0, t0=0, t1=4.9 * NS) == pytest.approx(1e9, rel=1e-5)


def test_frequency_needs_two_crossings():
    t = np.linspace(0, 1.5 * NS, 1501)
    with pytest.raises(ValueError):
        m.frequency(t, np.sin(2 * math.pi * 1e9 * t), 0.0)   # one rising crossing at 1 ns only
    with pytest.raises(ValueError):
        m.frequency(t, np.sin(2 * math.pi * 1e9 * t), 0.0, t0=1e-9, t1=0.5e-9)


def test_periods_square():
    t, v = square(400 * PS, 200 * PS, 6)
    np.testing.assert_allclose(m.periods(t, v, 0.35), 400 * PS, rtol=1e-9)


def test_duty_30_not_70():
    t, v = square(1 * NS, 300 * PS, 5)
    assert m.duty(t, v, 0.35) == pytest.approx(30.0, abs=1e-6)
    assert m.duty(t, 0.7 - v, 0.35) == pytest.approx(70.0, abs=1e-6)   # the complement


def test_duty_needs_a_whole_period():
    t, v = square(1 * NS, 300 * PS, 1)
    with pytest.raises(ValueError):
        m.duty(t, v, 0.35)


def glitch_train(where):
    """A 50% clock of 1 ns whose period `where` holds a 37 ps high pulse instead of 500 ps."""
    t, v = square(1 * NS, 500 * PS, 6)
    t2, v2 = square(1 * NS, 37 * PS, 1, t_start=where * NS)
    v = v.copy()
    sel = (t >= where * NS) & (t < (where + 1) * NS)
    v[sel] = np.interp(t[sel], t2, v2)
    return t, v


@pytest.mark.parametrize("where", [1, 4])   # the glitch early and late
def test_min_pulse_finds_the_short_high_pulse(where):
    t, v = glitch_train(where)
    assert m.min_pulse(t, v, 0.35) == pytest.approx(37 * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("where", [1, 4])
def test_min_pulse_finds_the_short_low_pulse(where):
    t, v = glitch_train(where)
    assert m.min_pulse(t, 0.7 - v, 0.35) == pytest.approx(37 * PS, abs=1e-3 * PS)


def test_min_pulse_needs_two_crossings():
    with pytest.raises(ValueError):
        m.min_pulse([0, 1, 2], [0, 1, 1], 0.5)


# --- phase_errors, last_cycles_max_abs ----------------------------------------------------------

T_REF = 3.2 * NS
REF = np.arange(20) * T_REF + 1 * NS


@pytest.mark.parametrize("delay", [13 * PS, -13 * PS])
def test_phase_errors_sign(delay):
    err = m.phase_errors(REF, REF + delay)
    assert err.size == REF.size
    np.testing.assert_allclose(err, delay, atol=1e-18)   # +13 ps late reads +13e-12, not -13e-12


def test_phase_errors_picks_the_nearest_feedback_edge():
    fb = np.sort(np.concatenate([REF + 13 * PS, REF - 40 * PS]))
    np.testing.assert_allclose(m.phase_errors(REF, fb), 13 * PS, atol=1e-18)


def test_phase_errors_skips_a_reference_edge_with_no_feedback_edge():
    fb = REF + 13 * PS
    fb[7] = REF[7] + 0.6 * T_REF                   # beyond half a period: edge 7 has no partner
    times, err = m.phase_errors(REF, fb, with_times=True)
    np.testing.assert_array_equal(times, np.delete(REF, 7))
    np.testing.assert_allclose(err, 13 * PS, atol=1e-18)


def test_phase_errors_all_skipped_raises():
    with pytest.raises(ValueError):
        m.phase_errors(REF, [REF[-1] + 5 * T_REF])


@pytest.mark.parametrize("errors", [[1.0, -5.0], [-5.0, 1.0]])
def test_last_cycles_max_abs_both_orders(errors):
    assert m.last_cycles_max_abs(errors, n=2) == 5.0


def test_last_cycles_max_abs_looks_at_the_last_n_only():
    assert m.last_cycles_max_abs([100.0, 1.0, -2.0, 3.0], n=3) == 3.0


def test_last_cycles_max_abs_needs_n():
    with pytest.raises(ValueError):
        m.last_cycles_max_abs([1.0, 2.0], n=10)


# --- count_error --------------------------------------------------------------------------------

def divider(counts, t_vco=200 * PS, delay=30 * PS):
    """VCO rising edges every t_vco; a feedback edge `delay` after every counts[k]-th VCO edge."""
    total = sum(counts) + 5
    vco = np.arange(total) * t_vco
    idx = np.cumsum([0] + list(counts))
    return vco, vco[idx] + delay


def test_count_error_exact_divider_is_zero():
    vco, fb = divider([16] * 8)
    assert m.count_error(vco, fb, 16) == 0


def test_count_error_one_period_of_n_plus_1():
    vco, fb = divider([16] * 4 + [17] + [16] * 3)
    assert m.count_error(vco, fb, 16) == 1


@pytest.mark.parametrize("counts", [[16, 17, 16, 14, 16, 16], [16, 14, 16, 17, 16, 16]])
def test_count_error_worst_in_both_orders(counts):
    vco, fb = divider([16, 16] + counts)
    assert m.count_error(vco, fb, 16) == 2


def test_count_error_skips_the_start():
    vco, fb = divider([3, 9] + [16] * 6)
    assert m.count_error(vco, fb, 16, skip=2) == 0
    assert m.count_error(vco, fb, 16, skip=0) == 13


def test_count_error_needs_an_interval_and_vco_edges_from_the_start():
    vco, fb = divider([16] * 3)
    with pytest.raises(ValueError):
        m.count_error(vco, fb, 16, skip=3)
    with pytest.raises(ValueError):
        m.count_error(vco[vco > fb[3]], fb, 16)


# --- mean_power ---------------------------------------------------------------------------------

def test_mean_power_sign_and_value():
    t = np.linspace(0, 1 * NS, 11) ** 1 * 1.0
    i = np.full(t.size, -2e-3)                      # a supply delivering 2 mA reads -2 mA
    assert m.mean_power(t, i, 0.7, 0, 1 * NS) == pytest.approx(1.4e-3, rel=1e-12)
    assert m.mean_power(t, -i, 0.7, 0, 1 * NS) == pytest.approx(-1.4e-3, rel=1e-12)


def test_mean_power_time_weighted_on_non_uniform_steps():
    # 1 mA for the first half on 1001 samples, 0 for the second half on 2: the sample mean would
    # read about 1 mA; the time-weighted mean is 0.5 mA.
    t = np.concatenate([np.linspace(0, 0.5 * NS, 1001), [0.5 * NS + 1e-18, 1 * NS]])
    i = np.concatenate([np.full(1001, -1e-3), [0.0, 0.0]])
    assert m.mean_power(t, i, 0.7, 0, 1 * NS) == pytest.approx(0.35e-3, rel=1e-6)


def test_mean_power_window_interpolates_its_ends():
    t = np.array([0.0, 1 * NS])
    i = np.array([0.0, -2e-3])                      # a ramp: mean over [0.25, 0.75] ns is -1 mA
    assert m.mean_power(t, i, 1.0, 0.25 * NS, 0.75 * NS) == pytest.approx(1e-3, rel=1e-12)


def test_mean_power_window_outside_run():
    with pytest.raises(ValueError):
        m.mean_power([0, 1e-9], [-1e-3, -1e-3], 0.7, 0, 2e-9)


# --- agreement_pct, worst, statistics -----------------------------------------------------------

def test_agreement_pct_known():
    ref = np.array([10, -20, 5]) * PS
    assert m.agreement_pct(np.array([10, -18, 5]) * PS, ref) == pytest.approx(10.0)
    assert m.agreement_pct(ref, ref) == 0.0


@pytest.mark.parametrize("model", [[11.0, 15.0], [15.0, 11.0]])
def test_agreement_pct_worst_in_both_orders(model):
    # differences 1 and 5 (either order) against a peak of 20: 25%.
    ref = [10.0, 20.0] if model[0] == 11.0 else [20.0, 10.0]
    assert m.agreement_pct(model, ref) == pytest.approx(25.0)


def test_agreement_pct_refuses_zero_reference():
    with pytest.raises(ValueError):
        m.agreement_pct([1.0, 2.0], [0.0, 0.0])


@pytest.mark.parametrize("model, ref", [
    ([10.0, 20.0], [10.0, 20.0, 5.0]),      # the reference is longer
    ([10.0, 20.0, 5.0], [10.0, 20.0]),      # the model is longer
])
def test_agreement_pct_refuses_lists_of_unequal_length(model, ref):
    # Unequal lists are an error, never cut to the shorter: here the cut would read 0%, while the
    # missing cycle could hold the worst difference.
    with pytest.raises(ValueError, match=f"model has {len(model)} cycles, reference {len(ref)}"):
        m.agreement_pct(model, ref)


@pytest.mark.parametrize("values", [[1.0, -5.0], [-5.0, 1.0]])
def test_worst_both_orders(values):
    assert m.worst(values, "max") == 1.0
    assert m.worst(values, "min") == -5.0
    assert m.worst(values, "absmax") == 5.0


def test_worst_bad_kind():
    with pytest.raises(ValueError):
        m.worst([1.0], "mean")


@pytest.mark.parametrize("sign", [1, -1])
def test_abs_mean_plus_k_sigma(sign):
    v = sign * np.array([1.0, 2.0, 3.0, 4.0, 5.0])      # mean 3, sample sigma sqrt(2.5)
    assert m.abs_mean_plus_k_sigma(v) == pytest.approx(3 + 3 * math.sqrt(2.5))


# --- oscillator and pump helpers ------------------------------------------------------------------

def test_overlap_pct_band_step_example():
    # Bands of +-12% about centres 1 and 1.157: they overlap by 10% of the upper band's bottom.
    assert m.overlap_pct(1.12, 0.88 * 1.157) == pytest.approx(10.0, abs=0.01)
    assert m.overlap_pct(1.0, 1.1) == pytest.approx(-100 / 11)            # a gap is negative


def test_tone_amplitude_picks_the_fundamental():
    f = 312.5e6
    t = np.sort(np.random.default_rng(7).uniform(0, 4 / f, 20000))
    t = np.concatenate([[0.0], t, [4 / f]])
    v = 0.3 + 2e-3 * np.sin(2 * math.pi * f * t + 0.4) + 5e-3 * np.sin(2 * math.pi * 3 * f * t)
    assert m.tone_amplitude(t, v, f, 0, 4 / f) == pytest.approx(2e-3, rel=1e-3)


def test_spur_dbc_narrowband_fm():
    # beta = 2 GHz/V * 0.1 mV / 312.5 MHz = 6.4e-4; sideband 20 log10(3.2e-4) = -69.90 dBc.
    assert m.spur_dbc(2e9, 1e-4, 312.5e6) == pytest.approx(20 * math.log10(3.2e-4))
    assert m.spur_dbc(2e9, 1e-4, 312.5e6) == pytest.approx(-69.897, abs=1e-3)


def test_settle_time_first_order():
    tau = 100 * NS
    t = np.linspace(0, 1e-6, 100001)
    v = 0.325 * (1 - np.exp(-t / tau))
    # within 1% of the final value from tau * ln(100) on
    assert m.settle_time(t, v, 0.325, 0.01 * 0.325) == pytest.approx(tau * math.log(100), rel=1e-4)
    with pytest.raises(ValueError):
        m.settle_time(t[:1000], v[:1000], 0.325, 1e-3)   # still outside at the end


# --- missing or garbled input must raise ----------------------------------------------------------

T3 = [0.0, 1e-9, 2e-9, 3e-9]
V3 = [0.0, 1.0, 0.0, 1.0]
NAN = [0.0, float("nan"), 0.0, 1.0]
BACK = [0.0, 2e-9, 1e-9, 3e-9]

GARBLED = {
    "crossings empty": lambda: m.crossings([], [], 0.5),
    "crossings mismatched": lambda: m.crossings(T3, V3[:3], 0.5),
    "crossings nan": lambda: m.crossings(T3, NAN, 0.5),
    "crossings unsorted time": lambda: m.crossings(BACK, V3, 0.5),
    "crossings nan level": lambda: m.crossings(T3, V3, float("nan")),
    "crossings none": lambda: m.crossings(None, V3, 0.5),
    "crossings text": lambda: m.crossings(T3, ["0", "x", "0", "1"], 0.5),
    "crossings 2-D": lambda: m.crossings([T3, T3], [V3, V3], 0.5),
    "frequency unsorted": lambda: m.frequency(BACK, V3, 0.5),
    "frequency empty": lambda: m.frequency([], [], 0.5),
    "periods nan": lambda: m.periods(T3, NAN, 0.5),
    "duty mismatched": lambda: m.duty(T3, V3[:2], 0.5),
    "min_pulse unsorted": lambda: m.min_pulse(BACK, V3, 0.5),
    "phase_errors empty fb": lambda: m.phase_errors(REF, []),
    "phase_errors empty ref": lambda: m.phase_errors([], REF),
    "phase_errors unsorted ref": lambda: m.phase_errors(REF[::-1], REF),
    "phase_errors nan": lambda: m.phase_errors(REF, np.append(REF[:-1], np.nan)),
    "last_cycles empty": lambda: m.last_cycles_max_abs([], n=1),
    "last_cycles nan": lambda: m.last_cycles_max_abs([1.0, float("nan")], n=2),
    "count_error empty vco": lambda: m.count_error([], REF, 16),
    "count_error unsorted fb": lambda: m.count_error(REF, REF[::-1], 16),
    "count_error bad n": lambda: m.count_error(REF, REF, 0),
    "mean_power mismatched": lambda: m.mean_power(T3, V3[:3], 0.7, 0, 3e-9),
    "mean_power nan current": lambda: m.mean_power(T3, NAN, 0.7, 0, 3e-9),
    "mean_power unsorted": lambda: m.mean_power(BACK, V3, 0.7, 0, 3e-9),
    "mean_power empty window": lambda: m.mean_power(T3, V3, 0.7, 2e-9, 1e-9),
    "mean_power bad vdd": lambda: m.mean_power(T3, V3, 0.0, 0, 3e-9),
    "agreement empty": lambda: m.agreement_pct([], []),
    "agreement nan": lambda: m.agreement_pct([1.0, float("nan")], [1.0, 2.0]),
    "worst empty": lambda: m.worst([]),
    "worst nan": lambda: m.worst([1.0, float("nan")]),
    "k sigma one sample": lambda: m.abs_mean_plus_k_sigma([1.0]),
    "overlap zero": lambda: m.overlap_pct(1.0, 0.0),
    "tone unsorted": lambda: m.tone_amplitude(BACK, V3, 1e9, 0, 3e-9),
    "spur zero ripple": lambda: m.spur_dbc(2e9, 0.0, 312.5e6),
    "settle empty": lambda: m.settle_time([], [], 0.3, 1e-3),
}


@pytest.mark.parametrize("call", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_input_raises(call):
    with pytest.raises(ValueError):
        call()
