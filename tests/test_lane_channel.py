# ----------------------------------------------------------------------------
# test_lane_channel.py: the lane's channel choice and its record
# ----------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

from bench_module import load
from samphire import channel, lane, spice

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12
DRIVE = {"odt": 16, "pu": 16, "pd": 15, "odt_ohms": 39.5, "pu_ohms": 40.2, "pd_ohms": 41.1}
CODES = {"strobe_code": 63, "vref_code": 44, "tap_code": 12, "vbias": 0.3}
PINS = ("dq", "dqs_t", "dqs_c")


bench = load("lane")


@pytest.fixture(scope="module")
def ctx():
    return spice.Context("lane_netlist", "tt", cells=lane.LEAF_CELLS)


def channel_plan(name):
    return lane.Plan(strobe_code=106, vref_code=43, tap_code=12, channel=name,
                     flight=channel.delay(name), dram_start=lane.dram_start(name))


def channel_lines(text):
    includes = [line.split()[1] for line in text.splitlines()
                if line.startswith(".include") and "/channel/" in line]
    calls = {line.split()[0]: line.split()[-1] for line in text.splitlines()
             if line.startswith("xch_")}
    return includes, calls


def dqs_t_first_rise(text):
    """Midpoint of the first rising ramp of the DRAM's dqs_t source."""
    line = next(line for line in text.splitlines() if line.startswith("vdram_dqs_t "))
    values = [float(word) for word in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    points = list(zip(values[0::2], values[1::2]))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v1 > v0:
            return (t0 + t1) / 2
    raise AssertionError("dqs_t never rises")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def test_the_default_plan_runs_the_board_channel(ctx):
    plan = lane.Plan(strobe_code=106, vref_code=43, tap_code=12, flight=channel.delay("board"))
    assert plan.channel == "board" and plan.dram_start == lane.STROBE_START
    text = lane.deck_text(ctx, plan, plan.t_end, lane.nodes())
    includes, calls = channel_lines(text)
    assert [Path(path).name for path in includes] == ["board.sp"]
    assert calls == {"xch_%s" % pin: "board_channel" for pin in PINS}
    assert "pop_channel" not in text and "pop.sp" not in text


def test_a_pop_plan_puts_the_pop_channel_on_every_pin(ctx):
    plan = channel_plan("pop")
    text = lane.deck_text(ctx, plan, plan.t_end, lane.nodes())
    includes, calls = channel_lines(text)
    assert [Path(path).name for path in includes] == ["pop.sp"]
    assert calls == {"xch_%s" % pin: "pop_channel" for pin in PINS}
    assert "board_channel" not in text
    assert dqs_t_first_rise(text) == pytest.approx(plan.dram_start, abs=0.01 * PS)


def test_the_first_strobe_edge_reaches_the_pads_with_the_boards():
    assert lane.dram_start("board") == lane.STROBE_START
    board, pop = channel_plan("board"), channel_plan("pop")
    assert channel.delay("pop") < 0.3 * channel.delay("board")
    assert pop.dram_start - board.dram_start == pytest.approx(
        channel.delay("board") - channel.delay("pop"), abs=0.01 * PS)
    assert pop.dram_start + pop.flight == pytest.approx(board.dram_start + board.flight)
    for name in ("t_gate_open", "release", "t_gate_close", "t_odt_off"):
        assert getattr(pop, name) == pytest.approx(getattr(board, name)), name
    assert pop.t_gate_open > 0 and pop.release > 0
    assert pop.t_bit0 - pop.t_toggle == pytest.approx(board.t_bit0 - board.t_toggle)


def test_an_unknown_channel_fails(ctx):
    for name in ("popp", "Pop", "", None):
        with pytest.raises(ValueError):
            lane.channel_file(name)
        with pytest.raises(ValueError):
            lane.dram_start(name)
    plan = lane.Plan(channel="popp", flight=channel.delay("pop"))
    with pytest.raises(ValueError):
        lane.deck_text(ctx, plan, plan.t_end, lane.nodes())
    with pytest.raises(SystemExit):
        bench.main(["--channel", "popp"])


# ----------------------------------------------------------------------------
# run_codes
# ----------------------------------------------------------------------------
class Stop(Exception):
    pass


@pytest.fixture
def captured(monkeypatch, ctx):
    """run_codes up to its transient, with the plan and deck it made."""
    seen = {}

    def simulate(ctx, plan, name, tstop):
        seen["plan"] = plan
        seen["deck"] = lane.deck_text(ctx, plan, tstop, lane.nodes())
        raise Stop

    thresholds = {0: (-0.02, 0.02), 1: (-0.02, 0.02)}
    monkeypatch.setattr(lane.write_bench(), "launch_timing", lambda ctx, drive, idle: {
        "launch_offset": 1.0e-9, "tx_latency": 2.2e-9})
    monkeypatch.setattr(lane, "eye_thresholds",
                        lambda ctx, vref, tap: (thresholds, 1.8, {0: 0.10, 1: 0.12}))
    monkeypatch.setattr(lane, "simulate", simulate)
    return seen


@pytest.mark.parametrize("name", ["pop", "board"])
def test_run_codes_takes_the_channel_and_its_flight(ctx, captured, name):
    with pytest.raises(Stop):
        lane.run_codes(ctx, dict(CODES), drive=DRIVE, channel_name=name)
    plan = captured["plan"]
    assert plan.channel == name
    assert plan.flight == channel.delay(name)
    assert plan.dram_start == lane.dram_start(name)
    includes, calls = channel_lines(captured["deck"])
    assert [Path(path).name for path in includes] == [name + ".sp"]
    assert set(calls.values()) == {name + "_channel"}


def test_run_codes_runs_the_board_by_default(ctx, captured):
    with pytest.raises(Stop):
        lane.run_codes(ctx, dict(CODES), drive=DRIVE)
    assert captured["plan"].channel == "board"
    assert captured["plan"].flight == channel.delay("board")


def test_run_codes_with_a_garbled_channel_fails_before_any_run(ctx, captured):
    with pytest.raises(ValueError):
        lane.run_codes(ctx, dict(CODES), drive=DRIVE, channel_name="pop ")
    assert "plan" not in captured


# ----------------------------------------------------------------------------
# Lane bench: training and model on the lane's channel
# ----------------------------------------------------------------------------
class Block:
    def __init__(self, name):
        self.name = name
        self.slicer_instant = {"board": 20e-12, "pop": 30e-12}[name]


@pytest.fixture
def bench_run(monkeypatch, tmp_path):
    seen = {}

    def blocks(ctx, notes, channels):
        seen["characterised"] = tuple(channels)
        return DRIVE, {name: Block(name) for name in channels}, {"vbias_v": 0.3}

    def train(params, plan, workdir):
        seen["trained"] = {name: block.name for name, block in params.items()}
        assert set(plan) == set(params)
        return {name: [{"strobe_code": 63, "vref_code": 44, "tap_codes": [12] * 8,
                        "clk_total": 100, "neighbour_seed": 1}] for name in params}

    def run_codes(ctx, codes, drive, channel_name="board"):
        seen["lane"] = channel_name
        return ({"eye_width_ui": 0.5, "eye_centre_a_ps": 33.0, "eye_centre_b_ps": 26.0},
                None, None)

    class Model:
        def __init__(self, block, specs, neighbour_seed):
            seen["model"] = block.name

    monkeypatch.setattr(bench, "blocks", blocks)
    monkeypatch.setattr(bench.training, "train", train)
    monkeypatch.setattr(bench.lane, "run_codes", run_codes)
    monkeypatch.setattr(bench.byte, "ByteModel", Model)
    monkeypatch.setattr(bench.eye, "byte_eye", lambda *args, **kwargs: [{"width_ui": 0.55}])

    class Context:
        workdir = tmp_path

    return seen, Context()


def test_the_pop_lane_is_trained_and_modelled_on_the_pop_channel(bench_run):
    seen, ctx = bench_run
    figures = bench.lane_bench(ctx, [], "pop")
    assert seen == {"characterised": ("board", "pop"), "trained": {"pop": "pop"},
                    "lane": "pop", "model": "pop"}
    assert figures["model_eye_error_pct"] == pytest.approx(10.0)
    assert figures["centre_offset_ps"] == pytest.approx(4.0)


def test_the_board_lane_characterises_and_trains_the_board_alone(bench_run):
    seen, ctx = bench_run
    figures = bench.lane_bench(ctx, [])
    assert seen == {"characterised": ("board",), "trained": {"board": "board"},
                    "lane": "board", "model": "board"}
    assert figures["centre_offset_ps"] == pytest.approx(13.0)


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
FIGURES = {"read_errors": 0, "read_bits": 128, "write_errors": 1, "write_bits": 32,
           "eye_width_a_ui": 0.4821, "eye_width_b_ui": 0.5356, "model_eye_width_ui": 0.5012,
           "model_eye_error_pct": 3.96, "centre_offset_ps": 6.04,
           "clock_spacing_error_ps": 0.714, "clock_drift_ps": 0.486, "latency_ns": 1.2345,
           "energy_pj_bit": 0.2937, "strobe_code": 201, "vref_code": 45, "tap_code": 7,
           "odt_code": 16, "odt_ohm": 39.54, "pu_code": 17, "pd_code": 15, "dcc_code": 0,
           "tran_step_ps": 3.0, "cpu_s": 801.4, "tran_cpu_s": 512.6}
COMMAND = "python3 benches/lane.py --channel pop --corner tt --record doc/pop_lane_tt.rst"

RECORD = """\
.. Generated by `make pop_lane CORNER=tt` (python3 benches/lane.py --channel pop --corner tt --record doc/pop_lane_tt.rst) on commit abc1234. Do not edit.

==============================================
 Lane on the package-on-package channel at tt
==============================================

The transistor lane ran one read burst and one write burst through the
package-on-package channel at tt on commit abc1234. Its figures come from the
schematic (transistor netlists with the 0.15 fF wire loads, no layout). The
strobe, Vref and tap codes are those that the training logic found in Icarus on
the link model of the same channel for the lane's own bit, and the ODT and
drive codes come from the write bench's impedance table. dcc_code stays 0
because the sequencer does not train the duty-cycle trim yet. A burst of 128
read bits proves no error rate.

1. Figures
==========

The figures of the run are listed below.

==================================  =============  ==========  ==============================================================
Figure                              Value          Unit        Content
==================================  =============  ==========  ==============================================================
read_errors / read_bits             0 / 128        bits        PRBS7 read burst, errors / bits compared
write_errors / write_bits           1 / 32         bits        write burst at the bench DRAM receiver, errors / bits compared
eye_width_a_ui / eye_width_b_ui     0.482 / 0.536  UI          eye after the DFE at 25 mV about the trip points, slice A / B
model_eye_width_ui                  0.501          UI          the model's eye on the same channel at the same codes
model_eye_error_pct                 4.0            %           model against transistors, eye width of the worse slice
centre_offset_ps                    6.0            ps          trained sampling instant to the eye centre, worse slice
clock_spacing_error_ps              0.71           ps          clk_b from the midpoint of the clk_a edges, worst from bit 0
clock_drift_ps                      0.49           ps          clk_a's phase against the data, bit 0 to the end
latency_ns                          1.23           ns          first bit at the pad to the 8-bit word
energy_pj_bit                       0.294          pJ/bit      read energy, termination excluded
strobe_code / vref_code / tap_code  201 / 45 / 7   code        strobe, Vref and tap, trained by the logic on the model
odt_code / odt_ohm                  16 (39.5)      code (ohm)  ODT code nearest 40 ohm at VDDQ/2
pu_code / pd_code                   17 / 15        code        write driver pull-up / pull-down, from the same table
dcc_code                            0              code        duty-cycle trim, untrained
tran_step_ps                        3              ps          maximum time step of the transient
cpu_s / tran_cpu_s                  801 / 513      s           CPU time of the bench, whole / transient
==================================  =============  ==========  ==============================================================
"""


def test_a_known_run_gives_the_known_record():
    assert bench.record_text(dict(FIGURES), "tt", "pop", COMMAND, "abc1234") == RECORD


def test_swapped_figures_show_in_their_own_places():
    swapped = dict(FIGURES, eye_width_a_ui=FIGURES["eye_width_b_ui"],
                   eye_width_b_ui=FIGURES["eye_width_a_ui"], read_errors=3, read_bits=125)
    text = bench.record_text(swapped, "tt", "pop", COMMAND, "abc1234")
    assert "0.536 / 0.482" in text and "3 / 125" in text
    assert "A burst of 125 read bits" in " ".join(text.split())


@pytest.mark.parametrize("key", sorted(FIGURES))
def test_a_missing_figure_fails(key):
    figures = dict(FIGURES)
    del figures[key]
    with pytest.raises(ValueError):
        bench.record_text(figures, "tt", "pop", COMMAND, "abc1234")


@pytest.mark.parametrize("value", [None, float("nan"), "", "0.5", True])
def test_a_garbled_figure_fails(value):
    with pytest.raises(ValueError):
        bench.record_text(dict(FIGURES, clock_drift_ps=value), "tt", "pop", COMMAND, "abc1234")


def test_a_figure_left_out_with_its_reason_is_recorded_as_none():
    figures = dict(FIGURES)
    del figures["centre_offset_ps"]
    text = bench.record_text(figures, "tt", "pop", COMMAND, "abc1234",
                             {"centre_offset_ps": "a slice's eye is closed at every offset"})
    assert "none (a slice's eye is closed at every offset)" in text
    with pytest.raises(ValueError):
        bench.record_text(figures, "tt", "pop", COMMAND, "abc1234", {"clock_drift_ps": "no"})


def test_a_record_without_a_commit_or_with_an_unknown_channel_fails():
    with pytest.raises(ValueError):
        bench.record_text(dict(FIGURES), "tt", "pop", COMMAND, "")
    with pytest.raises(ValueError):
        bench.record_text(dict(FIGURES), "tt", "popp", COMMAND, "abc1234")


def test_the_record_names_the_run_by_commit_and_no_machine_path(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    path = tmp_path / "doc" / "pop_lane_tt.rst"
    path.parent.mkdir()
    bench.write_record(path, dict(FIGURES), "tt", "pop", "abc1234 + uncommitted changes")
    text = path.read_text()
    assert text.startswith(".. Generated by `make pop_lane CORNER=tt` (%s) on commit "
                           "abc1234 + uncommitted changes." % COMMAND)
    assert str(tmp_path) not in text


def fake_git(monkeypatch, status):
    def run(command, **kwargs):
        out = "abc1234\n" if command[1] == "rev-parse" else status
        return subprocess.CompletedProcess(command, 0, out, "")
    monkeypatch.setattr(bench.subprocess, "run", run)


@pytest.mark.parametrize("status, state", [
    ("", "abc1234"),
    (" M samphire/lane.py\n", "abc1234 + uncommitted changes"),
    ("?? tests/test_new.py\n", "abc1234 + uncommitted changes"),
    ("?? doc/pop_lane_tt.rst\n", "abc1234"),
    (" M doc/pop_lane_tt.rst\n M Makefile\n", "abc1234 + uncommitted changes")])
def test_commit_state_marks_a_dirty_tree(monkeypatch, status, state):
    fake_git(monkeypatch, status)
    assert bench.commit_state("doc/pop_lane_tt.rst") == state
