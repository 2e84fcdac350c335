#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py: training logic through the stock OpenROAD flow
# ----------------------------------------------------------------------------
"""Runs dq_byte_ctrl through the kit's stock OpenROAD flow with
flow/config.mk, then times the routed block with its extracted parasitics at
the slow and the fast library corner, one corner a session, and prints the
routing violations and the worst setup and hold slack. The violations are
the detailed router's last count plus every signal net of the final block
that has no routed wire. Under `signoff run` it works in $SIGNOFF_DIR,
otherwise in build/flow."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from samphire import spice                                   # noqa: E402

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CONFIG    = ROOT / "flow" / "config.mk"
SDC       = ROOT / "flow" / "dq_byte_ctrl.sdc"
SLACK_TCL = ROOT / "flow" / "slack.tcl"
OPEN_TCL  = ROOT / "flow" / "unrouted.tcl"
DESIGN    = "dq_byte_ctrl"

# library corner of each timing session, as the flow's CORNERS name them
LIBRARY_CORNERS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}

SLACK_KEYS = ("setup_ps", "hold_ps", "setup_tns_ps", "hold_tns_ps")


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
def flow_env(extra=None):
    env = dict(os.environ, SAMPHIRE_ROOT=str(ROOT))
    env.update(extra or {})
    return env


def make_flow(work, threads, target=None, capture=False):
    """One call of the flow's Makefile on this design, in work."""
    command = ["make", "--no-print-directory", "-C", str(FLOW_HOME),
               "DESIGN_CONFIG=%s" % CONFIG, "WORK_HOME=%s" % work,
               "NUM_CORES=%d" % threads]
    if target:
        command.append(target)
    if capture:
        return subprocess.run(command, env=flow_env(), capture_output=True, text=True)
    with open(work / "flow.log", "w") as log:
        return subprocess.run(command, env=flow_env(), stdout=log, stderr=subprocess.STDOUT)


def library_files(work, corner):
    """The Liberty files of a library corner, as the platform's config names them."""
    variable = LIBRARY_CORNERS[corner]
    done = make_flow(work, 1, "print-%s" % variable, capture=True)
    match = re.search(r"^%s\s*[:=]\s*(.+)$" % variable, done.stdout, re.M)
    if done.returncode or not match:
        raise FlowError("the flow's config gives no %s" % variable)
    files = match.group(1).split()
    if not files or not all(Path(f).is_file() for f in files):
        raise FlowError("%s names a missing Liberty file" % variable)
    return files


def stage_folders(work):
    base = Path(work)
    return {name: base / name / "asap7" / DESIGN / "base"
            for name in ("logs", "reports", "results")}


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
def route_violations(route_log, unrouted):
    """Violations after routing: the detailed router's last count plus the
    signal nets left without a wire. Where the router did not run, the
    unrouted nets alone are counted, and there must be some."""
    path = Path(route_log)
    if not path.is_file():
        raise FlowError("no detailed routing log at %s" % path)
    text = path.read_text()
    if "DRT-0195" not in text:
        if unrouted <= 0:
            raise FlowError("the detailed router did not run, yet no net is unrouted")
        return unrouted
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", text)
    if not counts:
        raise FlowError("the detailed routing log gives no violation count")
    if "DRT-0198" not in text:
        raise FlowError("the detailed routing log does not reach the end of routing")
    return int(counts[-1]) + unrouted


def unrouted_nets(output):
    """Signal nets without a routed wire, from the lines unrouted.tcl prints."""
    found = dict(re.findall(r"^route (\w+) (\d+)$", output, re.M))
    if "unrouted_nets" not in found or "signal_nets" not in found:
        raise FlowError("the net count printed no unrouted_nets or signal_nets")
    if int(found["signal_nets"]) == 0:
        raise FlowError("the final block has no signal net")
    return int(found["unrouted_nets"])


def slack_figures(output):
    """Slack figures of one timing session, from the lines slack.tcl prints."""
    figures = {}
    for key, value in re.findall(r"^slack (\w+) (\S+)$", output, re.M):
        if key == "corner":
            continue
        try:
            figures[key] = float(value)
        except ValueError:
            raise FlowError("unparsed slack line: %s %s" % (key, value))
    missing = [key for key in SLACK_KEYS if key not in figures]
    if missing:
        raise FlowError("the timing session printed no %s" % ", ".join(missing))
    return figures


def area_figures(report_json):
    """Cell count and areas from the flow's final metrics."""
    path = Path(report_json)
    if not path.is_file():
        raise FlowError("no final metrics at %s" % path)
    metrics = json.loads(path.read_text())
    wanted = {"cells": "finish__design__instance__count__stdcell",
              "cell_area_um2": "finish__design__instance__area__stdcell",
              "core_area_um2": "finish__design__core__area",
              "die_area_um2": "finish__design__die__area"}
    figures = {}
    for name, key in wanted.items():
        if key not in metrics:
            raise FlowError("the final metrics give no %s" % key)
        figures[name] = float(metrics[key])
    return figures


def openroad(script, env):
    return subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1",
                           "-exit", str(script)],
                          env=flow_env(env), capture_output=True, text=True)


def count_unrouted(work):
    final = stage_folders(work)["results"] / "6_final.odb"
    if not final.is_file():
        raise FlowError("no final block at %s" % final)
    done = openroad(OPEN_TCL, {"ODB": str(final)})
    (Path(work) / "unrouted.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise FlowError("the net count session failed")
    return unrouted_nets(done.stdout)


def time_corner(work, corner):
    folders = stage_folders(work)
    done = openroad(SLACK_TCL, {"RESULTS": str(folders["results"]), "SDC": str(SDC),
                                "CORNER": corner,
                                "LIBS": " ".join(library_files(work, corner))})
    (Path(work) / ("slack_%s.log" % corner)).write_text(done.stdout + done.stderr)
    if done.returncode:
        raise FlowError("the %s timing session failed" % corner)
    return slack_figures(done.stdout)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--threads", type=int,
                        default=int(os.environ.get("FLOW_THREADS", os.cpu_count() or 1)))
    args = parser.parse_args(argv)

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    done = make_flow(work, args.threads)
    if done.returncode:
        raise SystemExit("the flow failed (exit %d); see flow.log in %s" % (done.returncode, work))

    folders = stage_folders(work)
    unrouted = count_unrouted(work)
    figures = {"route_violations": route_violations(folders["logs"] / "5_2_route.log", unrouted),
               "unrouted_nets": unrouted}
    notes = []
    if (folders["results"] / "6_final.spef").is_file():
        for corner in LIBRARY_CORNERS:
            slack = time_corner(work, corner)
            figures["setup_slack_%s_ps" % corner] = slack["setup_ps"]
            figures["hold_slack_%s_ps" % corner] = slack["hold_ps"]
            figures["setup_tns_%s_ps" % corner] = slack["setup_tns_ps"]
            figures["hold_tns_%s_ps" % corner] = slack["hold_tns_ps"]
    else:
        notes.append("the flow extracted no parasitics (the detailed router did not run), "
                     "so no slack is printed and the slack rows fail")
    figures.update(area_figures(folders["logs"] / "6_report.json"))
    figures["threads"] = args.threads
    figures["cpu_s"] = spice.cpu_seconds()
    for note in notes:
        print("* " + note)
    for key, value in figures.items():
        print("%s = %.6g" % (key, value))


if __name__ == "__main__":
    main()
