# ----------------------------------------------------------------------------
# test_measure_latency.py: edges, word-ready time and latency
# ----------------------------------------------------------------------------

import numpy
import pytest

from samphire.measure.latency import first_edge, latency, word_ready_time

VDD = 0.7
CAPTURE = 1e-9
WINDOW = 1 / 1.2e9


def pulse():
    """0 to 1 V from 100 to 120 ps, back to 0 V from 300 to 340 ps."""
    t = numpy.array([0, 100, 120, 300, 340, 500]) * 1e-12
    v = numpy.array([0, 0, 1, 1, 0, 0], dtype=float)
    return t, v


# ----------------------------------------------------------------------------
# first_edge
# ----------------------------------------------------------------------------
def test_rising_and_falling_edges():
    t, v = pulse()
    assert first_edge(t, v, 0.5) == pytest.approx(110e-12, abs=1e-16)
    assert first_edge(t, v, 0.25) == pytest.approx(105e-12, abs=1e-16)
    assert first_edge(t, v, 0.5, rising=False) == pytest.approx(320e-12, abs=1e-16)
    assert first_edge(t, v, 0.25, rising=False) == pytest.approx(330e-12, abs=1e-16)


def test_after_skips_earlier_edges():
    t = numpy.array([0, 100, 120, 300, 340, 600, 610, 800]) * 1e-12
    v = numpy.array([0, 0, 1, 1, 0, 0, 1, 1], dtype=float)
    assert first_edge(t, v, 0.5, after=110e-12) == pytest.approx(110e-12, abs=1e-16)
    assert first_edge(t, v, 0.5, after=111e-12) == pytest.approx(605e-12, abs=1e-16)


@pytest.mark.parametrize("rising, after, level", [(True, 150e-12, 0.5), (False, 330e-12, 0.5),
                                                  (True, 0.0, 1.5), (True, 0.0, -0.1)])
def test_missing_edge_raises(rising, after, level):
    t, v = pulse()
    with pytest.raises(ValueError):
        first_edge(t, v, level, rising=rising, after=after)


@pytest.mark.parametrize("case", ["nan", "backwards", "shape", "empty", "level"])
def test_first_edge_rejects_garbled_input(case):
    t, v = pulse()
    level = 0.5
    if case == "nan":
        v[2] = numpy.nan
    elif case == "backwards":
        t[2] = t[1]
    elif case == "shape":
        v = v[:-1]
    elif case == "empty":
        t, v = t[:0], v[:0]
    elif case == "level":
        level = None
    with pytest.raises(ValueError):
        first_edge(t, v, level)


# ----------------------------------------------------------------------------
# latency
# ----------------------------------------------------------------------------
def test_latency_in_ns():
    assert latency(1.0e-9, 3.04e-9) == pytest.approx(2.04, abs=1e-9)


@pytest.mark.parametrize("start, ready", [(3.04e-9, 1.0e-9), (1e-9, 1e-9),
                                          (numpy.nan, 1e-9), (1e-9, None)])
def test_latency_rejects_bad_times(start, ready):
    with pytest.raises(ValueError):
        latency(start, ready)


# ----------------------------------------------------------------------------
# word_ready_time
# ----------------------------------------------------------------------------
TIME = numpy.linspace(0, 3e-9, 3001)


def output(before, after, crossing, edge=10e-12):
    """Logic output that moves from before to after, crossing vdd/2 at crossing."""
    if before == after:
        return numpy.full_like(TIME, before * VDD)
    fraction = numpy.clip((TIME - crossing) / edge + 0.5, 0, 1)
    return VDD * (before + (after - before) * fraction)


def word(previous, current, crossings):
    return [output(previous[k], current[k], crossings[k]) for k in range(8)]


def test_last_output_sets_the_ready_time():
    previous = [0, 0, 1, 1, 0, 1, 0, 1]
    current = [1, 0, 0, 1, 1, 0, 0, 1]
    crossings = [CAPTURE + (20 + 5 * k) * 1e-12 for k in range(8)]
    waveforms = word(previous, current, crossings)
    assert word_ready_time(TIME, waveforms, CAPTURE, VDD) == pytest.approx(crossings[5], abs=1e-15)
    assert word_ready_time(TIME, waveforms, CAPTURE, VDD, expected=current) == \
        pytest.approx(crossings[5], abs=1e-15)


def test_falling_and_rising_outputs_both_count():
    previous = [0] * 8
    current = [0] * 8
    current[3] = 1
    crossings = [CAPTURE + 40e-12] * 8
    waveforms = word(previous, current, crossings)
    waveforms[6] = output(1, 0, CAPTURE + 70e-12)
    assert word_ready_time(TIME, waveforms, CAPTURE, VDD) == pytest.approx(CAPTURE + 70e-12, abs=1e-15)
    waveforms[6] = output(1, 0, CAPTURE + 30e-12)
    assert word_ready_time(TIME, waveforms, CAPTURE, VDD) == pytest.approx(CAPTURE + 40e-12, abs=1e-15)


def test_edges_outside_the_window_are_ignored():
    previous = [0, 1, 0, 1, 0, 1, 0, 1]
    current = [1, 1, 0, 1, 0, 1, 0, 1]
    waveforms = word(previous, current, [CAPTURE + 50e-12] * 8)
    waveforms[7] = output(1, 0, CAPTURE + WINDOW + 60e-12)
    waveforms[2] = output(1, 0, CAPTURE - 60e-12)
    assert word_ready_time(TIME, waveforms, CAPTURE, VDD) == pytest.approx(CAPTURE + 50e-12, abs=1e-15)


def test_glitch_delays_the_ready_time():
    previous = [0] * 8
    current = [1] * 8
    waveforms = word(previous, current, [CAPTURE + 50e-12] * 8)
    waveforms[4] = waveforms[4] - output(0, 1, CAPTURE + 90e-12) + output(0, 1, CAPTURE + 120e-12)
    assert word_ready_time(TIME, waveforms, CAPTURE, VDD) == pytest.approx(CAPTURE + 120e-12, abs=1e-15)


@pytest.mark.parametrize("case", ["no_change", "seven", "expected", "mid_transition",
                                  "outside", "nan", "expected_length", "missing"])
def test_word_ready_time_rejects_bad_words(case):
    previous = [0, 0, 1, 1, 0, 1, 0, 1]
    current = [1, 0, 0, 1, 1, 0, 0, 1]
    waveforms = word(previous, current, [CAPTURE + 30e-12] * 8)
    capture, expected = CAPTURE, None
    if case == "no_change":
        waveforms = word(previous, previous, [CAPTURE + 30e-12] * 8)
    elif case == "seven":
        waveforms = waveforms[:7]
    elif case == "expected":
        expected = previous
    elif case == "mid_transition":
        waveforms[1] = output(0, 1, CAPTURE + WINDOW, edge=200e-12)
    elif case == "outside":
        capture = 2.5e-9
    elif case == "nan":
        waveforms[3][100] = numpy.nan
    elif case == "expected_length":
        expected = current[:7]
    elif case == "missing":
        waveforms = None
    with pytest.raises(ValueError):
        word_ready_time(TIME, waveforms, capture, VDD, expected=expected)
