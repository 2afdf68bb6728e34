"""Tests of the RTL bench's reading of testbench output."""

import importlib.util
import pathlib
import subprocess

import pytest

from akerin import spice

_PATH = pathlib.Path(__file__).resolve().parents[1] / "benches" / "rtl.py"
_spec = importlib.util.spec_from_file_location("rtl_bench", _PATH)
rtl = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rtl)

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_known_pass_and_fail():
    assert rtl.parse_run(case("rtl_ctrl_pass.log"), 0, reset=False) == (3, 0)
    assert rtl.parse_run(case("rtl_ctrl_fail.log"), 1, reset=False) == (2, 3)
    assert rtl.parse_run(case("rtl_reset_pass.log"), 0, reset=True) == (3, 0)


def test_exit_code_must_agree():
    with pytest.raises(ValueError, match="exit code"):
        rtl.parse_run(case("rtl_ctrl_pass.log"), 1, reset=False)
    with pytest.raises(ValueError, match="exit code"):
        rtl.parse_run(case("rtl_ctrl_fail.log"), 0, reset=False)


@pytest.mark.parametrize("name, code", [("rtl_ctrl_unfinished.log", 0), ("rtl_ctrl_unfinished.log", -11),
                                        ("rtl_ctrl_count_mismatch.log", 0)])
def test_unfinished_or_garbled_fails(name, code):
    with pytest.raises(ValueError):
        rtl.parse_run(case(name), code, reset=False)


def test_empty_or_doubled_summary_fails():
    with pytest.raises(ValueError):
        rtl.parse_run("", 0, reset=False)
    with pytest.raises(ValueError, match="no case"):
        rtl.parse_run("0 passed, 0 failed\n", 0, reset=False)
    doubled = case("rtl_ctrl_pass.log") + "3 passed, 0 failed\n"
    with pytest.raises(ValueError, match="found 2"):
        rtl.parse_run(doubled, 0, reset=False)


def test_reset_unknowns():
    with pytest.raises(ValueError, match="reset_unknowns"):
        rtl.parse_run(case("rtl_reset_no_unknowns.log"), 0, reset=True)
    with pytest.raises(ValueError, match="unknown outputs"):
        rtl.parse_run(case("rtl_reset_unknowns_as_pass.log"), 0, reset=True)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_totals_sum_every_testbench(order):
    counts = {"a": (1, 2), "b": (4, 3)}
    results = {name: counts[name] for name in order}
    assert rtl.totals(results) == (10, 5)


def test_totals_of_nothing_fails():
    with pytest.raises(ValueError):
        rtl.totals({})


def test_missing_testbench_fails(tmp_path):
    with pytest.raises(spice.SimError):
        rtl.run(tmp_path, "tb_missing")


def test_time_out_fails(tmp_path, monkeypatch):
    def hung(*args, **kwargs):
        raise subprocess.TimeoutExpired(args[0], kwargs.get("timeout"))
    monkeypatch.setattr(rtl.subprocess, "run", hung)
    with pytest.raises(spice.SimError, match="did not finish"):
        rtl.run(tmp_path, "tb_akerin_ctrl")
    with pytest.raises(spice.SimError, match="did not compile"):
        rtl.build(tmp_path)
