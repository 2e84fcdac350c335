# ----------------------------------------------------------------------------
# test_des.py: measurements of the deserialiser testbench
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy
import pytest

from samphire.measure.prbs import prbs7

BENCH = Path(__file__).resolve().parents[1] / "benches" / "des.py"
spec = importlib.util.spec_from_file_location("des_bench", BENCH)
des = importlib.util.module_from_spec(spec)
spec.loader.exec_module(des)

PS = 1e-12


# ----------------------------------------------------------------------------
# Setup and hold from a window sweep
# ----------------------------------------------------------------------------
def window_sweep():
    offsets = numpy.arange(-10, 21) * PS
    captured = offsets >= 5 * PS
    tcq = numpy.where(offsets >= 8 * PS, 15 * PS, 20 * PS)
    tcq[~captured] = numpy.nan
    deviation = numpy.where(offsets < -3 * PS, 0.02, 0.3)
    return offsets, captured, tcq, deviation


def test_setup_hold_known_answer():
    setup, hold, nominal = des.setup_hold(*window_sweep())
    assert setup == pytest.approx(8 * PS)
    assert hold == pytest.approx(4 * PS)
    assert nominal == pytest.approx(15 * PS)


def test_setup_hold_negative_hold():
    offsets, captured, tcq, deviation = window_sweep()
    deviation = numpy.where(offsets <= 2 * PS, 0.02, 0.3)
    _, hold, _ = des.setup_hold(offsets, captured, tcq, deviation)
    assert hold == pytest.approx(-2 * PS)


def test_setup_hold_any_order():
    arrays = window_sweep()
    order = numpy.random.default_rng(3).permutation(arrays[0].size)
    shuffled = [a[order] for a in arrays]
    assert des.setup_hold(*shuffled) == des.setup_hold(*arrays)
    reversed_arrays = [a[::-1] for a in arrays]
    assert des.setup_hold(*reversed_arrays) == des.setup_hold(*arrays)


def test_setup_hold_rejects_bad_sweeps():
    offsets, captured, tcq, deviation = window_sweep()
    with pytest.raises(ValueError):
        des.setup_hold(offsets, captured[:-1], tcq, deviation)
    with pytest.raises(ValueError):
        des.setup_hold(offsets, numpy.zeros_like(captured), tcq, deviation)
    with pytest.raises(ValueError):
        des.setup_hold(offsets, numpy.ones_like(captured), tcq, deviation)
    with pytest.raises(ValueError):
        des.setup_hold(offsets[:1], captured[:1], tcq[:1], deviation[:1])


# ----------------------------------------------------------------------------
# Window slack
# ----------------------------------------------------------------------------
def test_window_slack_known_answer():
    clocks = numpy.array([0, 100, 200, 300]) * PS
    data = numpy.array([30, 160, 250]) * PS
    setup, hold = des.window_slack(data, clocks, 10 * PS, 5 * PS)
    assert setup == pytest.approx(30 * PS)
    assert hold == pytest.approx(25 * PS)


def test_window_slack_any_order():
    clocks = numpy.array([0, 100, 200, 300]) * PS
    data = numpy.array([30, 160, 250]) * PS
    forward = des.window_slack(data, clocks, 10 * PS, 5 * PS)
    backward = des.window_slack(data[::-1], clocks[::-1], 10 * PS, 5 * PS)
    assert forward == pytest.approx(backward)


def test_window_slack_rejects_missing_input():
    with pytest.raises(ValueError):
        des.window_slack([50 * PS], [0.0], 0.0, 0.0)
    with pytest.raises(ValueError):
        des.window_slack([500 * PS], [0.0, 100 * PS], 0.0, 0.0)
    with pytest.raises(ValueError):
        des.window_slack([50 * PS], [0.0, 100 * PS], None, 0.0)


# ----------------------------------------------------------------------------
# Complementary clock pair
# ----------------------------------------------------------------------------
def clock_pair(period=208 * PS, cycles=6):
    k = numpy.arange(cycles) * period
    a_rise, a_fall = k, k + period / 2
    b_fall, b_rise = k + 2 * PS, k + period / 2 - 1 * PS
    return a_rise, a_fall, b_rise, b_fall, period


def test_pair_timing_known_answer():
    skew_rise, skew_fall, half = des.pair_timing(*clock_pair())
    assert skew_rise == pytest.approx(-2 * PS)
    assert skew_fall == pytest.approx(1 * PS)
    assert half == pytest.approx(-1 * PS)


def test_pair_timing_swapped_clocks():
    a_rise, a_fall, b_rise, b_fall, period = clock_pair()
    skew_rise, skew_fall, _ = des.pair_timing(b_rise, b_fall, a_rise, a_fall, period)
    assert skew_rise == pytest.approx(-1 * PS)
    assert skew_fall == pytest.approx(2 * PS)


def test_pair_timing_rejects_bad_pairs():
    a_rise, a_fall, b_rise, b_fall, period = clock_pair()
    with pytest.raises(ValueError):
        des.pair_timing(a_rise, a_fall, a_rise, a_fall, period)
    with pytest.raises(ValueError):
        des.pair_timing(a_rise, a_fall, [], b_fall, period)
    with pytest.raises(ValueError):
        des.pair_timing(a_rise, a_fall, b_rise, b_fall, "period")


# ----------------------------------------------------------------------------
# Pin capacitance
# ----------------------------------------------------------------------------
def ramp_current(cap=2e-15, vdd=0.7, edge=20 * PS):
    t = numpy.linspace(0, 200 * PS, 2001)
    current = numpy.where((t >= 50 * PS) & (t < 50 * PS + edge), cap * vdd / edge, 0.0)
    return t, current


def test_pin_capacitance_known_answer():
    t, current = ramp_current()
    cap = des.pin_capacitance(t, current, 20 * PS, 150 * PS, 0.7)
    assert cap == pytest.approx(2e-15, rel=0.01)
    assert des.pin_capacitance(t, -current, 20 * PS, 150 * PS, 0.7) == pytest.approx(cap)


def test_pin_capacitance_rejects_bad_input():
    t, current = ramp_current()
    with pytest.raises(ValueError):
        des.pin_capacitance(t, current, 150 * PS, 20 * PS, 0.7)
    with pytest.raises(ValueError):
        des.pin_capacitance(t, current, 20 * PS, 300 * PS, 0.7)
    with pytest.raises(ValueError):
        des.pin_capacitance(t, current[:-1], 20 * PS, 150 * PS, 0.7)
    garbled = current.copy()
    garbled[10] = numpy.nan
    with pytest.raises(ValueError):
        des.pin_capacitance(t, garbled, 20 * PS, 150 * PS, 0.7)


# ----------------------------------------------------------------------------
# Word alignment
# ----------------------------------------------------------------------------
def test_find_offset_known_answer():
    sent = prbs7(40)
    received = numpy.concatenate([numpy.zeros(7, numpy.int8), sent, sent[-1:].repeat(3)])
    assert des.find_offset(sent, received) == (7, 0, 40)


def test_find_offset_counts_errors():
    sent = prbs7(40)
    received = numpy.concatenate([numpy.zeros(5, numpy.int8), sent, sent[-1:].repeat(6)])
    received[20] ^= 1
    offset, errors, bits = des.find_offset(sent, received)
    assert (offset, errors, bits) == (5, 1, 40)


def test_find_offset_rejects_bad_streams():
    sent = prbs7(40)
    with pytest.raises(ValueError):
        des.find_offset(sent, sent[:20])
    with pytest.raises(ValueError):
        des.find_offset(sent, numpy.full(60, 2))
    with pytest.raises(ValueError):
        des.find_offset(None, sent)
