# ----------------------------------------------------------------------------
# bits.py: logic sampling, word assembly and bit compare
# ----------------------------------------------------------------------------

import numpy

WORD_BITS = 8

# samples closer than this fraction of vdd to vdd/2 are mid-transition
UNDECIDED = 0.2


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------
def check_waveform(t, *waveforms):
    """Returns t and the waveforms as float arrays, or raises ValueError."""
    if t is None:
        raise ValueError("no time column")
    t = numpy.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError("time must be a 1-D array of two points or more, "
                         "got shape %s" % (t.shape,))
    if not numpy.all(numpy.isfinite(t)):
        raise ValueError("time holds NaN or infinite values")
    if numpy.any(numpy.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")

    arrays = [t]
    for index, v in enumerate(waveforms):
        if v is None:
            raise ValueError("waveform %d is missing" % index)
        v = numpy.asarray(v, dtype=float)
        if v.shape != t.shape:
            raise ValueError("waveform %d has shape %s against time %s"
                             % (index, v.shape, t.shape))
        if not numpy.all(numpy.isfinite(v)):
            raise ValueError("waveform %d holds NaN or infinite values" % index)
        arrays.append(v)
    return tuple(arrays)


def check_instants(instants, t, name="instants"):
    """A non-empty, finite 1-D array of times inside the waveform."""
    if instants is None:
        raise ValueError("no %s" % name)
    instants = numpy.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size == 0:
        raise ValueError("%s must be a non-empty 1-D array" % name)
    if not numpy.all(numpy.isfinite(instants)):
        raise ValueError("%s hold NaN or infinite values" % name)
    if instants.min() < t[0] or instants.max() > t[-1]:
        raise ValueError("%s run from %g s to %g s, outside the waveform "
                         "(%g s to %g s)" % (name, instants.min(), instants.max(),
                                             t[0], t[-1]))
    return instants


def check_bits(bits, name="bits", allow_empty=False):
    """A 1-D array of 0 and 1."""
    if bits is None:
        raise ValueError("no %s" % name)
    bits = numpy.asarray(bits)
    if bits.ndim != 1:
        raise ValueError("%s must be 1-D, got shape %s" % (name, bits.shape))
    if bits.size == 0 and not allow_empty:
        raise ValueError("%s is empty" % name)
    if bits.size and not numpy.all((bits == 0) | (bits == 1)):
        raise ValueError("%s holds values other than 0 and 1" % name)
    return bits.astype(numpy.int8)


def check_number(value, name):
    """A finite float, or ValueError for a missing or garbled value."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError("%s must be a number, got %r" % (name, value)) from None
    if not numpy.isfinite(number):
        raise ValueError("%s must be finite, got %r" % (name, value))
    return number


def check_vdd(vdd):
    vdd = check_number(vdd, "vdd")
    if vdd <= 0:
        raise ValueError("vdd must be a positive voltage, got %r" % vdd)
    return vdd


# ----------------------------------------------------------------------------
# Sampling
# ----------------------------------------------------------------------------
def sample_logic(t, v, instants, vdd):
    """Logic value of v at each instant against vdd/2.

    A sample within UNDECIDED * vdd of vdd/2 raises, because the output is
    still switching and a value read there would be a guess.
    """
    t, v = check_waveform(t, v)
    instants = check_instants(instants, t)
    vdd = check_vdd(vdd)

    level = numpy.interp(instants, t, v)
    undecided = numpy.abs(level - vdd / 2) < UNDECIDED * vdd
    if numpy.any(undecided):
        first = int(numpy.argmax(undecided))
        raise ValueError("%d samples are mid-transition, first at %g s (%g V)"
                         % (int(undecided.sum()), instants[first], level[first]))
    return (level > vdd / 2).astype(numpy.int8)


def sample_words(t, word_waveforms, instants, vdd):
    """rx_word bits at each word instant, shape (words, 8), bit 0 first."""
    if word_waveforms is None or len(word_waveforms) != WORD_BITS:
        raise ValueError("need exactly %d rx_word waveforms" % WORD_BITS)
    columns = [sample_logic(t, v, instants, vdd) for v in word_waveforms]
    return numpy.stack(columns, axis=1)


# ----------------------------------------------------------------------------
# Word assembly
# ----------------------------------------------------------------------------
def assemble(words, rotation):
    """Serial stream from rx_word samples.

    Bit k of word w is stream bit 8*w + k before the rotation. The rotation
    is the number of received bits that come before burst bit 0 and is
    dropped from the front.
    """
    if words is None:
        raise ValueError("no words")
    words = numpy.asarray(words)
    if words.ndim != 2 or words.shape[1] != WORD_BITS or words.shape[0] == 0:
        raise ValueError("words must have shape (words, %d), got %s"
                         % (WORD_BITS, words.shape))
    flat = check_bits(words.reshape(-1), "words")
    if isinstance(rotation, bool) or not isinstance(rotation, (int, numpy.integer)):
        raise ValueError("rotation must be an integer, got %r" % (rotation,))
    if not 0 <= rotation < flat.size:
        raise ValueError("rotation %d is outside 0 to %d" % (rotation, flat.size - 1))
    return flat[rotation:]


# ----------------------------------------------------------------------------
# Compare
# ----------------------------------------------------------------------------
def compare(sent, received, offset=0):
    """(errors, bits_compared) with received[n + offset] against sent[n].

    Every sent bit is compared. Sent bits that fall past the end of the
    received stream count as errors, and received bits past the end of the
    burst are ignored.
    """
    sent = check_bits(sent, "sent")
    received = check_bits(received, "received", allow_empty=True)
    if isinstance(offset, bool) or not isinstance(offset, (int, numpy.integer)):
        raise ValueError("offset must be an integer, got %r" % (offset,))
    if offset < 0:
        raise ValueError("offset must not be negative, got %d" % offset)

    present = received[offset:offset + sent.size]
    mismatches = int(numpy.count_nonzero(present != sent[:present.size]))
    missing = sent.size - present.size
    return mismatches + missing, int(sent.size)


def align(sent, received, max_offset):
    """The offset from 0 to max_offset with the fewest errors over the burst.

    Ties go to the smallest offset. The caller reports the offset and uses
    it for one compare.
    """
    if isinstance(max_offset, bool) or not isinstance(max_offset, (int, numpy.integer)):
        raise ValueError("max_offset must be an integer, got %r" % (max_offset,))
    if max_offset < 0:
        raise ValueError("max_offset must not be negative, got %d" % max_offset)

    errors = [compare(sent, received, offset)[0] for offset in range(max_offset + 1)]
    return int(numpy.argmin(errors))
