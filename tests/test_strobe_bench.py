# ----------------------------------------------------------------------------
# test_strobe_bench.py: strobe bench fine windows and delay prediction
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("strobe_bench", ROOT / "benches" / "strobe.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PERIOD = bench.PERIOD
PS = 1e-12


def gaps_over(times, start, stop):
    """Gaps between breakpoints that touch [start, stop], rounding aside."""
    first = numpy.searchsorted(times, start + 1e-18, side="right") - 1
    last = numpy.searchsorted(times, stop - 1e-18, side="left")
    assert first >= 0 and last < times.size, "window not covered"
    return numpy.diff(times[first:last + 1])


# ----------------------------------------------------------------------------
# Breakpoints
# ----------------------------------------------------------------------------
def test_breakpoints_cover_each_edge_at_the_spacing():
    edges = numpy.array([900.0, 300.0, 2000.0]) * PS
    times = bench.fine_breakpoints(edges, 40 * PS, 10 * PS, 2 * PS)
    assert numpy.all(numpy.diff(times) > 0)
    for edge in edges:
        gaps = gaps_over(times, edge - 40 * PS, edge + 10 * PS)
        assert gaps == pytest.approx(numpy.full(gaps.size, 2 * PS))
    assert times.size == 3 * 26


def test_breakpoints_keep_lead_and_trail_apart():
    times = bench.fine_breakpoints([1000 * PS], 40 * PS, 10 * PS, 2 * PS)
    assert times[0] == pytest.approx(960 * PS)
    assert times[-1] == pytest.approx(1010 * PS)
    swapped = bench.fine_breakpoints([1000 * PS], 10 * PS, 40 * PS, 2 * PS)
    assert swapped[0] == pytest.approx(990 * PS)
    assert swapped[-1] == pytest.approx(1040 * PS)


def test_close_windows_merge_into_one_spacing():
    times = bench.fine_breakpoints([100 * PS, 130 * PS], 20 * PS, 20 * PS, 2 * PS)
    assert numpy.diff(times) == pytest.approx(numpy.full(times.size - 1, 2 * PS))
    assert times[0] == pytest.approx(80 * PS)
    assert times[-1] == pytest.approx(150 * PS)


def test_breakpoints_reject_bad_input():
    for edges, lead, trail, spacing in [([], 1 * PS, 1 * PS, 1 * PS),
                                        ([numpy.nan], 1 * PS, 1 * PS, 1 * PS),
                                        ([1e-9], -1 * PS, 1 * PS, 1 * PS),
                                        ([1e-9], 1 * PS, 1 * PS, 0.0)]:
        with pytest.raises(ValueError):
            bench.fine_breakpoints(edges, lead, trail, spacing)


def test_read_breakpoints_grade_the_spacing():
    edges = numpy.array([1000.0, 1104.0, 3000.0]) * PS
    margin = 10 * PS
    times = bench.read_breakpoints(edges, margin)
    assert numpy.all(numpy.diff(times) > bench.FINE_SPACING / 4 * 0.999)
    for edge in edges:
        near = gaps_over(times, edge - bench.READ_NEAR - margin,
                         edge + bench.READ_TRAIL + margin)
        assert near.max() <= bench.FINE_SPACING * 1.0001
        lead = gaps_over(times, edge - bench.READ_LEAD - margin, edge)
        assert lead.max() <= bench.LEAD_SPACING * 1.0001

    # ngspice steps up to 0.53 spacings between breakpoints
    assert 0.54 * bench.FINE_SPACING <= bench.FINE_STEP
    assert 0.54 * bench.LEAD_SPACING <= bench.LEAD_STEP


# ----------------------------------------------------------------------------
# Fine-step check
# ----------------------------------------------------------------------------
def grid():
    """Time points of 5 ps with 0.5 ps from 950 to 1020 ps."""
    return numpy.unique(numpy.concatenate([numpy.arange(0, 2000, 5.0),
                                           numpy.arange(950, 1020, 0.5)])) * PS


def test_check_fine_passes_an_edge_in_its_window():
    bench.check_fine(grid(), [1000 * PS], 40 * PS, 10 * PS, 1 * PS)


def test_check_fine_catches_a_coarse_lead_or_trail():
    with pytest.raises(ValueError):
        bench.check_fine(grid(), [1000 * PS], 60 * PS, 10 * PS, 1 * PS)
    with pytest.raises(ValueError):
        bench.check_fine(grid(), [1000 * PS], 40 * PS, 30 * PS, 1 * PS)
    with pytest.raises(ValueError):
        bench.check_fine(grid(), [1000 * PS, 1500 * PS], 40 * PS, 10 * PS, 1 * PS)


def test_check_fine_rejects_missing_or_garbled_edges():
    for edges in ([], [2500 * PS], [numpy.nan]):
        with pytest.raises(ValueError):
            bench.check_fine(grid(), edges, 40 * PS, 10 * PS, 1 * PS)
    with pytest.raises(ValueError):
        bench.check_fine(grid()[::-1], [1000 * PS], 40 * PS, 10 * PS, 1 * PS)


# ----------------------------------------------------------------------------
# Delay prediction
# ----------------------------------------------------------------------------
def test_prediction_follows_a_linear_delay():
    true = 150 * PS + numpy.arange(256) * PERIOD / 256
    phases = {code: true[code] % PERIOD for code in (32, 96, 160, 224)}
    assert bench.predicted_delays(phases) == pytest.approx(true, abs=1e-16)


def test_prediction_interpolates_unequal_quadrants():
    # steps of 0.6 ps up to code 96, then steeper, so the anchors differ
    true = 150 * PS + numpy.arange(256) * PERIOD / 256
    true[96:] += numpy.arange(160) * 0.1 * PS
    true[:] -= numpy.arange(256) * (true[-1] - true[0] - 255 * PERIOD / 256) / 255
    phases = {code: true[code] % PERIOD for code in (32, 96, 160, 224)}
    delays = bench.predicted_delays(phases)
    for code in phases:
        assert delays[code] == pytest.approx(true[code], abs=1e-16)
    assert numpy.all(numpy.diff(delays) > 0)
    assert delays[128] == pytest.approx((true[96] + true[160]) / 2, abs=1e-16)

    # below the first anchor the line runs from the last one, a period early
    slope = (true[32] - (true[224] - PERIOD)) / 64
    assert delays[0] == pytest.approx(true[32] - 32 * slope, abs=1e-16)


def test_prediction_rejects_too_few_or_garbled_phases():
    for phases in ({32: 180 * PS}, {32: 180 * PS, 96: numpy.nan},
                   {32: 180 * PS, 300: 20 * PS}):
        with pytest.raises(ValueError):
            bench.predicted_delays(phases)


# ----------------------------------------------------------------------------
# Waveform clean-up
# ----------------------------------------------------------------------------
def test_repeated_times_are_dropped_from_every_probe():
    waves = {"time": numpy.array([0.0, 1.0, 2.0, 2.0, 2.0, 3.0]) * PS,
             "v(clk)": numpy.array([0.0, 0.1, 0.2, 0.3, 0.4, 0.5])}
    clean = bench.distinct_times(waves)
    assert clean["time"] == pytest.approx(numpy.array([0.0, 1.0, 2.0, 3.0]) * PS)
    assert clean["v(clk)"] == pytest.approx([0.0, 0.1, 0.2, 0.5])


def test_garbled_time_axis_raises():
    for time in ([0.0, numpy.nan, 2.0], [0.0]):
        with pytest.raises(bench.spice.SimulationError):
            bench.distinct_times({"time": numpy.array(time), "v(clk)": numpy.zeros(len(time))})
