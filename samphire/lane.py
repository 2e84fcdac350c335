# ----------------------------------------------------------------------------
# lane.py: transistor lane deck, its run and its figures
# ----------------------------------------------------------------------------
"""The whole lane in one transient: a PRBS7 read burst from the bench DRAM
through the board channel (or the package-on-package channel) into the IP,
then a 32-bit write burst back.

The strobe, Vref and tap codes come from the training logic. The ODT and
driver codes are those nearest 40 ohm in the write bench's impedance table,
and the write clock is started so that the first write bit reaches the AP
pad a stated gap after odt_en falls, from the write path's launch timing
measured at the same corner.

The word position of every bit follows from the simulated clock edges, not
from the data. Bit n is the bit whose summer-output peak falls within half
a UI of the sampling edge. The deserialisers put the decisions of clk_a
edges m-5 to m-2 (and of the clk_b edge after each) into the word captured
between clk_a edges m and m+1, oldest in rx_word bit 0.
"""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from samphire import channel, ideal, netlist, spice, strobe, strobe_lines, trim_lines
from samphire.measure import bits, clocks, energy, eye, latency, prbs

ROOT = Path(__file__).resolve().parents[1]

UI = 1 / 9.6e9
TCK = 2 * UI
WORD = 4 * TCK

LEAF_CELLS = ["inv", "inv4", "nand2", "dlatch", "dff", "dffr", "mux2",
              "rx_summer", "tap_dac", "slicer", "clk_buf",
              "dqs_rx", "delay_bias", "delay_cell", "interp_mux", "interp_mix",
              "interp_buf", "interp_restore", "dcc_bank", "drv_leg", "predriver", "tx_mux2"]
LEVELS = ["dfe_pair", "des_1to4", "slave_delay", "quad_interp", "clk_tree",
          "strobe_path", "dq_drv", "dqs_odt", "tx_clkdiv", "ser_8to2",
          "tx_path", "bit_clock_load", "samphire_dq"]
CHANNEL_DIR = ROOT / "build" / "channel"

# bench DRAM, nominal at every corner
DRAM_OHMS  = 40.0
DRAM_PAD   = 200e-15
DRAM_EDGE  = 30e-12         # 0 to 100 percent, linear

# bench sources into the IP
SOURCE_OHMS  = 200.0
CODE_OHMS    = 1000.0
VREF_OHMS    = 500.0
VREF_DECAP   = 2e-12
CONTROL_EDGE = 30e-12
BIAS         = {"ibias_a": 100e-6, "ibias_b": 100e-6, "iref_a": 52e-6, "iref_b": 52e-6}
BIAS_SHUNT   = 1e6

# codes
VREF_STEP    = 2.5e-3
VREF_CODES   = 128
TAP_CODES    = 32
STROBE_CODES = 256
EYE_MARGIN   = 25e-3
SWEEP        = 100e-3       # threshold sweep either side of Vref
SWEEP_STEP   = 0.5e-3

# transient
OUTPUT_STEP  = 1e-12
MAX_STEP     = 3e-12        # every corner, see max_step
RETRY_STEP   = 2e-12        # a fast-process run whose step collapsed
COLLAPSED    = re.compile(r"TRAN:\s+Timestep too small", re.I)

# bursts
STROBE_START    = 50e-12    # first dqs_t edge at the DRAM, board channel
T_TOGGLE        = STROBE_START  # first toggling edge, the first after rx_rst falls
TOGGLE_PREAMBLE = 8         # the datasheet's toggling preamble
POSTAMBLE       = 6         # the last word's capture, see Plan.t_read_end
WRITE_BITS      = 32
WRITE_GAP       = 2 * UI    # odt_en falling to the first write bit at the AP pad
IDLE_WORDS      = 1         # tx_word idle words ahead of the write burst

# the DRAM's strobe: toggling as in a read, held in its static preamble, or
# with its driver off
STROBE_STATES   = ("toggling", "stopped", "missing")
CHECK_BITS      = 16        # burst length that times a strobe check's controls
CHECK_TAIL      = WORD      # run on after rx_rst rises
CHECK_CLOCKS    = {"rd_clk": "v(rd_clk)", "clk_a": "v(xip.clk_a)", "clk_b": "v(xip.clk_b)"}
CHECK_CONTROLS  = {"rd_gate": "v(rd_gate)", "rx_rst": "v(rx_rst)"}
CHECK_PROBES    = ["v(dqs_t)", "v(dqs_c)", "v(word_valid)", "v(xip.clk)", "v(xip.clkb)",
                   "v(xip.xstrobe.p0)", "v(xip.xstrobe.p180)", "v(xip.xstrobe.iclk)",
                   "v(xip.xstrobe.iclkb)", "v(xip.xstrobe.xct.enable)",
                   "v(xip.xstrobe.xct.enableb)"]

SUPPLIES = ["vdd_rx", "vdd_des", "vdd_clk", "vdd_strobe", "vdd_tx", "vdd_load"]
# The IP's VDDQ pin is past its 99th port, where a node called vddq would
# be read as the corner's vddq parameter (spice.check_calls).
VDDQ_RAIL = "vddq_rail"
ENERGY_WEIGHTS = {"vdd_rx": 1.0, "vdd_des": 1.0, "vdd_clk": 1.0,
                  "vdd_strobe": 1.0 / 8}

# Storage nodes of every flip-flop, latch, slicer and strobe receiver at
# reset, as a fraction of VDD. Each holds a 0, because every data input is
# 0 at reset, and dqs_rx holds the static preamble (dqs_t low) with its
# source tie set (q high) while rd_gate is low. The slicers
# start in their reset phase. rx_rst and tx_rst are high at t = 0, so dffr
# holds its reset with its master input left free. Source stepping failed
# at ss_cold on the lane and the strobe characterisation without dffr's
# state, with the slave bias 1 mV away from a value where it converged.
RESET_STATE = {
    "dff":    {"mx": 0, "my": 1, "sx": 1, "sy": 0},
    "dffr":   {"my": 1, "sx": 1, "sy": 0},
    "dlatch": {"x": 0, "y": 1},
    "slicer": {"q": 0, "qb": 1, "op": 0, "on": 0},
    "dqs_rx": {"x": 0, "y": 1, "q": 1, "qb": 0},
}

# The initial states pin every storage node through the operating point,
# and Gillespie's source stepping is its one method. At tt, direct Newton
# failed from the same start and gmin stepping took several times longer.
# KLU gave the same waveforms as the sparse solver on a 4 ns slice at tt
# (clock edges within 0.001 ps, summer outputs within 0.001 mV) for 19%
# less CPU.
OPERATING_POINT = ".option rshunt=1e9 noopiter gminsteps=0 klu"
OP_PATH = "source"

# On a 6 ns slice at tt a relative tolerance of 2e-3 took 10% less CPU than
# 1e-3 and stayed as close to a 1 ps run: clock edges within 0.65 ps and
# summer outputs at the sampling edges within 0.96 mV, against 1.22 ps and
# 1.36 mV at 1e-3, both at a 5 ps maximum step.
TOLERANCE = ".option reltol=2e-3"


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------
@dataclass
class Plan:
    """Codes and event times of one lane run."""

    strobe_code: int = 0
    dcc_code: int = 0               # duty-cycle trim, 0 until the sequencer trains it
    vref_code: int = 50
    tap_code: int = 0
    vbias: float = 0.3
    odt_code: int = 16
    pu_code: int = 16
    pd_code: int = 16
    channel: str = "board"
    flight: float = 0.0             # DRAM pad to AP pad on that channel
    dram_start: float = STROBE_START    # first dqs_t edge at the DRAM
    summer_delay: float = None      # DRAM bit start to summer-output peak
    thresholds: dict = None         # previous bit -> summer outputs 25 mV about its trip point
    gain: float = 1.0               # summer slope about the trip points, both states' mean
    launch_offset: float = WORD + 100e-12   # first wck edge after release to the launch edge
    tx_latency: float = 2.2e-9      # launch edge to the first write bit at the AP pad
    read_bits: list = field(default_factory=prbs.read_burst)
    write_bits: list = field(default_factory=lambda: prbs.prbs7(WRITE_BITS))
    write: bool = True
    strobe_state: str = "toggling"
    notes: list = field(default_factory=list)

    @property
    def t_toggle(self):
        """First toggling edge at the DRAM, the first after rx_rst falls."""
        return self.dram_start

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
        """Two strobe periods before the first toggling edge reaches the AP."""
        return self.dram_start + self.flight - 2 * TCK

    @property
    def release(self):
        """rx_rst falls one strobe period before the first toggling edge
        reaches the AP."""
        return self.t_toggle + self.flight - TCK

    @property
    def t_gate_close(self):
        return self.t_postamble_end + self.flight + TCK

    @property
    def t_read_end(self):
        """rx_rst rises half a word after rd_gate closes.

        The clk_a edge that samples the last bit, or the bit before it,
        comes from the burst's last strobe period or the one after it, and
        the word that holds it is captured after the falling strobe edge
        of up to five periods later, so the postamble carries six. That
        word is read half a word after its capture, by when the gate has
        closed, so word_valid is held until then.
        """
        return self.t_gate_close + WORD / 2

    @property
    def t_strobe_off(self):
        """The DRAM lets dqs_c fall once rd_gate has closed at the AP."""
        return self.t_gate_close - self.flight + TCK

    @property
    def t_odt_off(self):
        return self.t_gate_close + UI

    @property
    def t_write_pad(self):
        """First write bit at the AP pad, as planned."""
        return self.t_odt_off + WRITE_GAP

    @property
    def write_edges(self):
        """The wr_clk edges that launch the four write words, and one more."""
        launch = self.t_write_pad - self.tx_latency
        return [launch + w * WORD for w in range(WRITE_BITS // 8 + 1)]

    @property
    def t_wck(self):
        """wck starts here, held low before; tx_rst falls 4.5 periods later."""
        return self.write_edges[0] - self.launch_offset - 5 * TCK

    @property
    def wck_cycles(self):
        """wck stops once the last write bit has left the AP pad."""
        stop = self.t_write_pad + (WRITE_BITS + 2) * UI
        return int(numpy.ceil((stop - self.t_wck) / TCK))

    @property
    def t_end(self):
        if not self.write:
            return self.t_read_end
        return self.t_write_pad + self.flight + (WRITE_BITS + 2.5) * UI


def channel_file(name):
    """The built SPICE model of a channel, or ValueError for an unknown name."""
    if name not in channel.CHANNELS:
        raise ValueError("no channel named %r, only %s" % (name, ", ".join(channel.CHANNELS)))
    return CHANNEL_DIR / (name + ".sp")


def dram_start(name):
    """The DRAM's first strobe edge on a channel.

    The start is moved by the channel's flight time short of the board's,
    so that the first toggling edge reaches the AP pads when the board's
    does. On the package-on-package channel rd_gate would otherwise open
    before t = 0.
    """
    channel_file(name)
    return STROBE_START + (channel.delay("board") - channel.delay(name))


def check_codes(codes):
    """The training codes as ints, or ValueError."""
    limits = {"strobe_code": STROBE_CODES, "vref_code": VREF_CODES, "tap_code": TAP_CODES}
    if codes is None:
        raise ValueError("no codes")
    out = {}
    for name, count in limits.items():
        value = codes.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, numpy.integer)):
            raise ValueError("%s must be an integer, got %r" % (name, value))
        if not 0 <= value < count:
            raise ValueError("%s %d is outside 0 to %d" % (name, value, count - 1))
        out[name] = int(value)
    return out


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

    The static preamble (dqs_t low, dqs_c high) is already there at t = 0.
    While the DRAM receives, the same 40 ohm to a source at 0 V is its ODT.
    A stopped strobe stays in the static preamble for the whole run, and a
    missing one leaves both strobe pads to the channel and the AP's ODT.
    """
    if plan.strobe_state not in STROBE_STATES:
        raise ValueError("no strobe state %r, only %s"
                         % (plan.strobe_state, ", ".join(STROBE_STATES)))
    dq = [(plan.t_bit0 + k * UI, vddq * bit) for k, bit in enumerate(plan.read_bits)]
    dq.append((plan.t_burst_end, 0.0))
    strobe_t, strobe_c = [], []
    if plan.strobe_state == "toggling":
        cycles = TOGGLE_PREAMBLE + len(plan.read_bits) // 2 + POSTAMBLE
        for cycle in range(cycles):
            start = plan.dram_start + cycle * TCK
            strobe_t += [(start, vddq), (start + UI, 0.0)]
            strobe_c += [(start, 0.0), (start + UI, vddq)]
        strobe_c.append((plan.t_strobe_off, 0.0))
    lines = []
    for pin, events, start in (("dq", dq, 0.0), ("dqs_t", strobe_t, 0.0),
                               ("dqs_c", strobe_c, vddq)):
        if pin != "dq" and plan.strobe_state == "missing":
            lines += ["* dram %s driver off" % pin]
        else:
            source = pwl(events, start, DRAM_EDGE) if events else "%.5g" % start
            lines += ["vdram_%s dram_src_%s 0 %s" % (pin, pin, source),
                      "rdram_%s dram_src_%s dram_%s %g" % (pin, pin, pin, DRAM_OHMS)]
        lines += ["cdram_%s dram_%s 0 %g" % (pin, pin, DRAM_PAD),
                  "xch_%s dram_%s %s %s_channel" % (pin, pin, pin, plan.channel)]
    return lines


def static(node, value, ohms=CODE_OHMS):
    return ["v%s %s_src 0 %.5g" % (node, node, value),
            "r%s %s_src %s %g" % (node, node, node, ohms)]


def control(node, start, events, ohms=SOURCE_OHMS):
    return ["v%s %s_src 0 %s" % (node, node, pwl(events, start, CONTROL_EDGE)),
            "r%s %s_src %s %g" % (node, node, node, ohms)]


def code(prefix, value, width, vdd, ohms=CODE_OHMS):
    lines = []
    for bit in range(width):
        lines += static("%s%d" % (prefix, bit), vdd if (value >> bit) & 1 else 0.0, ohms)
    return lines


def strobe_sources(strobe_code, vdd, dcc_code=0):
    """The interpolator and trim lines at one strobe code and dcc_code, as
    dq_byte_ctrl drives them."""
    lines = []
    for port, level in strobe_lines.levels(strobe_code).items():
        lines += static(port, vdd * level, strobe_lines.DRIVE_OHMS)
    for port, level in trim_lines.levels(dcc_code).items():
        lines += static(port, vdd * level, strobe_lines.DRIVE_OHMS)
    return lines


def bias_sinks(currents):
    lines = []
    for node, current in currents.items():
        lines += ["i%s %s 0 %g" % (node, node, current),
                  "r%s_shunt %s 0 %g" % (node, node, BIAS_SHUNT)]
    return lines


def ip_call():
    ports = ["dq", "dqs_t", "dqs_c", "vref", "rd_gate", "rx_rst", "vbias",
             "ibias_a", "ibias_b", "iref_a", "iref_b"]
    ports += strobe_lines.PORTS + trim_lines.PORTS + ["tc%d" % k for k in range(5)]
    ports += ["pu%d" % k for k in range(5)] + ["pd%d" % k for k in range(5)]
    ports += ["odt%d" % k for k in range(5)] + ["odt_en", "wck", "tx_rst"]
    ports += ["tx%d" % k for k in range(8)] + ["wr_clk"]
    ports += ["rx%d" % k for k in range(8)] + ["rd_clk", "word_valid", VDDQ_RAIL]
    ports += SUPPLIES + ["0"]
    return "xip " + " ".join(ports) + " samphire_dq"


def next_stages():
    """The RTL's input flops on rx_word and word_valid."""
    lines = ["xrtl_rx%d rx%d rd_clk rtl_q%d rtl_qb%d vdd_load 0 dff" % (k, k, k, k)
             for k in range(8)]
    lines.append("xrtl_valid word_valid rd_clk rtl_valid rtl_valid_b vdd_load 0 dff")
    return lines


def write_bench():
    sys.path.insert(0, str(ROOT / "benches"))
    import write
    return write


def held_state(ctx, text, vdd):
    """.ic lines for every storage node of a deck that includes ctx's cells."""
    expanded = ideal.expand_includes(
        text, lambda path: "" if Path(path) == Path(ctx.header) else Path(path).read_text())
    return [".ic v(%s)=%.4g" % item for item in sorted(reset_state(expanded, vdd).items())]


def reset_state(text, vdd):
    """Initial voltage of every storage node below the deck's top level.

    Walks the subcircuit calls from the top and names each node as ngspice
    does (xip.xpair.xslc_a.op), with a port taking the name of the net it
    is wired to. Raises on an undefined subcircuit or a node given two
    values.
    """
    blocks = netlist.parse(text)
    values = {}

    def walk(name, prefix, outer):
        for line in blocks[name][1]:
            called = netlist.subcircuit_call(line)
            if called is None:
                continue
            if called not in blocks:
                raise ValueError("%s calls %s, which is not defined" % (name or "top", called))
            nodes = [outer(node) for node in netlist.element_nodes(line)]
            ports = [port.lower() for port in blocks[called][0]]
            if len(nodes) != len(ports):
                raise ValueError("call with %d nodes for %d ports: %s"
                                 % (len(nodes), len(ports), line))
            instance = prefix + line.split()[0].lower()
            wired = dict(zip(ports, nodes))

            def inner(node, wired=wired, instance=instance):
                key = node.lower()
                if key in netlist.GROUND:
                    return "0"
                return wired.get(key, instance + "." + key)

            for node, level in RESET_STATE.get(called, {}).items():
                net = inner(node)
                if values.get(net, level) != level:
                    raise ValueError("node %s held at two levels" % net)
                values[net] = level
            walk(called, instance + ".", inner)

    walk("", "", lambda node: "0" if node.lower() in netlist.GROUND else node.lower())
    return {net: level * vdd for net, level in values.items()}


def max_step(ctx):
    """The transient's largest step, the same at every corner.

    At ff_cold a 5 ps step spans the strobe path's fastest edges, and the
    step after one of them failed its Newton iteration at every length down
    to 6e-24 s, and 4 ps stopped the same way at 15.2 ns. 3 ps ran through
    the whole lane within 0.6 ps of a 2 ps run on every clock and eye
    figure (lane notes, section 2). Shorter steps on those edges alone
    (trtol 1) ran through but cost as much as 2 ps everywhere. At tt the
    5 ps step scattered clk_a's edges by about 0.5 ps once the write clock
    started, which put the drift figure over its 1 ps (lane notes,
    section 2), so the slow corners take 3 ps too.
    """
    return MAX_STEP


def deck_text(ctx, plan, tstop, nodes, step=None):
    vdd, vddq = ctx.params["vdd"], ctx.params["vddq"]
    write = write_bench()
    lines = ["samphire-dq lane at %s" % ctx.corner,
             ctx.includes(LEVELS).rstrip(), ".include %s" % channel_file(plan.channel), ""]
    lines += ["* supplies"] + ["v%s %s 0 {vdd}" % (s, s) for s in SUPPLIES]
    lines += ["vvddq %s 0 {vddq}" % VDDQ_RAIL, ""]
    lines += ["* bench DRAM and %s channels" % plan.channel] + dram(plan, vddq) + [""]

    lines += ["* vref, biases and codes",
              "vvref vref_src 0 %.5g" % (plan.vref_code * VREF_STEP),
              "rvref vref_src vref %g" % VREF_OHMS,
              "cvref vref 0 %g" % VREF_DECAP]
    lines += static("vbias", plan.vbias) + bias_sinks(BIAS)
    lines += strobe_sources(plan.strobe_code, vdd, plan.dcc_code)
    lines += code("tc", plan.tap_code, 5, vdd)
    lines += code("odt", plan.odt_code, 5, vdd) + code("pu", plan.pu_code, 5, vdd)
    lines += code("pd", plan.pd_code, 5, vdd) + [""]

    lines += ["* read controls"]
    lines += control("rd_gate", 0.0, [(plan.t_gate_open, vdd), (plan.t_gate_close, 0.0)])
    lines += control("rx_rst", vdd, [(plan.release, 0.0), (plan.t_read_end, vdd)])
    lines += control("odt_en", vdd, [(plan.t_odt_off, 0.0)] if plan.write else []) + [""]

    # wck and tx_rst as the write bench drives them, so that its launch
    # timing holds here
    lines += ["* write clock, and tx_word from the RTL's launch flops on wr_clk"]
    if plan.write:
        lines += write.clock_and_reset("wck", "tx_rst", plan.t_wck, plan.wck_cycles)
    else:
        lines += static("wck", 0.0, write.SOURCE_RES) + static("tx_rst", vdd, write.SOURCE_RES)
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

    lines += ["* IP and its next stages", ip_call()] + next_stages() + [""]

    # A 1 Gohm shunt on every node lets the operating point converge at the
    # cold corners, where gmin and source stepping both failed without it.
    lines += ["* operating point and tolerance", OPERATING_POINT, TOLERANCE]
    if plan.write and plan.t_wck <= 0:
        raise ValueError("wck would start at %g s, before the run" % plan.t_wck)
    body = netlist.add_wire_loads("\n".join(lines + [".end"]) + "\n", top=True)
    held = held_state(ctx, body, vdd)
    body = body.rstrip()
    if not body.endswith(".end"):
        raise ValueError("deck without .end")
    run = [".control",
           "save " + " ".join(saved(name) for name in nodes),
           "tran %g %.6e 0 %g" % (OUTPUT_STEP, tstop, step or max_step(ctx)),
           "let t_end = time[length(time)-1]", "print t_end",
           "linearize", "set wr_singlescale", "set wr_vecnames",
           "wrdata %s %s" % ("lane.data", " ".join(nodes)), ".endc", ".end"]
    return body[:-4] + "\n".join(held + run) + "\n"


def saved(name):
    """The save-list name of a wrdata vector, v(node) or i(source)."""
    match = re.match(r"^([vi])\((\S+)\)$", name.strip(), re.I)
    if not match:
        raise ValueError("vector %r is neither v(node) nor i(source)" % name)
    kind, what = match.groups()
    return what if kind.lower() == "v" else what + "#branch"


def nodes(currents=True):
    names = ["v(dq)", "v(dram_dq)", "v(vref)", "v(rd_clk)", "v(word_valid)",
             "v(wr_clk)", "v(rd_gate)", "v(odt_en)", "v(xip.clk_a)", "v(xip.clk_b)",
             "v(xip.xpair.sum_a_p)", "v(xip.xpair.sum_a_n)",
             "v(xip.xpair.sum_b_p)", "v(xip.xpair.sum_b_n)",
             "v(xip.qa)", "v(xip.qb)"]
    names += ["v(rx%d)" % k for k in range(8)]
    if currents:
        names += ["i(v%s)" % s for s in SUPPLIES]
    return names


def simulate(ctx, plan, name, tstop, currents=True, names=None):
    """One lane transient; returns its waveforms, its operating point's
    path in words and the maximum step that it ran at. names replaces the
    lane's saved vectors.

    A run at the fast process whose time step collapses runs once more at
    RETRY_STEP, the step that every earlier ff_cold lane ran at.
    """
    step = max_step(ctx)
    while True:
        saved_names = nodes(currents) if names is None else names
        text = deck_text(ctx, plan, tstop, saved_names, step).replace(
            "wrdata lane.data", "wrdata %s.data" % name)
        try:
            _, log = spice.run_logged(text, ctx.workdir, name, tstop=tstop)
            break
        except spice.SimulationError as error:
            if ctx.process != "ff" or step <= RETRY_STEP or not COLLAPSED.search(str(error)):
                raise
            step = RETRY_STEP
    paths = spice.operating_points(log)
    return spice.read_wrdata(ctx.workdir / (name + ".data")), paths, step


def rising(t, v, level, after=0.0):
    edges = latency.crossings(t, v, level, rising=True)
    return edges[edges > after]


# ----------------------------------------------------------------------------
# Summer thresholds
# ----------------------------------------------------------------------------
def threshold_deck(ctx, vref_code, tap_code):
    """Summer and tap DAC at the lane's Vref and tap code, one pair for each
    previous bit, with the pad input swept about Vref."""
    vdd = ctx.params["vdd"]
    vref = vref_code * VREF_STEP
    lines = ["samphire-dq lane: summer thresholds at Vref %.4g V, tap code %d"
             % (vref, tap_code), ctx.includes().rstrip(),
             "vvdd vdd 0 {vdd}",
             "vvref vref_src 0 %.5g" % vref,
             "rvref vref_src vref %g" % VREF_OHMS,
             "vpad pad_src 0 %.5g" % vref,
             "rpad pad_src pad %g" % SOURCE_OHMS]
    lines += code("tc", tap_code, 5, vdd)

    # state 1 is a previous 1, which steers the tap current to out_n
    for state in (0, 1):
        lines += static("tap_p%d" % state, vdd if state else 0.0)
        lines += static("tap_n%d" % state, 0.0 if state else vdd)
        lines += bias_sinks({"ibias_a%d" % state: BIAS["ibias_a"],
                             "iref_a%d" % state: BIAS["iref_a"]})
        lines += ["xsum%d pad vref tap_p%d tap_n%d itap%d idum_p%d idum_n%d out_p%d out_n%d ibias_a%d vdd 0 rx_summer"
                  % ((state,) * 9),
                  "xdac%d tc0 tc1 tc2 tc3 tc4 iref_a%d itap%d idum_p%d idum_n%d vdd 0 tap_dac"
                  % ((state,) * 5)]
    lines += [".option rshunt=1e9",
              ".control",
              "dc vpad %.6g %.6g %g" % (vref - SWEEP, vref + SWEEP, SWEEP_STEP),
              "let vd0 = v(out_p0) - v(out_n0)",
              "let vd1 = v(out_p1) - v(out_n1)",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata thresholds.data vd0 vd1",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def thresholds_from_sweep(sweep, transfer, vref):
    """Summer outputs EYE_MARGIN either side of each state's trip point.

    transfer maps the previous bit (0, 1) to the summer output along a pad
    sweep about vref. The tap moves each state's trip point, the pad input
    at which the output crosses zero, so the eye after the DFE is judged
    25 mV at the pad either side of it. Returns ({state: (low, high)},
    mean slope over the margins, {state: trip point}).
    """
    sweep = numpy.asarray(sweep, dtype=float)
    vref = bits.check_number(vref, "vref")
    if sweep.ndim != 1 or sweep.size < 3 or numpy.any(numpy.diff(sweep) <= 0):
        raise ValueError("sweep must rise over three points or more")
    if transfer is None or set(transfer) != {0, 1}:
        raise ValueError("need the transfer at both previous-bit states")
    thresholds, slopes, trips = {}, [], {}
    for state in (0, 1):
        vd = numpy.asarray(transfer[state], dtype=float)
        if vd.shape != sweep.shape or not numpy.all(numpy.isfinite(vd)):
            raise ValueError("garbled transfer at state %d" % state)
        crossing = numpy.nonzero((vd[:-1] < 0) & (vd[1:] >= 0))[0]
        if crossing.size != 1:
            raise ValueError("summer output crosses zero %d times over the sweep at state %d"
                             % (crossing.size, state))
        k = int(crossing[0])
        trip = float(sweep[k] - vd[k] * (sweep[k + 1] - sweep[k]) / (vd[k + 1] - vd[k]))
        if sweep[0] > trip - EYE_MARGIN or sweep[-1] < trip + EYE_MARGIN:
            raise ValueError("sweep %g to %g V misses the trip point %g V -+ %g V"
                             % (sweep[0], sweep[-1], trip, EYE_MARGIN))
        near = (sweep >= trip - EYE_MARGIN) & (sweep <= trip + EYE_MARGIN)
        if numpy.any(numpy.diff(vd[near]) <= 0):
            raise ValueError("summer output does not rise with the pad at state %d" % state)
        low, high = numpy.interp([trip - EYE_MARGIN, trip + EYE_MARGIN], sweep, vd)
        thresholds[state] = (float(low), float(high))
        slopes.append((high - low) / (2 * EYE_MARGIN))
        trips[state] = trip
    return thresholds, float(numpy.mean(slopes)), trips


def eye_thresholds(ctx, vref_code, tap_code):
    spice.run(threshold_deck(ctx, vref_code, tap_code), ctx.workdir, "thresholds")
    data = spice.read_wrdata(Path(ctx.workdir) / "thresholds.data")
    sweep = next(iter(data.values()))
    return thresholds_from_sweep(sweep, {0: data["vd0"], 1: data["vd1"]},
                                 vref_code * VREF_STEP)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
def termination_codes(ctx):
    """ODT and driver codes nearest 40 ohm at the context's corner, with
    their impedances at VDDQ/2 from the write bench's table."""
    write = write_bench()
    table = write.impedance_table(ctx)
    chosen = write.choose_codes(table)
    return {"odt": chosen["odt"], "pu": chosen["pu"], "pd": chosen["pd"],
            "odt_ohms": table["pd"][chosen["odt"]], "pu_ohms": table["pu"][chosen["pu"]],
            "pd_ohms": table["pd"][chosen["pd"]]}


def run_codes(ctx, codes, name="lane", drive=None, channel_name="board"):
    """The lane at the context's corner and on channel_name with the
    training codes.

    codes holds strobe_code, vref_code and tap_code. It may hold
    summer_delay (s), which is otherwise taken from the lane's own summer
    outputs, and vbias (V), the slave delay bias that strobe.slave_bias
    gives at the corner, which is otherwise found again here. drive holds
    the termination codes as termination_codes gives them, which are
    otherwise found again here. Returns (figures, plan, wave) and prints
    the plan's notes as they are made.
    """
    start = spice.cpu_seconds()
    chosen = check_codes(codes)
    first_edge = dram_start(channel_name)
    write = write_bench()

    def note(text):
        plan.notes.append(text)
        print("* " + text, flush=True)

    if codes.get("vbias") is None:
        vbias, slave = strobe.slave_bias(ctx)
        bias_note = "slave delay bias %.4f V for %.1f ps" % (vbias, slave * 1e12)
    else:
        vbias = bits.check_number(codes["vbias"], "vbias")
        bias_note = "slave delay bias %.4f V, as given" % vbias
    drive = termination_codes(ctx) if drive is None else drive
    timing = write.launch_timing(ctx, drive, IDLE_WORDS)
    thresholds, gain, trips = eye_thresholds(ctx, chosen["vref_code"], chosen["tap_code"])

    plan = Plan(strobe_code=chosen["strobe_code"], vref_code=chosen["vref_code"],
                tap_code=chosen["tap_code"], vbias=vbias,
                odt_code=drive["odt"], pu_code=drive["pu"], pd_code=drive["pd"],
                channel=channel_name, flight=channel.delay(channel_name),
                dram_start=first_edge, thresholds=thresholds, gain=gain,
                launch_offset=timing["launch_offset"], tx_latency=timing["tx_latency"])
    if codes.get("summer_delay") is not None:
        plan.summer_delay = bits.check_number(codes["summer_delay"], "summer_delay")
    impedance = {"odt_ohm": drive["odt_ohms"], "pu_ohm": drive["pu_ohms"],
                 "pd_ohm": drive["pd_ohms"]}

    note("codes strobe %d, vref %d (%.1f mV), tap %d"
         % (plan.strobe_code, plan.vref_code, plan.vref_code * VREF_STEP * 1e3, plan.tap_code))
    note("%s channel, %.1f ps of flight, first DRAM strobe edge at %.1f ps"
         % (plan.channel, plan.flight * 1e12, plan.dram_start * 1e12))
    note(bias_note)
    note("ODT code %d (%.1f ohm), pull-up %d (%.1f ohm), pull-down %d (%.1f ohm), "
         "nearest 40 ohm at VDDQ/2"
         % (plan.odt_code, impedance["odt_ohm"], plan.pu_code, impedance["pu_ohm"],
            plan.pd_code, impedance["pd_ohm"]))
    note("summer thresholds %s mV at 25 mV either side of the trip points %.1f / %.1f mV "
         "for a previous 0 / 1, slope %.2f"
         % (" / ".join("%.1f..%.1f" % (low * 1e3, high * 1e3)
                       for low, high in (thresholds[0], thresholds[1])),
            trips[0] * 1e3, trips[1] * 1e3, gain))
    note("write launch %.1f ps after the first wck edge, %.1f ps to the AP pad"
         % (plan.launch_offset * 1e12, plan.tx_latency * 1e12))

    before = spice.cpu_seconds()
    wave, paths, step = simulate(ctx, plan, name, plan.t_end)
    tran_cpu = spice.cpu_seconds() - before
    note("operating point by %s" % "; ".join(spice.describe(p) for p in paths))
    note("transient at a %g ps maximum step" % (step * 1e12))
    if plan.summer_delay is None:
        plan.summer_delay = summer_peak(plan, wave)
        note("summer peak %.1f ps after the DRAM bit, from the lane's summer outputs"
             % (plan.summer_delay * 1e12))

    figures = measure(ctx, plan, wave)
    if plan.write:
        one, zero = figures["write_margin_one_mv"], figures["write_margin_zero_mv"]
        note("write eye at the DRAM pad %.3f UI wide, its 1s %.1f mV above VDDQ/4 and its "
             "0s %.1f mV below, so the margin of %.1f mV is the %s side's alone"
             % (figures["write_eye_width_ui"], one, zero, min(one, zero),
                "1" if one <= zero else "0"))
    figures.update(impedance)
    figures.update({"op_stated_path": int(all(p[0] == OP_PATH and not p[1] for p in paths)),
                    "tran_cpu_s": tran_cpu, "tran_step_ps": step * 1e12,
                    "cpu_s": spice.cpu_seconds() - start})
    return figures, plan, wave


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def summer_peak(plan, wave):
    """DRAM bit start to the summers' pulse peak, by correlating their
    outputs with the sent burst over delays from the flight time on."""
    t = wave["time"]
    sent = 2.0 * numpy.asarray(plan.read_bits, dtype=float) - 1.0
    vd = sum(wave["v(xip.xpair.sum_%s_p)" % s] - wave["v(xip.xpair.sum_%s_n)" % s]
             for s in ("a", "b")) / 2
    delays = plan.flight + numpy.arange(-UI, 8 * UI, 0.5e-12)
    starts = plan.t_bit0 + numpy.arange(sent.size) * UI
    if starts[0] + delays[0] < t[0] or starts[-1] + delays[-1] > t[-1]:
        raise ValueError("the waveform does not hold the read burst")
    match = [numpy.dot(sent, numpy.interp(starts + d, t, vd)) for d in delays]
    return float(delays[int(numpy.argmax(match))])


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
        if before.size < 6 or capture + WORD / 2 > t[-1]:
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


def eye_slices(plan, wave, vdd):
    """Both slices as (sampling edges, bits, summer output, previous bits)."""
    t = wave["time"]
    sent = numpy.asarray(plan.read_bits)
    centre = plan.t_bit0 + plan.summer_delay
    slices = []
    for side, clock in (("a", "v(xip.clk_a)"), ("b", "v(xip.clk_b)")):
        edges = rising(t, wave[clock], vdd / 2)
        index = numpy.round((edges - centre) / UI).astype(int)
        keep = (index >= 1) & (index < sent.size - 1)
        keep &= (edges - UI > t[0]) & (edges + UI < t[-1])
        if not keep.any():
            raise ValueError("slice %s sampled no bit of the burst" % side)
        vd = wave["v(xip.xpair.sum_%s_p)" % side] - wave["v(xip.xpair.sum_%s_n)" % side]
        slices.append((edges[keep], sent[index[keep]], vd, sent[index[keep] - 1]))
    return slices


def eye_figures(plan, wave, vdd):
    """Summer-output eye of both slices at Vref -+ 25 mV referred to the pad.

    A 1 must lie at or above the summer output for Vref + 25 mV at the pad
    and a 0 at or below that for Vref - 25 mV, each taken at the state of
    the bit before it. The width is taken within half a UI of the clk
    edge. The centre is that of the open window around the edge, or of
    the widest one when the edge itself is closed, both sought within one
    UI so that an off-centre edge does not clip them, and is positive when
    the eye is later than the edge.
    """
    if plan.thresholds is None or set(plan.thresholds) != {0, 1}:
        raise ValueError("no summer thresholds for both previous-bit states")
    t = wave["time"]
    figures = {}
    for side, (edges, values, vd, previous) in zip("ab", eye_slices(plan, wave, vdd)):
        low = numpy.array([plan.thresholds[p][0] for p in previous])
        high = numpy.array([plan.thresholds[p][1] for p in previous])
        window = eye.eye_window(t, vd, edges, values, high, low, UI)
        width = 0.0 if window is None else (window[1] - window[0]) / UI
        whole = eye.eye_window(t, vd, edges, values, high, low, UI, span=UI)
        if whole is None:
            whole = eye.widest_window(t, vd, edges, values, high, low, UI, span=UI)
        centre = float("nan") if whole is None else (whole[0] + whole[1]) / 2
        figures["eye_width_%s_ui" % side] = width
        figures["eye_centre_%s_ps" % side] = centre * 1e12
    figures["eye_width_ui"] = min(figures["eye_width_a_ui"], figures["eye_width_b_ui"])
    figures["eye_centre_ps"] = (figures["eye_centre_a_ps"] + figures["eye_centre_b_ps"]) / 2
    return figures


def centre_offset(centre_a, centre_b, instant):
    """The worse slice's distance from its eye centre to the trained
    sampling instant, all three after the slice's clock edge."""
    values = [bits.check_number(x, name) for x, name in
              ((centre_a, "slice A's eye centre"), (centre_b, "slice B's eye centre"),
               (instant, "sampling instant"))]
    return max(abs(values[0] - values[2]), abs(values[1] - values[2]))


def burst_window(plan):
    """First and last instants of the sampling edges of bits 0 to the end,
    as eye_slices numbers the edges."""
    centre = plan.t_bit0 + plan.summer_delay
    return centre - UI / 2, centre + (len(plan.read_bits) - 0.5) * UI


def clock_figures(plan, wave, vdd):
    """Spacing of clk_b between the clk_a edges either side of it, and the
    drift of clk_a against the bit boundaries at the pad, both at the
    slicers' clock pins from bit 0 to the end of the burst.

    The pad is the data's reference, with one mean offset from the DRAM's
    bit grid, because the summer outputs carry the tap current that the
    other slice switches on its own clock edge, so their crossings move
    with the clocks being measured.
    """
    t = wave["time"]
    clk_a = rising(t, wave["v(xip.clk_a)"], vdd / 2)
    clk_b = rising(t, wave["v(xip.clk_b)"], vdd / 2)
    start, stop = burst_window(plan)
    edges, spacing = clocks.spacing_errors(clk_a, clk_b, start, stop)
    count = len(plan.read_bits)
    grid = plan.t_bit0 + plan.flight
    offset, crossings = clocks.boundary_offset(t, wave["v(dq)"], plan.vref_code * VREF_STEP,
                                               grid, UI, count)
    sampling = clk_a[(clk_a >= start) & (clk_a <= stop)]
    phase = clocks.phases(sampling, grid + offset, UI)
    return {"clock_spacing_error_ps": abs(clocks.worst(spacing, "spacing")) * 1e12,
            "clock_spacing_signed_ps": clocks.worst(spacing, "spacing") * 1e12,
            "clock_spacing_first_ps": spacing[0] * 1e12,
            "clock_spacing_last_ps": spacing[-1] * 1e12,
            "clock_drift_ps": float(numpy.ptp(phase)) * 1e12,
            "clock_phase_first_ps": phase[0] * 1e12,
            "clock_phase_last_ps": phase[-1] * 1e12,
            "pad_boundary_spread_ps": float(numpy.ptp(crossings)) * 1e12,
            "clock_b_edges": int(edges.size), "clock_a_edges": int(sampling.size)}


def eye_figure(plan, wave, vdd):
    """Eye width and the slices as (edges, bits, summer output), for plots."""
    figures = eye_figures(plan, wave, vdd)
    slices = [(edges, values, vd) for edges, values, vd, _ in eye_slices(plan, wave, vdd)]
    return figures["eye_width_ui"], slices


def write_figures(plan, wave, vdd, vddq):
    """Write burst at the DRAM pad, read as the bench DRAM receiver does.

    The turnaround runs from odt_en falling at the IP to the first write
    edge at the AP pad. Bits that the waveform does not reach count as
    errors and not as bits.
    """
    write = write_bench()
    t = wave["time"]
    level = vddq / 4
    odt_off = latency.first_edge(t, wave["v(odt_en)"], vdd / 2, rising=False,
                                 after=plan.t_gate_close)
    gate_closed = latency.first_edge(t, wave["v(rd_gate)"], vdd / 2, rising=False,
                                     after=plan.t_gate_open + UI)
    first_pad = latency.first_edge(t, wave["v(dq)"], level, rising=True, after=odt_off)
    anchor = latency.first_edge(t, wave["v(dram_dq)"], level, rising=True, after=first_pad)

    # a bit counts when the whole UI about the receiver's instant is there
    sent = bits.check_bits(plan.write_bits, "write bits")
    span = (t[-1] - anchor) / UI
    count = min(sent.size, int(numpy.floor(span - 1.0)))
    if count < 2:
        raise ValueError("the waveform ends before the write burst")
    received = write.sample_burst(t, wave["v(dram_dq)"], level, UI, first_pad, count)
    whole = min(sent.size, int(numpy.floor(span - received["shift"] / UI)),
                int(numpy.floor(span - 0.5)))
    if whole > count:
        count = whole
        received = write.sample_burst(t, wave["v(dram_dq)"], level, UI, first_pad, count)
    errors = write.count_errors(sent[:count], received["bits"]) + sent.size - count

    instants, compared = received["instants"], sent[:count]
    window = eye.eye_window(t, wave["v(dram_dq)"], instants, compared, level, level, UI)
    if window is None:
        width, offset = 0.0, 0.0
    else:
        width, offset = (window[1] - window[0]) / UI, (window[0] + window[1]) / 2
    lowest_one, highest_zero = eye.eye_levels(t, wave["v(dram_dq)"], instants + offset, compared)
    return {"write_errors": int(errors), "write_bits": int(count),
            "write_eye_width_ui": float(width),
            "write_eye_height_mv": (lowest_one - highest_zero) * 1e3,
            "write_eye_margin_mv": min(lowest_one - level, level - highest_zero) * 1e3,
            "write_margin_one_mv": (lowest_one - level) * 1e3,
            "write_margin_zero_mv": (level - highest_zero) * 1e3,
            "write_turnaround_ps": (first_pad - odt_off) * 1e12,
            "odt_after_gate_ps": (odt_off - gate_closed) * 1e12}


def energy_figure(plan, wave, vdd, pad_start):
    t = wave["time"]
    t0, t1 = pad_start, pad_start + len(plan.read_bits) * UI
    parts = {s: energy.energy(t, wave["i(v%s)" % s], vdd, t0, t1) for s in ENERGY_WEIGHTS}
    return energy.energy_per_bit(parts, len(plan.read_bits), ENERGY_WEIGHTS), parts


def measure(ctx, plan, wave):
    if plan.summer_delay is None:
        raise ValueError("no summer delay to frame the words by")
    vdd, vddq = ctx.params["vdd"], ctx.params["vddq"]
    figures, _, pad_start = read_figures(plan, wave, vdd)
    if plan.write:
        figures.update(write_figures(plan, wave, vdd, vddq))
    figures.update(eye_figures(plan, wave, vdd))
    figures.update(clock_figures(plan, wave, vdd))
    figures["energy_pj_bit"], parts = energy_figure(plan, wave, vdd, pad_start)
    for supply, value in parts.items():
        figures["energy_%s_pj" % supply] = value * 1e12
    figures.update({"vref_code": plan.vref_code, "tap_code": plan.tap_code,
                    "strobe_code": plan.strobe_code, "dcc_code": plan.dcc_code,
                    "vbias_v": plan.vbias,
                    "odt_code": plan.odt_code, "pu_code": plan.pu_code,
                    "pd_code": plan.pd_code, "summer_gain": plan.gain,
                    "summer_delay_ps": plan.summer_delay * 1e12})
    return figures


# ----------------------------------------------------------------------------
# Stopped and missing strobe
# ----------------------------------------------------------------------------
def strobe_check_plan(codes, vbias, drive, state, channel_name="board"):
    """A read check with the DRAM's strobe stopped or missing.

    rd_gate and rx_rst follow the lane's read about a burst of CHECK_BITS,
    and the DRAM sends no data. Without a write burst the ODT stays on.
    """
    if state not in STROBE_STATES[1:]:
        raise ValueError("a strobe check takes a stopped or missing strobe, not %r" % (state,))
    chosen = check_codes(codes)
    return Plan(strobe_code=chosen["strobe_code"], vref_code=chosen["vref_code"],
                tap_code=chosen["tap_code"], vbias=bits.check_number(vbias, "vbias"),
                odt_code=drive["odt"], pu_code=drive["pu"], pd_code=drive["pd"],
                channel=channel_name, flight=channel.delay(channel_name),
                dram_start=dram_start(channel_name), read_bits=[0] * CHECK_BITS,
                write=False, strobe_state=state)


def check_stop(plan):
    return plan.t_read_end + CHECK_TAIL


def control_window(t, v, vdd, asserted, name):
    """The one interval in which a control sits at its asserted level
    (high or low), as (start, stop); raises unless it changes exactly twice."""
    rising, falling = (latency.crossings(t, v, vdd / 2, edge) for edge in (True, False))
    if rising.size != 1 or falling.size != 1:
        raise ValueError("%s crossed VDD/2 %d times rising and %d falling, not once each"
                         % (name, rising.size, falling.size))
    start, stop = (rising[0], falling[0]) if asserted else (falling[0], rising[0])
    if not start < stop:
        raise ValueError("%s left its asserted level before it reached it" % name)
    return float(start), float(stop)


def strobe_check_figures(wave, vdd):
    """Edges of rd_clk, clk_a and clk_b over the whole run, each clock's
    lowest and highest level, and the windows of rd_gate and rx_rst."""
    missing = [name for name in ["time"] + list(CHECK_CLOCKS.values()) +
               list(CHECK_CONTROLS.values()) if name not in wave]
    if missing:
        raise ValueError("the run saved no %s" % ", ".join(missing))
    t = wave["time"]
    figures = {"span_ns": (t[-1] - t[0]) * 1e9}
    for clock, vector in CHECK_CLOCKS.items():
        v = wave[vector]
        rises, falls = clocks.edge_counts(t, v, vdd / 2)
        figures.update({"%s_rising_edges" % clock: rises, "%s_falling_edges" % clock: falls,
                        "%s_lowest_mv" % clock: float(numpy.min(v)) * 1e3,
                        "%s_highest_mv" % clock: float(numpy.max(v)) * 1e3})
    figures["edges"] = sum(figures["%s_%s_edges" % (clock, edge)]
                           for clock in CHECK_CLOCKS for edge in ("rising", "falling"))
    figures["rd_clk_edges"] = figures["rd_clk_rising_edges"] + figures["rd_clk_falling_edges"]
    for control_name, asserted in (("rd_gate", True), ("rx_rst", False)):
        start, stop = control_window(t, wave[CHECK_CONTROLS[control_name]], vdd, asserted,
                                     control_name)
        figures["%s_from_ns" % control_name] = start * 1e9
        figures["%s_to_ns" % control_name] = stop * 1e9
    return figures


def clock_edges(wave, vdd):
    """Every edge of the checked clocks as (time, clock, "rising" or
    "falling"), in time order."""
    t = wave["time"]
    found = []
    for clock, vector in CHECK_CLOCKS.items():
        for rising in (True, False):
            for time in latency.crossings(t, wave[vector], vdd / 2, rising):
                found.append((float(time), clock, "rising" if rising else "falling"))
    return sorted(found)


def run_strobe_check(ctx, codes, state, drive=None, vbias=None, channel_name="board"):
    """One read check with a stopped or missing strobe at the context's
    corner. vbias and drive are found again here when not given. Returns
    its figures, its clock edges, its operating point's path in words and
    its plan, by those names. The strobe path's phases,
    the clock tree's input and outputs and its release latches are saved
    beside the figures' vectors."""
    start = spice.cpu_seconds()
    if vbias is None:
        vbias, _ = strobe.slave_bias(ctx)
    drive = termination_codes(ctx) if drive is None else drive
    plan = strobe_check_plan(codes, vbias, drive, state, channel_name)
    names = list(CHECK_CLOCKS.values()) + list(CHECK_CONTROLS.values()) + CHECK_PROBES

    before = spice.cpu_seconds()
    wave, paths, step = simulate(ctx, plan, "strobe_" + state, check_stop(plan), names=names)
    tran_cpu = spice.cpu_seconds() - before
    figures = strobe_check_figures(wave, ctx.params["vdd"])
    edges = clock_edges(wave, ctx.params["vdd"])
    figures.update({"strobe_code": plan.strobe_code, "vref_code": plan.vref_code,
                    "tap_code": plan.tap_code, "vbias_v": plan.vbias,
                    "odt_code": plan.odt_code, "odt_ohm": drive["odt_ohms"],
                    "op_stated_path": int(all(p[0] == OP_PATH and not p[1] for p in paths)),
                    "tran_step_ps": step * 1e12, "tran_cpu_s": tran_cpu,
                    "cpu_s": spice.cpu_seconds() - start})
    path = "; ".join(spice.describe(p) for p in paths)
    plan.notes.append("operating point by %s" % path)
    return {"figures": figures, "edges": edges, "operating_point": path, "plan": plan}
