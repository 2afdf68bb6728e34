"""Run Akerin's ngspice decks and read the tables they write.

A bench deck is text that includes the corner header and the cell netlist that signoff hands a
command bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST). Each run gets its own folder with a .spiceinit
that loads the kit's BSIM-CMG model and keeps ngspice to one thread. A run fails loudly: a non-zero
exit, an error line in the log, a missing table or a garbled one is an exception, never a zero.
"""

import os
import pathlib
import re
import subprocess

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI = f"{PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi"
ROOT = pathlib.Path(__file__).resolve().parents[1]

# Lines of an ngspice log that void a run (a failed ASAP7 run can exit 0).
_FATAL = re.compile(
    r"(^\s*error\b|\berror:|timestep too small|simulation\(s\) aborted|\bfatal\b|"
    r"unknown subckt|unknown model|could not find|no such vector|"
    r"measure\b.*\bfailed|is not available or has zero length)",
    re.IGNORECASE | re.MULTILINE,
)


class SimError(RuntimeError):
    """A simulation or a table read that did not give a trustworthy result."""


def corner_files():
    """The corner header and cell netlist that signoff wrote for this bench run."""
    hdr = os.environ.get("SIGNOFF_HEADER")
    net = os.environ.get("SIGNOFF_NETLIST")
    if not hdr or not net:
        raise SimError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set: run the bench through signoff")
    for p in (hdr, net):
        if not pathlib.Path(p).is_file():
            raise SimError(f"missing corner file {p}")
    return hdr, net


def corner_param(name, default=None):
    """A corner parameter signoff exports (SIGNOFF_VDD, SIGNOFF_CWIRE, ...), as text."""
    v = os.environ.get("SIGNOFF_" + name.upper(), default)
    if v is None:
        raise SimError(f"SIGNOFF_{name.upper()} is not set")
    return v


def workdir(name):
    """A fresh folder for one run, under $SIGNOFF_DIR (or build/runs when run outside signoff)."""
    base = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs"))
    d = base / name
    d.mkdir(parents=True, exist_ok=True)
    return d


def run(deck, name, osdi=(), allow=()):
    """Run one deck in its own folder; return (folder, log text). Raise SimError on any failure.

    osdi: extra compiled Verilog-A models to load besides the kit's. allow: regular expressions
    of log lines that this deck expects and that are not failures.
    """
    d = workdir(name)
    init = ["set num_threads=1", "set ng_nomodcheck", f"osdi {OSDI}"]
    init += [f"osdi {pathlib.Path(o).resolve()}" for o in osdi]
    (d / ".spiceinit").write_text("\n".join(init) + "\n")
    (d / "run.sp").write_text(deck)
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, capture_output=True, text=True)
    log = p.stdout + p.stderr
    (d / "run.log").write_text(log)
    if p.returncode != 0:
        raise SimError(f"{name}: ngspice exit {p.returncode}; see {d / 'run.log'}")
    for m in _FATAL.finditer(log):
        line = log[log.rfind("\n", 0, m.start()) + 1: log.find("\n", m.end())]
        if not any(re.search(a, line, re.IGNORECASE) for a in allow):
            raise SimError(f"{name}: {line.strip()}; see {d / 'run.log'}")
    return d, log


def read_table(path, names=None):
    """Read a table written by ngspice's wrdata with wr_singlescale and wr_vecnames set.

    Returns a dict of column name -> numpy array. Fails on a missing file, a missing header,
    a non-numeric cell, a ragged row, an empty table or a missing wanted column.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimError(f"missing table {path}")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 2:
        raise SimError(f"empty table {path}")
    head = lines[0].split()
    try:
        float(head[0])
        raise SimError(f"table {path} has no header of names (set wr_vecnames)")
    except ValueError:
        pass
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        cells = ln.split()
        if len(cells) != len(head):
            raise SimError(f"table {path} line {k}: {len(cells)} cells for {len(head)} names")
        try:
            rows.append([float(c) for c in cells])
        except ValueError as e:
            raise SimError(f"table {path} line {k}: {e}") from None
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise SimError(f"table {path} holds a non-finite value")
    cols = {h: a[:, i] for i, h in enumerate(head)}
    for n in names or ():
        if n not in cols:
            raise SimError(f"table {path} has no column {n}; it has {', '.join(head)}")
    return cols


def figure(name, value, source):
    """Print one figure the way signoff reads it ('name = number'), after a line naming its run."""
    if value is None or not np.isfinite(value):
        raise SimError(f"figure {name} has no finite value")
    print(f"# {name}: {source}", flush=True)
    print(f"{name} = {value:.6g}", flush=True)


def bench_main(main, bench):
    """Run a bench script's main(): a failed simulation or measurement is printed and exits 1."""
    import sys
    try:
        rc = main()
    except (SimError, ValueError) as e:
        print(f"{bench} bench failed: {e}", file=sys.stderr)
        sys.exit(1)
    sys.exit(rc or 0)
