# ----------------------------------------------------------------------------
# prbs.py: PRBS7 sequence and the read burst
# ----------------------------------------------------------------------------

import numpy

PERIOD = 127
BURST_BITS = 128
FILL_BIT = 0


def prbs7(count, seed=0x7F):
    """count bits of PRBS7 (x^7 + x^6 + 1, Fibonacci form).

    The seed is the 7-bit register and its bits come out first, MSB first.
    """
    if isinstance(count, bool) or not isinstance(count, (int, numpy.integer)):
        raise ValueError("count must be an integer, got %r" % (count,))
    if count < 0:
        raise ValueError("count must not be negative, got %d" % count)
    if isinstance(seed, bool) or not isinstance(seed, (int, numpy.integer)):
        raise ValueError("seed must be an integer, got %r" % (seed,))
    if not 0 < seed <= 0x7F:
        raise ValueError("seed must be a non-zero 7-bit value, got %#x" % seed)

    state = int(seed)
    bits = numpy.empty(count, dtype=numpy.int8)
    for n in range(count):
        bits[n] = (state >> 6) & 1
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits


def read_burst(seed=0x7F):
    """One read burst: a PRBS7 period and the fill bit, 128 bits."""
    return numpy.append(prbs7(PERIOD, seed), numpy.int8(FILL_BIT)).astype(numpy.int8)
