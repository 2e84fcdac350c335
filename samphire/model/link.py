# ----------------------------------------------------------------------------
# link.py: per-bit pad, summer, tap and slicer equations
# ----------------------------------------------------------------------------
"""The receiver of one bit, modelled per slice.

With p(t) the pad pulse of one bit and b[k] the bits sent, the pad voltage
is v(t) = sum_k b[k] p(t - k UI). The summer is a pure delay and one pole on
the pad voltage, so its input, referred to the pad, is
u(t) = sum_k b[k] q(t - k UI) with q the pad pulse delayed and filtered.
Its output is the measured DC transfer at the tap code c and the previous
decision state s,

    y = T[c, s](u - (Vref - sweep_vref) - offset),

where a Vref away from the sweep's own is taken as a shift of the pad
voltage (an approximation that holds while the input pair stays saturated)
and offset is the bit's own receiver offset referred to the pad.

The tap of the slice that samples edge j is steered by the decision d[j-1]
of the other slice. Its current switches at that slice's clock edge plus
loop_delay and the summer output follows it through the pole, so between
switches the output is the mix (1 - w) T[c, 0] + w T[c, 1], where w moves
exponentially from the old state to the new one with the pole's time
constant. The slicer decides d[j] = 1 when the mix exceeds zero at its
sampling instant, slicer_instant after its clock edge.
"""

import numpy
import scipy.signal

from samphire.model.params import (STROBE_CODES, TAP_CODES, TCK, UI, VREF_STEP,
                                   BlockParams)

EYE_MARGIN = 25e-3
SCALAR_LANES = 32
MIN_PULSE_POINTS = 8


class ModelError(ValueError):
    """Block parameters or model inputs that are missing or garbled."""


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------
def finite_array(value, name, ndim=1, size=None):
    if value is None:
        raise ModelError("%s is missing" % name)
    try:
        array = numpy.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("%s is not numeric" % name) from None
    if array.ndim != ndim:
        raise ModelError("%s must have %d dimensions, got shape %s" % (name, ndim, array.shape))
    if array.size == 0 or (size is not None and array.shape[0] != size):
        raise ModelError("%s has shape %s" % (name, array.shape))
    if not numpy.all(numpy.isfinite(array)):
        raise ModelError("%s holds NaN or infinite values" % name)
    return array


def finite_number(value, name):
    if value is None or isinstance(value, bool):
        raise ModelError("%s is missing or not a number: %r" % (name, value))
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError("%s is not a number: %r" % (name, value)) from None
    if not numpy.isfinite(number):
        raise ModelError("%s is not finite: %r" % (name, value))
    return number


def integer(value, name, low, high):
    """An int in [low, high], or ModelError."""
    if isinstance(value, bool) or not isinstance(value, (int, numpy.integer)):
        raise ModelError("%s must be an integer, got %r" % (name, value))
    if not low <= value <= high:
        raise ModelError("%s must lie in %d..%d, got %d" % (name, low, high, value))
    return int(value)


def bit_pattern(value, name="pattern"):
    if value is None:
        raise ModelError("%s is missing" % name)
    bits = numpy.asarray(value)
    if bits.ndim != 1 or bits.size == 0:
        raise ModelError("%s must be a non-empty 1-D sequence" % name)
    if not numpy.all((bits == 0) | (bits == 1)):
        raise ModelError("%s holds values other than 0 and 1" % name)
    return bits.astype(numpy.int8)


def check_params(params):
    """Every field the equations use, present and sane."""
    if not isinstance(params, BlockParams):
        raise ModelError("expected BlockParams, got %s" % type(params).__name__)

    t = finite_array(params.pulse_t, "pulse_t")
    v = finite_array(params.pulse_v, "pulse_v", size=t.size)
    if t.size < MIN_PULSE_POINTS:
        raise ModelError("pulse has only %d points" % t.size)
    step = numpy.diff(t)
    if step.min() <= 0 or step.max() - step.min() > 1e-3 * step.mean():
        raise ModelError("pulse_t is not a uniform rising grid")
    if t[0] < 0 or t[0] > step[0] / 2:
        raise ModelError("pulse_t must start at the bit's start (0 s), got %g s" % t[0])
    if v.max() <= 0:
        raise ModelError("pulse_v never rises above 0 V")

    sweep = finite_array(params.sweep_v, "sweep_v")
    if sweep.size < 2 or numpy.any(numpy.diff(sweep) <= 0):
        raise ModelError("sweep_v must rise strictly over two points or more")
    table = finite_array(params.transfer, "transfer", ndim=3)
    if table.shape != (TAP_CODES, 2, sweep.size):
        raise ModelError("transfer has shape %s, expected %s"
                         % (table.shape, (TAP_CODES, 2, sweep.size)))
    # outside the sweep the output is held at its ends, which must
    # then be the saturated levels on the correct sides of the trip point
    if table[:, :, 0].max() >= 0 or table[:, :, -1].min() <= 0:
        raise ModelError("transfer does not cross zero inside sweep_v at every "
                         "code and state; widen the sweep")

    for name in ("sweep_vref", "summer_delay", "summer_tau", "slicer_instant",
                 "loop_delay", "duty_error", "vdd", "vddq"):
        finite_number(getattr(params, name), name)
    if params.summer_tau < 0 or params.summer_delay < 0:
        raise ModelError("summer_delay and summer_tau must not be negative")
    if abs(params.duty_error) >= UI / 2:
        raise ModelError("duty_error of %g s is not a duty-cycle error" % params.duty_error)

    codes = finite_array(params.strobe_codes, "strobe_codes")
    delays = finite_array(params.strobe_delays, "strobe_delays", size=codes.size)
    if codes[0] != 0 or numpy.any(numpy.diff(codes) <= 0) or codes[-1] >= STROBE_CODES:
        raise ModelError("strobe_codes must rise from 0 and stay below %d" % STROBE_CODES)
    if numpy.any(numpy.diff(delays) <= 0) or delays[-1] >= delays[0] + TCK:
        raise ModelError("strobe_delays must rise within one strobe period")
    return params


# ----------------------------------------------------------------------------
# Summer input pulse
# ----------------------------------------------------------------------------
def pole(v, dt, tau):
    """One pole on a piecewise-linear waveform, exact at every sample."""
    if tau == 0:
        return numpy.array(v, dtype=float)
    a = numpy.exp(-dt / tau)
    b1 = 1 - tau / dt * (1 - a)
    b0 = tau / dt * (1 - a) - a
    return scipy.signal.lfilter([b1, b0], [1.0, -a], numpy.asarray(v, float))


def toeplitz(weights, count):
    """M with (values @ M)[j] = sum_k weights[k] values[j - k + K - 1]."""
    size = len(weights)
    n = numpy.arange(size + count - 1)[:, None]
    k = numpy.arange(count)[None, :] - n + size - 1
    inside = (k >= 0) & (k < size)
    return numpy.where(inside, numpy.asarray(weights, float)[numpy.clip(k, 0, size - 1)], 0.0)


class Link:
    """One corner's receiver equations, shared by every bit of a byte."""

    def __init__(self, params):
        self.params = check_params(params)
        t = numpy.asarray(params.pulse_t, float)
        v = numpy.asarray(params.pulse_v, float)
        dt = float(t[1] - t[0])

        # summer input referred to the pad: q(t) and dq/dt
        self.pulse_t = t + params.summer_delay
        self.pulse = pole(v, dt, params.summer_tau)
        self.slope = numpy.gradient(self.pulse, dt)
        self.peak_time = float(self.pulse_t[numpy.argmax(self.pulse)])

        self.sweep_v = numpy.asarray(params.sweep_v, float)
        self.table = numpy.asarray(params.transfer, float)
        self._toeplitz = {}

        # tap switching: the other slice's clock edge + loop_delay, to the
        # sampling instant of this slice, for edges of slice A and slice B
        duty = params.duty_error
        self.switch_to_sample = numpy.array([UI - duty, UI + duty]) \
            + params.slicer_instant - params.loop_delay
        if numpy.any(numpy.abs(self.switch_to_sample) >= 2 * UI):
            raise ModelError("loop_delay of %g s puts the tap switch more than "
                             "2 UI from the sample" % params.loop_delay)

    # ------------------------------------------------------------------------
    # Time frame
    # ------------------------------------------------------------------------
    def edge_phases(self, strobe_codes, preamble_ui):
        """Clock-pin edge j of each slice less j UI, (..., 2), DRAM frame."""
        codes = numpy.asarray(strobe_codes)
        delay = numpy.vectorize(self.params.strobe_delay, otypes=[float])(codes)
        first = -preamble_ui * UI + delay
        return numpy.stack([first, first + self.params.duty_error], axis=-1)

    def sample_phases(self, strobe_codes, preamble_ui):
        """Sampling instant of edge j less j UI, (..., 2)."""
        return self.edge_phases(strobe_codes, preamble_ui) + self.params.slicer_instant

    # ------------------------------------------------------------------------
    # Pad and summer input
    # ------------------------------------------------------------------------
    def matrix(self, weights, count):
        weights = numpy.asarray(weights, float)
        key = (weights.shape, weights.tobytes(), count)
        if key not in self._toeplitz:
            if len(self._toeplitz) > 64:
                self._toeplitz.clear()
            if weights.ndim == 1:
                self._toeplitz[key] = toeplitz(weights, count)
            else:
                self._toeplitz[key] = numpy.stack([toeplitz(row, count) for row in weights])
        return self._toeplitz[key]

    def bit_sum(self, weights, first, count, slope=False):
        """sum_k weights[k] q(first + (j - k) UI) for j < count.

        first has any shape; the result has that shape plus (count,).
        With slope, dq/dt takes the place of q.
        """
        weights = numpy.asarray(weights, float)
        size = weights.shape[-1]
        m = numpy.arange(-(size - 1), count) * UI
        curve = self.slope if slope else self.pulse
        first = numpy.asarray(first, float)
        values = numpy.interp(first[..., None] + m, self.pulse_t, curve, left=0.0, right=0.0)
        if weights.ndim == 1:
            return values @ self.matrix(weights, count)

        # one weight row per lane, lanes on first's first axis
        lanes = weights.shape[0]
        matrices = self.matrix(weights, count)
        out = values.reshape(lanes, -1, values.shape[-1]) @ matrices
        return out.reshape(first.shape + (count,))

    @staticmethod
    def by_slice(both):
        """Edge j from slice A (even j) or slice B (odd j) of (..., 2, count)."""
        odd = numpy.arange(both.shape[-1]) % 2 == 1
        return numpy.where(odd, both[..., 1, :], both[..., 0, :])

    def summer_input(self, bits, phases, count, skew=0.0):
        """Pad-referred summer input at every edge, (..., count).

        phases (..., 2) are the sampling instants less j UI of the two
        slices; the bit's skew delays its own data.
        """
        skew = numpy.asarray(skew, float)[..., None]
        return self.by_slice(self.bit_sum(bits, numpy.asarray(phases, float) - skew, count))

    def coupled_input(self, aggressors, phases, count):
        """sum_k a[k] dq/dt at every edge, a being the sum of the two
        neighbours' bits (one row per lane, or one for all); crosstalk
        times this adds to the summer input. Neighbours carry no skew of
        the victim's."""
        return self.by_slice(self.bit_sum(aggressors, phases, count, slope=True))

    # ------------------------------------------------------------------------
    # Summer DC transfer
    # ------------------------------------------------------------------------
    def shift(self, vref_code, offset=0.0):
        """Pad-voltage shift that stands in for Vref and the bit's offset."""
        return vref_code * VREF_STEP - self.params.sweep_vref + numpy.asarray(offset, float)

    def locate(self, x):
        """Sweep interval and fraction of every x, held at the sweep's ends."""
        x = numpy.asarray(x, float)
        sweep = self.sweep_v
        index = numpy.clip(numpy.searchsorted(sweep, x) - 1, 0, sweep.size - 2)
        fraction = numpy.clip((x - sweep[index]) / (sweep[index + 1] - sweep[index]), 0.0, 1.0)
        return index, fraction

    def lookup(self, table, codes, state, x, lane=None, located=None):
        """table[lane, code, state] interpolated at x.

        table is (32, 2, n) or (lanes, 32, 2, n); lane, codes and state
        broadcast against x, and lane defaults to x's first axis.
        """
        index, fraction = self.locate(x) if located is None else located
        size = self.sweep_v.size
        table = numpy.asarray(table, float)
        if table.ndim == 3:
            table = table[None]
            lane = 0
        elif lane is None:
            lane = numpy.arange(index.shape[0]).reshape((-1,) + (1,) * (index.ndim - 1))
        row = (numpy.asarray(lane) * TAP_CODES + numpy.asarray(codes)) * 2 + numpy.asarray(state)
        position = row * size + index
        flat = table.reshape(-1)
        low = flat.take(position)
        return low + fraction * (flat.take(position + 1) - low)

    # ------------------------------------------------------------------------
    # Tap state and decisions
    # ------------------------------------------------------------------------
    def settle(self, elapsed):
        """Fraction of a tap step still to come after elapsed seconds."""
        tau = self.params.summer_tau
        elapsed = numpy.asarray(elapsed, float)
        if tau == 0:
            return numpy.where(elapsed >= 0, 0.0, 1.0)
        return numpy.exp(-numpy.maximum(elapsed, 0.0) / tau)

    def decide(self, low, high, history=True):
        """Decisions of both slices through the burst.

        low and high (..., count) are the summer outputs with the tap fully
        at state 0 and at state 1. Returns the decisions (int8), the tap
        state w at each sample, and for each edge the state it switches to
        and w at the switching instant. Without history, only the decisions.
        """
        shape = low.shape
        count = shape[-1]
        lanes = int(numpy.prod(shape[:-1]))
        if lanes <= SCALAR_LANES:
            return self.decide_lanes(low, high, history)

        # edge-major rows, free when the outputs were made edge-major
        base = numpy.moveaxis(low, -1, 0).reshape(count, lanes)
        step = numpy.moveaxis(high, -1, 0).reshape(count, lanes) - base
        decided = numpy.zeros((count + 3, lanes))      # decided[j + 3] is d[j]
        w = numpy.empty((count, lanes))
        start = numpy.empty((count, lanes))
        held = [numpy.zeros(lanes), numpy.zeros(lanes)]

        period = float(self.settle(2 * UI))
        early = [a < 0 for a in self.switch_to_sample]
        after = [float(self.settle(a)) for a in self.switch_to_sample]
        before = [float(self.settle(a + 2 * UI)) for a in self.switch_to_sample]
        for j in range(count):
            p = j & 1
            new, old = decided[j + 2], decided[j]
            at_switch = old + (held[p] - old) * period
            if early[p]:
                state = old + (held[p] - old) * before[p]
            else:
                state = new + (at_switch - new) * after[p]
            held[p] = at_switch
            start[j] = at_switch
            w[j] = state
            decided[j + 3] = base[j] + state * step[j] > 0

        def back(rows):
            return numpy.moveaxis(rows.reshape((count,) + shape[:-1]), 0, -1)

        decisions = back(decided[3:].astype(numpy.int8))
        if not history:
            return decisions
        return decisions, back(w), back(decided[2:-1]), back(start)

    def decide_lanes(self, low, high, history=True):
        """decide, one lane at a time in plain floats; faster for a few lanes.
        The two slices are unrolled, so count must be even."""
        shape = low.shape
        count = shape[-1]
        if count % 2:
            raise ModelError("an odd count of edges: %d" % count)
        base = low.reshape(-1, count).tolist()
        step = (high - low).reshape(-1, count).tolist()
        period = float(self.settle(2 * UI))
        early_a, early_b = [bool(a < 0) for a in self.switch_to_sample]
        after_a, after_b = [float(self.settle(a)) for a in self.switch_to_sample]
        before_a, before_b = [float(self.settle(a + 2 * UI)) for a in self.switch_to_sample]
        decisions, w, target, start = [], [], [], []
        for b, s in zip(base, step):
            d = [0] * (count + 3)
            lane_w = [0.0] * count
            lane_start = [0.0] * count
            held_a = held_b = 0.0
            for j in range(0, count, 2):
                # slice A, steered by slice B's decision at j - 1
                new, old = d[j + 2], d[j]
                at_switch = old + (held_a - old) * period
                state = old + (held_a - old) * before_a if early_a \
                    else new + (at_switch - new) * after_a
                held_a = lane_start[j] = at_switch
                lane_w[j] = state
                d[j + 3] = 1 if b[j] + state * s[j] > 0 else 0

                # slice B, steered by slice A's decision at j
                new, old = d[j + 3], d[j + 1]
                at_switch = old + (held_b - old) * period
                state = old + (held_b - old) * before_b if early_b \
                    else new + (at_switch - new) * after_b
                held_b = lane_start[j + 1] = at_switch
                lane_w[j + 1] = state
                d[j + 4] = 1 if b[j + 1] + state * s[j + 1] > 0 else 0
            decisions.append(d[3:])
            target.append(d[2:-1])
            w.append(lane_w)
            start.append(lane_start)
        decisions = numpy.array(decisions, numpy.int8).reshape(shape)
        if not history:
            return decisions
        return (decisions, numpy.array(w).reshape(shape), numpy.array(target, float).reshape(shape),
                numpy.array(start).reshape(shape))

    def tap_state(self, target, start, elapsed):
        """w at elapsed seconds after the switch of edge j, (..., count, n).

        target and start come from decide; elapsed (n,) may run into the
        previous or the next switch of the same slice.
        """
        count = target.shape[-1]
        elapsed = numpy.asarray(elapsed, float)
        turn = numpy.floor(elapsed / (2 * UI)).astype(int)
        edge = numpy.arange(count)[:, None] + 2 * turn[None, :]
        inside = (edge >= 0) & (edge < count)
        clipped = numpy.clip(edge, 0, count - 1)
        goal = numpy.where(inside, target[..., clipped], 0.0)
        origin = numpy.where(inside, start[..., clipped], 0.0)
        return goal + (origin - goal) * self.settle(elapsed - turn * 2 * UI)

    def bit_at_edge(self, phases, skew=0.0):
        """j - k for the bit k whose summer-input peak is nearest edge j."""
        phases = numpy.asarray(phases, float) - numpy.asarray(skew, float)[..., None]
        return numpy.rint((self.peak_time - phases) / UI).astype(int)
