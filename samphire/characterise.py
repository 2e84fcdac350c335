# ----------------------------------------------------------------------------
# characterise.py: block runs that give the link model its parameters
# ----------------------------------------------------------------------------
"""Measures one corner's blocks for the link model (BlockParams).

Every deck includes the context's corner header and leaf-cell netlist, so
under `signoff run` the figures come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. Times are in the bench DRAM's frame (samphire.model.params).
"""

import argparse
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
from scipy import optimize, signal

from samphire import channel, netlist, spice, strobe, strobe_lines, trim_lines
from samphire.lane import (BIAS, CONTROL_EDGE, DRAM_EDGE,
                           DRAM_OHMS, DRAM_PAD, OPERATING_POINT, SOURCE_OHMS,
                           STROBE_START, T_TOGGLE, TCK, UI, bias_sinks, code, held_state, pwl,
                           static)
from samphire.measure.bits import check_number, check_waveform
from samphire.measure.latency import crossings
from samphire.measure.resolve import trip_point
from samphire.model.params import STROBE_CODES, TAP_CODES, BlockParams

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import resolve                                          # noqa: E402

CHANNELS = ("board", "pop")
CHANNEL_DIR = ROOT / "build" / "channel"
CELL_DIR = ROOT / "cells"
TREE_OUTPUTS = ("clk", "clkb")
DIVIDER_PINS = ("dclk", "1.01f")    # two dffr clock pins, charge per edge at tt
LOAD_CELLS = ("dcc_bank",)          # leaf cells that drive nothing, kept as loads
PAD_CAP = "250f*cscale"

# pad pulse: span after the channel's flight time, and maximum time step
PULSE_START    = 50e-12         # bit start at the DRAM, after the operating point
PULSE_GRID     = 1e-12
PULSE_SPAN     = {"board": 60 * UI, "pop": 20 * UI}
PULSE_STEP     = {"board": 2e-12, "pop": 1e-12}

# one slice: summer step, slicer instant and loop delay, driven as the
# testbench circuits of spice/dfe_bench.sp drive it
SLICE_CODE     = 16
VREF           = 0.125
VREF_OHMS      = 100.0
PAD_OHMS       = 20.0
TAP_CODE_OHMS  = 200.0
CLOCK_EDGE     = 20e-12
CLOCK_OHMS     = 100.0
SWEEP          = (0.03, 0.23, 2e-3)
LOOP_EDGE      = 100e-12        # loop_stimulus's edge0
STEP_SWING     = 20e-3          # either side of the trip point, at the pad
STEP_TIME      = 100e-12
PAD_RAMP       = 20e-12
STEP_STOP      = 450e-12
SLICE_STEP     = 0.5e-12
CLOCK_TIME     = 100e-12
DECIDE_TIME    = 120e-12        # clock edge to the end of an instant run
BRACKET        = (-60e-12, 60e-12)
BISECTIONS     = 8
NARROW         = (0.0, 30e-12)  # BRACKET after its first two halvings

# strobe path
PROBE_CODES    = tuple(range(0, STROBE_CODES, 32))
HOLD_CYCLES    = 4
HARMONICS      = 8              # odd harmonics of the DRAM strobe, to the 15th
STROBE_LEAD    = 1.0e-9         # first passed strobe edge at the pads to the first code step
FIRST_EDGE_WAIT = 6e-9          # longest wait for the lane start's first clock edge
STROBE_STEP    = 2e-12          # 5 ps stopped on 'timestep too small' at ff_cold
SLICER_INPUT   = (0.19, 0.21)   # in_p, in_n of the clock-load slicers
SLICER_OHMS    = 300.0

# dff clock pins of the bit and the RTL, lumped as in bit_clock_load
DFF_PINS = {"dclk_a": "3.3f", "dclk_b": "0.37f", "rd_clk": "6.3f"}

COMMAND = "python3 -m samphire.characterise --corner {corner} --write tests/cases"


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------
def odt_sources(odt_code, vdd):
    if not 0 < odt_code < 32:
        raise ValueError("ODT code %r is outside 1 to 31" % (odt_code,))
    return code("odt", odt_code, 5, vdd) + static("odt_en", vdd)


def finish(lines, control):
    """Wire loads on the circuit, then the control block ahead of .end."""
    body = netlist.add_wire_loads("\n".join(lines + [".end"]) + "\n", top=True).rstrip()
    if not body.endswith(".end"):
        raise ValueError("deck without .end")
    return body[:-4] + "\n".join([".control"] + control + [".endc", ".end"]) + "\n"


def transient(step, tstop, data, probes, stop_when=None):
    """The control lines of one transient, keeping only the probes;
    stop_when ends it early."""
    stop = ["stop when %s" % stop_when] if stop_when else []
    return spice.WRDATA_SETTINGS + ["save %s" % " ".join(probes)] + stop + [
            "tran %g %.6e 0 %g" % (step, tstop, step),
            "let t_end = time[length(time)-1]", "print t_end",
            "wrdata %s %s" % (data, " ".join(probes))]


def run_deck(deck, workdir, name, tstop):
    """Runs a deck whose operating point must have completed, by the lane's
    stated path or by the gmin retry that spice.run makes when it fails.

    Every storage node starts from its reset state, so the two paths reach
    the same point: at ss_cold the first-edge deck's source stepping failed
    at one slave bias and passed 2 mV either side, and at 2 mV off both
    paths agreed within 3.4 uV on every node.
    """
    figures, log = spice.run_logged(deck, workdir, name, tstop=tstop)
    paths = spice.operating_points(log)
    if not paths:
        raise spice.SimulationError("%s: the log shows no operating point" % name)
    for method, failed in paths:
        if failed:
            raise spice.SimulationError("%s: operating point by %s"
                                        % (name, spice.describe((method, failed))))
    return figures


def simulate(deck, workdir, name, tstop):
    run_deck(deck, workdir, name, tstop)
    return spice.read_wrdata(Path(workdir) / (name + ".txt"))


# ----------------------------------------------------------------------------
# Pad pulse
# ----------------------------------------------------------------------------
def pulse_deck(ctx, name, odt_code, tstop):
    """One DRAM bit through the channel into the AP pad, its ODT and the two
    summers' inputs."""
    vdd, vddq = ctx.params["vdd"], ctx.params["vddq"]
    lines = ["characterise: pad pulse through the %s channel" % name,
             ctx.includes(["dq_drv", "dqs_odt"]).rstrip(),
             ".include %s" % (CHANNEL_DIR / (name + ".sp")),
             "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}",
             "",
             "* bench DRAM",
             "vdram dram_src 0 " + pwl([(PULSE_START, vddq), (PULSE_START + UI, 0.0)],
                                       0.0, DRAM_EDGE),
             "rdram dram_src dram %g" % DRAM_OHMS,
             "cdram dram 0 %g" % DRAM_PAD,
             "xch dram dq %s_channel" % name,
             "",
             "* AP pad, termination and receiver inputs",
             "cpad dq 0 {%s}" % PAD_CAP,
             "xodt odt0 odt1 odt2 odt3 odt4 odt_en dq vddq vdd 0 dqs_odt"]
    lines += odt_sources(odt_code, vdd)
    lines += static("vref", VREF, 500.0) + code("tc", 0, 5, vdd)
    lines += static("tap_p", 0.0) + static("tap_n", vdd)
    for side in ("a", "b"):
        lines += bias_sinks({node + side: BIAS[node + side] for node in ("ibias_", "iref_")})
        lines += ["xsum_%s dq vref tap_p tap_n itap_%s idum_p_%s idum_n_%s out_p_%s out_n_%s ibias_%s"
                  " vdd 0 rx_summer" % ((side,) * 7),
                  "xdac_%s tc0 tc1 tc2 tc3 tc4 iref_%s itap_%s idum_p_%s idum_n_%s vdd 0 tap_dac"
                  % ((side,) * 5)]
    lines += [OPERATING_POINT]
    return finish(lines, transient(PULSE_STEP[name], tstop, "pulse.txt", ["v(dq)"]))


def odt_deck(ctx, odt_code):
    """The termination alone on a VDDQ/2 source, as the write bench's table."""
    vdd = ctx.params["vdd"]
    lines = ["characterise: ODT impedance", ctx.includes(["dq_drv", "dqs_odt"]).rstrip(),
             "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}", "vpad pad 0 {vddq/2}",
             "xodt odt0 odt1 odt2 odt3 odt4 odt_en pad vddq vdd 0 dqs_odt"]
    lines += odt_sources(odt_code, vdd) + [OPERATING_POINT]
    return finish(lines, ["op", "let zodt = -%g/2/i(vpad)" % ctx.params["vddq"], "print zodt"])


def run_odt(ctx, odt_code):
    figures = run_deck(odt_deck(ctx, odt_code), Path(ctx.workdir) / "odt", "odt", None)
    if "zodt" not in figures or not 0 < figures["zodt"] < 1e4:
        raise spice.SimulationError("ODT run printed no impedance")
    return figures["zodt"]


def run_pulse(ctx, name, odt_code):
    """Pad pulse on the uniform grid from the bit's start."""
    span = math.ceil((channel.delay(name) + PULSE_SPAN[name]) / PULSE_GRID) * PULSE_GRID
    tstop = PULSE_START + span + 2 * PULSE_STEP[name]
    workdir = Path(ctx.workdir) / ("pulse_" + name)
    deck = pulse_deck(ctx, name, odt_code, tstop)
    run_deck(deck, workdir, "pulse", tstop)
    wave = spice.read_wrdata(workdir / "pulse.txt")
    return resample_pulse(wave["time"], wave["v(dq)"], PULSE_START, span, PULSE_GRID)


def resample_pulse(t, v, start, span, grid):
    """v less its value at t = 0, on a uniform grid from start for span."""
    t, v = check_waveform(t, v)
    start, span, grid = (check_number(x, name) for x, name in
                         ((start, "start"), (span, "span"), (grid, "grid")))
    if grid <= 0 or span <= grid:
        raise ValueError("grid %g s over span %g s" % (grid, span))
    if start < t[0] or start + span > t[-1] * (1 + 1e-9):
        raise ValueError("pulse window %g s to %g s lies outside the run"
                         % (start, start + span))
    points = numpy.arange(int(math.floor(span / grid + 1e-6)) + 1) * grid
    values = numpy.interp(start + points, t, v) - v[0]
    return points, values


def cursors(t, v, ui, before=1, after=8):
    """Peak time of a pulse and its samples at the peak + k UI, k from
    -before to after."""
    t, v = check_waveform(t, v)
    ui = check_number(ui, "ui")
    peak = int(numpy.argmax(v))
    if v[peak] <= 0:
        raise ValueError("pulse has no positive peak")
    if peak == 0 or peak == v.size - 1:
        raise ValueError("pulse peak at the edge of its window")
    # parabola through the three points at the peak
    a, b, c = v[peak - 1], v[peak], v[peak + 1]
    shift = 0.5 * (a - c) / (a - 2 * b + c) if a - 2 * b + c != 0 else 0.0
    t_peak = t[peak] + shift * (t[peak + 1] - t[peak])
    times = t_peak + ui * numpy.arange(-before, after + 1)
    if times[0] < t[0] or times[-1] > t[-1]:
        raise ValueError("cursors run outside the pulse's window")
    return float(t_peak), numpy.interp(times, t, v)


# ----------------------------------------------------------------------------
# Delay and single pole
# ----------------------------------------------------------------------------
def pole_response(t, u, delay, tau):
    """u delayed by delay and passed through one pole of time constant tau,
    on a uniform grid t, starting settled at u[0]."""
    h = t[1] - t[0]
    shifted = numpy.interp(t - delay, t, u, left=u[0], right=u[-1])
    a = math.exp(-h / tau)
    ratio = tau / h
    b0 = 1 - ratio + a * ratio
    b1 = ratio - a - a * ratio
    state = signal.lfiltic([b0, b1], [1, -a], [shifted[0]], [shifted[0]])
    out, _ = signal.lfilter([b0, b1], [1, -a], shifted, zi=state)
    return out


def normalised(t, v, name):
    start, end = v[0], v[-1]
    if abs(end - start) < 1e-9 * max(1.0, abs(start)):
        raise ValueError("%s does not step" % name)
    return (v - start) / (end - start)


def fit_delay_pole(t, u, y, grid=0.1e-12):
    """Delay and time constant that take input u to output y.

    Both waveforms must start and end settled; each is scaled to a unit
    step, so gain and sign drop out. Raises when the output leads the input
    (swapped waveforms) or the fit does not converge.
    """
    t, u, y = check_waveform(t, u, y)
    grid = check_number(grid, "grid")
    fine = numpy.arange(t[0], t[-1], grid)
    u = normalised(fine, numpy.interp(fine, t, u), "input")
    y = normalised(fine, numpy.interp(fine, t, y), "output")
    t_in = fine[numpy.argmax(u >= 0.5)]
    t_out = fine[numpy.argmax(y >= 0.5)]
    rise = fine[numpy.argmax(y >= 0.9)] - fine[numpy.argmax(y >= 0.1)]
    rise_in = fine[numpy.argmax(u >= 0.9)] - fine[numpy.argmax(u >= 0.1)]
    if t_out <= t_in:
        raise ValueError("output crosses half its step %.2f ps before the input: "
                         "swapped waveforms?" % ((t_in - t_out) * 1e12))
    tau = max(math.sqrt(max(rise ** 2 - rise_in ** 2, 0.0)) / 2.2, 2 * grid)
    delay = max(t_out - t_in - tau * math.log(2), 0.0)
    span = fine[-1] - fine[0]

    # fitted in ps, so that the solver's steps are of order one
    def error(x):
        return pole_response(fine, u, x[0] * 1e-12, x[1] * 1e-12) - y

    # a causal pole: the fit stops at zero delay where the output starts with
    # the input, as the wide summer pair's gate-drain coupling makes it do
    result = optimize.least_squares(error, [delay * 1e12, tau * 1e12],
                                    bounds=([0.0, grid / 1e-12],
                                            [span / 2e-12, span / 1e-12]))
    if not result.success:
        raise ValueError("delay and pole fit failed: %s" % result.message)
    delay, tau = (float(x) * 1e-12 for x in result.x)
    rms = float(numpy.sqrt(numpy.mean(result.fun ** 2)))
    return delay, tau, rms


# ----------------------------------------------------------------------------
# Slice decks
# ----------------------------------------------------------------------------
SLICER_STATE = {"op": 0, "on": 0}


def run_dc(ctx):
    """The summer and DAC swept at every tap code and both previous-bit
    states (trip_bank), by (code, state), state 1 being a previous 1."""
    names = ["%s%d" % (side, code) for code in range(TAP_CODES) for side in ("lo", "hi")]
    lines = ["characterise: summer trip points", ctx.includes(levels=["dfe_bench"]).rstrip(),
             "vdd vdd 0 {vdd}", "vpad pad 0 %g" % VREF, "rpad pad in %g" % PAD_OHMS,
             "xtrip in vdd 0 trip_bank",
             ".option rshunt=1e9 klu"]
    control = spice.WRDATA_SETTINGS + [
        "save pad " + " ".join("xtrip.p_%s xtrip.n_%s" % (name, name) for name in names),
        "dc vpad %g %g %g" % SWEEP]
    control += ["let vd_%s = v(xtrip.p_%s) - v(xtrip.n_%s)" % ((name,) * 3) for name in names]
    control += ["wrdata dc.txt " + " ".join("vd_" + name for name in names)]
    deck = "\n".join(lines + [".control"] + control + [".endc", ".end"]) + "\n"
    workdir = Path(ctx.workdir) / "slice"
    spice.run(deck, workdir, "dc")
    data = spice.read_wrdata(workdir / "dc.txt")
    if "v-sweep" not in data:
        raise spice.SimulationError("dc.txt holds no sweep")
    table = {}
    for code in range(TAP_CODES):
        for state, side in enumerate(("lo", "hi")):
            vd = data["vd_%s%d" % (side, code)]
            trip, gain = trip_point(data["v-sweep"], vd)
            table[code, state] = dict(trip=trip, gain=gain, sweep=data["v-sweep"], vd=vd)
    return table


def slice_state(vdd, instance=""):
    """Held decisions 0 on both slicers, both in their reset phase."""
    lines = [".ic " + " ".join("v(%s%s)=%g" % (instance, node, level)
                               for node, level in (("qa", 0), ("qa_b", vdd),
                                                   ("qb", 0), ("qb_b", vdd)))]
    for side in ("a", "b"):
        lines.append(".ic " + " ".join("v(%sxpair.xslc_%s.%s)=%g"
                                       % (instance, side, node, level * vdd)
                                       for node, level in SLICER_STATE.items()))
    return lines


def clock_lines(side, events, vdd):
    """A bench clock through 100 ohm and a transistor driver to clk_<side>."""
    return ["vclk_%s clk_%s_src 0 %s" % (side, side, pwl(events, 0.0, CLOCK_EDGE)),
            "rclk_%s clk_%s_src clk_%s_in %g" % (side, side, side, CLOCK_OHMS),
            "xclk_%s clk_%s_in clk_%s vdd 0 bench_clock_driver" % (side, side, side)]


def slice_deck(ctx, title, pad_low, pad_high, step_time, clock_time, tstop, probes, data):
    """dfe_pair as the resolve bench drives it, with one pad step and at most
    one rising edge on clk_a; clk_b stays low, so slice B holds a 0."""
    vdd = ctx.params["vdd"]
    pad = [(0.0, pad_low), (step_time - PAD_RAMP / 2, pad_low),
           (step_time + PAD_RAMP / 2, pad_high)]
    lines = ["characterise: %s" % title,
             ctx.includes(levels=["dfe_pair", "dfe_bench"]).rstrip(),
             "vdd vdd 0 %g" % vdd,
             "vvref vref_src 0 %g" % VREF,
             "rvref vref_src vref %g" % VREF_OHMS,
             "vpad pad_src 0 pwl(%s)" % " ".join("%.6e %.6g" % p for p in pad),
             "rpad pad_src in %g" % PAD_OHMS,
             "cpad in 0 {%s}" % PAD_CAP]
    lines += bias_sinks({node: BIAS[node] for node in ("ibias_a", "ibias_b", "iref_a", "iref_b")})
    lines += code("code", SLICE_CODE, 5, vdd, TAP_CODE_OHMS)
    lines += clock_lines("a", [] if clock_time is None else [(clock_time, vdd)], vdd)
    lines += clock_lines("b", [], vdd)
    lines += ["xpair in vref clk_a clk_b code0 code1 code2 code3 code4 ibias_a ibias_b"
              " iref_a iref_b qa qa_b qb qb_b vdd 0 dfe_pair"]
    lines += ["xdes_%s %s vdd 0 bench_deserialiser_input" % (q, q)
              for q in ("qa", "qa_b", "qb", "qb_b")]
    lines += slice_state(vdd) + [OPERATING_POINT]
    control = transient(SLICE_STEP, tstop, data, probes)
    return finish(lines, control)


def trip_levels(table, code=SLICE_CODE, state=0):
    trip = table[code, state]["trip"]
    return trip - STEP_SWING, trip + STEP_SWING


def run_summer_step(ctx, table):
    """Pad step across the trip point into a slice whose clocks are parked."""
    low, high = trip_levels(table)
    deck = slice_deck(ctx, "summer step", low, high, STEP_TIME, None, STEP_STOP,
                      ["v(in)", "v(xpair.sum_a_p)", "v(xpair.sum_a_n)"], "step.txt")
    wave = simulate(deck, Path(ctx.workdir) / "slice", "step", STEP_STOP)
    t = wave["time"]
    vd = wave["v(xpair.sum_a_p)"] - wave["v(xpair.sum_a_n)"]
    delay, tau, rms = fit_delay_pole(t, wave["v(in)"], vd)
    swing = vd[-1] - vd[0]
    crossing = first_crossing(t, vd, 0.5 * (vd[0] + vd[-1]), swing > 0)
    return {"delay": delay, "tau": tau, "rms": rms, "swing": swing,
            "crossing": crossing - STEP_TIME}


def first_crossing(t, v, level, rising, after=None):
    times = crossings(t, v, level, rising)
    if after is not None:
        times = times[times >= after]
    if times.size == 0:
        raise ValueError("no %s crossing of %g" % ("rising" if rising else "falling", level))
    return float(times[0])


# ----------------------------------------------------------------------------
# Slicer sampling instant
# ----------------------------------------------------------------------------
def bisect(decide, early, late, count):
    """The boundary between True (at early) and False (at late) after count
    halvings; decide(x) runs one case. Raises if the ends do not differ."""
    early, late = check_number(early, "early"), check_number(late, "late")
    if not early < late:
        raise ValueError("bracket %g to %g is empty" % (early, late))
    if not decide(early):
        raise ValueError("no True at the early end %g" % early)
    if decide(late):
        raise ValueError("True at the late end %g" % late)
    for _ in range(int(count)):
        middle = 0.5 * (early + late)
        if decide(middle):
            early = middle
        else:
            late = middle
    return 0.5 * (early + late)


def run_instant(ctx, table, step):
    """Clock-pin edge to the instant at which slicer A samples summer A.

    A step of the summer output that crosses zero before that instant is
    decided as 1, one after it as 0. The step's zero crossing lies a fixed
    time after the pad step (from the parked-clock step run).
    """
    vdd = ctx.params["vdd"]
    low, high = trip_levels(table)
    tstop = CLOCK_TIME + DECIDE_TIME
    workdir = Path(ctx.workdir) / "slice"
    edges = []

    def search(bracket, halvings):
        runs = [0]

        def decide(offset):
            runs[0] += 1
            name = "instant_%d" % (len(edges) + 1)
            deck = slice_deck(ctx, "slicer instant, step %+.2f ps" % (offset * 1e12),
                              low, high, CLOCK_TIME + offset, CLOCK_TIME, tstop,
                              ["v(clk_a)", "v(qa)", "v(qa_b)"], name + ".txt")
            wave = simulate(deck, workdir, name, tstop)
            edges.append(first_crossing(wave["time"], wave["v(clk_a)"], vdd / 2, True))
            q, qb = wave["v(qa)"][-1], wave["v(qa_b)"][-1]
            if runs[0] <= 2 and abs(q - qb) < vdd / 2:
                raise ValueError("slicer A undecided %.0f ps after its edge at %+.0f ps"
                                 % (DECIDE_TIME * 1e12, offset * 1e12))
            return q > qb

        return bisect(decide, bracket[0], bracket[1], halvings)

    # near the boundary the decision may still be small at the end of the
    # run; its sign is taken, because the error stays within the resolution.
    # NARROW gives the same points as BRACKET, and BRACKET is searched
    # whole when the flip lies outside NARROW.
    try:
        flip = search(NARROW, BISECTIONS - 2)
    except ValueError:
        try:
            flip = search(BRACKET, BISECTIONS)
        except ValueError as error:
            raise spice.SimulationError("slicer instant: %s" % error) from None
    clock = float(numpy.mean(edges))
    if numpy.ptp(edges) > 0.05e-12:
        raise spice.SimulationError("clk_a edge moved by %.3f ps between runs"
                                    % (numpy.ptp(edges) * 1e12))
    instant = CLOCK_TIME + flip + step["crossing"] - clock
    return {"instant": instant, "runs": len(edges),
            "resolution": (BRACKET[1] - BRACKET[0]) / 2 ** (BISECTIONS + 1)}


# ----------------------------------------------------------------------------
# Loop delay
# ----------------------------------------------------------------------------
def switching_middle(t, v, start, stop):
    """First time after start at which v crosses halfway between its values
    at start and stop."""
    t, v = check_waveform(t, v)
    start, stop = check_number(start, "start"), check_number(stop, "stop")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError("window %g s to %g s lies outside the waveform" % (start, stop))
    before, after = numpy.interp([start, stop], t, v)
    if abs(after - before) < 1e-12:
        raise ValueError("no switching between %g s and %g s" % (start, stop))
    return first_crossing(t, v, 0.5 * (before + after), after > before, after=start)


def run_loop(ctx, table):
    """Slice A's clock-pin edge to the middle of slice B's tap switching,
    for a rising and a falling decision, in the resolve bench's loop case."""
    vdd = ctx.params["vdd"]
    low, high = (table[SLICE_CODE, state]["trip"] for state in (0, 1))
    if not low < high:
        raise spice.SimulationError("code %d: trip with a previous 1 (%.1f mV) is not above"
                                    " the one with a previous 0 (%.1f mV)"
                                    % (SLICE_CODE, high * 1e3, low * 1e3))
    edges = [LOOP_EDGE + 2 * k * UI for k in range(4)]
    tstop = edges[-1] + 2 * UI
    taps = ["@n.xcase.xpair.xsum_b.%s[ids]" % device for device in ("n5", "n6")]
    lines = ["characterise: loop delay",
             ctx.includes(levels=["dfe_pair", "dfe_bench"]).rstrip(),
             "vdd vdd 0 {vdd}",
             "xcase vdd loop_case code=%d lo=%.6g hi=%.6g lead=%g"
             % (SLICE_CODE, low, high, resolve.duty_cycle_error(ctx.corner))]
    lines += slice_state(vdd, "xcase.") + [OPERATING_POINT]
    name = "tran_%d" % SLICE_CODE
    wave = simulate(finish(lines, transient(SLICE_STEP, tstop, name + ".txt",
                                            ["v(xcase.clk_a)"] + taps)),
                    Path(ctx.workdir) / "slice", name, tstop)
    t, tap = wave["time"], wave[taps[0].lower()] - wave[taps[1].lower()]
    delays = {}
    for k, case in ((1, "rise"), (2, "fall")):
        clock = first_crossing(t, wave["v(xcase.clk_a)"], vdd / 2, True, after=edges[k] - UI / 2)
        delays[case] = switching_middle(t, tap, clock, clock + 1.4 * UI) - clock
    return {"delays": delays}


# ----------------------------------------------------------------------------
# Strobe delay
# ----------------------------------------------------------------------------
def strobe_schedule(arrival, codes=PROBE_CODES):
    """Event times of the settled strobe run from the board's DQS arrival
    (the pad crossing less its DRAM edge).

    Both DRAM strobe pins start at VDDQ/2, the toggling average, so the
    channel's long tail adds no offset that the pads would take tens of
    periods to lose. rd_gate opens as the DRAM starts to toggle; dqs_rx may
    chatter on the idle pads, but the clock tree is held in reset until
    rx_rst falls in the middle of the second low half-period at the pads.
    The first edge passed is then the third dqs_t rising edge (origin).

    Code 0 runs for STROBE_LEAD after that edge reaches the pads, because
    the strobe path takes about ten periods to settle at ss_hot. Then every
    later code and code 0 once more hold for HOLD_CYCLES periods each; the
    run reads code 0 on its second turn.
    """
    arrival = check_number(arrival, "arrival")
    if not 0 < arrival < 100 * TCK:
        raise ValueError("DQS arrival %g s is out of range" % arrival)
    codes = list(codes)
    if not codes or codes[0] != 0:
        raise ValueError("probe codes must start at 0: %s" % codes)
    origin = STROBE_START + 2 * TCK
    first = origin + arrival + STROBE_LEAD
    order = [0] + codes[1:] + [0]
    changes = [0.0] + [first + HOLD_CYCLES * TCK * k for k in range(len(order) - 1)]
    return {"preamble": "mid", "toggle": STROBE_START, "gate": STROBE_START,
            "release": STROBE_START + arrival + TCK + 1.5 * UI, "origin": origin,
            "arrival": arrival, "changes": changes, "codes": order,
            "stop": changes[-1] + (HOLD_CYCLES + 0.5) * TCK}


def first_edge_schedule(flight, arrival):
    """Event times of the lane's own read start at code 0: static preamble
    from t = 0, toggling from STROBE_START, rd_gate open two periods before
    the first toggling edge reaches the AP pads, and rx_rst low one period
    before the edge at T_TOGGLE does, which is the origin of the frame."""
    return {"preamble": "static", "toggle": STROBE_START,
            "gate": STROBE_START + flight - 2 * TCK,
            "release": T_TOGGLE + flight - TCK, "origin": T_TOGGLE, "arrival": arrival,
            "changes": [0.0], "codes": [0], "stop": T_TOGGLE + arrival + FIRST_EDGE_WAIT}


def harmonics(count=HARMONICS):
    """Odd-harmonic amplitudes of a +-1 square wave of period TCK whose
    edges are DRAM_EDGE linear ramps centred on t = 0."""
    return [(n, 4 / (n * math.pi) * float(numpy.sinc(n * DRAM_EDGE / TCK)))
            for n in range(1, 2 * count, 2)]


def strobe_source(pin, sign, vddq, toggle, cycles, static):
    """One DRAM strobe pin toggling every UI from toggle.

    With static set it is the lane's own source, a PWL from the static
    preamble (dqs_t low, dqs_c high). Otherwise it is VDDQ/2 plus sign
    times VDDQ/2 of a square wave's harmonics, from VDDQ/2 at toggle: a PWL
    source cuts the time step at every corner of its edges, and sine
    sources cut none.
    """
    node = "dram_src_%s" % pin
    if static:
        high, low = (vddq, 0.0) if sign > 0 else (0.0, vddq)
        events = []
        for cycle in range(cycles):
            events += [(toggle + cycle * TCK, high), (toggle + cycle * TCK + UI, low)]
        return ["vdram_%s %s 0 %s" % (pin, node, pwl(events, low, DRAM_EDGE))]
    if toggle <= 0:
        raise ValueError("strobe series starts at %g s, too soon" % toggle)
    lines, outer = [], "0"
    for k, (n, amplitude) in enumerate(harmonics()):
        inner = node if k == HARMONICS - 1 else "%s_h%d" % (node, n)
        lines.append("vdram_%s_h%d %s %s sin(%.6g %.6g %.6g %.6e 0 0)"
                     % (pin, n, inner, outer, vddq / 2 if k == 0 else 0.0,
                        sign * vddq / 2 * amplitude, n / TCK, toggle))
        outer = inner
    return lines


def clock_tree_cut(ctx, kept=TREE_OUTPUTS):
    """clk_tree's ports and the lines that drive the ports in kept, with
    their loads (netlist.driving_cut over the leaf cells' output pins)."""
    cells = netlist.parse(Path(ctx.netlist).read_text())
    ports, lines = netlist.parse((spice.LEVELS / "clk_tree.sp").read_text())["clk_tree"]

    def pins(line):
        cell = netlist.subcircuit_call(line)
        if cell not in cells:
            raise spice.SimulationError("clk_tree calls %s, which is not a leaf cell" % cell)
        wired = dict(zip((port.lower() for port in cells[cell][0]),
                         (net.lower() for net in netlist.element_nodes(line))))
        outputs = [] if cell in LOAD_CELLS else netlist.schematic_outputs(
            CELL_DIR / (cell + ".sch"))
        driven = {wired[pin] for pin in outputs}
        return driven, set(wired.values()) - driven

    return ports, netlist.driving_cut(ports, lines, pins, kept)


def sampling_tree(ctx):
    """clk_tree cut to what drives clk and clkb and their loads, written
    to the strobe run folder; returns its path.

    The word clock divider and word_valid go, because the strobe runs read
    clk_a and clk_b alone. The divider's clock inverter on gclk and the
    eight clkb dummies stay, so clk and clkb keep their balance. The
    divider's clock pins are lumped on dclk, because without them its
    inverter loaded gclk less and every clock edge came 0.1 ps later.
    """
    ports, body = clock_tree_cut(ctx)
    net, load = DIVIDER_PINS
    if not any(net in netlist.element_nodes(line) for line in body):
        raise spice.SimulationError("the cut clk_tree has no net %s for the divider's pins" % net)
    body.append("cdivider_pins %s vss {%s*cscale}" % (net, load))
    folder = Path(ctx.workdir) / "strobe"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "clk_tree_sampling.sp"
    path.write_text("\n".join([".subckt clk_tree " + " ".join(ports)] + body
                              + [".ends clk_tree"]) + "\n")
    return path


def strobe_deck(ctx, vbias, odt_code, schedule, data="strobe.txt", stop_when=None):
    """DQS from the bench DRAM through the board channel, the pads with
    their ODT, the strobe path and the byte's clock load, as the lane
    wires them; the code steps at each change of the schedule."""
    vdd, vddq = ctx.params["vdd"], ctx.params["vddq"]
    tstop, codes = schedule["stop"], schedule["codes"]
    cycles = int(math.ceil((tstop - schedule["toggle"]) / TCK)) + 1
    lines = ["characterise: strobe delay at codes %s" % " ".join(map(str, codes)),
             ctx.includes(["slave_delay", "quad_interp", "strobe_path",
                           "dq_drv", "dqs_odt", "bit_clock_load"]).rstrip(),
             ".include %s" % sampling_tree(ctx),
             ".include %s" % (CHANNEL_DIR / "board.sp"),
             "vvdd vdd 0 {vdd}", "vvddq vddq 0 {vddq}"]
    lines += static("vbias", vbias)
    lines += ["", "* bench DRAM, board channels, pads and termination"]
    for pin, sign in (("dqs_t", 1.0), ("dqs_c", -1.0)):
        lines += strobe_source(pin, sign, vddq, schedule["toggle"], cycles,
                               schedule["preamble"] == "static")
        lines += ["rdram_%s dram_src_%s dram_%s %g" % (pin, pin, pin, DRAM_OHMS),
                  "cdram_%s dram_%s 0 %g" % (pin, pin, DRAM_PAD),
                  "xch_%s dram_%s %s board_channel" % (pin, pin, pin),
                  "cpad_%s %s 0 {%s}" % (pin, pin, PAD_CAP),
                  "xodt_%s odt0 odt1 odt2 odt3 odt4 odt_en %s vddq vdd 0 dqs_odt" % (pin, pin)]
    lines += odt_sources(odt_code, vdd)

    lines += ["", "* gate, release and strobe lines"]
    for node, start, events in (("rd_gate", 0.0, [(schedule["gate"], vdd)]),
                                ("rx_rst", vdd, [(schedule["release"], 0.0)])):
        lines += ["v%s %s_src 0 %s" % (node, node, pwl(events, start, CONTROL_EDGE)),
                  "r%s %s_src %s %g" % (node, node, node, SOURCE_OHMS)]
    levels = [strobe_lines.levels(code) for code in codes]
    for port in strobe_lines.PORTS:
        events = [(time, vdd * level[port]) for time, level in
                  zip(schedule["changes"][1:], levels[1:])]
        lines += ["v%s %s_src 0 %s" % (port, port, pwl(events, vdd * levels[0][port],
                                                       CONTROL_EDGE)),
                  "r%s %s_src %s %g" % (port, port, port, strobe_lines.DRIVE_OHMS)]
    for port, level in trim_lines.levels(0).items():
        lines += static(port, vdd * level, strobe_lines.DRIVE_OHMS)

    lines += ["", "* strobe path, this bit's clocks and slicers, seven other bits",
              "xstrobe dqs_t dqs_c rd_gate vbias %s %s rx_rst clk clkb rd_clk word_valid"
              " vdd 0 strobe_path" % (" ".join(strobe_lines.PORTS), " ".join(trim_lines.PORTS)),
              "xclkbuf clk clkb clk_a clk_b vdd 0 clk_buf",
              "xdcb clk dclk_b vdd 0 inv4",
              "xdca dclk_b dclk_a vdd 0 inv4"]
    lines += ["c%s %s 0 {%s*cscale}" % (node, node, value) for node, value in DFF_PINS.items()]
    lines += static("in_p", SLICER_INPUT[0], SLICER_OHMS) + static("in_n", SLICER_INPUT[1], SLICER_OHMS)
    lines += ["xslc_a in_p in_n clk_a qa qa_b vdd 0 slicer",
              "xslc_b in_p in_n clk_b qb qb_b vdd 0 slicer"]
    lines += ["xload%d clk clkb rd_clk vdd 0 bit_clock_load" % k for k in range(1, 8)]

    # every storage node at its reset state, as in the lane
    lines += [""] + held_state(ctx, "\n".join(lines + [".end"]) + "\n", vdd)
    lines += [OPERATING_POINT]
    return finish(lines, transient(STROBE_STEP, tstop, data, ["v(clk_a)", "v(clk_b)"],
                                   stop_when))


def read_edges(edges, changes, stop):
    """The last two edges before each code's end (the next change, or stop),
    from codes that hold three edges or more."""
    edges = numpy.sort(numpy.asarray(edges, dtype=float))
    ends = list(changes[1:]) + [stop]
    reads = []
    for number, (start, end) in enumerate(zip(changes, ends)):
        inside = edges[(edges > start) & (edges < end)]
        if inside.size < 3:
            raise ValueError("code %d holds %d clock edges" % (number, inside.size))
        reads.append((float(inside[-2]), float(inside[-1])))
    return reads


def check_periods(edges, tolerance=60e-12):
    """Raises on a missing or extra clock edge: every period within
    tolerance of TCK (a code step moves an edge by 35 ps at most)."""
    periods = numpy.diff(numpy.sort(numpy.asarray(edges, dtype=float)))
    bad = numpy.nonzero(numpy.abs(periods - TCK) > tolerance)[0]
    if bad.size:
        raise ValueError("clock period of %.1f ps after edge %d"
                         % (periods[bad[0]] * 1e12, bad[0]))


def absolute(phase, near):
    """The delay congruent to phase modulo TCK nearest to near."""
    return phase + TCK * round((near - phase) / TCK)


def strobe_delays(first_delay, reads, codes, origin):
    """Absolute delays at the probe codes from the first clock edge's delay
    and the settled reads.

    first_delay fixes the whole periods of code 0; every later code keeps
    within half a period of code 0 plus its share of a period.
    """
    codes = list(codes)
    if not codes or codes[0] != 0 or sorted(codes) != codes or len(set(codes)) != len(codes):
        raise ValueError("probe codes must rise from 0: %s" % codes)
    if len(reads) != len(codes):
        raise ValueError("%d reads for %d codes" % (len(reads), len(codes)))
    first_delay, origin = check_number(first_delay, "first_delay"), check_number(origin, "origin")
    if first_delay <= 0:
        raise ValueError("first clock edge before its strobe edge")
    delays = []
    for code, (_, edge) in zip(codes, reads):
        phase = (edge - origin) % TCK
        near = first_delay if code == 0 else delays[0] + code * TCK / STROBE_CODES
        delays.append(absolute(phase, near))
    if abs(first_delay - delays[0]) > TCK / 4:
        raise ValueError("first clock edge %.1f ps away from the settled code-0 delay"
                         % ((first_delay - delays[0]) * 1e12))
    return delays


def duty_errors(reads, rises_b):
    """clk_b rising less clk_a rising less 1 UI, from the clk_b edge before
    each read, which saw the same code."""
    rises_b = numpy.sort(numpy.asarray(rises_b, dtype=float))
    errors = []
    for _, edge in reads:
        before = rises_b[(rises_b < edge) & (rises_b > edge - TCK)]
        if before.size != 1:
            raise ValueError("%d clk_b edges in the period before %g s" % (before.size, edge))
        errors.append(float(before[0] + TCK - edge - UI))
    return errors


def clock_run(ctx, vbias, odt_code, schedule, name):
    """One strobe run; the rising edges of clk_a and clk_b, each edge
    checked to come after its strobe edge reached the pads and none missing."""
    vdd = ctx.params["vdd"]
    wave = simulate(strobe_deck(ctx, vbias, odt_code, schedule, name + ".txt"),
                    Path(ctx.workdir) / "strobe", name, schedule["stop"])
    t = wave["time"]
    rises = [crossings(t, wave[probe], vdd / 2, True) for probe in ("v(clk_a)", "v(clk_b)")]
    if min(edges.size for edges in rises) < 2:
        raise spice.SimulationError("%s: %d clk_a and %d clk_b edges"
                                    % (name, rises[0].size, rises[1].size))
    if rises[0][0] < schedule["origin"] + schedule["arrival"]:
        raise spice.SimulationError("%s: clk_a edge %.1f ps before the first strobe edge"
                                    " passed reached the pads" % (name, (
                                        schedule["origin"] + schedule["arrival"]
                                        - rises[0][0]) * 1e12))
    for edges in rises:
        check_periods(edges)
    return rises


def first_edge(ctx, vbias, odt_code, schedule):
    """Delay of the first whole clk_a edge of the lane's read start from the
    first toggling dqs_t edge at the DRAM, and the runts before it. The run
    ends when clk_a first passes 80% of VDD."""
    vdd = ctx.params["vdd"]
    workdir = Path(ctx.workdir) / "strobe"
    deck = strobe_deck(ctx, vbias, odt_code, schedule, "first_edge.txt",
                       stop_when="v(clk_a) > %g" % (0.8 * vdd))
    figures = run_deck(deck, workdir, "first_edge", None)
    if "t_end" not in figures or figures["t_end"] > schedule["stop"] - 1e-12:
        raise spice.SimulationError("no clk_a edge within %.1f ns of the first strobe edge"
                                    " at the pads" % (FIRST_EDGE_WAIT * 1e9))
    wave = spice.read_wrdata(workdir / "first_edge.txt")
    rises = crossings(wave["time"], wave["v(clk_a)"], vdd / 2, True)
    # the strobe toggles before the release, so the first edge passed may
    # come from a DRAM edge ahead of the origin, but never before rx_rst falls
    if rises.size == 0 or rises[0] < schedule["release"]:
        raise spice.SimulationError("lane start: clk_a rose before rx_rst fell")
    return float(rises[-1]) - schedule["origin"], rises.size - 1


def run_strobe(ctx, vbias, odt_code, arrival):
    """Settled delays and duty-cycle errors at the probe codes, with whole
    periods from the first edge of the lane's own read start."""
    first, runts = first_edge(ctx, vbias, odt_code,
                              first_edge_schedule(channel.delay("board"), arrival))
    schedule = strobe_schedule(arrival)
    rises_a, rises_b = clock_run(ctx, vbias, odt_code, schedule, "strobe")
    # the lead at code 0 is left out, and code 0's second turn goes first
    reads = read_edges(rises_a, schedule["changes"], schedule["stop"])[1:]
    reads = reads[-1:] + reads[:-1]
    delays = strobe_delays(first, reads, PROBE_CODES, schedule["origin"])
    return {"delays": delays, "duty": duty_errors(reads, rises_b),
            "settle": [edge - previous - TCK for previous, edge in reads],
            "first_late": first - delays[0], "runts": runts,
            "lost": int(round((first - (rises_a[0] - schedule["origin"])) / TCK))}


def departure(codes, delays):
    """Largest distance of each inner probe from the line through its two
    neighbours, a bound on interpolating over twice the probe spacing."""
    knots = list(codes) + [STROBE_CODES]
    values = list(delays) + [delays[0] + TCK]
    worst = 0.0
    for k in range(1, len(knots) - 1):
        line = numpy.interp(knots[k], [knots[k - 1], knots[k + 1]], [values[k - 1], values[k + 1]])
        worst = max(worst, abs(values[k] - line))
    return worst


def strobe_arrival(t, pulse):
    """Rising zero crossing of dqs_t less dqs_c at the AP pads, toggling
    without end, built from one channel's pad pulse and taken less its dqs_t
    edge at the DRAM."""
    t, pulse = check_waveform(t, pulse)
    if pulse.max() <= 0:
        raise ValueError("pulse has no positive peak")
    grid = t[1] - t[0]
    rise = t[numpy.argmax(pulse >= 0.1 * pulse.max())]
    times = numpy.arange(rise - UI / 2, rise + UI, min(grid, 0.05e-12))
    reach = int(math.ceil((t[-1] - t[0]) / UI)) + 2
    difference = numpy.zeros_like(times)
    for k in range(-reach, reach + 1):
        sign = -1.0 if k % 2 else 1.0
        difference += sign * numpy.interp(times - k * UI, t, pulse, left=0.0, right=0.0)
    return first_crossing(times, difference, 0.0, True)


# ----------------------------------------------------------------------------
# All blocks
# ----------------------------------------------------------------------------
def strobe_side(ctx, odt_code, arrival):
    vbias, slave = strobe.slave_bias(ctx)
    result = run_strobe(ctx, vbias, odt_code, arrival)
    result.update(vbias=vbias, slave=slave)
    return result


def slice_side(ctx, odt_code, pulses, channels):
    table = run_dc(ctx)
    for name in channels:
        if name not in pulses:
            pulses[name] = run_pulse(ctx, name, odt_code)
    step = run_summer_step(ctx, table)
    instant = run_instant(ctx, table, step)
    loop = run_loop(ctx, table)
    return {"table": table, "pulses": pulses, "odt_ohms": run_odt(ctx, odt_code),
            "step": step, "instant": instant, "loop": loop}


def measure(ctx, odt_code):
    """BlockParams of the 'board' and 'pop' channels at the context's corner."""
    return characterise(ctx, odt_code)[0]


def check_channels(channels):
    """The channels asked for, in CHANNELS order; 'board' must be one."""
    if isinstance(channels, str):
        raise ValueError("channels must be a sequence of names, not %r" % (channels,))
    channels = list(channels)
    unknown = [name for name in channels if name not in CHANNELS]
    if unknown or len(set(channels)) != len(channels):
        raise ValueError("channels %s: each once, from %s" % (channels, ", ".join(CHANNELS)))
    if "board" not in channels:
        raise ValueError("the board channel times the strobe run, so it must be characterised")
    return tuple(name for name in CHANNELS if name in channels)


def characterise(ctx, odt_code, channels=CHANNELS):
    """BlockParams by channel, and the figures behind them by name.

    The board pulse comes first, because the strobe run times its gate from
    the DQS arrival. Then the strobe side (slave bias search, strobe path)
    and the slice side (summer sweep, other pulses, step, sampling instant,
    loop delay) run as two parallel simulator processes. A bench that uses
    the board channel alone passes channels=("board",) and skips the pop
    pulse.
    """
    odt_code = int(odt_code)
    if not 0 < odt_code < 32:
        raise ValueError("ODT code %d is outside 1 to 31" % odt_code)
    channels = check_channels(channels)
    pulses = {"board": run_pulse(ctx, "board", odt_code)}
    arrival = strobe_arrival(*pulses["board"])
    with ThreadPoolExecutor(max_workers=2) as pool:
        strobe_job = pool.submit(strobe_side, ctx, odt_code, arrival)
        slice_job = pool.submit(slice_side, ctx, odt_code, pulses, channels)
        slices, strobes = slice_job.result(), strobe_job.result()
    return assemble(ctx, odt_code, slices, strobes, channels)


def assemble(ctx, odt_code, slices, strobes, channels=CHANNELS):
    table, step = slices["table"], slices["step"]
    loop = slices["loop"]["delays"]
    sweep = numpy.asarray(table[0, 0]["sweep"])
    transfer = [[[round(float(x), 7) for x in table[code, state]["vd"]] for state in (0, 1)]
                for code in range(TAP_CODES)]
    arrival = {name: strobe_arrival(*slices["pulses"][name]) for name in channels}
    ohms = slices["odt_ohms"]
    duty = strobes["duty"]
    common = dict(
        corner=ctx.corner, vdd=ctx.params["vdd"], vddq=ctx.params["vddq"],
        odt_code=odt_code, odt_ohms=ohms,
        sweep_vref=VREF, sweep_v=[round(float(x), 6) for x in sweep],
        transfer=transfer,
        summer_delay=step["delay"], summer_tau=step["tau"],
        slicer_instant=slices["instant"]["instant"],
        loop_delay=float(numpy.mean(list(loop.values()))),
        strobe_codes=list(PROBE_CODES),
        duty_error=float(numpy.mean(duty)))
    params = {}
    for name in channels:
        grid, pulse = slices["pulses"][name]
        shift = arrival[name] - arrival["board"]
        notes = [
            "generated by `%s`; do not edit" % COMMAND.format(corner=ctx.corner),
            "ODT code %d, %.2f ohm at VDDQ/2" % (odt_code, ohms),
            "summer step at tap code %d, previous 0, %.0f mV either side of the trip point:"
            " fit residual %.2f%% rms of the step" % (SLICE_CODE, STEP_SWING * 1e3,
                                                      step["rms"] * 100),
            "slicer instant by %d transients, resolution %.2f ps"
            % (slices["instant"]["runs"], slices["instant"]["resolution"] * 1e12),
            "loop delay %.2f ps for a rising and %.2f ps for a falling decision"
            % (loop["rise"] * 1e12, loop["fall"] * 1e12),
            "strobe delays through the board channel with slave bias %.4f V (%.1f ps),"
            " phase read on the last of %d strobe periods at each code, %g ps maximum step;"
            " whole periods from the lane's read start at code 0, whose first whole clock"
            " edge comes %d strobe period(s) after a settled start's and %.1f ps late"
            % (strobes["vbias"], strobes["slave"] * 1e12, HOLD_CYCLES, STROBE_STEP * 1e12,
               strobes["lost"], strobes["first_late"] * 1e12),
            "duty-cycle error %.2f to %.2f ps over the probe codes"
            % (min(duty) * 1e12, max(duty) * 1e12)]
        if shift:
            notes.append("strobe delays moved by %.2f ps, the DQS arrival of the %s channel"
                         " less the board's, from the pad pulses" % (shift * 1e12, name))
        params[name] = BlockParams(
            pulse_t=[round(float(x), 15) for x in grid],
            pulse_v=[round(float(x), 7) for x in pulse],
            strobe_delays=[d + shift for d in strobes["delays"]],
            notes=notes, **common)
    return params, report(slices, strobes, arrival, channels)


def report(slices, strobes, arrival, channels=CHANNELS):
    """Every figure behind the parameters, by name, in ps, mV and ohm."""
    figures = {}
    table = slices["table"]
    figures["odt_ohms"] = slices["odt_ohms"]
    for name in channels:
        grid, pulse = slices["pulses"][name]
        peak, values = cursors(grid, pulse, UI, before=1, after=8)
        figures["%s_peak_ps" % name] = peak * 1e12
        for k, value in enumerate(values):
            figures["%s_h%s_mv" % (name, "m1" if k == 0 else k - 1)] = value * 1e3
        figures["%s_dc_mv" % name] = float(numpy.sum(pulse)) * PULSE_GRID / UI * 1e3
        figures["%s_dqs_arrival_ps" % name] = arrival[name] * 1e12
    for code in (0, 16, 31):
        for state in (0, 1):
            figures["trip_code%d_state%d_mv" % (code, state)] = table[code, state]["trip"] * 1e3
            figures["gain_code%d_state%d" % (code, state)] = table[code, state]["gain"]
    figures["tap_span_mv"] = (table[31, 1]["trip"] - table[31, 0]["trip"]) * 1e3
    step = slices["step"]
    figures.update(summer_delay_ps=step["delay"] * 1e12, summer_tau_ps=step["tau"] * 1e12,
                   summer_fit_rms_pct=step["rms"] * 100,
                   summer_crossing_ps=step["crossing"] * 1e12,
                   slicer_instant_ps=slices["instant"]["instant"] * 1e12)
    for case, value in slices["loop"]["delays"].items():
        figures["loop_delay_%s_ps" % case] = value * 1e12
    figures["loop_delay_ps"] = float(numpy.mean(list(slices["loop"]["delays"].values()))) * 1e12
    for code, delay in zip(PROBE_CODES, strobes["delays"]):
        figures["strobe_delay_code%d_ps" % code] = delay * 1e12
    figures["duty_error_ps"] = float(numpy.mean(strobes["duty"])) * 1e12
    figures["duty_error_spread_ps"] = float(numpy.ptp(strobes["duty"])) * 1e12
    figures["strobe_settle_max_ps"] = float(numpy.max(numpy.abs(strobes["settle"]))) * 1e12
    figures["strobe_first_late_ps"] = strobes["first_late"] * 1e12
    figures["strobe_first_edges_lost"] = strobes["lost"]
    figures["strobe_first_runts"] = strobes["runts"]
    figures["strobe_departure_2x_ps"] = departure(PROBE_CODES, strobes["delays"]) * 1e12
    figures["vbias_v"] = strobes["vbias"]
    figures["slave_delay_ps"] = strobes["slave"] * 1e12
    return figures


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def nearest_odt(ctx):
    """The ODT code nearest 40 ohm in the write bench's impedance table."""
    import write
    return write.choose_codes(write.impedance_table(ctx))["odt"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="link model parameters of one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--odt", type=int, default=None,
                        help="ODT code (default: nearest 40 ohm at the corner)")
    parser.add_argument("--channels", nargs="+", default=list(CHANNELS), choices=CHANNELS,
                        help="channels to characterise (default: all; board is needed)")
    parser.add_argument("--write", metavar="DIR", default=None,
                        help="save params_<corner>_<channel>.json in DIR")
    args = parser.parse_args(argv)

    ctx = spice.Context("characterise", args.corner)
    odt_code = nearest_odt(ctx) if args.odt is None else args.odt
    params, figures = characterise(ctx, odt_code, args.channels)
    print("corner = %s" % ctx.corner)
    print("odt_code = %d" % odt_code)
    for name in sorted(figures):
        print("%s = %.5g" % (name, figures[name]))
    for name in params:
        print("%s_strobe_delays_ps = %s" % (name, " ".join(
            "%.2f" % (d * 1e12) for d in params[name].strobe_delays)))
    if args.write:
        folder = Path(args.write)
        folder.mkdir(parents=True, exist_ok=True)
        for name, block in params.items():
            block.save(folder / ("params_%s_%s.json" % (ctx.corner, name)))
    own = resource.getrusage(resource.RUSAGE_SELF)
    print("cpu_python_s = %.1f" % (own.ru_utime + own.ru_stime))
    print("cpu_s = %.1f" % spice.cpu_seconds())
    return params


if __name__ == "__main__":
    main()
