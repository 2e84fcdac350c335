# ----------------------------------------------------------------------------
# test_measure_clocks.py: clock spacing, bit boundaries and phase drift
# ----------------------------------------------------------------------------

import numpy
import pytest

from samphire.measure import clocks

PS = 1e-12
UI = 1 / 9.6e9
TCK = 2 * UI
EDGES = 64


def pair(spacing, drift=0.0, start=1e-9, count=EDGES):
    """clk_a on a TCK grid that moves late by drift, settling over ten
    periods, and clk_b spacing late of the midpoint after each clk_a."""
    k = numpy.arange(count + 1)
    clk_a = start + k * TCK + drift * (1 - numpy.exp(-k / 10))
    middle = (clk_a[:-1] + clk_a[1:]) / 2
    return clk_a, middle + spacing[:count] if numpy.ndim(spacing) else middle + spacing


# ----------------------------------------------------------------------------
# Spacing
# ----------------------------------------------------------------------------
def test_spacing_of_a_settling_clk_b():
    k = numpy.arange(EDGES)
    late = 12 * PS * numpy.exp(-k / 15) + 0.5 * PS
    clk_a, clk_b = pair(late, drift=4 * PS)
    edges, errors = clocks.spacing_errors(clk_a, clk_b, clk_a[0], clk_a[-1])
    assert edges.size == EDGES
    assert numpy.allclose(errors, late, atol=1e-16)
    assert clocks.worst(errors) == pytest.approx(12.5 * PS)


@pytest.mark.parametrize("error", [3 * PS, 6 * PS, -3 * PS])
def test_spacing_is_the_error_and_its_sign(error):
    clk_a, clk_b = pair(error)
    _, errors = clocks.spacing_errors(clk_a, clk_b, 0.0, 1.0)
    assert clocks.worst(errors) == pytest.approx(error)


def test_swapped_clocks_give_the_opposite_sign():
    clk_a, clk_b = pair(3 * PS)
    _, swapped = clocks.spacing_errors(clk_b, clk_a, clk_b[0] + PS, clk_b[-1] - PS)
    assert clocks.worst(swapped) == pytest.approx(-3 * PS)


def test_spacing_counts_only_the_window():
    k = numpy.arange(EDGES)
    late = numpy.where(k < 10, 9 * PS, 1 * PS)
    clk_a, clk_b = pair(late)
    _, errors = clocks.spacing_errors(clk_a, clk_b, clk_b[10] - PS, clk_b[-1])
    assert clocks.worst(errors) == pytest.approx(1 * PS)


def test_worst_keeps_the_larger_magnitude_in_either_order():
    assert clocks.worst([2 * PS, -5 * PS]) == pytest.approx(-5 * PS)
    assert clocks.worst([-5 * PS, 2 * PS]) == pytest.approx(-5 * PS)
    assert clocks.worst([5 * PS, -2 * PS]) == pytest.approx(5 * PS)
    assert clocks.worst([-2 * PS, 5 * PS]) == pytest.approx(5 * PS)


@pytest.mark.parametrize("case", ["missing_a", "no_a", "one_b", "nan", "empty_window",
                                  "unsorted", "a_missing_edge", "no_a_after"])
def test_spacing_rejects_bad_edges(case):
    clk_a, clk_b = pair(2 * PS)
    start, stop = clk_a[0], clk_a[-1]
    if case == "missing_a":
        clk_a = None
    elif case == "no_a":
        clk_a = clk_a[:0]
    elif case == "one_b":
        clk_b = clk_b[:1]
    elif case == "nan":
        clk_b[3] = numpy.nan
    elif case == "empty_window":
        start, stop = stop + 1e-9, stop + 2e-9
    elif case == "unsorted":
        clk_b = clk_b[::-1]
    elif case == "a_missing_edge":
        clk_a = numpy.delete(clk_a, 20)
    elif case == "no_a_after":
        stop = clk_b[-1] + TCK
        clk_a = clk_a[:-1]
    with pytest.raises(ValueError):
        clocks.spacing_errors(clk_a, clk_b, start, stop)


def test_worst_of_nothing_fails():
    for values in ([], [numpy.nan], None):
        with pytest.raises(ValueError):
            clocks.worst(values)


# ----------------------------------------------------------------------------
# Bit boundaries
# ----------------------------------------------------------------------------
def nrz(t, t0, bits, rise_shift, fall_shift, ramp=20 * PS, high=0.3):
    """Bits a UI each from t0, rising edges centred rise_shift after their
    boundary and falling ones fall_shift after."""
    points_t, points_v, level = [t[0]], [0.0], 0.0
    for k, bit in enumerate(bits):
        if bit * high == level:
            continue
        centre = t0 + k * UI + (rise_shift if bit else fall_shift)
        points_t += [centre - ramp / 2, centre + ramp / 2]
        points_v += [level, bit * high]
        level = bit * high
    points_t.append(t[-1])
    points_v.append(level)
    return numpy.interp(t, points_t, points_v)


T = numpy.arange(0, 20e-9, 0.5 * PS)
ALTERNATE = [0, 1] * 32
T0 = 3e-9


def test_boundary_offset_of_a_known_grid():
    v = nrz(T, T0, ALTERNATE, 37 * PS, 37 * PS)
    mean, offsets = clocks.boundary_offset(T, v, 0.15, T0, UI, len(ALTERNATE))
    assert mean == pytest.approx(37 * PS, abs=0.01 * PS)
    assert offsets.size == len(ALTERNATE) - 1
    assert numpy.ptp(offsets) == pytest.approx(0.0, abs=0.01 * PS)


def test_baseline_wander_moves_rising_and_falling_crossings_apart_not_the_mean():
    v = nrz(T, T0, ALTERNATE, 30 * PS, 44 * PS)
    mean, offsets = clocks.boundary_offset(T, v, 0.15, T0, UI, len(ALTERNATE))
    assert mean == pytest.approx(37 * PS, abs=0.2 * PS)
    assert numpy.ptp(offsets) == pytest.approx(14 * PS, abs=0.01 * PS)


def test_boundary_offset_across_the_wrap_of_a_ui():
    # boundaries 2 ps before the grid, with crossings either side of it
    v = nrz(T, T0, ALTERNATE, -6 * PS, 2 * PS)
    mean, offsets = clocks.boundary_offset(T, v, 0.15, T0, UI, len(ALTERNATE))
    assert mean == pytest.approx(UI - 2 * PS, abs=0.2 * PS)
    assert numpy.ptp(offsets) == pytest.approx(8 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("case", ["flat", "missing", "nan", "spread"])
def test_boundary_offset_rejects_bad_data(case):
    v = nrz(T, T0, ALTERNATE, 37 * PS, 37 * PS)
    if case == "flat":
        v = numpy.zeros_like(T)
    elif case == "missing":
        v = None
    elif case == "nan":
        v[100] = numpy.nan
    elif case == "spread":
        # crossings anywhere in their UI, as no bit grid gives
        shifts = numpy.random.default_rng(3).uniform(0, UI, len(ALTERNATE))
        points_t, points_v = [T[0]], [0.0]
        for k, shift in enumerate(shifts):
            edge = T0 + k * UI + shift
            points_t += [edge, edge + PS]
            points_v += [0.3 * (k % 2), 0.3 * (1 - k % 2)]
        v = numpy.interp(T, points_t + [T[-1]], points_v + [points_v[-1]])
    with pytest.raises(ValueError):
        clocks.boundary_offset(T, v, 0.15, T0, UI, len(ALTERNATE))


# ----------------------------------------------------------------------------
# Phase and drift
# ----------------------------------------------------------------------------
def test_phase_of_a_settling_clock():
    clk_a, _ = pair(0.0, drift=4 * PS, start=T0 + 60 * PS)
    phase = clocks.phases(clk_a, T0, UI)
    assert phase[0] == pytest.approx(60 * PS)
    assert phase[-1] - phase[0] == pytest.approx(4 * PS * (1 - numpy.exp(-6.4)))
    assert numpy.ptp(phase) == pytest.approx(4 * PS * (1 - numpy.exp(-6.4)))


def test_phase_is_taken_in_the_bit_that_holds_the_edge():
    clk_a, _ = pair(0.0, start=T0 + 3 * UI + 10 * PS)
    assert numpy.allclose(clocks.phases(clk_a, T0, UI), 10 * PS)
    early = clocks.phases(clk_a - 20 * PS, T0, UI)
    assert numpy.allclose(early, UI - 10 * PS)


def test_drift_doubles_with_the_drift():
    one = numpy.ptp(clocks.phases(pair(0.0, drift=1 * PS)[0], T0, UI))
    two = numpy.ptp(clocks.phases(pair(0.0, drift=2 * PS)[0], T0, UI))
    assert two == pytest.approx(2 * one)
    early = numpy.ptp(clocks.phases(pair(0.0, drift=-2 * PS)[0], T0, UI))
    assert early == pytest.approx(two)


@pytest.mark.parametrize("case", ["missing", "one", "missing_edge", "extra_edge",
                                  "off_grid", "nan"])
def test_phases_reject_bad_edges(case):
    clk_a, clk_b = pair(0.0)
    if case == "missing":
        clk_a = None
    elif case == "one":
        clk_a = clk_a[:1]
    elif case == "missing_edge":
        clk_a = numpy.delete(clk_a, 30)
    elif case == "extra_edge":
        clk_a = numpy.sort(numpy.append(clk_a, clk_b[30]))
    elif case == "off_grid":
        clk_a[30:] += 0.5 * UI
    elif case == "nan":
        clk_a[4] = numpy.nan
    with pytest.raises(ValueError):
        clocks.phases(clk_a, T0, UI)
