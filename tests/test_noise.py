"""Known-answer and bad-input tests of the noise budget (akerin.noise)."""

import pathlib
import re

import numpy as np
import pytest

from akerin import noise, spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def white_sources(s0, f0=5e9):
    return {"f0": f0, "ring": {"white FM": {"white": s0, "flicker": 0.0}},
            "chain_f": np.array([1e3, 1e9]), "chain": {}}


def pump_loop(**over):
    loop = dict(ratio=16, fref=312.5e6, icp=16e-6, kvco=8e9, r=5e3, c1=20e-12, c2=0.67e-12,
                tau_vi=0.0, t_on=70e-12, temp_c=27.0, s_icp=1e-25, divider_jitter=0.1e-12)
    loop.update(over)
    return loop


def test_white_fm_first_order_loop():
    # S_phi,out = S0 / (f^2 + fc^2): the integral has a closed form
    s0, fc, f0 = 1e5, 1e6, 5e9
    res = noise.jitter(white_sources(s0), {"f0": f0, "open_loop": lambda f: fc / (1j * f)})
    var = s0 / fc * (np.arctan(noise.F_HI / fc) - np.arctan(noise.F_LO / fc))
    want = np.sqrt(var) / (2 * np.pi * f0) * 1e12
    assert res["shares_ps"]["white FM"] == pytest.approx(want, rel=0.2)
    assert res["shares_ps"]["white FM"] == pytest.approx(want, rel=0.01)


def test_white_fm_through_the_pump_loop():
    # with C2 and the delays gone the loop is the textbook second-order one:
    # integral of S0/f^2 |1/(1+G)|^2 over all f = S0 pi^2 / (2 zeta wn)
    s0 = 2.0e5
    loop = pump_loop(c2=1e-18, fref=1e15, icp=40e-6)
    wn = np.sqrt(loop["icp"] * loop["kvco"] / (loop["ratio"] * loop["c1"]))
    zeta = loop["icp"] * loop["kvco"] * loop["r"] / loop["ratio"] / (2 * wn)
    res = noise.jitter(white_sources(s0, 5e9), loop)
    want = np.sqrt(s0 * np.pi ** 2 / (2 * zeta * wn)) / (2 * np.pi * 5e9) * 1e12
    assert res["shares_ps"]["white FM"] == pytest.approx(want, rel=0.2)


def test_ring_noise_scales_with_frequency_squared():
    # sources measured at 5 GHz, budget at 3.75 GHz: the same jitter in seconds (S_phi ~ f0^2)
    loop = {"f0": 3.75e9, "open_loop": lambda f: 1e6 / (1j * f)}
    a = noise.jitter(white_sources(1e5, 5e9), loop)["shares_ps"]["white FM"]
    b = noise.jitter(white_sources(1e5, 3.75e9), loop)["shares_ps"]["white FM"]
    assert a == pytest.approx(b * 3.75 / 5.0, rel=1e-9)


def test_phase_noise_far_out_is_the_free_ring():
    s0 = 1e5
    res = noise.jitter(white_sources(s0), {"f0": 5e9, "open_loop": lambda f: 1e4 / (1j * f)})
    assert res["L_dbc"]["white FM"][-1] == pytest.approx(10 * np.log10(s0 / (2 * 1e8 ** 2)), abs=0.01)


def test_in_band_pump_and_divider():
    # far inside the loop the output follows N times the detector-referred noise
    loop = pump_loop(s_icp=1e-22)
    res = noise.jitter(white_sources(1e-9), loop)
    k = 0                                       # 10 kHz
    want_pump = loop["s_icp"] * (2 * np.pi / loop["icp"]) ** 2 * loop["ratio"] ** 2
    assert res["L_dbc"]["pump"][k] == pytest.approx(10 * np.log10(want_pump / 2), abs=0.3)
    s_div = (2 * np.pi * loop["fref"] * loop["divider_jitter"]) ** 2 / (loop["fref"] / 2)
    want_div = s_div * loop["ratio"] ** 2
    assert res["L_dbc"]["divider"][k] == pytest.approx(10 * np.log10(want_div / 2), abs=0.3)


def test_ring_terms():
    phase = np.arange(40) / 40
    psi = np.arange(20) / 20
    # h = cos: white adds <h^2> = 1/2, flicker averages to zero
    w, fl = noise.ring_terms(phase, np.cos(2 * np.pi * phase), psi, np.full(20, 4e-24), np.full(20, 1e-18))
    assert w == pytest.approx(5 * 0.5 * 4e-24 / (4 * np.pi ** 2), rel=0.01)
    assert fl == pytest.approx(0.0, abs=1e-3 * 5 * 1e-18 / (4 * np.pi ** 2))
    # h = 1 + cos: flicker sees the mean of h
    w, fl = noise.ring_terms(phase, 1 + np.cos(2 * np.pi * phase), psi, np.full(20, 4e-24), np.full(20, 1e-18))
    assert w == pytest.approx(5 * 1.5 * 4e-24 / (4 * np.pi ** 2), rel=0.01)
    assert fl == pytest.approx(5 * 1e-18 / (4 * np.pi ** 2), rel=0.01)


def test_isf_from_edges_known_shifts():
    period = 200e-12
    kicks = np.array([1.05e-9, 1.83e-9, 2.61e-9])
    d = np.array([-0.5e-12, 0.2e-12, -0.1e-12])        # unequal, both signs
    n = np.arange(20)
    e = 0.3e-12 + n * period
    for tk, dk in zip(kicks, d):
        e = e + np.where(e > tk, dk, 0.0)
    a, t, phase, dphi = noise.isf_from_edges(e, kicks, 190e-12)
    assert t == pytest.approx(period, rel=1e-9)
    assert dphi == pytest.approx(-2 * np.pi * d / period, rel=1e-6)
    assert phase == pytest.approx(np.mod((kicks - 0.3e-12) / period, 1.0), abs=1e-6)


def test_isf_from_edges_takes_up_a_slow_drift():
    # the period creeps by 1e-4 a cycle while three kicks of unequal size and sign land
    period = 200e-12
    kicks = np.array([1.05e-9, 2.45e-9, 3.93e-9])
    d = np.array([0.4e-12, -0.25e-12, 0.1e-12])
    n = np.arange(30)
    e = period * n * (1 - 1e-4 * n)
    for tk, dk in zip(kicks, d):
        e = e + np.where(e > tk, dk, 0.0)
    _, _, _, dphi = noise.isf_from_edges(e, kicks, period)
    assert -dphi * period / (2 * np.pi) == pytest.approx(d, abs=0.01e-12)


def test_isf_from_edges_rejects_a_ring_that_jumps():
    # a period that jumps by 1% away from any kick is not a steady ring
    period = 200e-12
    n = np.arange(30)
    e = period * n + np.where(n > 17, 2e-12 * (n - 17), 0.0)
    with pytest.raises(spice.SimError):
        noise.isf_from_edges(e, [1.05e-9, 2.45e-9], period)


def test_isf_from_edges_rejects_too_few():
    with pytest.raises(spice.SimError):
        noise.isf_from_edges(np.arange(4) * 2e-10, [1e-10], 2e-10)


def test_probe_of_the_real_vco():
    lines = noise.subckt((ROOT / "blocks" / "akerin_vco.sp").read_text(), "akerin_vco")
    text = noise.probe_vco(lines)
    head = text.splitlines()[0].split()
    assert head[1] == "akerin_vco_probe" and head[-6:] == ["r1", "r2", "r3", "r4", "r5", "pd"]
    devs = noise.devices(lines)
    assert "nda" in devs and "rdeg" in devs and "ns1a" in devs
    assert noise.group_of("ns3", noise.RING_GROUPS) == "ring starvers"
    assert noise.group_of("ni3", noise.RING_GROUPS) == "ring inverters"
    assert noise.group_of("n24", noise.RING_GROUPS) == "band switches"
    assert noise.chain_group("xvco", "nmvc") == "V-to-I pass and copy (Mvi, Mvc)"
    assert noise.chain_group("xvco", "nd") == "NMOS diode Nd"
    assert noise.chain_group("xbias", "npr") == "V/R reference (Npr, A1, R_u)"
    assert noise.chain_group("xbias", "npvc") == "I0 mirror (Npvc)"
    assert noise.chain_group("xbias", "nd") is None
    lines = noise.subckt((ROOT / "blocks" / "akerin_bias.sp").read_text(), "akerin_bias")
    named = {noise.chain_group("xbias", d) for d in noise.devices(lines)}
    assert {"V/R reference (Npr, A1, R_u)", "I0 mirror (Npvc)", "bias divider"} <= named
    with pytest.raises(spice.SimError):
        noise.subckt("* nothing\n", "akerin_vco")


def test_read_raw_known_and_garbled():
    r = noise.read_raw(CASES / "noise_ok.rawtxt")
    assert list(r["frequency"]) == [1e3, 1e4]
    assert r["onoise_n.xvco.nd"] == pytest.approx([2e-12, 1e-12])
    assert noise.noise_of(r, "xvco", "nd") == pytest.approx([2e-12, 1e-12])
    with pytest.raises(spice.SimError):
        noise.noise_of(r, "xvco", "nmp")
    for bad in ("noise_truncated.rawtxt", "noise_text.rawtxt", "missing.raw"):
        with pytest.raises(spice.SimError):
            noise.read_raw(CASES / bad)


@pytest.mark.parametrize("drop", ["icp", "kvco", "r", "ratio", "divider_jitter"])
def test_missing_loop_parameter_fails(drop):
    loop = pump_loop()
    del loop[drop]
    with pytest.raises(ValueError):
        noise.jitter(white_sources(1e5), loop)


@pytest.mark.parametrize("key,value", [("icp", -1e-6), ("c1", 0.0), ("kvco", float("nan")), ("r", "5k")])
def test_garbled_loop_parameter_fails(key, value):
    with pytest.raises(ValueError):
        noise.jitter(white_sources(1e5), pump_loop(**{key: value}))


def test_incomplete_sources_fail():
    src = white_sources(1e5)
    del src["ring"]
    with pytest.raises(ValueError):
        noise.jitter(src, pump_loop())


def synthetic_windows(a, b, order, copy=-0.8, f0=5e9, iu0=0.41, pd0=0.29):
    """Step windows of a ring with f = f0 + a v_iu + b v_pd, where pd follows iu_vco by copy (Nmp).

    order names the stepped windows as they come in time; each step starts from the base levels."""
    steps = {"iu": (1.1e-3, copy * 1.1e-3), "pd": (0.0, -2.3e-3)}
    windows = {"base": (f0, iu0, pd0)}
    for k in order:
        d_iu, d_pd = steps[k]
        windows[k] = (f0 + a * d_iu + b * d_pd, iu0 + d_iu, pd0 + d_pd)
    return windows


@pytest.mark.parametrize("order", [("iu", "pd"), ("pd", "iu")])
@pytest.mark.parametrize("a, b", [(31e9, -25.6e9), (-25.6e9, 31e9)])
def test_control_gains_each_against_the_base(a, b, order):
    gain = noise.control_gains(synthetic_windows(a, b, order))
    # the iu step carries pd with it, so its gain is the chain's: a + b x copy
    assert gain["dfdv_iu"] == pytest.approx(a - 0.8 * b, rel=1e-6)
    assert gain["dfdv_pd"] == pytest.approx(b, rel=1e-6)
    assert gain["zi_iu"] == pytest.approx(1.1e-3 / noise.INJECT_A, rel=1e-9)
    assert gain["dfdi_iu"] == pytest.approx((a - 0.8 * b) * 1.1e-3 / noise.INJECT_A, rel=1e-6)


def test_control_gains_garbled_or_unusable_fail():
    good = synthetic_windows(31e9, -25.6e9, ("iu", "pd"))
    for drop in ("base", "iu", "pd"):
        with pytest.raises(spice.SimError):
            noise.control_gains({k: v for k, v in good.items() if k != drop})
    with pytest.raises(spice.SimError):
        noise.control_gains(dict(good, pd=(float("nan"), 0.41, 0.2877)))
    with pytest.raises(spice.SimError):
        noise.control_gains(dict(good, iu=(5.01e9, 0.41)))
    # a step that moved its node by under 0.1 mV
    with pytest.raises(spice.SimError):
        noise.control_gains(dict(good, pd=(5.0e9, 0.41, 0.29005)))
    # iu_vco still held up by the iu step in the pd window
    f, iu, pd = good["pd"]
    with pytest.raises(spice.SimError):
        noise.control_gains(dict(good, pd=(f, iu + 0.5e-3, pd)))


def deck_params(deck, case):
    """Names the deck takes in braces that neither the case's .param lines nor the corner header (vdd)
    define."""
    defined = {"vdd"} | set(re.findall(r"(\w+)=", " ".join(ln for ln in case.splitlines()
                                                         if ln.startswith(".param"))))
    used = set(re.findall(r"[a-z_]\w*", " ".join(re.findall(r"\{([^}]*)\}", deck))))
    return used - defined


@pytest.mark.parametrize("deck", [noise.SETTLE_DECK, noise.RING_DECK, noise.POINT_DECK])
def test_bench_decks_read_their_case(deck):
    lines = deck.read_text().splitlines()
    assert lines[0].startswith("Akerin noise") and ".include case.inc" in lines[:6]
    assert lines[-1] == ".end" and "akerin_vco_probe" in deck.read_text()


def test_ring_case_hold_and_kicks():
    probe = noise.probe_vco(noise.subckt((ROOT / "blocks" / "akerin_vco.sp").read_text(), "akerin_vco"))
    state = {"vdd": 0.7, "xbias.gf": 0.4123, "r1": 0.1}
    case, kicks, win = noise.ring_case("h.sp", "n.sp", probe, 0.35, 5, 200e-12, state)
    assert deck_params(noise.RING_DECK.read_text(), case) == set()
    # the transient holds hold = 1 (the mirror-gate filter bypassed), the .noise points hold = 0
    assert "Rho   ens hold 1k" in noise.RING_DECK.read_text()
    assert "Rho   0 hold 1k" in noise.POINT_DECK.read_text()
    # band 5 = 101: bits 2 and 0 at vdd
    assert ".param vlock=0.35 bit0=1 bit1=0 bit2=1" in case
    assert case.index(".include h.sp") < case.index(".include n.sp") < case.index(".subckt akerin_vco_probe")
    # kicks: KICKS pulses of KICK_Q each, alternating in sign, all before the control steps
    pwl = next(ln for ln in case.splitlines() if ln.startswith("Ik "))
    vals = [float(x) for x in pwl[pwl.index("(") + 1:pwl.index(")")].split()]
    t, i = np.array(vals[0::2]), np.array(vals[1::2])
    peaks = i[np.abs(i) > 0]
    assert peaks.size == noise.KICKS
    assert np.all(np.sign(peaks[::2]) > 0) and np.all(np.sign(peaks[1::2]) < 0)
    assert abs(np.trapezoid(np.clip(i, 0, None), t)) == pytest.approx(noise.KICKS / 2 * noise.KICK_Q, rel=1e-6)
    assert max(kicks) < win["base"][0] < win["iu"][0] < win["pd"][0]
    assert "Iiu 0 iu_vco pwl(" in case and "Ipd 0 pd pwl(" in case
    tstop = float(re.search(r"tstop=(\S+)", case).group(1))
    assert tstop == pytest.approx(win["pd"][1] + 10e-12, rel=1e-6)


def test_inner_nodes_and_state_nodes():
    lines = ["* c", ".subckt blk a b", "N1 x a y 0 nmos_lvt l=20n nfin=1", "R1 y b 1k", "C1 x 0 1f", ".ends"]
    lines = noise.subckt("\n".join(lines) + "\n", "blk")
    assert noise.inner_nodes(lines) == ["x", "y"]
    with pytest.raises(spice.SimError):
        noise.inner_nodes([".subckt blk a", "X1 a b sub", ".ends"])
    vco = noise.subckt((ROOT / "blocks" / "akerin_vco.sp").read_text(), "akerin_vco")
    bias = noise.subckt((ROOT / "blocks" / "akerin_bias.sp").read_text(), "akerin_bias")
    nodes = noise.state_nodes(bias, vco)
    # the probe's own ports are top nodes, never xvco.r1
    assert "r1" in nodes and "xvco.r1" not in nodes and "xvco.g" in nodes and "xbias.gf" in nodes
    assert len(nodes) == len(set(nodes))


def test_settled_last_values_and_steady_nodes():
    t = np.linspace(0, 5e-9, 501)
    tab = {"time": t, "v(a)": 0.3 + 0.0 * t, "v(b)": 0.35 + 0.2 * np.sin(2 * np.pi * 5e9 * t),
           "v(c)": 0.5 - 0.1 * np.exp(-t / 1e-10)}
    state, steady = noise.settled(tab, ["a", "b", "c"])
    assert state["a"] == pytest.approx(0.3) and state["b"] == pytest.approx(tab["v(b)"][-1])
    assert set(steady) == {"a", "c"}
    with pytest.raises(spice.SimError):
        noise.settled({"time": t[:2], "v(a)": t[:2]}, ["a"])
    with pytest.raises(spice.SimError):
        noise.settled(tab, ["a", "missing"])


def test_ring_case_restarts_from_the_settled_state():
    probe = noise.probe_vco(noise.subckt((ROOT / "blocks" / "akerin_vco.sp").read_text(), "akerin_vco"))
    state = {"vdd": 0.7, "xbias.gf": 0.4123, "r1": 0.1}
    case, kicks, win = noise.ring_case("h.sp", "n.sp", probe, 0.35, 5, 200e-12, state)
    # every node restarted where the settling run left it, with uic
    assert ".ic v(vdd)=0.7 v(xbias.gf)=0.4123 v(r1)=0.1" in case
    assert " uic" in next(ln for ln in noise.RING_DECK.read_text().splitlines() if ln.startswith(".tran"))
    assert noise.RESTART_S < kicks[0] < noise.RESTART_S + 3 * 200e-12 and len(kicks) == noise.KICKS
    assert noise.KICKS >= 20
    with pytest.raises(spice.SimError):
        noise.ring_case("h.sp", "n.sp", probe, 0.35, 5, 200e-12, {})


def test_settle_case_from_powerup():
    vco = noise.subckt((ROOT / "blocks" / "akerin_vco.sp").read_text(), "akerin_vco")
    bias = noise.subckt((ROOT / "blocks" / "akerin_bias.sp").read_text(), "akerin_bias")
    nodes = noise.state_nodes(bias, vco)
    start = {n: 0.3 for n in nodes if n.startswith("xbias.")} | {"xbias.gf": 0.4123}
    start |= {n: 0.35 for n in noise.BIAS_OUTPUTS} | {f"xvco.r{k}": 0.07 * k for k in range(1, 6)}
    start |= {"vdd": 0.7, "ck": 0.7, "xvco.pd": 0.21, "xvco.g": 0.33, "vctrl": 0.2, "band1": 0.7,
              "iu_vco": 0.31, "en": 0.0, "xpre.q": 0.5, "mcl": 0.0}
    case = noise.settle_case("h.sp", "n.sp", noise.probe_vco(vco), 0.35, 5, nodes, start)
    assert deck_params(noise.SETTLE_DECK.read_text(), case) == set()
    ics = " ".join(ln for ln in case.splitlines() if ln.startswith(".ic"))
    # the bias, ck and the parked ring (under the probe's ports) held; the VCO's own nodes, the lock
    # point's controls, nodes the noise bench lacks and driven nodes left to the operating point
    assert "v(xbias.gf)=0.4123" in ics and "v(vmid)=0.35" in ics and "v(ck)=0.7" in ics
    assert "v(r1)=0.07" in ics and "v(r5)=0.35" in ics and "xvco." not in ics
    for node in ("vctrl", "band1", "pd", "iu_vco", "en", "xpre.q", "mcl", "vdd"):
        assert f"v({node})=" not in ics
    # every node the ring bench restarts from is saved
    saved = next(ln for ln in case.splitlines() if ln.startswith(".save")).split()[1:]
    assert saved == [f"v({n})" for n in nodes]
    tran = next(ln for ln in noise.SETTLE_DECK.read_text().splitlines() if ln.startswith(".tran"))
    assert "uic" not in tran and "{tstop}" in tran
    assert float(re.search(r"tstop=(\S+)", case).group(1)) == pytest.approx(noise.SETTLE_S)
    del start["xbias.gf"]
    with pytest.raises(spice.SimError):
        noise.settle_case("h.sp", "n.sp", noise.probe_vco(vco), 0.35, 5, nodes, start)


def test_read_state_bare_names(tmp_path):
    rows = [" time  a  xbias.gf  time", " 0 0.1 0.2 0", " 1e-9 0.3 0.4 1e-9"]
    (tmp_path / "state.tsv").write_text("\n".join(rows) + "\n")
    tab = noise.read_state(tmp_path / "state.tsv", ["a", "xbias.gf"])
    assert list(tab["v(xbias.gf)"]) == [0.2, 0.4] and list(tab["time"]) == [0, 1e-9]
    with pytest.raises(spice.SimError):
        noise.read_state(tmp_path / "state.tsv", ["a", "b"])
    with pytest.raises(spice.SimError):
        noise.read_state(tmp_path / "missing.tsv", ["a"])


def test_point_cases():
    probe = noise.probe_vco(noise.subckt((ROOT / "blocks" / "akerin_vco.sp").read_text(), "akerin_vco"))
    hold = {f"v(r{k})": 0.1 * k for k in range(1, 6)} | {"v(iu_vco)": 0.3, "v(pd)": 0.4}
    deck = noise.POINT_DECK.read_text()
    ring = noise.point_case("h.sp", "n.sp", probe, 0.35, 5, hold, {"xbias.gf": 0.4123}, "ring")
    assert deck_params(deck, ring) == set()
    assert ".nodeset v(xbias.gf)=0.4123" in ring and "Vvcs  vcs 0 {vlock} ac 1" in deck
    assert "hold1=0.1 " in ring and "hold5=0.5" in ring and "holdpd=0.4" in ring
    assert "rhold=1m analysis=1" in ring and "rshunt" not in ring + deck
    # the operating point is written before the analysis that recomputes it
    assert deck.index("\nop\nwrite op.raw\n") < deck.index("noise v(sense) vvcs") < deck.index("write ring.raw")
    chain = noise.point_case("h.sp", "n.sp", probe, 0.35, 5, hold, None, "chain")
    assert ".nodeset" not in chain and "rhold=1e12 analysis=2" in chain
    assert "setplot noise1\n  write chain_iu_vco.raw" in deck and "setplot noise3\n  write chain_pd.raw" in deck
    bare = noise.point_case("h.sp", "n.sp", probe, 0.35, 5, hold, None, None)
    assert "analysis=0" in bare
    with pytest.raises(ValueError):
        noise.point_case("h.sp", "n.sp", probe, 0.35, 5, hold, None, "tran")


def write_op(path, values):
    lines = ["Title: case", "Plotname: Operating Point", "Flags: real", f"No. Variables: {len(values)}",
             "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(values)]
    lines += ["Values:"] + [f" 0\t{v:.12g}" if k == 0 else f"\t{v:.12g}" for k, v in enumerate(values.values())]
    path.write_text("\n".join(lines) + "\n")


def test_read_op_keeps_the_free_nodes(tmp_path):
    write_op(tmp_path / "op.raw", {"v(vdd)": 0.7, "v(xbias.gf)": 0.4123, "v(xvco.g)": 0.25, "v(r1)": 0.1,
                                   "v(iu_vco)": 0.3, "v(hiu)": 0.3, "v(n.xvco.nd#di)": 0.2, "i(vh1)": 1e-4,
                                   "v(ck)": 0.69})
    assert noise.read_op(tmp_path / "op.raw") == {"xbias.gf": 0.4123, "xvco.g": 0.25, "ck": 0.69}
    write_op(tmp_path / "bad.raw", {"v(vdd)": 0.7, "v(xbias.gf)": 0.4123})
    for bad in ("bad.raw", "missing.raw"):
        with pytest.raises(spice.SimError):
            noise.read_op(tmp_path / bad)


def fake_points(monkeypatch, tmp_path, fail):
    """A spice.run that records (hold, nodeset, analysis, name) and writes an op.raw whose nodes carry the
    hold's v(r1); fail(hold, nodeset, analysis, name) gives the error text of a run that fails."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    calls = []

    def fake_run(deck, name, allow=(), inputs=None):
        case = inputs["case.inc"]
        calls.append(case + (name,))
        err = fail(*case, name)
        if err:
            raise spice.SimError(f"{name}: {err}")
        d = tmp_path / name
        d.mkdir(parents=True, exist_ok=True)
        write_op(d / "op.raw", {"v(xbias.gf)": case[0]["v(r1)"], "v(xvco.g)": case[0]["v(pd)"]})
        return d, ""

    monkeypatch.setattr(noise.spice, "run", fake_run)
    return calls


def cycle(n=4):
    return [{f"v(r{k})": 0.1 * j + 0.01 * k for k in range(1, 6)} | {"v(iu_vco)": 0.3, "v(pd)": 0.01 * j}
            for j in range(n)]


def test_noise_points_walk_the_cycle_from_each_neighbour(monkeypatch, tmp_path):
    calls = fake_points(monkeypatch, tmp_path, lambda *a: None)
    samples = cycle()
    (tmp_path / "noise_dev").mkdir()
    (tmp_path / "noise_dev" / "stale.raw").write_text("old")
    rings, chain = noise.noise_points(lambda h, n, a: (h, n, a), samples, {"xbias.gf": 9.0}, "noise_dev")
    assert not (tmp_path / "noise_dev" / "stale.raw").exists()
    assert rings == [tmp_path / f"noise_dev/ring_{k:02d}" for k in range(4)]
    assert chain == tmp_path / "noise_dev/chain"
    assert [c[2] for c in calls] == ["ring"] * 4 + ["chain"]
    # the first point starts from the settled guess, every later one from its neighbour's operating point
    assert calls[0][1] == {"xbias.gf": 9.0}
    for k in range(1, 4):
        assert calls[k][0] is samples[k] and calls[k][1]["xbias.gf"] == pytest.approx(samples[k - 1]["v(r1)"])
    assert calls[4][0] is samples[0] and calls[4][1]["xbias.gf"] == pytest.approx(samples[0]["v(r1)"])


def test_noise_points_start_later_and_halve_a_failed_step(monkeypatch, tmp_path):
    samples = cycle()

    def fail(hold, nodeset, analysis, name):
        if nodeset == {"xbias.gf": 9.0} and hold is samples[0]:
            return "Error: Transient op failed, timestep too small"
        # point 3 converges only from a neighbour at most half a step away
        if hold is samples[3] and nodeset["xbias.gf"] < samples[2]["v(r1)"] + 0.04:
            return "noise simulation(s) aborted"
        return None

    calls = fake_points(monkeypatch, tmp_path, fail)
    rings, _ = noise.noise_points(lambda h, n, a: (h, n, a), samples, {"xbias.gf": 9.0}, "noise_dev")
    assert rings == [tmp_path / f"noise_dev/ring_{k:02d}" for k in range(4)]
    # the walk starts at point 1, halves the step 2 -> 3 once, then wraps round to point 0
    assert [c[3] for c in calls] == ["noise_dev/ring_00", "noise_dev/ring_01", "noise_dev/ring_02",
                                     "noise_dev/ring_03", "noise_dev/ring_03_half", "noise_dev/ring_03",
                                     "noise_dev/ring_00", "noise_dev/chain"]
    half = calls[4]
    assert half[2] is None and half[0]["v(r1)"] == pytest.approx((samples[2]["v(r1)"] + samples[3]["v(r1)"]) / 2)
    assert calls[5][1]["xbias.gf"] == pytest.approx(half[0]["v(r1)"])


@pytest.mark.parametrize("walk", [noise.noise_points, noise.chain_point])
def test_points_stop_on_other_errors_or_no_point(monkeypatch, tmp_path, walk):
    fake_points(monkeypatch, tmp_path, lambda *a: "unknown subckt akerin_vco")
    with pytest.raises(spice.SimError, match="unknown subckt"):
        walk(lambda h, n, a: (h, n, a), cycle(), {}, "noise_dev")
    fake_points(monkeypatch, tmp_path, lambda *a: "Error: Transient op failed, timestep too small")
    with pytest.raises(spice.SimError, match="no bias point"):
        walk(lambda h, n, a: (h, n, a), cycle(), {}, "noise_dev")


def test_noise_points_stop_on_endless_halving(monkeypatch, tmp_path):
    samples = cycle()
    calls = fake_points(monkeypatch, tmp_path, lambda h, n, a, name: "op simulation(s) aborted"
                        if h is not samples[0] else None)
    with pytest.raises(spice.SimError, match="aborted"):
        noise.noise_points(lambda h, n, a: (h, n, a), samples, {}, "noise_dev")
    assert sum(c[3].endswith("_half") for c in calls) == noise.MAX_HALVINGS


def pump_noise(s_on, s_off, f=None):
    f = np.logspace(3, 11, 41) if f is None else f
    return {"f": f, "s_on": np.broadcast_to(s_on, f.shape).astype(float),
            "s_off": np.broadcast_to(s_off, f.shape).astype(float)}


def test_pump_current_white_is_the_duty_times_the_on_state():
    fref, t_on, s0 = 312.5e6, 56e-12, 8e-24
    f = np.array([1e4, 1e6, 5e7])
    s_icp = noise.pump_current(pump_noise(s0, 0.0), t_on, fref)
    assert s_icp(f) == pytest.approx(np.full(3, t_on * fref * s0), rel=1e-9)
    # twice the pulse, twice the noise
    assert noise.pump_current(pump_noise(s0, 0.0), 2 * t_on, fref)(f) == pytest.approx(2 * s_icp(f), rel=1e-9)


def test_pump_current_off_state_adds_at_full_duty():
    fref, t_on, s0, s1 = 312.5e6, 56e-12, 8e-24, 3e-25
    s_icp = noise.pump_current(pump_noise(s0 + s1, s1), t_on, fref)
    assert s_icp(np.array([1e5, 1e7])) == pytest.approx(np.full(2, t_on * fref * s0 + s1), rel=1e-9)
    # the on and off runs swapped: the switched part is clipped at zero, and only the off state is left
    swapped = noise.pump_current(pump_noise(s1, s0 + s1), t_on, fref)
    assert swapped(np.array([1e5, 1e7])) == pytest.approx(np.full(2, s0 + s1), rel=1e-9)


def test_pump_current_flicker_keeps_the_duty_squared():
    # a slow on-state current is gated by the pulse's mean, so it drops by d^2, not d
    fref, t_on, a = 312.5e6, 56e-12, 1e-18
    f = np.logspace(3, 11, 81)
    duty = t_on * fref
    s_icp = noise.pump_current(pump_noise(a / f, 0.0, f), t_on, fref)
    assert s_icp(np.array([1e4]))[0] == pytest.approx(duty ** 2 * a / 1e4, rel=1e-3)
    assert s_icp(np.array([1e4]))[0] < 0.05 * duty * a / 1e4


def test_pump_current_folds_a_band_at_the_reference_harmonics():
    # the same white level, raised 100 times only round 2 fref: the harmonic k = 2 folds it down
    fref, t_on, s0 = 312.5e6, 56e-12, 1e-24
    f = np.sort(np.r_[np.logspace(3, 11, 41), 2 * fref * np.array([0.999, 1.0, 1.001])])
    bump = np.where(np.abs(f / (2 * fref) - 1) < 0.0015, 100 * s0, s0)
    duty = t_on * fref
    plain = noise.pump_current(pump_noise(s0, 0.0, f), t_on, fref)(np.array([1e5]))[0]
    raised = noise.pump_current(pump_noise(bump, 0.0, f), t_on, fref)(np.array([1e5]))[0]
    want = 2 * duty ** 2 * np.sinc(2 * duty) ** 2 * 99 * s0
    assert raised - plain == pytest.approx(want, rel=1e-6)


@pytest.mark.parametrize("bad", ["nan", "negative", "length", "duty", "short", "missing"])
def test_pump_current_bad_input_fails(bad):
    pump, t_on, fref = pump_noise(8e-24, 0.0), 56e-12, 312.5e6
    if bad == "nan":
        pump["s_on"] = pump["s_on"].copy()
        pump["s_on"][3] = np.nan
    elif bad == "negative":
        pump["s_off"] = np.full(pump["f"].shape, -1e-30)
    elif bad == "length":
        pump["s_off"] = pump["s_off"][:-1]
    elif bad == "duty":
        t_on = 2e-9
    elif bad == "short":
        pump = pump_noise(8e-24, 0.0, np.logspace(3, 9, 31))
    elif bad == "missing":
        del pump["s_off"]
    with pytest.raises(ValueError):
        noise.pump_current(pump, t_on, fref)


def write_raw(path, vectors):
    """An ngspice ASCII raw file of one real plot from name -> array."""
    names = list(vectors)
    n = len(vectors[names[0]])
    lines = ["Title: case", "Plotname: case", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {n}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for j in range(n):
        for k, name in enumerate(names):
            lines.append(f" {j}\t{vectors[name][j]:.12g}" if k == 0 else f"\t{vectors[name][j]:.12g}")
    path.write_text("\n".join(lines) + "\n")


def test_pump_psd_from_the_sense_source(tmp_path):
    write_op(tmp_path / "op.raw", {"v(vctrl)": 0.35, "i(viu)": -3.2e-6})
    write_raw(tmp_path / "pump.raw", {"frequency": [1e3, 1e6, 1e9], "onoise_spectrum": [3e-11, 2e-12, 1e-11]})
    f, s = noise.pump_psd(tmp_path)
    assert list(f) == [1e3, 1e6, 1e9]
    assert s == pytest.approx([9e-22, 4e-24, 1e-22])


@pytest.mark.parametrize("bad", ["zero_current", "no_iu", "no_table", "no_spectrum", "falling", "garbled"])
def test_pump_psd_bad_run_fails(tmp_path, bad):
    op = {"v(vctrl)": 0.35, "i(viu)": 3.2e-6}
    table = {"frequency": [1e3, 1e6, 1e9], "onoise_spectrum": [3e-11, 2e-12, 1e-11]}
    if bad == "zero_current":
        op["i(viu)"] = 2e-9
    elif bad == "no_iu":
        del op["i(viu)"]
    elif bad == "no_spectrum":
        table = {"frequency": table["frequency"], "onoise_n.xcp.nqn1": table["onoise_spectrum"]}
    elif bad == "falling":
        table["frequency"] = [1e3, 1e9, 1e6]
    write_op(tmp_path / "op.raw", op)
    if bad != "no_table":
        write_raw(tmp_path / "pump.raw", table)
    if bad == "garbled":
        text = (tmp_path / "pump.raw").read_text()
        (tmp_path / "pump.raw").write_text(text.replace("2e-12", "2e-1x"))
    with pytest.raises(spice.SimError):
        noise.pump_psd(tmp_path)


def test_pump_cases_power_up_then_noise():
    up = noise.pump_case("h.sp", "n.sp", 0.3527, 1, {"xbias.gf": 0.41, "xbias.den": 0.32, "xbias.dens": 0.0,
                                                      "xbias.holdb": 0.0, "xbias.nbd": 0.3, "vbn": 0.28}, True)
    assert deck_params(noise.PUMP_DECK.read_text(), up) == set()
    assert ".param vlock=0.3527 code0=1 code1=1 code2=0 on=1 powerup=1" in up
    assert ".ic v(xbias.gf)=0.41 v(vbn)=0.28" in up and ".nodeset" not in up
    # the noise run's guess leaves out every node a source drives
    run = noise.pump_case("h.sp", "n.sp", 0.3527, 0, {"xcp.vpb": 0.3, "vctrl": 0.35, "up": 0.0, "vbn": 0.28}, False)
    assert "on=0 powerup=0" in run and ".nodeset v(xcp.vpb)=0.3 v(vbn)=0.28" in run and ".ic" not in run
    with pytest.raises(spice.SimError):
        noise.pump_case("h.sp", "n.sp", 0.3527, 1, {}, True)
    deck = noise.PUMP_DECK.read_text()
    lines = deck.splitlines()
    assert lines[0].startswith("Akerin noise pump") and ".include case.inc" in lines[:6] and lines[-1] == ".end"
    assert "Vup   up 0 {vdd*on}" in deck and "Vupb  upb 0 {vdd*(1-on)}" in deck
    assert ".ic v(xbias.den)={vdd}" in deck
    assert "Hsense sense 0 Vfix 1" in deck and "noise v(sense) vfix" in deck and "tran 5p 3n 0 10p" in deck and "uic" not in deck
    assert ".csparam powerup={powerup}" in deck and ".options sparse" in deck


def test_jitter_takes_the_pump_noise_as_a_function():
    loop = pump_loop(s_icp=1e-24)
    flat = noise.jitter(white_sources(1e5), loop)["shares_ps"]["pump"]
    assert noise.jitter(white_sources(1e5), pump_loop(s_icp=lambda f: np.full(f.shape, 1e-24)))[
        "shares_ps"]["pump"] == pytest.approx(flat, rel=1e-12)
    assert noise.jitter(white_sources(1e5), pump_loop(s_icp=4e-24))["shares_ps"]["pump"] == pytest.approx(2 * flat)
    with pytest.raises(ValueError):
        noise.jitter(white_sources(1e5), pump_loop(s_icp=lambda f: np.full(f.shape, np.nan)))
    with pytest.raises(ValueError):
        noise.jitter(white_sources(1e5), pump_loop(s_icp=lambda f: np.full(f.shape, -1e-24)))


def test_check_searches_each_singular_needs_its_own_completed_search():
    found = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check nodes n.xcp.npd02#di and "
             "vdd#branch\nNote: Dynamic gmin stepping completed\n")
    noise.check_searches(found + found)
    noise.check_searches("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    # the second operating point's note has no completed search of its own
    lost = found + "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check nodes n.xcp.x#di\n"
    with pytest.raises(spice.SimError):
        noise.check_searches(lost)
    with pytest.raises(spice.SimError):
        noise.check_searches(lost + "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert re.search(spice.SINGULAR_AT_OP, "Warning: singular matrix:  check nodes n.xcp.npd02#di and vdd#branch")
    assert not re.search(spice.SINGULAR_AT_OP, "Warning: singular matrix:  check node vctrl")


def fake_pump_runs(monkeypatch, tmp_path, fails=lambda case: None):
    """A spice.run for the pump bench: a power-up writes a state table whose pump nodes say which state
    it ran, a noise run writes its op.raw and pump.raw; a run fails as fails(case) says (None passes)."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n.sp"))
    for f in ("h.sp", "n.sp"):
        (tmp_path / f).write_text("* case\n")
    cases = []

    def fake_run(deck, name, allow=(), inputs=None):
        case = inputs["case.inc"]
        cases.append(case)
        d = spice.workdir(name)
        err = fails(case)
        if err:
            (d / "run.log").write_text(err)
            raise spice.SimError(f"{name}: ngspice exit 1; see {d / 'run.log'}")
        on = "on=1" in case
        if "powerup=1" in case:
            vpb = 0.31 if on else 0.29
            (d / "state.tsv").write_text("time v(vbn) v(iu_cp) v(xcp.vpb) v(xcp.dump) v(vctrl) v(xcp.sn) "
                                         "v(xcp.sp) v(xcp.sk4_1) v(xcp.sr4_1) i(vfix) n.xcp.nqn1#di\n"
                                         "0 0 0 0 0 0.35 0 0 0.30 0.40 0 0\n"
                                         f"3e-9 0.28 0.27 {vpb} 0.35 0.35 0.29 0.41 0.31 0.39 1e-6 0.1\n")
            return d, ""
        write_op(d / "op.raw", {"v(vctrl)": 0.35, "i(viu)": 3.2e-6})
        level = 2e-12 if on else 1e-13
        write_raw(d / "pump.raw", {"frequency": [1e3, 1e6, 1e9], "onoise_spectrum": [level] * 3})
        return d, ""

    monkeypatch.setattr(noise.spice, "run", fake_run)
    return cases


def test_measure_pump_starts_each_state_from_its_own_power_up(monkeypatch, tmp_path):
    cases = fake_pump_runs(monkeypatch, tmp_path)
    pump = noise.measure_pump(0.35, {"vbn": 0.28, "xbias.gf": 0.41})
    assert pump["s_on"] == pytest.approx([4e-24] * 3) and pump["s_off"] == pytest.approx([1e-26] * 3)
    assert [("powerup=1" in c, "on=1" in c) for c in cases] == [(True, True), (False, True), (True, False),
                                                                 (False, False)]
    assert ".ic v(vbn)=0.28 v(xbias.gf)=0.41" in cases[0] and ".ic v(vbn)=0.28 v(xbias.gf)=0.41" in cases[2]
    # each noise run's guess is its own power-up's end, vctrl and the internal nodes left out
    assert "v(xcp.vpb)=0.31" in cases[1] and "v(xcp.vpb)=0.29" in cases[3]
    assert "v(vctrl)" not in cases[1] and "#" not in cases[1] and "i(" not in cases[1]
    # the off columns 4 to 7 are held in the power-up, then guessed at their column's sn and sp
    assert "v(xcp.sk7_3)=0.3 v(xcp.sr7_3)=0.4" in cases[0] and "v(xcp.sk3_1)" not in cases[0]
    assert "v(xcp.sk4_1)=0.29" in cases[1] and "v(xcp.sr6_2)=0.41" in cases[1] and "v(xcp.sk0_1)" not in cases[1]


def test_off_columns_of_each_code():
    assert noise.off_columns(3) == [4, 5, 6, 7]
    assert noise.off_columns(4) == [1, 2, 3]
    assert noise.off_columns(7) == []
    assert noise.off_columns(0) == [1, 2, 3, 4, 5, 6, 7]
    with pytest.raises(spice.SimError):
        noise.off_stacks_at_rails({"xcp.sn": 0.29})


def test_measure_pump_fails_on_a_failed_run(monkeypatch, tmp_path):
    fake_pump_runs(monkeypatch, tmp_path, lambda case: "Error: Transient op failed, timestep too small"
                   if "on=0" in case and "powerup=0" in case else None)
    with pytest.raises(spice.SimError, match="exit 1"):
        noise.measure_pump(0.35, {"vbn": 0.28})
    fake_pump_runs(monkeypatch, tmp_path, lambda case: "unknown subckt akerin_cp" if "powerup=1" in case else None)
    with pytest.raises(spice.SimError, match="exit 1"):
        noise.measure_pump(0.35, {"vbn": 0.28})
    with pytest.raises(spice.SimError):
        noise.measure_pump(0.35, {})


# divider noise

def test_node_jitter_known_answer():
    # 1e-24 A^2/Hz over a 10 ps half swing, 10 uA: sqrt(1e-24 x 10 ps / 2) / 10 uA = 0.2236 ps
    want = np.sqrt(1e-24 * 10e-12 / 2) / 10e-6
    assert noise.node_jitter(1e-24, 10e-6, 0.35 / 10e-12, 0.7) == pytest.approx(want, rel=1e-12)
    assert noise.node_jitter(4e-24, -10e-6, -0.35 / 10e-12, 0.7) == pytest.approx(2 * want, rel=1e-12)
    assert noise.node_jitter(1e-24, 20e-6, 0.35 / 10e-12, 0.7) == pytest.approx(want / 2, rel=1e-12)
    assert noise.node_jitter(1e-24, 10e-6, 0.35 / 40e-12, 0.7) == pytest.approx(2 * want, rel=1e-12)


@pytest.mark.parametrize("s, i, slope", [(float("nan"), 1e-5, 1e10), (-1e-24, 1e-5, 1e10), (1e-24, 0.0, 1e10),
                                         (1e-24, 1e-5, 0.0), (1e-24, float("inf"), 1e10)])
def test_node_jitter_bad_input_fails(s, i, slope):
    with pytest.raises(ValueError):
        noise.node_jitter(s, i, slope, 0.7)


def synthetic_path(t_fb=400e-12, step=1e-12, spacing=8e-12, swing=0.7, edge=10e-12):
    """A divider run whose path nodes cross in turn before one fb edge at t_fb, each with a ramp of
    edge, and every node's earlier opposite crossing 200 ps before, so that the walk must pick the last
    crossing of the right direction."""
    t = np.arange(0, 600e-12, step)
    nodes, want = {"time": t}, {}
    for k, (node, direction) in enumerate(noise.DIVIDER_PATH):
        tc = t_fb - (len(noise.DIVIDER_PATH) - 1 - k) * spacing
        up = direction == "rise"

        def ramp(x, t_mid, rising):
            v = np.clip((x - t_mid) / edge + 0.5, 0, 1) * swing
            return v if rising else swing - v
        nodes[node] = np.where(t < tc - 100e-12, ramp(t, tc - 200e-12, not up), ramp(t, tc, up))
        want[node] = (tc, (1 if up else -1) * swing / edge)
    return nodes, want


def test_path_crossings_walk_back_from_fb():
    nodes, want = synthetic_path()
    got = noise.path_crossings(nodes, want["fb"][0], 0.7, 200e-12)
    assert [n for n, _, _ in got] == [n for n, _ in noise.DIVIDER_PATH]
    for node, tc, slope in got:
        assert tc == pytest.approx(want[node][0], abs=1e-15)
        assert slope == pytest.approx(want[node][1], rel=1e-9)


def test_path_crossings_swapped_edge_or_missing_node_fails():
    nodes, want = synthetic_path()
    swapped = dict(nodes, **{"xsw.b": 0.7 - nodes["xsw.b"]})
    with pytest.raises(spice.SimError):
        noise.path_crossings(swapped, want["fb"][0], 0.7, 100e-12)
    with pytest.raises(spice.SimError):
        noise.path_crossings({k: v for k, v in nodes.items() if k != "xps.pb"}, want["fb"][0], 0.7, 200e-12)
    with pytest.raises(spice.SimError):
        noise.path_crossings(nodes, want["fb"][0] - 300e-12, 0.7, 200e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_edge_takes_the_larger_in_either_order(order):
    small, large = {"fb": 30e-15, "p": 40e-15}, {"fb": 30e-15, "p": 60e-15, "xps.q2": 10e-15}
    edges = [small, large] if order == 0 else [large, small]
    k, jit = noise.worst_edge(edges)
    assert edges[k] is large
    assert jit == pytest.approx(np.sqrt(30e-15 ** 2 + 60e-15 ** 2 + 10e-15 ** 2), rel=1e-12)


def test_worst_edge_empty_fails():
    with pytest.raises(ValueError):
        noise.worst_edge([])
    with pytest.raises(ValueError):
        noise.worst_edge([{"fb": 1e-14}, {}])


def test_divider_held_nodes_of_the_real_blocks():
    text = "\n".join((ROOT / "blocks" / f).read_text() for f in ("akerin_prescaler.sp", "akerin_swallow.sp"))
    held = noise.divider_held(text)
    assert all(n in held for n, _ in noise.DIVIDER_PATH)
    assert {"ck", "mc", "m4", "s1", "s0", "rst_n", "xps.y2", "xsw.xb", "xsw.ab"} <= set(held)
    assert not {"vdd", "vss", "xps.n23", "xps.m21", "xsw.nb2", "xsw.na1", "xsw.mm1"} & set(held)
    assert len(held) == len(set(held))
    with pytest.raises(spice.SimError):
        noise.divider_held((ROOT / "blocks" / "akerin_prescaler.sp").read_text())


def test_divider_point_case_holds_every_node_and_senses_the_target():
    held = ["ck", "xps.q2", "fb"]
    case = noise.divider_point_case("h.sp", "n.sp", held, {"ck": 0.7, "xps.q2": 0.35, "fb": 0.0}, "xps.q2")
    assert "Vh00 ck 0 0.7" in case and "Vh01 xps.q2 0 0.35" in case and "Vh02 fb 0 0" in case
    assert "Hsense sense 0 Vh01 1" in case
    with pytest.raises(spice.SimError):
        noise.divider_point_case("h.sp", "n.sp", held, {"ck": 0.7, "fb": 0.0}, "xps.q2")
    with pytest.raises(spice.SimError):
        noise.divider_point_case("h.sp", "n.sp", held, {"ck": 0.7, "xps.q2": 0.35, "fb": 0.0}, "p")


def test_divider_point_reads_noise_and_current(tmp_path):
    write_op(tmp_path / "op.raw", {"v(fb)": 0.35, "i(vh03)": -12e-6})
    write_raw(tmp_path / "point.raw", {"frequency": [1e9], "onoise_spectrum": [2e-12]})
    s, i = noise.divider_point(tmp_path, "vh03")
    assert s == pytest.approx(4e-24) and i == pytest.approx(-12e-6)


@pytest.mark.parametrize("bad", ["no_current", "no_point", "other_frequency", "no_spectrum"])
def test_divider_point_bad_run_fails(tmp_path, bad):
    write_op(tmp_path / "op.raw", {"v(fb)": 0.35, ("i(vh02)" if bad == "no_current" else "i(vh03)"): -12e-6})
    if bad != "no_point":
        vectors = {"frequency": [1e8 if bad == "other_frequency" else 1e9]}
        if bad != "no_spectrum":
            vectors["onoise_spectrum"] = [2e-12]
        write_raw(tmp_path / "point.raw", vectors)
    with pytest.raises(spice.SimError):
        noise.divider_point(tmp_path, "vh03")


@pytest.mark.parametrize("deck", [noise.DIVIDER_DECK, noise.DIVIDER_POINT_DECK])
def test_divider_decks_read_their_case(deck):
    text = deck.read_text()
    lines = text.splitlines()
    assert lines[0].startswith("Akerin noise divider") and ".include case.inc" in lines[:6]
    assert lines[-1] == ".end"
    assert "Xps vddp 0 ck mc p akerin_prescaler" in text and "Xsw vdds 0 p m4 s1 s0 rst_n mc fb akerin_swallow" in text


def test_divider_deck_is_the_fit_deck_with_more_saved():
    # t_div comes from this run, so the circuit and transient must be the divider fit's own
    def body(path):
        keep = []
        for ln in path.read_text().splitlines()[1:]:
            if ln.strip() and not ln.startswith("*") and not ln.startswith(("wrdata", "set ", "option")):
                keep.append(ln)
        return keep
    assert body(noise.DIVIDER_DECK) == body(ROOT / "benches" / "divider.sp")


# the chain alone at the other ratios' lock points

def test_ring_case_without_kicks_steps_after_the_restart():
    probe = noise.probe_vco(noise.subckt((ROOT / "blocks" / "akerin_vco.sp").read_text(), "akerin_vco"))
    state = {"vdd": 0.7, "xbias.gf": 0.4123, "r1": 0.1}
    period = 200e-12
    full, _, win_full = noise.ring_case("h.sp", "n.sp", probe, 0.35, 5, period, state)
    case, kicks, win = noise.ring_case("h.sp", "n.sp", probe, 0.35, 5, period, state, kicks=0)
    assert kicks == []
    pwl = next(ln for ln in case.splitlines() if ln.startswith("Ik "))
    vals = [float(x) for x in pwl[pwl.index("(") + 1:pwl.index(")")].split()]
    assert not any(vals[1::2])
    assert win["base"][0] == pytest.approx(noise.RESTART_S + 2 * period + noise.CHAIN_SETTLE_S, rel=1e-9)
    assert noise.CHAIN_SETTLE_S > 2 * noise.INJECT_SETTLE_S
    assert win["base"][1] - win["base"][0] == pytest.approx(noise.INJECT_WINDOW_S, rel=1e-9)
    # the steps keep their spacing, the whole run shorter by the kicks less the chain's settling
    for k in ("iu", "pd"):
        assert win[k][0] - win["base"][1] == pytest.approx(win_full[k][0] - win_full["base"][1], rel=1e-9)
    shorter = noise.KICKS * noise.KICK_SPACING * period * 0.9 - noise.CHAIN_SETTLE_S
    assert win["pd"][1] < win_full["pd"][1] - shorter


def full_and_chain():
    cf = np.array([1e3, 1e6, 1e9])
    full = {"f0": 5.0e9, "ring": {"ring starvers": {"white": 4.0e5, "flicker": 1.0e10}},
            "chain_f": cf, "chain": {"c": np.array([1.0, 1.0, 1.0])}}
    chain = {"f0": 4.0e9, "ring": {}, "chain_f": cf, "chain": {"c": np.array([4.0, 2.0, 1.0])}}
    return full, chain


def test_with_ring_keeps_the_chain_and_scales_the_ring():
    full, chain = full_and_chain()
    got = noise.with_ring(chain, full)
    assert got["f0"] == 4.0e9 and got["chain"]["c"] is chain["chain"]["c"]
    assert got["ring"]["ring starvers"]["white"] == pytest.approx(4.0e5 * 0.64, rel=1e-12)
    assert got["ring"]["ring starvers"]["flicker"] == pytest.approx(1.0e10 * 0.64, rel=1e-12)
    assert chain["ring"] == {} and full["ring"]["ring starvers"]["white"] == 4.0e5
    # the ring's share in seconds is the full point's at any f0
    loop = {"f0": 4.0e9, "open_loop": lambda f: 1e6 / (1j * f)}
    a = noise.jitter(got, loop)["shares_ps"]["ring starvers"]
    b = noise.jitter(full, dict(loop, f0=5.0e9))["shares_ps"]["ring starvers"]
    assert a == pytest.approx(b, rel=1e-9)


@pytest.mark.parametrize("bad", ["swapped", "no_ring", "missing", "nan"])
def test_with_ring_bad_sources_fail(bad):
    full, chain = full_and_chain()
    if bad == "swapped":
        chain, full = full, chain
    elif bad == "no_ring":
        full = dict(full, ring={})
    elif bad == "missing":
        del chain["chain"]
    else:
        chain = dict(chain, f0=float("nan"))
    with pytest.raises(ValueError):
        noise.with_ring(chain, full)


def test_chain_point_tries_each_bias_point_from_the_settled_nodes(monkeypatch, tmp_path):
    samples = cycle()
    calls = fake_points(monkeypatch, tmp_path, lambda h, n, a, name: "Error: op failed"
                        if h is samples[0] else None)
    folder = noise.chain_point(lambda h, n, a: (h, n, a), samples, {"xbias.gf": 9.0}, "noise_n12_dev")
    assert folder == tmp_path / "noise_n12_dev/chain"
    assert [c[0] for c in calls] == samples[:2] and all(c[2] == "chain" for c in calls)
    assert all(c[1] == {"xbias.gf": 9.0} for c in calls)
