# ----------------------------------------------------------------------------
# test_measure_eye.py: folded eye width on trapezoidal eyes
# ----------------------------------------------------------------------------

import numpy
import pytest

from samphire.measure.eye import (eye_levels, eye_width, eye_width_two_slices, eye_window,
                                  widest_window)
from samphire.measure.prbs import read_burst

UI = 104.2e-12
AMPLITUDE = 0.1
THRESHOLD = 0.025
START = 1e-9


def trapezoid_eye(bits, rise, amplitude=AMPLITUDE):
    """Differential NRZ at +-amplitude with linear edges centred on the bit
    boundaries, and the bit centres."""
    levels = amplitude * (2 * numpy.asarray(bits, dtype=float) - 1)
    times, values = [START - UI], [levels[0]]
    for n in range(1, len(bits)):
        boundary = START + n * UI
        times += [boundary - rise / 2, boundary + rise / 2]
        values += [levels[n - 1], levels[n]]
    times.append(START + (len(bits) + 1) * UI)
    values.append(levels[-1])
    centres = START + (numpy.arange(len(bits)) + 0.5) * UI
    return numpy.array(times), numpy.array(values), centres


def open_width(rise, threshold, amplitude=AMPLITUDE):
    """Known width in UI: each edge eats rise * threshold / (2 * amplitude)."""
    return 1 - rise * threshold / (amplitude * UI)


# ----------------------------------------------------------------------------
# Known widths
# ----------------------------------------------------------------------------
def test_centred_eye():
    bits = read_burst()
    t, v, centres = trapezoid_eye(bits, 80e-12)
    width = eye_width(t, v, centres, bits, THRESHOLD, UI)
    assert width == pytest.approx(open_width(80e-12, THRESHOLD), abs=1e-3)
    assert width == pytest.approx(0.808, abs=1e-3)


def test_doubled_threshold_narrows_the_eye():
    bits = read_burst()
    t, v, centres = trapezoid_eye(bits, 80e-12)
    width = eye_width(t, v, centres, bits, 2 * THRESHOLD, UI)
    assert width == pytest.approx(open_width(80e-12, 2 * THRESHOLD), abs=1e-3)
    assert width == pytest.approx(0.616, abs=1e-3)


@pytest.mark.parametrize("shift", [10e-3, -10e-3])
def test_level_shift_narrows_the_eye_either_way(shift):
    bits = read_burst()
    t, v, centres = trapezoid_eye(bits, 80e-12)
    width = eye_width(t, v + shift, centres, bits, THRESHOLD, UI)
    assert width == pytest.approx(open_width(80e-12, THRESHOLD + abs(shift)), abs=1e-3)
    assert width == pytest.approx(0.731, abs=1e-3)


def test_zero_threshold_opens_the_whole_ui():
    bits = read_burst()
    t, v, centres = trapezoid_eye(bits, 80e-12)
    assert eye_width(t, v, centres, bits, 0.0, UI) == pytest.approx(1.0, abs=1e-6)


def test_offset_sampling_clips_at_half_ui():
    bits = read_burst()
    t, v, centres = trapezoid_eye(bits, 80e-12)
    delay = 20e-12
    half = open_width(80e-12, THRESHOLD) * UI / 2
    expected = (min(half - delay, UI / 2) + min(half + delay, UI / 2)) / UI
    for sign in (1, -1):
        width = eye_width(t, v, centres + sign * delay, bits, THRESHOLD, UI)
        assert width == pytest.approx(expected, abs=1e-3)
    assert expected == pytest.approx(0.712, abs=1e-3)


def test_sampling_on_the_crossing_is_closed():
    bits = read_burst()
    t, v, centres = trapezoid_eye(bits, 80e-12)
    assert eye_width(t, v, centres + UI / 2, bits, THRESHOLD, UI) == 0.0


def test_inverted_bits_close_the_eye():
    bits = read_burst()
    t, v, centres = trapezoid_eye(bits, 80e-12)
    assert eye_width(t, v, centres, 1 - bits, THRESHOLD, UI) == 0.0
    assert eye_width(t, -v, centres, bits, THRESHOLD, UI) == 0.0


def test_only_the_interval_around_zero_counts():
    bits = read_burst()
    assert bits[1] == bits[2] == bits[3] == 1
    t, v, centres = trapezoid_eye(bits, 80e-12)

    # a 4 ps triangular dip to 0 V on bit 2, 30 ps after its centre
    middle, half_base = centres[2] + 30e-12, 4e-12
    dip = numpy.array([middle - half_base, middle, middle + half_base])
    glitched_t = numpy.union1d(t, dip)
    glitched_v = numpy.interp(glitched_t, t, v)
    glitched_v -= AMPLITUDE * numpy.clip(1 - numpy.abs(glitched_t - middle) / half_base, 0, None)

    left = open_width(80e-12, THRESHOLD) * UI / 2
    right = 30e-12 - half_base * THRESHOLD / AMPLITUDE
    width = eye_width(glitched_t, glitched_v, centres, bits, THRESHOLD, UI)
    assert width == pytest.approx((left + right) / UI, abs=1e-3)


# ----------------------------------------------------------------------------
# Two slices
# ----------------------------------------------------------------------------
def test_two_slices_take_the_smaller_eye_in_both_orders():
    bits = read_burst()
    t_a, v_a, centres = trapezoid_eye(bits, 80e-12)
    t_b, v_b, _ = trapezoid_eye(bits, 40e-12)
    t = numpy.union1d(t_a, t_b)
    v_a = numpy.interp(t, t_a, v_a)
    v_b = numpy.interp(t, t_b, v_b)

    slice_a = (centres[0::2], bits[0::2], v_a)
    slice_b = (centres[1::2], bits[1::2], v_b)
    narrow = open_width(80e-12, THRESHOLD)
    wide = open_width(40e-12, THRESHOLD)
    assert eye_width(t, v_b, centres[1::2], bits[1::2], THRESHOLD, UI) == pytest.approx(wide, abs=1e-3)
    assert eye_width_two_slices(t, slice_a, slice_b, THRESHOLD, UI) == pytest.approx(narrow, abs=1e-3)
    assert eye_width_two_slices(t, slice_b, slice_a, THRESHOLD, UI) == pytest.approx(narrow, abs=1e-3)


def test_two_slices_reject_a_missing_slice():
    bits = read_burst()
    t, v, centres = trapezoid_eye(bits, 80e-12)
    with pytest.raises(ValueError):
        eye_width_two_slices(t, (centres, bits, v), None, THRESHOLD, UI)
    with pytest.raises(ValueError):
        eye_width_two_slices(t, (centres, bits), (centres, bits, v), THRESHOLD, UI)


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("case", ["nan", "backwards", "shape", "bit_count", "bit_value",
                                  "one_value", "negative_threshold", "ui_in_ps", "zero_ui",
                                  "outside", "missing_threshold", "empty"])
def test_garbled_input_raises(case):
    bits = read_burst()
    t, v, centres = trapezoid_eye(bits, 80e-12)
    threshold, ui = THRESHOLD, UI
    if case == "nan":
        v[10] = numpy.nan
    elif case == "backwards":
        t[10], t[11] = t[11], t[10]
    elif case == "shape":
        t = t[:-1]
    elif case == "bit_count":
        bits = bits[:-1]
    elif case == "bit_value":
        bits = bits * 2
    elif case == "one_value":
        bits = numpy.ones_like(bits)
    elif case == "negative_threshold":
        threshold = -THRESHOLD
    elif case == "ui_in_ps":
        ui = 104.2
    elif case == "zero_ui":
        ui = 0.0
    elif case == "outside":
        centres = centres + 2 * UI
    elif case == "missing_threshold":
        threshold = None
    elif case == "empty":
        centres, bits = [], []
    with pytest.raises(ValueError):
        eye_width(t, v, centres, bits, threshold, ui)


# ----------------------------------------------------------------------------
# Windows with per-bit levels, widest window and levels
# ----------------------------------------------------------------------------
def test_window_with_per_bit_levels_takes_each_bits_own_level():
    bits = read_burst()
    t, v, centres = trapezoid_eye(bits, 80e-12)
    high = numpy.full(bits.size, THRESHOLD)
    low = numpy.full(bits.size, -THRESHOLD)
    left, right = eye_window(t, v, centres, bits, high, low, UI)
    half = open_width(80e-12, THRESHOLD) * UI / 2
    assert (left, right) == pytest.approx((-half, half), abs=0.05e-12)

    # one 1 that needs twice the level narrows both sides by the same
    one = int(numpy.nonzero((bits[:-2] == 0) & (bits[1:-1] == 1) & (bits[2:] == 0))[0][0]) + 1
    high[one] = 2 * THRESHOLD
    left, right = eye_window(t, v, centres, bits, high, low, UI)
    half = open_width(80e-12, 2 * THRESHOLD) * UI / 2
    assert (left, right) == pytest.approx((-half, half), abs=0.05e-12)


def test_window_of_a_late_clock_is_clipped_unless_the_span_is_wider():
    bits = read_burst()
    t, v, centres = trapezoid_eye(bits, 80e-12)
    half = open_width(80e-12, THRESHOLD) * UI / 2
    delay = 20e-12
    clipped = eye_window(t, v, centres + delay, bits, THRESHOLD, -THRESHOLD, UI)
    whole = eye_window(t, v, centres + delay, bits, THRESHOLD, -THRESHOLD, UI, span=UI)
    assert clipped == pytest.approx((-UI / 2, half - delay), abs=0.05e-12)
    assert whole == pytest.approx((-half - delay, half - delay), abs=0.05e-12)


def test_widest_window_when_the_instant_is_closed():
    bits = read_burst()
    t, v, centres = trapezoid_eye(bits, 80e-12)
    half = open_width(80e-12, THRESHOLD) * UI / 2
    late = centres + UI / 2
    assert eye_window(t, v, late, bits, THRESHOLD, -THRESHOLD, UI) is None
    left, right = widest_window(t, v, late, bits, THRESHOLD, -THRESHOLD, UI, span=UI)
    assert (left, right) == pytest.approx((-UI / 2 - half, -UI / 2 + half), abs=0.05e-12)
    assert widest_window(t, v, centres, 1 - bits, THRESHOLD, -THRESHOLD, UI) is None


def test_levels_of_the_lowest_one_and_highest_zero():
    bits = read_burst()
    t, v, centres = trapezoid_eye(bits, 80e-12)
    assert eye_levels(t, v, centres, bits) == pytest.approx((AMPLITUDE, -AMPLITUDE))
    assert eye_levels(t, v, centres, 1 - bits) == pytest.approx((-AMPLITUDE, AMPLITUDE))


@pytest.mark.parametrize("case", ["crossed", "count", "nan", "missing", "span"])
def test_window_with_garbled_levels_fails(case):
    bits = read_burst()
    t, v, centres = trapezoid_eye(bits, 80e-12)
    high, low, span = THRESHOLD, -THRESHOLD, None
    if case == "crossed":
        high, low = -THRESHOLD, THRESHOLD
    elif case == "count":
        high = numpy.full(bits.size - 1, THRESHOLD)
    elif case == "nan":
        low = numpy.full(bits.size, numpy.nan)
    elif case == "missing":
        high = None
    elif case == "span":
        span = 2 * UI
    with pytest.raises(ValueError):
        eye_window(t, v, centres, bits, high, low, UI, span=span)
