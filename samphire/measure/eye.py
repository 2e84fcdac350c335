# ----------------------------------------------------------------------------
# eye.py: eye width folded on the sampling slicer's clock
# ----------------------------------------------------------------------------

import math

import numpy

from samphire.measure.bits import check_bits, check_instants, check_number, check_waveform

RESOLUTION = 0.1e-12
MAX_STEPS = 100000
REFINE_STEPS = 30


def eye_width(t, v, sample_times, bits, threshold, ui, resolution=RESOLUTION):
    """Width in UI of the open window around each bit's sampling instant.

    An offset tau is open when every 1 has v(t_k + tau) >= +threshold and
    every 0 has v(t_k + tau) <= -threshold. The result is the open interval
    in [-ui/2, +ui/2] that contains tau = 0, and 0 when tau = 0 is closed.
    Times are in seconds, v and threshold in volts.
    """
    t, v = check_waveform(t, v)
    bits = check_bits(bits)
    threshold = check_number(threshold, "threshold")
    ui = check_number(ui, "ui")
    resolution = check_number(resolution, "resolution")
    if threshold < 0:
        raise ValueError("threshold must be zero or positive, got %r" % threshold)
    if ui <= 0:
        raise ValueError("ui must be a positive time, got %r" % ui)
    if not 0 < resolution <= RESOLUTION:
        raise ValueError("resolution must be positive and at most %g s" % RESOLUTION)
    steps = math.ceil(ui / 2 / resolution)
    if steps > MAX_STEPS:
        raise ValueError("ui of %g over a resolution of %g s is too many steps; "
                         "times must be in seconds" % (ui, resolution))

    sample_times = check_instants(sample_times, t, "sample_times")
    if sample_times.size != bits.size:
        raise ValueError("%d sample times for %d bits" % (sample_times.size, bits.size))
    if bits.min() == bits.max():
        raise ValueError("bits hold only %ds, so the eye has no boundary" % bits[0])
    check_instants(sample_times - ui / 2, t, "fold window")
    check_instants(sample_times + ui / 2, t, "fold window")

    ones = bits == 1

    def open_at(offsets):
        level = numpy.interp(sample_times[:, None] + offsets[None, :], t, v)
        high = numpy.all(level[ones] >= threshold, axis=0)
        low = numpy.all(level[~ones] <= -threshold, axis=0)
        return high & low

    if not open_at(numpy.zeros(1))[0]:
        return 0.0

    # edge on each side of tau = 0
    edges = []
    for sign in (-1.0, 1.0):
        offsets = sign * numpy.linspace(0.0, ui / 2, steps + 1)
        closed = ~open_at(offsets)
        if not closed.any():
            edges.append(offsets[-1])
            continue

        # bisect between the last open and the first closed step
        first = int(numpy.argmax(closed))
        inside, outside = offsets[first - 1], offsets[first]
        for _ in range(REFINE_STEPS):
            middle = 0.5 * (inside + outside)
            if open_at(numpy.array([middle]))[0]:
                inside = middle
            else:
                outside = middle
        edges.append(inside)

    return float((edges[1] - edges[0]) / ui)


def eye_width_two_slices(t, slice_a, slice_b, threshold, ui, resolution=RESOLUTION):
    """The smaller eye width of two slices, each (sample_times, bits, v)."""
    widths = []
    for name, part in (("slice_a", slice_a), ("slice_b", slice_b)):
        if part is None or len(part) != 3:
            raise ValueError("%s must be (sample_times, bits, v)" % name)
        sample_times, bits, v = part
        widths.append(eye_width(t, v, sample_times, bits, threshold, ui, resolution))
    return min(widths)
