"""Tests of the ngspice runner and table reader"""

import math
import pathlib
import re

import numpy as np
import pytest

from akerin import spice
from akerin.spice import SimError

CASES = pathlib.Path(__file__).parent / "cases"

# A two-line RC: 1 kOhm into 1 pF (tau = 1 ns), a 0 -> 1 V step with a 10 ps edge.
RC_DECK = """rc step
V1 in 0 pulse(0 1 0 10p 10p 5n 10n)
R1 in out 1k
C1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 5p 3n
wrdata rc.txt v(out) i(v1)
.endc
.end
"""


@pytest.fixture
def runs(tmp_path, monkeypatch):
    """Runs land in a fresh folder, not in the project's build/."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


# --- read_table -------------------------------------------------------------------------------

def test_read_table_known_values():
    t = spice.read_table(CASES / "table_ok.txt", names=["time", "v(out)", "i(v1)"])
    assert list(t) == ["time", "v(out)", "i(v1)"]
    np.testing.assert_array_equal(t["time"], [0.0, 1e-10, 2.5e-10])
    np.testing.assert_array_equal(t["v(out)"], [0.0, 0.25, 0.7])
    np.testing.assert_array_equal(t["i(v1)"], [0.0, -1.5e-3, -2e-3])  # sign kept as written


@pytest.mark.parametrize("case", [
    "table_missing.txt",        # no such file
    "table_empty.txt",          # empty file
    "table_header_only.txt",    # names but no rows
    "table_no_header.txt",      # numbers but no names
    "table_ragged.txt",         # a row short of a cell
    "table_text.txt",           # a cell that is not a number
    "table_nan.txt",            # nan
    "table_inf.txt",            # -inf
])
def test_read_table_refuses_garbled(case):
    with pytest.raises(SimError):
        spice.read_table(CASES / case)


def test_read_table_missing_column():
    with pytest.raises(SimError, match="no column v\\(nope\\)"):
        spice.read_table(CASES / "table_ok.txt", names=["time", "v(nope)"])


# --- run and its log check ----------------------------------------------------------------------

def test_run_rc_known_answer(runs):
    d, log = spice.run(RC_DECK, "rc")
    assert d == runs / "rc" and (d / "run.log").read_text() == log
    t = spice.read_table(d / "rc.txt", names=["time", "v(out)", "i(v1)"])
    tau, t_mid = 1e-9, 5e-12  # the step's mid-point
    for when in (1e-9, 2e-9):
        want = 1 - math.exp(-(when - t_mid) / tau)
        assert np.interp(when, t["time"], t["v(out)"]) == pytest.approx(want, rel=1e-2)
    # The source delivers: its branch current reads negative, 1 mA just after the step.
    assert np.interp(20e-12, t["time"], t["i(v1)"]) == pytest.approx(-1e-3, rel=3e-2)


def test_run_raises_on_nonzero_exit(runs):
    deck = "bad subckt\nV1 in 0 1\nX1 in 0 nosuch\n.tran 1p 10p\n.end\n"
    with pytest.raises(SimError):
        spice.run(deck, "bad_subckt")


# A measure that fails: ngspice still exits 0, so only the log tells.
FAILED_MEAS = RC_DECK.replace("wrdata rc.txt v(out) i(v1)", "meas tran tx when v(out)=5 rise=1")


def test_run_raises_on_error_in_log_with_exit_0(runs):
    with pytest.raises(SimError, match="tx"):
        spice.run(FAILED_MEAS, "bad_meas")


def test_run_allow_lets_an_expected_line_pass(runs):
    d, log = spice.run(FAILED_MEAS, "bad_meas_allowed", allow=[r"\btx\b"])
    assert "failed" in log


def test_run_abort_with_exit_0_raises(runs):
    deck = (CASES / "abort_exit0.sp").read_text()
    # Allow the source's own error lines, so that only the abort can void the run.
    with pytest.raises(SimError, match="(?i)timestep too small|aborted"):
        spice.run(deck, "abort", allow=[r"out of range for sqrt"])
    # ngspice did exit 0 and left a part of its table.
    assert (runs / "abort" / "part.txt").is_file()


def test_reused_folder_never_hands_over_the_last_table(runs):
    d, _ = spice.run(RC_DECK, "same")
    assert (d / "rc.txt").is_file()
    deck = (CASES / "abort_exit0.sp").read_text()
    with pytest.raises(SimError):
        spice.run(deck, "same")
    assert not (d / "rc.txt").exists()
    with pytest.raises(SimError, match="missing table"):
        spice.read_table(d / "rc.txt")


def test_run_writes_its_inputs_after_emptying_the_folder(runs):
    (runs / "inc").mkdir()
    (runs / "inc" / "stale.txt").write_text("old\n")
    deck = RC_DECK.replace("C1 out 0 1p", ".include load.sp")
    d, _ = spice.run(deck, "inc", inputs={"load.sp": "C1 out 0 2p\n"})
    assert not (d / "stale.txt").exists()
    t = spice.read_table(d / "rc.txt", names=["time", "v(out)"])
    # 2 pF gives tau = 2 ns (1 pF, the deck's own, would read 0.63 at 1 ns).
    want = 1 - math.exp(-(1e-9 - 5e-12) / 2e-9)
    assert np.interp(1e-9, t["time"], t["v(out)"]) == pytest.approx(want, rel=1e-2)


def test_missing_pdk_root_fails(runs, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimError, match="PDK_ROOT"):
        spice.run(RC_DECK, "nokit")
    assert not (runs / "nokit").exists()


def test_pdk_root_without_the_kit_fails(runs, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SimError, match="bsimcmg.osdi"):
        spice.run(RC_DECK, "nokit")


# --- log check: singular matrix and d_cosim times -----------------------------------------------

def test_singular_matrix_is_fatal():
    log = (CASES / "log_singular_matrix.txt").read_text()
    with pytest.raises(SimError, match="singular matrix"):
        spice.check_log(log, "loop")


def test_singular_matrix_passes_only_where_allowed():
    log = (CASES / "log_singular_matrix.txt").read_text()
    spice.check_log(log, "loop", allow=[r"singular matrix"])
    with pytest.raises(SimError):
        spice.check_log(log, "loop", allow=[r"\btx\b"])


def test_cosim_equal_times_pass():
    spice.check_log((CASES / "log_cosim_behind_equal.txt").read_text(), "model")


@pytest.mark.parametrize("case", ["log_cosim_behind_late.txt", "log_cosim_behind_ahead.txt"])
def test_cosim_unequal_times_fail_either_way(case):
    with pytest.raises(SimError, match="unequal times"):
        spice.check_log((CASES / case).read_text(), "model")


@pytest.mark.parametrize("case", ["log_cosim_behind_cut.txt", "log_cosim_behind_garbled.txt"])
def test_cosim_report_without_readable_times_fails(case):
    with pytest.raises(SimError, match="d_cosim"):
        spice.check_log((CASES / case).read_text(), "model")


def test_clean_log_passes():
    spice.check_log("Circuit: rc step\nNo. of Data Rows : 615\n", "rc")


# --- corner files and figures -----------------------------------------------------------------

def test_corner_files_unset_raises(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SimError):
        spice.corner_files()


def test_corner_files_missing_file_raises(monkeypatch, tmp_path):
    (tmp_path / "hdr.sp").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "hdr.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "gone.sp"))
    with pytest.raises(SimError):
        spice.corner_files()


def test_figure_prints_name_equals_number(capsys):
    spice.figure("phase_error_ps", 13.25, "run loop/tt, schematic")
    out = capsys.readouterr().out.splitlines()
    assert out == ["# phase_error_ps: run loop/tt, schematic", "phase_error_ps = 13.25"]


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf")])
def test_figure_refuses_non_finite(bad):
    with pytest.raises(SimError):
        spice.figure("x", bad, "test")


OP_LOG = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check nodes n.xcp.nsk62#t and xcp.sk6_1
Warning: singular matrix:  check node n.xcp.nsk73#t
Note: Dynamic gmin stepping completed
"""


def test_singular_matrix_while_stepping_to_the_operating_point_passes():
    spice.check_op_log("Initial Transient Solution\n")
    spice.check_op_log(OP_LOG)
    spice.check_op_log(OP_LOG.replace("Dynamic gmin", "Source"))


def test_singular_matrix_outside_the_operating_point_search_fails():
    with pytest.raises(Exception, match="singular"):
        spice.check_op_log(OP_LOG + "Warning: singular matrix:  check node n.xcp.nsk73#t\n")
    with pytest.raises(Exception, match="singular"):
        spice.check_op_log(OP_LOG.replace("Note: Dynamic gmin stepping completed\n", ""))


def test_only_device_internal_nodes_are_allowed_a_singular_matrix():
    assert re.search(spice.SINGULAR_AT_OP, "Warning: singular matrix:  check nodes n.xcp.nsk62#t and xcp.sk6_1")
    assert re.search(spice.SINGULAR_AT_OP, "Warning: singular matrix:  check node n.xvco.npi1#t")
    assert not re.search(spice.SINGULAR_AT_OP, "Warning: singular matrix:  check node vctrl")
    assert not re.search(spice.SINGULAR_AT_OP, "Warning: singular matrix:  check nodes xcp.sk6_1 and vdd")
    assert re.search(spice.SINGULAR_AT_OP, "Warning: singular matrix:  check node n.xcp.nsk53#di")
    assert not re.search(spice.SINGULAR_AT_OP, "Warning: singular matrix:  check node n.xcp.nsk53#dix")


def test_singular_ring_at_op_takes_only_vco_nodes_against_a_branch_or_vctrl():
    ring = "Warning: singular matrix:  check nodes xvco.pbl and vddv#branch"
    assert re.search(spice.SINGULAR_RING_AT_OP, ring)
    assert not re.search(spice.SINGULAR_AT_OP, ring)
    assert not re.search(spice.SINGULAR_RING_AT_OP, "Warning: singular matrix:  check nodes xbias.vk and vddv#branch")
    assert not re.search(spice.SINGULAR_RING_AT_OP, "Warning: singular matrix:  check node xvco.pbl")
    assert re.search(spice.SINGULAR_RING_AT_OP, "Warning: singular matrix:  check nodes xvco.pbl and vctrl")
    assert not re.search(spice.SINGULAR_RING_AT_OP, "Warning: singular matrix:  check nodes xvco.pbl and vctrlx")
    assert not re.search(spice.SINGULAR_RING_AT_OP, "Warning: singular matrix:  check nodes xvco.pbl and vmid")


def test_bench_main_states_its_cpu_time_and_exit(capsys):
    def work():
        sum(k * k for k in range(200000))
        return 0

    with pytest.raises(SystemExit) as done:
        spice.bench_main(work, "probe")
    assert done.value.code == 0
    line = capsys.readouterr().out.strip().splitlines()[-1]
    assert line.startswith("# cpu: ") and line.endswith(" s in the bench and its simulations")
    assert float(line.split()[2]) > 0


def test_bench_main_failure_exits_1_and_still_states_its_cpu_time(capsys):
    def fails():
        raise spice.SimError("no operating point")

    with pytest.raises(SystemExit) as done:
        spice.bench_main(fails, "probe")
    assert done.value.code == 1
    out = capsys.readouterr()
    assert "probe bench failed: no operating point" in out.err
    assert out.out.strip().splitlines()[-1].startswith("# cpu: ")
