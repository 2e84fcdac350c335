# ----------------------------------------------------------------------------
# lane.py: transistor lane deck, its codes and its figures
# ----------------------------------------------------------------------------
"""The whole lane in one transient: a PRBS7 read burst from the bench DRAM
through the board channel into the IP, then a 32-bit write burst back.

Until the training logic exists, the codes come from a stated calculation on
a short probe run of the same IP and bench at the same corner:

* Vref is half the pad's DC high level, the sum of the pad pulse's cursors.
* The DFE weight cancels the first post-cursor h1, half on each side of the
  decision, so the tap code is h1 over the DAC's two-sided trip shift per
  code (the resolve bench's DC sweep, run at the corner).
* The strobe code puts the slicers' clock edges on the peak of the summer
  output's pulse. The strobe delay is measured at codes 0, 64, 128 and 192
  in one probe run and interpolated linearly between them.
* rd_gate opens and rx_rst falls in the static preamble at the AP pads.
  The clock gate after the interpolator opens only while its input is low,
  so the first edge it passes is a whole edge of the toggling preamble.

The word position of every bit follows from the simulated clock edges, not
from the data. Bit n is the bit whose summer-output peak falls within half
a UI of the sampling edge. The deserialisers put the decisions of clk_a
edges m-5 to m-2 (and of the clk_b edge after each) into the word captured
between clk_a edges m and m+1, oldest in rx_word bit 0.
"""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from samphire import channel, netlist, spice, strobe
from samphire.measure import bits, energy, eye, latency, prbs

ROOT = Path(__file__).resolve().parents[1]

UI = 1 / 9.6e9
TCK = 2 * UI
WORD = 4 * TCK

LEAF_CELLS = ["inv", "inv4", "nand2", "nor2", "dlatch", "dff", "dffr", "mux2",
              "rx_summer", "tap_dac", "slicer", "clk_buf",
              "dqs_rx", "delay_bias", "delay_cell", "interp_mux", "interp_mix",
              "interp_xor", "drv_leg", "predriver", "tx_mux2"]
LEVELS = ["dfe_pair", "des_1to4", "slave_delay", "quad_interp", "clk_tree",
          "strobe_path", "dq_drv", "dqs_odt", "tx_clkdiv", "ser_8to2",
          "tx_path", "bit_clock_load", "samphire_dq"]
CHANNEL = ROOT / "build" / "channel" / "board.sp"

# bench DRAM, nominal at every corner
DRAM_OHMS = 40.0
DRAM_PAD = 200e-15
DRAM_EDGE = 30e-12          # 0 to 100 percent, linear

# bench sources into the IP
SOURCE_OHMS = 200.0
CODE_OHMS = 1000.0
VREF_OHMS = 500.0
VREF_DECAP = 2e-12
WCK_OHMS = 50.0
CONTROL_EDGE = 30e-12
BIAS = {"ibias_a": 100e-6, "ibias_b": 100e-6, "iref_a": 52e-6, "iref_b": 52e-6}
BIAS_SHUNT = 1e6
WCK_LEAD = 3.0e-9           # wck start ahead of the write turnaround
WR_CLK_DELAY = 100e-12      # wck edge to wr_clk, about, at tt
TX_LATENCY = 2.2e-9         # wr_clk edge to bit 0 at the AP pad, about
CHANNEL_DELAY = 1.0e-9

# codes
VREF_STEP = 2.5e-3
VREF_CODES = 128
TAP_CODES = 32
STROBE_CODES = 256
DRIVE_CODE = 16
ODT_CODE = 16
EYE_MARGIN = 25e-3
STEP = "1p"

# read protocol, in strobe periods
T_START = 0.4e-9
STATIC_PREAMBLE = 3
TOGGLE_PREAMBLE = 8         # longer than the strobe path's delay at ss_hot
POSTAMBLE = 8
WRITE_BITS = 32

SUPPLIES = ["vdd_rx", "vdd_des", "vdd_clk", "vdd_strobe", "vdd_tx", "vdd_load"]
ENERGY_WEIGHTS = {"vdd_rx": 1.0, "vdd_des": 1.0, "vdd_clk": 1.0,
                  "vdd_strobe": 1.0 / 8}


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------
@dataclass
class Plan:
    """Codes and event times of one lane run."""

    vref_code: int = 50
    tap_code: int = 0
    strobe_code: int = 0
    vbias: float = 0.3
    odt_code: int = ODT_CODE
    pu_code: int = DRIVE_CODE
    pd_code: int = DRIVE_CODE
    release: float = T_START + 2 * TCK
    read_bits: list = field(default_factory=prbs.read_burst)
    write_bits: list = field(default_factory=lambda: prbs.prbs7(WRITE_BITS))
    write: bool = True
    flight: float = 0.0             # board channel, DRAM pad to AP pad
    summer_delay: float = 0.0       # DRAM bit start to summer-output peak
    gain: float = 1.0               # summer gain at the tap code
    notes: list = field(default_factory=list)

    t_static = T_START

    @property
    def t_toggle(self):
        return self.t_static + STATIC_PREAMBLE * TCK

    @property
    def t_bit0(self):
        return self.t_toggle + TOGGLE_PREAMBLE * TCK

    @property
    def t_burst_end(self):
        return self.t_bit0 + len(self.read_bits) * UI

    @property
    def t_postamble_end(self):
        return self.t_burst_end + POSTAMBLE * TCK

    @property
    def t_gate_open(self):
        """One strobe period into the static preamble at the AP pads."""
        return self.t_static + self.flight + TCK

    @property
    def t_gate_close(self):
        return self.t_postamble_end + self.flight + 4 * TCK

    @property
    def t_turnaround(self):
        return self.t_gate_close + 2 * TCK

    @property
    def t_wck(self):
        """wck starts here; it is held low through the read burst."""
        return self.t_turnaround - WCK_LEAD

    @property
    def t_tx_release(self):
        """tx_rst falls in the middle of a low half of wck."""
        return self.t_wck + 3 * TCK + 1.5 * UI

    def wr_clk(self, index):
        """Predicted rising edge of wr_clk, from the first wck edge after
        tx_rst falls; the launch flops take their data half a word earlier,
        so a prediction within 400 ps serves."""
        return self.t_wck + 4 * TCK + WR_CLK_DELAY + index * WORD

    @property
    def write_edges(self):
        """The wr_clk edges that launch the four write words."""
        first = 0
        while self.wr_clk(first) < self.t_turnaround - TX_LATENCY:
            first += 1
        return [self.wr_clk(first + w) for w in range(WRITE_BITS // 8 + 1)]

    @property
    def t_end(self):
        if not self.write:
            return self.t_gate_close
        return self.write_edges[0] + TX_LATENCY + CHANNEL_DELAY + (WRITE_BITS + 8) * UI


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def pwl(events, start, edge):
    """A PWL waveform that steps to each value at each time."""
    points, value = [(0.0, start)], start
    for time, new in events:
        if new == value:
            continue
        points += [(time - edge / 2, value), (time + edge / 2, new)]
        value = new
    for (t0, _), (t1, _) in zip(points, points[1:]):
        if t1 <= t0:
            raise ValueError("PWL times do not rise at %g s" % t1)
    return "pwl(" + " ".join("%.5e %.5g" % p for p in points) + ")"


def dram(plan, vddq):
    """The DRAM's drivers: 40 ohm behind a PWL source, 200 fF pad.

    While it receives, the same 40 ohm to a source at 0 V is its ODT.
    """
    dq = [(plan.t_bit0 + k * UI, vddq * bit) for k, bit in enumerate(plan.read_bits)]
    dq.append((plan.t_burst_end, 0.0))
    strobe_t, strobe_c = [], [(plan.t_static, vddq)]
    cycles = TOGGLE_PREAMBLE + len(plan.read_bits) // 2 + POSTAMBLE
    for cycle in range(cycles):
        start = plan.t_toggle + cycle * TCK
        strobe_t += [(start, vddq), (start + UI, 0.0)]
        strobe_c += [(start, 0.0), (start + UI, vddq)]
    strobe_c.append((plan.t_postamble_end + UI, 0.0))
    lines = []
    for pin, events in (("dq", dq), ("dqs_t", strobe_t), ("dqs_c", strobe_c)):
        lines += ["vdram_%s dram_src_%s 0 %s" % (pin, pin, pwl(events, 0.0, DRAM_EDGE)),
                  "rdram_%s dram_src_%s dram_%s %g" % (pin, pin, pin, DRAM_OHMS),
                  "cdram_%s dram_%s 0 %g" % (pin, pin, DRAM_PAD),
                  "xch_%s dram_%s %s board_channel" % (pin, pin, pin)]
    return lines


def static(node, value, ohms=CODE_OHMS):
    return ["v%s %s_src 0 %.5g" % (node, node, value),
            "r%s %s_src %s %g" % (node, node, node, ohms)]


def control(node, start, events, ohms=SOURCE_OHMS):
    return ["v%s %s_src 0 %s" % (node, node, pwl(events, start, CONTROL_EDGE)),
            "r%s %s_src %s %g" % (node, node, node, ohms)]


def code(prefix, value, width, vdd):
    lines = []
    for bit in range(width):
        lines += static("%s%d" % (prefix, bit), vdd if (value >> bit) & 1 else 0.0)
    return lines


def ip_call():
    ports = ["dq", "dqs_t", "dqs_c", "vref", "rd_gate", "rx_rst", "vbias",
             "ibias_a", "ibias_b", "iref_a", "iref_b"]
    ports += ["sc%d" % k for k in range(8)] + ["tc%d" % k for k in range(5)]
    ports += ["pu%d" % k for k in range(5)] + ["pd%d" % k for k in range(5)]
    ports += ["odt%d" % k for k in range(5)] + ["odt_en", "wck", "tx_rst"]
    ports += ["tx%d" % k for k in range(8)] + ["wr_clk"]
    ports += ["rx%d" % k for k in range(8)] + ["rd_clk", "word_valid", "vddq"]
    ports += SUPPLIES + ["0"]
    return "xip " + " ".join(ports) + " samphire_dq"


def next_stages():
    """The RTL's input flops on rx_word and word_valid."""
    lines = ["xrtl_rx%d rx%d rd_clk rtl_q%d rtl_qb%d vdd_load 0 dff" % (k, k, k, k)
             for k in range(8)]
    lines.append("xrtl_valid word_valid rd_clk rtl_valid rtl_valid_b vdd_load 0 dff")
    return lines


def deck_text(ctx, plan, tstop, nodes):
    vdd, vddq = ctx.params["vdd"], ctx.params["vddq"]
    lines = ["samphire-dq lane at %s" % ctx.corner,
             ctx.includes(LEVELS).rstrip(), ""]
    lines += ["* supplies"] + ["v%s %s 0 {vdd}" % (s, s) for s in SUPPLIES]
    lines += ["vvddq vddq 0 {vddq}", ""]
    lines += ["* bench DRAM and board channels"] + dram(plan, vddq) + [""]

    lines += ["* vref, biases and codes",
              "vvref vref_src 0 %.5g" % (plan.vref_code * VREF_STEP),
              "rvref vref_src vref %g" % VREF_OHMS,
              "cvref vref 0 %g" % VREF_DECAP]
    lines += static("vbias", plan.vbias)
    for node, current in BIAS.items():
        lines += ["i%s %s 0 %g" % (node, node, current),
                  "r%s_shunt %s 0 %g" % (node, node, BIAS_SHUNT)]
    lines += code("sc", plan.strobe_code, 8, vdd) + code("tc", plan.tap_code, 5, vdd)
    lines += code("odt", plan.odt_code, 5, vdd) + code("pu", plan.pu_code, 5, vdd)
    lines += code("pd", plan.pd_code, 5, vdd) + [""]

    lines += ["* read controls"]
    lines += control("rd_gate", 0.0, [(plan.t_gate_open, vdd), (plan.t_gate_close, 0.0)])
    lines += control("rx_rst", vdd, [(plan.release, 0.0), (plan.t_gate_close, vdd)])
    lines += control("odt_en", vdd, [(plan.t_turnaround, 0.0)]) + [""]

    lines += ["* write clock, and tx_word from the RTL's launch flops on wr_clk"]
    if plan.write:
        lines += ["vwck wck_src 0 pulse(0 %g %.5e %.5e %.5e %.5e %.5e)"
                  % (vdd, plan.t_wck, CONTROL_EDGE, CONTROL_EDGE, UI - CONTROL_EDGE, TCK)]
    else:
        lines += ["vwck wck_src 0 0"]
    lines += ["rwck wck_src wck %g" % WCK_OHMS]
    lines += control("tx_rst", vdd, [(plan.t_tx_release, 0.0)] if plan.write else [])
    words = [plan.write_bits[8 * w:8 * w + 8] for w in range(WRITE_BITS // 8)]
    for bit in range(8):
        events = []
        if plan.write:
            edges = plan.write_edges
            events = [(edge - WORD / 2, vdd * word[bit]) for edge, word in zip(edges, words)]
            events.append((edges[-1] - WORD / 2, 0.0))
        lines += control("txd%d" % bit, 0.0, events)
        lines.append("xlaunch%d txd%d wr_clk tx%d tx%d_b vdd_load 0 dff" % (bit, bit, bit, bit))
    lines.append("")

    lines += ["* IP and its next stages", ip_call()] + next_stages()
    lines += ["", ".end"]
    # A 1 Gohm shunt on every node lets the operating point converge at the
    # cold corners, where gmin and source stepping both failed without it.
    lines.insert(-1, ".option rshunt=1e9")
    circuit = netlist.add_wire_loads("\n".join(lines) + "\n", top=True)
    circuit = circuit.replace(
        ".include %s" % ctx.netlist,
        ".include %s\n.include %s" % (ctx.netlist, CHANNEL), 1)
    body = circuit.rstrip()
    if not body.endswith(".end"):
        raise ValueError("deck without .end")
    run = [".control", "tran %s %.5e" % (STEP, tstop),
           "let t_end = time[length(time)-1]", "print t_end",
           "linearize", "set wr_singlescale", "set wr_vecnames",
           "wrdata %s %s" % ("lane.data", " ".join(nodes)), ".endc", ".end"]
    return body[:-4] + "\n".join(run) + "\n"


def nodes(currents=True):
    names = ["v(dq)", "v(dram_dq)", "v(vref)", "v(rd_clk)", "v(word_valid)",
             "v(wr_clk)", "v(xip.clk_a)", "v(xip.clk_b)",
             "v(xip.xpair.sum_a_p)", "v(xip.xpair.sum_a_n)",
             "v(xip.xpair.sum_b_p)", "v(xip.xpair.sum_b_n)",
             "v(xip.qa)", "v(xip.qb)"]
    names += ["v(rx%d)" % k for k in range(8)]
    if currents:
        names += ["i(v%s)" % s for s in SUPPLIES]
    return names


def simulate(ctx, plan, name, tstop, currents=True):
    text = deck_text(ctx, plan, tstop, nodes(currents)).replace(
        "wrdata lane.data", "wrdata %s.data" % name)
    spice.run(text, ctx.workdir, name, tstop=tstop)
    return spice.read_wrdata(ctx.workdir / (name + ".data"))


# ----------------------------------------------------------------------------
# Probe runs and codes
# ----------------------------------------------------------------------------
def rising(t, v, level, after=0.0):
    edges = latency.crossings(t, v, level, rising=True)
    return edges[edges > after]


PROBE_CODES = [0, 64, 128, 192]
PROBE_LEAD = 5              # strobe periods at code 0 before the first step
PROBE_CYCLES = 3            # strobe periods at each later code
PROBE_PASSED = 150e-12      # an edge this long after a step has seen the new code
PROBE_BEFORE = 40e-12       # and one this soon after the next step has not


def probe_plan(vbias):
    """A toggling strobe whose code steps through PROBE_CODES, and a lone DQ
    bit 1 UI after the fourth. rx_rst falls in the static preamble."""
    plan = Plan(vbias=vbias, write=False, flight=channel.delay("board"))
    plan.read_bits = [0] * 4 + [1] + [0] * 35
    plan.release = plan.t_static + plan.flight + 2 * TCK
    return plan


def code_step(plan, index):
    """When PROBE_CODES[index] reaches the interpolator: half a UI after a
    strobe edge reaches the AP pads, so no edge is mid-way through it."""
    return plan.t_toggle + plan.flight + UI / 2 + \
        (PROBE_LEAD + (index - 1) * PROBE_CYCLES) * TCK


def probe(ctx, vbias):
    """One transient of the IP for the strobe delay and the pad pulse."""
    plan = probe_plan(vbias)
    tstop = code_step(plan, len(PROBE_CODES)) + PROBE_BEFORE
    vdd = ctx.params["vdd"]
    text = deck_text(ctx, plan, tstop, nodes(currents=False))
    for bit in range(8):
        events = [(code_step(plan, index), vdd * ((value >> bit) & 1))
                  for index, value in enumerate(PROBE_CODES) if index > 0]
        start = vdd * ((PROBE_CODES[0] >> bit) & 1)
        old = "vsc%d sc%d_src 0 %.5g" % (bit, bit, start)
        if old not in text:
            raise ValueError("no strobe code source %d in the probe deck" % bit)
        text = text.replace(old, "vsc%d sc%d_src 0 %s" % (bit, bit, pwl(events, start, CONTROL_EDGE)))
    text = text.replace("wrdata lane.data", "wrdata probe.data")
    spice.run(text, ctx.workdir, "probe", tstop=tstop)
    return plan, spice.read_wrdata(ctx.workdir / "probe.data")


def strobe_delays(plan, wave, vdd):
    """Absolute delay from the DRAM's dqs_t rising edge to clk_a rising at
    every probe code.

    The last clk_a edge that saw each code gives its phase modulo TCK. The
    first edge after the strobe reaches the AP, at code 0, fixes the whole
    periods; a first edge lost in the slew-limited phases makes every delay
    one period long, which moves no code and no sampling edge.
    """
    t = wave["time"]
    edges = rising(t, wave["v(xip.clk_a)"], vdd / 2, plan.t_toggle + plan.flight)
    if edges.size == 0:
        raise spice.SimulationError("no clk_a edge in the probe run")
    delays = {}
    for index, value in enumerate(PROBE_CODES):
        low = plan.t_toggle if index == 0 else code_step(plan, index) + PROBE_PASSED
        high = code_step(plan, index + 1) + PROBE_BEFORE
        inside = edges[(edges > low) & (edges < high)]
        if inside.size == 0:
            raise spice.SimulationError("no clk_a edge at probe code %d" % value)
        phase = (inside[-1] - plan.t_toggle) % TCK
        near = edges[0] - plan.t_toggle if index == 0 else \
            delays[0] + value * TCK / STROBE_CODES
        delays[value] = absolute(phase, near)
    return delays


def pad_pulse(plan, wave):
    """Cursors of the pad pulse and the summer outputs' peak time."""
    t = wave["time"]
    start = plan.t_bit0 + 4 * UI
    window = (t > start + plan.flight - UI) & (t < start + plan.flight + 6 * UI)
    pad = wave["v(dq)"] - float(numpy.interp(start + plan.flight - UI, t, wave["v(dq)"]))
    peak = t[window][numpy.argmax(pad[window])]
    cursors = [float(numpy.interp(peak + k * UI, t, pad)) for k in range(-1, 15)
               if peak + k * UI < t[-1]]
    peaks = []
    for side in ("a", "b"):
        vd = wave["v(xip.xpair.sum_%s_p)" % side] - wave["v(xip.xpair.sum_%s_n)" % side]
        peaks.append(t[window][numpy.argmax(vd[window])])
    return {"h0": cursors[1], "h1": cursors[2], "dc_high": float(sum(cursors)),
            "summer_delay": float(numpy.mean(peaks)) - start}


def tap_table(ctx):
    """Two-sided trip shift and summer gain at tap codes 0, 8, 16 and 31."""
    sys.path.insert(0, str(ROOT / "benches"))
    import resolve
    codes = [0, 8, 16, 31]
    _, table = resolve.run_dc(ctx, codes)
    shift = [abs(table[c, 0]["trip"] - table[c, 1]["trip"]) for c in codes]
    gain = [(table[c, 0]["gain"] + table[c, 1]["gain"]) / 2 for c in codes]
    return codes, shift, gain


def absolute(phase, near):
    """The delay congruent to phase modulo TCK nearest to near."""
    return phase + TCK * round((near - phase) / TCK)


def delay_at(delays, code_value):
    knots = sorted(delays) + [STROBE_CODES]
    values = [delays[c] for c in sorted(delays)] + [delays[0] + TCK]
    return float(numpy.interp(code_value, knots, values))


def choose_strobe_code(delays, target):
    """The code whose delay lands on target modulo 1 UI.

    delays maps the probe codes to absolute delays, and code 256 is code 0
    one strobe period later. Of the codes that fit, the one nearest the
    middle of the range is taken, away from the wrap.
    """
    knots = sorted(delays) + [STROBE_CODES]
    values = [delays[c] for c in sorted(delays)] + [delays[0] + TCK]
    if any(b <= a for a, b in zip(values, values[1:])):
        raise spice.SimulationError("strobe delay not rising over the probe codes: %s ps"
                                    % ["%.1f" % (v * 1e12) for v in values])
    fits = []
    for turn in range(-8, 9):
        want = target + turn * UI
        if values[0] <= want < values[-1]:
            fits.append(int(round(float(numpy.interp(want, values, knots)))) % STROBE_CODES)
    if not fits:
        raise spice.SimulationError("no strobe code reaches %.1f ps" % (target * 1e12))
    return min(fits, key=lambda c: abs(c - STROBE_CODES / 2))


def plan(ctx, tap_off=False):
    """The codes and times of the lane at the context's corner."""
    vdd = ctx.params["vdd"]
    vbias, slave = strobe.slave_bias(ctx)
    base, wave = probe(ctx, vbias)
    delays = strobe_delays(base, wave, vdd)
    pulse = pad_pulse(base, wave)

    codes, shift, gains = tap_table(ctx)
    per_code = float(numpy.polyfit(codes, shift, 1)[0])
    tap = 0 if tap_off else int(numpy.clip(round(pulse["h1"] / per_code), 0, TAP_CODES - 1))
    vref = int(numpy.clip(round(pulse["dc_high"] / 2 / VREF_STEP), 0, VREF_CODES - 1))

    target = pulse["summer_delay"]
    chosen = choose_strobe_code(delays, target)
    delay = delay_at(delays, chosen)

    result = Plan(vref_code=vref, tap_code=tap, strobe_code=chosen, vbias=vbias,
                  flight=base.flight)
    result.summer_delay = target
    result.gain = float(numpy.interp(tap, codes, gains))

    # released in the static preamble, as the strobe bench's release cases
    # run it, so the first toggling edge is the first passed
    result.release = result.t_static + result.flight + 2 * TCK

    result.notes = [
        "slave delay bias %.4f V for %.1f ps" % (vbias, slave * 1e12),
        "pad pulse h0 %.1f mV, h1 %.1f mV, DC high %.1f mV; summer peak %.1f ps after the DRAM bit"
        % (pulse["h0"] * 1e3, pulse["h1"] * 1e3, pulse["dc_high"] * 1e3, target * 1e12),
        "vref code %d (%.1f mV), half the DC high level" % (vref, vref * VREF_STEP * 1e3),
        "tap code %d, h1 over %.2f mV a code%s" % (tap, per_code * 1e3,
                                                  " (tap held off)" if tap_off else ""),
        "strobe delay %s ps at codes %s; code %d for %.1f ps (interpolated)"
        % ("/".join("%.1f" % (delays[c] * 1e12) for c in PROBE_CODES),
           "/".join(str(c) for c in PROBE_CODES), chosen, delay * 1e12),
        "summer gain %.2f at the tap code; rx_rst falls at %.3f ns"
        % (result.gain, result.release * 1e9)]
    return result


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def word_map(plan, wave, vdd):
    """Burst bit index of every rx_word position, word by word.

    Returns the capture edges of the words held while word_valid is high,
    with an (8,) array of bit indices for each.
    """
    t = wave["time"]
    clk_a = rising(t, wave["v(xip.clk_a)"], vdd / 2)
    clk_b = rising(t, wave["v(xip.clk_b)"], vdd / 2)
    captures = rising(t, wave["v(rd_clk)"], vdd / 2)
    centre = plan.t_bit0 + plan.summer_delay
    out = []
    for capture in captures:
        before = clk_a[clk_a < capture]
        if before.size < 6:
            continue
        valid = float(numpy.interp(capture + WORD / 2, t, wave["v(word_valid)"]))
        if valid < vdd / 2:
            continue
        index = []
        for edge in before[-6:-2]:
            after = clk_b[clk_b > edge]
            if after.size == 0:
                raise ValueError("no clk_b edge after clk_a at %g s" % edge)
            for sample in (edge, after[0]):
                index.append(int(round((sample - centre) / UI)))
        out.append((capture, numpy.array(index)))
    if not out:
        raise ValueError("no word was captured while word_valid was high")
    return out


def read_figures(plan, wave, vdd):
    t = wave["time"]
    words = word_map(plan, wave, vdd)
    sent = numpy.array(plan.read_bits)
    waves = [wave["v(rx%d)" % k] for k in range(8)]
    values = bits.sample_words(t, waves, [capture + WORD / 2 for capture, _ in words], vdd)
    received = {}
    first_word = None
    for (capture, index), value in zip(words, values):
        for position, n in enumerate(index):
            if 0 <= n < len(sent):
                received[n] = int(value[position])
                if n == bits.WORD_BITS - 1:
                    first_word = capture
    search = bits.align(sent, values.reshape(-1), 8 * 4)
    where = numpy.nonzero(numpy.concatenate([i for _, i in words]) == 0)[0]
    predicted = int(where[0]) if where.size else -1
    stream = [received.get(n, -1) for n in range(len(sent))]
    missing = stream.count(-1)
    errors = missing + sum(1 for n, bit in enumerate(stream) if bit >= 0 and bit != sent[n])
    if first_word is None:
        raise ValueError("bit 7 of the burst reached no valid word")

    # the first 8-bit word is whole once bit 7 is captured, whatever the
    # rotation, so the latency runs to the word that holds bit 7
    pad_start = latency.first_edge(t, wave["v(dq)"], plan.vref_code * VREF_STEP,
                                   rising=True, after=plan.t_bit0)
    ready = latency.word_ready_time(t, waves, first_word, vdd)
    framing = abs(predicted - search) if predicted >= 0 else len(sent)
    figures = {"read_errors": errors, "read_bits": len(sent) - missing,
               "latency_ns": latency.latency(pad_start, ready),
               "read_words": len(words), "rotation": predicted,
               "rotation_search": search, "framing_error_bits": framing}
    return figures, words, pad_start


def eye_figure(plan, wave, vdd):
    """Summer-output eye of both slices at Vref +-25 mV referred to the pad."""
    t = wave["time"]
    centre = plan.t_bit0 + plan.summer_delay
    slices = []
    for side, clock in (("a", "v(xip.clk_a)"), ("b", "v(xip.clk_b)")):
        edges = rising(t, wave[clock], vdd / 2)
        index = numpy.round((edges - centre) / UI).astype(int)
        keep = (index >= 1) & (index < len(plan.read_bits) - 1)
        keep &= (edges - UI / 2 > t[0]) & (edges + UI / 2 < t[-1])
        values = numpy.array(plan.read_bits)[index[keep]]
        vd = wave["v(xip.xpair.sum_%s_p)" % side] - wave["v(xip.xpair.sum_%s_n)" % side]
        slices.append((edges[keep], values, vd))
    threshold = EYE_MARGIN * plan.gain
    return eye.eye_width_two_slices(t, slices[0], slices[1], threshold, UI), slices


def write_figures(plan, wave, vddq):
    sys.path.insert(0, str(ROOT / "benches"))
    import write
    t = wave["time"]
    start = plan.write_edges[0]
    received = write.sample_burst(t, wave["v(dram_dq)"], vddq / 4, UI, start, WRITE_BITS)
    errors = write.count_errors(plan.write_bits, received["bits"])
    return {"write_errors": errors, "write_bits": WRITE_BITS}


def energy_figure(plan, wave, vdd, pad_start):
    t = wave["time"]
    t0, t1 = pad_start, pad_start + len(plan.read_bits) * UI
    parts = {s: energy.energy(t, wave["i(v%s)" % s], vdd, t0, t1) for s in ENERGY_WEIGHTS}
    return energy.energy_per_bit(parts, len(plan.read_bits), ENERGY_WEIGHTS), parts


def measure(ctx, plan, wave):
    vdd, vddq = ctx.params["vdd"], ctx.params["vddq"]
    figures, _, pad_start = read_figures(plan, wave, vdd)
    figures.update(write_figures(plan, wave, vddq))
    width, _ = eye_figure(plan, wave, vdd)
    figures["eye_width_ui"] = width
    figures["energy_pj_bit"], parts = energy_figure(plan, wave, vdd, pad_start)
    for supply, value in parts.items():
        figures["energy_%s_pj" % supply] = value * 1e12
    figures.update({"vref_code": plan.vref_code, "tap_code": plan.tap_code,
                    "strobe_code": plan.strobe_code, "vbias_v": plan.vbias,
                    "summer_gain": plan.gain})
    return figures
