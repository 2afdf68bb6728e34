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
