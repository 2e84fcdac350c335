# ----------------------------------------------------------------------------
# offset.py: trip points, mismatch statistics and duty-cycle error
# ----------------------------------------------------------------------------

import math

import numpy

from samphire.measure.bits import check_number


# ----------------------------------------------------------------------------
# Trip point
# ----------------------------------------------------------------------------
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
    decided = []
    for decision in decisions:
        value = check_number(decision, "decision")
        if value not in (0.0, 1.0):
            raise ValueError("decision must be 0 or 1, got %r" % (decision,))
        decided.append(int(value))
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
