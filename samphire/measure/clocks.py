# ----------------------------------------------------------------------------
# clocks.py: sampling clock spacing and phase drift
# ----------------------------------------------------------------------------

import numpy

from samphire.measure.bits import check_number, check_waveform
from samphire.measure.latency import crossings

OFF_GRID = 0.25             # largest departure of a period from whole UI
SPREAD   = 0.75             # widest spread of bit boundaries, in UI


def check_edges(edges, name):
    """Edge times as a rising 1-D array of two or more, or ValueError."""
    if edges is None:
        raise ValueError("no %s edges" % name)
    edges = numpy.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise ValueError("%s needs two edges or more, got shape %s" % (name, edges.shape))
    if not numpy.all(numpy.isfinite(edges)):
        raise ValueError("%s edges hold NaN or infinite values" % name)
    if numpy.any(numpy.diff(edges) <= 0):
        raise ValueError("%s edges do not rise" % name)
    return edges


def spacing_errors(clk_a, clk_b, start, stop):
    """Departure of every clk_b edge from start to stop from the midpoint
    of the clk_a edges either side of it, positive when clk_b is late.

    Returns (clk_b edges, departures), in seconds. Raises when a clk_b edge
    in the window has no clk_a edge on one side, or when two clk_b edges
    share one clk_a period, as a missing or extra edge gives.
    """
    clk_a, clk_b = check_edges(clk_a, "clk_a"), check_edges(clk_b, "clk_b")
    start, stop = check_number(start, "start"), check_number(stop, "stop")
    if not start < stop:
        raise ValueError("window %g s to %g s is empty" % (start, stop))
    chosen = clk_b[(clk_b >= start) & (clk_b <= stop)]
    if chosen.size == 0:
        raise ValueError("no clk_b edge from %g s to %g s" % (start, stop))
    after = numpy.searchsorted(clk_a, chosen)
    if after[0] == 0 or after[-1] == clk_a.size:
        raise ValueError("a clk_b edge from %g s to %g s has no clk_a edge on one side"
                         % (start, stop))
    if numpy.any(numpy.diff(after) != 1):
        raise ValueError("clk_a and clk_b do not alternate from %g s to %g s" % (start, stop))
    middle = (clk_a[after - 1] + clk_a[after]) / 2
    return chosen, chosen - middle


def worst(values, name="values"):
    """The value of largest magnitude, with its sign."""
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise ValueError("%s must be a non-empty finite 1-D array" % name)
    return float(values[numpy.argmax(numpy.abs(values))])


def boundary_offset(t, v, level, t0, ui, count):
    """Mean offset of the bit boundaries of a data waveform from the grid
    t0 + k ui, k from 0 to count, modulo ui, with every crossing's own.

    Every crossing of level in either direction counts, so a wander of the
    waveform's baseline, which moves rising and falling crossings opposite
    ways, leaves the mean in place. Returns (mean, offsets), the mean in
    0 to ui and each offset within ui/2 of it. Raises on fewer than two
    crossings or offsets spread over SPREAD of a UI, as crossings with no
    grid give.
    """
    t, v = check_waveform(t, v)
    level, t0, ui = (check_number(x, name) for x, name in
                     ((level, "level"), (t0, "t0"), (ui, "ui")))
    if ui <= 0 or count < 1:
        raise ValueError("grid of %d UI of %g s" % (count, ui))
    times = numpy.concatenate([crossings(t, v, level, True), crossings(t, v, level, False)])
    times = numpy.sort(times[(times >= t0 - ui / 2) & (times <= t0 + (count + 0.5) * ui)])
    if times.size < 2:
        raise ValueError("%d crossings of %g V on the grid" % (times.size, level))
    angle = 2 * numpy.pi * (times - t0) / ui
    centre = numpy.angle(numpy.mean(numpy.exp(1j * angle))) * ui / (2 * numpy.pi)
    offsets = centre + (times - t0 - centre + ui / 2) % ui - ui / 2
    if numpy.ptp(offsets) > SPREAD * ui:
        raise ValueError("bit boundaries spread over %.2f of a UI" % (numpy.ptp(offsets) / ui))
    offsets -= numpy.floor(numpy.mean(offsets) / ui) * ui
    return float(numpy.mean(offsets)), offsets


def phases(edges, t0, ui):
    """Phase of every edge in the bit that holds it, on the grid t0 + n ui.

    Every period must lie within OFF_GRID of one whole count of UI, the
    same for all. Returns the phases in seconds, the first in 0 to ui.
    """
    edges = check_edges(edges, "clock")
    t0, ui = check_number(t0, "t0"), check_number(ui, "ui")
    if ui <= 0:
        raise ValueError("ui must be a positive time, got %r" % ui)
    periods = numpy.diff(edges) / ui
    counts = numpy.round(periods)
    if counts[0] < 1 or numpy.any(counts != counts[0]):
        raise ValueError("clock periods of %d to %d UI: a missing or extra edge"
                         % (counts.min(), counts.max()))
    if numpy.any(numpy.abs(periods - counts) > OFF_GRID):
        raise ValueError("a clock period lies %.2f UI off a whole count"
                         % numpy.max(numpy.abs(periods - counts)))
    first = numpy.floor((edges[0] - t0) / ui)
    bit = first + numpy.concatenate([[0.0], numpy.cumsum(counts)])
    return edges - t0 - bit * ui



def edge_counts(t, v, level, start=None, stop=None):
    """Rising and falling crossings of level from start to stop, the whole
    waveform by default, as (rising, falling)."""
    t, v = check_waveform(t, v)
    start = t[0] if start is None else check_number(start, "start")
    stop = t[-1] if stop is None else check_number(stop, "stop")
    if not start < stop:
        raise ValueError("window %g s to %g s is empty" % (start, stop))
    counts = []
    for rising in (True, False):
        times = crossings(t, v, level, rising)
        counts.append(int(numpy.count_nonzero((times >= start) & (times <= stop))))
    return counts[0], counts[1]
