# ----------------------------------------------------------------------------
# test_measure_strobe.py: strobe delay, settling, step and drift measurements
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
# Two reads a code
# ----------------------------------------------------------------------------
def test_read_pairs_take_the_two_edges_of_each_slot():
    edges = [10e-12, 20e-12, 110e-12, 120e-12]
    pairs = strobe.read_pairs(edges[::-1], [(0.0, 100e-12), (100e-12, 200e-12)])
    assert pairs == pytest.approx(numpy.array([[10e-12, 20e-12], [110e-12, 120e-12]]))


@pytest.mark.parametrize("slots", [[(0.0, 15e-12)], [(0.0, 115e-12)], [(50e-12, 50e-12)], []])
def test_read_pairs_reject_a_slot_without_two_edges(slots):
    with pytest.raises(ValueError):
        strobe.read_pairs([10e-12, 20e-12, 110e-12, 120e-12], slots)


def test_read_pairs_reject_garbled_edges():
    with pytest.raises(ValueError):
        strobe.read_pairs([10e-12, numpy.nan], [(0.0, 100e-12)])


def test_settle_error_is_the_second_read_less_the_first_less_a_period():
    first = 150e-12 + numpy.arange(3) * 2 * PERIOD
    late = numpy.column_stack([first, first + PERIOD + numpy.array([0.3e-12, 0, -0.6e-12])])
    assert strobe.settle_errors(late, PERIOD) == pytest.approx([0.3e-12, 0.0, -0.6e-12],
                                                               abs=1e-18)


def test_settle_errors_reject_garbled_reads():
    for reads in ([1e-12, 2e-12], [[1e-12, numpy.nan]], numpy.zeros((0, 2))):
        with pytest.raises(ValueError):
            strobe.settle_errors(reads, PERIOD)


@pytest.mark.parametrize("values, expected", [([-3.0, 2.0], -3.0), ([2.0, -3.0], -3.0),
                                              ([3.0, -2.0], 3.0), ([-2.0, 3.0], 3.0)])
def test_worst_keeps_the_sign_in_either_order(values, expected):
    assert strobe.worst(values) == expected


def test_worst_rejects_empty_and_garbled():
    for values in ([], [1.0, numpy.nan], [[1.0]]):
        with pytest.raises(ValueError):
            strobe.worst(values)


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


def test_absolute_counts_whole_periods_from_the_first_edge():
    # a first edge 23 ps late still picks the settled delay two periods on
    assert strobe.absolute(20e-12, 2 * PERIOD + 43e-12, PERIOD) == pytest.approx(
        2 * PERIOD + 20e-12)
    assert strobe.absolute(20e-12, 2 * PERIOD - 3e-12, PERIOD) == pytest.approx(
        2 * PERIOD + 20e-12)
    with pytest.raises(ValueError):
        strobe.absolute(20e-12, 20e-12 + PERIOD / 2, PERIOD)


def test_unwrap_continues_past_a_period():
    true = 150e-12 + numpy.arange(256) * PERIOD / 256
    delays = strobe.unwrap_delays(true % PERIOD, PERIOD, 152e-12)
    assert delays == pytest.approx(true)
    assert delays[-1] - delays[0] == pytest.approx(PERIOD * 255 / 256)

    # the settled phase sets the delay, the first edge only its whole periods
    delays = strobe.unwrap_delays(true % PERIOD, PERIOD, 150e-12 + PERIOD + 23e-12)
    assert delays == pytest.approx(true + PERIOD)


def test_unwrap_takes_the_whole_periods_of_a_gap_from_the_expected_step():
    # 150 codes of 0.8 ps are 120 ps, more than half a period
    codes = numpy.array([0, 1, 151, 152])
    true = 150e-12 + codes * 0.8e-12
    phases = true % PERIOD
    assert strobe.unwrap_delays(phases, PERIOD, 150e-12)[2] == pytest.approx(
        true[2] - PERIOD)
    delays = strobe.unwrap_delays(phases, PERIOD, 150e-12, numpy.diff(codes) * 0.75e-12)
    assert delays == pytest.approx(true)

    # a gap expected one period longer takes one period more
    delays = strobe.unwrap_delays(phases, PERIOD, 150e-12, [0.8e-12, 120e-12 + PERIOD, 0.8e-12])
    assert delays == pytest.approx(true + numpy.array([0, 0, PERIOD, PERIOD]))


def test_unwrap_rejects_a_wrong_anchor_and_garbled_phases():
    with pytest.raises(ValueError):
        strobe.unwrap_delays([150e-12, 151e-12], PERIOD, 50e-12)
    with pytest.raises(ValueError):
        strobe.unwrap_delays([150e-12, numpy.nan], PERIOD, 150e-12)
    for expected in ([1e-12, 1e-12], [numpy.nan], []):
        with pytest.raises(ValueError):
            strobe.unwrap_delays([150e-12, 151e-12], PERIOD, 150e-12, expected)


def linear(step=PERIOD / 256, codes=256):
    return 150e-12 + numpy.arange(codes) * step


def test_step_figures_of_a_linear_table():
    figures = strobe.step_figures([linear(), linear() + 3e-12], PERIOD)
    assert figures["range"] == pytest.approx(PERIOD * 255 / 256)
    assert figures["max_step"] == pytest.approx(PERIOD / 256)
    assert figures["reversals"] == 0


def test_step_figures_find_the_worst_step_in_either_table_and_order():
    early, late = linear(), linear()
    early[10:] += 3e-12
    late[200:] += 3e-12
    for tables in ([early, linear()], [linear(), late], [late, early]):
        assert strobe.step_figures(tables, PERIOD)["max_step"] == pytest.approx(
            PERIOD / 256 + 3e-12)

    # the wrap back to code 0 counts as a step
    squeezed = linear(0.5e-12)
    assert strobe.step_figures([squeezed], PERIOD)["max_step"] == pytest.approx(
        PERIOD - 255 * 0.5e-12)


def test_reversals_counted_once_a_code_over_both_edges():
    rise, fall = linear(1e-12, 16), linear(1e-12, 16)
    rise[5] = rise[4]
    fall[5] = fall[4] - 0.1e-12
    fall[9] = fall[8] - 0.5e-12
    assert strobe.step_figures([rise, fall], PERIOD)["reversals"] == 2
    assert strobe.step_figures([fall, rise], PERIOD)["reversals"] == 2
    assert strobe.step_figures([rise, rise], PERIOD)["reversals"] == 1


def test_reversal_at_the_wrap_is_counted():
    # the last code lies past code 0 one period on, so the wrap steps back
    table = linear(PERIOD / 250)
    figures = strobe.step_figures([table], PERIOD)
    assert figures["reversals"] == 1
    assert figures["steps"][0, -1] == pytest.approx(PERIOD - 255 * PERIOD / 250)


def ci_set():
    return numpy.array(list(range(129)) + [160] + list(range(190, 195)) + [224]
                       + list(range(252, 256)))


def test_set_steps_take_only_the_adjacent_codes_and_the_wrap():
    codes = numpy.array([0, 1, 2, 5, 6, 9, 15])
    delays = 150e-12 + codes * 1e-12
    delays[4] += 0.25e-12
    starts, steps = strobe.set_steps(codes, delays, 16e-12, 16)
    assert starts.tolist() == [0, 1, 5, 15]
    assert steps == pytest.approx([1e-12, 1e-12, 1.25e-12, 1e-12])


@pytest.mark.parametrize("codes", [[0, 2, 1], [0, 1, 1], [0, 1.5], [-1, 0], [0, 16], [0],
                                   [0, numpy.nan]])
def test_set_steps_reject_a_garbled_code_set(codes):
    with pytest.raises(ValueError):
        strobe.set_steps(codes, numpy.zeros(len(codes)), 16e-12, 16)


def test_set_steps_reject_garbled_delays():
    with pytest.raises(ValueError):
        strobe.set_steps([0, 1, 2], [1e-12, 2e-12], 16e-12, 16)
    with pytest.raises(ValueError):
        strobe.set_steps([0, 1, 2], [1e-12, numpy.nan, 3e-12], 16e-12, 16)
    with pytest.raises(ValueError):
        strobe.set_steps([0, 2, 4], [1e-12, 2e-12, 3e-12], 16e-12, 16)


def test_step_figures_over_a_code_set_judge_only_its_steps():
    codes = ci_set()
    full = linear()
    figures = strobe.step_figures([full[codes], full[codes] + 1e-12], PERIOD, codes, 256)
    assert figures["range"] == pytest.approx(PERIOD * 255 / 256)
    assert figures["max_step"] == pytest.approx(PERIOD / 256)
    assert figures["reversals"] == 0
    assert figures["steps"].shape == (2, 136)

    # a reversal at a step the set holds counts, one at a step it lacks cannot
    held, lacked = full.copy(), full.copy()
    held[192] = held[191] - 0.1e-12
    lacked[140] = lacked[139] - 0.1e-12
    assert strobe.step_figures([held[codes], full[codes]], PERIOD, codes, 256)["reversals"] == 1
    assert strobe.step_figures([full[codes], held[codes]], PERIOD, codes, 256)["reversals"] == 1
    assert strobe.step_figures([lacked[codes]], PERIOD, codes, 256)["reversals"] == 0


def test_step_figures_over_a_set_without_its_ends_or_count_raise():
    codes = ci_set()
    with pytest.raises(ValueError):
        strobe.step_figures([linear()[codes[1:]]], PERIOD, codes[1:], 256)
    with pytest.raises(ValueError):
        strobe.step_figures([linear()[codes[:-1]]], PERIOD, codes[:-1], 256)
    with pytest.raises(ValueError):
        strobe.step_figures([linear()[codes]], PERIOD, codes)


def test_quadrant_step_difference_of_matching_halves_is_zero():
    assert strobe.quadrant_step_difference([linear(), linear() + 2e-12], PERIOD) == \
        pytest.approx(0.0, abs=1e-18)


def test_quadrant_step_difference_signs_the_worst_in_either_half_and_order():
    upper, lower = linear(), linear()
    upper[200:] += 0.03e-12            # step 199 to 200 larger than 71 to 72
    lower[72:] += 0.05e-12             # step 71 to 72 larger than 199 to 200
    assert strobe.quadrant_step_difference([upper], PERIOD) == pytest.approx(0.03e-12)
    assert strobe.quadrant_step_difference([lower], PERIOD) == pytest.approx(-0.05e-12)
    for tables in ([upper, lower], [lower, upper]):
        assert strobe.quadrant_step_difference(tables, PERIOD) == pytest.approx(-0.05e-12)


def test_quadrant_step_difference_pairs_the_wrap_with_the_step_into_the_upper_half():
    table = linear()
    table[128:] += 0.04e-12            # step 127 to 128 larger, the wrap smaller
    assert strobe.quadrant_step_difference([table], PERIOD) == pytest.approx(-0.08e-12)


def test_quadrant_step_difference_rejects_garbled_tables():
    for tables in ([linear(codes=255)], [], [numpy.append(linear(codes=255), numpy.nan)]):
        with pytest.raises(ValueError):
            strobe.quadrant_step_difference(tables, PERIOD)


def test_step_figures_reject_tables_of_unequal_length():
    with pytest.raises(ValueError):
        strobe.step_figures([linear(), linear()[:-1]], PERIOD)
    with pytest.raises(ValueError):
        strobe.step_figures([], PERIOD)


def test_departure_from_the_probe_line():
    codes = numpy.arange(256)
    assert strobe.departure(codes, range(0, 256, 32), linear(), PERIOD, 256) == pytest.approx(
        0.0, abs=1e-18)
    bumped = linear()
    bumped[40] += 2e-12
    bumped[250] -= 3e-12
    assert strobe.departure(codes, range(0, 256, 32), bumped, PERIOD, 256) == pytest.approx(
        3e-12)
    with pytest.raises(ValueError):
        strobe.departure(codes, [32, 64], linear(), PERIOD, 256)
    with pytest.raises(ValueError):
        strobe.departure(codes[:10], [0, 64], linear()[:10], PERIOD, 256)


def test_departure_over_a_code_set_runs_to_the_wrap():
    codes = ci_set()
    bumped = linear()
    bumped[100] += 1.5e-12
    bumped[253] -= 2.5e-12
    assert strobe.departure(codes, range(0, 256, 32), bumped[codes], PERIOD, 256) == \
        pytest.approx(2.5e-12)
    # the line from code 224 runs to code 0 one period on, which takes code
    # 253 with it
    bumped[0] -= 1e-12
    assert strobe.departure(codes, range(0, 256, 32), bumped[codes], PERIOD, 256) == \
        pytest.approx(2.5e-12 - 1e-12 * 29 / 32)
    with pytest.raises(ValueError):
        strobe.departure(codes, range(0, 256, 32), numpy.append(bumped[codes][:-1], numpy.nan),
                         PERIOD, 256)


def test_spacing_error_signs_a_late_and_an_early_second_clock():
    a = numpy.arange(1, 5) * PERIOD + 10e-12
    b = a - PERIOD / 2 + numpy.array([3e-12, -2e-12, 0.0, 1e-12])
    assert strobe.spacing_errors(a, b, PERIOD) == pytest.approx([3e-12, -2e-12, 0.0, 1e-12],
                                                               abs=1e-18)
    assert strobe.worst(strobe.spacing_errors(a, b, PERIOD)) == pytest.approx(3e-12)

    # the clk_b edge after the last read belongs to the next code
    later = numpy.append(b, a[-1] + PERIOD / 2 + 9e-12)
    assert strobe.spacing_errors(a, later, PERIOD)[-1] == pytest.approx(1e-12)


def test_spacing_errors_reject_a_missing_edge():
    a = numpy.arange(1, 4) * PERIOD
    with pytest.raises(ValueError):
        strobe.spacing_errors(a, a[1:] - PERIOD / 2, PERIOD)
    with pytest.raises(ValueError):
        strobe.spacing_errors([], a, PERIOD)


@pytest.mark.parametrize("first, second", [(0.84e-15, -0.84e-15), (-0.84e-15, 0.84e-15)])
def test_crossing_capacitance_of_an_edge_and_its_return(first, second):
    # a linear 2.4 fF draws half its charge, 0.84 fC at 0.7 V, by the crossing
    assert strobe.crossing_capacitance(first, second, 0.7) == pytest.approx(2.4e-15)
    assert strobe.crossing_capacitance(first, second * 1.05, 0.7) == pytest.approx(2.46e-15)


@pytest.mark.parametrize("first, second, vdd", [
    (0.84e-15, 0.84e-15, 0.7), (0.84e-15, -0.7e-15, 0.7), (0.0, 0.0, 0.7),
    (0.84e-15, -0.84e-15, 0.0), (numpy.nan, -0.84e-15, 0.7), (None, -0.84e-15, 0.7)])
def test_crossing_capacitance_rejects_charges_of_no_edge_pair(first, second, vdd):
    with pytest.raises(ValueError):
        strobe.crossing_capacitance(first, second, vdd)


# ----------------------------------------------------------------------------
# Drift
# ----------------------------------------------------------------------------
def test_settled_delay_of_the_last_edges():
    reference = numpy.arange(10) * PERIOD
    clock = reference[2:] + 2 * PERIOD + 50e-12 - PERIOD * 2
    assert strobe.settled_delay(reference, clock, PERIOD, 3) == pytest.approx(50e-12)


def test_settled_delay_rejects_unsettled_or_few_edges():
    reference = numpy.arange(10) * PERIOD
    clock = reference + 50e-12
    clock[-1] += 0.5e-12
    with pytest.raises(ValueError):
        strobe.settled_delay(reference, clock, PERIOD, 3)
    with pytest.raises(ValueError):
        strobe.settled_delay(reference, clock[:1], PERIOD, 2)


def test_drift_is_the_strobe_change_less_the_data_change():
    assert strobe.drift(300e-12, 305e-12, 40e-12, 42e-12) == pytest.approx(3e-12)
    assert strobe.drift(305e-12, 300e-12, 42e-12, 40e-12) == pytest.approx(-3e-12)
    assert strobe.drift(300e-12, 301e-12, 40e-12, 44e-12) == pytest.approx(-3e-12)
    with pytest.raises(ValueError):
        strobe.drift(300e-12, None, 40e-12, 42e-12)


def test_retrain_step_from_the_drift():
    limit = 0.05 / 9.6e9
    assert strobe.retrain_step(2e-12, 10.0, limit) == pytest.approx(limit / 2e-12 * 10)
    assert strobe.retrain_step(-4e-12, 10.0, limit) == pytest.approx(limit / 4e-12 * 10)
    assert strobe.retrain_step(0.0, 10.0, limit) == float("inf")
    for args in ((numpy.nan, 10.0, limit), (2e-12, -10.0, limit), (2e-12, 10.0, "limit")):
        with pytest.raises(ValueError):
            strobe.retrain_step(*args)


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
        strobe.step_figures([numpy.array([1e-12])], PERIOD)
    with pytest.raises(ValueError):
        strobe.step_figures([numpy.array([1e-12, numpy.nan])], PERIOD)
