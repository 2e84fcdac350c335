# ----------------------------------------------------------------------------
# test_model_train.py: burst checks, widths in codes and the weight rule
# ----------------------------------------------------------------------------

import numpy
import pytest

import test_model_fixture as fixture
from samphire.measure import prbs
from samphire.model import train
from samphire.model.byte import BitSpec, ByteModel
from samphire.model.link import ModelError
from samphire.model.params import UI

PATTERN = prbs.read_burst()


def burst(shift, count=160):
    decisions = numpy.zeros(count, numpy.int8)
    decisions[shift:shift + PATTERN.size] = PATTERN[:count - shift]
    return decisions


def figures_from(values):
    """Figures whose smallest width is values[c] and sum 3 * values[c]."""
    return [(int(v), 3 * int(v)) for v in values]


# ----------------------------------------------------------------------------
# Burst check
# ----------------------------------------------------------------------------
def test_a_burst_passes_only_whole_and_unbroken():
    rows = numpy.array([burst(14), burst(3), burst(14), burst(40)])
    rows[2, 14 + 60] ^= 1
    assert list(train.passing(rows, PATTERN)) == [True, True, False, False]
    assert not train.passing(numpy.zeros(160, numpy.int8), PATTERN)
    with pytest.raises(ModelError):
        train.passing(numpy.zeros(100), PATTERN)
    with pytest.raises(ModelError):
        train.passing(burst(3), [0, 1, 2])


def test_the_check_follows_the_logics_sync_and_seed_rule():
    # sync on the first 1 within 32 bits, in either order of the two cases
    assert list(train.passing(numpy.array([burst(31), burst(32)]), PATTERN)) == [True, False]
    assert list(train.passing(numpy.array([burst(32), burst(31)]), PATTERN)) == [False, True]

    # a stray 1 ahead of the burst moves the sync and the seed
    stray = burst(14)
    stray[5] = 1
    assert not train.passing(stray, PATTERN)

    # the fill bit after the PRBS7 period is not compared
    fill = burst(14)
    fill[14 + 127] ^= 1
    assert train.passing(fill, PATTERN)

    # stuck at 1 syncs at once and fails the comparison
    assert not train.passing(numpy.ones(160, numpy.int8), PATTERN)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def test_run_through_the_centre_wraps_and_counts_zero_on_a_fail():
    passes = numpy.zeros(256, bool)
    passes[250:] = True
    passes[:10] = True
    passes[100:140] = True
    assert train.run_through(passes, 3) == 16
    assert train.run_through(passes, 252) == 16
    assert train.run_through(passes, 120) == 40
    assert train.run_through(passes, 50) == 0
    assert train.run_through(numpy.ones(256, bool), 7) == 256


@pytest.mark.parametrize("wide_first", [True, False])
def test_longest_circular_run_over_two_unequal_windows(wide_first):
    flags = numpy.zeros(256, bool)
    wide, narrow = (slice(240, 256), slice(100, 110)), slice(0, 20)
    if wide_first:
        flags[wide[0]], flags[narrow] = True, True     # 240..275 across the wrap
    else:
        flags[wide[1]], flags[narrow] = True, True
    run = train.longest_run(flags, circular=True)
    if wide_first:
        assert run == (240, 275) and train.centre_of(run) % 256 == 1
    else:
        assert run == (0, 19)
    assert train.longest_run([False] * 5) is None
    assert train.longest_run([True] * 5, circular=True) == (0, 4)


# ----------------------------------------------------------------------------
# Weight figure and rule
# ----------------------------------------------------------------------------
def test_figure_is_smallest_then_sum():
    assert train.figure([10, 12, 11]) == (10, 33)
    assert train.figure([10, 12, 11]) > train.figure([9, 30, 30])
    assert train.figure([10, 12, 12]) > train.figure([10, 12, 11])
    with pytest.raises(ModelError):
        train.figure([1, 2])


@pytest.mark.parametrize("peak", [3, 11, 27])
@pytest.mark.parametrize("rising", [True, False])
def test_brute_force_finds_a_planted_optimum(peak, rising):
    values = 40 - numpy.abs(numpy.arange(32) - peak)
    if not rising:
        values = values[::-1]
        peak = 31 - peak
    figures = figures_from(values)
    assert train.brute_force(figures) == peak


@pytest.mark.parametrize("order", ["long first", "long last"])
def test_brute_force_takes_the_centre_of_the_longest_best_run(order):
    values = [10] * 32
    if order == "long first":
        values[4:11] = [20] * 7          # 4..10, centre 7
        values[20:23] = [20] * 3
        expected = 7
    else:
        values[4:7] = [20] * 3
        values[20:27] = [20] * 7         # 20..26, centre 23
        expected = 23
    assert train.brute_force(figures_from(values)) == expected


def test_scan_passes_ties_and_dips_and_stops_after_three_below():
    # rise to a flat top at 8..12, a dip of two at 13..14, the same top at
    # 15..20 and then three below: the scan stops at 23
    values = list(range(8)) + [8] * 5 + [6, 7] + [8] * 6 + [5, 5, 5] + [9] * 8
    weight, scanned = train.scan(figures_from(values))
    assert scanned[-1] == 23
    assert weight == 17
    assert train.brute_force(figures_from(values)) == 27


def test_scan_with_a_zero_floor_runs_to_the_top():
    values = [0] * 12 + list(range(1, 21))
    weight, scanned = train.scan(figures_from(values))
    assert scanned[-1] == 31 and weight == 31
    flat = [0] * 32
    assert train.scan(figures_from(flat)) == (15, list(range(32)))
    assert train.brute_force(figures_from(flat)) == 15


def test_sum_breaks_ties_of_the_smallest_width():
    figures = [(10, 30)] * 32
    figures[9] = (10, 35)
    assert train.brute_force(figures) == 9
    assert train.scan(figures)[0] == 9


@pytest.mark.parametrize("figures", [None, [(1, 3)] * 31, [(1, 3)] * 31 + [(1.5, 3)],
                                     [(1, 3)] * 31 + [(1,)]])
def test_garbled_figures_raise(figures):
    with pytest.raises(ModelError):
        train.brute_force(figures)
    with pytest.raises(ModelError):
        train.scan(figures)


# ----------------------------------------------------------------------------
# Widths on the model
# ----------------------------------------------------------------------------
def test_the_cancelling_weight_widens_every_eye():
    span = 0.155
    h1 = 16 * span / 31
    t, v = fixture.cursors([0.15, h1], start=UI, step=UI / 100)
    params = fixture.from_pulse(t, v, summer_tau=2e-12, saturation=30.0, span=span)
    model = ByteModel(params, [BitSpec() for _ in range(8)], 1)
    widths = train.weight_widths(model, 128, 46, PATTERN, taps=[0, 16])
    assert widths.shape == (2, 8, 3)
    assert (widths[1] > widths[0]).all()
    assert (widths[0, :, 1] > 0).all()
    with pytest.raises(ModelError):
        train.weight_widths(model, 128, 5, PATTERN, taps=[0])
