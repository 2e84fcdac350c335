# ----------------------------------------------------------------------------
# strobe.py: strobe delay, step, duty-cycle and edge measurements
# ----------------------------------------------------------------------------

import numpy

from samphire.measure.bits import check_number, check_waveform
from samphire.measure.latency import crossings


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
def count_edges(t, v, level, start=None, stop=None):
    """Crossings of level in either direction between start and stop."""
    t, v = check_waveform(t, v)
    start = t[0] if start is None else check_number(start, "start")
    stop = t[-1] if stop is None else check_number(stop, "stop")
    if stop <= start:
        raise ValueError("empty window %g s to %g s" % (start, stop))
    times = numpy.concatenate([crossings(t, v, level, True),
                               crossings(t, v, level, False)])
    return int(numpy.count_nonzero((times >= start) & (times <= stop)))


def count_runts(t, v, vdd, start=None, stop=None):
    """Pulses that cross 20% of vdd but turn back before 80%, either way."""
    t, v = check_waveform(t, v)
    vdd = check_number(vdd, "vdd")
    if vdd <= 0:
        raise ValueError("vdd must be positive, got %g" % vdd)
    window = numpy.ones(t.size, dtype=bool)
    if start is not None:
        window &= t >= check_number(start, "start")
    if stop is not None:
        window &= t <= check_number(stop, "stop")
    low, high = 0.2 * vdd, 0.8 * vdd

    # -1 below 20%, +1 above 80%; a runt leaves one side and returns to it
    state = numpy.where(v[window] <= low, -1, numpy.where(v[window] >= high, 1, 0))
    sides = state[state != 0]
    if sides.size == 0:
        return 0
    changes = numpy.flatnonzero(numpy.diff(state) != 0)
    runts = 0
    last = 0
    for index in changes:
        if state[index] != 0 and state[index + 1] == 0:
            last = state[index]
        elif state[index] == 0 and state[index + 1] != 0 and state[index + 1] == last:
            runts += 1
    return runts


def transition_times(t, v, bottom, top, rising=True):
    """10 to 90% times, between the levels bottom and top, of every whole
    edge of v, in s."""
    t, v = check_waveform(t, v)
    bottom = check_number(bottom, "bottom")
    top = check_number(top, "top")
    if top <= bottom:
        raise ValueError("top %g V is not above bottom %g V" % (top, bottom))
    low = crossings(t, v, bottom + 0.1 * (top - bottom), rising)
    high = crossings(t, v, bottom + 0.9 * (top - bottom), rising)
    first, second = (low, high) if rising else (high, low)
    times = []
    for start in first:
        later = second[second > start]
        earlier = first[first > start]
        if later.size and (earlier.size == 0 or later[0] < earlier[0]):
            times.append(later[0] - start)
    return numpy.asarray(times)


# ----------------------------------------------------------------------------
# Delay per code
# ----------------------------------------------------------------------------
def code_phases(reference, clock, windows, period):
    """Delay of the clock edge in each window after the latest reference
    edge, modulo the period.

    reference and clock are rising-edge times; windows is a list of
    (start, stop) pairs, each holding exactly one clock edge.
    """
    period = check_number(period, "period")
    reference = numpy.sort(numpy.asarray(reference, dtype=float))
    clock = numpy.asarray(clock, dtype=float)
    if reference.size == 0 or clock.size == 0:
        raise ValueError("no reference or no clock edges")
    phases = []
    for number, (start, stop) in enumerate(windows):
        inside = clock[(clock >= start) & (clock < stop)]
        if inside.size != 1:
            raise ValueError("window %d (%g s to %g s) holds %d clock edges"
                             % (number, start, stop, inside.size))
        before = reference[reference <= inside[0]]
        if before.size == 0:
            raise ValueError("window %d has no reference edge before it" % number)
        phases.append((inside[0] - before[-1]) % period)
    return numpy.asarray(phases)


def unwrap_delays(phases, period, first):
    """Absolute delays from phases, continued from the code-0 delay first.

    Each step between adjacent codes is taken within half a period, so a
    delay that grows past a period keeps growing.
    """
    period = check_number(period, "period")
    first = check_number(first, "first")
    phases = numpy.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size == 0:
        raise ValueError("phases must be a non-empty 1-D array")
    if abs(((phases[0] - first + period / 2) % period) - period / 2) > period / 8:
        raise ValueError("code-0 phase %g s does not match delay %g s"
                         % (phases[0], first))
    steps = numpy.diff(phases)
    steps = (steps + period / 2) % period - period / 2
    return first + numpy.concatenate([[0.0], numpy.cumsum(steps)])


def step_figures(delays, period):
    """Range, largest step (with the wrap back to code 0) and reversals."""
    period = check_number(period, "period")
    delays = numpy.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2:
        raise ValueError("need the delays of two codes or more")
    if not numpy.all(numpy.isfinite(delays)):
        raise ValueError("delays hold NaN or infinite values")
    steps = numpy.append(numpy.diff(delays), delays[0] + period - delays[-1])
    return {"range": float(delays[-1] - delays[0]),
            "max_step": float(numpy.max(numpy.abs(steps))),
            "reversals": int(numpy.count_nonzero(steps[:-1] <= 0))}


# ----------------------------------------------------------------------------
# Duty cycle
# ----------------------------------------------------------------------------
def duty_error(rises, falls):
    """Largest |high time - low time| / 2 over the whole periods given."""
    rises = numpy.sort(numpy.asarray(rises, dtype=float))
    falls = numpy.sort(numpy.asarray(falls, dtype=float))
    errors = []
    for start, end in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > start) & (falls < end)]
        if fall.size != 1:
            raise ValueError("period from %g s holds %d falling edges"
                             % (start, fall.size))
        high, low = fall[0] - start, end - fall[0]
        errors.append(abs(high - low) / 2)
    if not errors:
        raise ValueError("no whole period")
    return float(max(errors))
