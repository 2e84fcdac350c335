# ----------------------------------------------------------------------------
# trim.py: duty-cycle trim table from settled clock phases
# ----------------------------------------------------------------------------

import numpy

from samphire.measure.bits import check_number

STEPS = (1, 2, 4, 8, 16, 32, 63)


def _codes(codes):
    values = numpy.asarray(codes, dtype=float)
    if values.ndim != 1 or values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise ValueError("codes must be a non-empty 1-D array of whole numbers")
    if numpy.any(values != numpy.round(values)):
        raise ValueError("codes must be whole numbers")
    return values.astype(int)


def _phases(phases, count, name):
    values = numpy.asarray(phases, dtype=float)
    if values.shape != (count,):
        raise ValueError("need one %s phase for each code" % name)
    if not numpy.all(numpy.isfinite(values)):
        raise ValueError("%s phases hold NaN or infinite values" % name)
    return values


def wrapped(delay, period):
    """delay folded into (-period/2, period/2]."""
    return period / 2 - (period / 2 - delay) % period


def trim_table(codes, phases_a, phases_b, period, steps=STEPS):
    """Delays that the trim adds at each step magnitude, from the settled
    phases of clk_a and clk_b at each dcc_code.

    Positive codes are read on clk_b and negative codes on clk_a, each
    against the first code 0. Returns (s) "p<k>" and "n<k>" for every
    magnitude k of steps, "range" (the smaller sign's delay at the largest
    magnitude), "step" (range over that magnitude), "cross" (the largest
    move of the phase that the sign does not load, with its sign) and
    "repeat" (the largest change of either phase between the first and the
    last code 0, 0 with one code 0). Raises when a code is missing.
    """
    period = check_number(period, "period")
    if period <= 0:
        raise ValueError("period must be positive, got %g" % period)
    codes = _codes(codes)
    phases_a = _phases(phases_a, codes.size, "clk_a")
    phases_b = _phases(phases_b, codes.size, "clk_b")
    steps = [int(k) for k in steps]
    if not steps or min(steps) <= 0:
        raise ValueError("step magnitudes must be positive")

    zeros = numpy.flatnonzero(codes == 0)
    if zeros.size == 0:
        raise ValueError("no code 0 to read the trim against")
    first, last = zeros[0], zeros[-1]

    def shift(phases, index):
        return float(wrapped(phases[index] - phases[first], period))

    def index(code):
        found = numpy.flatnonzero(codes == code)
        if found.size == 0:
            raise ValueError("no dcc_code %d in the run" % code)
        return found[0]

    table = {}
    for k in steps:
        table["p%d" % k] = shift(phases_b, index(k))
        table["n%d" % k] = shift(phases_a, index(-k))
    top = max(steps)
    table["range"] = min(table["p%d" % top], table["n%d" % top])
    table["step"] = table["range"] / top

    cross = [shift(phases_a, n) for n in numpy.flatnonzero(codes > 0)]
    cross += [shift(phases_b, n) for n in numpy.flatnonzero(codes < 0)]
    table["cross"] = float(max(cross, key=abs)) if cross else 0.0
    table["repeat"] = max((shift(phases, last) for phases in (phases_a, phases_b)), key=abs)
    return table
