# ----------------------------------------------------------------------------
# test_bench_decks.py: the ideal-element check on every bench deck
# ----------------------------------------------------------------------------

import functools
import math
import importlib.util
import os
from pathlib import Path

import pytest

from samphire import bit_load, characterise, ideal, lane, netlist, spice, strobe

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt"
VBIAS = 0.3
ODT_CODE = 16
DRIVE = {"pu": 16, "pd": 16, "odt": 16}
ARRIVAL = 1.2e-9
FLIGHT = 0.9e-9


def bench(name):
    spec = importlib.util.spec_from_file_location(name + "_bench", ROOT / "benches" / (name + ".py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


des, offset, resolve, strobe_bench, write = (
    bench(name) for name in ("des", "offset", "resolve", "strobe", "write"))


def defined(paths):
    names = set()
    for path in paths:
        names |= set(netlist.parse(path.read_text())) - {""}
    return names


# dfe_bench.sp holds testbench circuits, which the check expands as the bench's own
BENCH_LEVELS = {"dfe_bench.sp"}
DESIGN = defined(sorted(spice.CELLS.glob("*.spice"))
                 + sorted(path for path in spice.LEVELS.glob("*.sp") if path.name not in BENCH_LEVELS))
MODELS = [path.read_text() for path in sorted((ROOT / "build" / "channel").glob("*.sp"))]


def read(path, folders=(ROOT,)):
    """An included file: absolute, or found in one of folders, with
    environment variables such as $PDK_ROOT expanded."""
    path = Path(os.path.expandvars(str(path)))
    for folder in folders:
        if (folder / path).exists():
            return (folder / path).read_text()
    raise FileNotFoundError("no included file %s" % path)


def faults(text, instruments=(), folders=(ROOT,)):
    deck = ideal.expand_includes(text, lambda path: read(path, folders))
    return ideal.deck_faults(deck, DESIGN, MODELS, instruments)


def test_the_design_and_its_channels_are_built():
    assert {"samphire_dq", "strobe_path", "dfe_pair", "tx_path", "inv", "slicer"} <= DESIGN
    assert len(MODELS) == 2


# ----------------------------------------------------------------------------
# Deck capture
# ----------------------------------------------------------------------------
class Handed(Exception):
    """Stops a bench at the first deck that it hands to ngspice."""


def first_deck(monkeypatch, function, *args, **kwargs):
    def run(deck_text, *rest, **options):
        raise Handed(deck_text)
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "run_logged", run)
    with pytest.raises(Handed) as handed:
        function(*args, **kwargs)
    return handed.value.args[0]


@functools.cache
def context(name, cells=None):
    return spice.Context("ideal_" + name, CORNER, cells=cells)


def trip_table(codes=range(32)):
    """A summer sweep's trip points, the tap state's above the other."""
    return {(code, state): {"trip": 0.115 + 0.01 * state + 2e-4 * code}
            for code in codes for state in (0, 1)}


def estimate():
    """The strobe bench's code-to-delay estimate from made-up releases."""
    period = strobe_bench.PERIOD
    return strobe_bench.Estimate({code: {"phase": (60e-12 + code * period / 256) % period,
                                         "mix_lead": 40e-12, "pad_lag": 60e-12}
                                  for code in strobe_bench.MID_CODES})


# ----------------------------------------------------------------------------
# Decks by bench
# ----------------------------------------------------------------------------
def lane_context():
    return context("lane", tuple(lane.LEAF_CELLS))


def strobe_context():
    return context("strobe", tuple(strobe_bench.CELLS))


def dq_context():
    return context("strobe_dq", tuple(strobe_bench.DQ_CELLS))


def write_context():
    return context("write", tuple(write.CELLS))


def lane_deck(mp):
    plan = lane.Plan(strobe_code=106, vref_code=43, tap_code=12, flight=FLIGHT)
    return lane.deck_text(lane_context(), plan, plan.t_end, lane.nodes())


def slave_bias(mp):
    return first_deck(mp, strobe.slave_delay, strobe_context(), VBIAS)


DECKS = {
    # lane bench
    "lane": (lane_deck, ()),
    "lane thresholds": (lambda mp: lane.threshold_deck(lane_context(), 43, 12), ()),
    "slave bias search": (slave_bias, ()),

    # characterisation (model bench and lane bench)
    "pad pulse board": (lambda mp: first_deck(mp, characterise.run_pulse, lane_context(),
                                              "board", ODT_CODE), ()),
    "pad pulse pop": (lambda mp: first_deck(mp, characterise.run_pulse, lane_context(),
                                            "pop", ODT_CODE), ()),
    "odt impedance": (lambda mp: first_deck(mp, characterise.run_odt, lane_context(),
                                            ODT_CODE), ("vpad",)),
    "summer sweep": (lambda mp: first_deck(mp, characterise.run_dc, lane_context()), ()),
    "summer step": (lambda mp: first_deck(mp, characterise.run_summer_step, lane_context(),
                                          trip_table()), ()),
    "slicer instant": (lambda mp: first_deck(mp, characterise.run_instant, lane_context(),
                                             trip_table(), {"crossing": 10e-12}), ()),
    "loop delay": (lambda mp: first_deck(mp, characterise.run_loop, lane_context(),
                                         trip_table()), ()),
    "strobe delay": (lambda mp: first_deck(
        mp, characterise.clock_run, lane_context(), VBIAS, ODT_CODE,
        characterise.strobe_schedule(ARRIVAL), "settled"), ()),
    "strobe first edge": (lambda mp: first_deck(
        mp, characterise.first_edge, lane_context(), VBIAS, ODT_CODE,
        characterise.first_edge_schedule(FLIGHT, ARRIVAL)), ()),

    # strobe bench
    "strobe release": (lambda mp: first_deck(mp, strobe_bench.release_case, strobe_context(),
                                             VBIAS, 32), ()),
    "strobe parked": (lambda mp: first_deck(mp, strobe_bench.parked_case, strobe_context(),
                                            VBIAS, False), ()),
    "strobe parked open": (lambda mp: first_deck(mp, strobe_bench.parked_case, strobe_context(),
                                                 VBIAS, True), ()),
    "strobe sweep": (lambda mp: first_deck(
        mp, strobe_bench.sweep_part, strobe_context(), VBIAS, list(range(128)), estimate(),
        "sweep_0", strobe_bench.sweep_tree(strobe_context())), ()),
    "strobe drift": (lambda mp: first_deck(
        mp, strobe_bench.strobe_drift_run,
        strobe_bench.moved(strobe_context(), "drift_hot", temp=strobe_bench.DRIFT_TEMP),
        VBIAS), ()),
    "strobe drift summer sweep": (lambda mp: first_deck(mp, characterise.run_dc, dq_context()), ()),
    "strobe drift summer step": (lambda mp: first_deck(mp, strobe_bench.data_drift_run,
                                                       dq_context(), trip_table()), ()),

    # write bench
    "write impedance table": (lambda mp: write.table_deck(write_context(), list(range(1, 32))),
                              ("vpad_up", "vpad_down")),
    "write read termination": (lambda mp: write.read_deck(write_context(), DRIVE), ("vpad",)),
    "write burst": (lambda mp: write.write_deck(write_context(), DRIVE, "board")[0], ()),
    "write burst on a resistor": (lambda mp: write.write_deck(write_context(), DRIVE,
                                                              "resistor")[0], ()),
    "write launch": (lambda mp: first_deck(mp, write.launch_timing, write_context(), DRIVE), ()),

    # deserialiser bench
    "des flop dff": (lambda mp: first_deck(mp, des.flop_window, CORNER, "dff"), ()),
    "des flop dffr": (lambda mp: first_deck(mp, des.flop_window, CORNER, "dffr"), ()),
    "des divider toggle": (lambda mp: first_deck(mp, des.divider_toggle, CORNER, des.PERIOD), ()),
    "des clk_buf": (lambda mp: first_deck(mp, des.clk_buf_timing, CORNER), ()),
    "des pin capacitance": (lambda mp: first_deck(mp, des.pin_caps, CORNER), ()),
    "des deserialiser": (lambda mp: first_deck(mp, des.deserialiser, CORNER,
                                               {"setup": 10e-12, "hold": 10e-12}), ()),
}


@pytest.mark.parametrize("name", sorted(DECKS))
def test_bench_deck_holds_no_ideal_element(monkeypatch, name):
    build, instruments = DECKS[name]
    assert faults(build(monkeypatch), instruments) == []


def test_write_bench_has_no_ideal_line():
    """The write bench offers the board channel or a resistor, never an
    ideal line in place of a channel that is not built."""
    with pytest.raises(ValueError):
        write.write_deck(write_context(), DRIVE, "tline")


# ----------------------------------------------------------------------------
# Planted in the lane deck
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def lane_text():
    return lane_deck(None)


VREF_BUFFER = """.subckt vref_buffer in out
Evref out 0 in 0 1
.ends
xvref_buffer vref_src vref vref_buffer"""


@pytest.mark.parametrize("old, new, finding", [
    ("xch_dq dram_dq dq board_channel", "edq dq 0 dram_dq 0 1", "edq dq 0 dram_dq 0 1"),
    ("rvref vref_src vref 500", "bvref vref 0 v=v(vref_src)", "bvref vref 0 v=v(vref_src)"),
    ("rvref vref_src vref 500", VREF_BUFFER, "xvref_buffer: Evref vref 0 vref_src 0 1"),
    ("rvref vref_src vref 500", "rvref vref_src vref r=v(vref_src)*100",
     "rvref vref_src vref r=v(vref_src)*100"),
    ("cvref vref 0 2e-12", "cvref vref 0 c='i(vvref)*1p'", "cvref vref 0 c='i(vvref)*1p'"),
    ("Rwck wck_src wck 100", "Rwck wck_src wck 100\niwck 0 wck 1m", "iwck 0 wck 1m"),
    ("rvref vref_src vref 500", "rvref vref_src vref 0.001", "rvref vref_src vref 0.001"),
    ("rvref vref_src vref 500", "rvref vref_src vref 500\nivref vref 0 1u", "ivref vref 0 1u"),
    ("Xslc_a  sum_a_p sum_a_n clk_a qa qa_b vdd vss slicer", "Eslc_a qa 0 sum_a_p sum_a_n 100",
     "dfe_pair: Eslc_a qa 0 sum_a_p sum_a_n 100"),
])
def test_planted_element_in_the_lane_deck_is_found(lane_text, old, new, finding):
    deck = ideal.expand_includes(lane_text, lambda path: read(path))
    assert old in deck
    assert ideal.deck_faults(deck.replace(old, new, 1), DESIGN, MODELS) == [finding]


# ----------------------------------------------------------------------------
# Offset bench
# ----------------------------------------------------------------------------
# The offset bench flattens its circuit before ngspice reads it. Its source
# (the netlists and the bench's top level that it flattens) is checked as a
# deck, and the flat deck may add nothing but the source's transistors, R
# and C.
def offset_decks(monkeypatch, function, *args):
    """The flat deck that function runs and the source it was flattened from."""
    sources = []
    flatten = offset.flat_deck

    def recorded(ctx, title, lib, top, *rest, **options):
        sources.append((top, "%s\n.include %s\n%s\n%s.end\n" % (title, ctx.header, lib, top)))
        return flatten(ctx, title, lib, top, *rest, **options)
    monkeypatch.setattr(offset, "flat_deck", recorded)
    return (first_deck(monkeypatch, function, *args),) + sources[-1]


def added_by_flattening(flat, top):
    own = {line.split()[0].lower() for line in netlist.logical_lines(top)
           if not line.startswith(".")}
    blocks = netlist.parse(ideal.circuit(flat))
    assert set(blocks) == {""}
    return [line for line in blocks[""][1] if not line.startswith(".")
            and line.split()[0].lower() not in own
            and (line[0].lower() not in "nmrc" or ideal.behavioural(line))]


def fixed_lumped_bit(ctx):
    """The lumped bit with a fixed capacitance on each clk_buf input, in
    place of its charge run."""
    ports, _, _, inputs, kept = bit_load.lump_parts()
    path = Path(ctx.workdir) / (bit_load.LUMPED + ".sp")
    path.write_text("\n".join([".subckt %s %s" % (bit_load.LUMPED, " ".join(ports))] + kept
                              + ["c%d %s vss 0.36f" % (k, net) for k, net in enumerate(inputs)]
                              + [".ends"]) + "\n")
    return path, {net: 0.36e-15 for net in inputs}


def offset_case(name, monkeypatch):
    """The offset bench's run function for one deck, with its arguments."""
    ctx = context("offset", tuple(offset.CELLS))
    if name.startswith("search"):
        lib = offset.library(ctx)
        lib += offset.slice_cell(lib)
        cases = offset.cases()
        if name == "search nominal":
            copies = [(code, state, offset.VREF) for code, state in cases]
            spans = [(offset.VREF - 0.1, offset.VREF + 0.1)] * len(copies)
            return (offset.run_search, ctx, lib, "nominal", copies, spans,
                    offset.NOMINAL_STEPS, lambda device: None)
        entries = [(seed, case) for seed in offset.SEEDS[:offset.GROUP] for case in cases]
        calibration = (38e-12, {case: (20.0, 0.05, 0.0) for case in cases})
        return (offset.run_secant, ctx, lib, "group0", entries,
                {case: offset.VREF for case in cases}, offset.SAMPLE_SPAN,
                offset.SAMPLE_STEPS, calibration, len(offset.slice_devices(ctx, lib)))
    whole = offset.library(ctx, offset.LEVELS)
    monkeypatch.setattr(offset.bit_load, "lumped_load", fixed_lumped_bit)
    lib = offset.dcd_library(ctx, whole)
    if name == "dcd run-in":
        return offset.run_in, ctx, lib, VBIAS, offset.DCD_CODES[1]
    start = offset.TOGGLE + offset.RUN_IN_CYCLES * offset.PERIOD - 1.5 * offset.DCD_STEP
    order = offset.device_order(whole, ctx.params["vdd"], VBIAS)
    return (offset.run_sample, ctx, lib, VBIAS, offset.DCD_CODES[1], start, {}, offset.SEEDS[0],
            order)


@pytest.mark.parametrize("name", ["search nominal", "search group", "dcd run-in", "dcd sample"])
def test_offset_deck_holds_no_ideal_element(monkeypatch, name):
    flat, top, source = offset_decks(monkeypatch, *offset_case(name, monkeypatch))
    assert (faults(source), added_by_flattening(flat, top)) == ([], [])


def test_offset_threshold_check_calls_no_block(monkeypatch):
    deck = first_deck(monkeypatch, offset.delvtrand_check, context("offset", tuple(offset.CELLS)))
    lines = netlist.parse(ideal.circuit(deck))[""][1]
    assert not [line for line in lines if netlist.subcircuit_call(line)]
    assert sorted(line.split()[0] for line in lines if line[0] in "Nn") == ["N1", "N2", "N3", "N4"]


# ----------------------------------------------------------------------------
# Hand-written decks
# ----------------------------------------------------------------------------
# the resolve deck's pin stage forces the slicer's inputs to measure the clock pin
DECK_INSTRUMENTS = {"resolve.sp": ("vslc_in",)}


def test_every_deck_file_holds_no_ideal_element():
    found = {}
    for path in sorted((ROOT / "benches").glob("*.sp")):
        found[path.name] = faults(path.read_text(), DECK_INSTRUMENTS.get(path.name, ()),
                                  folders=(path.parent, ROOT))
    assert {name: lines for name, lines in found.items() if lines} == {}


def test_duty_cycle_library_cuts_the_tree_and_lumps_bits_1_to_7(monkeypatch):
    ctx = context("offset", tuple(offset.CELLS))
    whole = offset.library(ctx, offset.LEVELS)
    monkeypatch.setattr(offset.bit_load, "lumped_load", fixed_lumped_bit)
    cut = offset.dcd_library(ctx, whole)
    top = offset.dcd_top(netlist.parse(cut), 0.7, 0.5, VBIAS, 0)
    called = [netlist.subcircuit_call(line) for line in netlist.logical_lines(top)]
    assert called.count(bit_load.LUMPED) == 7 and called.count("bit_clock_load") == 1

    order = offset.device_order(whole, 0.7, VBIAS)
    devices = offset.expand(netlist.parse(cut), netlist.logical_lines(top))[1]
    names = {device["name"] for device in devices}
    gone = {"_".join(name.split("_")[1:3]) for name in set(order) - names}
    assert names < set(order)
    assert gone == {"xs_xct"} | {"xb%d_xbuf" % bit for bit in range(1, 8)}
    assert any(name.startswith("n_xb0_xbuf_") for name in names)


def test_duty_cycle_library_needs_a_clock_tree(monkeypatch):
    ctx = context("offset", tuple(offset.CELLS))
    whole = offset.library(ctx, offset.LEVELS)
    monkeypatch.setattr(offset.bit_load, "lumped_load", fixed_lumped_bit)
    without = whole.replace(".subckt clk_tree ", ".subckt other_tree ")
    with pytest.raises(spice.SimulationError):
        offset.dcd_library(ctx, without)


# ----------------------------------------------------------------------------
# Duty-cycle pads
# ----------------------------------------------------------------------------
def pad_voltage(lines, pad, time):
    """Open-circuit voltage of one pad's series of sine sources at time."""
    total = 0.0
    for line in lines:
        if not line.startswith("vdqs_%s_" % pad):
            continue
        offset_v, amplitude, frequency, delay, _, phase = (
            float(value) for value in line.split("sin(")[1].rstrip(")").split())
        angle = 2 * math.pi * frequency * max(time - delay, 0.0) + math.radians(phase)
        total += offset_v + amplitude * math.sin(angle)
    return total


def test_duty_cycle_pads_hold_the_preamble_then_toggle_in_antiphase():
    lines = offset.strobe_sources(0.5)
    assert pad_voltage(lines, "t", 0.0) < 0.2 < pad_voltage(lines, "c", 0.0)
    for time in (offset.TOGGLE + 17e-12, offset.TOGGLE + 60e-12, offset.TOGGLE + 150e-12):
        total = pad_voltage(lines, "t", time) + pad_voltage(lines, "c", time)
        assert total == pytest.approx(pad_voltage(lines, "t", 0.0)
                                      + pad_voltage(lines, "c", 0.0), abs=1e-6)
    assert pad_voltage(lines, "t", offset.TOGGLE + offset.PERIOD / 2) > 0.3


def test_duty_cycle_sample_pads_continue_the_run_in():
    start = offset.TOGGLE + offset.RUN_IN_CYCLES * offset.PERIOD - 1.5 * offset.DCD_STEP
    run_in, sample = offset.strobe_sources(0.5), offset.strobe_sources(0.5, start)
    for pad in "tc":
        for time in (0.0, 37e-12, 151e-12):
            assert pad_voltage(sample, pad, time) == pytest.approx(
                pad_voltage(run_in, pad, start + time), abs=1e-6)
