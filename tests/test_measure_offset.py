# ----------------------------------------------------------------------------
# test_measure_offset.py: trip point, spread, worst case and duty error
# ----------------------------------------------------------------------------

import math

import numpy
import pytest

from samphire.measure.offset import (OutsideSpan, centre_gap, duty_error, duty_errors,
                                     growing_value, level_time, linear_codes, log_scale,
                                     memory_free, secant_trip, settled_value, spread, threshold,
                                     trim_loop, trip_point, window_centre, window_means, worst)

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
# secant_trip
# ----------------------------------------------------------------------------
SLOPE = 100.0
TOLERANCE = 0.1e-3
BAND = 0.25e-3


def differential(trip):
    """A saturating differential that crosses zero at trip."""
    return lambda level: 0.12 * math.asinh(SLOPE * (level - trip) / 0.12)


def search(trip, levels):
    read = differential(trip)
    values = [read(level) for level in levels]
    return values, [int(level > trip) for level in levels]


@pytest.mark.parametrize("trip", [0.0731, 0.1250, 0.1794])
def test_secant_trip_finds_a_known_zero(trip):
    levels = [trip + 0.0042, trip - 0.0007, trip + 0.00004]
    values, decisions = search(trip, levels)
    found, correction = secant_trip(levels, values, decisions, SLOPE, TOLERANCE, BAND)
    assert found == pytest.approx(trip, abs=2e-7)
    assert correction == pytest.approx(0.00004, rel=0.01)


@pytest.mark.parametrize("offset", [-0.025, 0.025])
def test_secant_trip_in_unequal_brackets_and_either_order(offset):
    # the zero lies 7 mV from one end of a 64 mV span and 57 mV from the other
    trip = 0.125 + offset
    levels = [0.125, trip - 0.6 * offset, trip + 0.00003]
    values, decisions = search(trip, levels)
    ahead = secant_trip(levels, values, decisions, SLOPE, TOLERANCE, BAND)
    behind = secant_trip(levels[::-1], values[::-1], decisions[::-1], SLOPE, TOLERANCE, BAND)
    assert ahead == behind
    assert ahead[0] == pytest.approx(trip, abs=2e-7)


def test_secant_trip_corrects_towards_the_zero_with_the_slope():
    # a point 0.08 mV above a zero at 0.1: the trip lies below it, by f / slope
    trip, correction = secant_trip([0.10008, 0.103], [0.008, 0.3], [1, 1], SLOPE, TOLERANCE, BAND)
    assert trip == pytest.approx(0.1)
    assert correction == pytest.approx(8e-5)
    trip, _ = secant_trip([0.10008, 0.103], [0.008, 0.3], [1, 1], 2 * SLOPE, TOLERANCE, BAND)
    assert trip == pytest.approx(0.10004)


def test_secant_trip_allows_the_slicers_memory_within_the_band():
    # two reads 0.05 mV apart in the wrong order, as the previous decision makes them
    trip, _ = secant_trip([0.12500, 0.12505, 0.128], [0.002, -0.001, 0.25], [1, 0, 1],
                          SLOPE, TOLERANCE, BAND)
    assert trip == pytest.approx(0.12506)


def test_secant_trip_fails_when_not_converged():
    with pytest.raises(ValueError, match="not converged"):
        secant_trip([0.120, 0.1305], [-0.4, 0.04], [0, 1], SLOPE, TOLERANCE, BAND)


@pytest.mark.parametrize("sign", [1, -1])
def test_secant_trip_of_one_sign_lies_outside_the_span(sign):
    levels = [0.125, 0.125 + sign * 0.004]
    values = [sign * 0.05, sign * 0.2]
    if sign < 0:
        levels, values = levels[::-1], values[::-1]
    with pytest.raises(OutsideSpan):
        secant_trip(levels, values, [int(sign > 0)] * 2, SLOPE, TOLERANCE, BAND)


@pytest.mark.parametrize("levels, values, decisions", [
    # falls beyond the band: not monotonic
    ([0.120, 0.125, 0.130], [0.3, 0.005, -0.3], [1, 1, 0]),
    ([0.120, 0.1251, 0.124], [-0.3, 0.005, 0.2], [0, 1, 1]),
    # a decision against the sign of a value beyond the band
    ([0.120, 0.12504], [-0.3, 0.004], [1, 1]),
    ([0.120, 0.12504, 0.127], [-0.3, 0.004, 0.2], [0, 1, 0]),
    # garbled, missing or unequal
    ([0.120, 0.12504], [-0.3, float("nan")], [0, 1]),
    ([0.120, "x"], [-0.3, 0.004], [0, 1]),
    ([0.120, 0.12504], [-0.3, 0.004], [0, 2]),
    ([0.120, 0.12504], [-0.3], [0, 1]),
    (None, [-0.3, 0.004], [0, 1]),
    ([], [], []),
])
def test_secant_trip_rejects_a_non_monotonic_or_garbled_search(levels, values, decisions):
    with pytest.raises(ValueError):
        secant_trip(levels, values, decisions, SLOPE, TOLERANCE, BAND)


def test_memory_free_takes_the_previous_decision_out():
    assert memory_free([0.01, 0.01, -0.002], [0, 1, 1], 0.004) == pytest.approx(
        [0.006, 0.014, 0.002])
    assert memory_free([0.01], [1], -0.004) == pytest.approx([0.006])


@pytest.mark.parametrize("values, previous", [([0.01], [2]), ([0.01, 0.02], [0]),
                                              (None, [0]), ([0.01], None), (["x"], [0])])
def test_memory_free_rejects_bad_input(values, previous):
    with pytest.raises(ValueError):
        memory_free(values, previous, 0.004)


# ----------------------------------------------------------------------------
# Regenerating waveforms
# ----------------------------------------------------------------------------
TAU = 2.5 * PS


def regeneration(sign=1.0):
    times = numpy.arange(0, 60 * PS, 4 * PS)
    return times, sign * 1e-3 * numpy.exp(times / TAU)


def test_level_time_of_an_exponential_is_exact():
    times, values = regeneration()
    assert level_time(times, values, 0.0875) == pytest.approx(TAU * math.log(87.5), rel=1e-9)
    # the linear reading of the same samples lands half a ps early
    k = numpy.flatnonzero(values >= 0.0875)[0]
    linear = times[k - 1] + (0.0875 - values[k - 1]) / (values[k] - values[k - 1]) * 4 * PS
    assert level_time(times, values, 0.0875) - linear > 0.5 * PS


@pytest.mark.parametrize("times, values, level", [
    (numpy.arange(5) * PS, numpy.full(5, 1e-3), 0.1),
    (numpy.arange(5) * PS, numpy.linspace(0.2, 0.6, 5), 0.1),
    (numpy.arange(5) * PS, numpy.linspace(0, 0.4, 5), 0.0),
    (numpy.arange(5)[::-1] * PS, numpy.linspace(0, 0.4, 5), 0.1),
    (numpy.arange(5) * PS, [0, 0.1, float("nan"), 0.3, 0.4], 0.2),
    (None, [0, 0.1], 0.05),
])
def test_level_time_rejects_bad_input(times, values, level):
    with pytest.raises(ValueError):
        level_time(times, values, level)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_growing_value_of_an_exponential_is_exact(sign):
    times, values = regeneration(sign)
    time = 37.87 * PS
    assert growing_value(times, values, time) == pytest.approx(
        sign * 1e-3 * math.exp(time / TAU), rel=1e-9)


def test_growing_value_is_linear_across_a_change_of_sign():
    assert growing_value([0.0, 4 * PS], [-0.01, 0.03], 1 * PS) == pytest.approx(0.0)


@pytest.mark.parametrize("times, values, time", [
    ([0.0, 4 * PS], [0.01, 0.03], 5 * PS), ([0.0, 4 * PS], [0.01], 1 * PS),
    ([4 * PS, 0.0], [0.01, 0.03], 1 * PS), (None, [0.01, 0.03], 1 * PS),
    ([0.0, 4 * PS], [0.01, float("inf")], 1 * PS)])
def test_growing_value_rejects_bad_input(times, values, time):
    with pytest.raises(ValueError):
        growing_value(times, values, time)


@pytest.mark.parametrize("scale", [0.05, 0.123, 0.4])
def test_log_scale_of_a_known_response(scale):
    response = scale * math.asinh(100.0 * 6e-3 / scale)
    assert log_scale(100.0, 6e-3, response) == pytest.approx(scale, rel=1e-6)


def test_log_scale_of_a_linear_response_is_infinite():
    assert log_scale(100.0, 6e-3, 0.6) == math.inf


@pytest.mark.parametrize("slope, offset, response", [(100.0, 6e-3, 0.0), (-100.0, 6e-3, 0.3),
                                                     (100.0, 6e-3, None), (100.0, 0.0, 0.3)])
def test_log_scale_rejects_bad_input(slope, offset, response):
    with pytest.raises(ValueError):
        log_scale(slope, offset, response)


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


# ----------------------------------------------------------------------------
# duty-cycle trim
# ----------------------------------------------------------------------------
CODE_STEP = UI / 128


def test_linear_codes_of_a_known_form():
    # R = 8 ps and S = 12 ps give 14 ps at code 32 and 6 ps at code 96
    assert linear_codes(8e-12, 20e-12) == pytest.approx((14e-12, 6e-12))
    assert linear_codes(20e-12, 8e-12) == pytest.approx((14e-12, -6e-12))


@pytest.mark.parametrize("first, second", [(None, 1.0), (1.0, float("nan")), ("x", 1.0)])
def test_linear_codes_rejects_bad_input(first, second):
    with pytest.raises(ValueError):
        linear_codes(first, second)


def test_window_centre_quantises_to_half_codes():
    assert window_centre(10.0, 10.0) == 10.0
    assert window_centre(10.3, 10.0) == 10.5
    assert window_centre(10.3, 9.0) == 10.0


@pytest.mark.parametrize("centre, width", [(None, 10.0), (1.0, 1.0), (1.0, float("inf"))])
def test_window_centre_rejects_bad_input(centre, width):
    with pytest.raises(ValueError):
        window_centre(centre, width)


def test_centre_gap_follows_the_error_sign():
    assert centre_gap(10 * CODE_STEP, CODE_STEP, 60.5, 0.25) == 10.0
    assert centre_gap(-10 * CODE_STEP, CODE_STEP, 60.5, 0.25) == -10.0
    assert centre_gap(0.0, CODE_STEP, 60.5, 0.25) == 0.0


@pytest.mark.parametrize("error, gain", [(20e-12, 0.5e-12), (-13e-12, 0.39e-12),
                                         (13e-12, 0.61e-12), (-2e-12, 0.45e-12)])
def test_trim_loop_closes_within_a_code(error, gain):
    code, residual, measured, flagged = trim_loop(error, lambda k: k * gain, CODE_STEP,
                                                  0.5e-12, 60.5, 0.3)
    assert abs(residual) <= 1.5 * CODE_STEP and not flagged
    assert residual == pytest.approx(error + code * gain)
    assert (code < 0) == (error > 0) and measured <= 4


def test_trim_loop_leaves_a_small_error_untouched():
    assert trim_loop(0.3e-12, lambda k: k * 0.5e-12, CODE_STEP, 0.5e-12, 60.5, 0.3) \
        == (0, 0.3e-12, 1, False)


def test_trim_loop_uses_the_measured_gain_not_the_nominal():
    # a trim at half its nominal step needs a second correction
    code, residual, measured, flagged = trim_loop(12e-12, lambda k: k * 0.25e-12, CODE_STEP,
                                                  0.5e-12, 60.5, 0.3)
    assert measured >= 3 and code == pytest.approx(-48, abs=2) and not flagged
    assert abs(residual) <= 1.5 * CODE_STEP


@pytest.mark.parametrize("error", [40e-12, -40e-12])
def test_trim_loop_flags_the_end_of_its_range(error):
    code, residual, _, flagged = trim_loop(error, lambda k: k * 0.5e-12, CODE_STEP,
                                           0.5e-12, 60.5, 0.3)
    assert flagged and abs(code) == 63 and abs(residual) == pytest.approx(8.5e-12)


@pytest.mark.parametrize("error, step", [(None, 0.5e-12), (1e-12, 0.0), (1e-12, -0.5e-12)])
def test_trim_loop_rejects_bad_input(error, step):
    with pytest.raises(ValueError):
        trim_loop(error, lambda k: k * 0.5e-12, CODE_STEP, step, 60.5, 0.3)
