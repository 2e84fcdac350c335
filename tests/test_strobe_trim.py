# ----------------------------------------------------------------------------
# test_strobe_trim.py: the strobe bench's trim run plan and read
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.7


def bench():
    spec = importlib.util.spec_from_file_location("strobe_bench", ROOT / "benches" / "strobe.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


strobe = bench()
PERIOD = strobe.PERIOD
LAG = 30e-12                  # pad edge to clk, as the estimate has it
BUFFER = 12e-12               # clk to the slicer pins


class Estimate:
    def edges(self, code, start, stop):
        first = strobe.SWEEP_START + LAG
        count = numpy.arange(numpy.ceil((start - first) / PERIOD),
                             numpy.floor((stop - first) / PERIOD) + 1)
        return first + count * PERIOD


def clock(t, rises, high):
    """Trapezoid clock with 6 ps edges from its rising times."""
    points = []
    for rise in rises:
        points += [(rise - 3e-12, 0.0), (rise + 3e-12, VDD),
                   (rise + high - 3e-12, VDD), (rise + high + 3e-12, 0.0)]
    times, values = zip(*points)
    return numpy.interp(t, times, values, left=0.0, right=0.0)


def waves(plan, slope_a, slope_b, swap=False):
    """Pads and slicer pins whose clk_a is later by slope_a a step at
    negative codes and clk_b by slope_b at positive codes, each code taking
    effect 100 ps after its change."""
    t = numpy.arange(0.0, plan["tstop"], 0.5e-12)
    pads = strobe.SWEEP_START + PERIOD * numpy.arange(plan["cycles"])
    times = numpy.array([time for time, _ in plan["changes"]]) + 100e-12
    codes = numpy.array([code for _, code in plan["changes"]])

    def code_at(edge):
        return codes[max(numpy.searchsorted(times, edge, side="right") - 1, 0)]

    base = pads + LAG + BUFFER
    rises_a = [edge + slope_a * max(-code_at(edge), 0) for edge in base]
    rises_b = [edge + PERIOD / 2 + slope_b * max(code_at(edge + PERIOD / 2), 0)
               for edge in base]
    if swap:
        rises_a, rises_b = rises_b, rises_a
    return {"time": t,
            "v(dqs_t)": clock(t, pads, PERIOD / 2) * 0.25 / VDD,
            "v(dqs_c)": clock(t, pads + PERIOD / 2, PERIOD / 2) * 0.25 / VDD,
            "v(%s)" % strobe.SLICER_A: clock(t, rises_a, PERIOD / 2),
            "v(%s)" % strobe.SLICER_B: clock(t, rises_b, PERIOD / 2)}


def test_plan_reads_each_code_before_the_next_change():
    plan = strobe.trim_plan(Estimate())
    assert [code for _, code in plan["changes"]] == list(strobe.TRIM_CODES)
    changes = [time for time, _ in plan["changes"][1:]]
    for side in ("a", "b"):
        slots = plan["slots_" + side]
        assert len(slots) == len(strobe.TRIM_CODES)
        for (start, stop), change in zip(slots[:-1], changes):
            assert stop == pytest.approx(change)
    # every read slot opens 1.8 periods or more after its code's change
    for (start, _), change in zip(plan["slots_b"][1:], changes):
        assert start - change >= 1.8 * PERIOD


def test_known_trim_is_read_on_its_own_clock():
    plan = strobe.trim_plan(Estimate())
    table, settle = strobe.read_trim(waves(plan, 0.45e-12, 0.5e-12), plan, VDD)
    assert table["p8"] == pytest.approx(4.0e-12, abs=0.02e-12)
    assert table["n8"] == pytest.approx(3.6e-12, abs=0.02e-12)
    assert table["p63"] == pytest.approx(31.5e-12, abs=0.02e-12)
    assert table["n63"] == pytest.approx(28.35e-12, abs=0.02e-12)
    assert table["range"] == pytest.approx(28.35e-12, abs=0.02e-12)
    assert numpy.max(numpy.abs(settle)) < 0.02e-12
    figures = strobe.trim_figures(table, settle)
    assert figures["trim_ps_p1"] == pytest.approx(0.5, abs=0.02)
    assert figures["trim_step_ps"] == pytest.approx(0.45, abs=0.01)


def test_swapped_pins_raise():
    # clk_b's edges lie half a period from the slots of clk_a
    plan = strobe.trim_plan(Estimate())
    with pytest.raises(ValueError):
        strobe.read_trim(waves(plan, 0.45e-12, 0.5e-12, swap=True), plan, VDD)


def test_a_missing_edge_raises():
    plan = strobe.trim_plan(Estimate())
    data = waves(plan, 0.45e-12, 0.5e-12)
    data["v(%s)" % strobe.SLICER_B][data["time"] > plan["tstop"] / 2] = 0.0
    with pytest.raises(ValueError):
        strobe.read_trim(data, plan, VDD)
