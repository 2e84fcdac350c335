#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# resolve.py: resolve deck runner and its settling measures
# ----------------------------------------------------------------------------
import argparse
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from samphire import spice                              # noqa: E402
from samphire.measure import resolve as measure         # noqa: E402

DECK = ROOT / "benches" / "resolve.sp"
CELLS = ["rx_summer", "tap_dac", "slicer"]
LOG = "run.log"                 # as signoff names it
REFERENCES = "loop_refs.txt"
WAVEFORMS = "loop_%d.txt"

CODES    = (0, 16, 31)
APERTURE = 3e-12
WINDOW   = 1.4          # UI after the clk_a edge in which settling is sought

# clk_a edge of each decision of slicer A, and the tap state it sets
CASES = ((1, "rise", "hi"), (2, "fall", "lo"))

INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+['\"]?([^'\"\s]+)", re.I)
LEAD_ROW = re.compile(r"^\s*compose\s+lead_(supply|temp|ps)\s+values\s+(.+)$", re.I | re.M)
ANALYSIS_TIME = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*(\S+)", re.M)


# ----------------------------------------------------------------------------
# clk_b lead
# ----------------------------------------------------------------------------
def lead_table(text=None):
    """The deck's clk_b lead by locked corner, in s, matched on supply and
    temperature as the deck matches them."""
    rows = {}
    for key, values in LEAD_ROW.findall(DECK.read_text() if text is None else text):
        rows[key.lower()] = [float(value.strip("()")) for value in values.split()]
    if sorted(rows) != ["ps", "supply", "temp"] or len({len(v) for v in rows.values()}) != 1:
        raise ValueError("the deck's clk_b lead table is missing or garbled")
    table = {}
    for supply, temp, lead in zip(rows["supply"], rows["temp"], rows["ps"]):
        names = [name for name, c in spice.corners().items()
                 if abs(c["vdd"] - supply) < 1e-3 and abs(c["temp"] - temp) < 5]
        if len(names) != 1:
            raise ValueError("clk_b lead row %g V, %g C matches %d locked corners"
                             % (supply, temp, len(names)))
        table[names[0]] = lead * 1e-12
    missing = sorted(set(spice.corners()) - set(table))
    if missing:
        raise ValueError("no clk_b lead for %s" % ", ".join(missing))
    return table


def duty_cycle_error(corner, table=None):
    """clk_b's lead at a locked, crossed or wire-scaled corner, from the
    deck's table unless one is given.

    A crossed corner takes the lead of the locked corner of its process
    nearest in temperature, because the offset bench was not run there.
    """
    table = lead_table() if table is None else table
    entry = spice.corner_entry(corner)
    base = spice.base_corner(corner)
    if base in table:
        return table[base]
    locked = spice.corners()
    same = [name for name in table if locked[name]["process"] == entry["process"]]
    if not same:
        raise ValueError("no duty-cycle error for process %r" % entry["process"])
    return table[min(same, key=lambda name: abs(locked[name]["temp"] - entry["temp"]))]


# ----------------------------------------------------------------------------
# Run outside sign-off
# ----------------------------------------------------------------------------
def deck_text(corner, header, cells):
    """The deck as signoff runs it: the corner's header and cells first, the
    deck's own models and cells dropped, its parameters given last."""
    lines = DECK.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            path = os.path.expandvars(match.group(1))
            if "/asap7/models/" in path or "build/cells/" in path:
                continue
            line = ".include %s" % (DECK.parent / path).resolve()
        if line.strip().lower() != ".end":
            body.append(line)
    entry = spice.corner_entry(corner)
    params = [".param vdd=%g" % entry["vdd"]]
    params += [".param %s=%g" % item for item in entry["params"].items()]
    if spice.base_corner(corner) not in spice.corners():
        params.append(".param lead=%g" % duty_cycle_error(corner))
    return "\n".join([lines[0], ".include %s" % header, ".include %s" % cells, *body,
                      *params, ".end"]) + "\n"


def run(corner):
    """Runs the deck at one corner in build/run/resolve/CORNER and measures it."""
    workdir = ROOT / "build" / "run" / "resolve" / corner
    workdir.mkdir(parents=True, exist_ok=True)
    header, cells = workdir / "header.spice", workdir / "cells.spice"
    header.write_text(spice.header_text(corner))
    cells.write_text(spice.leaf_netlist(CELLS))
    spice.write_spiceinit(workdir)
    for name in [LOG, REFERENCES] + [WAVEFORMS % code for code in CODES]:
        (workdir / name).unlink(missing_ok=True)
    spice.batch(deck_text(corner, header, cells), workdir, Path(LOG).stem)
    return post(workdir)


# ----------------------------------------------------------------------------
# Measures of a run
# ----------------------------------------------------------------------------
def need(figures, name, source):
    if name not in figures:
        raise spice.SimulationError("%s holds no %s" % (source, name))
    return figures[name]


def loop_figures(waves, references):
    """Resolve time and loop slack of every case, by case name, in s.

    waves holds each code's waveforms. Resolve runs from the clk_a edge to
    qa at VDD/2 or, if later, to summer B's tap current within 10% of its
    step. Slack is the clk_b edge less the time from which summer B's output
    lies within its band (sample_settle_time), less the aperture.
    """
    vdd = need(references, "ref_supply", REFERENCES)
    ui = need(references, "ref_ui", REFERENCES)
    first = need(references, "ref_first_edge", REFERENCES)
    stop = need(references, "ref_tstop", REFERENCES)
    resolve, slack = {}, {}
    for code in CODES:
        wave = need(waves, code, "the run")
        source = WAVEFORMS % code
        t = need(wave, "time", source)
        if t[-1] < stop - spice.END_TOLERANCE:
            raise spice.SimulationError("%s stops at %g s of %g s" % (source, t[-1], stop))
        for edge, case, state in CASES:
            name = "code%d_%s" % (code, case)
            clock_a = measure.edge_time(t, need(wave, "clk_a", source), vdd / 2, True,
                                        first + (2 * edge - 0.5) * ui)
            clock_b = measure.edge_time(t, need(wave, "clk_b", source), vdd / 2, True, clock_a)
            resolved = measure.edge_time(t, need(wave, "qa", source), vdd / 2, case == "rise",
                                         clock_a)
            if code:
                window_end = clock_a + WINDOW * ui
                resolved = max(resolved, measure.settle_time(
                    t, need(wave, "tap_b", source), clock_a, window_end,
                    final=need(references, "ref_tap_%s%d" % (state, code), REFERENCES)))
                settled = measure.sample_settle_time(
                    t, need(wave, "vd_b", source), clock_a, clock_b, window_end,
                    need(references, "ref_vd_%s%d" % (state, code), REFERENCES),
                    need(references, "ref_band_%s%d" % (state, code), REFERENCES))
                slack[name] = measure.loop_slack(clock_a, clock_b, settled, APERTURE)
            resolve[name] = resolved - clock_a
    return resolve, slack


def analysis_seconds(text):
    """CPU seconds of the deck's analyses, as each stage prints them."""
    times = [float(value) for value in ANALYSIS_TIME.findall(text)]
    if len(times) != 2 + len(CODES):
        raise spice.SimulationError("the log holds %d analysis times, not one a run"
                                    % len(times))
    return sum(times)


def post(folder):
    """Figures of the run in folder: the deck's own and the settling ones."""
    start = resource.getrusage(resource.RUSAGE_SELF)
    folder = Path(folder)
    log = folder / LOG
    if not log.exists():
        raise spice.SimulationError("no %s in %s" % (LOG, folder))
    text = log.read_text(errors="replace")
    figures = spice.check_log(text, 0, None, log)
    paths = [folder / REFERENCES] + [folder / (WAVEFORMS % code) for code in CODES]
    missing = [path.name for path in paths if not path.exists()]
    if missing:
        raise spice.SimulationError("the deck wrote no %s" % ", ".join(missing))
    references = spice.parse_figures(paths[0].read_text())
    waves = {code: spice.read_wrdata(path) for code, path in zip(CODES, paths[1:])}
    resolve, slack = loop_figures(waves, references)
    figures["resolve_ps"] = measure.worst(resolve)[1] * 1e12
    figures["loop_slack_ps"] = measure.worst(slack, largest=False)[1] * 1e12
    end = resource.getrusage(resource.RUSAGE_SELF)
    own = end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime
    figures["cpu_s"] = analysis_seconds(text) + own
    return figures, resolve, slack


def main():
    parser = argparse.ArgumentParser(description="DFE slice pair resolve bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--post", action="store_true",
                        help="measure the run in $SIGNOFF_DIR (signoff's post script)")
    parser.add_argument("--verbose", action="store_true")
    args = parser.parse_args()
    if args.post:
        if "SIGNOFF_DIR" not in os.environ:
            raise SystemExit("--post reads the run in $SIGNOFF_DIR, which is not set")
        figures, resolve, slack = post(os.environ["SIGNOFF_DIR"])
        names = ("resolve_ps", "loop_slack_ps", "cpu_s")
    else:
        figures, resolve, slack = run(args.corner)
        names = sorted(figures)
    if args.verbose or args.post:
        for case in sorted(resolve):
            print("# resolve %s %.1f ps" % (case, resolve[case] * 1e12))
        for case in sorted(slack):
            print("# slack %s %.1f ps" % (case, slack[case] * 1e12))
    for name in names:
        print("%s = %.4g" % (name, figures[name]))


if __name__ == "__main__":
    main()
