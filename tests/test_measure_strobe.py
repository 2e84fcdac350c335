# ----------------------------------------------------------------------------
# test_measure_strobe.py: strobe delay, step and edge measurements
# ----------------------------------------------------------------------------

import numpy
import pytest

from samphire.measure import strobe

PERIOD = 208.33e-12


def square(t, period, high, delay=0.0, edge=10e-12, vdd=0.7):
    """Trapezoid clock with the given high time and linear edges."""
    phase = (t - delay) % period
    rise = numpy.clip(phase / edge, 0, 1)
    fall = numpy.clip((phase - high) / edge, 0, 1)
    return vdd * (rise - fall)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
def test_crossings_of_a_ramp():
    t = numpy.linspace(0, 100e-12, 101)
    v = numpy.linspace(0, 0.7, 101)
    assert strobe.crossings(t, v, 0.35, True) == pytest.approx([50e-12])
    assert strobe.crossings(t, v, 0.35, False).size == 0


def test_count_edges_in_a_window():
    t = numpy.linspace(0, 4 * PERIOD, 4001)
    v = square(t, PERIOD, PERIOD / 2, delay=20e-12)
    assert strobe.count_edges(t, v, 0.35) == 8
    assert strobe.count_edges(t, v, 0.35, 0.0, PERIOD) == 2
    assert strobe.count_edges(t, numpy.zeros_like(t), 0.35) == 0


def test_runt_counted_and_whole_pulse_not():
    t = numpy.linspace(0, 1e-9, 1001)
    v = numpy.zeros_like(t)
    v[(t > 100e-12) & (t < 200e-12)] = 0.7
    v[(t > 500e-12) & (t < 550e-12)] = 0.3
    assert strobe.count_runts(t, v, 0.7) == 1
    assert strobe.count_runts(t, v, 0.7, 0.0, 400e-12) == 0
    assert strobe.count_runts(t, 0.7 - v, 0.7) == 1


def test_transition_times_rise_and_fall_differ():
    t = numpy.linspace(0, 400e-12, 4001)
    v = numpy.interp(t, [0, 100e-12, 150e-12, 250e-12, 270e-12, 400e-12],
                     [0, 0, 0.7, 0.7, 0, 0])
    assert strobe.transition_times(t, v, 0, 0.7, True) == pytest.approx([40e-12])
    assert strobe.transition_times(t, v, 0, 0.7, False) == pytest.approx([16e-12])
    with pytest.raises(ValueError):
        strobe.transition_times(t, v, 0.7, 0.0)


# ----------------------------------------------------------------------------
# Delay per code
# ----------------------------------------------------------------------------
def test_code_phases_take_clock_after_reference():
    reference = numpy.arange(5) * PERIOD
    clock = reference + 30e-12
    windows = [(k * PERIOD, (k + 1) * PERIOD) for k in range(5)]
    phases = strobe.code_phases(reference, clock, windows, PERIOD)
    assert phases == pytest.approx([30e-12] * 5)

    # a clock ahead of the reference wraps to almost a period, never negative
    phases = strobe.code_phases(reference, reference[1:] - 10e-12,
                                [(k * PERIOD, (k + 1) * PERIOD) for k in range(4)],
                                PERIOD)
    assert phases == pytest.approx([PERIOD - 10e-12] * 4)


def test_code_phases_reject_a_window_without_one_edge():
    reference = numpy.arange(3) * PERIOD
    clock = numpy.array([30e-12, 40e-12, PERIOD + 30e-12])
    with pytest.raises(ValueError):
        strobe.code_phases(reference, clock, [(0.0, PERIOD)], PERIOD)
    with pytest.raises(ValueError):
        strobe.code_phases(reference, clock, [(2.5 * PERIOD, 3 * PERIOD)], PERIOD)


def test_unwrap_continues_past_a_period():
    true = 150e-12 + numpy.arange(256) * PERIOD / 256
    delays = strobe.unwrap_delays(true % PERIOD, PERIOD, 152e-12)
    assert delays == pytest.approx(true - true[0] + 152e-12)
    assert delays[-1] - delays[0] == pytest.approx(PERIOD * 255 / 256)


def test_unwrap_rejects_a_wrong_anchor():
    with pytest.raises(ValueError):
        strobe.unwrap_delays([150e-12, 151e-12], PERIOD, 50e-12)


def test_step_figures_of_a_linear_table():
    delays = 150e-12 + numpy.arange(256) * PERIOD / 256
    figures = strobe.step_figures(delays, PERIOD)
    assert figures["range"] == pytest.approx(PERIOD * 255 / 256)
    assert figures["max_step"] == pytest.approx(PERIOD / 256)
    assert figures["reversals"] == 0


def test_step_figures_find_the_worst_step_in_either_order():
    delays = 150e-12 + numpy.arange(256) * PERIOD / 256
    early = delays.copy()
    early[10:] += 3e-12
    late = delays.copy()
    late[200:] += 3e-12
    for table in (early, late):
        figures = strobe.step_figures(table, PERIOD)
        assert figures["max_step"] == pytest.approx(PERIOD / 256 + 3e-12)

    # the wrap back to code 0 counts as a step
    squeezed = 150e-12 + numpy.arange(256) * 0.5e-12
    assert strobe.step_figures(squeezed, PERIOD)["max_step"] == pytest.approx(
        PERIOD - 255 * 0.5e-12)


def test_reversals_counted_once_each():
    delays = 150e-12 + numpy.arange(16) * 1e-12
    delays[5] = delays[4]
    delays[9] = delays[8] - 0.5e-12
    assert strobe.step_figures(delays, PERIOD)["reversals"] == 2


# ----------------------------------------------------------------------------
# Duty cycle
# ----------------------------------------------------------------------------
def test_duty_error_of_a_long_high_time():
    rises = numpy.arange(4) * PERIOD
    falls = rises + PERIOD / 2 + 6e-12
    assert strobe.duty_error(rises, falls[:-1]) == pytest.approx(6e-12)


def test_duty_error_takes_the_worst_period_in_either_order():
    rises = numpy.arange(3) * PERIOD
    for extra in ((2e-12, 8e-12), (8e-12, 2e-12)):
        falls = rises[:2] + PERIOD / 2 + numpy.array(extra)
        assert strobe.duty_error(rises, falls) == pytest.approx(8e-12)


def test_duty_error_rejects_swapped_or_missing_edges():
    rises = numpy.arange(3) * PERIOD
    with pytest.raises(ValueError):
        strobe.duty_error(rises, [])
    with pytest.raises(ValueError):
        strobe.duty_error(rises[:1], rises[:1] + PERIOD / 2)


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("t, v", [
    (None, [0.0, 1.0]),
    ([0.0, 1.0], None),
    ([0.0, 1.0], [0.0]),
    ([0.0, numpy.nan], [0.0, 1.0]),
    ([1.0, 0.0], [0.0, 1.0]),
])
def test_garbled_waveforms_raise(t, v):
    with pytest.raises(ValueError):
        strobe.crossings(t, v, 0.35)
    with pytest.raises(ValueError):
        strobe.count_edges(t, v, 0.35)


def test_garbled_numbers_raise():
    t = numpy.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        strobe.count_runts(t, t * 0, "vdd")
    with pytest.raises(ValueError):
        strobe.step_figures([1e-12], PERIOD)
    with pytest.raises(ValueError):
        strobe.step_figures([1e-12, numpy.nan], PERIOD)
