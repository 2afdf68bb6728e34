"""Akerin logic constants, read from the RTL"""

import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]
PKG = ROOT / "rtl" / "akerin_pkg.sv"
TREF = 3.2e-9


def read(name, path=PKG):
    """The integer value of `localparam int unsigned NAME = value;` in the package; fails if absent."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"missing RTL package {path}")
    hits = re.findall(rf"^\s*localparam\s+int\s+unsigned\s+{re.escape(name)}\s*=\s*(\d+)\s*;",
                      path.read_text(), re.MULTILINE)
    if len(hits) != 1:
        raise ValueError(f"{path}: expected one localparam {name}, found {len(hits)}")
    return int(hits[0])


def first_count_s(path=PKG):
    """Time from hold rising to the search's first count window (s)."""
    return read("FIRST_COUNT_CYC", path) * TREF
