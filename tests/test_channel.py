# ----------------------------------------------------------------------------
# test_channel.py: channel equations, measures and fitted SPICE
# ----------------------------------------------------------------------------

import dataclasses

import numpy as np
import pytest

from samphire import channel, spice

BUILT = spice.ROOT / "build" / "channel"
UI = channel.UI


# ----------------------------------------------------------------------------
# Line equations
# ----------------------------------------------------------------------------
def test_lossless_line_is_pure_delay():
    line = dataclasses.replace(channel.BOARD_LINE, tan_delta=0.0, r_dc=0.0,
                               k_skin=0.0, length=0.1)
    f = np.array([1e8, 4.8e9, 40e9])
    m = line.abcd(f)
    s21 = 2 / (m[:, 0, 0] + m[:, 0, 1] / 40 + m[:, 1, 0] * 40 + m[:, 1, 1])
    flight = 0.1 * np.sqrt(3.8) / channel.LIGHT_SPEED
    expected = np.exp(-2j * np.pi * f * flight)
    assert np.allclose(s21, expected, atol=1e-9)


def test_loss_terms_follow_their_laws():
    line = channel.BOARD_LINE
    f = np.array([4.8e9, 40e9])
    shunt = line.shunt(f)
    assert shunt[0].real / shunt[0].imag == pytest.approx(0.020, rel=1e-6)
    assert shunt[1].real / shunt[1].imag == pytest.approx(0.020, rel=0.05)
    resistance = line.series(np.array([0.0, 1e9, 4e9])).real
    assert resistance[0] == pytest.approx(13.5)
    assert resistance[2] / resistance[1] == pytest.approx(2.0, rel=0.01)


def test_unknown_channel_fails():
    with pytest.raises(channel.ChannelError):
        channel.loss_db("nochannel")
    with pytest.raises(channel.ChannelError):
        channel.pulse_response("nochannel")


@pytest.mark.parametrize("name", ["board", "pop"])
def test_model_loss_at_nyquist(name):
    assert abs(channel.loss_db(name) - channel.LOSS_TARGET_DB[name]) <= \
        channel.LOSS_TOLERANCE_DB


# ----------------------------------------------------------------------------
# Pulse response and its measures
# ----------------------------------------------------------------------------
def trapezoid(t, start, amplitude, ui=UI, rise=channel.RISE):
    knots = start + np.array([0, rise, ui, ui + rise])
    return np.interp(t, knots, [0, amplitude, amplitude, 0])


def test_fft_pulse_of_half_gain_delay():
    dt, points, flight = 1e-12, 4096, 300e-12
    f = np.fft.rfftfreq(points, dt)
    s21 = 0.5 * np.exp(-2j * np.pi * f * flight)
    t, v = channel.pulse_from_transfer(f, s21, dt, amplitude=0.25)
    assert np.max(np.abs(v - trapezoid(t, flight, 0.125))) < 0.01 * 0.125
    assert np.sum(v) * dt == pytest.approx(0.125 * UI, rel=1e-6)


def test_fft_pulse_rejects_bad_transfer():
    f = np.fft.rfftfreq(1024, 1e-12)
    with pytest.raises(channel.ChannelError):
        channel.pulse_from_transfer(f, np.full(len(f), np.nan), 1e-12)
    with pytest.raises(channel.ChannelError):
        channel.pulse_from_transfer(f, np.ones(len(f)), 2e-12)


def known_pulse(h, start=1e-9, dt=1e-12, span=3e-9):
    """Triangle of height h[0] at start, then bumps of h[k] k UI later.

    The bumps are flat for 15 ps either side, so samples on them are exact.
    """
    t = np.arange(0, span, dt)
    v = h[0] * np.clip(1 - np.abs(t - start) / (0.5 * UI), 0, None)
    for k, height in enumerate(h[1:], 1):
        v += np.interp(t - start - k * UI, [-40e-12, -15e-12, 15e-12, 40e-12],
                       [0, height, height, 0])
    return t, v


def test_cursors_of_known_pulse():
    t, v = known_pulse([0.2, 0.05, -0.01, 0.0, 0.003])
    assert np.allclose(channel.cursors_of(t, v), [0.2, 0.05, -0.01, 0, 0.003])
    assert np.allclose(channel.cursors_of(t, -v),
                       [-0.2, -0.05, 0.01, 0, -0.003])


def test_cursors_need_the_whole_tail():
    t, v = known_pulse([0.2, 0.05], span=1.3e-9)
    with pytest.raises(channel.ChannelError):
        channel.cursors_of(t, v)


@pytest.mark.parametrize("early, late", [(0.03, 0.05), (0.05, 0.03)])
def test_echo_takes_larger_in_window(early, late):
    t, v = known_pulse([0.2, 0, 0, 0, 0, 0, 0])
    v += known_pulse([0, 0, early, late])[1][:len(v)]
    assert channel.echo_of(t, v) == pytest.approx(max(early, late) / 0.2,
                                                  rel=1e-3)


def test_echo_outside_window_is_ignored():
    t, v = known_pulse([0.2, 0.1, 0, 0, 0, 0.1])
    assert channel.echo_of(t, v) < 0.01


@pytest.mark.parametrize("first, second", [(0.004, 0.010), (0.010, 0.004)])
def test_pulse_error_takes_worst_after_shift(first, second):
    t, reference = known_pulse([0.2, 0.05, 0.01])
    _, late = known_pulse([0.2, 0.05, 0.01], start=1e-9 + 2e-12)
    _, bumps = known_pulse([0, 0, first, 0, 0, second], start=1e-9 + 2e-12)
    shift, error = channel.pulse_error(t, reference, t, late + bumps)
    assert shift == pytest.approx(2e-12, abs=0.3e-12)
    assert error == pytest.approx(max(first, second) / 0.2, rel=0.05)


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0, 1e-12, 2e-12], [0, np.nan, 0]),
    ([0, 1e-12, 2e-12], [0, 1, 0, 0]),
    ([0, 2e-12, 1e-12], [0, 1, 0]),
    ([0, 1e-12, 2e-12], [0, 0, 0]),
])
def test_garbled_waveform_fails(t, v):
    with pytest.raises(channel.ChannelError):
        channel.cursors_of(t, v)


def test_pop_echo_in_model():
    t, v = channel.pulse_response("pop")
    assert channel.echo_of(t, v) >= channel.ECHO_MIN


def test_pop_weight_below_board():
    assert channel.cursors("pop")[1] < channel.cursors("board")[1]


# ----------------------------------------------------------------------------
# Fitted SPICE against the FFT of S21
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    runs = {}
    for name in ("board", "pop"):
        workdir = tmp_path_factory.mktemp(name)
        runs[name] = channel.spice_pulse(name, BUILT / (name + ".sp"), workdir)
    return runs


@pytest.mark.parametrize("name", ["board", "pop"])
def test_spice_pulse_matches_fft(simulated, name):
    t_sim, v_sim, _ = simulated[name]
    t_ref, v_ref = channel.pulse_response(name)
    shift, error = channel.pulse_error(t_ref, v_ref, t_sim, v_sim)
    assert abs(shift) <= channel.SHIFT_TOLERANCE
    assert error <= channel.PULSE_TOLERANCE


@pytest.mark.parametrize("name", ["board", "pop"])
def test_spice_loss_at_nyquist(simulated, name):
    error = simulated[name][2]["loss"] - channel.LOSS_TARGET_DB[name]
    assert abs(error) <= channel.LOSS_TOLERANCE_DB


def test_spice_pop_echo(simulated):
    t, v, _ = simulated["pop"]
    assert channel.echo_of(t, v) >= channel.ECHO_MIN


# ----------------------------------------------------------------------------
# Missing and garbled models
# ----------------------------------------------------------------------------
def garble(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


GARBLES = [
    lambda text: text[:len(text) // 2],
    lambda text: garble(text, "R1 s1 0 40", "R1 s1 0 forty"),
    lambda text: garble(text, "z0=40", "z0=4O"),
    lambda text: garble(text, ".subckt board_channel dram ap",
                        ".subckt board_channel dram"),
    lambda text: garble(text, "X1 dram fit1 board_line1",
                        "X1 dram fit1 board_line9"),
    lambda text: garble(text, "V1 p1 s1 0", "V1 p1 s1"),
]


def test_missing_model_fails(tmp_path):
    with pytest.raises(channel.ChannelError):
        channel.check_subcircuit(tmp_path / "board.sp", "board")
    with pytest.raises(channel.ChannelError):
        channel.spice_pulse("board", tmp_path / "board.sp", tmp_path)


@pytest.mark.parametrize("index", range(len(GARBLES)))
def test_garbled_model_fails(tmp_path, index):
    path = tmp_path / "board.sp"
    path.write_text(GARBLES[index]((BUILT / "board.sp").read_text()))
    with pytest.raises(channel.ChannelError):
        channel.check_subcircuit(path, "board")


def test_built_models_are_whole():
    for name in ("board", "pop"):
        channel.check_subcircuit(BUILT / (name + ".sp"), name)


def test_garbled_pulse_data_fails(tmp_path):
    data = tmp_path / "board_pulse.txt"
    data.write_text("time v(ap)\n0 0\n1e-12\n")
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.read_wrdata(data)


# ----------------------------------------------------------------------------
# steady toggle
# ----------------------------------------------------------------------------
PERIOD = 2 * channel.UI


def toggle(mean, terms, t):
    return mean + sum(a * np.sin(2 * np.pi * f * t + np.radians(p)) for f, a, p in terms)


def test_toggle_of_an_ideal_channel_is_the_source_square_wave():
    mean, terms = channel.toggle_harmonics("board", PERIOD, 3, transfer_of=lambda f: np.ones(len(f)))
    assert mean == pytest.approx(channel.SWING / 2)
    fundamental = 2 * channel.SWING / np.pi * np.sinc(channel.RISE / PERIOD)
    assert [a for _, a, _ in terms] == pytest.approx(
        [fundamental / n * np.sinc(n * channel.RISE / PERIOD) / np.sinc(channel.RISE / PERIOD)
         for n in (1, 3, 5)])
    assert [f for f, _, _ in terms] == pytest.approx([1 / PERIOD, 3 / PERIOD, 5 / PERIOD])


def test_toggle_starts_at_its_minimum_and_rises():
    mean, terms = channel.toggle_harmonics("board", PERIOD, 4)
    t = np.linspace(0, PERIOD, 2001)
    wave = toggle(mean, terms, t)
    assert wave[0] == pytest.approx(wave.min(), abs=1e-4)
    assert wave[500] > mean > wave[0]
    # the board's loss leaves about half the swing at 4.8 GHz
    assert 0.3 * channel.SWING < wave.max() - wave.min() < 0.7 * channel.SWING


@pytest.mark.parametrize("period, count", [(0.0, 3), (PERIOD, 0), (PERIOD, 1.5)])
def test_toggle_rejects_bad_input(period, count):
    with pytest.raises(channel.ChannelError):
        channel.toggle_harmonics("board", period, count)


def test_toggle_rejects_a_garbled_transfer():
    with pytest.raises(channel.ChannelError):
        channel.toggle_harmonics("board", PERIOD, 2, transfer_of=lambda f: np.full(len(f), np.nan))
