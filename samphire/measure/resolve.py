# ----------------------------------------------------------------------------
# resolve.py: decision, tap settling and trip-point measures
# ----------------------------------------------------------------------------

import math

import numpy


def _waveform(t, v):
    """Both arrays as floats, checked for length, order and finite values."""
    if t is None or v is None:
        raise ValueError("missing waveform")
    t = numpy.asarray(t, dtype=float)
    v = numpy.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("time and value arrays differ in shape: %s, %s"
                         % (t.shape, v.shape))
    if t.size < 2:
        raise ValueError("waveform has fewer than two points")
    if not (numpy.all(numpy.isfinite(t)) and numpy.all(numpy.isfinite(v))):
        raise ValueError("waveform holds a non-finite value")
    if numpy.any(numpy.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, v


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError("%s is not a number: %r" % (name, value))
    if not math.isfinite(value):
        raise ValueError("%s is not finite" % name)
    return value


def _value_at(t, v, when):
    if when < t[0] or when > t[-1]:
        raise ValueError("%g s lies outside the waveform" % when)
    return float(numpy.interp(when, t, v))


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
def edge_time(t, v, level, rising, after):
    """Time of the first crossing of level in one direction at or after `after`."""
    t, v = _waveform(t, v)
    level = _number(level, "level")
    after = _number(after, "after")
    if rising:
        index = numpy.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        index = numpy.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    times = t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (
        v[index + 1] - v[index])
    times = times[times >= after]
    if times.size == 0:
        raise ValueError("no %s crossing of %g after %g s"
                         % ("rising" if rising else "falling", level, after))
    return float(times[0])


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------
def settle_time(t, v, start, stop, fraction=0.1, minimum_step=0.0, final=None, band=None):
    """Time after `start` from which v stays within fraction of its step.

    The step runs from v at `start` to `final`, which is v at `stop` unless
    given, and the band is taken around it. A band given in the units of v
    replaces fraction of the step. A waveform still outside the band at
    `stop` raises, and so does a step no larger than minimum_step, because
    the band would then be noise.
    """
    t, v = _waveform(t, v)
    start = _number(start, "start")
    stop = _number(stop, "stop")
    fraction = _number(fraction, "fraction")
    if not start < stop:
        raise ValueError("window start %g s is not before stop %g s" % (start, stop))
    if not 0 < fraction < 1:
        raise ValueError("fraction %g is not between 0 and 1" % fraction)
    initial = _value_at(t, v, start)
    if final is None:
        final = _value_at(t, v, stop)
    final = _number(final, "final")
    step = final - initial
    if abs(step) <= _number(minimum_step, "minimum_step"):
        raise ValueError("step of %g is too small to settle on" % step)

    if band is None:
        band = fraction * abs(step)
    elif not _number(band, "band") > 0:
        raise ValueError("band %g is not positive" % band)
    inside = (t > start) & (t < stop)
    times = numpy.concatenate(([start], t[inside], [stop]))
    values = numpy.concatenate(([initial], v[inside], [_value_at(t, v, stop)]))
    outside = numpy.nonzero(numpy.abs(values - final) > band)[0]
    last = outside[-1]
    if last == len(values) - 1:
        raise ValueError("not within %g of %g by %g s" % (band, final, stop))
    return _entry(times, values, last, final, band)


def sample_settle_time(t, v, start, edge, stop, final, band):
    """Time after `start` from which v lies within band of final for a
    sample taken at `edge`.

    Inside the band at `edge`, it is where the stretch inside the band that
    reaches `edge` begins. Outside it, it is the first entry into the band
    after `edge` and before `stop`. A waveform that enters neither way
    raises.
    """
    t, v = _waveform(t, v)
    start = _number(start, "start")
    edge = _number(edge, "edge")
    stop = _number(stop, "stop")
    final = _number(final, "final")
    band = _number(band, "band")
    if not start < edge < stop:
        raise ValueError("edge %g s is not inside the window %g s to %g s" % (edge, start, stop))
    if not band > 0:
        raise ValueError("band %g is not positive" % band)
    inside = (t > start) & (t < stop) & (t != edge)
    times = numpy.sort(numpy.concatenate(([start, edge, stop], t[inside])))
    for when in (start, stop):
        _value_at(t, v, when)
    values = numpy.interp(times, t, v)
    outside = numpy.abs(values - final) > band
    at_edge = int(numpy.searchsorted(times, edge))

    if not outside[at_edge]:
        before = numpy.nonzero(outside[:at_edge])[0]
        if before.size == 0:
            return start
        return _entry(times, values, int(before[-1]), final, band)

    # Slicer B's kickback moves summer B's output once more a few ps after
    # the clk_b edge, so a late output counts from its first entry.
    after = numpy.nonzero(~outside[at_edge:])[0]
    if after.size == 0:
        raise ValueError("not within %g of %g by %g s" % (band, final, stop))
    return _entry(times, values, at_edge + int(after[0]) - 1, final, band)


def _entry(times, values, last, final, band):
    """Where v crosses into the band between point `last` (outside) and the
    next (inside), by linear interpolation."""
    a, b = values[last] - final, values[last + 1] - final
    edge = band if a > 0 else -band
    return float(times[last] + (edge - a) * (times[last + 1] - times[last]) / (b - a))


# ----------------------------------------------------------------------------
# Trip point and gain
# ----------------------------------------------------------------------------
def trip_point(x, y):
    """Input at which y crosses zero once, with the slope dy/dx there."""
    x, y = _waveform(x, y)
    change = numpy.nonzero(((y[:-1] < 0) & (y[1:] >= 0)) |
                           ((y[:-1] > 0) & (y[1:] <= 0)))[0]
    if change.size == 0:
        raise ValueError("no zero crossing in %g to %g" % (x[0], x[-1]))
    if change.size > 1:
        raise ValueError("%d zero crossings" % change.size)
    k = int(change[0])
    slope = (y[k + 1] - y[k]) / (x[k + 1] - x[k])
    return float(x[k] - y[k] / slope), float(slope)


def gain_ratio(gain_lo, gain_hi):
    """Larger over smaller gain of the two previous-bit states."""
    gain_lo = _number(gain_lo, "gain_lo")
    gain_hi = _number(gain_hi, "gain_hi")
    if gain_lo == 0 or gain_hi == 0 or (gain_lo > 0) != (gain_hi > 0):
        raise ValueError("gains %g and %g are zero or of opposite sign" % (gain_lo, gain_hi))
    return max(abs(gain_lo), abs(gain_hi)) / min(abs(gain_lo), abs(gain_hi))


# ----------------------------------------------------------------------------
# Supply and energy
# ----------------------------------------------------------------------------
def average(t, v, start, stop):
    """Time average of v from start to stop, by the trapezoid rule."""
    t, v = _waveform(t, v)
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if not start < stop:
        raise ValueError("window start %g s is not before stop %g s" % (start, stop))
    inside = (t > start) & (t < stop)
    times = numpy.concatenate(([start], t[inside], [stop]))
    values = numpy.concatenate(([_value_at(t, v, start)], v[inside], [_value_at(t, v, stop)]))
    return float(numpy.sum((values[1:] + values[:-1]) * numpy.diff(times)) / 2 / (stop - start))


def energy_per_bit(power, bit_rate):
    """Energy per bit in J of a power in W at a bit rate in bit/s."""
    power = _number(power, "power")
    bit_rate = _number(bit_rate, "bit_rate")
    if bit_rate <= 0:
        raise ValueError("bit rate %g is not positive" % bit_rate)
    if power < 0:
        raise ValueError("negative power %g W" % power)
    return power / bit_rate


# ----------------------------------------------------------------------------
# Worst case and loop slack
# ----------------------------------------------------------------------------
def worst(figures, largest=True):
    """The worst entry of a {case: value} mapping as (case, value)."""
    if not figures:
        raise ValueError("no figures to choose from")
    checked = {case: _number(value, str(case)) for case, value in figures.items()}
    pick = max if largest else min
    case = pick(checked, key=checked.get)
    return case, checked[case]


def loop_slack(t_clock_a, t_clock_b, t_settled_b, aperture):
    """Time left at slicer B's edge after summer B settles and its aperture."""
    t_clock_a = _number(t_clock_a, "t_clock_a")
    t_clock_b = _number(t_clock_b, "t_clock_b")
    t_settled_b = _number(t_settled_b, "t_settled_b")
    aperture = _number(aperture, "aperture")
    if t_clock_b <= t_clock_a:
        raise ValueError("clk_b edge at %g s is not after clk_a edge at %g s"
                         % (t_clock_b, t_clock_a))
    if t_settled_b < t_clock_a:
        raise ValueError("summer B settled before the clk_a edge")
    if aperture < 0:
        raise ValueError("negative aperture")
    return t_clock_b - t_settled_b - aperture
