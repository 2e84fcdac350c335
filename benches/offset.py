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

from samphire import characterise, lane, netlist, spice, strobe  # noqa: E402
from samphire import bit_load, channel, strobe_lines, trim_lines  # noqa: E402
from samphire.measure import offset as measure                # noqa: E402
from samphire.measure.latency import crossings                # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import strobe as strobe_bench                                 # noqa: E402

pwl, steps = strobe_bench.pwl, strobe_bench.steps

RECEIVER = ["rx_summer", "tap_dac", "slicer"]
CLOCK    = ["dqs_rx", "delay_bias", "delay_cell", "interp_mux", "interp_mix",
            "interp_buf", "interp_restore", "inv", "inv4", "nand2", "dlatch",
            "dffr", "clk_buf", "dcc_bank"]
CELLS    = RECEIVER + CLOCK
BENCH_CELLS = ("bench_clock_driver", "bench_deserialiser_input")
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
SAMPLE_STEPS  = 4
WIDE_STEPS    = 6
GROUP         = 12

# secant search on the StrongARM's output pair, op rising for a 1
SENSE_NODES   = ("op", "on")
PROBES        = (1e-3, 6e-3)
READ_LEVEL    = 1 / 8
SINH_LIMIT    = 6.0
SCALE_CAP     = 10.0
PAD_STEP      = 1e-12
TOLERANCE     = 0.1e-3
BAND          = 0.25e-3

# duty cycle at codes 0 and 64 a seed: R and R + S of R + (w/64)S
DCD_CODES     = (0, 64)
LINEAR_CODES  = (32, 96)
STROBE_RES    = 40.0
STROBE_CHANNEL = "board"
HARMONICS     = 4
STROBE_TERM   = "40*rscale"
BYTE_BITS     = 8
GATE_OPEN     = 0.1e-9
RELEASE       = 0.3e-9
TOGGLE        = 0.5e-9
RUN_IN_CYCLES = 8
SAMPLE_CYCLES = 5
SETTLE_CYCLES = 1
WORD_PERIODS  = 2
SETTLE_TOL    = 0.25e-12

# The receiver's shelf capacitor (6 kohm and 0.4 pF, 2.4 ns) relaxes to each
# sample's own offset at a ratio of about 0.84 a run of two periods.
SETTLE_RATIO  = 0.9

# trim: the code range's end, the sequencer's first guess of a step (the
# trim table's step at tt), and each slice's passing window in strobe codes
TRIM_END      = 63
TRIM_NOMINAL  = 0.4e-12
EYE_CODES     = 60.5

# The pads' sine sources set no breakpoints, so a maximum step that does not
# divide the period walks the time points across the edges: 4 ps gave a
# ripple of +-0.6 ps over 12 periods. A 52nd of the period still read a
# sample 0.5 ps off the finer steps (offset notes, section 5.5).
DCD_STEP      = PERIOD / 78

# The duty-cycle samples run in CI only at the corner where the untrimmed
# spread is widest: dcd_3sigma_ps was 21.7, 15.6, 17.0 and 33.0 ps at tt,
# ss_hot, ss_cold and ff_cold in the clean-clone run at 0958c65.
DCD_CORNER    = "ff_cold"


# ----------------------------------------------------------------------------
# Netlist expansion
# ----------------------------------------------------------------------------
def bench_cells():
    """The clock driver and deserialiser input of the DFE testbench."""
    path = spice.LEVELS / "dfe_bench.sp"
    if not path.exists():
        raise spice.SimulationError("no built SPICE level %s (run make)" % path)
    text = path.read_text()
    blocks = []
    for name in BENCH_CELLS:
        match = re.search(r"^\.subckt %s .*?^\.ends\b.*?$" % name, text, re.M | re.S | re.I)
        if match is None:
            raise spice.SimulationError("no subcircuit %s in %s" % (name, path.name))
        blocks.append(match.group(0))
    return "\n".join(blocks) + "\n"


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


def expand(blocks, top_lines, owners=None):
    """Flattens the top level's subcircuit calls, naming nets as ngspice does.

    Returns the flat element lines and one record per transistor: its line
    index, the chain of instance names above it and the subcircuits they
    call, and its fin count. owners, when given, receives the chain of
    instance names above each line.
    """
    lines, devices, names = [], [], set()
    owners = [] if owners is None else owners

    def walk(body, path, cells, outer):
        for line in body:
            tokens = netlist._tokens(line)
            if tokens[0].startswith("."):
                if path:
                    raise spice.SimulationError("card inside a subcircuit: " + line)
                lines.append(line)
                owners.append(())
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
                                "cells": cells, "nfin": fin_count(rest, line),
                                "name": name.lower()})
            lines.append(" ".join([name] + [outer(node) for node in nodes] + rest))
            owners.append(tuple(path))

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
    driver. copies holds (code, state, pad), the pad a level or a step
    (level before, level after, time)."""
    delay = CLOCK_RISE - CLOCK_EDGE / 2
    lines = ["vdd vdd 0 %g" % vdd,
             "vhigh high 0 %g" % vdd,
             "vclk clk_src 0 pulse(0 %g %.6g %g %g %.6g %.6g)"
             % (vdd, delay, CLOCK_EDGE, CLOCK_EDGE, UI - CLOCK_EDGE, PERIOD)]
    for k, (code, state, level) in enumerate(copies):
        taps = ("high", "0") if state == "hi" else ("0", "high")
        if isinstance(level, tuple):
            before, after, when = level
            source = "pwl(0 %.6g %.9g %.6g %.9g %.6g)" % (before, when, before, when + PAD_STEP,
                                                          after)
        else:
            source = "dc %.6g" % level
        lines += ["vpad%d pad%d_src 0 %s" % (k, k, source),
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
    control, tstop = search_control(copies, spans, steps, search_step(ctx))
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


def sense(k):
    return ["xc%d.xslc.%s" % (k, node) for node in SENSE_NODES]


def sense_time(step, after):
    return CLOCK_RISE + step * PERIOD + after


def copy_draws(entries, slice_size):
    """Each slice copy's draws from its entry's seed, none for a seed of None."""
    values = {seed: normal_draws(seed, 0, slice_size) for seed, _ in entries
              if seed is not None}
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
        if seed is None:
            return None
        return values[seed][position] * SIGMA_FIN / math.sqrt(device["nfin"])
    return draws


def calibrate(ctx, lib, centre):
    """Read time of the slicer's differential, and each case's slope,
    saturation level and memory there, from probes either side of each
    case's trip point without mismatch.

    The differential's zero settles on the latched decision only once the
    cross-coupled pair has regenerated for a few time constants, because its
    mismatch acts only then, and later the differential saturates. It is
    therefore read where the slowest case's response to the smaller probe has
    grown to READ_LEVEL of VDD. The slicer also reads a little higher after a
    0 than after a 1, so the smaller probe is read both after a decision on
    its own side and after one on the other, which gives the slope without
    that memory and the memory itself. The larger probe gives the scale B
    of a response B asinh(slope x / B), which grows with the logarithm of a
    large input because regeneration starts earlier. Everything is read
    on the third clock edge, because the first follows the operating point
    and the second sets the previous decision.
    """
    vdd = ctx.params["vdd"]
    small, large = PROBES
    switch = read_time(1)
    offsets = [-large, -small, small, large, (large, -small, switch), (-large, small, switch)]
    copies = []
    for case in cases():
        for offset in offsets:
            if isinstance(offset, tuple):
                before, after, when = offset
                copies.append(case + ((centre[case] + before, centre[case] + after, when),))
            else:
                copies.append(case + (centre[case] + offset,))
    edge = CLOCK_RISE + 2 * PERIOD
    tstop = edge + READ_AFTER
    nodes = " ".join("v(%s)" % node for k in range(len(copies)) for node in sense(k))
    control = [".control"] + spice.WRDATA_SETTINGS + [
        "save " + nodes,
        "tran %g %.6g 0 %g" % (PRINT_STEP, tstop, search_step(ctx)),
        "let t_end = time[length(time)-1]", "print t_end",
        "wrdata probes.txt " + nodes, ".endc"]
    deck, _ = flat_deck(ctx, "offset bench: probes", lib, search_top(vdd, copies),
                        lambda device: None, control, vdd)
    spice.run(deck, ctx.workdir / "probes", "probes", tstop=tstop)
    wave = spice.read_wrdata(ctx.workdir / "probes" / "probes.txt")
    window = (wave["time"] > edge) & (wave["time"] < tstop)
    t = wave["time"][window] - edge

    def differential(k):
        high, low = sense(k)
        return wave["v(%s)" % high][window] - wave["v(%s)" % low][window]

    reads = {case: [differential(len(offsets) * n + m) for m in range(len(offsets))]
             for n, case in enumerate(cases())}
    found = []
    for (code, state), read in reads.items():
        try:
            found.append(measure.level_time(t, (read[2] - read[1]) / 2, READ_LEVEL * vdd))
        except ValueError as error:
            raise spice.SimulationError("the %s differential at code %d %s does not grow "
                                        "with the input: %s"
                                        % ("-".join(SENSE_NODES), code, state, error))
    after = max(found)

    # each read at the chosen time; low and high probes after a 0 or a 1
    shapes = {}
    for case, read in reads.items():
        wide_low, low_0, high_1, wide_high, low_1, high_0 = (
            measure.growing_value(t, values, after) for values in read)
        slope = ((high_0 + high_1) - (low_0 + low_1)) / (4 * small)
        memory = ((high_0 - high_1) + (low_0 - low_1)) / 4
        if slope <= 0:
            raise spice.SimulationError("the differential at code %d %s falls with the input"
                                        % case)
        scale = measure.log_scale(slope, large, (wide_high - wide_low) / 2 + memory)
        shapes[case] = (slope, scale, memory)
    return after, shapes


def search_step(ctx):
    return FAST_STEP if ctx.process == "ff" else SEARCH_STEP


def secant_control(copies, spans, shapes, steps, after, max_step):
    """A secant search of every copy's pad level along one transient.

    The first clock edge only conditions the slicer, because it follows the
    operating point and reads up to about 0.7 mV away from the later ones.
    Each step then reads the differential of the sense nodes at after the
    clock edge and the decision just before the clock falls, and alters the
    pad source, which settles through the clock's low half. Every read is
    taken without the slicer's memory of its previous decision. A step is a
    secant through the last two points, or a step at the nominal slope where
    there is no earlier point or the secant is over eight times steeper. A
    secant under an eighth of the nominal slope (both points saturated), or
    a step that would leave the bracket of the signs seen so far, bisects
    the bracket instead. A copy stops once its step falls within half the
    tolerance. Every level, read and decision is echoed, and the trip points
    are judged in Python.
    """
    count = len(copies)
    probes = " ".join("v(%s)" % node for k in range(count) for node in sense(k))
    lines = [".control",
             "save " + " ".join("q%d qb%d" % (k, k) for k in range(count)) + " " + probes]
    for k, ((_, _, start), (low, high)) in enumerate(zip(copies, spans)):
        lines += ["let s_x%d = %.6g" % (k, start), "let s_lo%d = %.6g" % (k, low),
                  "let s_hi%d = %.6g" % (k, high)]
        lines += ["let s_%s%d = 0" % (name, k) for name in ("xp", "yp", "hp", "dn")]

    def decisions():
        return ["let s_d%d = v(q%d)[length(time)-1] - v(qb%d)[length(time)-1]" % (k, k, k)
                for k in range(count)]

    # the conditioning edge's decisions
    tstop = read_time(steps)
    lines += ["stop when time > %.6g" % read_time(0),
              "tran %g %.6g 0 %g" % (PRINT_STEP, tstop, max_step)] + decisions()
    for step in range(steps):
        when = sense_time(step + 1, after)
        lines += ["delete all", "stop when time > %.9g" % when, "resume",
                  "let s_w = (%.9g - time[length(time)-2]) / "
                  "(time[length(time)-1] - time[length(time)-2])" % when,
                  "if s_w < 0",
                  "echo \"error: read of step %d stopped late\"" % step,
                  "end"]
        for k in range(count):
            lines += interpolated_read(k)
        for k in range(count):
            lines += ["echo \"fv_%d_%d = $&s_f%d\"" % (k, step, k),
                      "if s_d%d > 0" % k, "echo \"pd_%d_%d = 1\"" % (k, step),
                      "let s_f%d = s_f%d + %.6g" % (k, k, shapes[copies[k][:2]][2]),
                      "else", "echo \"pd_%d_%d = 0\"" % (k, step),
                      "let s_f%d = s_f%d - %.6g" % (k, k, shapes[copies[k][:2]][2]),
                      "end"]
        lines.append("delete all")
        if step < steps - 1:
            lines.append("stop when time > %.6g" % read_time(step + 1))
        lines += ["resume",
                  "let t_read = time[length(time)-1]",
                  "if t_read < %.6g" % (read_time(step + 1) - spice.END_TOLERANCE),
                  "echo \"error: transient stopped short of step %d\"" % step,
                  "end"] + decisions()
        for k, (code, state, _) in enumerate(copies):
            lines += secant_step(k, step, shapes[code, state])
    lines += ["let t_end = time[length(time)-1]", "print t_end", ".endc"]
    return lines, tstop


def interpolated_read(k):
    """The differential of copy k at the read time, from the time points
    either side of it, on its logarithm where both have one sign, because it
    grows exponentially there."""
    high, low = sense(k)
    before, after = ("v(%s)[length(time)-%d] - v(%s)[length(time)-%d]" % (high, n, low, n)
                     for n in (2, 1))
    return ["let s_ra = " + before, "let s_rb = " + after,
            "let s_f%d = s_ra + s_w * (s_rb - s_ra)" % k,
            "if s_ra * s_rb > 0",
            "let s_f%d = s_ra * exp(s_w * ln(s_rb / s_ra))" % k,
            "end"]


def secant_step(k, step, shape):
    """The control lines of one copy's step.

    The secant runs on B sinh(f / B), which straightens the differential f
    of a large input, so that a sample several mV from its start still steps
    most of the way. f / B is held within SINH_LIMIT, beyond which the
    straightened read would only send the step to the bracket.
    """
    slope, scale, _ = shape
    scale = min(scale, SCALE_CAP)
    return [
        "set s_level = \"$&s_x%d\"" % k,
        "echo \"lv_%d_%d = $s_level\"" % (k, step),
        "if s_d%d > 0" % k, "echo \"dc_%d_%d = 1\"" % (k, step),
        "else", "echo \"dc_%d_%d = 0\"" % (k, step), "end",
        "if s_dn%d < 0.5" % k,
        "if s_f%d > 0" % k, "let s_hi%d = s_x%d" % (k, k),
        "else", "let s_lo%d = s_x%d" % (k, k), "end",

        # straightened differential
        "let s_u = s_f%d / %.6g" % (k, scale),
        "if s_u > %g" % SINH_LIMIT, "let s_u = %g" % SINH_LIMIT, "end",
        "if s_u < %g" % -SINH_LIMIT, "let s_u = %g" % -SINH_LIMIT, "end",
        "let s_y%d = %.6g * (exp(s_u) - exp(-s_u))" % (k, scale / 2),

        # secant, the nominal slope, or a bisection where the secant is flat
        "let s_g = %.6g" % slope,
        "if s_hp%d > 0.5" % k,
        "let s_s = (s_y%d - s_yp%d) / (s_x%d - s_xp%d)" % (k, k, k, k),
        "if s_s < %.6g" % (slope * 8),
        "let s_g = s_s",
        "end", "end",
        "if s_g > %.6g" % (slope / 8),
        "let s_n = s_x%d - s_y%d / s_g" % (k, k),
        "else",
        "let s_n = (s_lo%d + s_hi%d) / 2" % (k, k),
        "end",

        # bisection where the step leaves the bracket
        "if s_n < s_lo%d + 1e-9" % k, "let s_n = (s_lo%d + s_hi%d) / 2" % (k, k), "end",
        "if s_n > s_hi%d - 1e-9" % k, "let s_n = (s_lo%d + s_hi%d) / 2" % (k, k), "end",
        "if abs(s_n - s_x%d) < %.6g" % (k, TOLERANCE / 2),
        "let s_dn%d = 1" % k,
        "else",
        "let s_xp%d = s_x%d" % (k, k), "let s_yp%d = s_y%d" % (k, k), "let s_hp%d = 1" % k,
        "let s_x%d = s_n" % k,
        "set s_level = \"$&s_x%d\"" % k,
        "alter vpad%d dc = $s_level" % k,
        "end",
        "end"]


def run_secant(ctx, lib, name, entries, starts, span, steps, calibration, slice_size):
    """Trip point, last correction and steps used of every (seed, case)
    entry, or None where the differential kept one sign and came no nearer
    zero than the tolerance."""
    vdd = ctx.params["vdd"]
    after, shapes = calibration
    copies = [case + (starts[case],) for _, case in entries]
    spans = [(starts[case] - span, starts[case] + span) for _, case in entries]
    control, tstop = secant_control(copies, spans, shapes, steps, after, search_step(ctx))
    deck, _ = flat_deck(ctx, "offset bench: %s" % name, lib, search_top(vdd, copies),
                        copy_draws(entries, slice_size), control, vdd)
    figures = spice.run(deck, ctx.workdir / name, name, tstop=tstop)
    return judged_trips(figures, name, entries, steps, shapes)


def judged_trips(figures, name, entries, steps, shapes):
    """Each copy's trip point from what its search echoed."""
    trips = []
    for k, (seed, case) in enumerate(entries):
        levels = [figures.get("lv_%d_%d" % (k, step)) for step in range(steps)]
        values = [figures.get("fv_%d_%d" % (k, step)) for step in range(steps)]
        previous = [figures.get("pd_%d_%d" % (k, step)) for step in range(steps)]
        decisions = [figures.get("dc_%d_%d" % (k, step)) for step in range(steps)]
        if None in levels + values + previous + decisions:
            raise spice.SimulationError("%s: copy %d printed no whole search" % (name, k))
        values = measure.memory_free(values, previous, shapes[case][2])
        try:
            trip, correction = measure.secant_trip(levels, values, decisions, shapes[case][0],
                                                   TOLERANCE, BAND)
        except measure.OutsideSpan:
            trips.append(None)
            continue
        except ValueError as error:
            raise spice.SimulationError("%s: seed %s at code %d %s: %s"
                                        % (name, seed, case[0], case[1], error))
        used = next(step for step, level in enumerate(levels)
                    if abs(level - trip) <= TOLERANCE) + 1
        trips.append((trip, correction, used))
    return trips


def offsets(ctx, lib):
    """Trip points without mismatch, then each sample's offsets.

    The bisection without mismatch places the probes and the first level of
    every search. Each sample is then found by the secant search, beside the
    same search without mismatch, whose trip points the offsets are taken
    from. A sample whose trip point lies outside the first span is searched
    again over a span three times as wide, and fails the bench if it still
    gives none.
    """
    nominal_copies = [(code, state, VREF) for code, state in cases()]
    spans = [(VREF + NOMINAL_SPAN[0], VREF + NOMINAL_SPAN[1])] * len(nominal_copies)
    nominal = run_search(ctx, lib, "nominal", nominal_copies, spans, NOMINAL_STEPS,
                         lambda device: None)
    if None in nominal:
        raise spice.SimulationError("no trip point without mismatch within %g to %g V"
                                    % spans[0])
    bisected = {case: trip for case, (trip, _) in zip(cases(), nominal)}
    calibration = calibrate(ctx, lib, bisected)
    slice_size = len(slice_devices(ctx, lib))

    # every case of a sample in the same deck, the searches without mismatch in the first
    entries = [(None, case) for case in cases()]
    entries += [(seed, case) for seed in SEEDS for case in cases()]
    size = GROUP * len(cases())
    groups = [entries[:size + len(cases())]]
    groups += [entries[k:k + size] for k in range(size + len(cases()), len(entries), size)]
    with ThreadPoolExecutor(PROCESSES) as pool:
        results = list(pool.map(
            lambda n: run_secant(ctx, lib, "group%d" % n, groups[n], bisected, SAMPLE_SPAN,
                                 SAMPLE_STEPS, calibration, slice_size), range(len(groups))))
    found = dict(zip(entries, [trip for group in results for trip in group]))

    missed = [entry for entry, trip in found.items() if trip is None]
    if missed:
        again = run_secant(ctx, lib, "wide", missed, bisected, 3 * SAMPLE_SPAN, WIDE_STEPS,
                           calibration, slice_size)
        found.update(zip(missed, again))

    centre = {}
    for case in cases():
        trip = found[None, case]
        if trip is None or abs(trip[0] - bisected[case]) > BAND:
            raise spice.SimulationError("the search without mismatch at code %d %s gave %s "
                                        "against %.6g V by bisection"
                                        % (case + (trip and "%.6g V" % trip[0], bisected[case])))
        centre[case] = trip[0]
    table = {}
    for (seed, (code, state)), trip in found.items():
        if seed is not None and trip is not None:
            table[seed, code, state] = (trip[0] - centre[code, state],) + trip[1:]
    failed = sorted({seed for (seed, _), trip in found.items()
                     if seed is not None and trip is None})
    return centre, table, slice_size, failed, len(missed), calibration


def slice_devices(ctx, lib):
    blocks = netlist.parse(lib)
    _, devices = expand(blocks, ["xc0 " + " ".join(SLICE_PORTS) + " offset_slice"])
    return devices


# ----------------------------------------------------------------------------
# Duty cycle at the slicers' clock pins
# ----------------------------------------------------------------------------
def strobe_sources(vddq, start=0.0):
    """Both pads' sources: the board channel's steady toggle at a matched
    load from TOGGLE, as the open-circuit voltage behind STROBE_RES, with
    the static preamble (dqs_t low, dqs_c high) before it.

    The sine series keeps the channel's edges, which set how far an offset
    moves a crossing (about 0.5 ps/mV of duty cycle), and cuts no time step.
    With start > 0 the run begins at that time of the run-in.
    """
    mean, terms = channel.toggle_harmonics(STROBE_CHANNEL, PERIOD, HARMONICS)
    scale = vddq / channel.SWING
    delay = max(TOGGLE - start, 0.0)
    lines = []
    for pad, sign in (("t", 1.0), ("c", -1.0)):
        outer = "0"
        for k, (frequency, amplitude, phase) in enumerate(terms):
            inner = "src_%s" % pad if k == len(terms) - 1 else "src_%s_h%d" % (pad, k)
            phase += 360.0 * frequency * max(start - TOGGLE, 0.0)
            lines.append("vdqs_%s_h%d %s %s sin(%.6g %.6g %.6g %.6e 0 %.6f)"
                         % (pad, k, inner, outer, scale * mean if k == 0 else 0.0,
                            sign * scale * amplitude, frequency, delay, phase % 360.0))
            outer = inner
    return lines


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


def dcd_top(blocks, vdd, vddq, vbias, code, start=0.0, dcc=0):
    """The strobe path at one strobe code and trim code and its byte's
    eight bit clock loads, driven through the pads, bits 1 to 7 lumped where
    the library holds the lumped bit. With start > 0 the sources begin at
    that time of the run-in."""
    control = lambda changes, first: pwl(shifted(steps(changes, first, 25e-12), start))
    lines = ["vsup vdd 0 %g" % vdd,
             "vbias vbias_src 0 %.5f" % vbias,
             "rbias vbias_src vbias %g" % lane.CODE_OHMS,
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
             "rrst src_rst rst %g" % CONTROL_RES] + strobe_sources(vddq, start)
    for port, level in strobe_lines.levels(code).items():
        lines.append("r%s %s %s %g" % (port, "high" if level else "0", port,
                                       strobe_lines.DRIVE_OHMS))
    for port, level in trim_lines.levels(dcc).items():
        lines.append("r%s %s %s %g" % (port, "high" if level else "0", port,
                                       strobe_lines.DRIVE_OHMS))
    shared = {"vdd": "vdd", "vss": "0", "vbias": "vbias"}
    lines.append(wired_call(blocks, "xs", "strobe_path", shared))
    for bit in range(BYTE_BITS):
        cell = bit_load.LUMPED if bit and bit_load.LUMPED in blocks else "bit_clock_load"
        lines.append(wired_call(blocks, "xb%d" % bit, cell, shared))
    lines.append(".option rshunt=%g gminsteps=0 noinit klu" % RSHUNT)
    return "\n".join(lines) + "\n"


def dcd_library(ctx, lib):
    """lib with clk_tree cut to what drives clk and clkb (as the
    characterisation's strobe runs take it) and the lumped bit.

    The dividers and bits 1 to 7's clock buffers carry no mismatch to bit
    0's clock pins, only load, which the cut tree's lumped divider pins and
    the lumped bits keep (offset notes, section 4).
    """
    tree = Path(characterise.sampling_tree(ctx)).read_text()
    lumped, _ = bit_load.lumped_load(ctx)
    kept = [block for block in re.split(r"(?im)^(?=\.subckt\s)", lib)
            if not re.match(r"(?i)\.subckt\s+clk_tree\s", block)]
    if len(kept) == len(re.split(r"(?im)^(?=\.subckt\s)", lib)):
        raise spice.SimulationError("the library holds no clk_tree to cut")
    return "".join(kept) + "\n" + tree + Path(lumped).read_text()


def device_order(lib, vdd, vbias):
    """Each device of the whole duty-cycle deck by name, in its draw order,
    so that a cut deck draws the same value for the same device."""
    blocks = netlist.parse(lib)
    devices = expand(blocks, netlist.logical_lines(
        dcd_top(blocks, vdd, 0.5, vbias, DCD_CODES[0])))[1]
    return {device["name"]: device["order"] for device in devices}


def run_in(ctx, lib, vbias, code):
    """The run at one strobe code without mismatch from reset: its
    duty-cycle error on the periods after the snapshot, and every node's
    voltage at the snapshot.

    Each sample starts from this state rather than from reset, which saves
    the preamble, the gate release and the first cycles of each run.
    """
    vdd = ctx.params["vdd"]
    blocks = netlist.parse(lib)
    pin_a, pin_b = clock_pins(blocks)
    snapshot = TOGGLE + RUN_IN_CYCLES * PERIOD - 1.5 * DCD_STEP
    tstop = snapshot + (SAMPLE_CYCLES + 1.5) * PERIOD
    top = dcd_top(blocks, vdd, ctx.params["vddq"], vbias, code)
    name = "run_in_%d" % code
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
                "wrdata %s.txt v(xb0.%s) v(xb0.%s)" % (name, pin_a, pin_b),
                ".endc"]
    deck, _ = flat_deck(ctx, "offset bench: clock run-in at code %d" % code, lib, top,
                        lambda device: None, control, vdd)
    figures = spice.run(deck, ctx.workdir / name, name, tstop=tstop)
    state = {}
    for k, node in enumerate(nodes):
        if "node_%d" % k not in figures:
            raise spice.SimulationError("run-in printed no voltage of %s" % node)
        state[node] = figures["node_%d" % k]
    start = figures["t_snap"]
    if not 0 <= start - snapshot <= DCD_STEP:
        raise spice.SimulationError("run-in stopped at %g s for a snapshot at %g s"
                                    % (start, snapshot))
    wave = spice.read_wrdata(ctx.workdir / name / (name + ".txt"))
    errors = pin_errors(wave, vdd, pin_a, pin_b, start + SETTLE_CYCLES * PERIOD)
    return start, state, errors


def pin_errors(wave, vdd, pin_a, pin_b, settled):
    """Duty-cycle error of each settled period at bit 0's clock pins."""
    t = wave["time"]
    rises_a = crossings(t, wave["v(xb0.%s)" % pin_a], vdd / 2, True)
    rises_b = crossings(t, wave["v(xb0.%s)" % pin_b], vdd / 2, True)
    return measure.duty_errors(rises_a, rises_b, UI, settled)


def run_sample(ctx, lib, vbias, code, start, state, seed, order, share=None, dcc=0):
    """Duty-cycle error of each period of one sample after the first, from
    the run-in's state, at trim code dcc. A seed of None draws no mismatch.

    The first period carries the step from the run-in's state to the
    sample's own and is dropped. The rest are averaged over every run of
    four, which the word clock's divider disturbed on the whole deck, and
    the settled value is extrapolated from the last three means.
    """
    vdd = ctx.params["vdd"]
    blocks = netlist.parse(lib)
    pin_a, pin_b = clock_pins(blocks)
    name = "dcd_%s%s_%d" % (share + "_" if share else "", seed or "nominal", code)
    if dcc:
        name += "_trim%+d" % dcc
    # half a period more, so the last period's clk_b edge falls inside the
    # run at every corner (it fell just outside at tt and ss_cold)
    tstop = (SAMPLE_CYCLES + 1.5) * PERIOD
    top = dcd_top(blocks, vdd, ctx.params["vddq"], vbias, code, start, dcc)
    values = normal_draws(seed, 1, len(order)) if seed is not None else None

    # with a share, the other cells keep their place in the draws but no mismatch
    def draws(device):
        if device["name"] not in order:
            raise spice.SimulationError("%s is no device of the whole duty-cycle deck"
                                        % device["name"])
        if values is None or share is not None and share not in device["cells"]:
            return None
        return values[order[device["name"]]] * SIGMA_FIN / math.sqrt(device["nfin"])

    # A time step that collapses is retried once at half the maximum step,
    # which was met on one ff_cold sample in a flat part of the strobe.
    for retry, step in enumerate((DCD_STEP, DCD_STEP / 2)):
        control = [".control"] + spice.WRDATA_SETTINGS + [
            "save v(xb0.%s) v(xb0.%s)" % (pin_a, pin_b),
            "tran %g %.6e 0 %g" % (PRINT_STEP, tstop, step),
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
    return pin_errors(wave, vdd, pin_a, pin_b, SETTLE_CYCLES * PERIOD), retry


def duty_cycle(ctx, lib, codes=DCD_CODES, seeds=SEEDS, share=None, whole=False):
    """At each code the run-in, then every sample, on the cut deck unless
    whole. Returns the slave bias, the deck's library and device order, each
    code's run-in (start, state and periods), the samples' periods by code
    in seed order, the devices in a sample's deck and the retries."""
    vbias, _ = strobe.slave_bias(ctx)
    order = device_order(lib, ctx.params["vdd"], vbias)
    if not whole:
        lib = dcd_library(ctx, lib)
    blocks = netlist.parse(lib)
    size = len(expand(blocks, netlist.logical_lines(
        dcd_top(blocks, ctx.params["vdd"], ctx.params["vddq"], vbias, codes[0])))[1])
    runs, periods, retries = {}, {}, 0
    for code in codes:
        runs[code] = run_in(ctx, lib, vbias, code)
        start, state, _ = runs[code]
        with ThreadPoolExecutor(PROCESSES) as pool:
            results = list(pool.map(lambda seed: run_sample(
                ctx, lib, vbias, code, start, state, seed, order, share), seeds))
        periods[code] = [errors for errors, _ in results]
        retries += sum(retried for _, retried in results)
    return vbias, (lib, order), runs, periods, size, retries


def trim_gains(ctx, deck, vbias, runs):
    """The change of the error per trim step for positive and negative
    codes, from runs without mismatch at the trim's ends and at code 0."""
    lib, order = deck
    code = DCD_CODES[0]
    start, state, _ = runs[code]
    with ThreadPoolExecutor(PROCESSES) as pool:
        results = list(pool.map(lambda dcc: run_sample(
            ctx, lib, vbias, code, start, state, None, order, dcc=dcc), (0, TRIM_END, -TRIM_END)))
    base, high, low = settled([errors for errors, _ in results])[0]
    return (high - base) / TRIM_END, (base - low) / TRIM_END


def eye_phases(seeds):
    """Where slice A's eye centre falls between two strobe codes, fixed by
    each seed."""
    return [numpy.random.default_rng(seed).uniform() for seed in seeds]


def modelled_loops(errors, gains, seeds):
    """Each sample's (code, residual, measurements, flag) at every strobe
    code, by the sequencer's closed trim loop on a trim that moves the error
    by the gains measured without mismatch."""
    gain_p, gain_n = gains

    def trim(k):
        return k * (gain_p if k > 0 else gain_n)

    return {code: [measure.trim_loop(error, trim, UI / 128, TRIM_NOMINAL, EYE_CODES, phase,
                                     TRIM_END)
                   for error, phase in zip(values, eye_phases(seeds))]
            for code, values in errors.items()}


def simulated_loops(ctx, deck, vbias, runs, errors, seeds, share=None):
    """Each sample's (code, residual, measurements, flag) at every simulated
    strobe code, by the sequencer's closed trim loop, each measurement a run
    of the sample at the trial code."""
    lib, order = deck

    def loop(code, index, phase):
        start, state, _ = runs[code]
        found = {0: errors[code][index]}

        def trim(k):
            if k not in found:
                periods, _ = run_sample(ctx, lib, vbias, code, start, state, seeds[index],
                                        order, share, k)
                found[k] = settled([periods])[0][0]
            return found[k] - found[0]

        return measure.trim_loop(found[0], trim, UI / 128, TRIM_NOMINAL, EYE_CODES, phase,
                                 TRIM_END)

    jobs = [(code, index, phase) for code in runs
            for index, phase in enumerate(eye_phases(seeds))]
    with ThreadPoolExecutor(PROCESSES) as pool:
        results = list(pool.map(lambda job: loop(*job), jobs))
    loops = {code: [] for code in runs}
    for (code, _, _), result in zip(jobs, results):
        loops[code].append(result)
    return loops


def settled(periods):
    """Settled duty-cycle error of each sample's periods, and the largest
    extrapolation that took."""
    windows = [measure.window_means(values, WORD_PERIODS) for values in periods]
    errors = [measure.settled_value(means, SETTLE_TOL, SETTLE_RATIO) for means in windows]
    return errors, max(abs(error - means[-1]) for error, means in zip(errors, windows))


def code_errors(errors):
    """Each sample's error at codes 0, 32, 64 and 96: those simulated, the
    rest from the linear form."""
    if not all(code in errors for code in DCD_CODES):
        raise spice.SimulationError("the linear form needs codes %s" % (DCD_CODES,))
    linear = [measure.linear_codes(first, second)
              for first, second in zip(errors[DCD_CODES[0]], errors[DCD_CODES[1]])]
    found = dict(errors)
    for k, code in enumerate(LINEAR_CODES):
        found.setdefault(code, [pair[k] for pair in linear])
    return found, linear


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def run(corner=None, parts=None, samples=len(SEEDS), share=None, per_seed=False, whole=False,
        codes=DCD_CODES):
    """The bench's figures. Without parts the offset is run, and the duty
    cycle at DCD_CORNER alone."""
    ctx = spice.Context("offset", corner, cells=CELLS)
    if parts is None:
        parts = ("offset", "dcd") if spice.base_corner(ctx.corner) == DCD_CORNER else ("offset",)
    figures = {}
    shifts = delvtrand_check(ctx)
    for kind, shift in shifts.items():
        figures["delvtrand_%s_mv" % kind] = shift * 1e3
        if not -1.05 * SIGMA_FIN < shift < -0.95 * SIGMA_FIN:
            raise spice.SimulationError("delvtrand of +%g V moves the %s threshold by %.2f mV"
                                        % (SIGMA_FIN, kind, shift * 1e3))

    if "offset" in parts:
        used = spice.cpu_seconds()
        lib = library(ctx)
        lib += slice_cell(lib)
        centre, table, size, failed, retried, calibration = offsets(ctx, lib)
        figures["slice_devices"] = size
        figures["samples"] = len(SEEDS) - len(failed)
        figures["wide_searches"] = retried
        figures["read_after_ps"] = calibration[0] * 1e12
        figures["slicer_memory_mv"] = max(abs(memory / slope) for slope, _, memory
                                          in calibration[1].values()) * 1e3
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
        figures["resolution_mv"] = max(entry[1] for entry in table.values()) * 1e3
        figures["search_steps"] = SAMPLE_STEPS
        figures["search_steps_used"] = max(entry[2] for entry in table.values())
        figures["offset_cpu_s"] = spice.cpu_seconds() - used

    if "dcd" in parts:
        used = spice.cpu_seconds()
        lib = library(ctx, LEVELS)
        if share is not None and share not in CLOCK + LEVELS:
            raise spice.SimulationError("%s is no cell of the clock path" % share)
        seeds = SEEDS[:samples]
        vbias, deck, runs, periods, size, retries = duty_cycle(ctx, lib, codes, seeds, share,
                                                              whole)
        figures["clock_devices"] = size
        figures["dcd_retries"] = retries
        figures["vbias_v"] = vbias
        simulated, extrapolated = {}, []
        for code in codes:
            simulated[code], settle = settled(periods[code])
            extrapolated.append(settle)
            figures["dcd_nominal_ps_c%d" % code] = measure.settled_value(
                measure.window_means(runs[code][2], WORD_PERIODS), SETTLE_TOL) * 1e12
        figures["dcd_settle_ps"] = max(extrapolated) * 1e12
        errors, linear = code_errors(simulated)
        if all(code in simulated for code in LINEAR_CODES):
            figures["dcd_linear_error_ps"] = max(
                abs(pair[k] - simulated[code][n]) for n, pair in enumerate(linear)
                for k, code in enumerate(LINEAR_CODES)) * 1e12
        spreads = {code: measure.spread(values) for code, values in errors.items()}
        for code, stats in sorted(spreads.items()):
            figures["dcd_mean_ps_c%d" % code] = stats["mean"] * 1e12
            figures["dcd_sigma_ps_c%d" % code] = stats["sigma"] * 1e12
            figures["dcd_3sigma_ps_c%d" % code] = stats["three_sigma"] * 1e12
        worst, value = measure.worst({code: stats["three_sigma"]
                                      for code, stats in spreads.items()})
        figures["dcd_worst_code"] = worst
        figures["dcd_3sigma_ps"] = value * 1e12

        # the trim, closed as the sequencer closes it, on each sample
        gains = trim_gains(ctx, deck, vbias, runs)
        figures["trim_step_p_ps"], figures["trim_step_n_ps"] = (gain * 1e12 for gain in gains)
        loops = simulated_loops(ctx, deck, vbias, runs, errors, seeds, share)
        modelled = modelled_loops(errors, gains, seeds)
        residuals = {code: measure.spread([loop[1] for loop in found])
                     for code, found in loops.items()}
        for code, stats in sorted(residuals.items()):
            figures["dcd_trimmed_3sigma_ps_c%d" % code] = stats["three_sigma"] * 1e12
        figures["dcd_trimmed_3sigma_ps"] = measure.worst(
            {code: stats["three_sigma"] for code, stats in residuals.items()})[1] * 1e12
        for code in sorted(set(modelled) - set(loops)):
            figures["dcd_trimmed_model_3sigma_ps_c%d" % code] = measure.spread(
                [loop[1] for loop in modelled[code]])["three_sigma"] * 1e12
        figures["trim_model_error_ps"] = max(
            abs(model[1] - found[1]) for code in loops
            for model, found in zip(modelled[code], loops[code])) * 1e12
        found = [loop for values in loops.values() for loop in values]
        figures["trim_code_largest"] = max(abs(loop[0]) for loop in found)
        figures["trim_measurements_largest"] = max(loop[2] for loop in found)
        figures["trim_runs"] = sum(loop[2] - 1 for loop in found)
        figures["trim_flagged"] = sum(loop[3] for loop in found)
        figures["dcd_samples"] = len(seeds)
        figures["dcd_cpu_s"] = spice.cpu_seconds() - used
        if per_seed:
            figures.update(("dcd_ps_%d_c%d" % (seed, code), error * 1e12)
                           for code, values in errors.items()
                           for seed, error in zip(seeds, values))
    else:
        print("duty-cycle samples: not run at %s; the bench runs them at %s alone, where the "
              "untrimmed spread is widest, and make dcd at every corner" % (ctx.corner, DCD_CORNER))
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
    parser.add_argument("--per-seed", action="store_true",
                        help="print each duty-cycle sample's settled error")
    parser.add_argument("--whole", action="store_true",
                        help="duty-cycle samples on the whole clock tree and every bit real")
    parser.add_argument("--codes", default=",".join(map(str, DCD_CODES)),
                        help="strobe codes of the duty-cycle samples, 0 and 64 among them")
    args = parser.parse_args()
    try:
        codes = tuple(int(code) for code in args.codes.split(","))
    except ValueError:
        parser.error("--codes takes strobe codes separated by commas")
    if not set(DCD_CODES) <= set(codes) <= set(DCD_CODES + LINEAR_CODES) \
            or len(set(codes)) != len(codes):
        parser.error("--codes must hold %s and may add %s" % (DCD_CODES, LINEAR_CODES))
    if not 2 <= args.samples <= len(SEEDS):
        parser.error("--samples must lie between 2 and %d" % len(SEEDS))
    figures = run(args.corner, tuple(args.part) if args.part else None, args.samples,
                  args.share, args.per_seed, args.whole, codes)
    figures["cpu_s"] = spice.cpu_seconds()
    print_figures(figures)


if __name__ == "__main__":
    main()
