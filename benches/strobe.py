#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# strobe.py: strobe path delay table, parking and release
# ----------------------------------------------------------------------------

import argparse
import csv
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from samphire import netlist, spice, strobe                # noqa: E402
from samphire.measure import strobe as measure             # noqa: E402

CELLS = ["dqs_rx", "delay_bias", "delay_cell", "interp_xor", "interp_mux",
         "interp_mix", "inv", "inv4", "nand2", "dlatch", "dffr", "clk_buf"]
LEVELS = ["slave_delay", "quad_interp", "clk_tree", "strobe_path"]

UI             = 1 / 9.6e9
PERIOD         = 2 * UI
CODES          = 256
MID_CODES      = (32, 96, 160, 224)
PARK_CODES     = (0, 32, 64, 96, 128, 160, 192, 224)
PAD_RES        = 40.0
PAD_CAP        = "250f*cscale"
TERMINATION    = "40*rscale"
STROBE_EDGE    = 27e-12
CONTROL_RES    = 100.0
CONTROL_EDGE   = 25e-12
STEP           = 1e-12
RSHUNT         = 1e9

# release case: preamble driven, gate opened, rst released, strobe started
PREAMBLE       = 0.2e-9
GATE_OPEN      = 0.4e-9
RELEASE        = 0.7e-9
TOGGLE         = 1.0e-9
RELEASE_CYCLES = 9

# sweep: code 0 for the first cycles, then each code for a few strobe cycles
SWEEP_PREAMBLE = 0.05e-9
CODE_CYCLES    = 2
SWEEP_START    = 0.5e-9
FIRST_CYCLES   = 5
CODE_SETTLE    = 20e-12
PARK_HOLD      = 0.3e-9


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------
def fet(name, d, g, s, b, model, nfin):
    """One bench transistor with the junction areas of the design notes."""
    return ("%s %s %s %s %s %s l=20n nfin=%d asej=%.4g adej=%.4g psej=%.4g pdej=%.4g"
            % (name, d, g, s, b, model, nfin, nfin * 1.188e-15, nfin * 1.188e-15,
               (nfin * 54 + 88) * 1e-9, (nfin * 54 + 88) * 1e-9))


def loads():
    """Eight bit clock buffers on clk, 32 flip-flop clock pins on clk4."""
    return ["xbuf%d clk clk_a%d clk_b%d vddl 0 clk_buf" % (bit, bit, bit)
            for bit in range(8)] + [
            fet("Nclk4_p", "clk4_load", "clk4", "vddl", "vddl", "pmos_lvt", 64),
            fet("Nclk4_n", "clk4_load", "clk4", "0", "0", "nmos_lvt", 64),
            fet("Nvalid_p", "valid_load", "word_valid", "vddl", "vddl", "pmos_lvt", 2),
            fet("Nvalid_n", "valid_load", "word_valid", "0", "0", "nmos_lvt", 2)]


def pwl(points):
    """PWL text from (time, value) pairs, values as numbers or {expressions}."""
    return "pwl(" + " ".join("%.5e %s" % (t, v if isinstance(v, str) else "%.4g" % v)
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
    """Source voltage of one strobe pad: parked, static preamble, toggling."""
    high, low = ("{vddq}", 0.0) if not complement else (0.0, "{vddq}")
    changes = [(preamble, "{vddq}")] if complement else []
    for cycle in range(cycles):
        rise = start + cycle * PERIOD
        changes += [(rise, high), (rise + PERIOD / 2, low)]
    return steps(changes, 0.0, STROBE_EDGE)


def code_points(schedule, bit):
    """PWL points of one code bit from (time, code) pairs."""
    first = "{vdd}" if (schedule[0][1] >> bit) & 1 else 0.0
    changes = [(time, "{vdd}" if (code >> bit) & 1 else 0.0)
               for time, code in schedule[1:]]
    return steps(changes, first, CONTROL_EDGE)


def deck(ctx, vbias, title, strobe_t, strobe_c, gate, reset, schedule, tstop,
         probes):
    """The strobe path with its pads, controls, loads and one transient."""
    lines = [ctx.includes(LEVELS),
             "vsup   vdd  0 {vdd}",
             "vload  vddl 0 {vdd}",
             "vbias  vbias 0 %.5f" % vbias,
             "",
             "* strobe pads",
             "vdqs_t src_t 0 " + pwl(strobe_t),
             "vdqs_c src_c 0 " + pwl(strobe_c),
             "rsrc_t src_t dqs_t %g" % PAD_RES,
             "rsrc_c src_c dqs_c %g" % PAD_RES,
             "rodt_t dqs_t 0 {%s}" % TERMINATION,
             "rodt_c dqs_c 0 {%s}" % TERMINATION,
             "cpad_t dqs_t 0 {%s}" % PAD_CAP,
             "cpad_c dqs_c 0 {%s}" % PAD_CAP,
             "",
             "* gate, reset and code",
             "vgate  src_gate 0 " + pwl(gate),
             "rgate  src_gate rd_gate %g" % CONTROL_RES,
             "vrst   src_rst 0 " + pwl(reset),
             "rrst   src_rst rst %g" % CONTROL_RES]
    for bit in range(8):
        lines += ["vcode%d src_code%d 0 %s" % (bit, bit, pwl(code_points(schedule, bit))),
                  "rcode%d src_code%d code%d %g" % (bit, bit, bit, CONTROL_RES)]
    lines += ["",
              "xsp dqs_t dqs_c rd_gate vbias code0 code1 code2 code3 code4 code5 "
              "code6 code7 rst clk clk4 word_valid vdd 0 strobe_path",
              "",
              "* next stages"] + loads() + [
              "",
              "",
              "* Gmin stepping fails on the parked receiver and warns, while",
              "* source stepping finds the operating point, so it goes first.",
              ".option rshunt=%g gminsteps=0" % RSHUNT,
              ".end"]
    control = [".control"] + spice.WRDATA_SETTINGS + [
               "tran %g %.5e" % (STEP, tstop),
               "let t_end = time[length(time)-1]",
               "print t_end",
               "wrdata %s.txt %s" % (title, " ".join(probes)),
               ".endc"]

    # wire loads go on the circuit alone, ahead of the control block
    text = netlist.add_wire_loads("strobe bench: %s\n" % title + "\n".join(lines),
                                  top=True).rstrip().splitlines()
    return "\n".join(text[:-1] + control + [text[-1]]) + "\n"
    return text


PROBES = ["v(dqs_t)", "v(dqs_c)", "v(clk)", "v(clk4)", "v(word_valid)",
          "v(xsp.xqi.an)", "v(xsp.xqi.bn)", "i(vsup)"]


def simulate(ctx, vbias, title, tstop, **kwargs):
    """Runs one case and returns its waveforms by probe name."""
    text = deck(ctx, vbias, title, tstop=tstop, probes=PROBES, **kwargs)
    spice.run(text, ctx.workdir, title, tstop=tstop)
    return spice.read_wrdata(ctx.workdir / (title + ".txt"))


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
def release_case(ctx, vbias, code):
    """Static preamble, gate opened, rst released, then the strobe starts."""
    vdd = ctx.params["vdd"]
    tstop = TOGGLE + RELEASE_CYCLES * PERIOD + 0.3e-9
    waves = simulate(
        ctx, vbias, "release_%d" % code, tstop,
        strobe_t=strobe_points(PREAMBLE, TOGGLE, RELEASE_CYCLES + 2, False),
        strobe_c=strobe_points(PREAMBLE, TOGGLE, RELEASE_CYCLES + 2, True),
        gate=steps([(GATE_OPEN, "{vdd}")], 0.0, CONTROL_EDGE),
        reset=steps([(RELEASE, 0.0)], "{vdd}", CONTROL_EDGE),
        schedule=[(0.0, code)])
    t = waves["time"]
    pads = waves["v(dqs_t)"] - waves["v(dqs_c)"]
    reference = measure.crossings(t, pads, 0.0, True)
    reference = reference[reference > TOGGLE - PERIOD / 4]
    rises = measure.crossings(t, waves["v(clk)"], vdd / 2, True)
    falls = measure.crossings(t, waves["v(clk)"], vdd / 2, False)
    if rises.size < 4:
        raise spice.SimulationError("release case %d: %d clk edges" % (code, rises.size))

    # false edges: anything before the first clock edge, runts, missing periods
    first = rises[0]
    false = 0
    for name in ("v(clk)", "v(clk4)", "v(word_valid)"):
        false += measure.count_edges(t, waves[name], vdd / 2, 0.0, first - 1e-12)
        false += measure.count_runts(t, waves[name], vdd, 0.0, t[-1])
    if first < reference[0]:
        false += 1
    intervals = numpy.diff(rises)
    false += int(numpy.count_nonzero(numpy.abs(intervals - PERIOD) > PERIOD / 4))
    for start, stop in zip(rises[:-1], rises[1:]):
        false += abs(numpy.count_nonzero((falls > start) & (falls < stop)) - 1)

    clk4 = measure.crossings(t, waves["v(clk4)"], vdd / 2, True)
    valid = measure.crossings(t, waves["v(word_valid)"], vdd / 2, True)
    if clk4.size < 2 or valid.size != 1:
        raise spice.SimulationError("release case %d: %d clk4 and %d word_valid edges"
                                    % (code, clk4.size, valid.size))
    steady = rises[-5:]
    period_start, period_stop = steady[0], steady[-1]
    window = (t >= period_start) & (t <= period_stop)
    power = (-vdd * numpy.trapezoid(waves["i(vsup)"][window], t[window])
             / (period_stop - period_start))
    phases = measure.code_phases(reference, steady[-1:],
                                 [(steady[-1] - 1e-12, steady[-1] + 1e-12)], PERIOD)
    return {"false": false,
            "first_delay": first - reference[0],
            "phase": float(phases[0]),
            "clk4": clk4 - first,
            "valid": valid - first,
            "dcd": measure.duty_error(steady, falls),
            "edge": interp_edge(waves, period_start, period_stop),
            "power": power}


def interp_edge(waves, start, stop):
    """Shortest 10 to 90% edge at the two mixer inputs over a window."""
    t = waves["time"]
    window = (t >= start) & (t <= stop)
    shortest = []
    for name in ("v(xsp.xqi.an)", "v(xsp.xqi.bn)"):
        v = waves[name]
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
        ctx, vbias, title, tstop,
        strobe_t=[(0.0, 0.0)], strobe_c=[(0.0, 0.0)],
        gate=[(0.0, "{vdd}" if gate_open else 0.0)],
        reset=steps([(0.1e-9, 0.0)], "{vdd}", CONTROL_EDGE),
        schedule=schedule)
    t = waves["time"]
    return sum(measure.count_edges(t, waves[name], vdd / 2, 0.0, t[-1])
               for name in ("v(clk)", "v(clk4)"))


def sweep_case(ctx, vbias, first_delay):
    """Every code in order after a run-in at code 0, each read on its last
    strobe cycle."""
    vdd = ctx.params["vdd"]
    cycles = FIRST_CYCLES + CODE_CYCLES * (CODES - 1)
    estimate = [first_delay + code * PERIOD / CODES for code in range(CODES)]

    # strobe edge whose clock edge is read for each code
    last = [FIRST_CYCLES - 1 + CODE_CYCLES * code for code in range(CODES)]
    schedule = [(0.0, 0)]
    for code in range(1, CODES):
        schedule.append((SWEEP_START + last[code - 1] * PERIOD + estimate[code - 1]
                         + CODE_SETTLE, code))
    # the last codes mix in the next cycle's p0, so the strobe runs two
    # cycles past the last code read, and the run one period past its window
    tstop = SWEEP_START + last[-1] * PERIOD + estimate[-1] + 1.5 * PERIOD
    waves = simulate(
        ctx, vbias, "sweep", tstop,
        strobe_t=strobe_points(SWEEP_PREAMBLE, SWEEP_START, cycles + 2, False),
        strobe_c=strobe_points(SWEEP_PREAMBLE, SWEEP_START, cycles + 2, True),
        gate=steps([(0.1e-9, "{vdd}")], 0.0, CONTROL_EDGE),
        reset=steps([(0.3e-9, 0.0)], "{vdd}", CONTROL_EDGE),
        schedule=schedule)
    t = waves["time"]
    reference = measure.crossings(t, waves["v(dqs_t)"] - waves["v(dqs_c)"], 0.0, True)
    rises = measure.crossings(t, waves["v(clk)"], vdd / 2, True)
    falls = measure.crossings(t, waves["v(clk)"], vdd / 2, False)

    # code 0 is read on the last run-in cycle
    windows = []
    for code in range(CODES):
        centre = SWEEP_START + last[code] * PERIOD + estimate[code]
        windows.append((centre - PERIOD / 2, centre + PERIOD / 2))
    phases = measure.code_phases(reference, rises, windows, PERIOD)

    # the first strobe edge after the preamble anchors the absolute delay
    reference = reference[reference > SWEEP_START - PERIOD / 4]
    start = rises[rises > SWEEP_START][0] - reference[0]
    if not 0 < start < 1.5 * PERIOD:
        raise spice.SimulationError("first clk edge %.1f ps after the first strobe edge"
                                    % (start * 1e12))
    delays = measure.unwrap_delays(phases, PERIOD, start)
    run_in = rises[(rises > SWEEP_START) & (rises < windows[0][1])]
    return delays, measure.duty_error(run_in[-3:], falls)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def run(corner):
    ctx = spice.Context("strobe", corner, cells=CELLS)
    vbias, slave = strobe.slave_bias(ctx)

    releases = {code: release_case(ctx, vbias, code) for code in MID_CODES}
    parked = parked_case(ctx, vbias, gate_open=False)
    parked_open = parked_case(ctx, vbias, gate_open=True)
    first = releases[MID_CODES[0]]["phase"] - MID_CODES[0] * PERIOD / CODES
    delays, dcd_sweep = sweep_case(ctx, vbias, first)
    figures = measure.step_figures(delays, PERIOD)

    with open(ctx.workdir / "delay_table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "delay_ps"])
        for code, delay in enumerate(delays):
            writer.writerow([code, "%.3f" % (delay * 1e12)])

    quadrant0 = releases[MID_CODES[0]]
    return {
        "vbias_v": vbias,
        "slave_delay_ps": slave * 1e12,
        "range_ui": figures["range"] / UI,
        "max_step_ps": figures["max_step"] * 1e12,
        "reversals": figures["reversals"],
        "dcd_ps": max([dcd_sweep] + [r["dcd"] for r in releases.values()]) * 1e12,
        "parked_edges": parked,
        "parked_open_edges": parked_open,
        "false_edges": sum(r["false"] for r in releases.values()),
        "interp_edge_ps": min(r["edge"] for r in releases.values()) * 1e12,
        "insertion_ps": delays[0] * 1e12,
        "clk4_after_clk_ps": quadrant0["clk4"][0] * 1e12,
        "word_valid_after_clk_ps": quadrant0["valid"][0] * 1e12,
        "power_mw": quadrant0["power"] * 1e3,
    }


def main():
    parser = argparse.ArgumentParser(description="strobe path bench")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    figures = run(args.corner)
    figures["cpu_s"] = spice.cpu_seconds()
    for name in sorted(figures):
        print("%s = %.4g" % (name, figures[name]))


if __name__ == "__main__":
    main()
