# ----------------------------------------------------------------------------
# corner_report.py: crossed-corner and wire-load tables from corner runs
# ----------------------------------------------------------------------------
"""Writes doc/crossed_corners.rst, doc/wire_loads.rst and doc/duty_cycle.rst.

The tables hold figures, limits and margins only, with the limits read from
the sign-off configuration. They judge nothing, because these runs are not
sign-off's. The wire-load table takes its wscale 1 figures from the values
table of a sign-off run, whose leaf-cell inputs must match the netlists of
the runs at wscale 2.
"""

import argparse
import csv
import datetime
import json
import textwrap
import tomllib
from pathlib import Path

from samphire import spice
from samphire.corner_runs import OUTPUT, ROOT, cell_hashes, cell_text_hashes

SPEC_FILES = (spice.LIMITS, ROOT / "signoff" / "samphire_dq.toml")
SIGNOFF_RUN = ROOT / "build" / "signoff" / "samphire_dq"
DOCS = {"crossed": ROOT / "doc" / "crossed_corners.rst",
        "wireloads": ROOT / "doc" / "wire_loads.rst",
        "dcd": ROOT / "doc" / "duty_cycle.rst"}
MAKE = {"crossed": "make crossed", "wireloads": "make wireloads", "dcd": "make dcd"}
FAILED = "failed"
NOT_RUN = "not run"

# the duty-cycle table's figures, in order: name, label, unit
DCD_FIGURES = (("dcd_3sigma_ps", "untrimmed duty-cycle error at the worst code, mean's magnitude "
                "plus 3 sigma", "ps"),
               ("dcd_worst_code", "worst strobe code", ""),
               ("dcd_3sigma_ps_c0", "untrimmed, code 0", "ps"),
               ("dcd_3sigma_ps_c32", "untrimmed, code 32", "ps"),
               ("dcd_3sigma_ps_c64", "untrimmed, code 64", "ps"),
               ("dcd_3sigma_ps_c96", "untrimmed, code 96", "ps"),
               ("dcd_mean_ps_c0", "mean, code 0", "ps"),
               ("dcd_mean_ps_c64", "mean, code 64", "ps"),
               ("dcd_linear_error_ps", "largest departure of codes 32 and 96 from the linear form",
                "ps"),
               ("dcd_trimmed_3sigma_ps", "trimmed residual at the worst code, by the sequencer's "
                "loop", "ps"),
               ("dcd_trimmed_3sigma_ps_c0", "trimmed, code 0", "ps"),
               ("dcd_trimmed_3sigma_ps_c32", "trimmed, code 32", "ps"),
               ("dcd_trimmed_3sigma_ps_c64", "trimmed, code 64", "ps"),
               ("dcd_trimmed_3sigma_ps_c96", "trimmed, code 96", "ps"),
               ("trim_step_p_ps", "trim step, positive codes", "ps"),
               ("trim_step_n_ps", "trim step, negative codes", "ps"),
               ("trim_code_largest", "largest trim code found", ""),
               ("trim_flagged", "trim loops ended at the end of the range", ""),
               ("trim_model_error_ps", "largest residual of the loop on the steps without "
                "mismatch, against the simulated loop", "ps"),
               ("dcd_nominal_ps_c0", "without mismatch, code 0", "ps"),
               ("dcd_nominal_ps_c64", "without mismatch, code 64", "ps"),
               ("dcd_settle_ps", "largest extrapolated settling", "ps"),
               ("dcd_samples", "samples", ""),
               ("clock_devices", "transistors in a sample's deck", ""),
               ("dcd_cpu_s", "CPU time of the duty-cycle part", "s"))


# ----------------------------------------------------------------------------
# Rows and figures
# ----------------------------------------------------------------------------
def spec_rows(files=SPEC_FILES):
    """Every [[spec]] row of the configuration, in file order."""
    rows, names = [], set()
    for path in files:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        for row in table.get("spec", []):
            if row["name"] in names:
                raise ValueError("row %s is given twice" % row["name"])
            if "min" not in row and "max" not in row:
                raise ValueError("row %s has neither min nor max" % row["name"])
            names.add(row["name"])
            rows.append(row)
    return rows


def split_figure(row):
    """(bench, figure name) of a row."""
    bench, _, name = row["figure"].partition(".")
    if not bench or not name:
        raise ValueError("row %s: figure %r is not BENCH.NAME" % (row["name"], row["figure"]))
    return bench, name.lower()


def margin(row, value):
    """Distance to the limit in the row's unit, negative when missed."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def load_runs(path):
    """A corner-run record with its runs by (bench, corner)."""
    if not Path(path).exists():
        raise FileNotFoundError("no run record %s: the runs stopped early or were not made" % path)
    record = json.loads(Path(path).read_text())
    for key in ("set", "tree", "started", "finished", "netlist", "runs", "cells",
                "cell_texts", "corners"):
        if key not in record:
            raise ValueError("%s: no %s" % (path, key))
    runs = {}
    for run in record["runs"]:
        key = (run["bench"], run["corner"])
        if key in runs:
            raise ValueError("%s: %s at %s is run twice" % ((path,) + key))
        runs[key] = run
    return record, runs


def figure(runs, bench, corner, name):
    """A run's figure, or None when the run failed, is missing or printed none."""
    run = runs.get((bench, corner))
    if run is None or run["status"] != "ok" or run["exit_code"] != 0:
        return None
    return run["figures"].get(name)


base_corner = spice.base_corner


def applies(row, corner):
    """Whether the row holds at this corner (its wire-load suffix aside)."""
    return "corners" not in row or base_corner(corner) in row["corners"]


# ----------------------------------------------------------------------------
# Sign-off values at wscale 1
# ----------------------------------------------------------------------------
def same_netlists(folder, report, record):
    """Refuses a sign-off run made on other leaf-cell netlists than the runs.

    In the same tree the hashes that sign-off lists must equal the runs'.
    In another clone xschem writes its own path into every netlist, so that
    clone's netlists must still be those sign-off listed, and equal the
    runs' but for that path.
    """
    inputs = {path: digest for path, digest in report["inputs"].items()
              if path.startswith("build/cells/")}
    missing = sorted(set(inputs) - set(record["cells"]))
    if not inputs or missing:
        raise ValueError("%s lists leaf cells that the runs at wscale 2 lack: %s" % (
            folder, ", ".join(missing) or "none listed"))
    if all(record["cells"][path] == digest for path, digest in inputs.items()):
        return
    other = folder.resolve().parents[2]
    if any(cell_hashes(other).get(path) != digest for path, digest in inputs.items()):
        raise ValueError("the leaf-cell netlists in %s were rebuilt after its sign-off run, "
                         "so they cannot be compared" % other)
    texts = cell_text_hashes(other)
    if any(texts[path] != record["cell_texts"][path] for path in inputs):
        raise ValueError("%s was made on other leaf-cell netlists than the runs at wscale 2"
                         % folder)


def signoff_values(folder, record):
    """Row values by (row, corner) from a sign-off run, and its description."""
    folder = Path(folder)
    report = json.loads((folder / "report.json").read_text())
    same_netlists(folder, report, record)

    path = folder / "spec" / "values.csv"
    values, netlists = {}, {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            key = (line["row"], line["where"])
            if key in values:
                raise ValueError("%s: %s at %s has more than one value" % ((path,) + key))
            if line["value"].strip():
                values[key] = float(line["value"])
                netlists[line["row"]] = line["netlist"]
    if not values:
        raise ValueError("%s holds no value" % path)
    written = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    about = {"path": str(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path),
             "written": written.strftime("%Y-%m-%d %H:%M UTC"),
             "verdict": report.get("verdict", "unknown"), "netlists": netlists}
    return values, about


def netlist_text(rows, baseline):
    """The netlists behind the wscale 1 figures of these rows."""
    kinds = sorted({baseline["netlists"][row["name"]] for row in rows
                    if row["name"] in baseline["netlists"]})
    return " and ".join(kinds) or "none"


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------
def number(value):
    return "%.4g" % value


def signed(value):
    return "%+.4g" % value


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append("at least %s" % number(row["min"]))
    if "max" in row:
        parts.append("at most %s" % number(row["max"]))
    text = ", ".join(parts)
    if "corners" in row:
        text += ", at %s only" % " and ".join(row["corners"])
    if row.get("stretch"):
        text += " (stretch)"
    return text


def simple_table(header, lines):
    """A reStructuredText simple table with aligned columns."""
    cells = [header] + lines
    widths = [max(len(str(line[k])) for line in cells) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def text(line):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()

    return "\n".join([rule, text(header), rule] + [text(line) for line in lines] + [rule]) + "\n"


def title(text, mark):
    return "%s\n%s\n" % (text, mark * len(text))


def doc_title(text):
    rule = "=" * (len(text) + 2)
    return "%s\n %s\n%s\n" % (rule, text, rule)


def paragraph(text):
    return textwrap.fill(text, 79, break_on_hyphens=False) + "\n\n"


def bench_list(runs):
    benches = list(dict.fromkeys(bench for bench, _ in runs))
    names = " and ".join([", ".join(benches[:-1]), benches[-1]] if len(benches) > 1 else benches)
    return "the %s bench%s" % (names, "es" if len(benches) > 1 else "")


def header_line(kind, record, json_path, baseline=None, rows=()):
    """The generated file's first line: command, run and netlist."""
    source = json_path.relative_to(ROOT) if json_path.is_relative_to(ROOT) else json_path
    line = (".. Generated by `%s` (python3 -m samphire.corner_report %s) from %s: tree %s, "
            "runs %s to %s, figures from the %s" % (
                MAKE[kind], kind, source, record["tree"], record["started"],
                record["finished"], record["netlist"]))
    if baseline is not None:
        line += ", wscale 1 from %s (written %s, figures from the %s)" % (
            baseline["path"], baseline["written"], netlist_text(rows, baseline))
    return line + ". Do not edit.\n"


def corner_table(record):
    lines = []
    for name, entry in record["corners"].items():
        params = entry["params"]
        lines.append([name, entry["process"], number(entry["vdd"]), number(params["vddq"]),
                      number(entry["temp"]), number(params["rscale"]),
                      number(params["cscale"]), number(params["wscale"])])
    return simple_table(["Corner", "Process", "VDD (V)", "VDDQ (V)", "Temp (C)",
                         "rscale", "cscale", "wscale"], lines)


def run_table(record):
    lines = []
    for run in record["runs"]:
        lines.append([run["bench"], run["corner"], run["status"],
                      "none" if run["exit_code"] is None else run["exit_code"],
                      "%.0f" % run["cpu_s"], str(len(run["figures"])),
                      run["error"] or "none"])
    return simple_table(["Bench", "Corner", "Status", "Exit", "CPU (s)", "Figures", "Failure"],
                        lines)


def rows_run(rows, runs):
    """Rows whose bench was run, so a failed run still shows."""
    benches = {bench for bench, _ in runs}
    return [row for row in rows if split_figure(row)[0] in benches]


# ----------------------------------------------------------------------------
# Crossed corners
# ----------------------------------------------------------------------------
def crossed_cells(rows, runs, corners):
    """One table line per row: name, unit, limit and each corner's cell."""
    lines = []
    for row in rows:
        bench, name = split_figure(row)
        line = [row["name"], row.get("unit", ""), limit_text(row)]
        for corner in corners:
            value = figure(runs, bench, corner, name)
            line.append(FAILED if value is None else
                        "%s (%s)" % (number(value), signed(margin(row, value))))
        lines.append(line)
    return lines


def crossed_doc(record, runs, json_path, rows):
    corners = list(record["corners"])
    shown = rows_run(rows, runs)
    benches = sorted({bench for bench, _ in runs})
    without = [bench for bench in benches
               if bench not in {split_figure(row)[0] for row in shown}]
    parts = [header_line("crossed", record, json_path), "\n", doc_title("Crossed corners"), "\n"]
    parts.append(paragraph(
        "The locked corners move process, supplies, temperature and passives together. "
        "The crossed corners below combine them the other way within the specification's "
        "ranges, and each block's shortest bench is run at each of them outside sign-off. "
        "This run holds %s. The figures are from the schematic (leaf cells netlisted from "
        "xschem with the estimated wire loads, no layout), made by ``%s`` on the tree %s "
        "between %s and %s." % (bench_list(runs), MAKE["crossed"], record["tree"],
                                record["started"], record["finished"])))

    parts += [title("1. Corners", "="), "\n",
              paragraph("The crossed corners are set in samphire/extra_corners.toml as "
                        "follows."),
              corner_table(record), "\n"]
    for name, entry in record["corners"].items():
        if entry.get("reason"):
            parts.append(textwrap.fill("%s: %s." % (name, entry["reason"]), 79,
                                       initial_indent="- ", subsequent_indent="  ") + "\n")
    parts.append("\n")

    parts += [title("2. Figures against the limits", "="), "\n",
              paragraph("Every row of the sign-off limits whose bench was run is listed "
                        "below with its limit as the sign-off configuration gives it. Each "
                        "cell holds the figure and, in parentheses, its margin to the limit "
                        "in the row's unit, which is negative where the figure misses. A "
                        "row that the limits hold at named corners alone says so beside its "
                        "limit, and its figures at these corners are given for comparison. "
                        "A run that failed or printed no such figure reads %s." % FAILED)]
    if shown:
        parts.append(simple_table(["Row", "Unit", "Limit"] + corners,
                                  crossed_cells(shown, runs, corners)))
    else:
        parts.append("No bench that was run has a row in the limits.\n")
    parts.append("\n")
    if without:
        parts.append(paragraph(
            "The %s bench%s no row in the limits, so only %s exit status and CPU time "
            "are given below, and %s figures are in the run record." % (
                " and ".join(without), " has" if len(without) == 1 else "es have",
                "its" if len(without) == 1 else "their",
                "its" if len(without) == 1 else "their")))

    parts += [title("3. Runs", "="), "\n",
              paragraph("Each run is listed below with its exit code and the CPU time of "
                        "the bench and its simulators."), run_table(record)]
    return "".join(parts)


# ----------------------------------------------------------------------------
# Wire loads
# ----------------------------------------------------------------------------
def wire_cells(rows, runs, corners, values):
    """One table line per row and corner: wscale 1 and 2, change and margin."""
    lines = []
    for row in rows:
        bench, name = split_figure(row)
        for corner in corners:
            if (bench, corner) not in runs:
                continue
            base = base_corner(corner)
            doubled = figure(runs, bench, corner, name)
            single = values.get((row["name"], base))
            if single is None:
                single_text = FAILED if applies(row, corner) else "not in sign-off"
            else:
                single_text = number(single)
            if doubled is None:
                doubled_text, change, slack = FAILED, FAILED, FAILED
            else:
                doubled_text = number(doubled)
                slack = signed(margin(row, doubled))
                change = "n/a" if single is None else signed(doubled - single)
            lines.append([row["name"], base, "yes" if applies(row, corner) else "no",
                          row.get("unit", ""), limit_text(row), single_text, doubled_text,
                          change, slack])
    return lines


def wire_doc(record, runs, json_path, rows, values, baseline):
    corners = list(record["corners"])
    shown = rows_run(rows, runs)
    parts = [header_line("wireloads", record, json_path, baseline, shown), "\n",
             doc_title("Wire loads"), "\n"]
    parts.append(paragraph(
        "Every local net of the leaf cells carries an estimated 0.15 fF wire load, scaled "
        "by wscale. With nothing analog drawn on ASAP7, the benches that sign-off runs at "
        "corners are run again outside sign-off at every locked corner with the wire "
        "loads doubled (wscale = 2). This run holds %s, made by ``%s`` on the tree %s "
        "between %s and %s. The figures are from the schematic (leaf cells netlisted "
        "from xschem, no layout)." % (bench_list(runs), MAKE["wireloads"], record["tree"],
                                      record["started"], record["finished"])))
    parts.append(paragraph(
        "The figures at wscale 1 are those of the sign-off run whose values table is %s "
        "(written %s, verdict %s, netlist %s). Its leaf-cell netlists equal those of the "
        "runs at wscale 2, apart from the schematic path that xschem writes. Sign-off records a row only at the corners where it holds, "
        "so elsewhere the wscale 1 column reads not in sign-off." % (
            baseline["path"], baseline["written"], baseline["verdict"],
            netlist_text(shown, baseline))))

    parts += [title("1. Figures with doubled wire loads", "="), "\n",
              paragraph("Every row of the sign-off limits whose bench was run is listed "
                        "below at each corner, with its limit as the sign-off "
                        "configuration gives it. Applies says whether the limits hold the "
                        "row at that corner. The change is the figure at wscale 2 less the "
                        "one at wscale 1, and the margin is that of the figure at wscale 2 "
                        "to the limit, negative where it misses, both in the row's unit. A "
                        "run that failed or printed no such figure reads %s, and a bench "
                        "that this set did not run at a corner has no line there." % FAILED)]
    if shown:
        parts.append(simple_table(["Row", "Corner", "Applies", "Unit", "Limit", "wscale 1",
                                   "wscale 2", "Change", "Margin"],
                                  wire_cells(shown, runs, corners, values)))
    else:
        parts.append("No bench that was run has a row in the limits.\n")
    parts.append("\n")

    parts += [title("2. Runs", "="), "\n",
              paragraph("Each run at wscale 2 is listed below with its exit code and the "
                        "CPU time of the bench and its simulators."), run_table(record)]
    return "".join(parts)


# ----------------------------------------------------------------------------
# Duty-cycle samples
# ----------------------------------------------------------------------------
def dcd_cells(runs, corners):
    """One table line per figure: label, unit and each corner's value."""
    lines = []
    for name, label, unit in DCD_FIGURES:
        line = [label, unit]
        for corner in corners:
            run = runs.get(("offset_dcd", corner))
            if run is None:
                line.append(NOT_RUN)
                continue
            value = figure(runs, "offset_dcd", corner, name)
            line.append(FAILED if value is None else number(value))
        lines.append(line)
    return lines


def dcd_doc(record, runs, json_path):
    corners = list(spice.corners())
    parts = [header_line("dcd", record, json_path), "\n", doc_title("Duty-cycle samples"), "\n"]
    parts.append(paragraph(
        "The offset bench draws 48 fixed seeds of threshold mismatch on every transistor of "
        "the strobe path and the byte's clock loads, and measures the duty-cycle error at "
        "bit 0's slicer clock pins at strobe codes 0, 32, 64 and 96, with the strobe "
        "driven by the board channel's steady toggle, on the clock deck of the offset "
        "design notes. The trimmed residual follows each sample through the sequencer's "
        "closed trim loop. Sign-off runs codes 0 and 64 only at ff_cold, with 32 and 96 from "
        "the linear form, and ``%s`` runs all four at every locked corner. This run "
        "was made on the tree %s between %s and %s, and its figures are from the schematic "
        "(leaf cells netlisted from xschem with the estimated wire loads, no layout)."
        % (MAKE["dcd"], record["tree"], record["started"], record["finished"])))
    parts += [title("1. Figures", "="), "\n",
              paragraph("Each figure is listed below at each locked corner. A corner that "
                        "this run left out reads %s, and a run that failed or printed no "
                        "such figure reads %s." % (NOT_RUN, FAILED)),
              simple_table(["Figure", "Unit"] + corners, dcd_cells(runs, corners)), "\n"]
    parts += [title("2. Runs", "="), "\n",
              paragraph("Each run is listed below with its exit code and the CPU time of "
                        "the bench and its simulators."), run_table(record)]
    return "".join(parts)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def write(kind, json_path=None, out=None, signoff_run=SIGNOFF_RUN, rows=None):
    json_path = Path(json_path or OUTPUT / (kind + ".json")).resolve()
    record, runs = load_runs(json_path)
    if record["set"] != kind:
        raise ValueError("%s holds the %s set, not %s" % (json_path, record["set"], kind))
    rows = spec_rows() if rows is None else rows
    if kind == "crossed":
        text = crossed_doc(record, runs, json_path, rows)
    elif kind == "dcd":
        text = dcd_doc(record, runs, json_path)
    else:
        values, baseline = signoff_values(signoff_run, record)
        text = wire_doc(record, runs, json_path, rows, values, baseline)
    out = Path(out or DOCS[kind])
    out.write_text(text)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="tables of the crossed-corner, wire-load or "
                                     "duty-cycle runs")
    parser.add_argument("set", choices=sorted(DOCS))
    parser.add_argument("--json", help="run record (default: build/corner_runs/SET.json)")
    parser.add_argument("--out", help="document (default: doc/crossed_corners.rst, "
                        "doc/wire_loads.rst or doc/duty_cycle.rst)")
    parser.add_argument("--signoff-run", default=str(SIGNOFF_RUN),
                        help="sign-off run folder whose spec/values.csv gives wscale 1 "
                        "(default: build/signoff/samphire_dq)")
    args = parser.parse_args(argv)
    print(write(args.set, args.json, args.out, args.signoff_run))


if __name__ == "__main__":
    main()
