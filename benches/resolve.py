#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# resolve.py: DFE slice pair resolve, tap span and loop slack
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from samphire import netlist, spice                     # noqa: E402
from samphire.measure import resolve as measure         # noqa: E402

CELLS = ["rx_summer", "tap_dac", "slicer"]
CODES = (0, 16, 31)

UI           = 1 / 9.6e9
PERIOD       = 2 * UI
INPUT        = 0.020
APERTURE     = 3e-12
DUTY_ERROR   = 3e-12
VREF         = 0.125
IBIAS        = 100e-6
IREF         = 52e-6
PAD_CAP      = 250e-15
PAD_RES      = 20.0
VREF_RES     = 100.0
CODE_RES     = 200.0
CLOCK_RES    = 100.0
CLOCK_EDGE   = 20e-12
FIRST_EDGE   = 300e-12
STEP         = 0.5e-12
SWEEP        = (0.03, 0.23, 2e-3)
RSHUNT       = 1e9
BIAS_SHUNT   = 1e6


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------
def fet(name, d, g, s, b, model, nfin):
    """One bench transistor with the junction areas of the design notes."""
    return ("%s %s %s %s %s %s l=20n nfin=%d asej=%.4g adej=%.4g psej=%.4g pdej=%.4g"
            % (name, d, g, s, b, model, nfin, nfin * 1.188e-15, nfin * 1.188e-15,
               (nfin * 54 + 88) * 1e-9, (nfin * 54 + 88) * 1e-9))


def bench_cells():
    """Clock driver and deserialiser input, drawn as transistors."""
    return "\n".join([
        ".subckt bench_clock_driver a y vdd vss",
        fet("N1", "mid", "a", "vdd", "vdd", "pmos_lvt", 2),
        fet("N2", "mid", "a", "vss", "vss", "nmos_lvt", 2),
        fet("N3", "y", "mid", "vdd", "vdd", "pmos_lvt", 4),
        fet("N4", "y", "mid", "vss", "vss", "nmos_lvt", 4),
        ".ends bench_clock_driver",
        "",
        "* dff input stage: pass gate into a 4-fin inverter",
        ".subckt bench_deserialiser_input d vdd vss",
        fet("N1", "x", "vdd", "d", "vss", "nmos_lvt", 2),
        fet("N2", "x", "vss", "d", "vdd", "pmos_lvt", 2),
        fet("N3", "y", "x", "vdd", "vdd", "pmos_lvt", 4),
        fet("N4", "y", "x", "vss", "vss", "nmos_lvt", 4),
        ".ends bench_deserialiser_input",
        ""])


def bias_sink(node, current):
    """Ideal sink with a 1 Mohm shunt (about 0.3 uA).

    The shunt keeps the first Newton steps at the mirror diode from a
    singular matrix, which was met at ss_cold without it.
    """
    return ["I%s %s 0 %g" % (node, node, current),
            "R%s_shunt %s 0 %g" % (node, node, BIAS_SHUNT)]


def code_sources(code, vdd):
    lines = []
    for bit in range(5):
        level = vdd if (code >> bit) & 1 else 0.0
        lines.append("Vcode%d code%d_src 0 %g" % (bit, bit, level))
        lines.append("Rcode%d code%d_src code%d %g" % (bit, bit, bit, CODE_RES))
    return lines


# ----------------------------------------------------------------------------
# DC deck: trip points, gain, common mode and pin capacitance
# ----------------------------------------------------------------------------
def dc_deck(ctx, codes, pins=True):
    """The summers' DC sweep, and with pins the pad and clock pin loads."""
    vdd = ctx.params["vdd"]
    lines = ["resolve bench: summer trip points", ctx.includes(),
             "Vdd vdd 0 %g" % vdd,
             "Vvref vref_src 0 %g" % VREF,
             "Rvref vref_src vref %g" % VREF_RES,
             "Vpad pad_src 0 dc %g ac 1" % VREF,
             "Rpad pad_src in %g" % PAD_RES,
             "Vhigh high_src 0 %g" % vdd,
             "Rhigh high_src high %g" % CODE_RES,
             "Rlow 0 low %g" % CODE_RES]

    # one summer and DAC per code and tap state, so that no source is
    # altered between sweeps; state 1 is a previous 1 (tap current to out_n)
    names = []
    for code in codes:
        bits = " ".join("high" if (code >> bit) & 1 else "low" for bit in range(5))
        for state, taps in enumerate(("low high", "high low")):
            name = "%d_%d" % (code, state)
            names.append(name)
            lines += bias_sink("ibias" + name, IBIAS) + bias_sink("iref" + name, IREF)
            lines += ["Xsum%s in vref %s itap%s idummy%s out_p%s out_n%s ibias%s vdd 0 rx_summer"
                      % (name, taps, name, name, name, name, name),
                      "Xdac%s %s iref%s itap%s idummy%s vdd 0 tap_dac"
                      % (name, bits, name, name, name)]
    lines += ["",
              "* a 1 nA shunt per node keeps the floating tap node off a singular first step",
              ".option rshunt=%g" % RSHUNT]
    if pins:
        lines += ["* slicer alone for its clock pin charge",
                  "Vslc_in slc_in 0 0.2",
                  "Vclk clk_src 0 pulse(0 %g 20p 20p 20p 80p 200p)" % vdd,
                  "Rclk clk_src clk_meter %g" % CLOCK_RES,
                  "Vclk_meter clk_meter clk 0",
                  "Xslc slc_in slc_in clk q qb vdd 0 slicer"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    if pins:
        lines += ["ac lin 1 1e9 1e9",
                  "let cin = imag((v(pad_src) - v(in)) / %g / v(in)) / (2 * pi * 1e9) / %d"
                  % (PAD_RES, len(names)),
                  "print cin",
                  "tran 0.5p 100p",
                  "meas tran clk_charge integ i(vclk_meter) from=10p to=100p",
                  "print clk_charge"]
    lines.append("dc vpad %g %g %g" % SWEEP)
    for name in names:
        lines += ["let vd%s = v(out_p%s) - v(out_n%s)" % (name, name, name),
                  "let cm%s = (v(out_p%s) + v(out_n%s)) / 2" % (name, name, name)]
    lines.append("wrdata dc.txt " + " ".join("vd%s cm%s" % (n, n) for n in names))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_dc(ctx, codes, pins=True):
    figures = spice.run(dc_deck(ctx, codes, pins), ctx.workdir, "dc")
    data = spice.read_wrdata(Path(ctx.workdir) / "dc.txt")
    sweep = next(iter(data.values()))
    table = {}
    for code in codes:
        for state in (0, 1):
            name = "%d_%d" % (code, state)
            vd, cm = data["vd" + name], data["cm" + name]
            trip, gain = measure.trip_point(sweep, vd)
            table[code, state] = dict(trip=trip, gain=gain, sweep=sweep, vd=vd,
                                      cm=float(numpy.interp(trip, sweep, cm)))
    return figures, table


# ----------------------------------------------------------------------------
# Transient deck: two slices at one tap code
# ----------------------------------------------------------------------------
def levels(table, code):
    """Pad level before each clk_a edge and the decisions it should give."""
    trip = {state: table[code, state]["trip"] for state in (0, 1)}
    low = min(trip.values()) - 2 * INPUT
    pad = [low, trip[0] + INPUT]
    decisions_a, decisions_b = [0, 1], [0]
    decisions_b.append(int(pad[1] > trip[1]))
    pad.append(trip[decisions_b[1]] - INPUT)
    decisions_a.append(0)
    decisions_b.append(int(pad[2] > trip[0]))
    for level, decision in zip(pad, decisions_a):
        margin = abs(level - trip[decision])
        if margin < 0.5 * INPUT:
            raise spice.SimulationError("slicer B margin of %.1f mV at code %d"
                                        % (margin * 1e3, code))
    return pad, decisions_a, decisions_b


def tran_deck(ctx, code, pad):
    vdd = ctx.params["vdd"]
    edges = [FIRST_EDGE + k * PERIOD for k in range(len(pad))]
    points = ["0 %.6g" % pad[0]]
    for k in range(1, len(pad)):
        start = edges[k] - UI / 2 - 10e-12
        points.append("%.6g %.6g" % (start, pad[k - 1]))
        points.append("%.6g %.6g" % (start + 20e-12, pad[k]))
    stop = edges[-1] + PERIOD
    delay = FIRST_EDGE - 25e-12 - CLOCK_EDGE / 2
    high = UI - CLOCK_EDGE
    body = [ctx.includes(levels=["dfe_pair"]), bench_cells(),
            "Vdd vdd 0 %g" % vdd,
            *bias_sink("ibias_a", IBIAS), *bias_sink("ibias_b", IBIAS),
            *bias_sink("iref_a", IREF), *bias_sink("iref_b", IREF),
            "Vvref vref_src 0 %g" % VREF,
            "Rvref vref_src vref %g" % VREF_RES,
            "Vpad pad_src 0 pwl(%s)" % " ".join(points),
            "Rpad pad_src in %g" % PAD_RES,
            "Cpad in 0 {%g*cscale}" % PAD_CAP]
    body += code_sources(code, vdd)
    body += [
        "",
        "* clk_b leads its ideal complement by the 3-sigma duty-cycle error",
        "Vclk_a clk_a_src 0 pulse(0 %g %.6g %g %g %.6g %.6g)"
        % (vdd, delay, CLOCK_EDGE, CLOCK_EDGE, high, PERIOD),
        "Vclk_b clk_b_src 0 pulse(%g 0 %.6g %g %g %.6g %.6g)"
        % (vdd, delay - DUTY_ERROR, CLOCK_EDGE, CLOCK_EDGE, high, PERIOD),
        "Rclk_a clk_a_src clk_a_in %g" % CLOCK_RES,
        "Rclk_b clk_b_src clk_b_in %g" % CLOCK_RES,
        "Xclk_a clk_a_in clk_a vdd 0 bench_clock_driver",
        "Xclk_b clk_b_in clk_b vdd 0 bench_clock_driver",
        "",
        "Xpair in vref clk_a clk_b code0 code1 code2 code3 code4 ibias_a ibias_b"
        " iref_a iref_b qa qa_b qb qb_b vdd 0 dfe_pair",
        "Xdes_qa qa vdd 0 bench_deserialiser_input",
        "Xdes_qa_b qa_b vdd 0 bench_deserialiser_input",
        "Xdes_qb qb vdd 0 bench_deserialiser_input",
        "Xdes_qb_b qb_b vdd 0 bench_deserialiser_input",
        ".option rshunt=%g" % RSHUNT,
        ".end"]
    deck = netlist.add_wire_loads("resolve bench: code %d\n" % code + "\n".join(body),
                                  top=True)
    control = "\n".join([
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save clk_a clk_b qa qa_b qb qb_b xpair.sum_b_p xpair.sum_b_n vdd#branch"
        " @n.xpair.xsum_b.n5[ids] @n.xpair.xsum_b.n6[ids]",
        "tran %g %.6g 0 %g" % (STEP, stop, STEP),
        "let t_end = time[length(time)-1]",
        "print t_end",
        "let tap_b = @n.xpair.xsum_b.n5[ids] - @n.xpair.xsum_b.n6[ids]",
        "let vd_b = v(xpair.sum_b_p) - v(xpair.sum_b_n)",
        "let supply = -i(vdd)",
        "wrdata tran_%d.txt clk_a clk_b qa qa_b qb qb_b vd_b tap_b supply" % code,
        ".endc",
        ".end"])
    return deck.replace("\n.end\n", "\n" + control + "\n"), edges, stop


def vd_at(table, code, state, level):
    entry = table[code, state]
    return float(numpy.interp(level, entry["sweep"], entry["vd"]))


def run_code(ctx, table, code):
    vdd = ctx.params["vdd"]
    pad, decisions_a, decisions_b = levels(table, code)
    deck, edges, stop = tran_deck(ctx, code, pad)
    spice.run(deck, ctx.workdir, "tran_%d" % code, tstop=stop)
    wave = spice.read_wrdata(Path(ctx.workdir) / ("tran_%d.txt" % code))
    t = wave["time"]

    # every decision must be the intended one
    for k, edge in enumerate(edges):
        for name, expected, offset in (("qa", decisions_a[k], 0.0),
                                       ("qb", decisions_b[k], UI)):
            sample = edge + offset + 0.9 * UI
            got = int(numpy.interp(sample, t, wave[name]) > vdd / 2)
            if got != expected:
                raise spice.SimulationError(
                    "code %d: %s decided %d after edge %d, expected %d"
                    % (code, name, got, k, expected))

    result = {"resolve": {}, "slack": {}}
    for k, rising in ((1, True), (2, False)):
        t_clock = measure.edge_time(t, wave["clk_a"], vdd / 2, True, edges[k] - UI / 2)
        t_clock_b = measure.edge_time(t, wave["clk_b"], vdd / 2, True, t_clock)
        t_decision = measure.edge_time(t, wave["qa"], vdd / 2, rising, t_clock)
        resolved = t_decision
        if code:
            resolved = max(resolved, measure.settle_time(
                t, wave["tap_b"], t_clock, t_clock + 1.4 * UI))

            # summer B against its DC value for the new tap state
            final = vd_at(table, code, 1 if rising else 0, pad[k])
            settled = measure.settle_time(t, wave["vd_b"], t_clock, t_clock_b,
                                          final=final)
            result["slack"]["code%d_%s" % (code, "rise" if rising else "fall")] = \
                measure.loop_slack(t_clock, t_clock_b, settled, APERTURE)
        result["resolve"]["code%d_%s" % (code, "rise" if rising else "fall")] = \
            resolved - t_clock
    window = (t >= edges[1]) & (t < edges[1] + PERIOD)
    result["supply"] = float(numpy.mean(wave["supply"][window]))
    return result


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def run(corner=None):
    ctx = spice.Context("resolve", corner, cells=CELLS)
    dc_figures, table = run_dc(ctx, range(32))
    figures = {}

    spans = [table[code, 1]["trip"] - table[code, 0]["trip"] for code in range(32)]
    figures["tap_span_mv"] = spans[31] * 1e3
    figures["tap_lsb_mv"] = spans[31] / 31 * 1e3
    with open(Path(ctx.workdir) / "tap_table.txt", "w") as handle:
        handle.write("code weight_mv\n")
        for code, span in enumerate(spans):
            handle.write("%d %.3f\n" % (code, span * 1e3))
    for code in CODES:
        figures["gain_code%d" % code] = min(abs(table[code, s]["gain"]) for s in (0, 1))
        figures["cm_code%d" % code] = max(table[code, s]["cm"] for s in (0, 1))
    figures["cin_in_ff"] = dc_figures["cin"] * 1e15
    figures["cin_clk_ff"] = abs(dc_figures["clk_charge"]) / ctx.params["vdd"] * 1e15

    resolve, slack, supply = {}, {}, {}
    for code in CODES:
        result = run_code(ctx, table, code)
        resolve.update(result["resolve"])
        slack.update(result["slack"])
        supply[code] = result["supply"]
    figures["resolve_ps"] = measure.worst(resolve)[1] * 1e12
    figures["loop_slack_ps"] = measure.worst(slack, largest=False)[1] * 1e12
    figures["supply_ma"] = max(supply.values()) * 1e3
    return figures, resolve, slack


def main():
    parser = argparse.ArgumentParser(description="DFE slice pair resolve bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--verbose", action="store_true")
    args = parser.parse_args()
    figures, resolve, slack = run(args.corner)
    if args.verbose:
        for case in sorted(resolve):
            print("# resolve %s %.1f ps" % (case, resolve[case] * 1e12))
        for case in sorted(slack):
            print("# slack %s %.1f ps" % (case, slack[case] * 1e12))
    figures["cpu_s"] = spice.cpu_seconds()
    for name in sorted(figures):
        print("%s = %.4g" % (name, figures[name]))


if __name__ == "__main__":
    main()
