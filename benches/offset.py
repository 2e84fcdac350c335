#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# offset.py: mismatch offset of the DFE slice and clock duty cycle
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from samphire import lane, netlist, spice, strobe             # noqa: E402
from samphire import strobe_lines                             # noqa: E402
from samphire.measure import offset as measure                # noqa: E402
from samphire.measure.latency import crossings                # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import strobe as strobe_bench                                 # noqa: E402
from resolve import bench_cells                               # noqa: E402

pwl, steps = strobe_bench.pwl, strobe_bench.steps

RECEIVER = ["rx_summer", "tap_dac", "slicer"]
CLOCK    = ["dqs_rx", "delay_bias", "delay_cell", "interp_mux", "interp_mix",
            "interp_buf", "interp_restore", "inv", "inv4", "nand2", "nor2", "dlatch",
            "dffr", "clk_buf"]
CELLS    = RECEIVER + CLOCK
LEVELS   = ["slave_delay", "quad_interp", "clk_tree", "strobe_path", "bit_clock_load"]

# one generator seed a sample; part 0 draws the slice, part 1 the clock path
SEEDS        = tuple(range(5101, 5149))
SIGMA_FIN    = 0.020
PROCESSES    = 2

UI           = 1 / 9.6e9
PERIOD       = 2 * UI
VREF         = 0.125
IBIAS        = 100e-6
IREF         = 52e-6
PAD_RES      = 20.0
PAD_CAP      = "250f*cscale"
VREF_RES     = 100.0
CONTROL_RES  = 200.0
CLOCK_RES    = 100.0
CLOCK_EDGE   = 20e-12
BIAS_SHUNT   = 1e6
RSHUNT       = 1e9

# trip-point search
CODES         = (0, 31)
STATES        = ("lo", "hi")
CLOCK_RISE    = 30e-12
READ_AFTER    = 95e-12
SEARCH_STEP   = 4e-12
FAST_STEP     = 2e-12       # ff: 4 ps collapsed at the pad at ff_cold
PRINT_STEP    = 1e-12
NOMINAL_SPAN  = (-0.12, 0.12)
NOMINAL_STEPS = 11
SAMPLE_SPAN   = 0.032
SAMPLE_STEPS  = 8
GROUP         = 12

# duty cycle at one interpolator code, mid-weight in quadrant 0
STROBE_CODE   = 32
STROBE_RES    = 40.0
STROBE_EDGE   = 27e-12
STROBE_TERM   = "40*rscale"
BYTE_BITS     = 8
PREAMBLE      = 0.05e-9
GATE_OPEN     = 0.1e-9
RELEASE       = 0.3e-9
TOGGLE        = 0.5e-9
RUN_IN_CYCLES = 8
SAMPLE_CYCLES = 7
SETTLE_CYCLES = 1
WORD_PERIODS  = 4
SETTLE_TOL    = 0.25e-12
DCD_STEP      = 4e-12


# ----------------------------------------------------------------------------
# Netlist expansion
# ----------------------------------------------------------------------------
def library(ctx, levels=()):
    """The cells, the SPICE levels and the bench cells as one text."""
    texts = [Path(ctx.netlist).read_text()]
    for name in levels:
        path = spice.LEVELS / (name + ".sp")
        if not path.exists():
            raise spice.SimulationError("no built SPICE level %s (run make)" % path)
        texts.append(path.read_text())
    text = "\n".join(texts) + "\n" + bench_cells()
    for line in netlist.logical_lines(text):
        if line.lower().startswith(".subckt") and "=" in line:
            raise spice.SimulationError("subcircuit parameters are not expanded: " + line)
    return text


def fin_count(tokens, line):
    for token in tokens:
        key, _, value = token.partition("=")
        if key.lower() == "nfin":
            value = value.strip("{}' ")
            if not re.fullmatch(r"[0-9.eE+\-*/ ()]+", value):
                raise spice.SimulationError("nfin is no number: " + line)
            return float(eval(value, {"__builtins__": {}}))
        if key.lower() == "delvtrand":
            raise spice.SimulationError("device already carries delvtrand: " + line)
    raise spice.SimulationError("transistor without nfin: " + line)


def expand(blocks, top_lines):
    """Flattens the top level's subcircuit calls, naming nets as ngspice does.

    Returns the flat element lines and one record per transistor: its line
    index, the chain of instance names above it and the subcircuits they
    call, and its fin count.
    """
    lines, devices, names = [], [], set()

    def walk(body, path, cells, outer):
        for line in body:
            tokens = netlist._tokens(line)
            if tokens[0].startswith("."):
                if path:
                    raise spice.SimulationError("card inside a subcircuit: " + line)
                lines.append(line)
                continue
            kind = tokens[0][0].lower()
            nodes = netlist.element_nodes(line)
            if kind == "x":
                called = netlist.subcircuit_call(line)
                if called not in blocks:
                    raise spice.SimulationError("no subcircuit %s for %s" % (called, line))
                ports = [port.lower() for port in blocks[called][0]]
                if len(ports) != len(nodes):
                    raise spice.SimulationError("call with %d nodes for %d ports: %s"
                                                % (len(nodes), len(ports), line))
                wired = dict(zip(ports, [outer(node) for node in nodes]))
                instance = tokens[0].lower()
                prefix = "".join(p + "." for p in path + [instance])

                def inner(node, wired=wired, prefix=prefix):
                    key = node.lower()
                    if key in netlist.GROUND:
                        return "0"
                    return wired.get(key, prefix + key)
                walk(blocks[called][1], path + [instance], cells + [called], inner)
                continue
            name = "_".join([tokens[0][0]] + path + [tokens[0]]) if path else tokens[0]
            if name.lower() in names:
                raise spice.SimulationError("two elements flatten to %s" % name)
            names.add(name.lower())
            rest = tokens[1 + len(nodes):]
            if kind in "nm":
                devices.append({"index": len(lines), "order": len(devices), "path": path,
                                "cells": cells, "nfin": fin_count(rest, line)})
            lines.append(" ".join([name] + [outer(node) for node in nodes] + rest))

    walk(top_lines, [], [], lambda node: "0" if node.lower() in netlist.GROUND else node.lower())
    return lines, devices


def add_mismatch(lines, devices, draws):
    """Appends delvtrand to each device line that draws(device) gives a value."""
    for device in devices:
        value = draws(device)
        if value is not None:
            lines[device["index"]] += " delvtrand=%.6g" % value
    return lines


def normal_draws(seed, part, count):
    return numpy.random.default_rng((seed, part)).standard_normal(count)


def flat_deck(ctx, title, lib, top, draws, control, vdd, initial=None):
    """Title, header, flat circuit with mismatch, initial state and control.

    The initial state is the reset state of the storage nodes, or every
    node's voltage when initial is given.
    """
    blocks = netlist.parse(lib)
    top_lines = netlist.logical_lines(top)
    lines, devices = expand(blocks, top_lines)
    add_mismatch(lines, devices, draws)
    state = initial or lane.reset_state(lib + "\n" + top, vdd)
    flat_nodes = {node for line in lines if not line.startswith(".")
                  for node in netlist.element_nodes(line)}
    missing = sorted(set(state) - flat_nodes)
    if missing:
        raise spice.SimulationError("reset state names unknown nodes: %s" % missing[:3])
    text = [title, ".include %s" % ctx.header] + lines
    text += [".ic v(%s)=%.6g" % item for item in sorted(state.items())]
    return "\n".join(text + control + [".end"]) + "\n", devices


# ----------------------------------------------------------------------------
# Threshold check of delvtrand
# ----------------------------------------------------------------------------
def delvtrand_check(ctx):
    """|Vth| change of one 4-fin NMOS and PMOS of the slicer's models under
    delvtrand = +20 mV, found at a constant current of 1 uA."""
    models = {}
    for line in netlist.logical_lines(Path(ctx.netlist).read_text()):
        tokens = netlist._tokens(line)
        if tokens[0][0].lower() == "n" and len(tokens) > 5:
            models.setdefault(tokens[5][0].lower(), tokens[5])
    if set(models) != {"n", "p"}:
        raise spice.SimulationError("no NMOS and PMOS model in the cells")
    deck = "\n".join([
        "delvtrand check", ".include %s" % ctx.header,
        "vd d 0 0.05", "vg g 0 0",
        "N1 d g 0 0 %s l=20n nfin=4" % models["n"],
        "N2 d g 0 0 %s l=20n nfin=4 delvtrand=%g" % (models["n"], SIGMA_FIN),
        "vdp dp 0 -0.05", "vgp gp 0 0",
        "N3 dp gp 0 0 %s l=20n nfin=4" % models["p"],
        "N4 dp gp 0 0 %s l=20n nfin=4 delvtrand=%g" % (models["p"], SIGMA_FIN),
        ".control"] + spice.WRDATA_SETTINGS + [
        "save @n1[ids] @n2[ids]",
        "dc vg 0 0.6 0.001",
        "wrdata vt_n.txt @n1[ids] @n2[ids]",
        "save @n3[ids] @n4[ids]",
        "dc vgp 0 -0.6 -0.001",
        "wrdata vt_p.txt @n3[ids] @n4[ids]",
        ".endc", ".end"])
    folder = ctx.workdir / "delvtrand"
    spice.run(deck, folder, "delvtrand")
    shifts = {}
    for kind in ("n", "p"):
        data = spice.read_wrdata(folder / ("vt_%s.txt" % kind))
        names = [name for name in data if name.startswith("@")]
        gate = numpy.abs(next(v for k, v in data.items() if not k.startswith("@")))
        plain, shifted = (numpy.abs(data[name]) for name in sorted(names))
        shifts[kind] = (measure.threshold(gate, shifted, 1e-6)
                        - measure.threshold(gate, plain, 1e-6))
    return shifts


# ----------------------------------------------------------------------------
# Trip-point search
# ----------------------------------------------------------------------------
SLICE_PORTS = ["in", "vref", "tap_p", "tap_n", "code0", "code1", "code2", "code3",
               "code4", "ibias", "iref", "clk", "q", "qb", "vdd", "vss"]
RENAME = {"rx_summer": {"out_p": "sum_p", "out_n": "sum_n"},
          "slicer": {"in_p": "sum_p", "in_n": "sum_n"}}


def slice_cell(lib):
    """The summer, tap DAC and slicer wired by port name.

    Ports of the same name share a net, so a port added to two cells joins
    itself. A net that only one cell port reaches raises, because the bench
    would leave it floating.
    """
    blocks = netlist.parse(lib)
    lines, uses = [], {}
    for instance, cell in zip(("xsum", "xdac", "xslc"), RECEIVER):
        if cell not in blocks:
            raise spice.SimulationError("no subcircuit %s in the cells" % cell)
        nets = [RENAME.get(cell, {}).get(port.lower(), port.lower())
                for port in blocks[cell][0]]
        for net in nets:
            uses[net] = uses.get(net, 0) + 1
        lines.append(" ".join([instance] + nets + [cell]))
    alone = [net for net, count in uses.items() if count < 2 and net not in SLICE_PORTS]
    if alone:
        raise spice.SimulationError("slice nets with one port only: %s" % ", ".join(alone))
    return "\n".join([".subckt offset_slice " + " ".join(SLICE_PORTS)] + lines
                     + [".ends offset_slice", ""])


def cases():
    return [(code, state) for code in CODES for state in STATES]


def search_top(vdd, copies):
    """Slice copies, each with its own pad, Vref, code, tap state and clock
    driver. copies holds (code, state, first pad level)."""
    delay = CLOCK_RISE - CLOCK_EDGE / 2
    lines = ["vdd vdd 0 %g" % vdd,
             "vhigh high 0 %g" % vdd,
             "vclk clk_src 0 pulse(0 %g %.6g %g %g %.6g %.6g)"
             % (vdd, delay, CLOCK_EDGE, CLOCK_EDGE, UI - CLOCK_EDGE, PERIOD)]
    for k, (code, state, level) in enumerate(copies):
        taps = ("high", "0") if state == "hi" else ("0", "high")
        lines += ["vpad%d pad%d_src 0 dc %.6g" % (k, k, level),
                  "rpad%d pad%d_src in%d %g" % (k, k, k, PAD_RES),
                  "cpad%d in%d 0 {%s}" % (k, k, PAD_CAP),
                  "vvref%d vref%d_src 0 %g" % (k, k, VREF),
                  "rvref%d vref%d_src vref%d %g" % (k, k, k, VREF_RES),
                  "rtap_p%d %s tap_p%d %g" % (k, taps[0], k, CONTROL_RES),
                  "rtap_n%d %s tap_n%d %g" % (k, taps[1], k, CONTROL_RES)]
        for bit in range(5):
            lines.append("rcode%d_%d %s code%d_%d %g" % (
                k, bit, "high" if (code >> bit) & 1 else "0", k, bit, CONTROL_RES))
        for node, current in (("ibias", IBIAS), ("iref", IREF)):
            lines += ["i%s%d %s%d 0 %g" % (node, k, node, k, current),
                      "r%s%d %s%d 0 %g" % (node, k, node, k, BIAS_SHUNT)]
        lines += ["rclk%d clk_src clk_in%d %g" % (k, k, CLOCK_RES),
                  "xdrv%d clk_in%d clk%d vdd 0 bench_clock_driver" % (k, k, k),
                  "xc%d in%d vref%d tap_p%d tap_n%d %s ibias%d iref%d clk%d q%d qb%d vdd 0 "
                  "offset_slice" % (k, k, k, k, k, " ".join("code%d_%d" % (k, b) for b in range(5)),
                                    k, k, k, k, k),
                  "xload_q%d q%d vdd 0 bench_deserialiser_input" % (k, k),
                  "xload_qb%d qb%d vdd 0 bench_deserialiser_input" % (k, k)]
    lines.append(".option noinit klu rshunt=%g" % RSHUNT)
    return "\n".join(lines) + "\n"


def read_time(step):
    return CLOCK_RISE + step * PERIOD + READ_AFTER


def search_control(copies, spans, steps, max_step=SEARCH_STEP):
    """Bisection of every copy's pad level along one transient.

    The transient stops just before each clock falls, q is read against qb,
    and each pad source is altered to its next level, which settles well
    within the clock's low half. One operating point serves every step,
    because each costs several hundred Newton iterations here, about as much
    as a whole clock period of transient. Every level and decision is echoed,
    so the trip points are found in Python.
    """
    lines = [".control", "save " + " ".join("q%d qb%d" % (k, k) for k in range(len(copies)))]
    for k, (low, high) in enumerate(spans):
        lines += ["set lo%d = %.6g" % (k, low), "set hi%d = %.6g" % (k, high),
                  "set md%d = %.6g" % (k, (low + high) / 2)]
    tstop = read_time(steps - 1)
    for step in range(steps):
        lines.append("delete all")
        if step < steps - 1:
            lines.append("stop when time > %.6g" % read_time(step))
        if step == 0:
            lines.append("tran %g %.6g 0 %g" % (PRINT_STEP, tstop, max_step))
        else:
            lines.append("resume")
        lines += ["let t_read = time[length(time)-1]",
                  "if t_read < %.6g" % (read_time(step) - spice.END_TOLERANCE),
                  "echo \"error: transient stopped short of step %d\"" % step,
                  "end"]
        for k in range(len(copies)):
            lines += ["let d = v(q%d)[length(time)-1] - v(qb%d)[length(time)-1]" % (k, k),
                      "echo \"lv_%d_%d = $md%d\"" % (k, step, k),
                      "if d > 0",
                      "set hi%d = $md%d" % (k, k),
                      "echo \"dc_%d_%d = 1\"" % (k, step),
                      "else",
                      "set lo%d = $md%d" % (k, k),
                      "echo \"dc_%d_%d = 0\"" % (k, step),
                      "end"]
            if step < steps - 1:
                lines += ["let mid = ($lo%d + $hi%d) / 2" % (k, k),
                          "set md%d = \"$&mid\"" % k,
                          "alter vpad%d dc = $md%d" % (k, k)]
    lines += ["let t_end = time[length(time)-1]", "print t_end", ".endc"]
    return lines, tstop


def run_search(ctx, lib, name, copies, spans, steps, draws):
    """Trip point and bracket of every copy, or None for a copy whose
    decisions never flipped within its span."""
    vdd = ctx.params["vdd"]
    control, tstop = search_control(copies, spans, steps,
                                    FAST_STEP if ctx.process == "ff" else SEARCH_STEP)
    deck, _ = flat_deck(ctx, "offset bench: %s" % name, lib, search_top(vdd, copies),
                        draws, control, vdd)
    figures = spice.run(deck, ctx.workdir / name, name, tstop=tstop)
    trips = []
    for k in range(len(copies)):
        levels = [figures.get("lv_%d_%d" % (k, step)) for step in range(steps)]
        decisions = [figures.get("dc_%d_%d" % (k, step)) for step in range(steps)]
        if None in levels or None in decisions:
            raise spice.SimulationError("%s: copy %d printed no whole search" % (name, k))
        if len(set(decisions)) == 1:
            trips.append(None)
        else:
            trips.append(measure.trip_point(levels, decisions))
    return trips


def sample_search(ctx, lib, name, entries, centre, span, steps, slice_size):
    """Trip points of (seed, case) entries, each copy with its seed's draws."""
    copies = [case + (centre[case],) for _, case in entries]
    spans = [(centre[case] - span, centre[case] + span) for _, case in entries]
    values = {seed: normal_draws(seed, 0, slice_size) for seed, _ in entries}
    counts = {}

    def draws(device):
        if "offset_slice" not in device["cells"]:
            return None
        copy = device["path"][0]
        position = counts.setdefault(copy, 0)
        counts[copy] = position + 1
        seed = entries[int(copy[2:])][0]
        if position >= slice_size:
            raise spice.SimulationError("slice copy %s has more devices than drawn" % copy)
        return values[seed][position] * SIGMA_FIN / math.sqrt(device["nfin"])

    return run_search(ctx, lib, name, copies, spans, steps, draws)


def offsets(ctx, lib):
    """Trip points without mismatch, then each sample's offsets.

    A sample whose trip point lies outside the first span is searched again
    over a span three times as wide, and fails the bench if it still gives
    none.
    """
    nominal_copies = [(code, state, VREF) for code, state in cases()]
    spans = [(VREF + NOMINAL_SPAN[0], VREF + NOMINAL_SPAN[1])] * len(nominal_copies)
    nominal = run_search(ctx, lib, "nominal", nominal_copies, spans, NOMINAL_STEPS,
                         lambda device: None)
    if None in nominal:
        raise spice.SimulationError("no trip point without mismatch within %g to %g V"
                                    % spans[0])
    centre = {case: trip for case, (trip, _) in zip(cases(), nominal)}
    slice_size = len(slice_devices(ctx, lib))

    # every case of a sample in the same deck
    entries = [(seed, case) for seed in SEEDS for case in cases()]
    size = GROUP * len(cases())
    groups = [entries[k:k + size] for k in range(0, len(entries), size)]
    with ThreadPoolExecutor(PROCESSES) as pool:
        results = list(pool.map(
            lambda n: sample_search(ctx, lib, "group%d" % n, groups[n], centre, SAMPLE_SPAN,
                                    SAMPLE_STEPS, slice_size), range(len(groups))))
    found = dict(zip(entries, [trip for group in results for trip in group]))

    missed = [entry for entry, trip in found.items() if trip is None]
    if missed:
        again = sample_search(ctx, lib, "wide", missed, centre, 3 * SAMPLE_SPAN,
                              SAMPLE_STEPS + 2, slice_size)
        found.update(zip(missed, again))

    table = {}
    for (seed, (code, state)), trip in found.items():
        if trip is not None:
            table[seed, code, state] = (trip[0] - centre[code, state], trip[1])
    failed = sorted({seed for (seed, _), trip in found.items() if trip is None})
    return centre, table, slice_size, failed, len(missed)


def slice_devices(ctx, lib):
    blocks = netlist.parse(lib)
    _, devices = expand(blocks, ["xc0 " + " ".join(SLICE_PORTS) + " offset_slice"])
    return devices


# ----------------------------------------------------------------------------
# Duty cycle at the slicers' clock pins
# ----------------------------------------------------------------------------
def strobe_source(complement, start=0.0, cycles=RUN_IN_CYCLES + SAMPLE_CYCLES + 2):
    """One strobe pad's source from the time start of the run-in onwards."""
    high, low = ("{vddq}", 0.0) if not complement else (0.0, "{vddq}")
    changes = [(PREAMBLE, "{vddq}")] if complement else []
    for cycle in range(cycles):
        rise = TOGGLE + cycle * PERIOD
        changes += [(rise, high), (rise + PERIOD / 2, low)]
    return shifted(steps(changes, 0.0, STROBE_EDGE), start)


def shifted(points, start):
    """PWL points from start onwards, with start as time 0. start must fall
    where the level is flat."""
    if start == 0.0:
        return points
    level = [value for time, value in points if time <= start][-1]
    later = [(time - start, value) for time, value in points if time > start]
    return [(0.0, level)] + later


STROBE_NETS = {"dqs_t": "dqs_t", "dqs_c": "dqs_c", "rd_gate": "gate", "rst": "rst",
               "clk": "clk", "clk4": "clk4", "word_valid": "valid"}


def wired_call(blocks, instance, cell, shared):
    """A call of cell with each port on the net of that name, or on a shared net."""
    if cell not in blocks:
        raise spice.SimulationError("no subcircuit %s in the netlists" % cell)
    nets = []
    for port in blocks[cell][0]:
        key = port.lower()
        nets.append(shared.get(key, STROBE_NETS.get(key, key)))
    return " ".join([instance] + nets + [cell])


def clock_pins(blocks):
    """The nets of bit_clock_load on the clk_a and clk_b pins of its clk_buf."""
    ports = [port.lower() for port in blocks["clk_buf"][0]]
    found = []
    for line in blocks["bit_clock_load"][1]:
        if netlist.subcircuit_call(line) == "clk_buf":
            wired = dict(zip(ports, [node.lower() for node in netlist.element_nodes(line)]))
            found.append((wired["clk_a"], wired["clk_b"]))
    if len(found) != 1:
        raise spice.SimulationError("bit_clock_load holds %d clk_buf calls" % len(found))
    return found[0]


def dcd_top(blocks, vdd, vbias, start=0.0):
    """The strobe path and its byte's eight bit clock loads, driven through
    the pads. With start > 0 the sources begin at that time of the run-in."""
    control = lambda changes, first: pwl(shifted(steps(changes, first, 25e-12), start))
    lines = ["vsup vdd 0 %g" % vdd,
             "vbias vbias 0 %.5f" % vbias,
             "vdqs_t src_t 0 " + pwl(strobe_source(False, start)),
             "vdqs_c src_c 0 " + pwl(strobe_source(True, start)),
             "vgate src_gate 0 " + control([(GATE_OPEN, "{vdd}")], 0.0),
             "vrst src_rst 0 " + control([(RELEASE, 0.0)], "{vdd}"),
             "vhigh high 0 %g" % vdd,
             "rsrc_t src_t dqs_t %g" % STROBE_RES,
             "rsrc_c src_c dqs_c %g" % STROBE_RES,
             "rodt_t dqs_t 0 {%s}" % STROBE_TERM,
             "rodt_c dqs_c 0 {%s}" % STROBE_TERM,
             "cpad_t dqs_t 0 {%s}" % PAD_CAP,
             "cpad_c dqs_c 0 {%s}" % PAD_CAP,
             "rgate src_gate gate %g" % CONTROL_RES,
             "rrst src_rst rst %g" % CONTROL_RES]
    for port, level in strobe_lines.levels(STROBE_CODE).items():
        lines.append("r%s %s %s %g" % (port, "high" if level else "0", port, CONTROL_RES))
    shared = {"vdd": "vdd", "vss": "0", "vbias": "vbias"}
    lines.append(wired_call(blocks, "xs", "strobe_path", shared))
    for bit in range(BYTE_BITS):
        lines.append(wired_call(blocks, "xb%d" % bit, "bit_clock_load", shared))
    lines.append(".option rshunt=%g gminsteps=0 noinit klu" % RSHUNT)
    return "\n".join(lines) + "\n"


def run_in(ctx, lib, vbias):
    """The run without mismatch from reset: its duty-cycle error on the
    periods after the snapshot, and every node's voltage at the snapshot.

    Each sample starts from this state rather than from reset, which saves
    the preamble, the gate release and the first cycles of each run.
    """
    vdd = ctx.params["vdd"]
    blocks = netlist.parse(lib)
    pin_a, pin_b = clock_pins(blocks)
    snapshot = TOGGLE + RUN_IN_CYCLES * PERIOD - 1.5 * DCD_STEP
    tstop = snapshot + (SAMPLE_CYCLES + 1.5) * PERIOD
    top = dcd_top(blocks, vdd, vbias)
    lines, _ = expand(blocks, netlist.logical_lines(top))
    nodes = sorted({node for line in lines if not line.startswith(".")
                    for node in netlist.element_nodes(line)} - {"0"})
    control = [".control"] + spice.WRDATA_SETTINGS + [
        "stop when time > %.6g" % snapshot,
        "tran %g %.6e 0 %g" % (PRINT_STEP, tstop, DCD_STEP),
        "let t_snap = time[length(time)-1]",
        "print t_snap"]
    for k, node in enumerate(nodes):
        control += ["let x = v(%s)[length(time)-1]" % node, "echo \"node_%d = $&x\"" % k]
    control += ["delete all", "resume",
                "let t_end = time[length(time)-1]",
                "print t_end",
                "wrdata run_in.txt v(xb0.%s) v(xb0.%s)" % (pin_a, pin_b),
                ".endc"]
    deck, _ = flat_deck(ctx, "offset bench: clock run-in", lib, top, lambda device: None,
                        control, vdd)
    figures = spice.run(deck, ctx.workdir / "run_in", "run_in", tstop=tstop)
    state = {}
    for k, node in enumerate(nodes):
        if "node_%d" % k not in figures:
            raise spice.SimulationError("run-in printed no voltage of %s" % node)
        state[node] = figures["node_%d" % k]
    start = figures["t_snap"]
    if not 0 <= start - snapshot <= DCD_STEP:
        raise spice.SimulationError("run-in stopped at %g s for a snapshot at %g s"
                                    % (start, snapshot))
    wave = spice.read_wrdata(ctx.workdir / "run_in" / "run_in.txt")
    errors = pin_errors(wave, vdd, pin_a, pin_b, start + SETTLE_CYCLES * PERIOD)
    return start, state, errors


def pin_errors(wave, vdd, pin_a, pin_b, settled):
    """Duty-cycle error of each settled period at bit 0's clock pins."""
    t = wave["time"]
    rises_a = crossings(t, wave["v(xb0.%s)" % pin_a], vdd / 2, True)
    rises_b = crossings(t, wave["v(xb0.%s)" % pin_b], vdd / 2, True)
    return measure.duty_errors(rises_a, rises_b, UI, settled)


def run_sample(ctx, lib, vbias, start, state, seed, share=None):
    """Duty-cycle error of each period of one sample after the first, from
    the run-in's state.

    The first period carries the step from the run-in's state to the
    sample's own and is dropped. The word-clock dividers disturb one period
    in four by up to a ps, so the later periods are averaged over every run
    of four, and with the current mixers those means still move by a ratio
    of about 0.3 to 0.5 a period, so the settled value is extrapolated from
    the last three.
    """
    vdd = ctx.params["vdd"]
    blocks = netlist.parse(lib)
    pin_a, pin_b = clock_pins(blocks)
    name = "dcd_%s%d" % (share + "_" if share else "", seed)
    # half a period more, so the last period's clk_b edge falls inside the
    # run at every corner (it fell just outside at tt and ss_cold)
    tstop = (SAMPLE_CYCLES + 1.5) * PERIOD
    top = dcd_top(blocks, vdd, vbias, start)
    count = len(expand(blocks, netlist.logical_lines(top))[1])
    values = normal_draws(seed, 1, count)

    # with a share, the other cells keep their place in the draws but no mismatch
    def draws(device):
        value = values[device["order"]] * SIGMA_FIN / math.sqrt(device["nfin"])
        return value if share is None or share in device["cells"] else None

    # A time step that collapses is retried once at half the maximum step,
    # which was met on one ff_cold sample in a flat part of the strobe.
    for retry, step in enumerate((DCD_STEP, DCD_STEP / 2)):
        control = [".control"] + spice.WRDATA_SETTINGS + [
            "save v(xb0.%s) v(xb0.%s)" % (pin_a, pin_b),
            "tran %g %.6e 0 %g uic" % (PRINT_STEP, tstop, step),
            "let t_end = time[length(time)-1]",
            "print t_end",
            "wrdata %s.txt v(xb0.%s) v(xb0.%s)" % (name, pin_a, pin_b),
            ".endc"]
        deck, _ = flat_deck(ctx, "offset bench: %s" % name, lib, top, draws, control, vdd,
                            initial=state)
        try:
            spice.run(deck, ctx.workdir / name, name, tstop=tstop)
            break
        except spice.SimulationError as error:
            if retry or "timestep too small" not in str(error).lower():
                raise
    wave = spice.read_wrdata(ctx.workdir / name / (name + ".txt"))
    return pin_errors(wave, vdd, pin_a, pin_b, SETTLE_CYCLES * PERIOD), count, retry


def duty_cycle(ctx, lib, seeds=SEEDS, share=None):
    vbias, _ = strobe.slave_bias(ctx)
    start, state, nominal = run_in(ctx, lib, vbias)
    with ThreadPoolExecutor(PROCESSES) as pool:
        results = list(pool.map(
            lambda seed: run_sample(ctx, lib, vbias, start, state, seed, share), seeds))
    retries = sum(retried for _, _, retried in results)
    return vbias, nominal, [errors for errors, _, _ in results], results[0][1], retries


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def run(corner=None, parts=("offset", "dcd"), samples=len(SEEDS), share=None):
    ctx = spice.Context("offset", corner, cells=CELLS)
    figures = {}
    shifts = delvtrand_check(ctx)
    for kind, shift in shifts.items():
        figures["delvtrand_%s_mv" % kind] = shift * 1e3
        if not -1.05 * SIGMA_FIN < shift < -0.95 * SIGMA_FIN:
            raise spice.SimulationError("delvtrand of +%g V moves the %s threshold by %.2f mV"
                                        % (SIGMA_FIN, kind, shift * 1e3))

    if "offset" in parts:
        lib = library(ctx)
        lib += slice_cell(lib)
        centre, table, size, failed, retried = offsets(ctx, lib)
        figures["slice_devices"] = size
        figures["samples"] = len(SEEDS) - len(failed)
        figures["wide_searches"] = retried
        if failed:
            print_figures(figures)
            raise spice.SimulationError("no trip point at some code or state for seeds %s"
                                        % ", ".join(map(str, failed)))
        per_case = {}
        for code, state in cases():
            values = [table[seed, code, state][0] for seed in SEEDS]
            stats = measure.spread(values)
            key = "code%d_%s" % (code, state)
            per_case[key] = stats
            figures["trip_mv_" + key] = centre[code, state] * 1e3
            figures["offset_3sigma_mv_" + key] = stats["three_sigma"] * 1e3
            figures["offset_mean_mv_" + key] = stats["mean"] * 1e3
            figures["sigma_mv_" + key] = stats["sigma"] * 1e3
        case, value = measure.worst({key: s["three_sigma"] for key, s in per_case.items()})
        figures["offset_3sigma_mv"] = value * 1e3
        figures["sigma_mv"] = per_case[case]["sigma"] * 1e3
        figures["resolution_mv"] = max(width for _, width in table.values()) * 1e3

    if "dcd" in parts:
        lib = library(ctx, LEVELS)
        if share is not None and share not in CLOCK + LEVELS:
            raise spice.SimulationError("%s is no cell of the clock path" % share)
        vbias, nominal, periods, size, retries = duty_cycle(ctx, lib, SEEDS[:samples], share)
        figures["clock_devices"] = size
        figures["dcd_retries"] = retries
        windows = [measure.window_means(values, WORD_PERIODS) for values in periods]
        errors = [measure.settled_value(means, SETTLE_TOL) for means in windows]
        stats = measure.spread(errors)
        figures["dcd_settle_ps"] = max(abs(error - means[-1]) for error, means
                                       in zip(errors, windows)) * 1e12
        figures["vbias_v"] = vbias
        figures["dcd_nominal_ps"] = measure.settled_value(
            measure.window_means(nominal, WORD_PERIODS), SETTLE_TOL) * 1e12
        figures["dcd_mean_ps"] = stats["mean"] * 1e12
        figures["dcd_sigma_ps"] = stats["sigma"] * 1e12
        figures["dcd_3sigma_ps"] = stats["three_sigma"] * 1e12
        figures["dcd_samples"] = len(errors)
    return figures


def print_figures(figures):
    for name in sorted(figures):
        print("%s = %.4g" % (name, figures[name]))


def main():
    parser = argparse.ArgumentParser(description="mismatch offset and duty-cycle bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--part", choices=("offset", "dcd"), action="append")
    parser.add_argument("--samples", type=int, default=len(SEEDS),
                        help="first seeds of the duty-cycle part, for a breakdown")
    parser.add_argument("--share", help="draw clock-path mismatch only under this cell")
    args = parser.parse_args()
    if not 2 <= args.samples <= len(SEEDS):
        parser.error("--samples must lie between 2 and %d" % len(SEEDS))
    figures = run(args.corner, tuple(args.part or ("offset", "dcd")), args.samples, args.share)
    figures["cpu_s"] = spice.cpu_seconds()
    print_figures(figures)


if __name__ == "__main__":
    main()
