# ----------------------------------------------------------------------------
# test_strobe_lines.py: strobe code to interpolator lines, Python and RTL
# ----------------------------------------------------------------------------

import importlib.util
import re
from pathlib import Path

import numpy
import pytest

import rtl_decoder
from samphire import ideal, lane, netlist, spice, strobe_lines

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "tests" / "logic"

# weight0, weight1, thermometer lines high (1 to n), weight6, select_a, select_b
KNOWN = {
    0:   (0, 0, 0,  0, 0, 0),
    1:   (1, 0, 0,  0, 0, 0),
    16:  (0, 0, 4,  0, 0, 0),
    63:  (1, 1, 15, 0, 0, 0),
    64:  (1, 1, 15, 1, 1, 0),
    65:  (0, 1, 15, 1, 1, 0),
    100: (1, 1, 6,  1, 1, 0),
    127: (0, 0, 0,  1, 1, 0),
    128: (0, 0, 0,  0, 1, 1),
    191: (1, 1, 15, 0, 1, 1),
    192: (1, 1, 15, 1, 0, 1),
    255: (0, 0, 0,  1, 0, 1),
}


def expected(weight0, weight1, high, weight6, select_a, select_b):
    true = {"weight0": weight0, "weight1": weight1, "weight6": weight6,
            "select_a": select_a, "select_b": select_b}
    true.update({"thermometer%d" % k: int(k <= high) for k in range(1, 16)})
    lines = {}
    for name in strobe_lines.NAMES:
        lines[name] = true[name]
        lines[name + "_n"] = 1 - true[name]
    return lines


# ----------------------------------------------------------------------------
# Python map
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("code", sorted(KNOWN))
def test_known_codes(code):
    assert strobe_lines.levels(code) == expected(*KNOWN[code])


def test_ports_pair_each_line_with_its_complement():
    ports = strobe_lines.PORTS
    assert len(ports) == 40 and len(set(ports)) == 40
    assert ports[:4] == ["weight0", "weight0_n", "weight1", "weight1_n"]
    assert ports[-6:] == ["weight6", "weight6_n", "select_a", "select_a_n",
                          "select_b", "select_b_n"]
    for code in range(strobe_lines.CODES):
        levels = strobe_lines.levels(code)
        assert list(levels) == ports
        assert all(levels[name] + levels[name + "_n"] == 1 for name in strobe_lines.NAMES)


def test_code_puts_its_weight_on_the_later_phase():
    # a high line puts its units on side B; select_a picks p0 or p180 for
    # side A, select_b p90 or p270 for side B
    units = {"weight0": 1, "weight1": 2, "weight6": 1}
    units.update({"thermometer%d" % k: 4 for k in range(1, 16)})
    for code in range(strobe_lines.CODES):
        levels = strobe_lines.levels(code)
        side_b = sum(units[name] for name in units if levels[name])
        phase_a, phase_b = 180 * levels["select_a"], 90 + 180 * levels["select_b"]
        quadrant = code >> 6
        earlier, later = 90 * quadrant, 90 * (quadrant + 1) % 360
        if quadrant % 2 == 0:
            assert (phase_a, phase_b, side_b) == (earlier, later, code % 64), code
        else:
            assert (phase_b, phase_a, 64 - side_b) == (earlier, later, code % 64), code


@pytest.mark.parametrize("code", [-1, 256, 3.0, True, "5", None])
def test_a_bad_code_raises(code):
    with pytest.raises(ValueError):
        strobe_lines.levels(code)


# ----------------------------------------------------------------------------
# RTL decoder
# ----------------------------------------------------------------------------
def test_rtl_decoder_equals_the_map_for_every_code(tmp_path):
    printed = rtl_decoder.decoder_lines(tmp_path, LOGIC / "strobe_lines_tb.sv",
                                        [ROOT / "rtl" / "dq_strobe_lines.sv"], strobe_lines.PORTS)
    assert len(printed) == 1 + 2 * strobe_lines.CODES

    # reset to code 0, and each code only after the clk edge that takes it
    assert printed["reset",] == strobe_lines.levels(0)
    for code in range(strobe_lines.CODES):
        assert printed["after", code] == strobe_lines.levels(code), code
        assert printed["before", code] == strobe_lines.levels(max(code - 1, 0)), code


# ----------------------------------------------------------------------------
# SPICE ports
# ----------------------------------------------------------------------------
def blocks(name):
    return netlist.parse((ROOT / "spice" / (name + ".sp")).read_text())


@pytest.mark.parametrize("level", ["quad_interp", "strobe_path", "samphire_dq"])
def test_levels_take_the_lines_in_port_order(level):
    ports = [port.lower() for port in blocks(level)[level][0]]
    start = ports.index(strobe_lines.PORTS[0])
    assert ports[start:start + len(strobe_lines.PORTS)] == strobe_lines.PORTS
    assert not [port for port in ports if port.startswith(("code", "sc"))]


def test_mixers_and_muxes_take_the_lines_on_their_own_pins():
    cells = netlist.parse(spice.leaf_netlist(["interp_mix", "interp_mux"]))
    pins = {"weight0": "s0", "weight1": "s1", "weight6": "s6"}
    pins.update({"thermometer%d" % k: "t%d" % k for k in range(1, 16)})
    lines = blocks("quad_interp")["quad_interp"][1]
    checked = 0
    for line in lines:
        cell = netlist.subcircuit_call(line)
        if cell not in ("interp_mix", "interp_mux"):
            continue
        wired = dict(zip((p.lower() for p in cells[cell][0]),
                         (n.lower() for n in netlist.element_nodes(line))))
        if cell == "interp_mix":
            for name, pin in pins.items():
                assert (wired[pin], wired[pin + "b"]) == (name, name + "_n")
        else:
            side = "a" if wired["y"].startswith("a") else "b"
            assert (wired["sel"], wired["selb"]) == ("select_" + side, "select_%s_n" % side)
        checked += 1
    assert checked == 6


# ----------------------------------------------------------------------------
# Bench drives
# ----------------------------------------------------------------------------
def bench(name):
    spec = importlib.util.spec_from_file_location(name + "_bench", ROOT / "benches" / (name + ".py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def level_at(source, time, vdd):
    """A DC or PWL source's value at one time, {vdd} read as vdd."""
    text = source.replace("{vdd}", repr(vdd))
    if "pwl(" not in text.lower():
        return float(text)
    values = [float(word) for word in text[text.lower().index("pwl(") + 4:].rstrip(")").split()]
    return float(numpy.interp(time, values[0::2], values[1::2]))


def drives(text, cell):
    """{port: (source text, ohms)} behind each strobe line of the deck's one
    call of cell, which must reach every line through one resistor."""
    circuit = re.sub(r"^\.control$.*?^\.endc$", "", text, flags=re.M | re.S | re.I)
    expanded = ideal.expand_includes(circuit, lambda path: Path(path).read_text())
    blocks = netlist.parse(expanded)
    top = blocks[""][1]
    calls = [line for line in top if netlist.subcircuit_call(line) == cell]
    assert len(calls) == 1
    wired = dict(zip((p.lower() for p in blocks[cell][0]),
                     (n.lower() for n in netlist.element_nodes(calls[0]))))
    sources = {}
    for line in top:
        nodes = [n.lower() for n in netlist.element_nodes(line)]
        if line[0].lower() == "v" and nodes[1] == "0":
            sources[nodes[0]] = " ".join(netlist._tokens(line)[3:])
    sources["0"] = "0"
    found = {}
    for port in strobe_lines.PORTS:
        assert wired[port] == port
        resistors = [line for line in top if line[0].lower() == "r"
                     and port in [n.lower() for n in netlist.element_nodes(line)]]
        assert len(resistors) == 1, port
        nodes = [n.lower() for n in netlist.element_nodes(resistors[0])]
        source = nodes[0] if nodes[1] == port else nodes[1]
        found[port] = (sources[source], ideal.value_of(netlist._tokens(resistors[0])[3]))
    return found


def check_levels(found, times_codes, vdd, ohms):
    for port, (source, resistance) in found.items():
        assert resistance == pytest.approx(ohms)
        for time, code in times_codes:
            assert level_at(source, time, vdd) == pytest.approx(
                vdd * strobe_lines.levels(code)[port]), (port, time, code)


def test_lane_holds_the_lines_at_its_code_through_the_code_impedance():
    ctx = spice.Context("strobe_lines", "tt", cells=lane.LEAF_CELLS)
    plan = lane.Plan(strobe_code=106, vref_code=43, tap_code=12, flight=0.9e-9)
    text = lane.deck_text(ctx, plan, plan.t_end, lane.nodes())
    check_levels(drives(text, "samphire_dq"), [(0.0, 106)], ctx.params["vdd"], lane.CODE_OHMS)


def test_strobe_bench_steps_the_lines_with_its_control_edges():
    strobe = bench("strobe")
    ctx = spice.Context("strobe_lines", "tt", cells=strobe.CELLS)
    schedule = [(0.0, 63), (1e-9, 64), (2e-9, 65), (3e-9, 127), (4e-9, 128)]
    text = strobe.deck(ctx, 0.3, "lines", strobe_t=[(0.0, 0.0)], strobe_c=[(0.0, 0.0)],
                       gate=[(0.0, 0.0)], reset=[(0.0, "{vdd}")], schedule=schedule,
                       tstop=5e-9, probes=["v(clk)"], step=2e-12)
    settled = [(time + strobe.CONTROL_EDGE, code) for time, code in schedule]
    found = drives(text, strobe.PATH)
    check_levels(found, settled, ctx.params["vdd"], strobe_lines.DRIVE_OHMS)

    # the lines that move do so within one control edge, together
    vdd = ctx.params["vdd"]
    half = [level_at(found[port][0], 1e-9 + strobe.CONTROL_EDGE / 2, vdd)
            for port in ("weight6", "weight6_n", "select_a", "select_a_n")]
    assert half == pytest.approx([vdd / 2] * 4)


def test_characterisation_steps_the_lines_through_the_code_impedance():
    from samphire import characterise
    ctx = spice.Context("strobe_lines", "tt", cells=lane.LEAF_CELLS)
    schedule = characterise.strobe_schedule(980e-12)
    text = characterise.strobe_deck(ctx, 0.3, 16, schedule)
    ends = schedule["changes"][1:] + [schedule["stop"]]
    held = [(end - lane.TCK, code) for end, code in zip(ends, schedule["codes"])]
    check_levels(drives(text, "strobe_path"), held, ctx.params["vdd"], lane.CODE_OHMS)


@pytest.mark.parametrize("code", [0, 64])
def test_offset_duty_deck_holds_its_code(code):
    offset = bench("offset")
    ctx = spice.Context("strobe_lines", "tt", cells=offset.CELLS)
    lib = offset.library(ctx, offset.LEVELS)
    vdd = ctx.params["vdd"]
    top = offset.dcd_top(netlist.parse(lib), vdd, ctx.params["vddq"], 0.3, code)
    check_levels(drives(lib + top, "strobe_path"), [(0.0, code)], vdd,
                 strobe_lines.DRIVE_OHMS)
