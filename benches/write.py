#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# write.py: write burst, driver impedance and read termination
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from samphire import netlist, spice                     # noqa: E402
from samphire.measure.bits import check_waveform         # noqa: E402
from samphire.measure.prbs import prbs7                  # noqa: E402

CELLS  = ["inv", "inv4", "nand2", "dff", "dffr", "dlatch", "mux2",
          "tx_mux2", "predriver", "drv_leg"]
LEVELS = ["tx_clkdiv", "ser_8to2", "dq_drv", "tx_path"]
BOARD  = ROOT / "build" / "channel" / "board.sp"

UI          = 1 / 9.6e9
WCK_PERIOD  = 2 * UI
WORD_PERIOD = 8 * UI
BURST_WORDS = 4
IDLE_BEFORE = 3
IDLE_AFTER  = 4
FIRST_WCK   = 100e-12
RESET_EDGES = 4
EDGE        = 25e-12
SOURCE_RES  = 100.0
PAD_CAP     = 250e-15
DRAM_CAP    = 200e-15
DRAM_ODT    = 40.0
LINE_Z0     = 40.0
STEP        = 1e-12
TARGET_OHM  = 40.0
ODT_LIMIT   = 0.10
CAP_FREQ    = 4.8e9
MID_CODE    = 16


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def crossings(t, v, level, rising=True):
    """Times at which v crosses level upward (or downward), interpolated."""
    t, v = check_waveform(t, v)
    above = v > level
    if rising:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample_burst(t, v, threshold, ui, start, count):
    """Reads count bits from v, as the bench DRAM receiver does.

    Bit 0 must be a 1 after a run of 0s. Its rising crossing of threshold,
    the first after start, anchors the UI grid. The grid is then moved by
    the median offset of every crossing in the burst, and each bit is read
    at the centre of its UI against threshold.
    """
    t, v = check_waveform(t, v)
    if not (ui > 0 and count > 0):
        raise ValueError("ui and count must be positive")
    edges = crossings(t, v, threshold, rising=True)
    edges = edges[edges > start]
    if edges.size == 0:
        raise ValueError("no rising crossing of %g V after %g s" % (threshold, start))
    anchor = edges[0]
    end = anchor + count * ui
    if end + ui / 2 > t[-1]:
        raise ValueError("waveform ends at %g s, before the burst (%g s)" % (t[-1], end))

    every = numpy.concatenate([crossings(t, v, threshold, True),
                               crossings(t, v, threshold, False)])
    every = every[(every >= anchor) & (every < end)]
    offset = (every - anchor + ui / 2) % ui - ui / 2
    shift = float(numpy.median(offset))

    instants = anchor + shift + (numpy.arange(count) + 0.5) * ui
    levels = numpy.interp(instants, t, v)
    return {"bits": (levels > threshold).astype(numpy.int8),
            "levels": levels, "instants": instants, "anchor": anchor,
            "shift": shift}


def count_errors(sent, received):
    """Bit errors between two equal-length bit sequences."""
    sent = numpy.asarray(sent)
    received = numpy.asarray(received)
    if sent.ndim != 1 or sent.shape != received.shape or sent.size == 0:
        raise ValueError("bit sequences of shapes %s and %s" % (sent.shape, received.shape))
    for bits in (sent, received):
        if not numpy.all((bits == 0) | (bits == 1)):
            raise ValueError("bit sequence holds values other than 0 and 1")
    return int(numpy.count_nonzero(sent != received))


def nearest_code(table, target=TARGET_OHM):
    """The code whose impedance is nearest target; ties go to the lower code."""
    if not table:
        raise ValueError("empty impedance table")
    for code, value in table.items():
        if not (numpy.isfinite(value) and value > 0):
            raise ValueError("impedance %r at code %r" % (value, code))
    return min(sorted(table), key=lambda code: abs(table[code] - target))


def rising_edges(t, v, vdd):
    """Rising crossings of vdd/2, as logic sees a clock."""
    return crossings(t, v, vdd / 2, rising=True)


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------
def bits_of(code):
    return [(code >> k) & 1 for k in range(5)]


def static_source(name, node, level):
    """A static input behind the bench's source resistance."""
    return ["V%s %s_src 0 %s" % (name, node, "{vdd}" if level else "0"),
            "R%s %s_src %s %g" % (name, node, node, SOURCE_RES)]


def code_sources(prefix, code):
    lines = []
    for k, level in enumerate(bits_of(code)):
        lines += static_source("%s%d" % (prefix, k), "%s%d" % (prefix, k), level)
    return lines


def line_lines(kind):
    """The line from the AP pad (dq) to the DRAM pad (dram)."""
    if kind == "board":
        return ["Xline dram dq board_channel"]
    if kind == "resistor":
        return ["Rline dq dram %g" % LINE_Z0]
    raise ValueError("no line of kind %r" % kind)


def dram_lines():
    """Bench DRAM, nominal at every corner."""
    return ["Cdram dram 0 %g" % DRAM_CAP, "Rdram dram 0 %g" % DRAM_ODT]


def finish(lines, control):
    """Wire loads on the bench's own nets, then the control block.

    A 1 Gohm shunt on every node lets the operating point converge at the
    cold corners, where gmin and source stepping both failed without it.
    """
    circuit = netlist.add_wire_loads("\n".join(lines) + "\n", top=True)
    return circuit + "\n".join([".option rshunt=1e9"] + control + [".endc", ".end"]) + "\n"


def tx_path_call(wck="wck", rst="rst", word="d", dq="dq"):
    ports = [wck, rst] + ["%s%d" % (word, k) for k in range(8)]
    ports += ["pu%d" % k for k in range(5)] + ["pd%d" % k for k in range(5)]
    ports += ["odt%d" % k for k in range(5)]
    ports += ["odt_en", "wr_clk", dq, "vddq", "vdd", "0"]
    return "Xtx " + " ".join(ports) + " tx_path"


def table_deck(ctx, codes):
    """dq_drv alone, pad held at VDDQ/2, one operating point per code."""
    lines = ["* driver impedance against code", ctx.includes(levels=["dq_drv"]),
             "Vdd vdd 0 {vdd}", "Vddq vddq 0 {vddq}",
             "Vpad_up up_pad 0 {vddq/2}", "Vpad_down down_pad 0 {vddq/2}",
             "Xup " + " ".join("gu%d" % k for k in range(5)) + " 0 0 0 0 0 up_pad vddq 0 dq_drv",
             "Xdown 0 0 0 0 0 " + " ".join("gd%d" % k for k in range(5)) + " down_pad vddq 0 dq_drv"]
    for k in range(5):
        lines += static_source("gu%d" % k, "gu%d" % k, 0)
        lines += static_source("gd%d" % k, "gd%d" % k, 0)
    control = [".control"]
    for code in codes:
        for k, level in enumerate(bits_of(code)):
            value = ctx.params["vdd"] if level else 0
            control += ["alter Vgu%d dc=%g" % (k, value), "alter Vgd%d dc=%g" % (k, value)]
        control += ["op",
                    "let zpu_%d = (%g/2)/i(vpad_up)" % (code, ctx.params["vddq"]),
                    "let zpd_%d = -(%g/2)/i(vpad_down)" % (code, ctx.params["vddq"]),
                    "print zpu_%d zpd_%d" % (code, code)]
    return finish(lines, control)


def read_deck(ctx, codes):
    """Whole tx_path in read mode, pad held at VDDQ/2 with an AC probe."""
    lines = ["* read termination and pad capacitance",
             ctx.includes(levels=LEVELS),
             "Vdd vdd 0 {vdd}", "Vddq vddq 0 {vddq}",
             "Vpad dq 0 dc {vddq/2} ac 1"]
    lines += static_source("wck", "wck", 0) + static_source("rst", "rst", 1)
    for k in range(8):
        lines += static_source("d%d" % k, "d%d" % k, 0)
    lines += code_sources("pu", codes["pu"]) + code_sources("pd", codes["pd"])
    lines += code_sources("odt", codes["odt"]) + static_source("odt_en", "odt_en", 1)
    lines.append(tx_path_call())
    control = [".control", "op",
               "let zodt = -(%g/2)/i(vpad)" % ctx.params["vddq"],
               "print zodt",
               "ac lin 1 %g %g" % (CAP_FREQ, CAP_FREQ),
               "let c_pad_ff = -1e15*imag(i(vpad))/(2*pi*%g)" % CAP_FREQ,
               "print c_pad_ff"]
    return finish(lines, control)


def schedule(burst_words=BURST_WORDS, idle_after=IDLE_AFTER, idle_before=IDLE_BEFORE):
    """Times of the wck edges, the reset release and the word changes."""
    release = FIRST_WCK + (RESET_EDGES + 0.5) * WCK_PERIOD
    first_edge = FIRST_WCK + (RESET_EDGES + 1) * WCK_PERIOD
    words = idle_before + burst_words + idle_after
    stop = first_edge + (words + 0.5) * WORD_PERIOD
    return release, first_edge, stop


def word_source(k, word_bits, first_edge):
    """PWL for bit k of every word, changing half a word before its launch edge."""
    points = ["0 0"]
    level = 0
    for index, bits in enumerate(word_bits):
        if bits[k] != level:
            change = first_edge + (index - 0.5) * WORD_PERIOD
            points += ["%.4g %s" % (change, "{vdd}" if level else "0"),
                       "%.4g %s" % (change + EDGE, "{vdd}" if bits[k] else "0")]
            level = bits[k]
    return "Vword%d word%d_src 0 PWL(%s)" % (k, k, " ".join(points))


def burst_words(count=BURST_WORDS, idle_after=IDLE_AFTER, idle_before=IDLE_BEFORE):
    """Idle words, the burst words (the first PRBS7 bits), idle words."""
    burst = prbs7(8 * count)
    words = [[0] * 8] * idle_before
    words += [list(burst[8 * w:8 * w + 8]) for w in range(count)]
    words += [[0] * 8] * idle_after
    return burst, words


def clock_and_reset(wck="wck", rst="rst", start=FIRST_WCK, cycles=None):
    """wck from start, for a number of cycles if given, and the reset
    release half a period before its sixth rising edge, behind the bench's
    source resistance."""
    release = start + (RESET_EDGES + 0.5) * WCK_PERIOD
    high = WCK_PERIOD / 2 - EDGE
    count = "" if cycles is None else " %d" % cycles
    return ["V%s %s_src 0 PULSE(0 {vdd} %.6g %g %g %g %g%s)"
            % (wck, wck, start, EDGE, EDGE, high, WCK_PERIOD, count),
            "R%s %s_src %s %g" % (wck, wck, wck, SOURCE_RES),
            "V%s %s_src 0 PWL(0 {vdd} %.6g {vdd} %.6g 0)" % (rst, rst, release, release + EDGE),
            "R%s %s_src %s %g" % (rst, rst, rst, SOURCE_RES)]


def write_circuit(ctx, codes, line, count=BURST_WORDS, idle_after=IDLE_AFTER,
                  idle_before=IDLE_BEFORE):
    """The write burst's circuit lines, the burst and the stop time."""
    release, first_edge, stop = schedule(count, idle_after, idle_before)
    burst, words = burst_words(count, idle_after, idle_before)
    lines = ["* write burst", ctx.includes(levels=LEVELS)]
    if line == "board":
        lines.append(".include %s" % BOARD)
    lines += ["Vdd vdd 0 {vdd}", "Vddq vddq 0 {vddq}", "Vbench vdd_bench 0 {vdd}", ""]

    # clock and reset
    lines += clock_and_reset() + [""]

    # static codes
    lines += code_sources("pu", codes["pu"]) + code_sources("pd", codes["pd"])
    lines += code_sources("odt", codes["odt"]) + static_source("odt_en", "odt_en", 0)
    lines.append("")

    # tx_word, launched on wr_clk as the logic does
    for k in range(8):
        lines += [word_source(k, words, first_edge),
                  "Rword%d word%d_src word%d %g" % (k, k, k, SOURCE_RES),
                  "Xlaunch%d word%d wr_clk d%d d%d_b vdd_bench 0 dff" % (k, k, k, k)]
    lines.append("")

    # write path, pad, line and DRAM
    lines += [tx_path_call(), "Cpad dq 0 {%g*cscale}" % PAD_CAP]
    lines += line_lines(line) + dram_lines()
    return lines, burst, stop


def write_deck(ctx, codes, line, count=BURST_WORDS, idle_after=IDLE_AFTER,
               idle_before=IDLE_BEFORE, step=STEP):
    lines, burst, stop = write_circuit(ctx, codes, line, count, idle_after, idle_before)
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               "tran %g %g 0 %g" % (STEP / 2, stop, step),
               "let t_end = time[length(time)-1]", "print t_end",
               "wrdata write.txt v(dram) v(dq) v(wr_clk) i(vdd) i(vddq)"]
    return finish(lines, control), burst, stop


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def impedance_table(ctx, codes=range(1, 32)):
    figures = spice.run(table_deck(ctx, list(codes)), ctx.workdir, "table")
    table = {"pu": {}, "pd": {}}
    for code in codes:
        for side in ("pu", "pd"):
            key = "z%s_%d" % (side, code)
            if key not in figures:
                raise spice.SimulationError("table run printed no %s" % key)
            table[side][code] = figures[key]
    return table


def choose_codes(table, forced=None):
    """Codes nearest 40 ohm at this corner, a stand-in for the later ZQ loop."""
    if forced is not None:
        return {"pu": forced, "pd": forced, "odt": forced}
    pd = nearest_code(table["pd"])
    return {"pu": nearest_code(table["pu"]), "pd": pd, "odt": pd}


def launch_timing(ctx, codes, idle_before=IDLE_BEFORE, line="board", step=5e-12):
    """When the first burst word is launched and reaches the AP pad.

    One burst word is written after idle_before idle words at a maximum
    step of step. Returns the launch edge of that word (the first wr_clk
    edge that takes it) after the first wck edge that follows the reset
    release, and the time from that edge to the word's first bit crossing
    VDDQ/4 at the AP pad, both in seconds.

    The run stops at that crossing. The pad idles high until the idle
    words reach it, so the transient first waits for the pad to fall below
    VDDQ/4 after the launch window opens and then for it to rise again. If
    either never happens, the run goes on to the burst's end and
    first_launch judges the whole burst as before.
    """
    lines, burst, stop = write_circuit(ctx, codes, line, count=1, idle_after=3,
                                       idle_before=idle_before)
    _, first_edge, _ = schedule()
    launch_after = first_edge + (idle_before - 0.5) * WORD_PERIOD
    control = launch_control(ctx.params["vddq"] / 4, launch_after, stop, step)
    spice.run(finish(lines, control), ctx.workdir, "launch")
    data = spice.read_wrdata(ctx.workdir / "launch.txt")
    return first_launch(data, burst, ctx.params["vdd"], ctx.params["vddq"], idle_before)


def launch_control(level, after, stop, step):
    """Control lines of the launch run: wait for the AP pad below level
    after the time after, then stop as it rises through level again."""
    if not 0 < after < stop:
        raise ValueError("launch window opens at %g s, outside the run (%g s)" % (after, stop))
    return [".control", "set wr_singlescale", "set wr_vecnames", "save v(dq) v(wr_clk)",
            "stop when v(dq) < %g when time > %.6e" % (level, after),
            "tran %g %g 0 %g" % (STEP / 2, stop, step),
            "delete all", "stop when v(dq) > %g" % level, "resume",
            "let t_end = time[length(time)-1]", "print t_end",
            "wrdata launch.txt v(dq) v(wr_clk)"]


def first_launch(data, burst, vdd, vddq, idle_before=IDLE_BEFORE):
    """launch_offset and tx_latency of a burst's first bit (see launch_timing)."""
    t = data["time"]
    if burst[0] != 1:
        raise ValueError("the burst must start with a 1 to time its first edge")
    _, first_edge, _ = schedule()
    launch_after = first_edge + (idle_before - 0.5) * WORD_PERIOD
    edges = rising_edges(t, data["v(wr_clk)"], vdd)
    edges = edges[edges > launch_after]
    if edges.size == 0:
        raise spice.SimulationError("wr_clk made no edge after %g s" % launch_after)
    at_dq = crossings(t, data["v(dq)"], vddq / 4, rising=True)
    at_dq = at_dq[at_dq > edges[0]]
    if at_dq.size == 0:
        raise spice.SimulationError("no bit at the AP pad after %g s" % edges[0])
    return {"launch_offset": float(edges[0] - first_edge),
            "tx_latency": float(at_dq[0] - edges[0])}


def write_burst(ctx, codes, line):
    deck, burst, stop = write_deck(ctx, codes, line)
    spice.run(deck, ctx.workdir, "write", tstop=stop)
    data = spice.read_wrdata(ctx.workdir / "write.txt")
    return analyse(data, burst, ctx.params["vdd"], ctx.params["vddq"])


def analyse(data, burst, vdd, vddq):
    """Write figures from the transient's wrdata columns."""
    t = data["time"]

    _, first_edge, _ = schedule()
    launch_after = first_edge + (IDLE_BEFORE - 0.5) * WORD_PERIOD
    edges = rising_edges(t, data["v(wr_clk)"], vdd)
    edges = edges[edges > launch_after]
    if edges.size == 0:
        raise spice.SimulationError("wr_clk made no edge after %g s" % launch_after)
    launch = edges[0]

    result = sample_burst(t, data["v(dram)"], vddq / 4, UI, launch, burst.size)
    at_dq = crossings(t, data["v(dq)"], vddq / 4, rising=True)
    at_dq = at_dq[at_dq > launch]
    if at_dq.size == 0:
        raise spice.SimulationError("no bit at the AP pad after %g s" % launch)
    ones = result["levels"][burst == 1]
    zeros = result["levels"][burst == 0]
    # the driver works one channel delay ahead of the DRAM pad
    window = (t >= at_dq[0]) & (t <= at_dq[0] + burst.size * UI)
    current_vdd = -numpy.trapezoid(data["i(vdd)"][window], t[window]) / (burst.size * UI)
    current_vddq = -numpy.trapezoid(data["i(vddq)"][window], t[window]) / (burst.size * UI)
    energy = (vdd * current_vdd + vddq * current_vddq) * UI
    return {"write_errors": count_errors(burst, result["bits"]),
            "write_bits": burst.size,
            "pad_high_min_v": ones.min(), "pad_high_mean_v": ones.mean(),
            "pad_low_max_v": zeros.max(), "pad_low_mean_v": zeros.mean(),
            "wr_clk_to_bit0_dq_ns": (at_dq[0] - launch) * 1e9,
            "wr_clk_to_bit0_dram_ns": (result["anchor"] - launch) * 1e9,
            "sample_shift_ps": result["shift"] * 1e12,
            "i_vdd_ma": current_vdd * 1e3, "i_vddq_ma": current_vddq * 1e3,
            "write_energy_pj_bit": energy * 1e12}


def main(argv=None):
    parser = argparse.ArgumentParser(description="write burst into the bench DRAM")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--code", type=int, choices=range(1, 32), default=None,
                        help="force one code for pull-up, pull-down and ODT")
    parser.add_argument("--line", choices=("board", "resistor"), default="board")
    parser.add_argument("--table", action="store_true", help="print impedance against code")
    args = parser.parse_args(argv)

    ctx = spice.Context("write", args.corner, cells=CELLS)
    line = args.line
    if line == "board" and not BOARD.exists():
        raise SystemExit("write: %s is not built (make channels)" % BOARD.relative_to(ROOT))

    table = impedance_table(ctx)
    if args.table:
        print("code   pull-up   pull-down  (ohm, pad at VDDQ/2)")
        for code in sorted(table["pu"]):
            print("%4d  %8.1f  %10.1f" % (code, table["pu"][code], table["pd"][code]))
    codes = choose_codes(table, args.code)

    read = spice.run(read_deck(ctx, codes), ctx.workdir, "read")
    for key in ("zodt", "c_pad_ff"):
        if key not in read:
            raise spice.SimulationError("read run printed no %s" % key)
    figures = {"pu_code": codes["pu"], "pd_code": codes["pd"], "odt_code": codes["odt"],
               "z_pu_ohm": table["pu"][codes["pu"]], "z_pd_ohm": table["pd"][codes["pd"]],
               "z_odt_ohm": read["zodt"], "c_pad_read_ff": read["c_pad_ff"],
               "odt_error_pct": 100 * (read["zodt"] / TARGET_OHM - 1)}
    figures.update(write_burst(ctx, codes, line))

    print("corner = %s, line = %s, figures from the schematic" % (ctx.corner, line))
    for name, value in figures.items():
        print("%s = %s" % (name, value if isinstance(value, int) else "%.4g" % value))
    return figures


if __name__ == "__main__":
    main()
