# ----------------------------------------------------------------------------
# test_measure_offset.py: trip point, spread, worst case and duty error
# ----------------------------------------------------------------------------

import math

import numpy
import pytest

from samphire.measure.offset import (duty_error, duty_errors, settled_value, spread, threshold,
                                     trip_point, window_means, worst)

PS = 1e-12
UI = 104.1667 * PS


# ----------------------------------------------------------------------------
# trip_point
# ----------------------------------------------------------------------------
def bisect(trip, low, high, steps):
    """Levels and decisions of a bisection against a comparator at trip."""
    levels, decisions = [], []
    for _ in range(steps):
        mid = (low + high) / 2
        decision = int(mid > trip)
        levels.append(mid)
        decisions.append(decision)
        if decision:
            high = mid
        else:
            low = mid
    return levels, decisions


@pytest.mark.parametrize("trip", [0.1013, 0.1250, 0.1487])
def test_trip_point_of_a_bisection(trip):
    levels, decisions = bisect(trip, 0.093, 0.157, 8)
    found, width = trip_point(levels, decisions)
    assert width == pytest.approx(0.064 / 256)
    assert abs(found - trip) <= width / 2


def test_trip_point_in_any_order():
    found, width = trip_point([0.13, 0.10, 0.12, 0.11], [1, 0, 1, 0])
    assert found == pytest.approx(0.115)
    assert width == pytest.approx(0.01)
    found, width = trip_point([0.11, 0.12, 0.10, 0.13], [0, 1, 0, 1])
    assert found == pytest.approx(0.115)


def test_trip_point_sign_is_not_swapped():
    # a comparator that flips at 0.2 reads low below it
    found, _ = trip_point([0.1, 0.3], [0, 1])
    assert found == pytest.approx(0.2)
    with pytest.raises(ValueError):
        trip_point([0.1, 0.3], [1, 0])


@pytest.mark.parametrize("levels, decisions", [
    ([0.1, 0.2, 0.3], [1, 1, 1]),
    ([0.1, 0.2, 0.3], [0, 0, 0]),
    ([0.1, 0.2], [0, 1, 1]),
    ([0.1, 0.2], [0, 2]),
    ([0.1, float("nan")], [0, 1]),
    ([0.1, "x"], [0, 1]),
    (None, [0, 1]),
    ([], []),
])
def test_trip_point_rejects_bad_input(levels, decisions):
    with pytest.raises(ValueError):
        trip_point(levels, decisions)


# ----------------------------------------------------------------------------
# spread and worst
# ----------------------------------------------------------------------------
def test_spread_of_known_values():
    stats = spread([1.0, 3.0, 5.0, 7.0])
    assert stats["mean"] == pytest.approx(4.0)
    assert stats["sigma"] == pytest.approx(math.sqrt(20 / 3))
    assert stats["three_sigma"] == pytest.approx(4.0 + 3 * math.sqrt(20 / 3))


def test_spread_takes_the_magnitude_of_a_negative_mean():
    stats = spread([-1.0, -3.0, -5.0, -7.0])
    assert stats["mean"] == pytest.approx(-4.0)
    assert stats["three_sigma"] == pytest.approx(4.0 + 3 * math.sqrt(20 / 3))


@pytest.mark.parametrize("values", [None, [], [1.0], [1.0, float("inf")], [1.0, "a"]])
def test_spread_rejects_bad_input(values):
    with pytest.raises(ValueError):
        spread(values)


def test_worst_in_both_orders():
    assert worst({"code0_lo": 9.0, "code31_hi": 12.0}) == ("code31_hi", 12.0)
    assert worst({"code31_hi": 12.0, "code0_lo": 9.0}) == ("code31_hi", 12.0)
    assert worst({"code0_lo": 12.0, "code31_hi": 9.0}) == ("code0_lo", 12.0)


@pytest.mark.parametrize("figures", [None, {}, {"a": 1.0, "b": None}, {"a": float("nan")}])
def test_worst_rejects_bad_input(figures):
    with pytest.raises(ValueError):
        worst(figures)


# ----------------------------------------------------------------------------
# duty_error
# ----------------------------------------------------------------------------
def clocks(error, periods=6, start=100 * PS):
    rises_a = start + numpy.arange(periods) * 2 * UI
    rises_b = rises_a + UI + error
    return rises_a, rises_b


@pytest.mark.parametrize("error", [3.0 * PS, -2.5 * PS])
def test_duty_error_of_known_clocks(error):
    rises_a, rises_b = clocks(error)
    assert duty_error(rises_a, rises_b, UI, 0.0) == pytest.approx(error, abs=1e-16)


def test_duty_error_skips_unsettled_edges():
    rises_a, rises_b = clocks(2.0 * PS)
    rises_b[0] += 20 * PS
    assert duty_error(rises_a, rises_b, UI, rises_a[1]) == pytest.approx(2.0 * PS, abs=1e-16)
    assert duty_error(rises_a, rises_b, UI, 0.0) > 5.0 * PS


def test_duty_error_is_the_mean_of_settled_periods():
    rises_a, rises_b = clocks(0.0)
    rises_b[2] += 1.0 * PS
    rises_b[3] += 3.0 * PS
    assert duty_error(rises_a, rises_b, UI, 0.0) == pytest.approx(0.8 * PS, abs=1e-16)


def test_duty_errors_period_by_period():
    rises_a, rises_b = clocks(-1.0 * PS)
    rises_b[4] += 0.5 * PS
    errors = duty_errors(rises_a, rises_b, UI, rises_a[3])
    assert errors == pytest.approx([-1.0 * PS, -0.5 * PS], abs=1e-16)


def test_duty_error_rejects_missing_and_garbled_edges():
    rises_a, rises_b = clocks(1.0 * PS)
    with pytest.raises(ValueError):
        duty_error(rises_a, numpy.delete(rises_b, 2), UI, 0.0)
    with pytest.raises(ValueError):
        duty_error(rises_a, rises_b, UI, rises_a[-1])
    with pytest.raises(ValueError):
        duty_error(rises_a, rises_b[::-1], UI, 0.0)
    with pytest.raises(ValueError):
        duty_error(None, rises_b, UI, 0.0)
    with pytest.raises(ValueError):
        duty_error(rises_a, rises_b, 0.0, 0.0)
    with pytest.raises(ValueError):
        duty_error(rises_a, [float("nan")] * len(rises_b), UI, 0.0)


# ----------------------------------------------------------------------------
# settled_value
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("final, step, ratio", [(-14.0, -9.0, 0.3), (12.0, 14.0, 0.45),
                                                (3.0, 2.0, -0.4)])
def test_settled_value_of_a_geometric_sequence(final, step, ratio):
    values = [final - step * ratio ** k for k in range(5)]
    assert settled_value(values, 0.001) == pytest.approx(final, abs=1e-9)
    assert settled_value(values[:3], 0.001) == pytest.approx(final, abs=1e-9)


def test_settled_value_averages_steps_within_tolerance():
    assert settled_value([5.0, -1.0, -1.02], 0.05) == pytest.approx(-1.01)
    assert settled_value([-2.42, -2.25, -2.43], 0.25) == pytest.approx(-2.34)


@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0], [1.0, 2.0, 1.0], [1.0, 1.0, 2.0],
                                    [1.0, 2.0], None, [1.0, float("nan"), 2.0]])
def test_settled_value_rejects_sequences_that_do_not_settle(values):
    with pytest.raises(ValueError):
        settled_value(values, 0.05)


def test_window_means_cancel_a_pattern_of_their_width():
    # a bump every fourth period on a geometric settling
    values = [-14.0 + 9.0 * 0.4 ** k + (1.0 if k % 4 == 2 else 0.0) for k in range(6)]
    means = window_means(values, 4)
    assert len(means) == 3
    assert means[0] == pytest.approx(-14.0 + 0.25 + 9.0 * (1 + 0.4 + 0.16 + 0.064) / 4)
    assert settled_value(means, 0.001) == pytest.approx(-13.75, abs=1e-9)


@pytest.mark.parametrize("values, width", [([1.0, 2.0], 3), (None, 2), ([1.0, "x"], 1),
                                           ([1.0, 2.0], 0), ([1.0, 2.0], 1.5)])
def test_window_means_reject_bad_input(values, width):
    with pytest.raises(ValueError):
        window_means(values, width)


# ----------------------------------------------------------------------------
# threshold
# ----------------------------------------------------------------------------
def test_threshold_of_an_exponential_subthreshold_current():
    gate = numpy.linspace(0.0, 0.6, 601)
    current = 1e-9 * numpy.exp((gate - 0.100) / 0.030)
    shifted = 1e-9 * numpy.exp((gate - 0.080) / 0.030)
    level = 1e-9 * math.exp(0.1 / 0.030)
    assert threshold(gate, current, level) == pytest.approx(0.200, abs=2e-4)
    assert threshold(gate, shifted, level) - threshold(gate, current, level) == \
        pytest.approx(-0.020, abs=2e-4)


@pytest.mark.parametrize("current", [numpy.full(5, 1e-9), numpy.full(5, 1e-3), None,
                                     numpy.array([0, 1e-9, float("nan"), 1e-5, 1e-4])])
def test_threshold_rejects_a_sweep_that_never_crosses(current):
    with pytest.raises(ValueError):
        threshold(numpy.linspace(0, 0.4, 5), current, 1e-6)
