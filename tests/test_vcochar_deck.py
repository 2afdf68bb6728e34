"""Ring table deck tests"""

import pathlib
import re

import numpy as np
import pytest

from akerin import spice, vcochar

ROOT = pathlib.Path(__file__).resolve().parents[1]
SELECTOR = ROOT / "blocks" / "akerin_selector.sp"
STAGE_NETS = {"ck", "vkb", "vki", "gv", "gvx"}
RAILS = {"vdd": 1, "vss": 0}

# Selector nets outside the ck stage in bypass (sel_vco = 0, rst_n = 1, ck running): d_vco is low, so
# both ck flops hold zeros and en_vco is low, and the output NAND drives out low.
BYPASS = {"vd": 0, "vm1": 0, "vm1f": 0, "vm2": 1, "vs1": 1, "vs1f": 1, "vq1": 0,
          "vn1": 0, "vn1f": 0, "vn2": 1, "vt1": 1, "vt1f": 1, "en_vco": 0, "out": 0, "ox": 0}


def devices(text, subckt):
    """Instances of one subcircuit: name -> (kind, nodes, parameters)."""
    out, inside = {}, False
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        low = line.lower()
        if low.startswith(".subckt"):
            inside = low.split()[1] == subckt
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if not inside or not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0][0] in "Nn":
            out[words[0]] = (words[5], tuple(words[1:5]), tuple(sorted(words[6:])))
        elif words[0][0] in "CcRr":
            out[words[0]] = (words[0][0].lower(), tuple(words[1:3]), (words[3],))
    return out


@pytest.fixture(scope="module")
def cells():
    stand_in = devices(vcochar.SELECTOR_CK.read_text(), "akerin_selector_ck")
    selector = devices(SELECTOR.read_text(), "akerin_selector")
    assert len(stand_in) > 30 and len(selector) > 150
    levels = {name: dev for name, dev in stand_in.items() if dev[0] == "r"}
    return {name: dev for name, dev in stand_in.items() if dev[0] != "r"}, selector, levels


def mismatches(stand_in, selector):
    """Devices of the stand-in that the selector lacks or holds with another type or size."""
    out = []
    for name, (kind, _, params) in stand_in.items():
        if name not in selector:
            out.append(f"{name} is not a device of the selector")
        elif selector[name][0] != kind or selector[name][2] != params:
            theirs = f"{selector[name][0]} {selector[name][2]}"
            out.append(f"{name}: {kind} {params} here, {theirs} in the selector")
    return out


def test_stand_in_devices_are_the_selectors(cells):
    assert mismatches(*cells[:2]) == []


def test_a_resized_or_renamed_selector_device_is_caught(cells):
    stand_in, selector, _ = cells
    kind, nodes, _ = selector["Ngv_n1b"]
    resized = dict(selector, Ngv_n1b=(kind, nodes, ("l=20n", "nfin=2")))
    found = mismatches(stand_in, resized)
    assert len(found) == 1 and found[0].startswith("Ngv_n1b:")
    renamed = {k: v for k, v in selector.items() if k != "Nvkb_p"}
    assert mismatches(stand_in, renamed) == ["Nvkb_p is not a device of the selector"]
    retyped = dict(selector, Nvki_n=("pmos_lvt",) + selector["Nvki_n"][1:])
    assert len(mismatches(stand_in, retyped)) == 1


def test_stand_in_keeps_the_selectors_nets(cells):
    stand_in, selector, _ = cells
    for name, (_, nodes, _) in stand_in.items():
        assert nodes == selector[name][1], f"{name}: {nodes} here, {selector[name][1]} in the selector"


def test_every_net_outside_the_stage_is_held_at_its_bypass_level(cells):
    stand_in, _, levels = cells
    outside = {n for _, nodes, _ in stand_in.values() for n in nodes} - STAGE_NETS - set(RAILS)
    held = {}
    for name, (_, (net, rail), _) in levels.items():
        assert net not in held, f"{net} is held twice"
        held[net] = RAILS[rail]
    assert held == {net: BYPASS[net] for net in outside}


def test_stand_in_holds_every_device_on_the_stage(cells):
    stand_in, selector, _ = cells
    on_stage = {name for name, (_, nodes, _) in selector.items() if STAGE_NETS & set(nodes)}
    assert on_stage - set(stand_in) == set()
    assert {"Nvkb_n", "Nvkb_p", "Ngv_p1a", "Ngv_n1c", "Nv2d_p", "No_n2c", "Cw46"} <= on_stage


def netlist(tmp_path, cells_in=("akerin_prescaler", "akerin_selector")):
    p = tmp_path / "cells.spice"
    p.write_text("".join(f".subckt {c} vdd vss\n.ends {c}\n" for c in cells_in))
    return p


def card_lines(text):
    """The deck's lines in lower case, comments and blank lines left out."""
    return [ln.strip().lower() for ln in text.splitlines() if ln.strip() and not ln.startswith("*")]


def params_used(text):
    """Names of the parameters a deck reads in braces."""
    return {name for expr in re.findall(r"\{([^}]*)\}", text) for name in re.findall(r"[a-z_]\w*", expr)}


def params_given(include):
    """Names that the include's .param lines define."""
    return {kv.split("=")[0] for ln in include.splitlines() if ln.startswith(".param") for kv in ln.split()[1:]}


HEADER_PARAMS = {"vdd", "cwire"}
START = {"vbn": 0.31, "xbias.vk": 0.42, "ck": 0.0, "xvco.g": 0.7, "xvco.r3": 0.2, "xvco.r5": 1e-8,
         "xvco.ckb": 0.7, "en": 0.0, "iu_vco": 0.02, "iu_b": 0.02, "vdd": 0.7, "vcs": 0.2, "mcl": 0.0}


@pytest.mark.parametrize("deck", [vcochar.POWERUP_DECK, vcochar.TABLE_DECK])
def test_committed_deck_reads_its_case_include(deck):
    text = deck.read_text()
    lines = text.splitlines()
    assert lines[0].startswith("Akerin VCO") and lines[-1] == ".end"
    assert [ln for ln in lines if ln.lower().startswith(".include")] == [".include case.inc"]
    # the circuit and the analysis are the deck's own
    cards = card_lines(text)
    for card in ("xbias vdd 0 ben hold vbn vbp iu_cp iu_b vmid akerin_bias",
                 "xvco vddv 0 en vctrl band2 band1 band0 vbn iu_vco ck akerin_vco",
                 "xpre vdd 0 ck mcl p akerin_prescaler", "xsel vdd 0 ck akerin_selector_ck",
                 "viu iu_b iu_vco 0", "ncpd iu_cp iu_cp 0 0 nmos_lvt l=40n nfin=4"):
        assert card in cards
    assert sum(ln.startswith(".tran") for ln in cards) == 1 and ".control" in cards


def test_powerup_case_gives_every_parameter_of_its_deck(tmp_path):
    case, files, real = vcochar.powerup_case(vcochar.default_levels(0.7), 0.7, tmp_path / "corner.spice",
                                             netlist(tmp_path))
    used = params_used(vcochar.POWERUP_DECK.read_text())
    assert used - HEADER_PARAMS == params_given(case)
    assert case.splitlines()[0].startswith("* ") and "akerin.vcochar" in case.splitlines()[0]
    assert f".include {tmp_path / 'corner.spice'}" in case.splitlines()
    assert files == {"cells.spice": vcochar.merge_units(netlist(tmp_path).read_text()),
                     "selector_ck.sp": vcochar.merge_units(vcochar.SELECTOR_CK.read_text())}
    assert {".include cells.spice", ".include selector_ck.sp"} <= set(case.splitlines())
    assert real == ["prescaler", "selector ck stage"]


def test_table_case_gives_every_parameter_of_its_deck(tmp_path):
    case, _, _, _ = vcochar.table_case(vcochar.default_levels(0.7), 0.7, tmp_path / "corner.spice",
                                       netlist(tmp_path), start=START)
    assert params_used(vcochar.TABLE_DECK.read_text()) - HEADER_PARAMS == params_given(case) == {"tstop", "tmax"}


def test_table_starts_from_the_operating_point(tmp_path):
    levels = vcochar.default_levels(0.7)
    case, _, steps, real = vcochar.table_case(levels, 0.7, tmp_path / "corner.spice", netlist(tmp_path),
                                              start=START)
    deck = card_lines(vcochar.TABLE_DECK.read_text())
    tran = [ln for ln in deck if ln.startswith(".tran")]
    assert tran == [".tran 1p {tstop} 0 {tmax}"]
    assert not any("uic" in ln.split() for ln in deck + card_lines(case))
    for source in ("vdd vdd 0", "vddv vddv 0", "vens ens 0"):
        line = next(ln for ln in deck if ln.startswith(source))
        assert "pwl" not in line, f"{line}: a ramped supply is a power-up"
    ics = sorted(ln for ln in card_lines(case) if ln.startswith(".ic"))
    # the bias, loads and ring where the power-up left them, the VCO's control path and every node a
    # source drives (vdd, vcs, mcl) free
    assert ics == [".ic v(ck)=0", ".ic v(vbn)=0.31", ".ic v(xbias.vk)=0.42", ".ic v(xvco.r3)=0.2",
                   ".ic v(xvco.r5)=1e-08"]
    assert "ren ens en 1k" in deck
    params = dict(kv.split("=") for ln in case.splitlines() if ln.startswith(".param") for kv in ln.split()[1:])
    assert float(params["tstop"]) == pytest.approx(steps[-1][4], rel=1e-6)
    assert float(params["tmax"]) == pytest.approx(vcochar.MAX_STEP_S)
    assert steps[0][2] == pytest.approx(vcochar.START_S) and vcochar.START_S <= 2e-9
    assert real == ["prescaler", "selector ck stage"]


def pwl(text, source):
    """The (times, values) of a source's pwl() in an include."""
    line = next(ln for ln in text.splitlines() if ln.startswith(source + " "))
    words = [float(w) for w in line[line.index("pwl(") + 4: line.rindex(")")].split()]
    return np.array(words[0::2]), np.array(words[1::2])


def test_table_case_steps_vctrl_twice_and_walks_the_bands(tmp_path):
    levels = vcochar.default_levels(0.7)
    text, _, steps, _ = vcochar.table_case(levels, 0.7, tmp_path / "corner.spice", netlist(tmp_path))
    t, vc = pwl(text, "Vvcs")
    assert np.count_nonzero(np.diff(vc)) == 2 and np.all(np.diff(vc) >= 0)

    # read vctrl and the band code back from the sources in the middle of each window
    mid = np.array([(m0 + m1) / 2 for _, _, _, m0, m1 in steps])
    code = sum(np.round(np.interp(mid, *pwl(text, f"Vb{k}s")) / 0.7).astype(int) << k for k in range(3))
    assert list(code) == list(range(8)) + list(range(7, -1, -1)) + list(range(8))
    assert np.interp(mid, t, vc) == pytest.approx(np.repeat(levels, 8))

    # the sources the deck's resistors hang on
    deck = card_lines(vcochar.TABLE_DECK.read_text())
    for k in range(3):
        assert f"rb{k} b{k}s band{k} 1k" in deck
    assert "rvc vcs vctrl 1k" in deck


def test_powerup_parks_the_ring_at_the_first_step(tmp_path):
    levels = vcochar.default_levels(0.7)
    case, _, _ = vcochar.powerup_case(levels, 0.7, tmp_path / "corner.spice", netlist(tmp_path), bands=[5, 6])
    deck = card_lines(vcochar.POWERUP_DECK.read_text())
    assert "ren 0 en 1k" in deck
    assert {"vvcs vcs 0 {vctrl0}", "vb2s b2s 0 {bit2}", "vb1s b1s 0 {bit1}", "vb0s b0s 0 {bit0}"} <= set(deck)
    # band 5: bits 2 and 0 high
    assert ".param vctrl0=0.2 bit2=0.7 bit1=0 bit0=0.7" in case.splitlines()
    assert ".tran 1n {tstop} {tstart} {tmax} uic" in deck
    params = dict(kv.split("=") for ln in case.splitlines() if ln.startswith(".param") for kv in ln.split()[1:])
    assert float(params["tstop"]) == pytest.approx(vcochar.POWERUP_S)
    assert float(params["tstart"]) == pytest.approx(vcochar.POWERUP_S - vcochar.POWERUP_TAIL_S)
    assert float(params["tmax"]) == pytest.approx(vcochar.TABLE_POWERUP_STEP_S)
    assert float(params["tramp"]) == pytest.approx(vcochar.POWERUP_RAMP_S)
    assert not any(ln.startswith(".ic") for ln in deck + card_lines(case))


def test_case_without_the_cells_defines_inverter_stand_ins(tmp_path):
    case, files, _, real = vcochar.table_case(vcochar.default_levels(0.7), 0.7, tmp_path / "corner.spice",
                                              netlist(tmp_path, ()))
    assert real == [] and list(files) == ["cells.spice"]
    lines = case.splitlines()
    assert ".include selector_ck.sp" not in lines
    assert {".subckt akerin_prescaler vdd vss ck mc p", ".subckt akerin_selector_ck vdd vss ck",
            "Nls1 ld2 ck vss vss nmos_lvt l=20n nfin=3", "Nlp1 p ck vss vss nmos_lvt l=20n nfin=3"} <= set(lines)


def test_case_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SimError, match="missing"):
        vcochar.table_case(vcochar.default_levels(0.7), 0.7, tmp_path / "corner.spice", tmp_path / "none.spice")
    with pytest.raises(spice.SimError, match="missing"):
        vcochar.powerup_case(vcochar.default_levels(0.7), 0.7, tmp_path / "corner.spice", tmp_path / "none.spice")


def test_table_case_refuses_a_garbled_start(tmp_path):
    with pytest.raises((ValueError, TypeError)):
        vcochar.table_case(vcochar.default_levels(0.7), 0.7, tmp_path / "corner.spice", netlist(tmp_path),
                           start={"vbn": "x"})


@pytest.mark.parametrize("i0", [264e-6, 180e-6, 390e-6])
def test_check_start_passes_the_working_state(i0):
    vcochar.check_start(i0)


@pytest.mark.parametrize("i0", [0.0, 2e-9, 120e-6, 600e-6, -264e-6, float("nan")])
def test_check_start_fails_off_the_working_state(i0):
    with pytest.raises(spice.SimError, match="working state"):
        vcochar.check_start(i0)


RAW = """Title: power-up
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vbn)\tvoltage
\t2\tv(xbias.vk)\tvoltage
\t3\tv(n.xbias.nta#di)\tvoltage
Values:
 0\t1.6e-07
\t0.25
\t0.40
\t0.01
 1\t2.0e-07
\t0.31
\t0.42
\t0.02
"""


def test_read_nodes_takes_the_last_point(tmp_path):
    p = tmp_path / "nodes.raw"
    p.write_text(RAW)
    assert vcochar.read_nodes(p) == {"vbn": 0.31, "xbias.vk": 0.42}


@pytest.mark.parametrize("text", ["", RAW.replace("No. Points: 2", "No. Points: 3"),
                                  RAW.replace("0.42", "x"), RAW.replace("0.42", "nan")])
def test_read_nodes_garbled_fails(tmp_path, text):
    p = tmp_path / "nodes.raw"
    p.write_text(text)
    with pytest.raises(spice.SimError):
        vcochar.read_nodes(p)


def test_read_nodes_missing_fails(tmp_path):
    with pytest.raises(spice.SimError, match="missing"):
        vcochar.read_nodes(tmp_path / "nodes.raw")


def tail(i0=(264e-6, 264e-6), vmid=(0.3255, 0.3255)):
    return {"time": np.linspace(160e-9, 200e-9, 41), "i(Viu)": np.linspace(*i0, 41),
            "v(vmid)": np.linspace(*vmid, 41)}


def test_check_powerup_passes_a_flat_bias():
    vcochar.check_powerup(tail(i0=(264e-6, 264.15e-6), vmid=(0.3255, 0.3257)))


@pytest.mark.parametrize("kw", [{"i0": (240e-6, 264e-6)}, {"i0": (264e-6, 263.4e-6)},
                                {"vmid": (0.3245, 0.3255)}, {"vmid": (0.3255, 0.3249)}])
def test_check_powerup_fails_a_moving_bias(kw):
    with pytest.raises(spice.SimError, match="still moving"):
        vcochar.check_powerup(tail(**kw))


def test_check_powerup_fails_the_zero_state():
    with pytest.raises(spice.SimError, match="working state"):
        vcochar.check_powerup(tail(i0=(1e-9, 1e-9)))


def fake_run(tmp_path, monkeypatch, i0_start, f_hz=10e9, with_i0=True, powerup_i0=264e-6):
    """measure() on written tables: a square ck at f_hz, I0 = i0_start at t = 0 and 264 uA after."""
    t = np.arange(0.0, 80e-9, 5e-12)
    ck = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * f_hz * t + 0.3))
    i0 = np.where(t == 0, i0_start, 264e-6)
    rows = ["time v(ck) v(vctrl) v(vmid) i(Vddv)" + (" i(Viu)" if with_i0 else "")]
    for k in range(t.size):
        rows.append(f"{t[k]:.6e} {ck[k]:.4f} 0.3 0.3255 -1e-3" + (f" {i0[k]:.3e}" if with_i0 else ""))
    decks = {}

    def run(text, name, allow=(), inputs=None):
        d = tmp_path / name
        d.mkdir(exist_ok=True)
        deck = vcochar.POWERUP_DECK if name.endswith("_powerup") else vcochar.TABLE_DECK
        assert text == deck.read_text()
        assert set(inputs) == {"case.inc", "cells.spice", "selector_ck.sp"}
        decks[name] = inputs["case.inc"]
        # only the table run may meet a singular matrix at an internal node of the operating point
        assert allow == (() if name.endswith("_powerup") else (spice.SINGULAR_AT_OP, spice.SINGULAR_RING_AT_OP))
        if name.endswith("_powerup"):
            (d / "tail.tsv").write_text("time v(vmid) i(Viu)\n1.6e-07 0.3255 {0:.4e}\n2e-07 0.3255 {0:.4e}\n"
                                        .format(powerup_i0))
            (d / "nodes.raw").write_text(RAW)
        else:
            (d / "ck.tsv").write_text("\n".join(rows) + "\n")
        return d, ""

    monkeypatch.setattr(spice, "corner_files", lambda: (tmp_path / "corner.spice", netlist(tmp_path)))
    monkeypatch.setattr(spice, "corner_param", lambda name, default=None: "0.7")
    monkeypatch.setattr(spice, "run", run)
    return vcochar.measure(), decks


def test_measure_known_answer(tmp_path, monkeypatch):
    tab, decks = fake_run(tmp_path, monkeypatch, 264e-6)
    assert sorted(decks) == ["vcochar", "vcochar_powerup"]
    assert ".ic v(vbn)=0.31" in decks["vcochar"].splitlines()
    assert tab["f_ghz"] == pytest.approx(np.full((8, 3), 10.0), rel=1e-3)
    assert tab["p_mw"] == pytest.approx(np.full((8, 3), 0.7), rel=1e-6)
    assert tab["vmid"] == pytest.approx(0.3255)
    assert vcochar.read_tuning(tab["run"] / "tuning.txt")["f_ghz"] == pytest.approx(tab["f_ghz"], abs=1e-4)


def test_measure_fails_when_the_bias_is_off(tmp_path, monkeypatch):
    with pytest.raises(spice.SimError, match="working state"):
        fake_run(tmp_path, monkeypatch, 1e-9)


def test_measure_fails_when_the_powerup_left_the_bias_off(tmp_path, monkeypatch):
    with pytest.raises(spice.SimError, match="working state"):
        fake_run(tmp_path, monkeypatch, 264e-6, powerup_i0=2e-9)


def test_measure_fails_on_a_missing_current(tmp_path, monkeypatch):
    with pytest.raises(spice.SimError, match="no column"):
        fake_run(tmp_path, monkeypatch, 264e-6, with_i0=False)


def test_read_nodes_at_a_time_takes_the_point_before_it(tmp_path):
    p = tmp_path / "nodes.raw"
    p.write_text(RAW)
    assert vcochar.read_nodes(p, at=1.8e-7) == {"vbn": 0.25, "xbias.vk": 0.40}
    assert vcochar.read_nodes(p, at=2.0e-7) == {"vbn": 0.31, "xbias.vk": 0.42}
    with pytest.raises(spice.SimError, match="starts after"):
        vcochar.read_nodes(p, at=1.5e-7)


def powerup_param(case, name):
    line = next(ln for ln in case.splitlines() if ln.startswith(".param") and f" {name}=" in ln)
    return float(line.split(f" {name}=")[1].split()[0])


def test_powerup_case_takes_its_step(tmp_path):
    case, _, _ = vcochar.powerup_case(vcochar.default_levels(0.7), 0.7, tmp_path / "corner.spice",
                                      netlist(tmp_path), bands=[6, 7], step=40e-12)
    assert powerup_param(case, "tmax") == pytest.approx(40e-12)


def test_powerup_case_takes_its_length(tmp_path):
    case, _, _ = vcochar.powerup_case(vcochar.default_levels(0.7), 0.7, tmp_path / "corner.spice",
                                      netlist(tmp_path), bands=[6, 7], length=160e-9)
    assert powerup_param(case, "tstop") == pytest.approx(160e-9)
    assert powerup_param(case, "tstart") == pytest.approx(160e-9 - vcochar.POWERUP_TAIL_S)


def test_measure_fails_without_its_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(vcochar, "POWERUP_DECK", tmp_path / "none.sp")
    with pytest.raises(spice.SimError, match="missing deck"):
        fake_run(tmp_path, monkeypatch, 264e-6)


def test_gear_and_tight_tolerances_in_the_powerup_only():
    up = [ln for ln in card_lines(vcochar.POWERUP_DECK.read_text()) if ln.startswith(".option")]
    assert up == [".options method=gear interp reltol=1e-4 chgtol=1e-16"]
    table = card_lines(vcochar.TABLE_DECK.read_text())
    assert not any("reltol" in ln or "chgtol" in ln for ln in table)


def test_table_deck_saves_what_it_writes():
    cards = card_lines(vcochar.TABLE_DECK.read_text())
    saved = next(ln for ln in cards if ln.startswith(".save")).split()[1:]
    written = next(ln for ln in cards if ln.startswith("wrdata")).split()[2:]
    assert saved == written


# --- identical parallel units merged into one instance a group -------------------------------------

UNITS = """* units
.subckt one vdd vss
Na1 d g s vss nmos_lvt l=40n nfin=1 $ first unit
Na2 d g s vss nmos_lvt l=40n nfin=1
Na3 D G S VSS NMOS_LVT nfin=1 l=40n m=3
Nb1 d g s2 vss nmos_lvt l=40n nfin=1
Nc1 d g s vss nmos_lvt l=40n nfin=2
Nd1 d g s vss nmos_lvt l=40n
+ nfin=4
Nd2 d g s vss nmos_lvt l=40n nfin=4
R1 s vss 1k
.ends one
.subckt two vdd vss
Na1 d g s vss nmos_lvt l=40n nfin=1
.ends two
"""


def test_merge_units_counts_each_group_on_its_first_line():
    print("identical units, a continued line and an m already given merge; another node, size or cell stays")
    assert vcochar.merge_units(UNITS).splitlines() == [
        "* units", ".subckt one vdd vss",
        "Na1 d g s vss nmos_lvt l=40n nfin=1 m=5",
        "Nb1 d g s2 vss nmos_lvt l=40n nfin=1",
        "Nc1 d g s vss nmos_lvt l=40n nfin=2",
        "Nd1 d g s vss nmos_lvt l=40n nfin=4 m=2",
        "R1 s vss 1k", ".ends one", ".subckt two vdd vss",
        "Na1 d g s vss nmos_lvt l=40n nfin=1", ".ends two"]


def units(text):
    """(cell, terminals and model, parameters) -> number of units, m counted."""
    out, cell = {}, None
    for line in vcochar.merge_units(text).splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            cell = words[1]
        elif words and words[0][0] in "Nn":
            m = [float(w[2:]) for w in words[6:] if w.startswith("m=")]
            key = (cell, tuple(words[1:6]), tuple(sorted(w for w in words[6:] if not w.startswith("m="))))
            out[key] = out.get(key, 0) + (m[0] if m else 1)
    return out


@pytest.mark.parametrize("path", [ROOT / "blocks" / "akerin_vco.sp", ROOT / "blocks" / "akerin_bias.sp",
                                  vcochar.SELECTOR_CK])
def test_merged_blocks_keep_every_unit(path):
    print(f"{path.name}: the merged copy holds every unit, on fewer instances")
    text = path.read_text()
    every = [ln for ln in text.splitlines() if ln.startswith(("N", "n"))]
    assert every and not any(" m=" in ln.split("$")[0] for ln in every)
    merged = units(text)
    assert sum(merged.values()) == len(every)
    assert len(merged) < len(every)


def test_seeded_units_stay_apart():
    print("a delvtrand drawn for each unit leaves nothing to merge")
    rng = np.random.default_rng(1)
    plain = ["Na1 d g s vss nmos_lvt l=40n nfin=1"] * 4 + ["R1 s vss 1k"]
    seeded = [f"{ln} delvtrand={rng.normal(0, 0.012):.6e}" if ln.startswith("N") else ln for ln in plain]
    text = "\n".join([".subckt one", *seeded, ".ends one"]) + "\n"
    assert vcochar.merge_units(text) == text


@pytest.mark.parametrize("line", ["Na1 d g s vss", "Na1 d g s vss nmos_lvt l = 40n", "Na1 d g s vss nmos_lvt m=x",
                                  "Na1 d g s vss nmos_lvt m=2 m=3", "Na1 d g s vss nmos_lvt nfin="])
def test_merge_units_refuses_a_garbled_transistor(line):
    with pytest.raises(spice.SimError, match="unparsed transistor"):
        vcochar.merge_units(f".subckt one\n{line}\n.ends one\n")
