# ----------------------------------------------------------------------------
# test_model_eye.py: eye width folded on the sampling clock
# ----------------------------------------------------------------------------

import numpy
import pytest

import test_model_fixture as fixture
from samphire.measure import prbs
from samphire.model import eye
from samphire.model.byte import BitSpec, ByteModel
from samphire.model.link import ModelError
from samphire.model.params import UI

LINEAR = 30.0
PATTERN = prbs.read_burst()


def triangle_model(height, bits=None, **options):
    t, v = fixture.triangle(height, start=UI, step=UI / 100)
    options.setdefault("summer_tau", 0.0)
    options.setdefault("duty_error", 0.0)
    options.setdefault("saturation", LINEAR)
    params = fixture.from_pulse(t, v, **options)
    return ByteModel(params, bits or [BitSpec() for _ in range(8)], 1)


def analytic(height, vref):
    """A triangle of one UI each side: levels cross linearly between bits."""
    ones = 1 - (vref + 0.025) / height
    zeros = (vref - 0.025) / height
    return 2 * min(ones, zeros)


@pytest.mark.parametrize("height, vref_code", [(0.25, 50), (0.5, 100), (0.5, 50)])
def test_h0_only_gives_the_analytic_eye(height, vref_code):
    model = triangle_model(height)
    eyes = eye.byte_eye(model, 128, vref_code, [0] * 8, PATTERN)
    expected = analytic(height, vref_code * 2.5e-3)
    for result in eyes:
        assert result["width_ui"] == pytest.approx(expected, abs=2e-3)
        assert result["centre_ps"] == pytest.approx(0.0, abs=0.2)


def test_twice_the_pulse_opens_the_eye_as_it_should():
    narrow = eye.byte_eye(triangle_model(0.25), 128, 50, [0] * 8, PATTERN)[0]["width_ui"]
    wide = eye.byte_eye(triangle_model(0.5), 128, 100, [0] * 8, PATTERN)[0]["width_ui"]
    assert narrow == pytest.approx(0.8, abs=2e-3)
    assert wide == pytest.approx(0.9, abs=2e-3)


def test_skew_moves_the_centre_later():
    bits = [BitSpec() for _ in range(8)]
    bits[2] = BitSpec(skew=10e-12)
    bits[5] = BitSpec(skew=-6e-12)
    eyes = eye.byte_eye(triangle_model(0.25, bits), 128, 50, [0] * 8, PATTERN)
    assert eyes[2]["centre_ps"] == pytest.approx(10.0, abs=0.3)
    assert eyes[5]["centre_ps"] == pytest.approx(-6.0, abs=0.3)
    assert eyes[0]["centre_ps"] == pytest.approx(0.0, abs=0.3)


def test_thresholds_follow_each_states_gain():
    model = triangle_model(0.25, gain=2.0, state_gain=(1.0, 0.5))
    high, low = eye.thresholds(model, [0] * 8, numpy.array([[0, 1]] * 8))
    assert high[0, 0] == pytest.approx(2.0 * 0.025, rel=1e-6)
    assert high[0, 1] == pytest.approx(1.0 * 0.025, rel=1e-6)
    assert low[0, 0] == pytest.approx(-2.0 * 0.025, rel=1e-6)


def test_a_slow_loop_cuts_the_eye_on_its_left():
    # an h1 larger than the eye's margin, so a tap in its old state closes it
    span = 0.155
    h1 = 16 * span / 31
    t, v = fixture.cursors([0.15, h1], start=UI, step=UI / 100)
    quick, slow = [fixture.from_pulse(t, v, summer_tau=2e-12, loop_delay=delay,
                                      saturation=LINEAR, span=span)
                   for delay in (40e-12, 100e-12)]
    models = [ByteModel(p, [BitSpec()] * 8, 1) for p in (quick, slow)]
    eyes = [eye.byte_eye(m, 128, 46, [16] * 8, PATTERN, reference="vref")[0] for m in models]
    (quick_left, quick_right), (slow_left, slow_right) = [e["slices"][0]["window"] for e in eyes]

    # the slow tap switches 15 ps before slice A samples and the eye opens
    # a few time constants later; the quick one is settled over the window
    switch = -models[1].link.switch_to_sample[0]
    assert switch == pytest.approx(-(UI - 1e-12 + 12e-12 - 100e-12), abs=1e-15)
    assert switch < slow_left < switch + 5 * 2e-12
    assert slow_left > quick_left + 10e-12
    assert slow_right == pytest.approx(quick_right, abs=0.5e-12)


def test_absolute_thresholds_hide_a_settled_tap_and_trip_ones_show_it():
    span = 0.155
    h1 = 16 * span / 31
    t, v = fixture.cursors([0.15, h1], start=UI, step=UI / 100)
    params = fixture.from_pulse(t, v, summer_tau=2e-12, loop_delay=40e-12,
                                saturation=LINEAR, span=span)
    model = ByteModel(params, [BitSpec()] * 8, 1)

    def widths(reference):
        return [eye.byte_eye(model, 128, 46, [c] * 8, PATTERN, reference=reference)[0]["width_ui"]
                for c in (4, 16)]

    absolute, relative, trip = widths("absolute"), widths("vref"), widths("trip")
    assert absolute[0] == pytest.approx(absolute[1], abs=2e-3)
    assert relative[1] > relative[0] + 0.2
    assert trip[1] > trip[0] + 0.2


def test_trip_thresholds_sit_25_mv_either_side_of_the_shifted_trip_point():
    span = 0.155
    t, v = fixture.cursors([0.15, 16 * span / 31], start=UI, step=UI / 100)
    params = fixture.from_pulse(t, v, summer_tau=2e-12, loop_delay=40e-12,
                                saturation=LINEAR, span=span)
    model = ByteModel(params, [BitSpec()] * 8, 1)
    states = numpy.array([[0, 1]] * 8)
    lane = numpy.arange(8)[:, None]
    codes = numpy.full((8, 1), 16)
    trips = eye.trip_points(model, codes, states, lane)

    # a previous 1 raises the trip point, by the same step a previous 0 lowers it
    middle = params.sweep_vref
    assert trips[0, 1] - middle == pytest.approx(middle - trips[0, 0], rel=0.05)
    assert trips[0, 1] > middle + 0.02
    high, low = eye.thresholds(model, [16] * 8, states)
    assert numpy.all(high > 0) and numpy.all(low < 0)
    assert high[0, 0] == pytest.approx(-low[0, 0], rel=0.05)
    with pytest.raises(ModelError):
        eye.thresholds(model, [16] * 8, states, reference="middle")


def test_a_fold_on_the_clock_edges_moves_the_windows_not_the_centre():
    model = triangle_model(0.25, slicer_instant=12e-12)
    sample = eye.byte_eye(model, 128, 40, [0] * 8, PATTERN)[0]
    clock = eye.byte_eye(model, 128, 40, [0] * 8, PATTERN, around="clock")[0]
    left, right = sample["slices"][0]["window"]
    assert sample["width_ui"] == pytest.approx(analytic(0.25, 0.1), abs=2e-3)
    assert clock["centre_ps"] == pytest.approx(sample["centre_ps"], abs=0.3)
    assert clock["slices"][0]["window"][1] == pytest.approx(right + 12e-12, abs=0.3e-12)
    assert clock["width_ui"] == pytest.approx(sample["width_ui"], abs=2e-3)
    with pytest.raises(ModelError):
        eye.byte_eye(model, 128, 50, [0] * 8, PATTERN, around="pad")


def test_closed_centre_gives_no_width():
    eyes = eye.byte_eye(triangle_model(0.25), 128, 110, [0] * 8, PATTERN)
    assert eyes[0]["width_ui"] == 0.0
    assert eyes[0]["centre_ps"] is None or abs(eyes[0]["centre_ps"]) < 52.1


def test_open_and_widest_windows():
    offsets = numpy.linspace(-5, 5, 11)
    margin = 3 - numpy.abs(offsets)
    assert eye.open_window(offsets, margin) == pytest.approx((-3.0, 3.0))
    assert eye.open_window(offsets, -margin) is None
    split = numpy.array([-1, 1, 1, -1, -1, -1, -1, 1, 1, 1, -1.0])
    assert eye.widest_window(offsets, split) == (2.0, 4.0)
    assert eye.widest_window(offsets, split[::-1]) == (-4.0, -2.0)
    assert eye.widest_window(offsets, -numpy.ones(11)) is None


def test_garbled_resolution_raises():
    with pytest.raises(ModelError):
        eye.byte_eye(triangle_model(0.25), 128, 50, [0] * 8, PATTERN, resolution=0.0)
