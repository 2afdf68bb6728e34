"""Akerin waveform measurements, in SI units"""

import numpy as np

__all__ = [
    "crossings", "frequency", "periods", "duty", "min_pulse",
    "phase_errors", "last_cycles_max_abs", "count_error",
    "mean_power", "agreement_pct", "worst", "abs_mean_plus_k_sigma",
    "overlap_pct", "tone_amplitude", "spur_dbc", "settle_time",
]


# input checks
# Every measurement raises ValueError on garbled input or too little signal, and never returns a zero
# or an empty answer in its place.

def _vector(x, name, min_len=1):
    """x as a finite 1-D float array of at least min_len entries, or ValueError."""
    if x is None:
        raise ValueError(f"{name} is missing")
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as e:
        raise ValueError(f"{name} is not numeric: {e}") from None
    if a.ndim != 1:
        raise ValueError(f"{name} must be 1-D, has shape {a.shape}")
    if a.size < min_len:
        raise ValueError(f"{name} has {a.size} entries, needs at least {min_len}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name} holds a non-finite value")
    return a


def _scalar(x, name):
    """x as a finite float, or ValueError."""
    if x is None:
        raise ValueError(f"{name} is missing")
    try:
        f = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {x!r}") from None
    if not np.isfinite(f):
        raise ValueError(f"{name} is not finite: {f}")
    return f


def _waveform(t, v):
    """(t, v) checked: equal lengths, at least 2 samples, finite, time non-decreasing.

    ngspice can repeat a time point at a breakpoint; time going backwards is garbled input.
    """
    t = _vector(t, "t", 2)
    v = _vector(v, "v", 2)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} samples but v has {v.size}")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not sorted (it goes backwards)")
    if t[-1] <= t[0]:
        raise ValueError("time span is zero")
    return t, v


def _edges(e, name, min_len=1):
    """An edge list checked: finite, 1-D, strictly ascending."""
    e = _vector(e, name, min_len)
    if np.any(np.diff(e) <= 0):
        raise ValueError(f"{name} is not strictly ascending")
    return e


# edges, frequency, duty, pulses

def crossings(t, v, level, edge="rise"):
    """Times (s) at which v crosses level, rising ("rise") or falling ("fall").

    A sample is high when v >= level. A rising crossing lies between a low sample and the next high
    one, so rising and falling crossings alternate, and its time is interpolated linearly between the
    two. Returns an ascending array, empty when the waveform never crosses that way.
    """
    t, v = _waveform(t, v)
    level = _scalar(level, "level")
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    hi = v >= level
    if edge == "rise":
        k = np.nonzero(~hi[:-1] & hi[1:])[0]
    else:
        k = np.nonzero(hi[:-1] & ~hi[1:])[0]
    v0, v1, t0, t1 = v[k], v[k + 1], t[k], t[k + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, t0=None, t1=None):
    """Mean frequency (Hz) from the rising crossings in [t0, t1] (whole run when None).

    f = (number of rising crossings - 1) / (last - first): needs at least 2 crossings in the window.
    """
    e = crossings(t, v, level, "rise")
    lo = -np.inf if t0 is None else _scalar(t0, "t0")
    hi = np.inf if t1 is None else _scalar(t1, "t1")
    if hi <= lo:
        raise ValueError(f"window [{t0}, {t1}] is empty")
    e = e[(e >= lo) & (e <= hi)]
    if e.size < 2:
        raise ValueError(f"{e.size} rising crossing(s) in the window; frequency needs at least 2")
    return (e.size - 1) / (e[-1] - e[0])


def periods(t, v, level):
    """Periods (s) between adjacent rising crossings; needs at least 2 crossings."""
    e = crossings(t, v, level, "rise")
    if e.size < 2:
        raise ValueError(f"{e.size} rising crossing(s); a period needs 2")
    return np.diff(e)


def duty(t, v, level):
    """Duty cycle in percent: high time / period, averaged over every whole period.

    A whole period runs from a rising crossing to the next; its high time is from that rising
    crossing to the falling crossing inside it. Needs at least one whole period.
    """
    r = crossings(t, v, level, "rise")
    f = crossings(t, v, level, "fall")
    if r.size < 2:
        raise ValueError(f"{r.size} rising crossing(s); duty needs a whole period")
    # Crossings alternate, so the first fall after each rise (but the last) lies inside its period.
    j = np.searchsorted(f, r[:-1], side="left")
    if np.any(j >= f.size) or np.any(f[np.minimum(j, f.size - 1)] >= r[1:]):
        raise ValueError("a period holds no falling crossing")
    high = f[j] - r[:-1]
    return 100.0 * float(np.mean(high / np.diff(r)))


def min_pulse(t, v, level):
    """Shortest high or low pulse (s): the least time between adjacent crossings of either kind.

    The partial pulses before the first and after the last crossing are not pulses. Needs at
    least 2 crossings.
    """
    e = np.sort(np.concatenate([crossings(t, v, level, "rise"), crossings(t, v, level, "fall")]))
    if e.size < 2:
        raise ValueError(f"{e.size} crossing(s); a pulse needs 2")
    return float(np.min(np.diff(e)))


# loop figures

def phase_errors(ref_edges, fb_edges, with_times=False):
    """Phase error (s) of each reference edge: nearest feedback edge minus the reference edge.

    Positive = feedback late. A reference edge with no feedback edge within half a reference
    period (the median spacing of the reference edges) is skipped. Needs at least 2 reference
    edges and 1 feedback edge, and raises when every reference edge is skipped.
    Returns the errors, or (kept reference edge times, errors) with with_times=True.
    """
    ref = _edges(ref_edges, "ref_edges", 2)
    fb = _edges(fb_edges, "fb_edges", 1)
    half = 0.5 * float(np.median(np.diff(ref)))
    j = np.searchsorted(fb, ref)
    before = fb[np.clip(j - 1, 0, fb.size - 1)] - ref
    after = fb[np.clip(j, 0, fb.size - 1)] - ref
    err = np.where(np.abs(before) <= np.abs(after), before, after)
    keep = np.abs(err) <= half
    if not np.any(keep):
        raise ValueError("no reference edge has a feedback edge within half a reference period")
    return (ref[keep], err[keep]) if with_times else err[keep]


def last_cycles_max_abs(errors, n=10):
    """Largest |error| over the last n entries (same unit as errors); needs at least n entries."""
    e = _vector(errors, "errors", 1)
    n = int(n)
    if n < 1:
        raise ValueError(f"n must be at least 1, is {n}")
    if e.size < n:
        raise ValueError(f"{e.size} errors, fewer than the last {n} asked for")
    return float(np.max(np.abs(e[-n:])))


def count_error(vco_edges, fb_edges, n, skip=2):
    """Largest |count - n| (an integer), count = VCO rising edges between adjacent fb rising edges.

    The first `skip` feedback edges are dropped (the divider's start). A VCO edge at time e counts in
    the interval fb[k] <= e < fb[k+1], so no edge is counted twice. The VCO edges must start before
    the first kept feedback edge; needs at least one whole interval after the skip.
    """
    vco = _edges(vco_edges, "vco_edges", 1)
    fb = _edges(fb_edges, "fb_edges", 1)
    n, skip = int(n), int(skip)
    if n < 1 or skip < 0:
        raise ValueError(f"need n >= 1 and skip >= 0, have n={n}, skip={skip}")
    fb = fb[skip:]
    if fb.size < 2:
        raise ValueError(f"{fb.size} feedback edge(s) after skipping {skip}; need 2")
    if vco[0] >= fb[0]:
        raise ValueError("the VCO edges start after the first kept feedback edge")
    counts = np.diff(np.searchsorted(vco, fb, side="left"))
    return int(np.max(np.abs(counts - n)))


def mean_power(t, i_supply, vdd, t0, t1):
    """Mean power (W) that a supply delivers over [t0, t1]: P = -vdd * mean(i_supply).

    i_supply is the branch current of an ngspice voltage source (positive into its + terminal, so a
    supply that delivers power reads negative and gives positive P). The mean is time-weighted by
    the trapezoid rule on the (non-uniform) steps, with the ends interpolated at t0 and t1.
    """
    t, i = _waveform(t, i_supply)
    vdd = _scalar(vdd, "vdd")
    a, b = _scalar(t0, "t0"), _scalar(t1, "t1")
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, is {vdd}")
    if not (t[0] <= a < b <= t[-1]):
        raise ValueError(f"window [{a}, {b}] is not inside the run [{t[0]}, {t[-1]}]")
    inner = (t > a) & (t < b)
    tt = np.concatenate([[a], t[inner], [b]])
    ii = np.concatenate([[np.interp(a, t, i)], i[inner], [np.interp(b, t, i)]])
    charge = float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)))
    return -vdd * charge / (b - a)


def agreement_pct(err_model, err_ref):
    """Disagreement in percent: 100 * max |model - ref| / max |ref|, cycle by cycle.

    Both lists hold the same cycles in the same order (same length, else ValueError); ref is the
    transistor run, whose peak |ref| must be non-zero. 0 is perfect agreement.
    """
    m = _vector(err_model, "err_model", 1)
    r = _vector(err_ref, "err_ref", 1)
    if m.size != r.size:
        raise ValueError(f"model has {m.size} cycles, reference {r.size}")
    peak = float(np.max(np.abs(r)))
    if peak == 0:
        raise ValueError("reference peak is zero")
    return 100.0 * float(np.max(np.abs(m - r))) / peak


# worst cases and statistics

def worst(values, kind="max"):
    """The worst of values: the largest ("max"), the smallest ("min") or the largest |value| ("absmax")."""
    a = _vector(values, "values", 1)
    if kind == "max":
        return float(np.max(a))
    if kind == "min":
        return float(np.min(a))
    if kind == "absmax":
        return float(np.max(np.abs(a)))
    raise ValueError(f"kind must be 'max', 'min' or 'absmax', not {kind!r}")


def abs_mean_plus_k_sigma(values, k=3.0):
    """|mean| + k * sigma of samples (same unit), sigma the sample deviation (ddof = 1); needs 2."""
    a = _vector(values, "values", 2)
    k = _scalar(k, "k")
    return abs(float(np.mean(a))) + k * float(np.std(a, ddof=1))


# oscillator and pump

def overlap_pct(f_high_lower, f_low_upper):
    """Overlap of two adjacent bands in percent, relative to the upper band's lowest frequency.

    100 * (f_high of the lower band - f_low of the upper band) / f_low of the upper band; negative
    is a gap. Bands of +-12% about their centres that overlap by 10% are a step of 15.7%.
    """
    hi = _scalar(f_high_lower, "f_high_lower")
    lo = _scalar(f_low_upper, "f_low_upper")
    if lo <= 0 or hi <= 0:
        raise ValueError("frequencies must be positive")
    return 100.0 * (hi - lo) / lo


def tone_amplitude(t, v, f, t0, t1):
    """Peak amplitude (same unit as v) of the component of v at frequency f (Hz) over [t0, t1].

    A = 2 * |integral v(t) exp(-j 2 pi f t) dt| / (t1 - t0), trapezoid rule on the given samples, ends
    interpolated. [t0, t1] should hold a whole number of periods of f (else leakage; not checked).
    """
    t, v = _waveform(t, v)
    f = _scalar(f, "f")
    a, b = _scalar(t0, "t0"), _scalar(t1, "t1")
    if f <= 0:
        raise ValueError(f"f must be positive, is {f}")
    if not (t[0] <= a < b <= t[-1]):
        raise ValueError(f"window [{a}, {b}] is not inside the run [{t[0]}, {t[-1]}]")
    inner = (t > a) & (t < b)
    tt = np.concatenate([[a], t[inner], [b]])
    vv = np.concatenate([[np.interp(a, t, v)], v[inner], [np.interp(b, t, v)]])
    y = vv * np.exp(-2j * np.pi * f * tt)
    c = np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(tt))
    return 2.0 * float(np.abs(c)) / (b - a)


def spur_dbc(kvco, ripple_amplitude, f_ref):
    """Reference spur (dBc) from a sinusoidal control ripple, narrow-band FM.

    beta = kvco * A / f_ref (kvco in Hz/V, A the ripple's peak amplitude in V at f_ref in Hz);
    each sideband is 20 log10(beta / 2) dBc below the carrier (valid for beta << 1).
    """
    k = abs(_scalar(kvco, "kvco"))
    a = abs(_scalar(ripple_amplitude, "ripple_amplitude"))
    fr = _scalar(f_ref, "f_ref")
    if fr <= 0 or k == 0 or a == 0:
        raise ValueError("kvco, ripple_amplitude and f_ref must be non-zero (f_ref positive)")
    return 20.0 * float(np.log10(k * a / fr / 2.0))


def settle_time(t, v, final, tol):
    """First time (s) after which |v - final| stays within tol to the end of the run.

    Interpolated at the last crossing of the tolerance band. Raises when the run ends outside
    the band. Returns t[0] when v is within the band throughout.
    """
    t, v = _waveform(t, v)
    final = _scalar(final, "final")
    tol = _scalar(tol, "tol")
    if tol <= 0:
        raise ValueError(f"tol must be positive, is {tol}")
    d = np.abs(v - final)
    out = np.nonzero(d > tol)[0]
    if out.size == 0:
        return float(t[0])
    k = out[-1]
    if k == d.size - 1:
        raise ValueError("the run ends outside the tolerance band")
    # d falls from above tol at k to within tol at k + 1.
    return float(t[k] + (d[k] - tol) * (t[k + 1] - t[k]) / (d[k] - d[k + 1]))
