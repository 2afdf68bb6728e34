"""Akerin ngspice runner and table reader"""

import os
import pathlib
import re
import shutil
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Lines of an ngspice log that void a run (a failed ASAP7 run can exit 0).
_FATAL = re.compile(
    r"(^\s*error\b|\berror:|timestep too small|simulation\(s\) aborted|\bfatal\b|"
    r"singular matrix|unknown subckt|unknown model|could not find|no such vector|"
    r"measure\b.*\bfailed|is not available or has zero length)",
    re.IGNORECASE | re.MULTILINE,
)

# d_cosim's report that an analog time point reached the digital side late: the header, then the
# two times on their own lines.
_BEHIND = re.compile(r"XSPICE time is behind vtime:[^\n]*", re.IGNORECASE)
_BEHIND_TIMES = re.compile(r"[^\n]*\n\s*XSPICE\s+(\S+)\s*\n\s*Cosim\s+(\S+)", re.IGNORECASE)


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


def kit_osdi():
    """The kit's compiled BSIM-CMG model, from $PDK_ROOT; SimError when either is missing."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimError("PDK_ROOT is not set: point it at the folder that holds asap7/")
    osdi = pathlib.Path(pdk) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.is_file():
        raise SimError(f"missing kit model {osdi} (PDK_ROOT={pdk})")
    return osdi


def workdir(name):
    """The folder of one run, under $SIGNOFF_DIR (or build/runs when run outside signoff)."""
    base = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs"))
    d = base / name
    d.mkdir(parents=True, exist_ok=True)
    return d


def check_log(log, name, allow=()):
    """Raise SimError on the first line of an ngspice log that voids the run.

    allow: regular expressions of fatal-looking lines that this run expects. d_cosim's "XSPICE time
    is behind vtime" passes only when its two times are equal, because unequal ones mean the digital
    side ran past an analog step that was then rejected.
    """
    for m in _FATAL.finditer(log):
        line = log[log.rfind("\n", 0, m.start()) + 1: log.find("\n", m.end())]
        if not any(re.search(a, line, re.IGNORECASE) for a in allow):
            raise SimError(f"{name}: {line.strip()}")
    for m in _BEHIND.finditer(log):
        times = _BEHIND_TIMES.match(log, m.start())
        if not times:
            raise SimError(f"{name}: d_cosim's time report is not followed by its two times")
        try:
            xspice, cosim = float(times.group(1)), float(times.group(2))
        except ValueError:
            raise SimError(f"{name}: unreadable d_cosim times {times.group(1)!r}, {times.group(2)!r}") from None
        if xspice != cosim:
            raise SimError(f"{name}: d_cosim reports unequal times, XSPICE {xspice:.16g} and the digital "
                           f"side {cosim:.16g}")


# Newton's first try can meet a singular matrix at a device's internal node (n.<instance>#t, #di, #si)
# before gmin stepping finds the operating point. A run that allows these lines must pass check_op_log.
SINGULAR_AT_OP = r"singular matrix:\s+check nodes? n\.\S+#(t|di|si)\b"
# The ring table's start meets it at one of the VCO's own nodes against a supply's branch or the driven
# vctrl: the ring's nodes start held from the power-up and the control path is solved around them.
SINGULAR_RING_AT_OP = r"singular matrix:\s+check nodes? xvco\.\S+ and (\S+#branch|vctrl)\b"
OP_FOUND = re.compile(r"(dynamic gmin|true gmin|source) stepping completed", re.IGNORECASE)


def check_op_log(log):
    """Fail when the log has a singular matrix after the operating point was found, or with no sign
    that stepping found it."""
    singular = [m.start() for m in re.finditer(r"singular matrix", log, re.IGNORECASE)]
    if not singular:
        return
    found = [m.start() for m in OP_FOUND.finditer(log)]
    if not found or max(singular) > min(found):
        raise SimError("a singular matrix outside the operating point's search")


def run(deck, name, osdi=(), allow=(), inputs=None):
    """Run one deck in its own folder; return (folder, log text). Raise SimError on any failure.

    osdi: extra compiled Verilog-A models to load besides the kit's. allow: regular expressions
    of log lines that this deck expects and that are not failures. inputs: file name -> text of
    extra files the deck reads from its folder.
    """
    kit = kit_osdi()
    d = workdir(name)
    # Empty the folder first: a run that dies early must not leave the previous run's tables to be read.
    shutil.rmtree(d)
    d.mkdir(parents=True)
    init = ["set num_threads=1", "set ng_nomodcheck", f"osdi {kit}"]
    init += [f"osdi {pathlib.Path(o).resolve()}" for o in osdi]
    (d / ".spiceinit").write_text("\n".join(init) + "\n")
    (d / "run.sp").write_text(deck)
    for file_name, text in (inputs or {}).items():
        (d / file_name).write_text(text)
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, capture_output=True, text=True)
    log = p.stdout + p.stderr
    (d / "run.log").write_text(log)
    if p.returncode != 0:
        raise SimError(f"{name}: ngspice exit {p.returncode}; see {d / 'run.log'}")
    try:
        check_log(log, name, allow)
    except SimError as e:
        raise SimError(f"{e}; see {d / 'run.log'}") from None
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


def cpu_seconds():
    """CPU seconds of this process and of every child it has waited for (simulations, workers)."""
    import resource
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def bench_main(main, bench):
    """Run a bench script's main(): a failed simulation or measurement is printed and exits 1.

    The last line gives the CPU time of the bench and its simulations, which the CI cost report reads:
    a bench that runs simulations side by side uses more cores than its wall time shows.
    """
    import sys
    rc = 1
    try:
        rc = main() or 0
    except (SimError, ValueError) as e:
        print(f"{bench} bench failed: {e}", file=sys.stderr)
    finally:
        print(f"# cpu: {cpu_seconds():.1f} s in the bench and its simulations", flush=True)
    sys.exit(rc)
