# ----------------------------------------------------------------------------
# test_measure_bits.py: PRBS7, logic sampling, word assembly and compare
# ----------------------------------------------------------------------------

import numpy
import pytest

from samphire.measure.bits import align, assemble, compare, sample_logic, sample_words
from samphire.measure.prbs import prbs7, read_burst

VDD = 0.7
WORD = 1 / 1.2e9
EDGE = 20e-12


# ----------------------------------------------------------------------------
# PRBS7
# ----------------------------------------------------------------------------
def test_prbs7_first_bits():
    expected = [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 0, 0]
    assert prbs7(16).tolist() == expected


def test_prbs7_period():
    bits = prbs7(3 * 127)
    assert numpy.array_equal(bits[:127], bits[127:254])
    assert numpy.array_equal(bits[:127], bits[254:])
    assert int(bits[:127].sum()) == 64


def test_prbs7_visits_every_state_once():
    bits = prbs7(127 + 6)
    states = [int("".join(map(str, bits[n:n + 7])), 2) for n in range(127)]
    assert sorted(states) == list(range(1, 128))


def test_prbs7_seed_comes_out_first():
    assert prbs7(7, seed=0b1010000).tolist() == [1, 0, 1, 0, 0, 0, 0]
    shifted = prbs7(127, seed=0b1010000)
    reference = prbs7(254)
    assert any(numpy.array_equal(shifted, reference[n:n + 127]) for n in range(127))


@pytest.mark.parametrize("count, seed", [(-1, 0x7F), (8, 0), (8, 0x80), (8.5, 0x7F), (None, 0x7F)])
def test_prbs7_rejects_bad_arguments(count, seed):
    with pytest.raises(ValueError):
        prbs7(count, seed)


def test_read_burst():
    burst = read_burst()
    assert burst.size == 128
    assert numpy.array_equal(burst[:127], prbs7(127))
    assert burst[127] == 0


# ----------------------------------------------------------------------------
# Logic waveforms
# ----------------------------------------------------------------------------
def logic_waveform(bits, period, start=0.0):
    """Piecewise-linear CMOS levels, one bit a period, 20 ps edges."""
    times, levels = [start], [bits[0] * VDD]
    for n in range(1, len(bits)):
        boundary = start + n * period
        times += [boundary - EDGE / 2, boundary + EDGE / 2]
        levels += [bits[n - 1] * VDD, bits[n] * VDD]
    times.append(start + len(bits) * period)
    levels.append(bits[-1] * VDD)
    return numpy.array(times), numpy.array(levels, dtype=float)


def test_sample_logic_threshold_and_edges():
    t, v = logic_waveform([0, 1, 1, 0], 100e-12)
    instants = [50e-12, 150e-12, 250e-12, 350e-12, 93e-12, 107e-12, 293e-12, 307e-12]
    assert sample_logic(t, v, instants, VDD).tolist() == [0, 1, 1, 0, 0, 1, 1, 0]


def test_sample_logic_uses_half_vdd():
    t = numpy.array([0.0, 1e-9])
    assert sample_logic(t, [0.29 * VDD] * 2, [0.5e-9], VDD).tolist() == [0]
    assert sample_logic(t, [0.71 * VDD] * 2, [0.5e-9], VDD).tolist() == [1]
    with pytest.raises(ValueError):
        sample_logic(t, [0.29 * VDD] * 2, [0.5e-9], 0.5 * VDD)


@pytest.mark.parametrize("case", ["mid_edge", "outside", "nan", "backwards", "shape",
                                  "no_instants", "missing"])
def test_sample_logic_rejects_garbled_input(case):
    t, v = logic_waveform([0, 1, 0], 100e-12)
    instants = [50e-12]
    if case == "mid_edge":
        instants = [100e-12]
    elif case == "outside":
        instants = [301e-12]
    elif case == "nan":
        v[2] = numpy.nan
    elif case == "backwards":
        t[2], t[3] = t[3], t[2]
    elif case == "shape":
        v = v[:-1]
    elif case == "no_instants":
        instants = []
    elif case == "missing":
        v = None
    with pytest.raises(ValueError):
        sample_logic(t, v, instants, VDD)


# ----------------------------------------------------------------------------
# Word assembly
# ----------------------------------------------------------------------------
def received_words(stream, order=range(8)):
    """Eight rx_word waveforms carrying stream, one word a period."""
    words = numpy.asarray(stream).reshape(-1, 8)
    waveforms = []
    for k in order:
        t, v = logic_waveform(words[:, k], WORD)
        waveforms.append(v)
    instants = (numpy.arange(words.shape[0]) + 0.5) * WORD
    return t, waveforms, instants


def test_words_assemble_to_the_burst():
    burst = read_burst()
    stream = numpy.concatenate([[1, 0, 1], burst, [0, 1, 1, 0, 1]])
    t, waveforms, instants = received_words(stream)
    words = sample_words(t, waveforms, instants, VDD)
    assert words.shape == (17, 8)
    received = assemble(words, rotation=3)
    assert compare(burst, received, 0) == (0, 128)
    assert compare(burst, assemble(words, rotation=2), 0)[0] > 20


def test_swapped_word_order_gives_errors():
    burst = read_burst()
    t, waveforms, instants = received_words(burst, order=reversed(range(8)))
    received = assemble(sample_words(t, waveforms, instants, VDD), rotation=0)
    assert compare(burst, received, 0)[0] > 20


@pytest.mark.parametrize("words, rotation", [(numpy.zeros((4, 7)), 0), (numpy.zeros(32), 0),
                                             (numpy.full((4, 8), 2), 0), (numpy.zeros((4, 8)), -1),
                                             (numpy.zeros((4, 8)), 32), (numpy.zeros((0, 8)), 0),
                                             (None, 0)])
def test_assemble_rejects_garbled_input(words, rotation):
    with pytest.raises(ValueError):
        assemble(words, rotation)


def test_sample_words_needs_eight_outputs():
    t, waveforms, instants = received_words(read_burst())
    with pytest.raises(ValueError):
        sample_words(t, waveforms[:7], instants, VDD)


# ----------------------------------------------------------------------------
# Compare
# ----------------------------------------------------------------------------
def test_compare_counts_each_flipped_bit():
    burst = read_burst()
    received = burst.copy()
    received[[5, 77]] ^= 1
    assert compare(burst, received) == (2, 128)


def test_short_stream_counts_missing_bits():
    burst = read_burst()
    assert compare(burst, burst[:120]) == (8, 128)
    assert compare(burst, burst[:0]) == (128, 128)
    assert compare(burst, numpy.append(burst, [1, 1, 1])) == (0, 128)


def test_compare_with_fixed_offset():
    burst = read_burst()
    received = numpy.concatenate([[0, 1], burst])
    assert compare(burst, received, 2) == (0, 128)
    assert compare(burst, received, 2 + 1)[0] > 20
    assert compare(burst, received, 0)[0] > 20


def test_align_searches_once_over_the_burst():
    burst = read_burst()
    received = numpy.concatenate([[1, 1, 0, 1, 0], burst, [0, 0]])
    received[40] ^= 1
    offset = align(burst, received, 7)
    assert offset == 5
    assert compare(burst, received, offset) == (1, 128)
    assert align(burst, received, 4) != 5


def test_align_prefers_the_smallest_offset_on_a_tie():
    sent = numpy.array([1, 0, 1, 0])
    received = numpy.array([1, 0, 1, 0, 1, 0])
    assert align(sent, received, 2) == 0


@pytest.mark.parametrize("sent, received, offset", [
    ([], [1, 0], 0), ([1, 0, 2], [1, 0, 1], 0), ([1, 0], [1, 0.5], 0),
    ([1, 0], [1, 0], -1), ([1, 0], [1, 0], 1.0), (None, [1, 0], 0), ([1, 0], None, 0),
    ([[1, 0]], [1, 0], 0)])
def test_compare_rejects_garbled_input(sent, received, offset):
    with pytest.raises(ValueError):
        compare(sent, received, offset)
