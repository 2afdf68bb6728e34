"""Known-answer tests of the selector bench's pulse measurement (benches/selector.py: pulses, runts,
slot_min_pulse), on synthetic waveforms: tight enough to catch a factor of 2, a missed runt or a pulse
taken from the wrong slot; the shortest is picked with unequal pulses in both orders; missing or
garbled input must raise."""

import importlib.util
import pathlib

import numpy as np
import pytest

from akerin.spice import SimError

_PATH = pathlib.Path(__file__).resolve().parents[1] / "benches" / "selector.py"
_spec = importlib.util.spec_from_file_location("selector_bench", _PATH)
sel = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sel)

PS = 1e-12
NS = 1e-9
VDD = 0.7
T = np.linspace(0.0, 10 * NS, 200001)      # 50 fs grid


def clock(period, t=T, high=None):
    """0/VDD square wave, high for `high` (default half) at the start of each period."""
    high = period / 2 if high is None else high
    return np.where((t % period) < high, VDD, 0.0)


def test_square_wave_gives_half_period():
    p, runt = sel.slot_min_pulse(T, clock(200 * PS), VDD, 0.0, 10 * NS)
    assert p == pytest.approx(100 * PS, abs=0.2 * PS)
    assert not runt


def test_unequal_high_and_low_pick_the_shorter_either_way():
    p, _ = sel.slot_min_pulse(T, clock(200 * PS, high=70 * PS), VDD, 0.0, 10 * NS)
    assert p == pytest.approx(70 * PS, abs=0.2 * PS)
    p, _ = sel.slot_min_pulse(T, clock(200 * PS, high=130 * PS), VDD, 0.0, 10 * NS)
    assert p == pytest.approx(70 * PS, abs=0.2 * PS)


def test_glitch_is_found_in_its_own_slot_only():
    v = clock(2 * NS)
    v[(T > 5.2 * NS) & (T < 5.23 * NS)] = VDD          # 30 ps high glitch in a low phase
    p, _ = sel.slot_min_pulse(T, v, VDD, 4 * NS, 6 * NS)
    assert p == pytest.approx(30 * PS, abs=0.2 * PS)
    p, _ = sel.slot_min_pulse(T, v, VDD, 0.0, 4 * NS)
    assert p == pytest.approx(1 * NS, abs=0.2 * PS)


def test_runt_bump_and_dip_count_as_pulses():
    v = clock(2 * NS)
    v[(T > 1.2 * NS) & (T < 1.25 * NS)] = 0.3            # 50 ps bump to 0.3 V: never crosses vdd/2
    p, runt = sel.slot_min_pulse(T, v, VDD, 0.0, 10 * NS)
    assert runt and p == pytest.approx(50 * PS, abs=0.2 * PS)
    v = clock(2 * NS)
    v[(T > 0.3 * NS) & (T < 0.34 * NS)] = 0.4            # 40 ps dip to 0.4 V in a high phase
    p, runt = sel.slot_min_pulse(T, v, VDD, 0.0, 10 * NS)
    assert runt and p == pytest.approx(40 * PS, abs=0.2 * PS)


def test_small_ripple_is_no_runt():
    v = clock(2 * NS)
    v[(T > 1.2 * NS) & (T < 1.25 * NS)] = 0.1            # below vdd/4: not a runt
    p, runt = sel.slot_min_pulse(T, v, VDD, 0.0, 10 * NS)
    assert not runt and p == pytest.approx(1 * NS, abs=0.2 * PS)


def test_slot_without_pulse_raises():
    with pytest.raises(SimError):
        sel.slot_min_pulse(T, np.zeros_like(T), VDD, 0.0, 10 * NS)


def test_garbled_input_raises():
    with pytest.raises(ValueError):
        sel.slot_min_pulse(T[:-1], clock(200 * PS), VDD, 0.0, 10 * NS)
    v = clock(200 * PS)
    v[100] = np.nan
    with pytest.raises(ValueError):
        sel.slot_min_pulse(T, v, VDD, 0.0, 10 * NS)
    with pytest.raises(ValueError):
        sel.slot_min_pulse(T[::-1], clock(200 * PS), VDD, 0.0, 10 * NS)
