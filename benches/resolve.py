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

BIT_RATE         = 9.6e9
UI               = 1 / BIT_RATE
PERIOD           = 2 * UI
INPUT            = 0.020
APERTURE         = 3e-12
VREF             = 0.125
IBIAS            = 100e-6
IREF             = 52e-6
PAD_CAP          = 250e-15
PAD_RES          = 20.0
VREF_RES         = 100.0
CODE_RES         = 200.0
CLOCK_RES        = 100.0
CLOCK_EDGE       = 20e-12
PAD_EDGE         = 20e-12
FIRST_EDGE       = 300e-12
STEP             = 0.5e-12
SWEEP            = (0.03, 0.23, 2e-3)
ENERGY_CODE      = 16
RSHUNT           = 1e9
BIAS_SHUNT       = 1e6

# clk_b lead over its ideal complement at each locked corner: the offset
# bench's dcd_3sigma_ps (mean magnitude plus 3 sigma over 48 seeds, which
# holds the settled error) from the clean-clone run at 0958c65, rounded up
# to whole ps. A crossed corner takes the locked corner of its process
# nearest in temperature, because the offset bench was not run there.
DUTY_CYCLE_ERROR = {"tt": 22e-12, "ss_hot": 16e-12, "ss_cold": 18e-12, "ff_cold": 34e-12}


def duty_cycle_error(corner):
    """clk_b's lead at a locked, crossed or wire-scaled corner."""
    entry = spice.corner_entry(corner)
    base = spice.base_corner(corner)
    if base in DUTY_CYCLE_ERROR:
        return DUTY_CYCLE_ERROR[base]
    locked = spice.corners()
    same = [name for name in DUTY_CYCLE_ERROR if locked[name]["process"] == entry["process"]]
    if not same:
        raise ValueError("no duty-cycle error for process %r" % entry["process"])
    return DUTY_CYCLE_ERROR[min(same, key=lambda name: abs(locked[name]["temp"] - entry["temp"]))]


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
            lines += ["Xsum%s in vref %s itap%s idum_p%s idum_n%s out_p%s out_n%s ibias%s vdd 0"
                      " rx_summer" % ((name, taps) + (name,) * 6),
                      "Xdac%s %s iref%s itap%s idum_p%s idum_n%s vdd 0 tap_dac"
                      % ((name, bits) + (name,) * 4)]
    lines += ["",
              "* a 1 nA shunt per node keeps the floating tap node off a singular first step",
              ".option rshunt=%g klu" % RSHUNT]
    if pins:
        lines += ["* slicer alone for its clock pin charge",
                  "Vslc_in slc_in 0 0.2",
                  "Vclk clk_src 0 pulse(0 %g 20p 20p 20p 80p 200p)" % vdd,
                  "Rclk clk_src clk_meter %g" % CLOCK_RES,
                  "Vclk_meter clk_meter clk 0",
                  "Xslc slc_in slc_in clk q qb vdd 0 slicer"]
    taps = [name for name in names if int(name.split("_")[0]) in CODES]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    if pins:
        lines += ["ac lin 1 1e9 1e9",
                  "let cin = imag((v(pad_src) - v(in)) / %g / v(in)) / (2 * pi * 1e9) / %d"
                  % (PAD_RES, len(names)),
                  "print cin",
                  "tran 0.5p 100p",
                  "meas tran clk_charge integ i(vclk_meter) from=10p to=100p",
                  "print clk_charge"]
    lines.append("save all " + " ".join("@n.xsum%s.n5[ids] @n.xsum%s.n6[ids]" % (n, n)
                                        for n in taps))
    lines.append("dc vpad %g %g %g" % SWEEP)
    for name in names:
        lines += ["let vd%s = v(out_p%s) - v(out_n%s)" % (name, name, name),
                  "let cm%s = (v(out_p%s) + v(out_n%s)) / 2" % (name, name, name)]
    for name in taps:
        lines.append("let tap%s = @n.xsum%s.n5[ids] - @n.xsum%s.n6[ids]" % (name, name, name))
    lines.append("wrdata dc.txt " + " ".join("vd%s cm%s" % (n, n) for n in names) + " " +
                 " ".join("tap" + n for n in taps))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_dc(ctx, codes, pins=True):
    figures = spice.run(dc_deck(ctx, codes, pins), ctx.workdir, "dc")
    if pins:
        for name in ("cin", "clk_charge"):
            if name not in figures:
                raise spice.SimulationError("the pin run printed no %s" % name)
    data = spice.read_wrdata(Path(ctx.workdir) / "dc.txt")
    if "v-sweep" not in data:
        raise spice.SimulationError("dc.txt holds no sweep")
    sweep = data["v-sweep"]
    table = {}
    for code in codes:
        for state in (0, 1):
            name = "%d_%d" % (code, state)
            vd, cm = data["vd" + name], data["cm" + name]
            trip, gain = measure.trip_point(sweep, vd)
            table[code, state] = dict(trip=trip, gain=gain, sweep=sweep, vd=vd,
                                      cm=float(numpy.interp(trip, sweep, cm)))
            if "tap" + name in data:
                table[code, state]["tap"] = data["tap" + name]
    return figures, table


# ----------------------------------------------------------------------------
# Transient deck: two slices at one tap code
# ----------------------------------------------------------------------------
def levels(table, code):
    """Pad levels at each clk_a edge and the clk_b edge after it, with the
    decisions that they should give.

    The pad changes at every UI boundary, so summer B settles its own pad
    step together with the tap step that slicer A starts. Slicer A decides
    1 after edge 1 and 0 after edge 2, and slicer B answers each with the
    opposite bit, always 20 mV from the trip point of its tap state.
    """
    trip = {state: table[code, state]["trip"] for state in (0, 1)}
    if code and not trip[0] < trip[1]:
        raise spice.SimulationError("code %d: trip with a previous 1 (%.1f mV) is not above"
                                    " the one with a previous 0 (%.1f mV)"
                                    % (code, trip[1] * 1e3, trip[0] * 1e3))
    low = min(trip.values()) - 2 * INPUT
    pad = [(low, low),
           (trip[0] + INPUT, trip[1] - INPUT),
           (trip[0] - INPUT, trip[0] + INPUT),
           (trip[1] - INPUT, low)]
    return pad, [0, 1, 0, 0], [0, 0, 1, 0]


def pad_source(name, node, pad):
    """PWL pad source that moves at every UI boundary with PAD_EDGE ramps."""
    events = []
    for k, (level_a, level_b) in enumerate(pad):
        edge = FIRST_EDGE + k * PERIOD
        events += [(edge - UI / 2, level_a), (edge + UI / 2, level_b)]
    points = ["0 %.6g" % events[0][1]]
    for (_, before), (centre, after) in zip(events, events[1:]):
        points.append("%.6g %.6g" % (centre - PAD_EDGE / 2, before))
        points.append("%.6g %.6g" % (centre + PAD_EDGE / 2, after))
    return ["V%s %s_src 0 pwl(%s)" % (name, node, " ".join(points)),
            "R%s %s_src %s %g" % (name, node, node, PAD_RES),
            "C%s %s 0 {%g*cscale}" % (name, node, PAD_CAP)]


def clock_sources(suffix, vdd, lead):
    """clk_a and clk_b through 100 ohm and transistor drivers; clk_b leads
    its ideal complement by lead."""
    delay = FIRST_EDGE - 25e-12 - CLOCK_EDGE / 2
    high = UI - CLOCK_EDGE
    names = {side: "clk_%s%s" % (side, suffix) for side in ("a", "b")}
    return [
        "Vclk_a%s %s_src 0 pulse(0 %g %.6g %g %g %.6g %.6g)"
        % (suffix, names["a"], vdd, delay, CLOCK_EDGE, CLOCK_EDGE, high, PERIOD),
        "Vclk_b%s %s_src 0 pulse(%g 0 %.6g %g %g %.6g %.6g)"
        % (suffix, names["b"], vdd, delay - lead, CLOCK_EDGE, CLOCK_EDGE, high,
           PERIOD),
        "Rclk_a%s %s_src %s_in %g" % (suffix, names["a"], names["a"], CLOCK_RES),
        "Rclk_b%s %s_src %s_in %g" % (suffix, names["b"], names["b"], CLOCK_RES),
        "Xclk_a%s %s_in %s vdd 0 bench_clock_driver" % (suffix, names["a"], names["a"]),
        "Xclk_b%s %s_in %s vdd 0 bench_clock_driver" % (suffix, names["b"], names["b"])]


def energy_pair(pad, vdd, lead):
    """A second pair built from the cells, with one supply for each kind of
    block, on its own pad, Vref, clocks and bias sinks."""
    lines = ["", "* energy pair: dfe_pair's netlist with a supply per block",
             "Vdd_sum vdd_sum 0 %g" % vdd,
             "Vdd_dac vdd_dac 0 %g" % vdd,
             "Vdd_slc vdd_slc 0 %g" % vdd,
             "Vvref_e vref_e_src 0 %g" % VREF,
             "Rvref_e vref_e_src vref_e %g" % VREF_RES]
    lines += pad_source("pad_e", "in_e", pad) + clock_sources("_e", vdd, lead)
    for side, other in (("a", "b"), ("b", "a")):
        lines += bias_sink("ibias_e%s" % side, IBIAS) + bias_sink("iref_e%s" % side, IREF)
        lines += [
            "Xesum_%s in_e vref_e q%s_e q%s_be itap_e%s idum_e%s_p idum_e%s_n sum_e%s_p"
            " sum_e%s_n ibias_e%s vdd_sum 0 rx_summer" % ((side, other, other) + (side,) * 6),
            "Xedac_%s code0 code1 code2 code3 code4 iref_e%s itap_e%s idum_e%s_p idum_e%s_n"
            " vdd_dac 0 tap_dac" % ((side,) * 5),
            "Xeslc_%s sum_e%s_p sum_e%s_n clk_%s_e q%s_e q%s_be vdd_slc 0 slicer"
            % ((side,) * 6)]
        lines += ["Xdes_e%s q%s_e vdd 0 bench_deserialiser_input" % (side, side),
                  "Xdes_e%s_b q%s_be vdd 0 bench_deserialiser_input" % (side, side)]
    return lines


def tran_deck(ctx, code, pad, energy=False):
    vdd = ctx.params["vdd"]
    lead = duty_cycle_error(ctx.corner)
    edges = [FIRST_EDGE + k * PERIOD for k in range(len(pad))]
    stop = edges[-1] + PERIOD
    body = [ctx.includes(levels=["dfe_pair"]), bench_cells(),
            "Vdd vdd 0 %g" % vdd,
            *bias_sink("ibias_a", IBIAS), *bias_sink("ibias_b", IBIAS),
            *bias_sink("iref_a", IREF), *bias_sink("iref_b", IREF),
            "Vvref vref_src 0 %g" % VREF,
            "Rvref vref_src vref %g" % VREF_RES]
    body += pad_source("pad", "in", pad)
    body += code_sources(code, vdd)
    body += [""] + clock_sources("", vdd, lead) + [
        "",
        "Xpair in vref clk_a clk_b code0 code1 code2 code3 code4 ibias_a ibias_b"
        " iref_a iref_b qa qa_b qb qb_b vdd 0 dfe_pair",
        "Xdes_qa qa vdd 0 bench_deserialiser_input",
        "Xdes_qa_b qa_b vdd 0 bench_deserialiser_input",
        "Xdes_qb qb vdd 0 bench_deserialiser_input",
        "Xdes_qb_b qb_b vdd 0 bench_deserialiser_input"]
    saved = ["clk_a", "clk_b", "qa", "qa_b", "qb", "qb_b", "vd_b", "tap_b", "supply"]
    if energy:
        body += energy_pair(pad, vdd, lead)
        saved += ["supply_sum", "supply_dac", "supply_slc"]
    body += [".option rshunt=%g klu" % RSHUNT, ".end"]
    deck = netlist.add_wire_loads("resolve bench: code %d\n" % code + "\n".join(body),
                                  top=True)
    control = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save clk_a clk_b qa qa_b qb qb_b xpair.sum_b_p xpair.sum_b_n vdd#branch"
        " @n.xpair.xsum_b.n5[ids] @n.xpair.xsum_b.n6[ids]"
        + (" vdd_sum#branch vdd_dac#branch vdd_slc#branch" if energy else ""),
        "tran %g %.6g 0 %g" % (STEP, stop, STEP),
        "let t_end = time[length(time)-1]",
        "print t_end",
        "let tap_b = @n.xpair.xsum_b.n5[ids] - @n.xpair.xsum_b.n6[ids]",
        "let vd_b = v(xpair.sum_b_p) - v(xpair.sum_b_n)",
        "let supply = -i(vdd)"]
    if energy:
        control += ["let supply_%s = -i(vdd_%s)" % (block, block)
                    for block in ("sum", "dac", "slc")]
    control += ["wrdata tran_%d.txt %s" % (code, " ".join(saved)), ".endc", ".end"]
    return deck.replace("\n.end\n", "\n" + "\n".join(control) + "\n"), edges, stop


def dc_value(table, code, state, key, level):
    entry = table[code, state]
    return float(numpy.interp(level, entry["sweep"], entry[key]))


def run_code(ctx, table, code, energy=False):
    vdd = ctx.params["vdd"]
    pad, decisions_a, decisions_b = levels(table, code)
    deck, edges, stop = tran_deck(ctx, code, pad, energy)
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

    # the settled references are DC values of the new tap state at summer
    # B's own pad level, so nothing after the clk_b edge enters them
    result = {"resolve": {}, "slack": {}}
    for k, rising in ((1, True), (2, False)):
        case = "code%d_%s" % (code, "rise" if rising else "fall")
        state = 1 if rising else 0
        level = pad[k][1]
        t_clock = measure.edge_time(t, wave["clk_a"], vdd / 2, True, edges[k] - UI / 2)
        t_clock_b = measure.edge_time(t, wave["clk_b"], vdd / 2, True, t_clock)
        resolved = measure.edge_time(t, wave["qa"], vdd / 2, rising, t_clock)
        if code:
            tap = dc_value(table, code, state, "tap", level)
            resolved = max(resolved, measure.settle_time(
                t, wave["tap_b"], t_clock, t_clock + 1.4 * UI, final=tap))
            # the band is 10 percent of the tap's own step at this pad level,
            # as with a pad held still, while the pad moves as well
            final = dc_value(table, code, state, "vd", level)
            band = 0.1 * abs(dc_value(table, code, 1 - state, "vd", level) - final)
            settled = measure.settle_time(t, wave["vd_b"], t_clock, t_clock_b,
                                          final=final, band=band)
            result["slack"][case] = measure.loop_slack(t_clock, t_clock_b, settled, APERTURE)
        result["resolve"][case] = resolved - t_clock
    window = (edges[1], edges[3])
    result["supply"] = measure.average(t, wave["supply"], *window)
    if energy:
        result["energy"] = {block: measure.energy_per_bit(
            vdd * measure.average(t, wave["supply_" + block], *window), BIT_RATE)
            for block in ("sum", "dac", "slc")}
    return result


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def state_figures(table, codes, vref):
    """Gain and trip point at both previous-bit states, lo being a previous
    0 (tap current to out_p, the lower trip point)."""
    figures = {}
    for code in codes:
        for state, side in ((0, "lo"), (1, "hi")):
            figures["gain_%s_code%d" % (side, code)] = table[code, state]["gain"]
            figures["trip_%s_mv_code%d" % (side, code)] = (table[code, state]["trip"]
                                                           - vref) * 1e3
        figures["gain_code%d" % code] = min(abs(table[code, s]["gain"]) for s in (0, 1))
        figures["cm_code%d" % code] = max(table[code, s]["cm"] for s in (0, 1))
    return figures


def run(corner=None):
    ctx = spice.Context("resolve", corner, cells=CELLS)
    dc_figures, table = run_dc(ctx, range(32))
    figures = state_figures(table, CODES, VREF)

    spans = [table[code, 1]["trip"] - table[code, 0]["trip"] for code in range(32)]
    figures["tap_span_mv"] = spans[31] * 1e3
    figures["tap_lsb_mv"] = spans[31] / 31 * 1e3
    figures["gain_ratio"] = max(measure.gain_ratio(table[code, 0]["gain"],
                                                   table[code, 1]["gain"])
                                for code in range(32))
    with open(Path(ctx.workdir) / "tap_table.txt", "w") as handle:
        handle.write("code weight_mv gain_lo gain_hi\n")
        for code, span in enumerate(spans):
            handle.write("%d %.3f %.4f %.4f\n" % (code, span * 1e3, table[code, 0]["gain"],
                                                  table[code, 1]["gain"]))
    figures["cin_in_ff"] = dc_figures["cin"] * 1e15
    figures["cin_clk_ff"] = abs(dc_figures["clk_charge"]) / ctx.params["vdd"] * 1e15

    resolve, slack, supply = {}, {}, {}
    for code in CODES:
        result = run_code(ctx, table, code, energy=code == ENERGY_CODE)
        resolve.update(result["resolve"])
        slack.update(result["slack"])
        supply[code] = result["supply"]
        for block, name in (("sum", "summer"), ("dac", "tap_dac"), ("slc", "slicer")):
            if "energy" in result:
                figures["energy_%s_fj_bit" % name] = result["energy"][block] * 1e15
    figures["resolve_ps"] = measure.worst(resolve)[1] * 1e12
    figures["loop_slack_ps"] = measure.worst(slack, largest=False)[1] * 1e12
    figures["supply_ma"] = max(supply.values()) * 1e3
    figures["duty_cycle_error_ps"] = duty_cycle_error(ctx.corner) * 1e12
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
