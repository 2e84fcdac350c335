# ----------------------------------------------------------------------------
# eye.py: eye width folded on the sampling slicer's clock
# ----------------------------------------------------------------------------

import math

import numpy

from samphire.measure.bits import check_bits, check_instants, check_number, check_waveform

RESOLUTION = 0.1e-12
MAX_STEPS = 100000
REFINE_STEPS = 30


def _inputs(t, v, sample_times, bits, high, low, ui, resolution, span):
    """Checked arrays, per-sample levels and the step count of a fold
    over -span to +span."""
    t, v = check_waveform(t, v)
    bits = check_bits(bits)
    ui = check_number(ui, "ui")
    resolution = check_number(resolution, "resolution")
    if ui <= 0:
        raise ValueError("ui must be a positive time, got %r" % ui)
    if not 0 < resolution <= RESOLUTION:
        raise ValueError("resolution must be positive and at most %g s" % RESOLUTION)
    span = ui / 2 if span is None else check_number(span, "span")
    if not 0 < span <= ui:
        raise ValueError("span must be positive and at most one ui, got %r" % span)
    steps = math.ceil(span / resolution)
    if steps > MAX_STEPS:
        raise ValueError("ui of %g over a resolution of %g s is too many steps; "
                         "times must be in seconds" % (ui, resolution))

    sample_times = check_instants(sample_times, t, "sample_times")
    if sample_times.size != bits.size:
        raise ValueError("%d sample times for %d bits" % (sample_times.size, bits.size))
    if bits.min() == bits.max():
        raise ValueError("bits hold only %ds, so the eye has no boundary" % bits[0])
    check_instants(sample_times - span, t, "fold window")
    check_instants(sample_times + span, t, "fold window")

    levels = []
    for name, value in (("high", high), ("low", low)):
        if value is None:
            raise ValueError("no %s level" % name)
        value = numpy.asarray(value, dtype=float)
        if value.ndim == 0:
            value = numpy.full(bits.size, float(value))
        if value.shape != bits.shape:
            raise ValueError("%s levels of shape %s for %d bits" % (name, value.shape, bits.size))
        if not numpy.all(numpy.isfinite(value)):
            raise ValueError("%s levels hold NaN or infinite values" % name)
        levels.append(value)
    high, low = levels
    if numpy.any(high < low):
        raise ValueError("a high level lies below its low level")
    return t, v, sample_times, bits, high, low, span, steps


def _opening(t, v, sample_times, bits, high, low):
    """open_at(offsets): True where every 1 is at or above its high level
    and every 0 at or below its low level."""
    ones = bits == 1

    def open_at(offsets):
        level = numpy.interp(sample_times[:, None] + offsets[None, :], t, v)
        clear = numpy.where(ones[:, None], level >= high[:, None], level <= low[:, None])
        return numpy.all(clear, axis=0)
    return open_at


def _bisect(open_at, inside, outside):
    for _ in range(REFINE_STEPS):
        middle = 0.5 * (inside + outside)
        if open_at(numpy.array([middle]))[0]:
            inside = middle
        else:
            outside = middle
    return inside


def eye_window(t, v, sample_times, bits, high, low, ui, resolution=RESOLUTION, span=None):
    """Open window around the sampling instants, as (left, right) offsets.

    An offset tau is open when every 1 has v(t_k + tau) >= high_k and every
    0 has v(t_k + tau) <= low_k. high and low are volts, one value for all
    bits or one per bit. The result is the open interval in [-span, +span]
    (ui/2 unless given) that contains tau = 0, in seconds, or None when
    tau = 0 is closed.
    """
    t, v, sample_times, bits, high, low, span, steps = _inputs(
        t, v, sample_times, bits, high, low, ui, resolution, span)
    open_at = _opening(t, v, sample_times, bits, high, low)
    if not open_at(numpy.zeros(1))[0]:
        return None

    # edge on each side of tau = 0
    edges = []
    for sign in (-1.0, 1.0):
        offsets = sign * numpy.linspace(0.0, span, steps + 1)
        closed = ~open_at(offsets)
        if not closed.any():
            edges.append(offsets[-1])
            continue
        first = int(numpy.argmax(closed))
        edges.append(_bisect(open_at, offsets[first - 1], offsets[first]))
    return float(edges[0]), float(edges[1])


def widest_window(t, v, sample_times, bits, high, low, ui, resolution=RESOLUTION, span=None):
    """The widest open interval anywhere in [-span, +span] (ui/2 unless
    given), as (left, right) offsets in seconds, or None when no offset is
    open. Ties go to the earlier interval."""
    t, v, sample_times, bits, high, low, span, steps = _inputs(
        t, v, sample_times, bits, high, low, ui, resolution, span)
    open_at = _opening(t, v, sample_times, bits, high, low)
    offsets = numpy.linspace(-span, span, 2 * steps + 1)
    state = open_at(offsets)
    if not state.any():
        return None
    padded = numpy.concatenate([[False], state, [False]]).astype(int)
    starts = numpy.nonzero(numpy.diff(padded) == 1)[0]
    stops = numpy.nonzero(numpy.diff(padded) == -1)[0] - 1
    best = int(numpy.argmax(stops - starts))
    first, last = starts[best], stops[best]
    left = offsets[0] if first == 0 else _bisect(open_at, offsets[first], offsets[first - 1])
    right = offsets[-1] if last == offsets.size - 1 else \
        _bisect(open_at, offsets[last], offsets[last + 1])
    return float(left), float(right)


def eye_width(t, v, sample_times, bits, threshold, ui, resolution=RESOLUTION):
    """Width in UI of the open window around each bit's sampling instant.

    An offset tau is open when every 1 has v(t_k + tau) >= +threshold and
    every 0 has v(t_k + tau) <= -threshold. The result is the open interval
    in [-ui/2, +ui/2] that contains tau = 0, and 0 when tau = 0 is closed.
    Times are in seconds, v and threshold in volts.
    """
    threshold = check_number(threshold, "threshold")
    if threshold < 0:
        raise ValueError("threshold must be zero or positive, got %r" % threshold)
    window = eye_window(t, v, sample_times, bits, threshold, -threshold, ui, resolution)
    if window is None:
        return 0.0
    return float((window[1] - window[0]) / check_number(ui, "ui"))


def eye_levels(t, v, sample_times, bits):
    """Lowest 1 and highest 0 at the sampling instants, in volts."""
    t, v = check_waveform(t, v)
    bits = check_bits(bits)
    sample_times = check_instants(sample_times, t, "sample_times")
    if sample_times.size != bits.size:
        raise ValueError("%d sample times for %d bits" % (sample_times.size, bits.size))
    if bits.min() == bits.max():
        raise ValueError("bits hold only %ds, so the eye has no boundary" % bits[0])
    level = numpy.interp(sample_times, t, v)
    return float(level[bits == 1].min()), float(level[bits == 0].max())


def eye_width_two_slices(t, slice_a, slice_b, threshold, ui, resolution=RESOLUTION):
    """The smaller eye width of two slices, each (sample_times, bits, v)."""
    widths = []
    for name, part in (("slice_a", slice_a), ("slice_b", slice_b)):
        if part is None or len(part) != 3:
            raise ValueError("%s must be (sample_times, bits, v)" % name)
        sample_times, bits, v = part
        widths.append(eye_width(t, v, sample_times, bits, threshold, ui, resolution))
    return min(widths)
