# ----------------------------------------------------------------------------
# spice.py: corner headers, cell netlists and ngspice runs
# ----------------------------------------------------------------------------
"""Runs ngspice on the corner's header and the lane's netlists.

Under `signoff run` a bench takes the header and the leaf-cell netlist that
signoff wrote ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) and works in $SIGNOFF_DIR.
Run by make, it writes the same header from the locked corner table and
joins the netlisted leaf cells from build/cells. Outside sign-off a bench
also takes a crossed corner from samphire/extra_corners.toml, and either
kind with WIRE_SUFFIX for doubled wire loads (ss_hot+w2).
"""

import os
import re
import resource
import subprocess
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "samphire_dq.limits.toml"
EXTRA_CORNERS = ROOT / "samphire" / "extra_corners.toml"
WIRE_SUFFIX = "+w2"
CELLS = ROOT / "build" / "cells"
LEVELS = ROOT / "build" / "spice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
END_TOLERANCE = 1e-12
HEADER_PARAMS = ("vdd", "vddq", "rscale", "cscale", "wscale")


class SimulationError(RuntimeError):
    """ngspice failed, stopped early or left a measure undone."""


def corners():
    """The locked corner table, by name."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {c["name"]: c for c in table["corner"]}


def extra_corners(path=None):
    """The crossed corners, by name, each inside the locked corners' spread.

    A crossed corner takes every supply, temperature and passive scale from
    the range that the locked corners span, so it never leaves the
    specification's ranges.
    """
    with open(path or EXTRA_CORNERS, "rb") as handle:
        table = tomllib.load(handle)
    locked = corners()
    extra = {}
    for entry in table["corner"]:
        name = entry["name"]
        if name in locked or name in extra or WIRE_SUFFIX in name:
            raise ValueError("crossed corner %r clashes with another corner name" % name)
        if entry["process"] not in MODELS:
            raise ValueError("crossed corner %s: unknown process %r" % (name, entry["process"]))
        if not entry.get("reason"):
            raise ValueError("crossed corner %s gives no reason" % name)
        values = dict(entry["params"], vdd=entry["vdd"], temp=entry["temp"])
        for key in ("vdd", "temp", "vddq", "rscale", "cscale", "wscale"):
            if key not in values:
                raise ValueError("crossed corner %s sets no %s" % (name, key))
            span = [c[key] if key in ("vdd", "temp") else c["params"][key]
                    for c in locked.values()]
            if not min(span) <= values[key] <= max(span):
                raise ValueError("crossed corner %s: %s = %g lies outside the locked "
                                 "corners' %g to %g" % (name, key, values[key],
                                                        min(span), max(span)))
        extra[name] = entry
    return extra


def base_corner(name):
    """A corner's name without its wire-load suffix."""
    return name[:-len(WIRE_SUFFIX)] if name.endswith(WIRE_SUFFIX) else name


def corner_entry(name):
    """The table entry of a locked or crossed corner, wire suffix applied."""
    base, doubled = base_corner(name), name.endswith(WIRE_SUFFIX)
    table = corners()
    if base not in table:
        table.update(extra_corners())
    if base not in table:
        raise ValueError("unknown corner %r: one of %s, optionally with %s" % (
            name, ", ".join(table), WIRE_SUFFIX))
    entry = dict(table[base], name=name, params=dict(table[base]["params"]))
    if doubled:
        entry["params"]["wscale"] *= 2
    return entry


def header_text(corner):
    """The corner's header, as signoff writes it."""
    c = corner_entry(corner)
    lines = ["* " + corner,
             ".include %s" % (PDK_ROOT / "asap7/models/ngspice" /
                              MODELS[c["process"]]),
             ".option seed=1",
             ".temp %g" % c["temp"],
             ".param vdd=%g" % c["vdd"]]
    lines += [".param %s=%g" % item for item in c["params"].items()]
    return "\n".join(lines) + "\n"


class Context:
    """Where a bench runs and what it includes."""

    def __init__(self, bench, corner=None, cells=None):
        self.under_signoff = "SIGNOFF_HEADER" in os.environ
        if self.under_signoff:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.workdir = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        else:
            self.corner = corner or "tt"
            header = header_text(self.corner)
            self.workdir = ROOT / "build" / "run" / bench / self.corner
            self.workdir.mkdir(parents=True, exist_ok=True)
            self.header = self.workdir / "header.spice"
            self.header.write_text(header)
            self.netlist = self.workdir / "cells.spice"
            self.netlist.write_text(leaf_netlist(cells))
        self.params = self.read_params()

    @property
    def process(self):
        """The corner's process (tt, ss or ff)."""
        if self.under_signoff:
            return os.environ["SIGNOFF_PROCESS"]
        return corner_entry(self.corner)["process"]

    def read_params(self):
        """The .param values of the header, with temp and vdd."""
        params = {}
        for line in self.header.read_text().splitlines():
            match = re.match(r"\.param\s+(\w+)\s*=\s*(\S+)", line.strip(), re.I)
            if match:
                params[match.group(1).lower()] = float(match.group(2))
            match = re.match(r"\.temp\s+(\S+)", line.strip(), re.I)
            if match:
                params["temp"] = float(match.group(1))
        for key in HEADER_PARAMS + ("temp",):
            if key not in params:
                raise SimulationError("header %s sets no %s" % (self.header, key))
        return params

    def includes(self, levels=()):
        """Include lines for the header, the cells and SPICE levels."""
        lines = [".include %s" % self.header, ".include %s" % self.netlist]
        for name in levels:
            path = LEVELS / (name + ".sp")
            if not path.exists():
                raise SimulationError("no built SPICE level %s (run make)" % path)
            lines.append(".include %s" % path)
        return "\n".join(lines) + "\n"


def leaf_netlist(cells=None):
    """The netlisted leaf cells, as make builds them (all by default)."""
    if cells is None:
        files = sorted(CELLS.glob("*.spice"))
    else:
        files = [CELLS / (name + ".spice") for name in cells]
    missing = [str(path) for path in files if not path.exists()]
    if missing or not files:
        raise SimulationError("leaf cells not built (run make): %s" %
                              (", ".join(missing) or CELLS))
    return "".join(path.read_text() for path in files)


def write_spiceinit(workdir):
    """The run folder's .spiceinit (OSDI models, one thread), replaced in one
    step. Two runs share a folder (the strobe sweep's two parts), and with a
    plain rewrite one ngspice read the file while the other run had emptied
    it, so it loaded no models."""
    text = "osdi %s\nset num_threads=1\n" % OSDI
    handle, temporary = tempfile.mkstemp(prefix=".spiceinit.", dir=workdir)
    with os.fdopen(handle, "w") as out:
        out.write(text)
    os.replace(temporary, Path(workdir) / ".spiceinit")


def run(deck_text, workdir, name="deck", tstop=None):
    """Runs one deck in batch mode and returns its printed figures.

    The deck's .control block must print `t_end = <last time point>` after
    the transient when tstop is given. check_log judges the log. A deck that
    allows source stepping alone (gminsteps=0) and whose source stepping
    failed runs once more with gmin stepping allowed, and that run is judged.
    """
    return run_logged(deck_text, workdir, name, tstop)[0]


def run_logged(deck_text, workdir, name="deck", tstop=None):
    """As run, and the text of the log that was judged, which is the gmin
    retry's own log when the deck ran twice."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(workdir)
    text, code, deck = batch(deck_text, workdir, name)
    if SOURCE_ONLY.search(deck_text) and SOURCE_FAILED.search(text):
        # Source stepping alone failed (ff_rc_high, a strobe release deck,
        # singular matrix in a divider and in dqs_rx): once more with gmin
        # stepping ahead of it, in a deck and log of their own.
        text, code, deck = batch(SOURCE_ONLY.sub("", deck_text), workdir, name + "_gmin")
    return check_log(text, code, tstop, deck), text


# Decks that take source stepping as the one operating-point method
SOURCE_ONLY = re.compile(r"(?<=\s)gminsteps=0\b", re.I)
SOURCE_FAILED = re.compile(r"source stepping failed", re.I)


# ----------------------------------------------------------------------------
# Subcircuit calls
# ----------------------------------------------------------------------------
# ngspice-45 takes a call's node from the 100th on for a parameter when it
# bears a parameter's name. The node comes out as "{vddq}", cut from the
# deck's own vddq, and the run goes on without an error.
CALL_NODE_LIMIT = 99
PARAM_NAME = re.compile(r"(\w+)\s*=")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.I | re.M)


def logical_lines(text):
    """Lines with their '+' continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def check_calls(deck_text, workdir=None):
    """Raises SimulationError where a subcircuit call in the deck or in a
    file it includes carries a parameter's name past its 99th node."""
    texts = [deck_text]
    for path in INCLUDE.findall(deck_text):
        path = Path(path) if workdir is None else Path(workdir) / path
        if not path.is_file():
            raise SimulationError("deck includes %s, which does not exist" % path)
        texts.append(path.read_text(errors="replace"))
    lines = [line for text in texts for line in logical_lines(text)]

    names = set(HEADER_PARAMS)
    for line in lines:
        if line.lower().startswith(".param"):
            names.update(name.lower() for name in PARAM_NAME.findall(line[6:]))
    for line in lines:
        if line[0] not in "xX":
            continue
        words = [w for w in line.split() if "=" not in w and w.lower() != "params:"]
        for position, node in enumerate(words[1:-1][CALL_NODE_LIMIT:], CALL_NODE_LIMIT + 1):
            if node.lower() in names:
                raise SimulationError("call %s: node %d is %s, the name of a parameter, "
                                      "which ngspice reads as the parameter past node %d"
                                      % (words[0], position, node, CALL_NODE_LIMIT))


def batch(deck_text, workdir, name):
    """Writes and runs one deck; returns its log text, exit code and path."""
    check_calls(deck_text, workdir)
    deck = workdir / (name + ".sp")
    deck.write_text(deck_text)
    log = workdir / (name + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                                stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    return log.read_text(errors="replace"), result.returncode, deck


# ----------------------------------------------------------------------------
# Log judgement
# ----------------------------------------------------------------------------
# A stepping method that fails hands over to the next one, so its warning
# alone is no fault. The run fails when no method completed an operating
# point, when the transient aborted or stopped short, or on any error line.
STEPPING_FAILED = re.compile(r"(gmin|source) stepping failed", re.I)
PROBLEM = re.compile(r"^\s*(error|fatal)|\bfailed\b|simulation\(s\) aborted|"
                     r"timestep too small|could not be simulated", re.I)
OP_STARTED = re.compile(r"starting (dynamic gmin|true gmin|spice3 gmin|source) stepping|"
                        r"(transient op) started", re.I)
OP_COMPLETED = re.compile(r"(dynamic gmin|true gmin|spice3 gmin|source) stepping completed|"
                          r"(transient op) finished successfully", re.I)
OP_FAILED = re.compile(r"(dynamic gmin|true gmin|spice3 gmin|source) stepping failed|"
                       r"(transient op) failed", re.I)
DIRECT = "direct Newton iteration"


def operating_points(text):
    """How each operating point in a log converged.

    Returns one entry per operating point that needed a fallback, each the
    completing method with the methods that failed before it, or a single
    DIRECT entry when ngspice reported no fallback. Raises SimulationError
    when a fallback was started and none completed.
    """
    paths, failed, searching = [], [], False
    for line in text.splitlines():
        started = OP_STARTED.search(line)
        completed = OP_COMPLETED.search(line)
        lost = OP_FAILED.search(line)
        if started:
            searching = True
        elif lost:
            failed.append((lost.group(1) or lost.group(2)).lower())
        elif completed:
            method = (completed.group(1) or completed.group(2)).lower()
            paths.append((method, failed))
            failed, searching = [], False
    if searching or failed:
        raise SimulationError("operating point not found: %s failed"
                              % (", ".join(failed) or "a stepping method"))
    return paths or [(DIRECT, [])]


def describe(path):
    """One operating point's path in words."""
    method, failed = path
    if method == DIRECT:
        return DIRECT
    if method in ("dynamic gmin", "true gmin", "spice3 gmin", "source"):
        method += " stepping"
    if not failed:
        return method
    return "%s, after %s stepping failed" % (method, " and ".join(failed))


def check_log(text, returncode, tstop=None, deck="deck"):
    """Figures of one ngspice log, or SimulationError.

    A run fails on a non-zero exit, an error line, an operating point that
    no method completed, an aborted transient or one that stopped short
    of tstop.
    """
    problems = [line.strip() for line in text.splitlines()
                if PROBLEM.search(line) and not STEPPING_FAILED.search(line)]
    if returncode != 0 or problems:
        raise SimulationError("%s: ngspice exit %d: %s" % (
            deck, returncode, "; ".join(problems[:5]) or "see log"))
    operating_points(text)
    figures = parse_figures(text)
    if tstop is not None:
        if "t_end" not in figures:
            raise SimulationError("%s printed no t_end" % deck)
        # decks print tstop rounded to six digits, so 1 ps of shortfall is
        # rounding, not an early stop
        if figures["t_end"] < tstop - END_TOLERANCE:
            raise SimulationError("%s: transient stopped at %g s of %g s" % (
                deck, figures["t_end"], tstop))
    return figures


def parse_figures(text):
    """Reads `name = value` lines as ngspice prints measures and echoes."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)\b",
                         line, re.I)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


# wrdata prints 8 digits by default, which resolve 1 fs at 46 ns, so two
# points of a cut time step could print as one time
WRDATA_SETTINGS = ["set wr_singlescale", "set wr_vecnames", "set numdgt=15"]


def read_wrdata(path):
    """Reads a wrdata file written with wr_singlescale and wr_vecnames."""
    import numpy
    with open(path) as handle:
        names = handle.readline().split()
        data = numpy.loadtxt(handle, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SimulationError("%s: garbled wrdata file" % path)
    return {name.lower(): data[:, k] for k, name in enumerate(names)}


def cpu_seconds():
    """CPU time of this process and its finished children, in seconds."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
