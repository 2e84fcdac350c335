# ----------------------------------------------------------------------------
# test_trim_lines.py: dcc_code to trim bank lines, Python, RTL and decks
# ----------------------------------------------------------------------------

import importlib.util
import re
from pathlib import Path

import numpy
import pytest

import rtl_decoder
from samphire import ideal, lane, netlist, spice, strobe_lines, trim_lines

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "tests" / "logic"


def expected(bank_a, bank_b):
    lines = {"dcc_a%d" % bit: (bank_a >> bit) & 1 for bit in range(6)}
    lines.update({"dcc_b%d" % bit: (bank_b >> bit) & 1 for bit in range(6)})
    return lines


# ----------------------------------------------------------------------------
# Python map
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("code, bank_a, bank_b", [
    (0, 0, 0), (1, 0, 1), (5, 0, 5), (32, 0, 32), (63, 0, 63),
    (-1, 1, 0), (-6, 6, 0), (-33, 33, 0), (-63, 63, 0), (-64, 63, 0)])
def test_known_codes(code, bank_a, bank_b):
    assert trim_lines.levels(code) == expected(bank_a, bank_b)


def test_sign_picks_the_bank_and_magnitude_its_weight():
    weights = [1 << bit for bit in range(6)]
    for code in range(-64, 64):
        levels = trim_lines.levels(code)
        assert list(levels) == trim_lines.PORTS
        bank_a = sum(w for bit, w in enumerate(weights) if levels["dcc_a%d" % bit])
        bank_b = sum(w for bit, w in enumerate(weights) if levels["dcc_b%d" % bit])
        assert (bank_a, bank_b) == ((min(-code, 63), 0) if code < 0 else (0, code)), code


@pytest.mark.parametrize("code", [64, -65, 1.0, True, "3", None])
def test_a_bad_code_raises(code):
    with pytest.raises(ValueError):
        trim_lines.levels(code)


# ----------------------------------------------------------------------------
# RTL decoder
# ----------------------------------------------------------------------------
def test_rtl_decoder_equals_the_map_for_every_code(tmp_path):
    printed = rtl_decoder.decoder_lines(tmp_path, LOGIC / "trim_lines_tb.sv",
                                        [ROOT / "rtl" / "dq_trim_lines.sv"], trim_lines.PORTS)
    assert len(printed) == 1 + 2 * 128

    assert printed["reset",] == trim_lines.levels(0)
    for code in range(-64, 64):
        assert printed["after", code] == trim_lines.levels(code), code
        before = trim_lines.levels(code - 1) if code > -64 else trim_lines.levels(0)
        assert printed["before", code] == before, code


def test_dcc_register_resets_to_0_and_drives_the_lines(tmp_path):
    sources = sorted((ROOT / "rtl").glob("dq_*.sv"))
    lines = rtl_decoder.simulate(tmp_path, LOGIC / "dcc_reg_tb.sv", sources)
    shown = [line.split() for line in lines if line.startswith(("reset", "written"))]
    assert [words[0] for words in shown] == ["reset"] + ["written"] * 4

    # written 16'hff85, 16'h007b, 16'h003f and 16'h0040: only [6:0] is kept
    for words, code in zip(shown, [0, 5, -5, 63, -64]):
        assert int(words[1]) == code
        assert rtl_decoder.line_levels(words[2], trim_lines.PORTS) == trim_lines.levels(code)
        assert int(words[3], 16) == code & 0x7f


# ----------------------------------------------------------------------------
# SPICE ports and bench drives
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("level", ["clk_tree", "strobe_path", "samphire_dq"])
def test_levels_take_the_lines_in_port_order(level):
    blocks = netlist.parse((ROOT / "spice" / (level + ".sp")).read_text())
    ports = [port.lower() for port in blocks[level][0]]
    start = ports.index(trim_lines.PORTS[0])
    assert ports[start:start + len(trim_lines.PORTS)] == trim_lines.PORTS


def test_each_bank_loads_its_own_phase():
    blocks = netlist.parse((ROOT / "spice" / "clk_tree.sp").read_text())
    banks = {}
    for line in blocks["clk_tree"][1]:
        if netlist.subcircuit_call(line) == "dcc_bank":
            nodes = [n.lower() for n in netlist.element_nodes(line)]
            banks[nodes[2][:5]] = nodes[:2]
    assert banks == {"dcc_a": ["gclk", "clkd"], "dcc_b": ["bclk", "clkbd"]}


def bench(name):
    path = ROOT / "benches" / (name + ".py")
    spec = importlib.util.spec_from_file_location(name + "_bench", path)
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


def trim_drives(text, cell):
    """{port: (source text, ohms)} behind each trim line of the deck's one
    call of cell, which must reach every line through one resistor from a
    source or ground, or from a net held by one."""
    circuit = re.sub(r"^\.control$.*?^\.endc$", "", text, flags=re.M | re.S | re.I)
    expanded = ideal.expand_includes(circuit, lambda path: Path(path).read_text())
    blocks = netlist.parse(expanded)
    top = blocks[""][1]
    calls = [line for line in top if netlist.subcircuit_call(line) == cell]
    assert len(calls) == 1
    wired = dict(zip((p.lower() for p in blocks[cell][0]),
                     (n.lower() for n in netlist.element_nodes(calls[0]))))
    sources = {"0": "0"}
    for line in top:
        nodes = [n.lower() for n in netlist.element_nodes(line)]
        if line[0].lower() == "v" and nodes[1] == "0":
            sources[nodes[0]] = " ".join(netlist._tokens(line)[3:])
    found = {}
    for port in trim_lines.PORTS:
        assert wired[port] == port
        resistors = [line for line in top if line[0].lower() == "r"
                     and port in [n.lower() for n in netlist.element_nodes(line)]]
        assert len(resistors) == 1, port
        nodes = [n.lower() for n in netlist.element_nodes(resistors[0])]
        source = nodes[0] if nodes[1] == port else nodes[1]
        found[port] = (sources[source], ideal.value_of(netlist._tokens(resistors[0])[3]))
    return found


def check_code(found, times_codes, vdd, ohms):
    for port, (source, resistance) in found.items():
        assert resistance == pytest.approx(ohms)
        for time, code in times_codes:
            assert level_at(source, time, vdd) == pytest.approx(
                vdd * trim_lines.levels(code)[port]), (port, time, code)


def test_lane_drives_its_dcc_code():
    ctx = spice.Context("trim_lines", "tt", cells=lane.LEAF_CELLS)
    plan = lane.Plan(strobe_code=106, vref_code=43, tap_code=12, flight=0.9e-9, dcc_code=-21)
    text = lane.deck_text(ctx, plan, plan.t_end, lane.nodes())
    check_code(trim_drives(text, "samphire_dq"), [(0.0, -21)], ctx.params["vdd"],
               strobe_lines.DRIVE_OHMS)
    assert lane.Plan().dcc_code == 0


def test_characterisation_holds_code_0():
    from samphire import characterise
    ctx = spice.Context("trim_lines", "tt", cells=lane.LEAF_CELLS)
    text = characterise.strobe_deck(ctx, 0.3, 16, characterise.strobe_schedule(980e-12))
    check_code(trim_drives(text, "strobe_path"), [(0.0, 0), (5e-9, 0)], ctx.params["vdd"],
               strobe_lines.DRIVE_OHMS)


def test_characterisation_cut_tree_keeps_both_banks():
    from samphire import characterise
    ctx = spice.Context("trim_lines", "tt", cells=lane.LEAF_CELLS)
    _, body = characterise.clock_tree_cut(ctx)
    banks = [line for line in body if netlist.subcircuit_call(line) == "dcc_bank"]
    assert len(banks) == 2


@pytest.mark.parametrize("dcc", [0, 37, -63])
def test_offset_duty_deck_holds_its_trim_code(dcc):
    offset = bench("offset")
    ctx = spice.Context("trim_lines", "tt", cells=offset.CELLS)
    lib = offset.library(ctx, offset.LEVELS)
    vdd = ctx.params["vdd"]
    top = offset.dcd_top(netlist.parse(lib), vdd, ctx.params["vddq"], 0.3, 64, dcc=dcc)
    check_code(trim_drives(lib + top, "strobe_path"), [(0.0, dcc)], vdd,
               strobe_lines.DRIVE_OHMS)


def test_strobe_bench_steps_the_trim_lines_with_its_control_edges():
    strobe = bench("strobe")
    ctx = spice.Context("trim_lines", "tt", cells=strobe.CELLS)
    trim = [(0.0, 0), (1e-9, 63), (2e-9, -1), (3e-9, -64), (4e-9, 0)]
    text = strobe.deck(ctx, 0.3, "trim_lines", strobe_t=[(0.0, 0.0)], strobe_c=[(0.0, 0.0)],
                       gate=[(0.0, 0.0)], reset=[(0.0, "{vdd}")], schedule=[(0.0, 0)],
                       tstop=5e-9, probes=["v(clk)"], step=2e-12, trim=trim)
    settled = [(time + strobe.CONTROL_EDGE, code) for time, code in trim]
    check_code(trim_drives(text, strobe.PATH), settled, ctx.params["vdd"], strobe_lines.DRIVE_OHMS)
