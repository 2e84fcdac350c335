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
    crossing (MIX_LEAD before clk) comes after its change."""
    rises, falls = [], []
    bounds = [c[0] for c in plan["changes"]] + [plan["tstop"]]
    for number, code in enumerate(codes):
        start = bounds[number] + MIX_LEAD
        stop = bounds[number + 1] + MIX_LEAD
        edges = grid.edges(code, start, stop)
        rises += list(edges)
        falls += list(grid.edges(code, start - PERIOD / 2, stop - PERIOD / 2) + PERIOD / 2)
    return numpy.array(rises), numpy.array(falls)


def test_plan_reads_each_kind_twice_from_one_and_a_half_periods_after_the_change():
    codes = list(range(7))
    grid = Grid()
    plan = strobe.sweep_plan(codes, grid)
    rises, falls = clock(plan, codes, grid)
    rise = strobe.measure.read_pairs(rises, plan["slots"])
    fall = strobe.measure.read_pairs(falls, plan["slots"])
    numpy.testing.assert_allclose(rise[:, 1] - rise[:, 0], PERIOD, atol=1e-15)
    numpy.testing.assert_allclose(fall[:, 1] - fall[:, 0], PERIOD, atol=1e-15)
    changes = numpy.array([c[0] for c in plan["changes"][1:]])
    first = numpy.minimum(rise[1:, 0], fall[1:, 0]) - changes
    assert numpy.all(first > 1.5 * PERIOD)
    # codes last three periods, and the first read is a falling edge
    numpy.testing.assert_allclose(numpy.diff(changes), 3 * PERIOD + STEP, atol=1e-15)
    assert numpy.all(fall[1:, 0] < rise[1:, 0])


def test_slots_leave_out_the_rising_edge_one_period_after_the_change():
    """The slots of the plan hold no rising edge that comes one period
    after a change: a slot stretched back to it holds three and raises."""
    codes = list(range(4))
    grid = Grid()
    plan = strobe.sweep_plan(codes, grid)
    rises, falls = clock(plan, codes, grid)
    early = [(start - 0.5 * PERIOD, stop) for start, stop in plan["slots"][1:]]
    with pytest.raises(ValueError):
        strobe.measure.read_pairs(rises, early)
