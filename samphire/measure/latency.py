# ----------------------------------------------------------------------------
# latency.py: edge times, word-ready time and read latency
# ----------------------------------------------------------------------------

import numpy

from samphire.measure.bits import (UNDECIDED, WORD_BITS, check_bits, check_number,
                                   check_vdd, check_waveform)

WORD_PERIOD = 1 / 1.2e9


def crossings(t, v, level, rising=True):
    """Interpolated times at which v crosses level in one direction."""
    t, v = check_waveform(t, v)
    level = check_number(level, "level")
    if rising:
        index = numpy.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        index = numpy.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    slope = (v[index + 1] - v[index]) / (t[index + 1] - t[index])
    return t[index] + (level - v[index]) / slope


def first_edge(t, v, level, rising=True, after=0.0):
    """Time of the first crossing of level at or after `after`, in seconds."""
    t, v = check_waveform(t, v)
    level = check_number(level, "level")
    after = check_number(after, "after")

    times = crossings(t, v, level, rising)
    times = times[times >= after]
    if times.size == 0:
        raise ValueError("no %s crossing of %g V after %g s"
                         % ("rising" if rising else "falling", level, after))
    return float(times[0])


def latency(t_first_bit_at_pad, t_word_ready):
    """Read latency in ns from the first bit at the pad to its word."""
    start = check_number(t_first_bit_at_pad, "t_first_bit_at_pad")
    ready = check_number(t_word_ready, "t_word_ready")
    if ready <= start:
        raise ValueError("word ready at %g s, not after the first bit at %g s"
                         % (ready, start))
    return (ready - start) * 1e9


def word_ready_time(t, word_waveforms, capture_edge_time, vdd,
                    window=WORD_PERIOD, expected=None):
    """Time at which the last rx_word output has crossed vdd/2 for a word.

    Crossings are taken from the capture edge to one window later, and an
    output that stays put is already valid. The last crossing counts, so a
    glitch delays the result. Every output must be settled at the end of the
    window, and must equal `expected` (bit 0 first) when that is given.
    """
    if word_waveforms is None or len(word_waveforms) != WORD_BITS:
        raise ValueError("need exactly %d rx_word waveforms" % WORD_BITS)
    arrays = check_waveform(t, *word_waveforms)
    t, outputs = arrays[0], arrays[1:]
    vdd = check_vdd(vdd)
    capture = check_number(capture_edge_time, "capture_edge_time")
    window = check_number(window, "window")
    if window <= 0:
        raise ValueError("window must be a positive time, got %r" % window)
    if capture < t[0] or capture + window > t[-1]:
        raise ValueError("capture edge %g s plus the window is outside the waveform"
                         % capture)
    end = capture + window
    if expected is not None:
        expected = check_bits(expected, "expected")
        if expected.size != WORD_BITS:
            raise ValueError("expected word must have %d bits" % WORD_BITS)

    last = []
    for bit, v in enumerate(outputs):
        times = numpy.concatenate([crossings(t, v, vdd / 2, True),
                                   crossings(t, v, vdd / 2, False)])
        times = times[(times > capture) & (times <= end)]
        if times.size:
            last.append(times.max())

        # settled level at the end of the window
        level = float(numpy.interp(end, t, v))
        if abs(level - vdd / 2) < UNDECIDED * vdd:
            raise ValueError("rx_word bit %d is mid-transition (%g V) at %g s"
                             % (bit, level, end))
        if expected is not None and int(level > vdd / 2) != expected[bit]:
            raise ValueError("rx_word bit %d settles to %d, expected %d"
                             % (bit, int(level > vdd / 2), expected[bit]))

    if not last:
        raise ValueError("no rx_word output changes within %g s of the capture "
                         "edge at %g s, so the ready time is undefined"
                         % (window, capture))
    return float(max(last))
