# ----------------------------------------------------------------------------
# offset.py: trip points, mismatch statistics and duty-cycle error
# ----------------------------------------------------------------------------

import math

import numpy

from samphire.measure.bits import check_number


# ----------------------------------------------------------------------------
# Trip point
# ----------------------------------------------------------------------------
def binary(decisions, name):
    """Decisions as 0 or 1, raising on anything else."""
    decided = []
    for decision in decisions:
        value = check_number(decision, name)
        if value not in (0.0, 1.0):
            raise ValueError("%s must be 0 or 1, got %r" % (name, decision))
        decided.append(int(value))
    return decided


def trip_point(levels, decisions):
    """Input level at which a comparator's decision flips, with its bracket.

    levels and decisions are the tested inputs in any order and the
    decision at each (1 when the input read as high, else 0). The trip point
    is the middle of the highest level that gave 0 and the lowest that gave
    1. Returns (trip, width) with width the bracket between them. Raises on
    a missing, garbled or unequal input, on a range that gave only one
    decision, and on a 1 at or below a 0, which no single trip point explains.
    """
    if levels is None or decisions is None:
        raise ValueError("missing levels or decisions")
    levels = [check_number(level, "level") for level in levels]
    decided = binary(decisions, "decision")
    if len(levels) != len(decided):
        raise ValueError("%d levels for %d decisions" % (len(levels), len(decided)))
    lows = [level for level, decision in zip(levels, decided) if decision == 0]
    highs = [level for level, decision in zip(levels, decided) if decision == 1]
    if not lows:
        raise ValueError("no level decided 0: trip point below %g" % min(levels or [0]))
    if not highs:
        raise ValueError("no level decided 1: trip point above %g" % max(levels))
    below, above = max(lows), min(highs)
    if above <= below:
        raise ValueError("a 1 at %g lies at or below a 0 at %g" % (above, below))
    return (below + above) / 2, above - below


class OutsideSpan(ValueError):
    """A search whose reads all had one sign and came no nearer zero than
    its tolerance."""


def secant_trip(levels, values, decisions, slope, tolerance, band):
    """Input level at which a comparator's analog differential crosses zero,
    from the points of a search.

    levels, values and decisions are the tested inputs, the differential
    read at each (rising with the input) and the decision latched after it
    (1 when the input read as high, else 0), in any order. The trip is the
    point whose value lies nearest zero, moved by value / slope, and that
    last correction must lie within tolerance. Within band of each other two
    points may disagree, because the slicer keeps a trace of its previous
    decision. Beyond band the values must rise with the level, and a point
    whose value lies beyond slope * band from zero must have decided by its
    sign. Returns (trip, correction). Raises on a missing, garbled or
    unequal input, on a fall or a wrong decision beyond band, OutsideSpan
    when the values have one sign and the correction exceeds tolerance, and
    otherwise when it does.
    """
    if levels is None or values is None or decisions is None:
        raise ValueError("missing levels, values or decisions")
    levels = [check_number(level, "level") for level in levels]
    values = [check_number(value, "value") for value in values]
    decided = binary(decisions, "decision")
    if not len(levels) == len(values) == len(decided):
        raise ValueError("%d levels, %d values and %d decisions"
                         % (len(levels), len(values), len(decided)))
    slope = check_number(slope, "slope")
    tolerance = check_number(tolerance, "tolerance")
    band = check_number(band, "band")
    if slope <= 0 or tolerance <= 0 or band < 0:
        raise ValueError("slope and tolerance must be positive and band not negative")
    if not levels:
        raise ValueError("no points")

    # monotonic beyond the band, and decided by the sign there
    points = sorted(zip(levels, values, decided))
    for k, (low, low_value, _) in enumerate(points):
        for high, high_value, _ in points[k + 1:]:
            if high - low > band and high_value < low_value:
                raise ValueError("the value falls from %g at %g to %g at %g"
                                 % (low_value, low, high_value, high))
    for level, value, decision in points:
        if abs(value) > slope * band and decision != int(value > 0):
            raise ValueError("the decision at %g contradicts a value of %g" % (level, value))

    level, value, _ = min(points, key=lambda point: abs(point[1]))
    correction = value / slope
    if abs(correction) > tolerance:
        if min(values) > 0 or max(values) < 0:
            raise OutsideSpan("every value has one sign: no zero within %g to %g"
                              % (points[0][0], points[-1][0]))
        raise ValueError("not converged: the point nearest zero is %g from the trip"
                         % abs(correction))
    return level - correction, abs(correction)


def memory_free(values, previous, shift):
    """Differentials with the trace of the previous decision taken out.

    A slicer that reads shift higher after a 0 than after a 1 at the same
    input gives value - shift after a 0 and value + shift after a 1.
    previous holds each read's previous decision (0 or 1). Raises on a
    missing, garbled or unequal input.
    """
    if values is None or previous is None:
        raise ValueError("missing values or previous decisions")
    values = [check_number(value, "value") for value in values]
    shift = check_number(shift, "shift")
    signs = [1 - 2 * decision for decision in binary(previous, "previous decision")]
    if len(values) != len(signs):
        raise ValueError("%d values for %d previous decisions" % (len(values), len(signs)))
    return [value - sign * shift for value, sign in zip(values, signs)]


def waveform(times, values):
    """Sample times and values as arrays. Raises on a missing, garbled or
    unequal input, or times that do not increase."""
    if times is None or values is None:
        raise ValueError("missing waveform")
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise ValueError("times and values differ or are too short")
    if not (numpy.all(numpy.isfinite(times)) and numpy.all(numpy.isfinite(values))):
        raise ValueError("waveform holds a non-finite value")
    if numpy.any(numpy.diff(times) <= 0):
        raise ValueError("times are not increasing")
    return times, values


def level_time(times, values, level):
    """First time at which a rising waveform reaches level.

    The crossing is interpolated on the logarithm where both samples around
    it are positive, which is exact for a regenerating latch's exponential
    growth, and linearly otherwise. Raises on a missing, garbled or unequal
    input, a level that is not positive, or a waveform that never reaches it.
    """
    times, values = waveform(times, values)
    level = check_number(level, "level")
    if level <= 0:
        raise ValueError("level must be positive, got %g" % level)
    above = numpy.flatnonzero(values >= level)
    if above.size == 0 or above[0] == 0:
        raise ValueError("the waveform does not rise through %g" % level)
    k = above[0]
    before, after = values[k - 1], values[k]
    if before > 0:
        share = math.log(level / before) / math.log(after / before)
    else:
        share = (level - before) / (after - before)
    return float(times[k - 1] + share * (times[k] - times[k - 1]))


def log_scale(slope, offset, response):
    """Scale B of a response B asinh(slope x / B), which grows linearly with
    a small input x and logarithmically with a large one, from its value at
    one offset x. A response that has not compressed returns infinity.
    Raises on a missing or garbled value, or a response that is not
    positive."""
    slope = check_number(slope, "slope")
    offset = check_number(offset, "offset")
    response = check_number(response, "response")
    if slope <= 0 or offset <= 0 or response <= 0:
        raise ValueError("slope, offset and response must be positive")
    linear = slope * offset
    if response >= linear:
        return math.inf
    low, high = response / 64, response
    while low * math.asinh(linear / low) > response:
        low /= 2
    while high * math.asinh(linear / high) < response:
        high *= 2
    for _ in range(60):
        middle = (low + high) / 2
        if middle * math.asinh(linear / middle) < response:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def growing_value(times, values, time):
    """A sampled waveform's value at time, interpolated on the logarithm of
    its magnitude where both samples around it have one sign, which is exact
    for a regenerating latch's exponential growth, and linearly otherwise.
    Raises on a missing, garbled or unequal input, or a time outside the
    samples."""
    times, values = waveform(times, values)
    time = check_number(time, "time")
    if not times[0] <= time <= times[-1]:
        raise ValueError("time %g lies outside %g to %g" % (time, times[0], times[-1]))
    k = min(max(int(numpy.searchsorted(times, time)), 1), times.size - 1)
    share = (time - times[k - 1]) / (times[k] - times[k - 1])
    before, after = values[k - 1], values[k]
    if before * after > 0:
        return float(math.copysign(abs(before) * (after / before) ** share, before))
    return float(before + share * (after - before))


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------
def spread(values):
    """Mean, sample sigma and |mean| + 3 sigma of at least two values."""
    if values is None:
        raise ValueError("missing values")
    values = [check_number(value, "value") for value in values]
    if len(values) < 2:
        raise ValueError("a spread needs two values, got %d" % len(values))
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"mean": mean, "sigma": sigma, "three_sigma": abs(mean) + 3 * sigma}


def worst(figures):
    """The (case, value) with the largest value of a dict of figures."""
    if not figures:
        raise ValueError("no figures")
    checked = {case: check_number(value, str(case)) for case, value in figures.items()}
    case = max(checked, key=lambda key: checked[key])
    return case, checked[case]


# ----------------------------------------------------------------------------
# Duty cycle
# ----------------------------------------------------------------------------
def duty_errors(rises_a, rises_b, ui, settled):
    """(next clk_b edge - clk_a edge - ui) for each whole clk_a period that
    starts at or after settled, in s.

    rises_a and rises_b are the rising edges that clock slicers A and B.
    Each clk_a period must hold exactly one clk_b edge. Raises on a missing
    edge or when no settled period is left.
    """
    ui = check_number(ui, "ui")
    settled = check_number(settled, "settled")
    if ui <= 0:
        raise ValueError("ui must be positive, got %g" % ui)
    if rises_a is None or rises_b is None:
        raise ValueError("missing edges")
    rises_a = numpy.asarray([check_number(t, "clk_a edge") for t in rises_a])
    rises_b = numpy.asarray([check_number(t, "clk_b edge") for t in rises_b])
    if numpy.any(numpy.diff(rises_a) <= 0) or numpy.any(numpy.diff(rises_b) <= 0):
        raise ValueError("edge times are not increasing")
    starts = rises_a[rises_a >= settled]
    errors = []
    for start, end in zip(starts[:-1], starts[1:]):
        between = rises_b[(rises_b > start) & (rises_b < end)]
        if between.size != 1:
            raise ValueError("clk_a period from %g s holds %d clk_b edges"
                             % (start, between.size))
        errors.append(between[0] - start - ui)
    if not errors:
        raise ValueError("no whole clk_a period after %g s" % settled)
    return [float(error) for error in errors]


def duty_error(rises_a, rises_b, ui, settled):
    """Mean of duty_errors over the settled periods, in s."""
    return float(numpy.mean(duty_errors(rises_a, rises_b, ui, settled)))


# ----------------------------------------------------------------------------
# Threshold
# ----------------------------------------------------------------------------
def threshold(gate, current, level):
    """Gate voltage at which a rising drain current first reaches level."""
    if gate is None or current is None:
        raise ValueError("missing sweep")
    gate = numpy.asarray(gate, dtype=float)
    current = numpy.asarray(current, dtype=float)
    level = check_number(level, "level")
    if gate.ndim != 1 or gate.shape != current.shape or gate.size < 2:
        raise ValueError("gate and current sweeps differ or are too short")
    if not (numpy.all(numpy.isfinite(gate)) and numpy.all(numpy.isfinite(current))):
        raise ValueError("sweep holds a non-finite value")
    above = numpy.flatnonzero(current >= level)
    if above.size == 0 or above[0] == 0:
        raise ValueError("current does not cross %g within the sweep" % level)
    k = above[0]
    return float(gate[k - 1] + (level - current[k - 1]) * (gate[k] - gate[k - 1])
                 / (current[k] - current[k - 1]))


def settled_value(values, tolerance, largest_ratio=0.8):
    """Final value of a geometrically settling sequence from its last three.

    With d1 and d2 the last two steps, the remaining change is d2 r / (1 - r)
    for r = d2 / d1. A last step within tolerance is taken as settled, and
    the mean of the last two values is returned, so edge noise of that size
    neither stops the bench nor is extrapolated. Raises
    when fewer than three values are given, or when the steps do not shrink
    by at least largest_ratio, so a run that is not settling fails.
    """
    if values is None:
        raise ValueError("missing values")
    values = [check_number(value, "value") for value in values]
    tolerance = check_number(tolerance, "tolerance")
    if len(values) < 3:
        raise ValueError("settling needs three values, got %d" % len(values))
    first, middle, last = values[-3:]
    step, final_step = middle - first, last - middle
    if abs(final_step) <= tolerance:
        return (middle + last) / 2
    if step == 0 or not abs(final_step / step) < largest_ratio:
        raise ValueError("steps of %g then %g do not settle" % (step, final_step))
    ratio = final_step / step
    return last + final_step * ratio / (1 - ratio)


def window_means(values, width):
    """Means of every run of width consecutive values, in order."""
    if values is None:
        raise ValueError("missing values")
    values = [check_number(value, "value") for value in values]
    if int(width) != width or width < 1:
        raise ValueError("window width must be a whole number, got %r" % (width,))
    width = int(width)
    if len(values) < width:
        raise ValueError("%d values for a window of %d" % (len(values), width))
    return [sum(values[k:k + width]) / width for k in range(len(values) - width + 1)]


# ----------------------------------------------------------------------------
# Duty-cycle trim
# ----------------------------------------------------------------------------
def linear_codes(error_0, error_64):
    """Errors at codes 32 and 96 from those at codes 0 and 64.

    Within quadrant 0 the error is R + (w/64)S, and quadrant 1 runs from
    R + S at code 64 to -R at code 128, so code 32 gives R + S/2 and code
    96 gives S/2.
    """
    error_0 = check_number(error_0, "error at code 0")
    error_64 = check_number(error_64, "error at code 64")
    return (error_0 + error_64) / 2, (error_64 - error_0) / 2


def window_centre(centre, width):
    """Centre of the passing integer codes of a window of width codes
    around centre, as the sequencer finds it from the window's edges."""
    centre = check_number(centre, "centre")
    width = check_number(width, "width")
    if width < 2:
        raise ValueError("a window of %g codes holds too few codes" % width)
    first = math.ceil(centre - width / 2)
    last = math.floor(centre + width / 2)
    return (first + last) / 2


def centre_gap(error, code_step, width, phase):
    """Slice B's found window centre less slice A's, in strobe codes, less
    the 128 codes between them, for a duty-cycle error in s.

    phase places slice A's true centre between two codes, which sets how
    the two windows' edges quantise.
    """
    error = check_number(error, "error")
    code_step = check_number(code_step, "code step")
    if code_step <= 0:
        raise ValueError("code step must be positive, got %g" % code_step)
    return window_centre(phase + error / code_step, width) - window_centre(phase, width)


def trim_loop(error, trim, code_step, nominal_step, width, phase, limit=63, rounds=8):
    """The sequencer's closed trim loop on one part.

    error is the untrimmed duty-cycle error (s, clk_b late when positive)
    and trim(k) the change that dcc_code k makes to it. The code is set from
    the centre gap at the nominal step, then both centres are measured again
    and the code corrected with the measured gain (a secant) until the gap
    is within one strobe code, the code stops moving or rounds run out.
    Returns the code, the residual error, the measurements used and whether
    the code ended at either end of its range with the gap still open.
    """
    error = check_number(error, "error")
    nominal_step = check_number(nominal_step, "nominal step")
    if nominal_step <= 0 or int(limit) != limit or limit < 1 or rounds < 1:
        raise ValueError("nominal step, limit or rounds is not usable")

    def gap(k):
        return centre_gap(error + trim(k), code_step, width, phase)

    def clamp(k):
        return max(-limit, min(limit, int(round(k))))

    code, measured = 0, 1
    found = gap(code)
    if abs(found) <= 1:
        return code, error + trim(code), measured, False
    gain = nominal_step / code_step
    following = clamp(-found / gain)
    for _ in range(rounds):
        if following == code:
            break
        followed = gap(following)
        measured += 1
        step = (followed - found) / (following - code)
        gain = step if step > 0 else gain
        code, found = following, followed
        if abs(found) <= 1:
            break
        following = clamp(code - found / gain)
    flagged = abs(code) == limit and abs(found) > 1
    return code, error + trim(code), measured, flagged
