# ----------------------------------------------------------------------------
# test_strobe_plan.py: strobe sweep's code changes and read slots
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("strobe_bench", ROOT / "benches" / "strobe.py")
strobe = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(strobe)

from samphire import bit_load  # noqa: E402

PERIOD = strobe.PERIOD
MIX_LEAD = 77e-12
PAD_LAG = 10e-12
STEP = 0.8e-12


class Grid:
    """An estimate whose delay grows by STEP a code from 100 ps."""
    mix_lead = MIX_LEAD
    pad_lag = PAD_LAG

    def rise(self, code):
        return 100e-12 + code * STEP

    def edges(self, code, start, stop):
        first = strobe.SWEEP_START + self.pad_lag + self.rise(code) % PERIOD
        count = numpy.arange(numpy.ceil((start - first) / PERIOD),
                             numpy.floor((stop - first) / PERIOD) + 1)
        return first + count * PERIOD


def clock(plan, codes, grid):
    """Ideal clk edges of the plan: a code sets the edges whose mixing-node
    crossing (MIX_LEAD before clk) comes after its change, and a later code
    stretches the period of its first edge."""
    rises, falls = [-PERIOD], [-PERIOD]
    bounds = [c[0] for c in plan["changes"]] + [plan["tstop"]]
    for number, code in enumerate(codes):
        start = bounds[number] + MIX_LEAD
        stop = bounds[number + 1] + MIX_LEAD
        rises += list(grid.edges(code, max(start, rises[-1] + PERIOD / 2), stop))
        falls += list(grid.edges(code, max(start - PERIOD / 2, falls[-1]), stop - PERIOD / 2)
                      + PERIOD / 2)
    return numpy.array(rises[1:]), numpy.array(falls[1:])


@pytest.mark.parametrize("periods", [2, 3])
def test_plan_reads_each_kind_twice_on_the_last_two_periods_of_a_code(monkeypatch, periods):
    monkeypatch.setattr(strobe, "CODE_PERIODS", periods)
    codes = list(range(7))
    grid = Grid()
    plan = strobe.sweep_plan(codes, grid)
    rises, falls = clock(plan, codes, grid)
    rise = strobe.measure.read_pairs(rises, plan["slots"])
    fall = strobe.measure.read_pairs(falls, plan["slots"])
    numpy.testing.assert_allclose(rise[:, 1] - rise[:, 0], PERIOD, atol=1e-15)
    numpy.testing.assert_allclose(fall[:, 1] - fall[:, 0], PERIOD, atol=1e-15)

    # the code changes just after the mixing node formed the last rising read
    changes = numpy.array([c[0] for c in plan["changes"][1:]])
    after = changes - (rise[:-1, 1] - MIX_LEAD)
    numpy.testing.assert_allclose(after, strobe.MIX_GUARD, atol=1e-15)
    numpy.testing.assert_allclose(numpy.diff(changes), periods * PERIOD + STEP, atol=1e-15)

    # falling reads n - 1.5 and n - 0.5 periods on, rising n - 1 and n
    last = rise[:-1, 1] + STEP
    numpy.testing.assert_allclose(fall[1:, 0] - last, (periods - 1.5) * PERIOD, atol=1e-15)
    numpy.testing.assert_allclose(rise[1:, 0] - last, (periods - 1) * PERIOD, atol=1e-15)
    numpy.testing.assert_allclose(rise[1:, 1] - last, periods * PERIOD, atol=1e-15)


def test_a_code_after_a_jump_is_held_one_period_more():
    codes = [0, 1, 2, 30, 31, 60]
    jumps = numpy.array([0, 0, 1, 0, 1])
    grid = Grid()
    plan = strobe.sweep_plan(codes, grid)
    rises, falls = clock(plan, codes, grid)
    rise = strobe.measure.read_pairs(rises, plan["slots"])
    fall = strobe.measure.read_pairs(falls, plan["slots"])
    periods = strobe.CODE_PERIODS + strobe.JUMP_PERIODS * jumps
    moved = numpy.diff(codes) * STEP
    changes = numpy.array([c[0] for c in plan["changes"][1:]])
    numpy.testing.assert_allclose(numpy.diff(changes), periods[:-1] * PERIOD + moved[:-1],
                                  atol=1e-15)
    last = rise[:-1, 1] + moved
    numpy.testing.assert_allclose(rise[1:, 0] - last, (periods - 1) * PERIOD, atol=1e-15)
    numpy.testing.assert_allclose(fall[1:, 0] - last, (periods - 1.5) * PERIOD, atol=1e-15)


def test_the_first_code_of_a_quadrant_is_held_one_period_more():
    codes = [62, 63, 64, 65, 127, 128, 129]
    held = numpy.array([0, 1, 0, 1, 1, 0])
    grid = Grid()
    plan = strobe.sweep_plan(codes, grid)
    rises, _ = clock(plan, codes, grid)
    rise = strobe.measure.read_pairs(rises, plan["slots"])
    periods = strobe.CODE_PERIODS + strobe.JUMP_PERIODS * held
    last = rise[:-1, 1] + numpy.diff(codes) * STEP
    numpy.testing.assert_allclose(rise[1:, 0] - last, (periods - 1) * PERIOD, atol=1e-15)
    numpy.testing.assert_allclose(rise[1:, 1] - last, periods * PERIOD, atol=1e-15)


def test_slots_leave_out_the_rising_edge_one_period_after_the_change(monkeypatch):
    """With three periods a code the slots hold no rising edge one period
    after a change: a slot stretched back to it holds three and raises."""
    monkeypatch.setattr(strobe, "CODE_PERIODS", 3)
    codes = list(range(4))
    grid = Grid()
    plan = strobe.sweep_plan(codes, grid)
    rises, falls = clock(plan, codes, grid)
    early = [(start - 0.5 * PERIOD, stop) for start, stop in plan["slots"][1:]]
    with pytest.raises(ValueError):
        strobe.measure.read_pairs(rises, early)


# ----------------------------------------------------------------------------
# CI code set
# ----------------------------------------------------------------------------
def test_ci_codes_hold_two_quadrants_the_boundaries_and_the_probe_codes():
    codes = set(strobe.CI_CODES)
    assert set(range(128)) <= codes
    assert set(range(190, 195)) | set(range(252, 256)) <= codes
    assert set(strobe.characterise.PROBE_CODES) <= codes
    assert list(strobe.CI_CODES) == sorted(codes)
    starts, _ = strobe.measure.set_steps(strobe.CI_CODES, numpy.arange(len(codes)) * 1e-12,
                                         PERIOD, strobe.CODES)
    assert {63, 127, 191, 255} <= set(starts.tolist())
    assert starts.size == 136


def test_code_ranges_in_words():
    assert strobe.code_ranges(strobe.CI_CODES) == "0 to 128, 160, 190 to 194, 224 and 252 to 255"
    assert strobe.code_ranges([7]) == "7"
    assert strobe.code_ranges([1, 2, 4]) == "1 to 2 and 4"


def test_delay_tables_take_whole_periods_across_a_gap_from_the_estimate():
    """A gap of 200 codes (160 ps) is more than half a period, so only the
    estimate places its whole periods; the phases set the delays."""
    codes = numpy.array([0, 1, 2, 202, 203, 255])
    true = 100e-12 + codes * STEP + 0.3e-12 * (codes > 100)
    swept = {"codes": codes, "first": true[0] + 20e-12,
             "rise": {"phase": true % PERIOD}, "fall": {"phase": (true + 5e-12) % PERIOD}}
    rise, fall = strobe.delay_tables(swept, Grid())
    numpy.testing.assert_allclose(rise, true, atol=1e-18)
    numpy.testing.assert_allclose(fall, true + 5e-12, atol=1e-18)


# ----------------------------------------------------------------------------
# Cut clock tree and lumped bits
# ----------------------------------------------------------------------------
CELL_PORTS = {"inv": "a y vdd vss", "inv4": "a y vdd vss", "nand2": "a b y vdd vss",
              "dlatch": "d en q qb vdd vss", "dffr": "d clk rst q qb vdd vss",
              "clk_buf": "clk_in clkb_in clk_a clk_b vdd vss",
              "dcc_bank": "early late line0 line1 line2 line3 line4 line5 vdd vss"}


@pytest.fixture
def levels(tmp_path, monkeypatch):
    """The source SPICE levels, and leaf cells that hold their ports only."""
    cells = tmp_path / "cells"
    cells.mkdir()
    for name, pins in CELL_PORTS.items():
        (cells / (name + ".spice")).write_text(".subckt %s %s\n.ends\n" % (name, pins))
    (tmp_path / "cells.spice").write_text("".join(
        (cells / (name + ".spice")).read_text() for name in CELL_PORTS))
    monkeypatch.setattr(strobe.spice, "LEVELS", ROOT / "spice")
    monkeypatch.setattr(strobe.spice, "CELLS", cells)
    return tmp_path


class Folder:
    def __init__(self, path):
        self.workdir = path
        self.netlist = path / "cells.spice"


def called(path):
    return {line.split()[0] for line in path.read_text().splitlines()
            if line.lower().startswith("x")}


def test_sweep_tree_keeps_the_clkb_balance_load(levels):
    kept = called(strobe.sweep_tree(Folder(levels)))
    assert {"xdum%d" % k for k in range(1, 9)} | {"xbdclk", "xdclk"} <= kept
    assert {"xg3a", "xg3b", "xg3c", "xgb3a", "xgb3b", "xgb3c", "xlat", "xlatb"} <= kept
    assert {"xtrima", "xtrimb"} <= kept
    assert not kept & {"xd1", "xd2", "xw1", "xw2", "xw3a", "xw3b", "xv1", "xv2"}


def test_lumped_bit_drops_the_clock_buffer_and_its_loads(levels):
    ports, lines, calls, inputs, kept = bit_load.lump_parts()
    assert ports == ["clk", "clkb", "clk4", "vdd", "vss"]
    assert [line.split()[0] for line in calls] == ["xbuf"]
    assert inputs == ["clk", "clkb"]
    names = {line.split()[0] for line in kept}
    assert names == {"xdcb", "xdca", "cdca", "cdcb", "cdc4"}
    assert bit_load.renamed(calls[0], {"clk": "buffer_clk"}).split()[1:3] == ["buffer_clk", "clkb"]


def test_lumped_bit_refuses_a_buffer_output_that_drives_more(levels, monkeypatch):
    text = (ROOT / "spice" / "bit_clock_load.sp").read_text().replace(
        ".ends", "xextra clk_a extra vdd vss inv\n.ends")
    (levels / "bit_clock_load.sp").write_text(text)
    monkeypatch.setattr(strobe.spice, "LEVELS", levels)
    with pytest.raises(strobe.spice.SimulationError):
        bit_load.lump_parts()


# ----------------------------------------------------------------------------
# Time step
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("process, step", [("tt", 1.5e-12), ("ss", 1.5e-12), ("ff", 1.25e-12)])
def test_sweep_step_follows_the_process(process, step):
    class Corner:
        pass
    corner = Corner()
    corner.process = process
    assert strobe.sweep_step(corner) == step


# ----------------------------------------------------------------------------
# Record of a full sweep
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("quadrant, verdict", [(-0.034, "within"), (0.051, "outside")])
def test_record_names_the_tree_and_corner_and_no_machine_path(tmp_path, quadrant, verdict):
    figures = {name: 1.0 for name, _, _ in strobe.RECORD_FIGURES}
    figures.update(codes=256, quadrant_step_ps=quadrant)
    path = tmp_path / "strobe_full_tt.rst"
    strobe.record(path, "tt", figures, "9b67375")
    text = path.read_text()
    assert text.startswith(".. Generated by `make strobe_full CORNER=tt`")
    assert "tree 9b67375, corner tt" in text
    assert "%.3f ps, %s the 0.05 ps" % (quadrant, verdict) in text
    assert str(tmp_path) not in text


def test_record_refuses_figures_it_lacks(tmp_path):
    with pytest.raises(KeyError):
        strobe.record(tmp_path / "record.rst", "tt", {"codes": 256}, "9b67375")
