# ----------------------------------------------------------------------------
# test_model_stats.py: statistical eye, bathtub and plots
# ----------------------------------------------------------------------------

import numpy
import pytest
import scipy.special

import test_model_fixture as fixture
from samphire import plots_model
from samphire.model import stats
from samphire.model.byte import BitSpec, ByteModel
from samphire.model.link import ModelError
from samphire.model.params import TAP_CODES, UI


def triangle_model(height, bits=None):
    t, v = fixture.triangle(height, start=UI, step=UI / 100)
    params = fixture.from_pulse(t, v, summer_tau=0.0, duty_error=0.0, saturation=30.0)
    return ByteModel(params, bits or [BitSpec() for _ in range(8)], 1)


def test_isi_density_of_two_cursors():
    levels, density = stats.isi_density(numpy.array([[1e-3, 2e-3], [-0.4e-3, 0.0]]))
    assert density.sum(axis=1) == pytest.approx([1.0, 1.0])
    for level in (0.0, 1e-3, 2e-3, 3e-3):
        assert density[0, numpy.argmin(numpy.abs(levels - level))] == pytest.approx(0.25)
    mean = (density[1] * levels).sum()
    assert mean == pytest.approx(-0.2e-3, abs=1e-12)


def analytic_rate(height, trip, phases):
    """At phase tau the sample holds the bit, (1 - |tau|/UI), and its
    neighbour on that side, |tau|/UI; four equally likely cases."""
    rate = numpy.zeros(len(phases))
    main, side = height * (1 - numpy.abs(phases) / UI), height * numpy.abs(phases) / UI
    for sent in (0, 1):
        for other in (0, 1):
            distance = (sent * main + other * side - trip) / stats.NOISE_RMS
            rate += scipy.special.ndtr(-distance if sent else distance) / 4
    return rate


def test_h0_only_bathtub_is_the_analytic_sum():
    height, vref_code = 0.25, 50
    model = triangle_model(height)
    phases = numpy.array([0.0, 30e-12, 40e-12, -45e-12])
    rate = stats.slice_bathtub(model, 0, 0, 128, vref_code, 0, phases)
    expected = analytic_rate(height, vref_code * 2.5e-3, phases)
    assert numpy.log10(numpy.maximum(rate, 1e-300)) == pytest.approx(
        numpy.log10(numpy.maximum(expected, 1e-300)), abs=0.05)


def test_margin_shrinks_with_half_the_pulse_and_says_it_is_an_estimate():
    full = stats.bathtub(triangle_model(0.25), 0, 128, 50, 0)
    half = stats.bathtub(triangle_model(0.125), 0, 128, 25, 0)
    assert "estimate" in full["basis"] and "2.0 mV" in full["basis"] and "1.0 ps" in full["basis"]

    # the analytic rate through a Gaussian of the jitter, cut at 1e-12
    phases = numpy.arange(-1000, 1001) * 0.1e-12
    kernel = numpy.exp(-0.5 * (numpy.arange(-100, 101) * 0.1e-12 / stats.JITTER_RMS) ** 2)
    rate = numpy.convolve(analytic_rate(0.25, 0.125, phases), kernel / kernel.sum(), "same")
    inside = phases[(rate <= stats.TARGET) & (numpy.abs(phases) < UI / 2)]
    expected = (inside.max() - inside.min()) / UI
    assert 0.7 < expected < 0.9
    assert full["margin_1e12_ui"] == pytest.approx(expected, abs=0.01)
    assert half["margin_1e12_ui"] < full["margin_1e12_ui"] - 0.05
    assert full["rates"].shape == (2, full["phases"].size)


def test_stuck_bit_and_garbled_codes_raise():
    bits = [BitSpec() for _ in range(8)]
    bits[1] = BitSpec(stuck=0)
    model = triangle_model(0.25, bits)
    with pytest.raises(ModelError):
        stats.bathtub(model, 1, 128, 50, 0)
    with pytest.raises(ModelError):
        stats.bathtub(model, 0, 128, 50, TAP_CODES)
    with pytest.raises(ModelError):
        stats.bathtub(model, 9, 128, 50, 0)


def test_plots_are_small_pngs(tmp_path):
    result = stats.bathtub(triangle_model(0.25), 0, 128, 50, 0)
    path = tmp_path / "bathtub.png"
    plots_model.bathtub(path, result, "triangle pulse")
    widths = numpy.stack([numpy.arange(32)] * 3, axis=1)
    trace = tmp_path / "training.png"
    plots_model.training(trace, {"board": {"widths": widths, "trained": 11, "brute": 12},
                                 "pop": {"widths": widths, "trained": 3, "brute": 3}},
                         "weight training, fixture")
    for png in (path, trace):
        data = png.read_bytes()
        assert data[:4] == b"\x89PNG" and len(data) < 100_000
    with pytest.raises(ModelError):
        plots_model.training(trace, {"board": {"widths": widths[:5], "trained": 1, "brute": 1}},
                             "x")
    with pytest.raises(ModelError):
        plots_model.bathtub(path, {"phases": [0.0]}, "x")
