#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# des.py: deserialiser, flip-flop and clk_buf testbench
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from samphire import lane, spice                                  # noqa: E402
from samphire.measure.bits import (check_bits, check_number,      # noqa: E402
                                   check_vdd, check_waveform, compare,
                                   sample_logic)
from samphire.measure.latency import crossings                    # noqa: E402
from samphire.measure.prbs import prbs7                           # noqa: E402

CELLS = ["inv", "inv4", "dff", "dffr", "clk_buf"]
LEVELS = ["des_1to4"]

PERIOD        = 1 / 4.8e9
WORD_PERIOD   = 4 * PERIOD
SOURCE_RES    = 100.0
SOURCE_EDGE   = 25e-12
DATA_DELAY    = 60e-12
SLICER_PIN    = 3e-15
OUTPUT_LOAD   = 1e-15
FIRST_EDGE    = 200e-12
BITS          = 40
MIN_BITS      = 32
MAX_OFFSET    = 16
SEEDS         = {"a": 0x7F, "b": 0x35}
STEP          = 1e-12

# flip-flop window sweep, data edge ahead of the clock edge at the source
OFFSETS       = numpy.arange(-36e-12, 25e-12, 2e-12)
TCQ_PUSHOUT   = 1.10
GLITCH        = 0.10


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
def edges(t, v, vdd, rising=True):
    """Times at which v crosses vdd/2 in one direction."""
    t, v = check_waveform(t, v)
    return crossings(t, v, check_vdd(vdd) / 2, rising)


def setup_hold(offsets, captured_new, tcq, deviation, tcq_limit=TCQ_PUSHOUT,
               glitch_limit=GLITCH):
    """Setup and hold time and nominal clock-to-q from a window sweep.

    offsets is the time by which each data edge led the clock edge, at the
    pins. captured_new says whether q ended at the new value, tcq is its
    clock-to-q where it did, and deviation is the largest move of q from the
    old rail as a fraction of vdd where it did not. Setup is the smallest
    offset above which every capture is clean, and hold is the smallest
    delay after the clock above which the old value is always kept cleanly.
    """
    offsets = numpy.asarray(offsets, dtype=float)
    captured_new = numpy.asarray(captured_new, dtype=bool)
    tcq = numpy.asarray(tcq, dtype=float)
    deviation = numpy.asarray(deviation, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2:
        raise ValueError("need a sweep of two offsets or more")
    for name, array in (("captured_new", captured_new), ("tcq", tcq),
                        ("deviation", deviation)):
        if array.shape != offsets.shape:
            raise ValueError("%s has shape %s against %s offsets"
                             % (name, array.shape, offsets.size))
    if not numpy.all(numpy.isfinite(offsets)):
        raise ValueError("offsets hold NaN or infinite values")

    order = numpy.argsort(offsets)
    offsets, captured_new = offsets[order], captured_new[order]
    tcq, deviation = tcq[order], deviation[order]
    if not captured_new[-1]:
        raise ValueError("the largest offset did not capture the new value")
    if captured_new[0]:
        raise ValueError("the smallest offset did not keep the old value")
    nominal = tcq[-1]
    if not numpy.isfinite(nominal) or nominal <= 0:
        raise ValueError("no clock-to-q at the largest offset")

    clean_new = captured_new & (tcq <= tcq_limit * nominal)
    clean_old = ~captured_new & (deviation < glitch_limit)
    last_unclean = numpy.nonzero(~clean_new)[0][-1]
    if last_unclean == offsets.size - 1:
        raise ValueError("no clean capture in the sweep")
    setup = offsets[last_unclean + 1]
    first_unclean = numpy.nonzero(~clean_old)[0][0]
    if first_unclean == 0:
        raise ValueError("no clean hold in the sweep")
    hold = -offsets[first_unclean - 1]
    return float(setup), float(hold), float(nominal)


def window_slack(data_edges, clock_edges, setup, hold):
    """Worst setup and hold slack of data edges against clock edges.

    Each data edge is checked against the clock edge after it (setup) and
    the one before it (hold). Data edges outside the clocked span are not
    counted.
    """
    data_edges = numpy.sort(numpy.asarray(data_edges, dtype=float))
    clock_edges = numpy.sort(numpy.asarray(clock_edges, dtype=float))
    if clock_edges.size < 2:
        raise ValueError("need two clock edges or more")
    setup = check_number(setup, "setup")
    hold = check_number(hold, "hold")
    inside = data_edges[(data_edges > clock_edges[0]) & (data_edges < clock_edges[-1])]
    if inside.size == 0:
        raise ValueError("no data edge between the clock edges")
    after = numpy.searchsorted(clock_edges, inside, side="left")
    setup_slack = numpy.min(clock_edges[after] - inside) - setup
    hold_slack = numpy.min(inside - clock_edges[after - 1]) - hold
    return float(setup_slack), float(hold_slack)


def pair_timing(a_rise, a_fall, b_rise, b_fall, period):
    """Crossing skews and the half-period error of a complementary pair.

    Returns the mean of a_rise - b_fall, of a_fall - b_rise, and of
    b_rise - a_rise - period/2, each over the rising edges of a that have
    a following edge of b.
    """
    period = check_number(period, "period")
    arrays = [numpy.sort(numpy.asarray(x, dtype=float))
              for x in (a_rise, a_fall, b_rise, b_fall)]
    if any(x.size == 0 for x in arrays):
        raise ValueError("a clock has no edges of one direction")
    a_rise, a_fall, b_rise, b_fall = arrays

    def nearest(times, reference):
        index = numpy.abs(times[None, :] - reference[:, None]).argmin(axis=1)
        return times[index]

    def following(times, reference):
        index = numpy.searchsorted(times, reference, side="right")
        keep = index < times.size
        return times[index[keep]], keep

    skew_rise = numpy.mean(a_rise - nearest(b_fall, a_rise))
    skew_fall = numpy.mean(a_fall - nearest(b_rise, a_fall))
    next_b, keep = following(b_rise, a_rise)
    if not numpy.any(keep):
        raise ValueError("no rising edge of b after a rising edge of a")
    half = numpy.mean(next_b - a_rise[keep]) - period / 2
    if max(abs(skew_rise), abs(skew_fall), abs(half)) > period / 4:
        raise ValueError("the clocks are not a complementary pair")
    return float(skew_rise), float(skew_fall), float(half)


def pin_capacitance(t, current, t0, t1, vdd):
    """Charge into a pin from t0 to t1 over vdd, as a capacitance."""
    t, current = check_waveform(t, current)
    t0, t1 = check_number(t0, "t0"), check_number(t1, "t1")
    vdd = check_vdd(vdd)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError("window %g s to %g s is outside the waveform" % (t0, t1))
    inside = (t > t0) & (t < t1)
    times = numpy.concatenate(([t0], t[inside], [t1]))
    values = numpy.interp(times, t, current)
    charge = numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(times))
    return abs(float(charge)) / vdd


def find_offset(sent, received, max_offset=MAX_OFFSET, min_bits=MIN_BITS):
    """(offset, errors, bits) of the best match of sent inside received.

    Offsets from 0 to max_offset are tried, the first of the fewest errors
    wins, and sent bits past the end of the received stream are not
    compared. Every offset must leave min_bits to compare.
    """
    sent = check_bits(sent, "sent")
    received = check_bits(received, "received")
    if received.size - max_offset < min_bits or sent.size < min_bits:
        raise ValueError("%d received and %d sent bits leave fewer than %d to "
                         "compare at offset %d" % (received.size, sent.size,
                                                   min_bits, max_offset))
    best = None
    for offset in range(max_offset + 1):
        length = min(sent.size, received.size - offset)
        errors, bits = compare(sent[:length], received, offset)
        if best is None or errors < best[1]:
            best = (offset, errors, bits)
    return best


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------
def pwl_source(name, node, points):
    """A PWL source behind the bench's source resistance."""
    text = " ".join("%.4gp %.4g" % (1e12 * time, level) for time, level in points)
    return ("V%s %s_pwl 0 pwl(%s)\nR%s %s_pwl %s %g\n"
            % (name, name, text, name, name, node, SOURCE_RES))


def levels(times, bits, vdd, start=0):
    """PWL points that take each bit at its time, with SOURCE_EDGE edges."""
    points = [(0.0, vdd * start)]
    level = start
    for time, bit in zip(times, bits):
        if bit != level:
            points += [(time - SOURCE_EDGE / 2, vdd * level),
                       (time + SOURCE_EDGE / 2, vdd * bit)]
            level = bit
    return points


def clock_points(first, count, vdd, invert=False):
    """A square clock of PERIOD with its first rising edge at first."""
    times = first + PERIOD / 2 * numpy.arange(2 * count)
    bits = (numpy.arange(2 * count) + 1) % 2
    if invert:
        bits = 1 - bits
    return levels(times, bits, vdd, start=1 if invert else 0)


def supplies(vdd):
    return "Vdd vdd 0 %g\n" % vdd


def whole_ps(time):
    """A stop time rounded up to a whole ps, so t_end prints exactly."""
    return float(numpy.ceil(time * 1e12 - 1e-6)) * 1e-12


def control(tstop, vectors, data_file, extra=""):
    return """
.control
tran %gp %gp
let t_end = time[length(time)-1]
print t_end
%sset wr_singlescale
set wr_vecnames
wrdata %s %s
.endc
.end
""" % (STEP * 1e12, tstop * 1e12, extra, data_file, " ".join(vectors))


def operating_point(ctx, lines):
    """The lane's start for a deck: every latch and flip-flop held at its
    reset state, with the lane's operating-point options. From a free start
    the window deck's operating point failed at ss_cold_high (node ck)."""
    return lane.held_state(ctx, "\n".join(lines), ctx.params["vdd"]) + [lane.OPERATING_POINT]


# ----------------------------------------------------------------------------
# Flip-flop window
# ----------------------------------------------------------------------------
def flop_window(corner, cell="dff"):
    """Setup, hold and FO4 clock-to-q of one flop at one corner."""
    ctx = spice.Context("des_flop_" + cell, corner, cells=CELLS)
    vdd = ctx.params["vdd"]
    first = 100e-12
    second = first + PERIOD
    tstop = whole_ps(second + PERIOD)

    lines = ["des flop window " + cell, ctx.includes(), supplies(vdd)]
    lines.append(pwl_source("ck", "ck", clock_points(first, 2, vdd)))
    lines.append("xck0 ck ckb vdd 0 inv4")
    for k in range(4):
        lines.append("xck%d ckb cbus vdd 0 inv4" % (k + 1))
    reset = " 0" if cell == "dffr" else ""
    vectors = []
    for polarity in (0, 1):
        for k, offset in enumerate(OFFSETS):
            tag = "%d_%d" % (polarity, k)
            lines.append("xca%s cbus cka%s vdd 0 inv" % (tag, tag))
            lines.append("xcb%s cka%s clk%s vdd 0 inv" % (tag, tag, tag))
            points = levels([second - offset], [polarity], vdd, start=1 - polarity)
            lines.append(pwl_source("d" + tag, "dn" + tag, points))
            lines.append("xd%s dn%s d%s vdd 0 inv" % (tag, tag, tag))
            lines.append("xf%s d%s clk%s%s q%s qb%s vdd 0 %s"
                         % (tag, tag, tag, reset, tag, tag, cell))
            for j in range(4):
                lines.append("xl%s_%d q%s l%s_%d vdd 0 inv" % (tag, j, tag, tag, j))
            vectors += ["v(clk%s)" % tag, "v(d%s)" % tag, "v(q%s)" % tag]
    data_file = "window.txt"
    lines += operating_point(ctx, lines)
    lines.append(control(tstop, vectors, data_file))
    spice.run("\n".join(lines), ctx.workdir, "window", tstop=tstop)
    wave = spice.read_wrdata(ctx.workdir / data_file)
    t = wave["time"]

    results = []
    for polarity in (0, 1):
        new = 1 - polarity
        offsets, captured, tcq, deviation = [], [], [], []
        for k in range(OFFSETS.size):
            tag = "%d_%d" % (polarity, k)
            clock = edges(t, wave["v(clk%s)" % tag], vdd, rising=True)
            clock = clock[clock > first + PERIOD / 2]
            data = edges(t, wave["v(d%s)" % tag], vdd, rising=bool(new))
            if clock.size != 1 or data.size != 1:
                raise spice.SimulationError("flop %s: %d clock and %d data edges"
                                            % (tag, clock.size, data.size))
            q = wave["v(q%s)" % tag]
            before = sample_logic(t, q, [clock[0] - 2e-12], vdd)[0]
            if before != polarity:
                raise spice.SimulationError("flop %s lost its first value" % tag)
            final = sample_logic(t, q, [t[-1]], vdd)[0]
            q_edges = edges(t, q, vdd, rising=bool(new))
            q_edges = q_edges[q_edges > clock[0]]
            after = t >= clock[0]
            offsets.append(clock[0] - data[0])
            captured.append(final == new)
            tcq.append(q_edges[0] - clock[0] if final == new and q_edges.size
                       else numpy.nan)
            deviation.append(numpy.max(numpy.abs(q[after] - vdd * polarity)) / vdd)
        results.append(setup_hold(offsets, captured, tcq, deviation))
    setup = max(r[0] for r in results)
    hold = max(r[1] for r in results)
    return {"setup": setup, "hold": hold,
            "tcq_rise": results[0][2], "tcq_fall": results[1][2]}


def divider_toggle(corner, period, cycles=16):
    """Worst clock-to-q of dff and dffr dividers by 2, or raise if one slips."""
    ctx = spice.Context("des_toggle", corner, cells=CELLS)
    vdd = ctx.params["vdd"]
    first = 200e-12
    tstop = whole_ps(first + (cycles + 0.5) * period)
    release = first - period / 4

    lines = ["des divider toggle", ctx.includes(), supplies(vdd)]
    points = levels(first + period / 2 * numpy.arange(2 * cycles),
                    (numpy.arange(2 * cycles) + 1) % 2, vdd)
    lines.append(pwl_source("ck", "ck", points))
    lines.append("xck0 ck ckb vdd 0 inv")
    lines.append("xck1 ckb clk vdd 0 inv4")
    lines.append(pwl_source("rst", "rst", [(0, vdd), (release - SOURCE_EDGE / 2, vdd),
                                           (release + SOURCE_EDGE / 2, 0)]))
    lines.append("xdff qb_dff clk q_dff qb_dff vdd 0 dff")
    lines.append("xdffr qb_dffr clk rst q_dffr qb_dffr vdd 0 dffr")
    for cell in ("dff", "dffr"):
        for k in range(4):
            lines.append("xl_%s%d q_%s l_%s%d vdd 0 inv" % (cell, k, cell, cell, k))
    lines += operating_point(ctx, lines)
    lines.append(control(tstop, ["v(clk)", "v(q_dff)", "v(q_dffr)"], "toggle.txt"))
    spice.run("\n".join(lines), ctx.workdir, "toggle", tstop=tstop)
    wave = spice.read_wrdata(ctx.workdir / "toggle.txt")
    t = wave["time"]

    clock = edges(t, wave["v(clk)"], vdd, rising=True)
    clock = clock[clock < t[-1] - period / 4]
    worst = {}
    for cell in ("dff", "dffr"):
        q = wave["v(q_%s)" % cell]
        q_edges = numpy.sort(numpy.concatenate([edges(t, q, vdd, r) for r in (True, False)]))
        q_edges = q_edges[q_edges > clock[0]]
        if q_edges.size != clock.size:
            raise spice.SimulationError("%s made %d edges on %d clock edges at %g ps"
                                        % (cell, q_edges.size, clock.size, period * 1e12))
        delay = q_edges - clock
        if numpy.any(delay <= 0) or numpy.any(delay >= period):
            raise spice.SimulationError("%s slipped a cycle at %g ps" % (cell, period * 1e12))
        worst[cell] = float(delay.max())
    return worst


# ----------------------------------------------------------------------------
# clk_buf
# ----------------------------------------------------------------------------
def clk_buf_timing(corner, cycles=12):
    """Crossing skew, added half-period error and delay of clk_buf."""
    ctx = spice.Context("des_clk_buf", corner, cells=CELLS)
    vdd = ctx.params["vdd"]
    tstop = whole_ps(FIRST_EDGE + (cycles + 1) * PERIOD)

    lines = ["des clk_buf timing", ctx.includes(), supplies(vdd)]
    lines.append(pwl_source("in", "in_src", clock_points(FIRST_EDGE, cycles + 1, vdd)))
    lines.append(pwl_source("inb", "inb_src",
                            clock_points(FIRST_EDGE, cycles + 1, vdd, invert=True)))
    lines.append("xin0 in_src in_b vdd 0 inv")
    lines.append("xin1 in_b clk_in vdd 0 inv4")
    lines.append("xinb0 inb_src inb_b vdd 0 inv")
    lines.append("xinb1 inb_b clkb_in vdd 0 inv4")
    lines.append("xbuf clk_in clkb_in clk_a clk_b vdd 0 clk_buf")

    # slicer pin and the deserialiser's sampling flop on each phase
    for phase in ("a", "b"):
        lines.append("Cslicer_%s clk_%s 0 {%g*cscale}" % (phase, phase, SLICER_PIN))
        lines.append("xload_%s 0 clk_%s q_%s qb_%s vdd 0 dff" % (phase, phase, phase, phase))
    lines += operating_point(ctx, lines)
    lines.append(control(tstop, ["v(clk_in)", "v(clk_a)", "v(clk_b)"], "clk_buf.txt"))
    spice.run("\n".join(lines), ctx.workdir, "clk_buf", tstop=tstop)
    wave = spice.read_wrdata(ctx.workdir / "clk_buf.txt")
    t = wave["time"]

    settled = FIRST_EDGE + 2 * PERIOD
    found = {}
    for name in ("clk_in", "clk_a", "clk_b"):
        for rising in (True, False):
            times = edges(t, wave["v(%s)" % name], vdd, rising)
            found[name, rising] = times[times > settled]
    skew_rise, skew_fall, half = pair_timing(found["clk_a", True], found["clk_a", False],
                                             found["clk_b", True], found["clk_b", False],
                                             PERIOD)
    _, _, half_in = pair_timing(found["clk_in", True], found["clk_in", False],
                                found["clk_in", False], found["clk_in", True], PERIOD)
    delay = numpy.mean(found["clk_a", True][:4] - found["clk_in", True][:4])
    return {"skew_rise": skew_rise, "skew_fall": skew_fall,
            "half_error": half - half_in, "half_error_in": half_in, "delay": delay}


# ----------------------------------------------------------------------------
# Pin capacitance
# ----------------------------------------------------------------------------
def pin_caps(corner):
    """Charge-based capacitance of the des_1to4 inputs, rise and fall."""
    ctx = spice.Context("des_pins", corner, cells=CELLS)
    vdd = ctx.params["vdd"]
    pins = ["d", "clks", "clkr", "clk4"]
    window = 150e-12
    tstop = whole_ps(100e-12 + 2 * len(pins) * window)

    lines = ["des pin capacitance", ctx.includes(levels=LEVELS), supplies(vdd)]
    for k, pin in enumerate(pins):
        rise = 100e-12 + 2 * k * window
        lines.append(pwl_source(pin, pin + "_src", levels([rise, rise + window], [1, 0], vdd)))
        lines.append("Vsense_%s %s_src %s 0" % (pin, pin, pin))
    lines.append("xdes d clks clkr clk4 q0 q1 q2 q3 vdd 0 des_1to4")
    vectors = ["i(vsense_%s)" % pin for pin in pins]
    lines += operating_point(ctx, lines)
    lines.append(control(tstop, vectors, "pins.txt"))
    spice.run("\n".join(lines), ctx.workdir, "pins", tstop=tstop)
    wave = spice.read_wrdata(ctx.workdir / "pins.txt")
    t = wave["time"]

    caps = {}
    for k, pin in enumerate(pins):
        rise = 100e-12 + 2 * k * window
        current = wave["i(vsense_%s)" % pin]
        up = pin_capacitance(t, current, rise - window / 2, rise + window / 2, vdd)
        down = pin_capacitance(t, current, rise + window / 2, rise + 3 * window / 2, vdd)
        caps[pin] = (up + down) / 2
    return caps


# ----------------------------------------------------------------------------
# Deserialiser
# ----------------------------------------------------------------------------
def deserialiser(corner, window):
    """Two des_1to4 (slicer A and B) with a PRBS stream each."""
    ctx = spice.Context("des", corner, cells=CELLS)
    vdd = ctx.params["vdd"]
    strobes = BITS + 20
    tstop = whole_ps(FIRST_EDGE + strobes * PERIOD)
    release = FIRST_EDGE + 3 * PERIOD + 0.25 * PERIOD
    sent = {phase: prbs7(BITS, seed) for phase, seed in SEEDS.items()}
    launch = {"a": FIRST_EDGE + PERIOD * (6 + numpy.arange(BITS)) + DATA_DELAY}
    launch["b"] = launch["a"] + PERIOD / 2

    lines = ["des deserialiser", ctx.includes(levels=LEVELS), supplies(vdd)]

    # clocks from complementary chains
    lines.append(pwl_source("cka", "cka_src", clock_points(FIRST_EDGE, strobes, vdd)))
    lines.append(pwl_source("ckb", "ckb_src", clock_points(FIRST_EDGE, strobes, vdd, True)))
    for phase in ("a", "b"):
        lines.append("xck%s0 ck%s_src ck%s_b vdd 0 inv" % (phase, phase, phase))
        lines.append("xck%s1 ck%s_b clk_%s vdd 0 inv4" % (phase, phase, phase))

    # word clock from a Johnson pair on the falling edge of clk_a
    lines.append(pwl_source("rst", "rst", [(0, vdd), (release - SOURCE_EDGE / 2, vdd),
                                           (release + SOURCE_EDGE / 2, 0)]))
    lines.append("xdivclk clk_a clk_a_b vdd 0 inv")
    lines.append("xdiv1 div2_b clk_a_b rst div1 div1_b vdd 0 dffr")
    lines.append("xdiv2 div1 clk_a_b rst div2 div2_b vdd 0 dffr")
    lines.append("xw0 div2 div2_n vdd 0 inv")
    lines.append("xw1 div2_n clk4 vdd 0 inv4")

    # data from the slicers' stand-in drivers
    for phase in ("a", "b"):
        points = levels(launch[phase], sent[phase], vdd)
        lines.append(pwl_source("d" + phase, "d%s_src" % phase, points))
        lines.append("xd%s0 d%s_src d%s_n vdd 0 inv" % (phase, phase, phase))
        lines.append("xd%s1 d%s_n d%s vdd 0 inv" % (phase, phase, phase))

    # deserialisers on their own supplies
    lines.append("Vdd_a vdd_a 0 %g" % vdd)
    lines.append("Vdd_b vdd_b 0 %g" % vdd)
    lines.append("xdes_a da clk_a clk_a clk4 qa0 qa1 qa2 qa3 vdd_a 0 des_1to4")
    lines.append("xdes_b db clk_b clk_a clk4 qb0 qb1 qb2 qb3 vdd_b 0 des_1to4")
    for phase in ("a", "b"):
        for k in range(4):
            lines.append("Cout_%s%d q%s%d 0 {%g*cscale}" % (phase, k, phase, k, OUTPUT_LOAD))

    t0 = release + 4 * WORD_PERIOD
    t1 = t0 + 8 * WORD_PERIOD
    measures = ("meas tran idd_a avg i(vdd_a) from=%gp to=%gp\n"
                "meas tran idd_b avg i(vdd_b) from=%gp to=%gp\n"
                % (t0 * 1e12, t1 * 1e12, t0 * 1e12, t1 * 1e12))
    vectors = ["v(clk_a)", "v(clk_b)", "v(clk4)", "v(da)", "v(db)"]
    for phase in ("a", "b"):
        vectors += ["v(q%s%d)" % (phase, k) for k in range(4)]
        vectors += ["v(xdes_%s.%s)" % (phase, node) for node in
                    ("held", "r0", "r1", "r2", "r3")]
    lines += operating_point(ctx, lines)
    lines.append(control(tstop, vectors, "des.txt", measures))
    figures = spice.run("\n".join(lines), ctx.workdir, "des", tstop=tstop)
    wave = spice.read_wrdata(ctx.workdir / "des.txt")
    t = wave["time"]

    clk4 = edges(t, wave["v(clk4)"], vdd, rising=True)
    clk4 = clk4[(clk4 > release) & (clk4 + WORD_PERIOD / 2 < t[-1])]
    result = {"idd_a": -figures["idd_a"], "idd_b": -figures["idd_b"]}
    clock = {"a": edges(t, wave["v(clk_a)"], vdd, rising=True),
             "b": edges(t, wave["v(clk_b)"], vdd, rising=True)}
    for phase in ("a", "b"):
        words = numpy.stack([sample_logic(t, wave["v(q%s%d)" % (phase, k)],
                                          clk4 + WORD_PERIOD / 2, vdd)
                             for k in range(4)], axis=1)
        received = words.reshape(-1)
        offset, errors, bits = find_offset(sent[phase], received)

        # latency from the bit's edge at d to its word at q
        d_edges = numpy.sort(numpy.concatenate(
            [edges(t, wave["v(d%s)" % phase], vdd, rising) for rising in (True, False)]))
        changes = launch[phase][numpy.nonzero(numpy.diff(sent[phase]))[0] + 1]
        driver = numpy.median([d_edges[numpy.abs(d_edges - c).argmin()] - c
                               for c in changes])
        q_edges = numpy.concatenate([edges(t, wave["v(q%s%d)" % (phase, k)], vdd, rising)
                                     for k in range(4) for rising in (True, False)])
        capture_tcq = numpy.median([q - clk4[clk4 < q][-1] for q in q_edges
                                    if numpy.any(clk4 < q)])
        index = offset + numpy.arange(bits)
        ready = clk4[index // 4] + capture_tcq
        latency = ready - (launch[phase][:bits] + driver)

        # timing of each stage against its own clock
        held = numpy.concatenate([edges(t, wave["v(xdes_%s.held)" % phase], vdd, r)
                                  for r in (True, False)])
        shift = numpy.concatenate([edges(t, wave["v(xdes_%s.r%d)" % (phase, k)], vdd, r)
                                   for k in range(4) for r in (True, False)])
        stages = {"sample": window_slack(d_edges, clock[phase], window["setup"], window["hold"]),
                  "retime": window_slack(held, clock["a"], window["setup"], window["hold"]),
                  "capture": window_slack(shift, clk4, window["setup"], window["hold"])}
        result[phase] = {"errors": errors, "bits": bits, "offset": offset,
                         "latency_max": float(latency.max()),
                         "latency_min": float(latency.min()),
                         "stages": stages}
    return result


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def show(name, value, scale=1.0):
    print("%s = %.4g" % (name, value * scale))


def main(argv=None):
    parser = argparse.ArgumentParser(description="des_1to4, flip-flop and clk_buf testbench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--part", default="all",
                        choices=["all", "flops", "toggle", "clk_buf", "pins", "des"])
    args = parser.parse_args(argv)

    if args.part in ("all", "flops", "des"):
        windows = {}
        for cell in (("dff", "dffr") if args.part != "des" else ("dff",)):
            windows[cell] = flop_window(args.corner, cell)
            for key, value in windows[cell].items():
                show("%s_%s_ps" % (cell, key), value, 1e12)

    if args.part in ("all", "toggle"):
        periods = {"strobe": PERIOD, "double": PERIOD / 2}
        for name, period in periods.items():
            for cell, delay in divider_toggle(args.corner, period).items():
                show("%s_toggle_%s_tcq_ps" % (cell, name), delay, 1e12)

    if args.part in ("all", "clk_buf"):
        for key, value in clk_buf_timing(args.corner).items():
            show("clk_buf_%s_ps" % key, value, 1e12)

    if args.part in ("all", "pins"):
        for pin, value in pin_caps(args.corner).items():
            show("des_pin_%s_ff" % pin, value, 1e15)

    if args.part in ("all", "des"):
        result = deserialiser(args.corner, windows["dff"])
        failed = False
        for phase in ("a", "b"):
            figures = result[phase]
            show("des_%s_errors" % phase, figures["errors"])
            show("des_%s_bits" % phase, figures["bits"])
            show("des_%s_offset" % phase, figures["offset"])
            show("des_%s_latency_max_ps" % phase, figures["latency_max"], 1e12)
            show("des_%s_latency_min_ps" % phase, figures["latency_min"], 1e12)
            for stage, (setup, hold) in figures["stages"].items():
                show("des_%s_%s_setup_slack_ps" % (phase, stage), setup, 1e12)
                show("des_%s_%s_hold_slack_ps" % (phase, stage), hold, 1e12)
                failed |= setup < 0 or hold < 0
            failed |= figures["errors"] > 0 or figures["bits"] < MIN_BITS
            show("des_%s_idd_ua" % phase, result["idd_" + phase], 1e6)
        if failed:
            print("des: words do not match the sent bits or a slack is negative")
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
