# ----------------------------------------------------------------------------
# test_measure_resolve.py: edges, settling, gains, energy and loop slack
# ----------------------------------------------------------------------------

import math

import numpy
import pytest

from samphire.measure.resolve import (average, edge_time, energy_per_bit, gain_ratio,
                                      loop_slack, sample_settle_time, settle_time,
                                      trip_point, worst)

PS = 1e-12


def exponential(step, tau, start=100 * PS, stop=400 * PS, initial=0.2):
    """First-order step of `step` from `initial`, starting at `start`."""
    t = numpy.linspace(0, stop, int(round(stop / (0.1 * PS))) + 1)
    v = initial + step * (1 - numpy.exp(-numpy.clip(t - start, 0, None) / tau))
    return t, v


# ----------------------------------------------------------------------------
# edge_time
# ----------------------------------------------------------------------------
def test_edges_in_both_directions():
    t = numpy.array([0, 100, 120, 300, 340, 500]) * PS
    v = numpy.array([0, 0, 0.7, 0.7, 0, 0])
    assert edge_time(t, v, 0.35, True, 0) == pytest.approx(110 * PS, abs=1e-16)
    assert edge_time(t, v, 0.35, False, 0) == pytest.approx(320 * PS, abs=1e-16)
    assert edge_time(t, v, 0.175, False, 0) == pytest.approx(330 * PS, abs=1e-16)


def test_edge_after_skips_earlier_ones():
    t = numpy.array([0, 100, 120, 300, 340, 600, 620, 800]) * PS
    v = numpy.array([0, 0, 0.7, 0.7, 0, 0, 0.7, 0.7])
    assert edge_time(t, v, 0.35, True, 111 * PS) == pytest.approx(610 * PS, abs=1e-16)


def test_missing_edge_raises():
    t = numpy.array([0, 100, 120]) * PS
    v = numpy.array([0, 0, 0.7])
    with pytest.raises(ValueError):
        edge_time(t, v, 0.35, False, 0)
    with pytest.raises(ValueError):
        edge_time(t, v, 0.35, True, 115 * PS)


# ----------------------------------------------------------------------------
# settle_time
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("step", [0.1, -0.1])
def test_settling_of_a_first_order_step(step):
    tau = 10 * PS
    t, v = exponential(step, tau)
    settled = settle_time(t, v, 100 * PS, 400 * PS)
    assert settled == pytest.approx(100 * PS + tau * math.log(10), abs=0.05 * PS)


def test_settling_scales_with_the_time_constant():
    fast = settle_time(*exponential(0.1, 10 * PS), 100 * PS, 400 * PS)
    slow = settle_time(*exponential(0.1, 20 * PS), 100 * PS, 400 * PS)
    assert (slow - 100 * PS) / (fast - 100 * PS) == pytest.approx(2, rel=0.01)


def test_settling_against_a_given_final_value():
    t, v = exponential(0.1, 10 * PS)
    # a final value 5 percent short of the step moves the band edge to 15 percent
    settled = settle_time(t, v, 100 * PS, 300 * PS, final=0.2 + 0.095)
    expected = 100 * PS - 10 * PS * math.log(0.05 + 0.1 * 0.095 / 0.1)
    assert settled == pytest.approx(expected, abs=0.05 * PS)


def test_late_excursion_sets_the_settling_time():
    t, v = exponential(0.1, 10 * PS)
    v = v.copy()
    v[(t > 250 * PS) & (t < 252 * PS)] -= 0.05
    assert settle_time(t, v, 100 * PS, 400 * PS) >= 252 * PS - 0.2 * PS


def test_settling_within_a_given_band():
    t, v = exponential(0.1, 10 * PS)
    # a 5 mV band on a 100 mV step is the 5 percent point
    settled = settle_time(t, v, 100 * PS, 400 * PS, final=0.3, band=0.005)
    assert settled == pytest.approx(100 * PS + 10 * PS * math.log(20), abs=0.05 * PS)
    wide = settle_time(t, v, 100 * PS, 400 * PS, final=0.3, band=0.02)
    assert wide == pytest.approx(100 * PS + 10 * PS * math.log(5), abs=0.05 * PS)


def test_overshoot_counts_against_a_small_net_step():
    # a 20 mV net step through a 100 mV excursion settles on the way back
    t = numpy.linspace(0, 300 * PS, 3001)
    v = numpy.where(t < 100 * PS, 0.0,
                    0.02 - 0.1 * numpy.exp(-numpy.clip(t - 100 * PS, 0, None) / (10 * PS)))
    settled = settle_time(t, v, 100 * PS, 300 * PS, final=0.02, band=0.01)
    assert settled == pytest.approx(100 * PS + 10 * PS * math.log(10), abs=0.05 * PS)


def test_unsettled_waveform_raises():
    t, v = exponential(0.1, 100 * PS)
    with pytest.raises(ValueError):
        settle_time(t, v, 100 * PS, 150 * PS, final=0.3)


# ----------------------------------------------------------------------------
# sample_settle_time
# ----------------------------------------------------------------------------
def ramp_in(entry, kick=None):
    """0.2 V falling to 0 V along a line that enters a 10 mV band at
    `entry`, with a 20 mV excursion for 5 ps from `kick`."""
    t = numpy.arange(0, 300 * PS, 0.1 * PS)
    v = numpy.clip(0.01 * (entry + 10 * PS - t) / (10 * PS), 0, 0.2)
    if kick is not None:
        v[(t >= kick) & (t < kick + 5 * PS)] = 0.02
    return t, v


@pytest.mark.parametrize("entry", [80 * PS, 96 * PS])
def test_settled_before_the_edge_counts_from_its_entry(entry):
    t, v = ramp_in(entry, kick=112 * PS)
    settled = sample_settle_time(t, v, 50 * PS, 100 * PS, 200 * PS, 0.0, 0.01)
    assert settled == pytest.approx(entry, abs=0.02 * PS)


@pytest.mark.parametrize("entry", [104.5 * PS, 130 * PS])
def test_late_output_counts_from_its_first_entry_after_the_edge(entry):
    t, v = ramp_in(entry, kick=entry + 8 * PS)
    settled = sample_settle_time(t, v, 50 * PS, 100 * PS, 200 * PS, 0.0, 0.01)
    assert settled == pytest.approx(entry, abs=0.02 * PS)
    assert loop_slack(0.0, 100 * PS, settled, 3 * PS) < -3 * PS


def test_a_pass_through_before_the_edge_does_not_count():
    t, v = ramp_in(90 * PS)
    v[(t >= 60 * PS) & (t < 70 * PS)] = 0.0
    settled = sample_settle_time(t, v, 50 * PS, 100 * PS, 200 * PS, 0.0, 0.01)
    assert settled == pytest.approx(90 * PS, abs=0.02 * PS)


def test_inside_from_the_start_counts_from_the_start():
    t, v = ramp_in(20 * PS)
    assert sample_settle_time(t, v, 50 * PS, 100 * PS, 200 * PS, 0.0, 0.01) == 50 * PS


@pytest.mark.parametrize("arguments", [
    dict(start=50 * PS, edge=100 * PS, stop=200 * PS, final=0.5, band=0.01),
    dict(start=50 * PS, edge=250 * PS, stop=200 * PS, final=0.0, band=0.01),
    dict(start=120 * PS, edge=100 * PS, stop=200 * PS, final=0.0, band=0.01),
    dict(start=50 * PS, edge=100 * PS, stop=400 * PS, final=0.0, band=0.01),
    dict(start=50 * PS, edge=100 * PS, stop=200 * PS, final=0.0, band=0.0),
    dict(start=50 * PS, edge=100 * PS, stop=200 * PS, final=None, band=0.01),
])
def test_never_settled_or_bad_window_raises(arguments):
    t, v = ramp_in(130 * PS)
    with pytest.raises(ValueError):
        sample_settle_time(t, v, **arguments)


@pytest.mark.parametrize("arguments", [
    dict(start=200 * PS, stop=100 * PS),
    dict(start=100 * PS, stop=500 * PS),
    dict(start=100 * PS, stop=400 * PS, fraction=1.5),
    dict(start=100 * PS, stop=400 * PS, minimum_step=0.2),
    dict(start=100 * PS, stop=400 * PS, band=0.0),
    dict(start=100 * PS, stop=400 * PS, band=-0.01),
    dict(start=100 * PS, stop=400 * PS, band="wide"),
])
def test_bad_settling_window_raises(arguments):
    t, v = exponential(0.1, 10 * PS)
    with pytest.raises(ValueError):
        settle_time(t, v, **arguments)


# ----------------------------------------------------------------------------
# trip_point
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("gain, trip", [(2.0, 0.125), (-3.0, 0.080)])
def test_trip_point_and_gain(gain, trip):
    x = numpy.linspace(0, 0.3, 301)
    y = gain * (x - trip)
    found, slope = trip_point(x, y)
    assert found == pytest.approx(trip, abs=1e-9)
    assert slope == pytest.approx(gain, rel=1e-9)


def test_trip_point_needs_exactly_one_crossing():
    x = numpy.linspace(0, 0.3, 301)
    with pytest.raises(ValueError):
        trip_point(x, x + 0.1)
    with pytest.raises(ValueError):
        trip_point(x, numpy.sin(60 * x))


# ----------------------------------------------------------------------------
# gain_ratio
# ----------------------------------------------------------------------------
def test_gain_ratio_in_both_orders():
    assert gain_ratio(1.2, 1.5) == pytest.approx(1.25, rel=1e-12)
    assert gain_ratio(1.5, 1.2) == pytest.approx(1.25, rel=1e-12)
    assert gain_ratio(-2.0, -1.0) == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("gains", [(0.0, 1.0), (1.0, -1.0), (None, 1.0), (1.0, float("nan"))])
def test_bad_gains_raise(gains):
    with pytest.raises(ValueError):
        gain_ratio(*gains)


# ----------------------------------------------------------------------------
# average and energy_per_bit
# ----------------------------------------------------------------------------
def test_average_is_weighted_by_time():
    # 1 mA for 10 ps, then 3 mA for 30 ps, sampled unevenly
    t = numpy.array([0, 10, 10.001, 12, 20, 40]) * PS
    v = numpy.array([1, 1, 3, 3, 3, 3]) * 1e-3
    assert average(t, v, 0, 40 * PS) == pytest.approx(2.5e-3, rel=1e-3)
    assert average(t, v, 20 * PS, 40 * PS) == pytest.approx(3e-3, rel=1e-9)


def test_average_of_a_ramp_over_part_of_it():
    t = numpy.linspace(0, 100 * PS, 11)
    v = t / PS
    assert average(t, v, 25 * PS, 75 * PS) == pytest.approx(50.0, rel=1e-9)


@pytest.mark.parametrize("window", [(30 * PS, 20 * PS), (0, 200 * PS), (-1 * PS, 10 * PS)])
def test_average_outside_the_waveform_raises(window):
    t = numpy.linspace(0, 100 * PS, 11)
    with pytest.raises(ValueError):
        average(t, t, *window)


def test_energy_per_bit():
    # 1.5 mW at 9.6 Gb/s
    assert energy_per_bit(1.5e-3, 9.6e9) == pytest.approx(156.25e-15, rel=1e-12)
    with pytest.raises(ValueError):
        energy_per_bit(1e-3, 0)
    with pytest.raises(ValueError):
        energy_per_bit(-1e-3, 9.6e9)
    with pytest.raises(ValueError):
        energy_per_bit(None, 9.6e9)


# ----------------------------------------------------------------------------
# worst and loop_slack
# ----------------------------------------------------------------------------
def test_worst_picks_in_both_orders():
    assert worst({"rise": 47e-12, "fall": 52e-12}) == ("fall", 52e-12)
    assert worst({"fall": 52e-12, "rise": 47e-12}) == ("fall", 52e-12)
    assert worst({"a": 3.0, "b": -1.0}, largest=False) == ("b", -1.0)
    assert worst({"b": -1.0, "a": 3.0}, largest=False) == ("b", -1.0)


def test_loop_slack_subtracts_settling_and_aperture():
    slack = loop_slack(100 * PS, 201.2 * PS, 170 * PS, 3 * PS)
    assert slack == pytest.approx(28.2 * PS, abs=1e-16)


def test_loop_slack_rejects_swapped_edges():
    with pytest.raises(ValueError):
        loop_slack(201.2 * PS, 100 * PS, 170 * PS, 3 * PS)
    with pytest.raises(ValueError):
        loop_slack(100 * PS, 201.2 * PS, 90 * PS, 3 * PS)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("t, v", [
    (None, [0.0, 1.0]),
    ([0.0, 1.0], None),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
    ([0.0], [0.0]),
    (["a", "b"], [0.0, 1.0]),
])
def test_garbled_waveforms_raise(t, v):
    with pytest.raises(ValueError):
        edge_time(t, v, 0.5, True, 0.0)
    with pytest.raises(ValueError):
        trip_point(t, v)
    with pytest.raises(ValueError):
        average(t, v, 0.0, 0.5)


def test_garbled_figures_raise():
    with pytest.raises(ValueError):
        worst({})
    with pytest.raises(ValueError):
        worst({"rise": "late"})
    with pytest.raises(ValueError):
        loop_slack(None, 1.0, 0.5, 0.0)
