# ----------------------------------------------------------------------------
# test_corner_runs.py: corner names, corner runs and their tables
# ----------------------------------------------------------------------------

import csv
import json
import shlex
import sys
import tomllib

import pytest

from samphire import corner_report as report
from samphire import corner_runs as runs
from samphire import spice

SPIN = 0.4


# ----------------------------------------------------------------------------
# Corner names
# ----------------------------------------------------------------------------
def test_wire_suffix_doubles_wscale_alone():
    plain, doubled = spice.corner_entry("ss_hot"), spice.corner_entry("ss_hot+w2")
    assert doubled["params"]["wscale"] == 2 * plain["params"]["wscale"] == 2
    for key in ("process", "vdd", "temp"):
        assert doubled[key] == plain[key]
    for key in ("vddq", "rscale", "cscale"):
        assert doubled["params"][key] == plain["params"][key]
    assert spice.corners()["ss_hot"]["params"]["wscale"] == 1


def test_crossed_corners_as_stated():
    cold_high = spice.corner_entry("ss_cold_high")
    assert (cold_high["process"], cold_high["temp"], cold_high["vdd"],
            cold_high["params"]["vddq"]) == ("ss", -40, 0.735, 0.525)
    hot_low = spice.corner_entry("ff_hot_low")
    assert (hot_low["process"], hot_low["temp"], hot_low["vdd"],
            hot_low["params"]["vddq"]) == ("ff", 105, 0.665, 0.475)

    locked = spice.corners()
    for name, like, scale in (("ss_rc_low", "ss_hot", 0.8), ("ff_rc_high", "ff_cold", 1.2)):
        entry = spice.corner_entry(name)
        assert (entry["process"], entry["temp"], entry["vdd"], entry["params"]["vddq"]) == (
            locked[like]["process"], locked[like]["temp"], locked[like]["vdd"],
            locked[like]["params"]["vddq"])
        assert entry["params"]["rscale"] == entry["params"]["cscale"] == scale
    for name in spice.extra_corners():
        assert spice.corner_entry(name)["params"]["wscale"] == 1
        assert spice.corner_entry(name + "+w2")["params"]["wscale"] == 2


def test_crossed_corner_header():
    text = spice.header_text("ff_hot_low+w2")
    assert text.splitlines()[0] == "* ff_hot_low+w2"
    assert "7nm_FF.pm" in text
    assert ".temp 105" in text and ".param vdd=0.665" in text
    assert ".param vddq=0.475" in text and ".param wscale=2" in text


@pytest.mark.parametrize("name", ["nokit", "ss_hot+w2+w2", "ss_hot+w3", "+w2", "SS_HOT", ""])
def test_unknown_corner_raises(name):
    with pytest.raises(ValueError):
        spice.corner_entry(name)


def write_extra(path, **changes):
    entry = {"name": "odd", "process": "ss", "vdd": 0.7, "temp": 25,
             "vddq": 0.5, "rscale": 1.0, "cscale": 1.0, "wscale": 1.0, "reason": "a test"}
    entry.update(changes)
    lines = ["[[corner]]"]
    for key in ("name", "process", "vdd", "temp", "reason"):
        if entry[key] is not None:
            lines.append("%s = %s" % (key, json.dumps(entry[key])))
    params = ", ".join("%s = %s" % (key, entry[key]) for key in
                       ("vddq", "rscale", "cscale", "wscale") if entry[key] is not None)
    lines.append("params = { %s }" % params)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_extra_corner_inside_ranges_loads(tmp_path):
    assert list(spice.extra_corners(write_extra(tmp_path / "c.toml"))) == ["odd"]


@pytest.mark.parametrize("changes", [
    {"vdd": 0.76}, {"vdd": 0.60}, {"temp": 125}, {"temp": -55}, {"vddq": 0.55},
    {"rscale": 1.3}, {"cscale": 0.7}, {"wscale": 2.0},
    {"name": "ss_hot"}, {"name": "odd+w2"}, {"process": "nokit"},
    {"reason": ""}, {"reason": None}, {"vddq": None}])
def test_extra_corner_outside_ranges_or_garbled_raises(tmp_path, changes):
    with pytest.raises((ValueError, KeyError)):
        spice.extra_corners(write_extra(tmp_path / "c.toml", **changes))


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------
def test_job_sets():
    crossed = runs.crossed_jobs()
    assert len(crossed) == len(runs.CROSSED_BENCHES) * 4
    assert {corner for _, corner in crossed} == set(spice.extra_corners())
    wires = runs.wire_jobs(["resolve"], ["ss_hot", "tt"])
    assert wires == [("resolve", "ss_hot+w2"), ("resolve", "tt+w2")]
    with pytest.raises(ValueError):
        runs.crossed_jobs(["resolve"], ["ss_hot"])
    with pytest.raises(ValueError):
        runs.wire_jobs(["resolve"], ["ss_cold_high"])


def test_dcd_jobs_at_locked_corners_only():
    assert runs.dcd_jobs(corners=["tt"]) == [("offset_dcd", "tt")]
    assert {corner for _, corner in runs.dcd_jobs()} == set(spice.corners())
    assert runs.commands()["offset_dcd"].endswith("--part dcd --codes 0,32,64,96")
    with pytest.raises(ValueError):
        runs.dcd_jobs(corners=["ss_cold_high"])
    with pytest.raises(ValueError):
        runs.dcd_jobs(corners=["tt+w2"])


def test_wire_benches_cover_signoff_corner_benches():
    with open(runs.CONFIG, "rb") as handle:
        benches = tomllib.load(handle)["bench"]
    at_corners = {bench["name"] for bench in benches if "no_corners" not in bench}
    assert at_corners <= set(runs.WIRE_BENCHES)
    known = runs.commands()
    assert known["model"].endswith("--model")
    assert set(runs.CROSSED_BENCHES) | set(runs.WIRE_BENCHES) <= set(known)
    assert "logic" not in known


def test_check_jobs_refuses_unknown_twice_and_none():
    known = runs.commands()
    with pytest.raises(ValueError):
        runs.check_jobs([("nokit", "tt")], known)
    with pytest.raises(ValueError):
        runs.check_jobs([("resolve", "tt"), ("resolve", "tt")], known)
    with pytest.raises(ValueError):
        runs.check_jobs([], known)
    with pytest.raises(ValueError):
        runs.check_jobs([("resolve", "nokit")], known)
    runs.check_jobs([("resolve", "tt"), ("resolve", "tt+w2")], known)


def test_workers_capped():
    assert runs.workers(1) == 1
    assert runs.workers(10_000) == runs.workers()
    with pytest.raises(ValueError):
        runs.workers(0)


# ----------------------------------------------------------------------------
# One job
# ----------------------------------------------------------------------------
def python_command(code):
    return "%s -c %s" % (sys.executable, shlex.quote(code))


def test_run_job_counts_grandchild_cpu_and_reads_figures(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nonexistent")
    code = ("import os, subprocess, sys, time\n"
            "spin = 'import time\\nwhile time.process_time() < %g: pass'\n"
            "subprocess.run([sys.executable, '-c', spin], check=True)\n"
            "print('corner_seen =', 1 if sys.argv[1:] == ['--corner', 'ss_hot+w2'] else 0)\n"
            "print('signoff_env =', int('SIGNOFF_HEADER' in os.environ))\n"
            "print('* a note = not a figure')\n"
            "print('resolve_ps = 70.14')\n" % SPIN)
    record = runs.run_job("resolve", "ss_hot+w2", python_command(code), tmp_path / "job.log")
    assert record["status"] == "ok" and record["exit_code"] == 0
    assert record["figures"] == {"corner_seen": 1, "signoff_env": 0, "resolve_ps": 70.14}
    # two interpreters start besides the spin, and each costs well under 0.2 s
    assert SPIN <= record["cpu_s"] < SPIN + 0.35
    assert record["wall_s"] >= SPIN


def test_run_job_failure_kept_with_its_figures(tmp_path):
    code = "print('resolve_ps = 70.14'); raise SystemExit(3)"
    record = runs.run_job("resolve", "tt", python_command(code), tmp_path / "job.log")
    assert record["status"] == "failed" and record["exit_code"] == 3
    assert record["figures"] == {"resolve_ps": 70.14}


def test_run_job_without_figures_fails(tmp_path):
    record = runs.run_job("resolve", "tt", python_command("print('done')"), tmp_path / "j.log")
    assert record["status"] == "failed" and record["error"] == "printed no figure"


def test_run_job_missing_program_fails(tmp_path):
    record = runs.run_job("resolve", "tt", "/nonexistent/nokit", tmp_path / "j.log")
    assert record["status"] == "failed" and record["exit_code"] is None


def test_run_job_missing_bench_file_fails(tmp_path):
    record = runs.run_job("offset", "tt", "%s benches/nokit.py" % sys.executable,
                          tmp_path / "j.log")
    assert record["status"] == "failed" and record["exit_code"] == 2


# ----------------------------------------------------------------------------
# Rows and margins
# ----------------------------------------------------------------------------
def test_margin_known_answers():
    assert report.margin({"max": 90}, 70.14) == pytest.approx(19.86)
    assert report.margin({"max": 90}, 95.0) == pytest.approx(-5.0)
    assert report.margin({"min": 70}, 88.4) == pytest.approx(18.4)
    assert report.margin({"min": 70}, 60.0) == pytest.approx(-10.0)


def test_margin_of_two_sided_row_takes_the_nearer_limit():
    row = {"min": 1.0, "max": 5.0}
    assert report.margin(row, 1.5) == pytest.approx(0.5)
    assert report.margin(row, 4.0) == pytest.approx(1.0)
    assert report.margin(row, 6.0) == pytest.approx(-1.0)


def test_spec_rows_read_from_both_files():
    rows = {row["name"]: row for row in report.spec_rows()}
    assert rows["dfe_loop_resolve"]["figure"] == "resolve.resolve_ps"
    assert "dfe_loop_slack" in rows and "prbs_read_corners" in rows
    with open(spice.LIMITS, "rb") as handle:
        locked = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    for name, row in locked.items():
        assert rows[name] == row


def test_spec_rows_garbled_raise(tmp_path):
    bare = tmp_path / "bare.toml"
    bare.write_text('[[spec]]\nname = "x"\nfigure = "resolve.x"\n')
    with pytest.raises(ValueError):
        report.spec_rows([bare])
    twice = tmp_path / "twice.toml"
    twice.write_text('[[spec]]\nname = "x"\nfigure = "resolve.x"\nmax = 1\n')
    with pytest.raises(ValueError):
        report.spec_rows([twice, twice])
    with pytest.raises(ValueError):
        report.split_figure({"name": "x", "figure": "resolve_ps"})


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
RESOLVE = {"name": "dfe_loop_resolve", "figure": "resolve.resolve_ps", "max": 90, "unit": "ps",
           "corners": ["ss_hot", "ss_cold"]}
SPAN = {"name": "tap_span", "figure": "resolve.tap_span_mv", "min": 70, "unit": "mV"}


def run_record(bench, corner, figures, status="ok", exit_code=0):
    return {"bench": bench, "corner": corner, "command": "x", "log": "x.log",
            "exit_code": exit_code, "cpu_s": 90.0, "wall_s": 91.0, "figures": figures,
            "status": status, "error": None if status == "ok" else "exit 1: boom"}


def set_record(name, records):
    return {"set": name, "command": "x", "tree": "abc1234-dirty",
            "started": "2026-12-21 12:00:00 UTC", "finished": "2026-12-21 12:05:00 UTC",
            "workers": 2, "netlist": "schematic", "cells": {}, "cell_texts": {},
            "corners": {r["corner"]: spice.corner_entry(r["corner"]) for r in records},
            "runs": records}


def test_crossed_cells_failed_never_blank():
    records = {("resolve", "ss_cold_high"): run_record("resolve", "ss_cold_high",
                                                       {"resolve_ps": 48.11}),
               ("resolve", "ff_hot_low"): run_record("resolve", "ff_hot_low",
                                                     {"resolve_ps": 49.2}, "failed", 1),
               ("resolve", "ss_rc_low"): run_record("resolve", "ss_rc_low", {"cpu_s": 1.0})}
    corners = ["ss_cold_high", "ff_hot_low", "ss_rc_low", "ff_rc_high"]
    lines = report.crossed_cells([RESOLVE, SPAN], records, corners)
    assert lines[0][3:] == ["48.11 (+41.89)", "failed", "failed", "failed"]
    assert lines[1][3:] == ["failed"] * 4
    assert "ss_hot and ss_cold only" in lines[0][2]


def test_wire_cells_change_and_margin():
    records = {("resolve", "ss_hot+w2"): run_record("resolve", "ss_hot+w2",
                                                    {"resolve_ps": 75.0, "tap_span_mv": 100.0}),
               ("resolve", "tt+w2"): run_record("resolve", "tt+w2", {"resolve_ps": 50.0})}
    values = {("dfe_loop_resolve", "ss_hot"): 70.0, ("tap_span", "ss_hot"): 105.0,
              ("tap_span", "tt"): 88.0}
    lines = report.wire_cells([RESOLVE, SPAN], records, ["ss_hot+w2", "tt+w2"], values)
    by = {(line[0], line[1]): line for line in lines}
    assert by["dfe_loop_resolve", "ss_hot"][2:] == [
        "yes", "ps", "at most 90, at ss_hot and ss_cold only", "70", "75", "+5", "+15"]
    assert by["dfe_loop_resolve", "tt"][2] == "no"
    assert by["dfe_loop_resolve", "tt"][5:] == ["not in sign-off", "50", "n/a", "+40"]
    assert by["tap_span", "ss_hot"][5:] == ["105", "100", "-5", "+30"]
    assert by["tap_span", "tt"][5:] == ["88", "failed", "failed", "failed"]


def test_wire_cells_leave_out_a_corner_that_was_not_run():
    records = {("resolve", "ss_cold+w2"): run_record("resolve", "ss_cold+w2",
                                                     {"tap_span_mv": 96.0}),
               ("resolve", "tt+w2"): run_record("resolve", "tt+w2", {}, "failed", 1)}
    values = {("tap_span", "ss_cold"): 99.0, ("tap_span", "tt"): 88.0}
    lines = report.wire_cells([SPAN], records, ["tt+w2", "ss_hot+w2", "ss_cold+w2"], values)
    assert [(line[1], line[6]) for line in lines] == [("tt", "failed"), ("ss_cold", "96")]


def build_cells(root, texts):
    """A tree with built leaf cells, each with xschem's schematic path."""
    (root / "build" / "cells").mkdir(parents=True)
    for name, text in texts.items():
        (root / "build" / "cells" / (name + ".spice")).write_text(
            "** sch_path: %s/cells/%s.sch\n%s" % (root, name, text))
    return root


def write_signoff(root, lines=None, texts=None):
    """A sign-off run folder inside a tree, listing that tree's cells."""
    build_cells(root, texts or {"slicer": ".subckt slicer a b\n.ends\n"})
    folder = root / "build" / "signoff" / "samphire_dq"
    (folder / "spec").mkdir(parents=True)
    inputs = dict(runs.cell_hashes(root), **{"benches/other.txt": "00"})
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": inputs}))
    lines = lines or [["dfe_loop_resolve", "ss_hot", "70.14", "ps", "schematic"],
                      ["tap_span", "ss_hot", "105.8", "mV", "schematic"]]
    with open(folder / "spec" / "values.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows(lines)
    return folder


def cells_of(root):
    return {"cells": runs.cell_hashes(root), "cell_texts": runs.cell_text_hashes(root)}


def test_signoff_values_same_tree(tmp_path):
    folder = write_signoff(tmp_path / "tree")
    values, about = report.signoff_values(folder, cells_of(tmp_path / "tree"))
    assert values == {("dfe_loop_resolve", "ss_hot"): 70.14, ("tap_span", "ss_hot"): 105.8}
    assert about["verdict"] == "OPEN"
    assert report.netlist_text([RESOLVE, SPAN], about) == "schematic"


def test_signoff_values_other_clone_same_netlists(tmp_path):
    folder = write_signoff(tmp_path / "clone")
    here = cells_of(build_cells(tmp_path / "here", {"slicer": ".subckt slicer a b\n.ends\n"}))
    assert here["cells"] != runs.cell_hashes(tmp_path / "clone")
    values, _ = report.signoff_values(folder, here)
    assert values[("tap_span", "ss_hot")] == 105.8


def test_signoff_values_other_netlists_raise(tmp_path):
    folder = write_signoff(tmp_path / "clone")
    here = cells_of(build_cells(tmp_path / "here", {"slicer": ".subckt slicer a b c\n.ends\n"}))
    with pytest.raises(ValueError):
        report.signoff_values(folder, here)

    # the clone rebuilt after its sign-off run
    same = cells_of(build_cells(tmp_path / "same", {"slicer": ".subckt slicer a b\n.ends\n"}))
    (tmp_path / "clone" / "build" / "cells" / "slicer.spice").write_text("changed\n")
    with pytest.raises(ValueError):
        report.signoff_values(folder, same)


def test_signoff_values_twice_or_missing_raise(tmp_path):
    row = ["tap_span", "ss_hot", "105.8", "mV", "schematic"]
    folder = write_signoff(tmp_path / "a", lines=[row, row])
    with pytest.raises(ValueError):
        report.signoff_values(folder, cells_of(tmp_path / "a"))
    with pytest.raises(FileNotFoundError):
        report.signoff_values(tmp_path / "none", cells_of(tmp_path / "a"))


def test_load_runs_refuses_a_job_twice_and_missing_record(tmp_path):
    path = tmp_path / "crossed.json"
    record = set_record("crossed", [run_record("resolve", "ss_rc_low", {"resolve_ps": 1.0})] * 2)
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError):
        report.load_runs(path)
    with pytest.raises(FileNotFoundError):
        report.load_runs(tmp_path / "none.json")


def test_documents_written(tmp_path):
    crossed = tmp_path / "crossed.json"
    crossed.write_text(json.dumps(set_record("crossed", [
        run_record("resolve", "ss_cold_high", {"resolve_ps": 48.11, "tap_span_mv": 100.2}),
        run_record("resolve", "ff_hot_low", {}, "failed", 1)])))
    out = report.write("crossed", crossed, tmp_path / "crossed.rst")
    text = out.read_text()
    first = text.splitlines()[0]
    assert first.startswith(".. Generated by `make crossed`")
    assert "abc1234-dirty" in first and "schematic" in first
    assert "48.11 (+41.89)" in text and "failed" in text
    assert "dfe_loop_slack" in text and "prbs_read_corners" not in text

    signoff = write_signoff(tmp_path / "tree")
    wires = tmp_path / "wireloads.json"
    wires.write_text(json.dumps(dict(set_record("wireloads", [
        run_record("resolve", "ss_hot+w2", {"resolve_ps": 72.0, "tap_span_mv": 101.0,
                                            "loop_slack_ps": 20.0})]),
        **cells_of(tmp_path / "tree"))))
    text = report.write("wireloads", wires, tmp_path / "w.rst", signoff).read_text()
    assert text.startswith(".. Generated by `make wireloads`")
    assert "values.csv" in text.splitlines()[0]
    assert "+1.86" in text and "-4.8" in text

    with pytest.raises(ValueError):
        report.write("wireloads", crossed, tmp_path / "x.rst", signoff)


def test_dcd_document_marks_corners_not_run_and_failed(tmp_path):
    record = tmp_path / "dcd.json"
    record.write_text(json.dumps(set_record("dcd", [
        run_record("offset_dcd", "tt", {"dcd_3sigma_ps": 16.6, "dcd_samples": 48.0,
                                        "clock_devices": 796.0}),
        run_record("offset_dcd", "ff_cold", {"dcd_3sigma_ps": 33.0}, "failed", 1)])))
    text = report.write("dcd", record, tmp_path / "dcd.rst").read_text()
    first = text.splitlines()[0]
    assert first.startswith(".. Generated by `make dcd` (python3 -m samphire.corner_report dcd)")
    assert "abc1234-dirty" in first
    header = next(line for line in text.splitlines() if line.startswith("Figure"))
    assert header.split()[-4:] == list(spice.corners())
    lines = text.splitlines()
    table = lines[lines.index(header):]
    row = next(line for line in table if line.startswith("untrimmed"))
    cells = row.split("  ")
    cells = [cell.strip() for cell in cells if cell.strip()]
    assert cells[-4:] == [dict(tt="16.6", ss_hot="not run", ss_cold="not run",
                               ff_cold="failed")[name] for name in spice.corners()]
    samples = next(line for line in text.splitlines() if line.startswith("samples "))
    assert "48" in samples and "failed" in samples


def test_netlist_text_names_only_the_rows_shown(tmp_path):
    lines = [["dfe_loop_resolve", "ss_hot", "70.14", "ps", "schematic"],
             ["logic_bench", "tt", "2", "cases", "configured"]]
    _, about = report.signoff_values(write_signoff(tmp_path / "t", lines=lines),
                                     cells_of(tmp_path / "t"))
    assert report.netlist_text([RESOLVE], about) == "schematic"
    assert report.netlist_text([SPAN], about) == "none"


def test_runner_refuses_bad_jobs_and_leaves_no_record(tmp_path):
    out = tmp_path / "crossed.json"
    out.write_text("{}")
    with pytest.raises(SystemExit) as stop:
        runs.main(["crossed", "--benches", "nokit", "--out", str(out)])
    assert stop.value.code == 2 and not out.exists()
    with pytest.raises(SystemExit):
        runs.main(["wireloads", "--corners", "ss_rc_low", "--out", str(out)])
