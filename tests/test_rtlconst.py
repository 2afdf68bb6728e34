import pytest

from akerin import rtlconst


def test_reads_the_package():
    assert rtlconst.read("FIRST_COUNT_CYC") >= 32
    assert rtlconst.first_count_s() == pytest.approx(rtlconst.read("FIRST_COUNT_CYC") * 3.2e-9)


def test_known_value(tmp_path):
    p = tmp_path / "pkg.sv"
    p.write_text("package p;\n  localparam int unsigned FIRST_COUNT_CYC = 125;\nendpackage\n")
    assert rtlconst.first_count_s(p) == pytest.approx(400e-9)


def test_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ValueError):
        rtlconst.read("FIRST_COUNT_CYC", tmp_path / "none.sv")
    p = tmp_path / "pkg.sv"
    p.write_text("localparam int unsigned FIRST_COUNT_CYC = ;\n")
    with pytest.raises(ValueError):
        rtlconst.read("FIRST_COUNT_CYC", p)
    p.write_text("localparam int unsigned FIRST_COUNT_CYC = 1;\nlocalparam int unsigned FIRST_COUNT_CYC = 2;\n")
    with pytest.raises(ValueError):
        rtlconst.read("FIRST_COUNT_CYC", p)


def test_acquisition_time_out_beside_pragmas(tmp_path):
    assert rtlconst.read("ACQ_TIMEOUT_CYC") > rtlconst.read("FIRST_COUNT_CYC")
    p = tmp_path / "pkg.sv"
    p.write_text("  /* verilator lint_off UNUSEDPARAM */\n  localparam int unsigned ACQ_TIMEOUT_CYC = 1000;\n"
                 "  /* verilator lint_on UNUSEDPARAM */\n")
    assert rtlconst.read("ACQ_TIMEOUT_CYC", p) == 1000
