#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# strobe.py: strobe path delay table, settling, parking and drift
# ----------------------------------------------------------------------------

import argparse
import copy
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from samphire import characterise, lane, netlist, spice, strobe   # noqa: E402
from samphire import strobe_lines, trim_lines                      # noqa: E402
from samphire.bit_load import LUMPED, lumped_load                   # noqa: E402
from samphire.corner_report import doc_title, paragraph, simple_table  # noqa: E402
from samphire.corner_runs import tree_state                        # noqa: E402
from samphire.measure import strobe as measure                     # noqa: E402
from samphire.measure import trim as trim_measure                  # noqa: E402

CELLS = ["dqs_rx", "delay_bias", "delay_cell", "interp_mux", "interp_mix",
         "interp_buf", "interp_restore", "inv", "inv4", "nand2", "dlatch",
         "dffr", "clk_buf", "dcc_bank"]
DQ_CELLS = ["rx_summer", "tap_dac", "slicer"]

UI             = 1 / 9.6e9
PERIOD         = 2 * UI
CODES          = 256

# ----------------------------------------------------------------------------
# Strobe path wiring
# ----------------------------------------------------------------------------
# Every port of strobe_path and bit_clock_load is wired to the net of its own
# name, read from the built levels, so a port added to either (such as a
# clkb beside clk) is carried without an edit here. The byte's clock load is
# eight bit_clock_load cells, the lane's model of a bit's slicer and
# deserialiser clock pins; bit 0's slicer pins are probed.
LEVELS         = ["slave_delay", "quad_interp", "clk_tree", "strobe_path",
                  "bit_clock_load"]
PATH           = "strobe_path"
LOAD           = "bit_clock_load"
LOAD_BITS      = 8
NETS           = {"vss": "0"}
LOAD_NETS      = {"vss": "0", "vdd": "vddl"}  # own supply, out of power_mw
PAD_T, PAD_C   = "dqs_t", "dqs_c"
CLOCK          = "clk"
WORD_CLOCK     = "clk4"
WORD_VALID     = "word_valid"
SLICER_A       = "xload0.clk_a"
SLICER_B       = "xload0.clk_b"
MIX            = "xsp.xqi.mix"
MIXER_INPUTS   = ("xsp.xqi.an", "xsp.xqi.bn")
RTL_PIN        = "6.3f"              # word clock into the RTL, as the characterisation
SWEEP_OUTPUTS  = ("clk", "clkb")     # clock tree outputs the sweep keeps

# ----------------------------------------------------------------------------
# Stimulus and time steps
# ----------------------------------------------------------------------------
PAD_RES        = 40.0
PAD_CAP        = "250f*cscale"
TERMINATION    = "40*rscale"
STROBE_EDGE    = 27e-12
CONTROL_RES    = 100.0
CONTROL_EDGE   = 25e-12

# Against a run at 0.25 ps the clock edges move by about 0.07 ps times the
# square of the maximum step in ps, built up over every stage from dqs_rx
# on, so fine steps near the read edges alone do not help (strobe bench
# notes, section 3). A coarser step than 1 ps is taken only where a slice
# holds the steps and read differences within 0.05 ps of a 1 ps run: 1.5 ps
# held at tt, ss_hot and ss_cold, and missed by 0.078 ps at ff_cold, which
# holds 1.25 ps. The sweep and the drift runs take the corner's step.
SWEEP_STEP     = 1.5e-12
FAST_STEP      = 1.25e-12

# release case: preamble driven, gate opened, rst released, strobe started
PREAMBLE       = 0.2e-9
GATE_OPEN      = 0.4e-9
RELEASE        = 0.7e-9
TOGGLE         = 1.0e-9
RELEASE_CYCLES = 9
MID_CODES      = (32, 96, 160, 224)
PARK_CODES     = (0, 32, 64, 96, 128, 160, 192, 224)
PARK_HOLD      = 0.3e-9
CASE_STEP      = 5e-12

# sweep: two parts, each a run-in at its first code, then one code every
# CODE_PERIODS strobe periods with two reads of each edge kind on its last
# two periods. The interpolator lines come straight from their sources, as
# from the logic's registers, so a code settles within one period and the
# first falling read half a period after the change is settled.
PARTS          = 2
CODE_PERIODS   = 2
# A code reached by a jump over a gap of the CI codes (some 30 codes) moves
# many lines at once, and its first falling read came up to 0.83 ps short at
# tt, so it is held one period more. So is the first code of a quadrant,
# whose new phase pair read up to 0.26 ps apart at ss_hot after two periods.
JUMP_PERIODS   = 1
QUADRANT_CODES = 64

# CI codes: quadrants 0 and 1, whose weights run both ways, the boundaries
# 127 to 128, 191 to 192 and 255 to 0, and the probe codes 160 and 224
CI_CODES       = tuple(range(0, 129)) + (160,) + tuple(range(190, 195)) + (224,) \
                 + tuple(range(252, 256))
# The sweep and drift runs hold the static preamble from t = 0, the state
# that the reset state of dqs_rx holds. From both pads at 0 V source
# stepping met a singular dqs_rx node at ss_cold.
SWEEP_PREAMBLE = None
SWEEP_GATE     = 0.1e-9
SWEEP_RELEASE  = 0.3e-9
SWEEP_START    = 0.5e-9
RUN_IN         = 9
MIX_GUARD      = 20e-12              # mixing-node crossing to the code edge's start
SETTLE_LIMIT   = 0.2e-12
WORKERS        = 2

# trim: one run on the sweep's tree, loads and step at strobe code 0, from
# dcc_code 0 through each step magnitude of either sign and back to 0. Each
# code holds TRIM_PERIODS periods and its lines change TRIM_CHANGE after
# the expected clk edge, once the slicer pins' edges of the code before
# (up to about 55 ps later with the full trim) have passed. Each clock is
# read on its last two rising edges before the change, so clk_a's first
# read comes 2.6 periods after its lines moved and clk_b's 2.1 periods. At
# full trim the loaded net no longer reaches the rail, so an edge depends
# on the one before, and a read 1.1 periods after the change still missed
# by 0.61 ps at tt.
TRIM_STROBE    = 0
TRIM_CODES     = ((0,) + trim_measure.STEPS + tuple(-k for k in trim_measure.STEPS)
                  + (0,))
TRIM_PERIODS   = 4
TRIM_CHANGE    = 3 * PERIOD / 8

# drift: a mid code, settled edges at the corner, 10 C hotter, 10 mV higher VDD
DRIFT_CODE     = 128
DRIFT_CYCLES   = 10
DRIFT_TEMP     = 10.0
DRIFT_VDD      = 10e-3
RETRAIN_LIMIT  = 0.05 * UI


def ports(name):
    """Ports of a built SPICE level, lower case, in order."""
    path = spice.LEVELS / (name + ".sp")
    if not path.exists():
        raise spice.SimulationError("no built SPICE level %s (run make)" % path)
    blocks = netlist.parse(path.read_text())
    if name not in blocks:
        raise spice.SimulationError("%s defines no subcircuit %s" % (path, name))
    return [port.lower() for port in blocks[name][0]]


def call(instance, name, nets=NETS, cell=None):
    """A call of a built level by port names, or of cell with its ports."""
    return "%s %s %s" % (instance, " ".join(nets.get(port, port) for port in ports(name)),
                         cell or name)


def sweep_tree(ctx):
    """The clock tree cut to what drives clk and clkb and loads their nets,
    for the sweep, written to the run folder; returns its path.

    The clkb balance dummies and the divider's clock inverter are kept, and
    the dividers, the word clock drive and word_valid go. The ports stay as
    they are.
    """
    tree_ports, body = characterise.clock_tree_cut(ctx, SWEEP_OUTPUTS)
    path = Path(ctx.workdir) / "clk_tree_sweep.sp"
    path.write_text("\n".join([".subckt clk_tree " + " ".join(tree_ports)] + body
                              + [".ends clk_tree"]) + "\n")
    return path


def clock_load(lumped=False):
    """The byte's eight bits on clk, clkb and clk4, and the RTL on clk4;
    bits 1 to 7 lumped (LUMPED) when lumped."""
    bits = [call("xload%d" % bit, LOAD, LOAD_NETS, LUMPED if lumped and bit else LOAD)
            for bit in range(LOAD_BITS)]
    return bits + ["crtl %s 0 {%s*cscale}" % (WORD_CLOCK, RTL_PIN)]


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------
def pwl(points):
    """PWL text from (time, value) pairs, values as numbers or {expressions}."""
    return "pwl(" + " ".join("%.6e %s" % (t, v if isinstance(v, str) else "%.4g" % v)
                             for t, v in points) + ")"


def steps(changes, first, edge):
    """PWL points for a level that starts at first and steps at each change."""
    points, level = [(0.0, first)], first
    for time, value in changes:
        if value == level:
            continue
        points += [(time, level), (time + edge, value)]
        level = value
    return points


def strobe_points(preamble, start, cycles, complement):
    """Source voltage of one strobe pad: parked until preamble (or in the
    static preamble from t = 0 when it is None), then toggling."""
    high, low = ("{vddq}", 0.0) if not complement else (0.0, "{vddq}")
    first = "{vddq}" if complement and preamble is None else 0.0
    changes = [(preamble, "{vddq}")] if complement and preamble is not None else []
    for cycle in range(cycles):
        rise = start + cycle * PERIOD
        changes += [(rise, high), (rise + PERIOD / 2, low)]
    return steps(changes, first, STROBE_EDGE)


def line_points(schedule, port, decode=strobe_lines.levels):
    """PWL points of one interpolator or trim line from (time, code)
    pairs."""
    def level(code):
        return "{vdd}" if decode(code)[port] else 0.0
    changes = [(time, level(code)) for time, code in schedule[1:]]
    return steps(changes, level(schedule[0][1]), CONTROL_EDGE)


def deck(ctx, vbias, title, strobe_t, strobe_c, gate, reset, schedule, tstop,
         probes, step, tree=None, load=None, trim=((0.0, 0),)):
    """The strobe path with its pads, controls, clock load and one
    transient at a maximum step of step; trim gives the dcc_code as
    (time, code) pairs, tree replaces the clock tree, and load, the lumped
    bit's file, lumps bits 1 to 7."""
    vdd = ctx.params["vdd"]
    if tree is None:
        includes = ctx.includes(LEVELS)
    else:
        includes = ctx.includes([name for name in LEVELS if name != "clk_tree"]) + \
            ".include %s\n" % tree
    if load is not None:
        includes += ".include %s\n" % load
    lines = [includes,
             "vsup   vdd  0 {vdd}",
             "vload  vddl 0 {vdd}",
             "vbias  vbias_src 0 %.6f" % vbias,
             "rbias  vbias_src vbias %g" % CONTROL_RES,
             "",
             "* strobe pads",
             "vdqs_t src_t 0 " + pwl(strobe_t),
             "vdqs_c src_c 0 " + pwl(strobe_c),
             "rsrc_t src_t %s %g" % (PAD_T, PAD_RES),
             "rsrc_c src_c %s %g" % (PAD_C, PAD_RES),
             "rodt_t %s 0 {%s}" % (PAD_T, TERMINATION),
             "rodt_c %s 0 {%s}" % (PAD_C, TERMINATION),
             "cpad_t %s 0 {%s}" % (PAD_T, PAD_CAP),
             "cpad_c %s 0 {%s}" % (PAD_C, PAD_CAP),
             "",
             "* gate, reset and strobe lines",
             "vgate  src_gate 0 " + pwl(gate),
             "rgate  src_gate rd_gate %g" % CONTROL_RES,
             "vrst   src_rst 0 " + pwl(reset),
             "rrst   src_rst rst %g" % CONTROL_RES]
    for port in strobe_lines.PORTS:
        lines += ["v%s src_%s 0 %s" % (port, port, pwl(line_points(schedule, port))),
                  "r%s src_%s %s %g" % (port, port, port, strobe_lines.DRIVE_OHMS)]
    for port in trim_lines.PORTS:
        points = line_points(list(trim), port, trim_lines.levels)
        lines += ["v%s src_%s 0 %s" % (port, port, pwl(points)),
                  "r%s src_%s %s %g" % (port, port, port, strobe_lines.DRIVE_OHMS)]
    lines += ["", call("xsp", PATH), "", "* clock load"] + clock_load(load is not None)

    text = netlist.add_wire_loads("strobe bench: %s\n" % title + "\n".join(lines)
                                  + "\n.end\n", top=True).rstrip()
    body = text[:-len(".end")].rstrip().splitlines()
    body += lane.held_state(ctx, "\n".join(body) + "\n.end\n", vdd)
    body += [lane.OPERATING_POINT]
    control = [".control"] + spice.WRDATA_SETTINGS + [
               "save %s" % " ".join(probes),
               "tran %g %.6e 0 %g" % (min(step, 1e-12), tstop, step),
               "let t_end = time[length(time)-1]",
               "print t_end",
               "wrdata %s.txt %s" % (title, " ".join(probes)),
               ".endc", ".end"]
    return "\n".join(body + control) + "\n"


def simulate(ctx, vbias, title, tstop, probes, **kwargs):
    """Runs one case and returns its waveforms by probe name."""
    text = deck(ctx, vbias, title, tstop=tstop, probes=probes, **kwargs)
    spice.run(text, ctx.workdir, title, tstop=tstop)
    return spice.read_wrdata(ctx.workdir / (title + ".txt"))


def node(name):
    return "v(%s)" % name


def pad_edges(waves, rising):
    return measure.crossings(waves["time"], waves[node(PAD_T)] - waves[node(PAD_C)],
                             0.0, rising)


# ----------------------------------------------------------------------------
# Release, parking and the shortest mixer edge
# ----------------------------------------------------------------------------
RELEASE_PROBES = [node(n) for n in (PAD_T, PAD_C, CLOCK, WORD_CLOCK, WORD_VALID, MIX)
                  + MIXER_INPUTS] + ["i(vsup)"]


def release_case(ctx, vbias, code, step=CASE_STEP):
    """Static preamble, gate opened, rst released, then the strobe starts."""
    vdd = ctx.params["vdd"]
    tstop = TOGGLE + RELEASE_CYCLES * PERIOD + 0.3e-9
    waves = simulate(
        ctx, vbias, "release_%d" % code, tstop, RELEASE_PROBES,
        strobe_t=strobe_points(PREAMBLE, TOGGLE, RELEASE_CYCLES + 2, False),
        strobe_c=strobe_points(PREAMBLE, TOGGLE, RELEASE_CYCLES + 2, True),
        gate=steps([(GATE_OPEN, "{vdd}")], 0.0, CONTROL_EDGE),
        reset=steps([(RELEASE, 0.0)], "{vdd}", CONTROL_EDGE),
        schedule=[(0.0, code)], step=step)
    t = waves["time"]
    reference = pad_edges(waves, True)
    reference = reference[reference > TOGGLE - PERIOD / 4]
    rises = measure.crossings(t, waves[node(CLOCK)], vdd / 2, True)
    falls = measure.crossings(t, waves[node(CLOCK)], vdd / 2, False)
    if rises.size < 4 or reference.size == 0:
        raise spice.SimulationError("release case %d: %d clk edges" % (code, rises.size))

    # false edges: anything before the first clock edge, runts, missing periods
    first = rises[0]
    false = 0
    for name in (CLOCK, WORD_CLOCK, WORD_VALID):
        false += measure.count_edges(t, waves[node(name)], vdd / 2, 0.0, first - 1e-12)
        false += measure.count_runts(t, waves[node(name)], vdd, 0.0, t[-1])
    if first < reference[0]:
        false += 1
    intervals = numpy.diff(rises)
    false += int(numpy.count_nonzero(numpy.abs(intervals - PERIOD) > PERIOD / 4))
    for start, stop in zip(rises[:-1], rises[1:]):
        false += abs(numpy.count_nonzero((falls > start) & (falls < stop)) - 1)

    clk4 = measure.crossings(t, waves[node(WORD_CLOCK)], vdd / 2, True)
    valid = measure.crossings(t, waves[node(WORD_VALID)], vdd / 2, True)
    if clk4.size < 2 or valid.size != 1:
        raise spice.SimulationError("release case %d: %d clk4 and %d word_valid edges"
                                    % (code, clk4.size, valid.size))
    steady = rises[-5:]
    window = (t >= steady[0]) & (t <= steady[-1])
    power = (-vdd * numpy.trapezoid(waves["i(vsup)"][window], t[window])
             / (steady[-1] - steady[0]))

    # Mixing node to clk, which places the sweep's code changes. The edge
    # that forms a rising clk is the mixing node's last crossing before it,
    # in either direction, because the restoring chain may invert.
    mix = numpy.sort(numpy.concatenate(
        [measure.crossings(t, waves[node(MIX)], vdd / 2, rising) for rising in (True, False)]))
    before = mix[mix < steady[-1]]
    if before.size == 0 or steady[-1] - before[-1] > PERIOD / 2:
        raise spice.SimulationError("release case %d: no mixing-node edge within half"
                                    " a period of clk" % code)
    phase = measure.code_phases(reference, steady[-1:],
                                [(steady[-1] - 1e-12, steady[-1] + 1e-12)], PERIOD)[0]
    return {"false": false,
            "pad_lag": float(reference[0] - TOGGLE),
            "first": first - reference[0],
            "phase": float(phase),
            "mix_lead": float(steady[-1] - before[-1]),
            "clk4": clk4 - first,
            "valid": valid - first,
            "edge": interp_edge(waves, steady[0], steady[-1]),
            "power": power}


# ----------------------------------------------------------------------------
# Gate release on the receiver's worst offset seed
# ----------------------------------------------------------------------------
RECEIVER       = "dqs_rx"
RECEIVER_PATH  = "n_xs_xrx_"            # dqs_rx's devices in the offset bench's clock deck
TRIP_SPAN      = (-0.12, 0.12, 2e-3)    # pad difference swept for each seed's trip point


def receiver_draws(ctx, vbias, seeds):
    """Threshold shift of every dqs_rx device at each seed, by device name,
    as the offset bench's duty-cycle samples draw them."""
    import offset
    lib = offset.library(ctx, offset.LEVELS)
    order = offset.device_order(lib, ctx.params["vdd"], vbias)
    names = {name[len(RECEIVER_PATH):]: index for name, index in order.items()
             if name.startswith(RECEIVER_PATH)}
    if not names:
        raise spice.SimulationError("the offset bench's clock deck holds no %s" % RECEIVER)
    return lib, {seed: {name: offset.normal_draws(seed, 1, len(order))[index]
                        for name, index in names.items()} for seed in seeds}


def receiver_trips(ctx, lib, draws):
    """Pad difference (dqs_t less dqs_c) at which each seed's second stage
    crosses, from one DC sweep of one dqs_rx a seed on shared pads."""
    import offset
    vdd, vddq = ctx.params["vdd"], ctx.params["vddq"]
    seeds = sorted(draws)
    top = ["vsup vdd 0 {vdd}", "vgate rd_gate 0 {vdd}",
           "vcm cm 0 %g" % (vddq / 4), "vdiff diff 0 0",
           "et dqs_t cm diff 0 0.5", "ec dqs_c cm diff 0 -0.5"]
    top += ["xrx%d dqs_t dqs_c rd_gate out%d outb%d vdd 0 %s" % (seed, seed, seed, RECEIVER)
            for seed in seeds]

    def shift(device):
        seed = int(device["path"][0][len("xrx"):])
        value = draws[seed].get(device["name"].split("_")[-1])
        if value is None:
            raise spice.SimulationError("no draw for %s" % device["name"])
        return value * offset.SIGMA_FIN / numpy.sqrt(device["nfin"])

    control = [".control", "dc vdiff %g %g %g" % TRIP_SPAN]
    control += ["meas dc trip%d when v(xrx%d.s2)=v(xrx%d.s2b)" % (seed, seed, seed)
                for seed in seeds]
    control += [".endc"]
    deck, _ = offset.flat_deck(ctx, "strobe bench: receiver trip points", lib,
                               "\n".join(top) + "\n", shift, control, vdd)
    figures = spice.run(deck, Path(ctx.workdir) / "receiver_trips", "receiver_trips")
    missing = [seed for seed in seeds if "trip%d" % seed not in figures]
    if missing:
        raise spice.SimulationError("no trip point for seeds %s" % missing[:3])
    return {seed: figures["trip%d" % seed] for seed in seeds}


def worst_seed(trips):
    """The seed whose trip point lies nearest the static preamble, where
    dqs_t is low and the pad difference negative."""
    if not trips:
        raise ValueError("no trip points")
    for seed, trip in trips.items():
        if not numpy.isfinite(trip):
            raise ValueError("trip point of seed %s is %r" % (seed, trip))
    return min(trips, key=lambda seed: (trips[seed], seed))


def with_receiver_shifts(text, shifts):
    """Cell netlist text whose dqs_rx devices carry the given threshold shifts."""
    lines, inside, done = text.splitlines(), False, set()
    for number, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", RECEIVER]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].lower() in shifts:
            lines[number] = line + " delvtrand=%.6g" % shifts[words[0].lower()]
            done.add(words[0].lower())
    if done != set(shifts):
        raise spice.SimulationError("%s has no devices %s" % (RECEIVER, sorted(set(shifts) - done)))
    return "\n".join(lines) + "\n"


def offset_release_case(ctx, vbias, code=MID_CODES[0]):
    """The release case with the offset bench's worst dqs_rx seed drawn on
    the receiver alone."""
    import offset
    lib, draws = receiver_draws(ctx, vbias, offset.SEEDS)
    trips = receiver_trips(ctx, lib, draws)
    seed = worst_seed(trips)
    fins = {}
    for line in netlist.parse(Path(ctx.netlist).read_text())[RECEIVER][1]:
        words = line.split()
        if words[0][0].lower() == "n":
            fins[words[0].lower()] = offset.fin_count(words[1:], line)
    shifts = {name: draws[seed][name] * offset.SIGMA_FIN / numpy.sqrt(fins[name])
              for name in fins}
    other = copy.copy(ctx)
    other.workdir = Path(ctx.workdir) / "offset_release"
    other.workdir.mkdir(parents=True, exist_ok=True)
    other.netlist = other.workdir / "cells.spice"
    other.netlist.write_text(with_receiver_shifts(Path(ctx.netlist).read_text(), shifts))

    # The step collapsed once at ff_cold (seed 5122, 2.29 ns), so a run that
    # stops on it is repeated at half the step.
    try:
        result = release_case(other, vbias, code)
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        result = release_case(other, vbias, code, step=CASE_STEP / 2)
    return {"seed": seed, "trip": trips[seed], "false": int(result["false"])}


def interp_edge(waves, start, stop):
    """Shortest 10 to 90% edge at the two mixer inputs over a window."""
    t = waves["time"]
    window = (t >= start) & (t <= stop)
    shortest = []
    for name in MIXER_INPUTS:
        v = waves[node(name)]
        bottom, top = numpy.min(v[window]), numpy.max(v[window])
        for rising in (True, False):
            times = measure.transition_times(t[window], v[window], bottom, top, rising)
            if times.size == 0:
                raise spice.SimulationError("no whole edge at %s" % name)
            shortest.append(times.min())
    return float(min(shortest))


def parked_case(ctx, vbias, gate_open):
    """Both pads terminated to 0 V while the code steps through every quadrant."""
    vdd = ctx.params["vdd"]
    schedule = [(k * PARK_HOLD, code) for k, code in enumerate(PARK_CODES)]
    tstop = len(PARK_CODES) * PARK_HOLD + 0.2e-9
    title = "parked_open" if gate_open else "parked"
    waves = simulate(
        ctx, vbias, title, tstop, [node(CLOCK), node(WORD_CLOCK)],
        strobe_t=[(0.0, 0.0)], strobe_c=[(0.0, 0.0)],
        gate=[(0.0, "{vdd}" if gate_open else 0.0)],
        reset=steps([(0.1e-9, 0.0)], "{vdd}", CONTROL_EDGE),
        schedule=schedule, step=CASE_STEP)
    t = waves["time"]
    return sum(measure.count_edges(t, waves[node(name)], vdd / 2, 0.0, t[-1])
               for name in (CLOCK, WORD_CLOCK))


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------
class Estimate:
    """Expected clk delays by code, from the release cases, used to place
    code changes and read slots (never as a result)."""

    def __init__(self, releases):
        codes = sorted(releases)
        phases = numpy.array([releases[c]["phase"] for c in codes])
        # continuous through the codes, one period more at the wrap
        steps = numpy.diff(phases)
        steps = (steps + PERIOD / 2) % PERIOD - PERIOD / 2
        delays = phases[0] + numpy.concatenate([[0.0], numpy.cumsum(steps)])
        self.knots = numpy.array([codes[-1] - CODES] + codes + [codes[0] + CODES], float)
        self.values = numpy.concatenate([[delays[-1] - PERIOD], delays,
                                         [delays[0] + PERIOD]])
        self.mix_lead = float(numpy.mean([releases[c]["mix_lead"] for c in codes]))
        self.pad_lag = float(numpy.mean([releases[c]["pad_lag"] for c in codes]))

    def rise(self, code):
        """Delay of the rising clk edge from its strobe edge at the pads,
        continuous over the codes, to within whole periods."""
        return float(numpy.interp(code, self.knots, self.values))

    def edges(self, code, start, stop):
        """Expected rising clk edges at one code between start and stop."""
        first = SWEEP_START + self.pad_lag + self.rise(code) % PERIOD
        count = numpy.arange(numpy.ceil((start - first) / PERIOD),
                             numpy.floor((stop - first) / PERIOD) + 1)
        return first + count * PERIOD


def sweep_plan(codes, estimate):
    """Code changes and read slots of one sweep part.

    The first code runs in for RUN_IN periods and is read on the last two
    rising edges and the two falling edges before them. Every later code
    lasts CODE_PERIODS periods, JUMP_PERIODS more when it is not the code
    after the one before or starts a quadrant: it changes MIX_GUARD after
    the mixing node formed the previous code's second rising read, and is
    read on the last two rising edges of its span and the two falling edges
    before them. With n
    periods a code these come n - 1 and n periods after the change, and
    n - 1.5 and n - 0.5 for the falling edges, so the edges of the first
    n - 2 periods are not read. A slot runs from a quarter period before
    the first falling read to a quarter period after the last read.
    """
    lead = estimate.mix_lead
    changes, slots = [(0.0, codes[0])], []
    last = estimate.edges(codes[0], SWEEP_START + (RUN_IN - 1) * PERIOD,
                          SWEEP_START + RUN_IN * PERIOD)[0]
    slots.append((last - 2 * PERIOD + PERIOD / 4, last + PERIOD / 4))
    for number, code in enumerate(codes[1:], start=1):
        changes.append((last - lead + MIX_GUARD, code))
        moved = estimate.rise(code) - estimate.rise(codes[number - 1])
        held = code != codes[number - 1] + 1 or code % QUADRANT_CODES == 0
        periods = CODE_PERIODS + (JUMP_PERIODS if held else 0)
        slots.append((last + (periods - 1.75) * PERIOD + moved,
                      last + periods * PERIOD + moved + PERIOD / 4))
        last = last + periods * PERIOD + moved
    tstop = slots[-1][1] + PERIOD / 2
    cycles = int(numpy.ceil((tstop - SWEEP_START) / PERIOD)) + 1
    return {"changes": changes, "slots": slots, "tstop": tstop, "cycles": cycles}


SWEEP_PROBES = [node(n) for n in (PAD_T, PAD_C, CLOCK, SLICER_A, SLICER_B)]


def sweep_step(ctx):
    """The sweep's and drift runs' maximum step at the context's corner."""
    return FAST_STEP if ctx.process == "ff" else SWEEP_STEP


def sweep_part(ctx, vbias, codes, estimate, name, tree, step=None, load=None):
    """One sweep part: both reads of every code on both clk edges, the
    slicer pins' edges on the second read, and the first clk edge's delay."""
    vdd = ctx.params["vdd"]
    plan = sweep_plan(codes, estimate)
    waves = simulate(
        ctx, vbias, name, plan["tstop"], SWEEP_PROBES,
        strobe_t=strobe_points(SWEEP_PREAMBLE, SWEEP_START, plan["cycles"], False),
        strobe_c=strobe_points(SWEEP_PREAMBLE, SWEEP_START, plan["cycles"], True),
        gate=steps([(SWEEP_GATE, "{vdd}")], 0.0, CONTROL_EDGE),
        reset=steps([(SWEEP_RELEASE, 0.0)], "{vdd}", CONTROL_EDGE),
        schedule=plan["changes"], step=step or sweep_step(ctx), tree=tree, load=load)
    return read_sweep(waves, plan, vdd)


def read_sweep(waves, plan, vdd):
    t = waves["time"]
    clock = waves[node(CLOCK)]
    result = {}
    for edge, rising in (("rise", True), ("fall", False)):
        reference = pad_edges(waves, rising)
        reads = measure.read_pairs(measure.crossings(t, clock, vdd / 2, rising), plan["slots"])
        windows = [(second - 1e-12, second + 1e-12) for second in reads[:, 1]]
        result[edge] = {"reads": reads,
                        "settle": measure.settle_errors(reads, PERIOD),
                        "phase": measure.code_phases(reference, reads[:, 1], windows, PERIOD)}

    # first clk edge against the first strobe edge after the preamble
    reference = pad_edges(waves, True)
    reference = reference[reference > SWEEP_START - PERIOD / 4]
    rises = measure.crossings(t, clock, vdd / 2, True)
    rises = rises[rises > SWEEP_RELEASE]
    if rises.size == 0 or reference.size == 0:
        raise spice.SimulationError("sweep: no clk or strobe edge after the release")
    result["first"] = float(rises[0] - reference[0])

    # slicer pins on each code's second rising read and the clk_b edge
    # before it, which came from one of the code's two falling reads
    pins_a = measure.crossings(t, waves[node(SLICER_A)], vdd / 2, True)
    pins_b = measure.crossings(t, waves[node(SLICER_B)], vdd / 2, True)
    reads = result["rise"]["reads"][:, 1]
    pins = [pins_a[(pins_a > edge) & (pins_a < edge + PERIOD / 4)] for edge in reads]
    if any(p.size != 1 for p in pins):
        raise spice.SimulationError("sweep: clk_a edges do not follow clk one for one")
    result["duty"] = measure.spacing_errors(numpy.concatenate(pins), pins_b, PERIOD)
    return result


def sweep(ctx, vbias, estimate, codes):
    """Every code of the set in PARTS runs of consecutive codes, two at a
    time, joined in code order, on the cut clock tree with bits 1 to 7
    lumped."""
    parts = [[int(code) for code in part] for part in numpy.array_split(codes, PARTS)]
    tree = sweep_tree(ctx)
    load, capacitance = lumped_load(ctx)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda k: sweep_part(ctx, vbias, parts[k], estimate,
                                                     "sweep_%d" % k, tree, load=load),
                                range(PARTS)))
    joined = {"codes": numpy.concatenate(parts),
              "lumped": capacitance,
              "first": results[0]["first"],
              "firsts": [r["first"] for r in results],
              "starts": [part[0] for part in parts],
              "duty": numpy.concatenate([r["duty"] for r in results])}
    for edge in ("rise", "fall"):
        joined[edge] = {key: numpy.concatenate([r[edge][key] for r in results])
                        for key in ("reads", "settle", "phase")}
    return joined


def delay_tables(swept, estimate):
    """Absolute rising and falling delays of the swept codes, whole periods
    from the first edge of the first part; the falling table lies nearest
    the rising. Across a gap in the codes the whole periods come from the
    release cases' estimate, the delay within the period from the sweep."""
    expected = numpy.diff([estimate.rise(code) for code in swept["codes"]])
    rise = measure.unwrap_delays(swept["rise"]["phase"], PERIOD, swept["first"], expected)
    fall = measure.unwrap_delays(swept["fall"]["phase"], PERIOD, rise[0], expected)
    return rise, fall


# ----------------------------------------------------------------------------
# Trim table
# ----------------------------------------------------------------------------
def trim_plan(estimate, codes=TRIM_CODES):
    """Line changes and read slots of the trim run.

    e is the expected last clk edge of a code. Its clk_a reads are the pin
    edges near e - P and e, its clk_b reads those near e - 1.5 P and
    e - 0.5 P, and the next code's lines change at e + TRIM_CHANGE.
    """
    last = estimate.edges(TRIM_STROBE, SWEEP_START + (RUN_IN - 1) * PERIOD,
                          SWEEP_START + RUN_IN * PERIOD)[0]
    ends = [last + number * TRIM_PERIODS * PERIOD for number in range(len(codes))]
    changes = [(0.0, codes[0])] + [(end + TRIM_CHANGE, code)
                                   for end, code in zip(ends, codes[1:])]
    slots_a = [(end - 1.25 * PERIOD, end + TRIM_CHANGE) for end in ends]
    slots_b = [(end - 1.75 * PERIOD, end + TRIM_CHANGE) for end in ends]
    tstop = ends[-1] + TRIM_CHANGE + PERIOD / 4
    cycles = int(numpy.ceil((tstop - SWEEP_START) / PERIOD)) + 1
    return {"codes": list(codes), "changes": changes, "slots_a": slots_a,
            "slots_b": slots_b, "tstop": tstop, "cycles": cycles}


def read_trim(waves, plan, vdd):
    """Settle errors and the trim table from the trim run's slicer pins."""
    t = waves["time"]
    reference = pad_edges(waves, True)
    phases, settle = {}, []
    for side, pin in (("a", SLICER_A), ("b", SLICER_B)):
        edges = measure.crossings(t, waves[node(pin)], vdd / 2, True)
        reads = measure.read_pairs(edges, plan["slots_" + side])
        settle.append(measure.settle_errors(reads, PERIOD))
        windows = [(second - 1e-12, second + 1e-12) for second in reads[:, 1]]
        phases[side] = measure.code_phases(reference, reads[:, 1], windows, PERIOD)
    table = trim_measure.trim_table(plan["codes"], phases["a"], phases["b"], PERIOD)
    return table, numpy.concatenate(settle)


def trim_run(ctx, vbias, estimate):
    """The trim table at strobe code TRIM_STROBE on the sweep's cut tree
    with bits 1 to 7 lumped."""
    vdd = ctx.params["vdd"]
    plan = trim_plan(estimate)
    load, _ = lumped_load(ctx)
    waves = simulate(
        ctx, vbias, "trim", plan["tstop"], SWEEP_PROBES,
        strobe_t=strobe_points(SWEEP_PREAMBLE, SWEEP_START, plan["cycles"], False),
        strobe_c=strobe_points(SWEEP_PREAMBLE, SWEEP_START, plan["cycles"], True),
        gate=steps([(SWEEP_GATE, "{vdd}")], 0.0, CONTROL_EDGE),
        reset=steps([(SWEEP_RELEASE, 0.0)], "{vdd}", CONTROL_EDGE),
        schedule=[(0.0, TRIM_STROBE)], trim=plan["changes"], step=sweep_step(ctx),
        tree=sweep_tree(ctx), load=load)
    return read_trim(waves, plan, vdd)


def trim_figures(table, settle):
    figures = {"trim_ps_%s" % key: value * 1e12 for key, value in table.items()
               if key[0] in "pn" and key[1:].isdigit()}
    figures.update({"trim_range_ps": table["range"] * 1e12,
                    "trim_step_ps": table["step"] * 1e12,
                    "trim_cross_ps": table["cross"] * 1e12,
                    "trim_zero_repeat_ps": table["repeat"] * 1e12,
                    "trim_settle_ps": abs(measure.worst(settle)) * 1e12})
    return figures


# ----------------------------------------------------------------------------
# Drift
# ----------------------------------------------------------------------------
def moved(ctx, name, temp=0.0, vdd=0.0):
    """A copy of the context in its own folder with the header's
    temperature and VDD moved."""
    text = Path(ctx.header).read_text()
    if not re.search(r"^\.temp\s", text, re.M | re.I) or not re.search(
            r"^\.param\s+vdd\s*=", text, re.M | re.I):
        raise spice.SimulationError("header %s sets no .temp or vdd" % ctx.header)
    text = re.sub(r"^(\.temp\s+)(\S+)", lambda m: "%s%g" % (m.group(1), float(m.group(2)) + temp),
                  text, flags=re.M | re.I)
    text = re.sub(r"^(\.param\s+vdd\s*=\s*)(\S+)",
                  lambda m: "%s%g" % (m.group(1), float(m.group(2)) + vdd), text,
                  flags=re.M | re.I)
    other = copy.copy(ctx)
    other.workdir = Path(ctx.workdir) / name
    other.workdir.mkdir(parents=True, exist_ok=True)
    other.header = other.workdir / "header.spice"
    other.header.write_text(text)
    other.params = other.read_params()
    return other


def strobe_drift_run(ctx, vbias):
    """Settled delay at DRIFT_CODE from the strobe edge at the pads to
    slicer A's clock pin."""
    vdd = ctx.params["vdd"]
    tstop = SWEEP_START + DRIFT_CYCLES * PERIOD
    waves = simulate(
        ctx, vbias, "drift", tstop, [node(n) for n in (PAD_T, PAD_C, SLICER_A)],
        strobe_t=strobe_points(SWEEP_PREAMBLE, SWEEP_START, DRIFT_CYCLES, False),
        strobe_c=strobe_points(SWEEP_PREAMBLE, SWEEP_START, DRIFT_CYCLES, True),
        gate=steps([(SWEEP_GATE, "{vdd}")], 0.0, CONTROL_EDGE),
        reset=steps([(SWEEP_RELEASE, 0.0)], "{vdd}", CONTROL_EDGE),
        schedule=[(0.0, DRIFT_CODE)], step=sweep_step(ctx))
    pins = measure.crossings(waves["time"], waves[node(SLICER_A)], vdd / 2, True)
    return measure.settled_delay(pad_edges(waves, True), pins, PERIOD, 3, SETTLE_LIMIT)


def data_drift_run(ctx, table):
    """Pad step to the summer output's crossing, as the characterisation
    takes it, with the trip levels of the corner itself."""
    return characterise.run_summer_step(ctx, table)["crossing"]


def drift(ctx, vbias):
    """Sampling-point drift for +10 C and +10 mV of VDD, and the
    temperature step that moves it by 0.05 UI."""
    dq = ctx if ctx.under_signoff else spice.Context("strobe_dq", ctx.corner, cells=DQ_CELLS)
    dq = copy.copy(dq)
    dq.workdir = Path(ctx.workdir) / "dq"
    dq.workdir.mkdir(parents=True, exist_ok=True)
    table = characterise.run_dc(dq)
    conditions = {"base": {}, "hot": {"temp": DRIFT_TEMP}, "vdd": {"vdd": DRIFT_VDD}}
    strobe_delay, data_delay = {}, {}

    def one(name):
        strobe_delay[name] = strobe_drift_run(moved(ctx, "drift_" + name, **conditions[name]),
                                              vbias)
        data_delay[name] = data_drift_run(moved(dq, "dq_" + name, **conditions[name]), table)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        list(pool.map(one, conditions))
    per_10c = measure.drift(strobe_delay["base"], strobe_delay["hot"],
                            data_delay["base"], data_delay["hot"])
    per_10mv = measure.drift(strobe_delay["base"], strobe_delay["vdd"],
                             data_delay["base"], data_delay["vdd"])
    return {"drift_ps_per_10c": per_10c * 1e12,
            "drift_ps_per_10mv": per_10mv * 1e12,
            "strobe_ps_per_10c": (strobe_delay["hot"] - strobe_delay["base"]) * 1e12,
            "data_ps_per_10c": (data_delay["hot"] - data_delay["base"]) * 1e12,
            "retrain_step_c": measure.retrain_step(per_10c, DRIFT_TEMP, RETRAIN_LIMIT)}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def timed(cpu, name, function, *args, **kwargs):
    start = spice.cpu_seconds()
    result = function(*args, **kwargs)
    cpu[name] = spice.cpu_seconds() - start
    return result


def run(corner, codes=CI_CODES):
    ctx = spice.Context("strobe", corner, cells=CELLS)
    codes = measure.code_set(codes, CODES)
    cpu = {}
    vbias, slave = timed(cpu, "bias", strobe.slave_bias, ctx)

    def cases():
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            releases = dict(zip(MID_CODES, pool.map(
                lambda code: release_case(ctx, vbias, code), MID_CODES)))
            parked = list(pool.map(lambda gate: parked_case(ctx, vbias, gate), (False, True)))
        return releases, parked[0], parked[1]

    releases, parked, parked_open = timed(cpu, "cases", cases)
    worst = timed(cpu, "offset_release", offset_release_case, ctx, vbias)
    estimate = Estimate(releases)
    swept = timed(cpu, "sweep", sweep, ctx, vbias, estimate, codes)
    trim_table, trim_settle = timed(cpu, "trim", trim_run, ctx, vbias, estimate)
    drifts = timed(cpu, "drift", drift, ctx, vbias)

    rise, fall = delay_tables(swept, estimate)
    figures = measure.step_figures([rise, fall], PERIOD, codes, CODES)
    settle = numpy.concatenate([swept["rise"]["settle"], swept["fall"]["settle"]])
    with open(ctx.workdir / "delay_table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "rise_ps", "fall_ps", "settle_rise_ps", "settle_fall_ps",
                         "duty_ps"])
        for number, code in enumerate(codes):
            writer.writerow([code] + ["%.4f" % (value * 1e12) for value in (
                rise[number], fall[number], swept["rise"]["settle"][number],
                swept["fall"]["settle"][number], swept["duty"][number])])

    starts = [int(numpy.flatnonzero(codes == start)[0]) for start in swept["starts"]]
    quadrant0 = releases[MID_CODES[0]]
    result = {
        "codes": codes.size,
        "steps": figures["step_codes"].size,
        "vbias_v": vbias,
        "sweep_step_ps": sweep_step(ctx) * 1e12,
        "slave_delay_ps": slave * 1e12,
        "range_ui": figures["range"] / UI,
        "max_step_ps": figures["max_step"] * 1e12,
        "reversals": figures["reversals"],
        "settle_failures": int(numpy.count_nonzero(numpy.abs(settle) > SETTLE_LIMIT)),
        "settle_ps": abs(measure.worst(settle)) * 1e12,
        "settle_rise_ps": abs(measure.worst(swept["rise"]["settle"])) * 1e12,
        "settle_fall_ps": abs(measure.worst(swept["fall"]["settle"])) * 1e12,
        "dcd_ps": abs(measure.worst(swept["duty"])) * 1e12,
        "insertion_ps": rise[0] * 1e12,
        "first_late_ps": max(first - rise[number] for first, number in zip(
            swept["firsts"], starts)) * 1e12,
        "probe_departure_ps": measure.departure(
            codes, characterise.PROBE_CODES, rise, PERIOD, CODES) * 1e12,
        "parked_edges": parked,
        "parked_open_edges": parked_open,
        "false_edges": sum(r["false"] for r in releases.values()) + worst["false"],
        "offset_release_false_edges": worst["false"],
        "offset_release_seed": worst["seed"],
        "offset_release_trip_mv": worst["trip"] * 1e3,
        "interp_edge_ps": min(r["edge"] for r in releases.values()) * 1e12,
        "clk4_after_clk_ps": quadrant0["clk4"][0] * 1e12,
        "word_valid_after_clk_ps": quadrant0["valid"][0] * 1e12,
        "power_mw": quadrant0["power"] * 1e3,
    }
    result.update({"lumped_%s_ff" % net: value * 1e15 for net, value in swept["lumped"].items()})
    if codes.size == CODES:
        result["quadrant_step_ps"] = measure.quadrant_step_difference([rise, fall],
                                                                      PERIOD) * 1e12
    result.update(drifts)
    result.update(trim_figures(trim_table, trim_settle))
    result.update({"cpu_%s_s" % name: value for name, value in cpu.items()})
    return result


# ----------------------------------------------------------------------------
# Record of a full sweep
# ----------------------------------------------------------------------------
QUADRANT_LIMIT = 0.05          # ps, quadrants 2 and 3 against 0 and 1

RECORD_FIGURES = [
    ("range_ui",           "UI",    "delay range, code 0 to code 255"),
    ("max_step_ps",        "ps",    "largest step, both edges, with the wrap"),
    ("reversals",          "codes", "steps not positive on either edge"),
    ("quadrant_step_ps",   "ps",    "quadrants 2 and 3 less 0 and 1, worst step"),
    ("settle_failures",    "codes", "reads a period apart differing by over 0.2 ps"),
    ("settle_rise_ps",     "ps",    "largest read difference, rising"),
    ("settle_fall_ps",     "ps",    "largest read difference, falling"),
    ("dcd_ps",             "ps",    "settled duty-cycle error at bit 0's slicer pins"),
    ("insertion_ps",       "ps",    "rising delay at code 0"),
    ("probe_departure_ps", "ps",    "departure from lines between every 32nd code"),
    ("sweep_step_ps",      "ps",    "maximum time step of the sweep"),
    ("cpu_sweep_s",        "s",     "CPU time of the sweep"),
    ("cpu_s",              "s",     "CPU time of the bench"),
]


def code_ranges(codes):
    """A set of codes in words, runs as ranges: 0 to 3, 7 and 9 to 10."""
    runs = []
    for code in codes:
        if runs and code == runs[-1][1] + 1:
            runs[-1][1] = code
        else:
            runs.append([code, code])
    words = ["%d" % first if first == last else "%d to %d" % (first, last)
             for first, last in runs]
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def record(path, corner, figures, tree):
    """The generated record of a full sweep, from its figures and the tree
    it ran on."""
    path = Path(path).resolve()
    shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path.name
    command = "python3 benches/strobe.py --corner %s --full --record %s" % (corner, shown)
    quadrant = figures["quadrant_step_ps"]
    verdict = "within" if abs(quadrant) <= QUADRANT_LIMIT else "outside"
    lines = [".. Generated by `make strobe_full CORNER=%s` (%s): tree %s, corner %s, "
             "figures from the schematic. Do not edit." % (corner, command, tree, corner), "",
             doc_title("Strobe sweep over all codes at %s" % corner),
             paragraph(
                 "The strobe bench swept all %d codes at %s on the tree %s, with %d periods a "
                 "code and a %g ps maximum step. The CI sweep takes codes %s, because "
                 "quadrants 2 and 3 differ from 0 and 1 "
                 "only in their phase pair. This run checks that: the largest difference "
                 "between a step of quadrants 2 and 3 and the matching step of quadrants 0 "
                 "and 1, over both clock edges, is %.3f ps, %s the %.2f ps allowed."
                 % (figures["codes"], corner, tree, CODE_PERIODS, figures["sweep_step_ps"],
                    code_ranges(CI_CODES), quadrant, verdict, QUADRANT_LIMIT)).rstrip(), "",
             "1. Figures", "==========", "",
             "The figures of the run are listed below.", "",
             simple_table(["Figure", "Value", "Unit", "Content"],
                          [[name, "%.4g" % figures[name], unit, about]
                           for name, unit, about in RECORD_FIGURES]).rstrip()]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="strobe path bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--full", action="store_true", help="all 256 codes")
    parser.add_argument("--record", help="record of a full sweep to write")
    args = parser.parse_args()
    if args.record and not args.full:
        parser.error("--record needs --full")
    tree = tree_state() if args.record else None
    figures = run(args.corner, range(CODES) if args.full else CI_CODES)
    figures["cpu_s"] = spice.cpu_seconds()
    for name in sorted(figures):
        print("%s = %.4g" % (name, figures[name]))
    if args.record:
        record(args.record, args.corner, figures, tree)


if __name__ == "__main__":
    main()
