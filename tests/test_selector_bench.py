"""Known-answer tests of the selector bench's measurement"""

import importlib.util
import pathlib
import re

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


# --- handover: finished or not, and the shorter of the two outputs -------------------------------

TH = np.arange(0.0, sel.T_SEL0 + 2 * sel.T_SLOT + 0.1 * NS, 0.2 * PS)


def enables(ref_high_until=None, vco_high_from=None, ref_high_from=None, vco_high_until=None):
    """en_ref and en_vco as 0/VDD steps at the given times (None: no step)."""
    en_r = np.full_like(TH, VDD)
    en_v = np.zeros_like(TH)
    if ref_high_until is not None:
        en_r[TH >= ref_high_until] = 0.0
    if ref_high_from is not None:
        en_r[TH >= ref_high_from] = VDD
    if vco_high_from is not None:
        en_v[TH >= vco_high_from] = VDD
    if vco_high_until is not None:
        en_v[TH >= vco_high_until] = 0.0
    return en_r, en_v


def outputs(cut_near, width, on="v(out)"):
    """Both outputs a 200 ps clock; in one of them the high pulse that starts nearest cut_near is cut
    to `width`, as a late enable would cut it."""
    base = clock(200 * PS, TH)
    w = {"v(selout)": base.copy(), "v(out)": base.copy()}
    start = round(cut_near / (200 * PS)) * 200 * PS
    w[on][(TH >= start + width) & (TH < start + 101 * PS)] = 0.0
    return w


SLOT0 = sel.T_SEL0                      # handover 0: bypass->VCO
SLOT1 = sel.T_SEL0 + sel.T_SLOT         # handover 1: VCO->bypass


@pytest.mark.parametrize("on", ["v(out)", "v(selout)"])
def test_finished_handover_prints_the_shorter_pulse_of_either_output(on):
    w = outputs(SLOT0 + 3 * NS, 40 * PS, on)
    w["v(xsel.en_ref)"], w["v(xsel.en_vco)"] = enables(ref_high_until=SLOT0 + 2 * NS, vco_high_from=SLOT0 + 3 * NS)
    p, p_sel, p_out, done, _ = sel.handover(TH, w, VDD, 0)
    assert done and p == pytest.approx(40.0, abs=0.5)
    longer = p_sel if on == "v(out)" else p_out
    assert longer == pytest.approx(100 * PS, abs=0.5 * PS)


@pytest.mark.parametrize("vco_from", [None, SLOT0 + sel.T_SLOT - 1 * PS])
def test_unfinished_bypass_to_vco_prints_zero(vco_from):
    # en_vco never rises, or rises after the judging point 2 ps before the slot's end
    w = outputs(SLOT0 + 3 * NS, 40 * PS)
    w["v(xsel.en_ref)"], w["v(xsel.en_vco)"] = enables(ref_high_until=SLOT0 + 2 * NS, vco_high_from=vco_from)
    p, _, p_out, done, _ = sel.handover(TH, w, VDD, 0)
    assert not done and p == 0.0
    assert p_out == pytest.approx(40 * PS, abs=0.5 * PS)


def test_both_enables_high_is_not_finished():
    w = outputs(SLOT0 + 3 * NS, 40 * PS)
    w["v(xsel.en_ref)"], w["v(xsel.en_vco)"] = enables(vco_high_from=SLOT0 + 3 * NS)
    p, _, _, done, _ = sel.handover(TH, w, VDD, 0)
    assert not done and p == 0.0


def test_vco_to_bypass_finished_and_unfinished():
    w = outputs(SLOT1 + 3 * NS, 60 * PS)
    # handover 0 done, then back: en_vco falls and en_ref rises inside slot 1
    w["v(xsel.en_ref)"], w["v(xsel.en_vco)"] = enables(
        ref_high_until=SLOT0 + 2 * NS, vco_high_from=SLOT0 + 3 * NS,
        vco_high_until=SLOT1 + 2 * NS, ref_high_from=SLOT1 + 3 * NS)
    p, _, _, done, _ = sel.handover(TH, w, VDD, 1)
    assert done and p == pytest.approx(60.0, abs=0.5)
    w["v(xsel.en_ref)"], w["v(xsel.en_vco)"] = enables(
        ref_high_until=SLOT0 + 2 * NS, vco_high_from=SLOT0 + 3 * NS, vco_high_until=SLOT1 + 2 * NS)
    p, _, _, done, _ = sel.handover(TH, w, VDD, 1)
    assert not done and p == 0.0


def test_run_that_ends_inside_the_slot_raises():
    w = outputs(SLOT0 + 3 * NS, 40 * PS)
    w["v(xsel.en_ref)"], w["v(xsel.en_vco)"] = enables(ref_high_until=SLOT0 + 2 * NS, vco_high_from=SLOT0 + 3 * NS)
    cut = TH < SLOT1 - 1 * NS
    with pytest.raises(SimError, match="before handover 0"):
        sel.handover(TH[cut], {k: v[cut] for k, v in w.items()}, VDD, 0)


# --- the deck and its case ----------------------------------------------------------------------

def test_case_defines_every_parameter_of_the_deck():
    deck = sel.DECK.read_text()
    assert deck.splitlines()[1] == ".include case.inc"
    text = sel.case("h.spice", "n.spice")
    assert text.startswith(".include h.spice\n.include n.spice\n")
    defined = set(re.findall(r"(\w+)=", text)) | {"vdd"}          # vdd comes from the corner's header
    used = set(re.findall(r"[a-z_]\w*", " ".join(re.findall(r"\{([^}]*)\}", deck)))) - {"vdd"}
    assert used and used <= defined, used - defined


def test_case_carries_the_bench_timing():
    values = dict(re.findall(r"(\w+)=(\S+)", sel.case("h.spice", "n.spice")))
    assert float(values["tref"]) == pytest.approx(3.207e-9)
    assert float(values["tck"]) == pytest.approx(200e-12)
    assert float(values["tslot"]) == pytest.approx(7.325e-9)
    assert int(values["nhand"]) == 8 and int(values["nhand"]) % 2 == 0    # the pulse source gives nhand/2
    assert float(values["tmax"]) == pytest.approx(3e-12)


def test_slots_meet_every_ck_phase_and_hold_a_handover():
    phases = sorted(round((k * sel.T_SLOT / sel.T_CK) % 1.0, 6) for k in range(sel.N_HAND))
    assert phases == pytest.approx([k / sel.N_HAND for k in range(sel.N_HAND)])
    assert sel.T_SLOT > 2 * sel.T_REF + 2 * sel.T_CK + 0.3e-9


def _enables(t_vco_on, t_ref_on, ref_off=3.5 * NS):
    """en_vco high from t_vco_on to just after handover 1's select edge, en_ref high from t_ref_on to
    ref_off after handover 2's."""
    t = np.linspace(0.0, sel.T_SEL0 + 4 * sel.T_SLOT, 40001)
    b1 = sel.T_SEL0 + sel.T_SLOT
    en_vco = np.where((t >= t_vco_on) & (t < b1 + 0.3 * NS), VDD, 0.0)
    en_vco = np.where(t >= sel.T_SEL0 + 2 * sel.T_SLOT + 4 * NS, VDD, en_vco)
    en_ref = np.where((t < sel.T_SEL0 + 6 * NS) | ((t >= t_ref_on) & (t < sel.T_SEL0 + 2 * sel.T_SLOT + ref_off)),
                      VDD, 0.0)
    return t, {"v(xsel.en_vco)": en_vco, "v(xsel.en_ref)": en_ref}


def test_power_windows_sit_in_settled_states():
    t_on = sel.T_SEL0 + sel.T_SLOT + 5.0 * NS
    t, w = _enables(sel.T_SEL0 + 6.5 * NS, t_on)
    a, b = sel.power_window(t, w, VDD, "vco")
    assert b == pytest.approx(sel.T_SEL0 + 3 * sel.T_SLOT) and b - a == pytest.approx(4 * sel.T_CK)
    a, b = sel.power_window(t, w, VDD, "bypass")
    assert a > t_on and a - t_on < sel.T_REF and b - a == pytest.approx(sel.T_REF)
    assert (a - sel.T_REF0) / sel.T_REF == pytest.approx(round((a - sel.T_REF0) / sel.T_REF))


def test_power_window_outside_a_settled_state_fails():
    t, w = _enables(sel.T_SEL0 + 6.5 * NS, sel.T_SEL0 + sel.T_SLOT + 5.0 * NS)
    w["v(xsel.en_vco)"][(t > sel.T_SEL0 + 3 * sel.T_SLOT - 0.5 * NS) & (t < sel.T_SEL0 + 3 * sel.T_SLOT - 0.4 * NS)] = 0.0
    with pytest.raises(SimError):
        sel.power_window(t, w, VDD, "vco")
    t, w = _enables(sel.T_SEL0 + 6.5 * NS, sel.T_SEL0 + sel.T_SLOT + 5.0 * NS, ref_off=2.5 * NS)
    with pytest.raises(SimError):
        sel.power_window(t, w, VDD, "bypass")
    t, w = _enables(sel.T_SEL0 + 6.5 * NS, 1.0)
    with pytest.raises(SimError):
        sel.power_window(t, w, VDD, "bypass")
