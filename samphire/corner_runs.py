# ----------------------------------------------------------------------------
# corner_runs.py: bench runs at corners outside sign-off
# ----------------------------------------------------------------------------
"""Runs (bench, corner) jobs in parallel and collects what each printed.

Every job is one bench process at one corner, which simulates in the
bench's own run folder (build/run/BENCH/CORNER) and logs to
build/corner_runs/SET/BENCH/CORNER.log. The figures, exit code and CPU time
of every job go to build/corner_runs/SET.json.
"""

import argparse
import datetime
import hashlib
import json
import os
import shlex
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from samphire import spice

ROOT = spice.ROOT
CONFIG = ROOT / "signoff" / "samphire_dq.toml"
OUTPUT = ROOT / "build" / "corner_runs"
NETLIST = "schematic"
SCHEMATIC_PATH = "** sch_path:"
SINGLE_THREAD = {"OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"}

# benches that the sign-off configuration does not list as commands; its own
# entries win. The resolve bench is a deck there, which its runner writes
# out at any corner.
OWN_COMMANDS = {
    "offset":     "python3 benches/offset.py",
    "offset_dcd": "python3 benches/offset.py --part dcd --codes 0,32,64,96",
    "des":        "python3 benches/des.py",
    "write":      "python3 benches/write.py",
    "resolve":    "python3 benches/resolve.py",
}

# Jobs start in this order, the longest benches first, so that the slowest
# runs never start last.

# each block's shortest bench, the model bench standing for the lane
CROSSED_BENCHES = ("strobe", "model", "offset", "des", "write", "resolve")

# every bench that sign-off runs at corners
WIRE_BENCHES = ("strobe", "lane", "model", "offset", "resolve")

# the duty-cycle samples, which sign-off runs at one corner alone
DCD_BENCHES = ("offset_dcd",)


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------
def commands(config=CONFIG):
    """Command lines by bench name, of the benches that take a corner."""
    with open(config, "rb") as handle:
        table = tomllib.load(handle)
    found = dict(OWN_COMMANDS)
    found.update({bench["name"]: bench["command"] for bench in table.get("bench", [])
                  if "command" in bench and "no_corners" not in bench})
    return found


def crossed_jobs(benches=CROSSED_BENCHES, corners=None):
    """Each bench at each crossed corner."""
    names = list(spice.extra_corners()) if corners is None else list(corners)
    for name in names:
        if name not in spice.extra_corners():
            raise ValueError("%s is not a crossed corner" % name)
    return [(bench, name) for bench in benches for name in names]


def locked_corners(corners=None):
    """The locked corners asked for, all by default."""
    names = list(spice.corners()) if corners is None else list(corners)
    for name in names:
        if name not in spice.corners():
            raise ValueError("%s is not a locked corner" % name)
    return names


def wire_jobs(benches=WIRE_BENCHES, corners=None):
    """Each bench at each locked corner with the wire loads doubled."""
    return [(bench, name + spice.WIRE_SUFFIX) for bench in benches
            for name in locked_corners(corners)]


def dcd_jobs(benches=DCD_BENCHES, corners=None):
    """The duty-cycle samples at each locked corner."""
    return [(bench, name) for bench in benches for name in locked_corners(corners)]


SETS = {"crossed": crossed_jobs, "wireloads": wire_jobs, "dcd": dcd_jobs}


def check_jobs(jobs, known):
    """Refuses unknown benches and a job twice, since both would share a folder."""
    unknown = sorted({bench for bench, _ in jobs} - set(known))
    if unknown:
        raise ValueError("no command for bench %s (known: %s)" % (
            ", ".join(unknown), ", ".join(sorted(known))))
    if len(set(jobs)) != len(jobs):
        raise ValueError("a (bench, corner) job is listed twice")
    if not jobs:
        raise ValueError("no jobs")
    for _, corner in jobs:
        spice.corner_entry(corner)


# ----------------------------------------------------------------------------
# One job
# ----------------------------------------------------------------------------
def run_job(bench, corner, command, log):
    """Runs one bench at one corner; returns its record.

    CPU time is the user and system time of the bench process and every
    child it waited for, taken from wait4, so jobs in other threads never
    count.
    """
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    argv = shlex.split(command) + ["--corner", corner]

    # a run started under signoff would take signoff's corner, not this one
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(SINGLE_THREAD)

    record = {"bench": bench, "corner": corner, "command": shlex.join(argv),
              "log": str(log.relative_to(ROOT) if log.is_relative_to(ROOT) else log)}
    start = time.monotonic()
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(argv, cwd=ROOT, env=env, stdin=subprocess.DEVNULL,
                                       stdout=handle, stderr=subprocess.STDOUT)
        except OSError as error:
            return dict(record, exit_code=None, cpu_s=0.0, wall_s=0.0, figures={},
                        status="failed", error="could not start: %s" % error)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    record["exit_code"] = process.returncode
    record["cpu_s"] = round(usage.ru_utime + usage.ru_stime, 2)
    record["wall_s"] = round(time.monotonic() - start, 2)
    return judge(record, log.read_text(errors="replace"))


def judge(record, text):
    """Adds the printed figures and the job's status to its record."""
    figures = spice.parse_figures(text)
    record["figures"] = figures
    if record["exit_code"] != 0:
        last = [line.strip() for line in text.splitlines() if line.strip()][-1:]
        record["status"] = "failed"
        record["error"] = "exit %s: %s" % (record["exit_code"], last[0] if last else "no output")
    elif not figures:
        record["status"] = "failed"
        record["error"] = "printed no figure"
    else:
        record["status"] = "ok"
        record["error"] = None
    return record


# ----------------------------------------------------------------------------
# All jobs
# ----------------------------------------------------------------------------
def workers(requested=None):
    """One worker per core, at most the number asked for."""
    cores = len(os.sched_getaffinity(0))
    if requested is None:
        return cores
    if requested < 1:
        raise ValueError("--jobs must be 1 or more")
    return min(cores, requested)


def tree_state():
    """git describe of the working tree, with -dirty for local changes."""
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise RuntimeError("git describe failed: %s" % result.stderr.strip())
    return result.stdout.strip()


def cell_hashes(root=ROOT):
    """sha256 of every built leaf-cell netlist, as sign-off lists its inputs."""
    files = sorted((Path(root) / "build" / "cells").glob("*.spice"))
    if not files:
        raise RuntimeError("leaf cells not built under %s (run make)" % root)
    return {str(path.relative_to(root)): hashlib.sha256(path.read_bytes()).hexdigest()
            for path in files}


def cell_text_hashes(root=ROOT):
    """The same without xschem's schematic path, so two clones compare equal."""
    hashes = {}
    for path in sorted((Path(root) / "build" / "cells").glob("*.spice")):
        lines = [line for line in path.read_text().splitlines(keepends=True)
                 if not line.startswith(SCHEMATIC_PATH)]
        hashes[str(path.relative_to(root))] = hashlib.sha256("".join(lines).encode()).hexdigest()
    return hashes


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")


def run_set(name, jobs, worker_count, folder=OUTPUT, command_line=None):
    """Runs every job and returns the set's record."""
    known = commands()
    check_jobs(jobs, known)
    record = {"set": name, "command": command_line, "tree": tree_state(),
              "started": now(), "workers": worker_count, "netlist": NETLIST,
              "cells": cell_hashes(), "cell_texts": cell_text_hashes(),
              "corners": {corner: spice.corner_entry(corner) for corner in
                          dict.fromkeys(corner for _, corner in jobs)}}

    def one(job):
        bench, corner = job
        result = run_job(bench, corner, known[bench], Path(folder) / name / bench / (corner + ".log"))
        print("%-8s %-16s %-6s exit %-4s %8.1f CPU s %3d figures%s" % (
            bench, corner, result["status"], result["exit_code"], result["cpu_s"],
            len(result["figures"]), "" if result["error"] is None else "  " + result["error"]),
            flush=True)
        return result

    with ThreadPoolExecutor(max_workers=worker_count) as pool:
        record["runs"] = list(pool.map(one, jobs))
    record["finished"] = now()
    return record


def split_names(text):
    return [part for part in text.replace(",", " ").split() if part] if text else None


def main(argv=None):
    parser = argparse.ArgumentParser(description="bench runs at crossed corners, with doubled "
                                     "wire loads or of the duty-cycle samples")
    parser.add_argument("set", choices=sorted(SETS))
    parser.add_argument("--benches", help="benches to run, comma or space separated "
                        "(default: the set's own)")
    parser.add_argument("--corners", help="crossed corners, or locked corners for wireloads "
                        "and dcd (default: all)")
    parser.add_argument("--jobs", type=int, help="at most this many jobs at once "
                        "(default: one a core)")
    parser.add_argument("--out", help="JSON file (default: build/corner_runs/SET.json)")
    args = parser.parse_args(argv)

    # a set stopped early must leave no record, so no table is made from the last one
    out = Path(args.out) if args.out else OUTPUT / (args.set + ".json")
    out.unlink(missing_ok=True)

    benches = split_names(args.benches)
    corners = split_names(args.corners)
    try:
        if benches is None:
            jobs = SETS[args.set](corners=corners)
        else:
            jobs = SETS[args.set](benches, corners)
        check_jobs(jobs, commands())
    except ValueError as error:
        parser.error(str(error))
    worker_count = min(workers(args.jobs), len(jobs))
    command_line = shlex.join(["python3", "-m", "samphire.corner_runs"] +
                              (sys.argv[1:] if argv is None else list(argv)))
    record = run_set(args.set, jobs, worker_count, command_line=command_line)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=1) + "\n")
    failed = [run for run in record["runs"] if run["status"] != "ok"]
    total = sum(run["cpu_s"] for run in record["runs"])
    print("%d of %d runs failed, %.0f CPU s in all; %s" % (len(failed), len(jobs), total, out))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
