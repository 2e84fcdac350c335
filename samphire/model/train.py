# ----------------------------------------------------------------------------
# train.py: burst checks, eye widths in codes and the weight rule
# ----------------------------------------------------------------------------
"""Training figures on the model, as the sequencer forms them.

A burst passes as the logic's checker passes it: synced on its first 1
within the first 32 bits, seeded from the seven bits from there, and 120
bits compared without error. The checker aligns itself on each burst, so
any word rotation is accepted. The eye width of a bit is the length of the circular run of
passing strobe codes that holds the byte's strobe code, and 0 when that code
fails. A weight's figure is the smallest of the three widths at Vref and
Vref +-10 codes, with their sum breaking ties, compared lexicographically.
"""

import functools

import numpy

from samphire.measure import prbs
from samphire.model.byte import BITS
from samphire.model.link import ModelError, bit_pattern, integer
from samphire.model.params import STROBE_CODES, TAP_CODES, VREF_CODES, VREF_STEP

VREF_SIDE = 10              # codes, 25 mV
BELOW_LIMIT = 3             # weights in a row below the best end the scan
TAP_CHUNK = 8
SEED_BITS = 7
CHECKED = 120               # bits compared after the seed, the rest of a PRBS7 period
SYNC_LIMIT = 32             # the first 1 must come within the first two 16-bit chunks


# ----------------------------------------------------------------------------
# Burst check
# ----------------------------------------------------------------------------
def passing(decisions, pattern):
    """The checker's verdict on every row of decisions.

    The checker syncs on the first 1 it receives, which must come within
    the first SYNC_LIMIT bits, seeds its PRBS7 from the seven bits from
    there, and compares the next CHECKED bits with what that seed gives.
    A burst passes when the whole comparison fits the decisions and
    finds no error. The pattern must be the read burst that starts from
    seed 0x7F, as the checker's own first 1 assumes.
    """
    pattern = bit_pattern(pattern)
    if pattern.size < SEED_BITS + CHECKED or not pattern[:SEED_BITS].all():
        raise ModelError("the checker needs a PRBS7 burst that starts from seed 0x7F")
    decisions = numpy.asarray(decisions)
    span = SEED_BITS + CHECKED
    if decisions.ndim < 1 or decisions.shape[-1] < span:
        raise ModelError("decisions of shape %s cannot hold the pattern" % (decisions.shape,))
    rows = decisions.reshape(-1, decisions.shape[-1]).astype(numpy.int8)
    first = numpy.argmax(rows == 1, axis=-1)
    synced = rows[numpy.arange(rows.shape[0]), first] == 1
    fits = synced & (first < SYNC_LIMIT) & (first + span <= rows.shape[-1])
    out = numpy.zeros(rows.shape[0], bool)
    index = numpy.nonzero(fits)[0]
    if index.size:
        taken = rows[index[:, None], first[index, None] + numpy.arange(span)]
        weights = 1 << numpy.arange(SEED_BITS - 1, -1, -1)
        seeds = taken[:, :SEED_BITS] @ weights
        out[index] = (taken[:, SEED_BITS:] == expected_bits()[seeds]).all(axis=-1)
    return out.reshape(decisions.shape[:-1])


@functools.lru_cache(maxsize=1)
def expected_bits():
    """What the checker expects after each 7-bit seed, (128, CHECKED)."""
    table = numpy.zeros((1 << SEED_BITS, CHECKED), numpy.int8)
    for seed in range(1, 1 << SEED_BITS):
        table[seed] = prbs.prbs7(SEED_BITS + CHECKED, seed)[SEED_BITS:]
    return table


# ----------------------------------------------------------------------------
# Runs of codes
# ----------------------------------------------------------------------------
def run_through(passes, centre):
    """Length of the circular run of passing codes that holds centre, (...)."""
    passes = numpy.asarray(passes, bool)
    size = passes.shape[-1]
    centre = integer(int(centre), "centre", 0, size - 1)
    steps = numpy.arange(size)
    forward = numpy.cumprod(passes[..., (centre + steps) % size], axis=-1).sum(axis=-1)
    backward = numpy.cumprod(passes[..., (centre - steps) % size], axis=-1).sum(axis=-1)
    width = numpy.where(passes[..., centre], forward + backward - 1, 0)
    return numpy.minimum(width, size)


def longest_run(flags, circular=False):
    """(first, last) of the longest run of True, the lowest first on a tie;
    last may pass the end when circular. None when nothing is True."""
    flags = [bool(f) for f in flags]
    size = len(flags)
    if not any(flags):
        return None
    if all(flags):
        return 0, size - 1
    best = None
    span = 2 * size if circular else size
    start = None
    for n in range(span + 1):
        value = n < span and flags[n % size]
        if value and start is None:
            start = n
        if not value and start is not None:
            if start < size:
                length = n - start
                if best is None or length > best[1] - best[0] + 1:
                    best = (start, n - 1)
            start = None
    return best


def centre_of(run):
    first, last = run
    return (first + last) // 2


# ----------------------------------------------------------------------------
# Weight figure and rule
# ----------------------------------------------------------------------------
def figure(widths):
    """(smallest, sum) of the three widths; compared as a tuple."""
    widths = [int(w) for w in widths]
    if len(widths) != 3:
        raise ModelError("a weight's figure takes three widths, got %d" % len(widths))
    return min(widths), sum(widths)


def best_centre(figures, codes):
    """Centre of the longest contiguous run of codes reaching the best figure."""
    best = max(figures[c] for c in codes)
    run = longest_run([figures[c] == best for c in codes])
    return codes[0] + centre_of(run), best


def scan(figures):
    """The sequencer's rule: weights from 0 up, stopping after three in a row
    below the best or at 31. Returns (trained weight, codes scanned)."""
    check_figures(figures)
    best = None
    below = 0
    scanned = []
    for code in range(TAP_CODES):
        scanned.append(code)
        if best is None or figures[code] > best:
            best, below = figures[code], 0
        elif figures[code] == best:
            below = 0
        else:
            below += 1
            if below == BELOW_LIMIT:
                break
    weight, _ = best_centre(figures, scanned)
    return weight, scanned


def brute_force(figures):
    """The same figure and rule over all 32 codes."""
    check_figures(figures)
    weight, _ = best_centre(figures, list(range(TAP_CODES)))
    return weight


def check_figures(figures):
    if figures is None or len(figures) != TAP_CODES:
        raise ModelError("a figure is needed for each of the %d tap codes" % TAP_CODES)
    for code, value in enumerate(figures):
        if len(value) != 2 or any(isinstance(v, bool) or not isinstance(v, (int, numpy.integer))
                                  for v in value):
            raise ModelError("figure of code %d is not (smallest, sum): %r" % (code, value))


# ----------------------------------------------------------------------------
# Eye widths on the model
# ----------------------------------------------------------------------------
def strobe_passes(model, vref_code, tap_codes, pattern):
    """Pass of every bit at every strobe code, (8, 256) or (8, T, 256)."""
    codes = numpy.arange(STROBE_CODES)
    return passing(model.decisions(codes, vref_code, tap_codes, pattern), pattern)


def side_vrefs(vref_code):
    vref_code = integer(vref_code, "vref_code", 0, VREF_CODES - 1)
    if not VREF_SIDE <= vref_code < VREF_CODES - VREF_SIDE:
        raise ModelError("Vref code %d leaves no room for +-%d codes" % (vref_code, VREF_SIDE))
    return [vref_code - VREF_SIDE, vref_code, vref_code + VREF_SIDE]


def weight_widths(model, strobe_code, vref_code, pattern=None, taps=None):
    """Eye widths in passing strobe codes, (len(taps), 8, 3), at Vref - 10,
    Vref and Vref + 10 codes, every bit at the same tap code."""
    pattern = prbs.read_burst() if pattern is None else pattern
    taps = list(range(TAP_CODES)) if taps is None else [int(t) for t in taps]
    strobe_code = integer(strobe_code, "strobe_code", 0, STROBE_CODES - 1)
    widths = numpy.zeros((len(taps), BITS, 3), int)
    for side, vref in enumerate(side_vrefs(vref_code)):
        for first in range(0, len(taps), TAP_CHUNK):
            chunk = taps[first:first + TAP_CHUNK]
            grid = numpy.tile(numpy.array(chunk)[None, :], (BITS, 1))
            passes = strobe_passes(model, vref, grid, pattern)
            widths[first:first + len(chunk), :, side] = run_through(passes, strobe_code).T
    return widths


def figures_of(widths):
    """Figures per bit from weight_widths: a list of 8 lists of 32 tuples."""
    return [[figure(widths[c, bit]) for c in range(widths.shape[0])]
            for bit in range(widths.shape[1])]


def brute_force_byte(model, strobe_code, vref_code, pattern=None):
    """Brute-force weight of every bit and the figures behind it."""
    widths = weight_widths(model, strobe_code, vref_code, pattern)
    figures = figures_of(widths)
    return [brute_force(f) for f in figures], figures, widths
