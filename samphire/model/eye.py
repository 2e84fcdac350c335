# ----------------------------------------------------------------------------
# eye.py: summer-output eye folded on the sampling clock
# ----------------------------------------------------------------------------
"""The eye width that is compared with the transistor lane, computed the
way the lane computes it.

The summer output of each slice is the mix of its two DC transfers, with
the tap switching at the other slice's clock edge plus loop_delay and
settling through the summer's pole, driven by the slices' own decisions.
It is folded on the trained clock over every bit of the burst but the
first and last. An offset is open when every 1 lies at or above the summer
output at a pad input of Vref + 25 mV and every 0 at or below that at
Vref - 25 mV, both from the DC transfer at the bit's tap code and the state
of the bit before it. The width is the open window around the reference
instant, within half a UI either side, and the smaller of the two slices'.

The thresholds sit 25 mV either side of the slicer's own trip point at
the bit's tap code and previous-bit state, so the eye is the one after the
DFE: the tap moves the trip point, and a 1 must clear it by 25 mV at the
pad. With reference="vref" they are taken about Vref instead, with the
output at Vref of the same state taken off, and with "absolute" they are
the plain outputs at pad inputs of Vref +- 25 mV, which carry the tap
current of their state, so a settled tap does not show in that eye.
"""

import numpy

from samphire.measure import prbs
from samphire.model.link import EYE_MARGIN, ModelError, bit_pattern
from samphire.model.params import UI

RESOLUTION = 0.25e-12


def thresholds(model, tap_codes, states, reference="trip"):
    """Summer-output thresholds (high, low) of every bit, (8, ...) like states,
    25 mV either side of the reference at the pad, at the bit's tap code and
    the given previous-bit state."""
    if reference not in ("trip", "vref", "absolute"):
        raise ModelError("reference must be trip, vref or absolute, got %r" % (reference,))
    link = model.link
    shape = (-1,) + (1,) * (numpy.ndim(states) - 1)
    codes = numpy.asarray(tap_codes, int).reshape(shape)
    lane = numpy.arange(len(model.offset)).reshape(shape)
    states = numpy.asarray(states, int)
    centre = numpy.broadcast_to((link.params.sweep_vref - model.offset).reshape(shape),
                                states.shape)

    def at(volts):
        x = numpy.broadcast_to(volts, states.shape)
        return link.lookup(model.tables, codes, states, x, lane=lane)

    if reference == "trip":
        centre = trip_points(model, codes, states, lane)
    middle = at(centre) if reference != "absolute" else 0.0
    return at(centre + EYE_MARGIN) - middle, at(centre - EYE_MARGIN) - middle


def trip_points(model, codes, states, lane):
    """Pad-referred input at which the summer output crosses zero, in the
    transfer table's own frame, for every bit, code and state."""
    link = model.link
    sweep = link.sweep_v
    table = model.tables[numpy.broadcast_to(lane, states.shape),
                         numpy.broadcast_to(codes, states.shape), states]
    above = table > 0
    if not (above[..., -1].all() and (~above[..., 0]).all()):
        raise ModelError("a transfer does not cross zero inside its sweep")
    index = numpy.argmax(above, axis=-1) - 1
    low = numpy.take_along_axis(table, index[..., None], -1)[..., 0]
    high = numpy.take_along_axis(table, index[..., None] + 1, -1)[..., 0]
    return sweep[index] + (0 - low) / (high - low) * (sweep[index + 1] - sweep[index])


def open_window(offsets, margin):
    """(left, right) of the open run of margin >= 0 around offset 0, or None."""
    middle = int(numpy.argmin(numpy.abs(offsets)))
    if margin[middle] < 0:
        return None
    edges = []
    for direction in (-1, 1):
        index = middle
        while 0 <= index + direction < len(offsets) and margin[index + direction] >= 0:
            index += direction
        outside = index + direction
        if not 0 <= outside < len(offsets):
            edges.append(offsets[index])
            continue
        inside_margin, outside_margin = margin[index], margin[outside]
        share = inside_margin / (inside_margin - outside_margin)
        edges.append(offsets[index] + share * (offsets[outside] - offsets[index]))
    return edges[0], edges[1]


def widest_window(offsets, margin):
    """(left, right) of the widest run of margin >= 0, the earlier on a tie,
    or None."""
    best, first = None, None
    for index, value in enumerate(list(margin) + [-1.0]):
        if value >= 0 and first is None:
            first = index
        if value < 0 and first is not None:
            if best is None or offsets[index - 1] - offsets[first] > best[1] - best[0]:
                best = (offsets[first], offsets[index - 1])
            first = None
    return best


def byte_eye(model, strobe_code, vref_code, tap_codes, pattern=None,
             resolution=RESOLUTION, preamble_ui=16, postamble_ui=16,
             around="sample", reference="trip"):
    """Eye of every bit of the byte at the given codes.

    The fold is taken around the sampling instants (around="sample") or
    the clock-pin edges ("clock"). Returns one dict a bit: width_ui (the
    smaller slice's), centre_ps (the mean of the two slices' centres, each
    from its open window or else its widest, in ps from the sampling
    instant, later positive), and each slice's width and (left, right)
    window in seconds from the reference.
    """
    pattern = prbs.read_burst() if pattern is None else bit_pattern(pattern)
    if not 0 < resolution <= 1e-12:
        raise ModelError("resolution must be positive and at most 1 ps")
    if around not in ("sample", "clock"):
        raise ModelError("around must be 'sample' or 'clock', got %r" % (around,))
    link = model.link
    bits = len(model.offset)
    run = model.run([strobe_code], vref_code, tap_codes, pattern, preamble_ui, postamble_ui)
    count = run["count"]
    target = run["target"][:, 0]
    start = run["start"][:, 0]
    states = numpy.rint(target).astype(int)

    # summer input at every offset from every reference instant
    steps = int(numpy.ceil(UI / 2 / resolution))
    offsets = numpy.linspace(-steps * resolution, steps * resolution, 2 * steps + 1)
    offsets = offsets[numpy.abs(offsets) <= UI / 2 + 1e-18]
    lag = link.params.slicer_instant if around == "clock" else 0.0
    phases = link.sample_phases(strobe_code, preamble_ui) - lag
    folded = numpy.broadcast_to(phases[None, :] + offsets[:, None], (bits, len(offsets), 2))
    x = link.summer_input(pattern, folded, count, skew=model.skew[:, None])
    if model.crosstalk.any():
        x = x + model.crosstalk[:, None, None] * link.coupled_input(
            model.aggressors(len(pattern)), folded, count)

    # summer output with the tap moving through each window
    shift = link.shift(vref_code, model.offset)[:, None, None]
    located = link.locate(x - shift)
    codes = numpy.asarray(tap_codes, int)[:, None, None]
    low = link.lookup(model.tables, codes, 0, None, located=located)
    high = link.lookup(model.tables, codes, 1, None, located=located)
    odd = numpy.arange(count) % 2 == 1
    elapsed = [link.switch_to_sample[p] - lag + offsets for p in (0, 1)]
    w = numpy.where(odd[None, :, None], link.tap_state(target, start, elapsed[1]),
                    link.tap_state(target, start, elapsed[0]))
    y = low + numpy.moveaxis(w, -1, 1) * (high - low)

    high_level, low_level = thresholds(model, tap_codes, states, reference)
    lead = link.bit_at_edge(numpy.broadcast_to(phases + lag, (bits, 2)), model.skew)

    eyes = []
    for bit in range(bits):
        slices = []
        for parity in (0, 1):
            edges = numpy.arange(parity, count, 2)
            index = edges - lead[bit, parity]
            keep = (index >= 1) & (index < len(pattern) - 1)
            edges, sent = edges[keep], pattern[index[keep]]
            if sent.min() == sent.max():
                raise ModelError("bit %d slice %d sees only %ds" % (bit, parity, sent[0]))
            values = y[bit][:, edges]
            margin = numpy.where(sent[None, :] == 1,
                                 values - high_level[bit, edges][None, :],
                                 low_level[bit, edges][None, :] - values).min(axis=1)
            window = open_window(offsets, margin)
            width = 0.0 if window is None else (window[1] - window[0]) / UI
            widest = window if window is not None else widest_window(offsets, margin)
            centre = None if widest is None else (widest[0] + widest[1]) / 2 - lag
            slices.append({"width_ui": float(width), "window": window, "centre": centre})
        centres = [part["centre"] for part in slices]
        eyes.append({"width_ui": min(part["width_ui"] for part in slices),
                     "centre_ps": None if None in centres else float(numpy.mean(centres) * 1e12),
                     "slices": slices})
    return eyes
