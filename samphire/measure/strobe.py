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
def read_pairs(edges, slots):
    """The two edges that fall in each (start, stop) slot, as an (n, 2)
    array; a slot holding any other number of edges raises."""
    edges = numpy.sort(numpy.asarray(edges, dtype=float))
    if edges.ndim != 1 or not numpy.all(numpy.isfinite(edges)):
        raise ValueError("edges must be a 1-D array of finite times")
    pairs = []
    for number, (start, stop) in enumerate(slots):
        start, stop = check_number(start, "slot start"), check_number(stop, "slot stop")
        if stop <= start:
            raise ValueError("slot %d is empty (%g s to %g s)" % (number, start, stop))
        inside = edges[(edges >= start) & (edges < stop)]
        if inside.size != 2:
            raise ValueError("slot %d (%g s to %g s) holds %d edges, not 2"
                             % (number, start, stop, inside.size))
        pairs.append(inside)
    if not pairs:
        raise ValueError("no slots")
    return numpy.asarray(pairs)


def settle_errors(pairs, period):
    """Second read less the first less one period, for each pair of reads
    on successive cycles."""
    period = check_number(period, "period")
    pairs = numpy.asarray(pairs, dtype=float)
    if pairs.ndim != 2 or pairs.shape[1] != 2 or pairs.shape[0] == 0:
        raise ValueError("reads must be an (n, 2) array")
    if not numpy.all(numpy.isfinite(pairs)):
        raise ValueError("reads hold NaN or infinite values")
    return pairs[:, 1] - pairs[:, 0] - period


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise ValueError("need a non-empty 1-D array of finite values")
    return float(values[numpy.argmax(numpy.abs(values))])


def code_phases(reference, clock, windows, period):
    """Delay of the clock edge in each window after the latest reference
    edge, modulo the period.

    reference and clock are edge times of one direction each; windows is a
    list of (start, stop) pairs, each holding exactly one clock edge.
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


def absolute(phase, near, period):
    """The delay congruent to phase modulo the period that lies nearest to
    near; raises when near is a quarter period or more from every such
    delay."""
    phase, near = check_number(phase, "phase"), check_number(near, "near")
    period = check_number(period, "period")
    delay = phase + period * round((near - phase) / period)
    if abs(near - delay) >= period / 4:
        raise ValueError("%g s lies %g s from the nearest settled delay"
                         % (near, near - delay))
    return delay


def unwrap_delays(phases, period, first, expected=None):
    """Absolute delays from settled phases, whole periods counted from
    first, the delay of the first edge at the first code.

    The first code takes the delay congruent to its phase nearest to
    first, and each later code lies within half a period of the code
    before it plus its expected step (none by default), so a delay that
    grows past a period keeps growing and a gap in the codes takes its
    whole periods from the expected step.
    """
    period = check_number(period, "period")
    phases = numpy.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size == 0:
        raise ValueError("phases must be a non-empty 1-D array")
    if not numpy.all(numpy.isfinite(phases)):
        raise ValueError("phases hold NaN or infinite values")
    if expected is None:
        expected = numpy.zeros(phases.size - 1)
    expected = numpy.asarray(expected, dtype=float)
    if expected.shape != (phases.size - 1,) or not numpy.all(numpy.isfinite(expected)):
        raise ValueError("need one finite expected step between each two phases")
    start = absolute(phases[0], first, period)
    steps = numpy.diff(phases)
    steps += period * numpy.round((expected - steps) / period)
    return start + numpy.concatenate([[0.0], numpy.cumsum(steps)])


def code_steps(delays, period):
    """Step from each code to the next, the last one the wrap from the last
    code back to code 0 one period later."""
    period = check_number(period, "period")
    delays = numpy.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2:
        raise ValueError("need the delays of two codes or more")
    if not numpy.all(numpy.isfinite(delays)):
        raise ValueError("delays hold NaN or infinite values")
    return numpy.append(numpy.diff(delays), delays[0] + period - delays[-1])


def code_set(codes, total):
    """Codes of a sweep as integers, rising, without repeats, each one of
    total codes."""
    values = numpy.asarray(codes, dtype=float)
    if values.ndim != 1 or values.size < 2 or not numpy.all(numpy.isfinite(values)):
        raise ValueError("need a 1-D set of two codes or more")
    if numpy.any(values != numpy.round(values)) or numpy.any(numpy.diff(values) <= 0):
        raise ValueError("codes must be whole numbers in rising order")
    if values[0] < 0 or values[-1] >= total:
        raise ValueError("codes must lie from 0 to %d" % (total - 1))
    return values.astype(int)


def set_steps(codes, delays, period, total):
    """Steps from each code of a set whose next code, modulo total, is in
    the set too, as (codes, steps); the step from the last code is the wrap
    back to code 0 one period later."""
    period = check_number(period, "period")
    codes = code_set(codes, total)
    delays = numpy.asarray(delays, dtype=float)
    if delays.shape != codes.shape:
        raise ValueError("need one delay for each code")
    if not numpy.all(numpy.isfinite(delays)):
        raise ValueError("delays hold NaN or infinite values")
    lookup = dict(zip(codes.tolist(), delays))
    starts = [code for code in codes.tolist() if (code + 1) % total in lookup]
    if not starts:
        raise ValueError("the set holds no two adjacent codes")
    steps = [lookup[(code + 1) % total] + (period if code == total - 1 else 0.0) - lookup[code]
             for code in starts]
    return numpy.asarray(starts), numpy.asarray(steps)


def step_figures(tables, period, codes=None, total=None):
    """Range, largest step and reversals over one or more delay tables
    (rising and falling edge) of one set of codes, all of them by default,
    over the steps that the set holds, the wrap among them.

    A code counts as a reversal once when its step is not positive in any
    table. The range runs from code 0 to code total - 1, both of which the
    set must hold.
    """
    if isinstance(tables, numpy.ndarray) and tables.ndim == 1:
        tables = [tables]
    tables = [numpy.asarray(table, dtype=float) for table in tables]
    if not tables or any(table.shape != tables[0].shape for table in tables):
        raise ValueError("need delay tables of one length")
    if tables[0].ndim != 1:
        raise ValueError("delay tables must be 1-D")
    if codes is None:
        codes = numpy.arange(tables[0].size)
        total = tables[0].size if total is None else total
    elif total is None:
        raise ValueError("a set of codes needs the count of all codes")
    codes = code_set(codes, total)
    if codes[0] != 0 or codes[-1] != total - 1:
        raise ValueError("the range needs codes 0 and %d" % (total - 1))
    starts, _ = set_steps(codes, tables[0], period, total)
    steps = numpy.array([set_steps(codes, table, period, total)[1] for table in tables])
    reversed_ = numpy.any(steps <= 0, axis=0)
    return {"range": float(min(table[-1] - table[0] for table in tables)),
            "max_step": float(numpy.max(numpy.abs(steps))),
            "reversals": int(numpy.count_nonzero(reversed_)),
            "step_codes": starts,
            "steps": steps}


def quadrant_step_difference(tables, period):
    """The step of each code in the upper half of full delay tables less
    the step of the code half the codes below, the worst with its sign
    over every table; the wrap from the last code pairs with the step into
    the upper half."""
    if isinstance(tables, numpy.ndarray) and tables.ndim == 1:
        tables = [tables]
    differences = []
    for table in tables:
        steps = code_steps(table, period)
        if steps.size % 2:
            raise ValueError("a table of %d codes has no two halves" % steps.size)
        half = steps.size // 2
        differences.append(steps[half:] - steps[:half])
    if not differences:
        raise ValueError("no delay tables")
    return worst(numpy.concatenate(differences))


def departure(codes, probe_codes, delays, period, total):
    """Largest distance of the delay table of a set of codes from straight
    lines between the probe codes, continued through the wrap at total."""
    codes = code_set(codes, total)
    delays = numpy.asarray(delays, dtype=float)
    probes = [int(code) for code in probe_codes]
    if codes.shape != delays.shape:
        raise ValueError("codes and delays must be 1-D arrays of one length")
    if not numpy.all(numpy.isfinite(delays)):
        raise ValueError("delays hold NaN or infinite values")
    if not probes or sorted(probes) != probes or probes[0] != 0:
        raise ValueError("probe codes must rise from 0: %s" % probes)
    lookup = {int(code): delay for code, delay in zip(codes, delays)}
    missing = [code for code in probes if code not in lookup]
    if missing:
        raise ValueError("no delay at probe codes %s" % missing)
    knots = numpy.array(probes + [total], dtype=float)
    values = numpy.array([lookup[code] for code in probes] + [lookup[0] + period])
    return float(numpy.max(numpy.abs(delays - numpy.interp(codes, knots, values))))


# ----------------------------------------------------------------------------
# Duty cycle
# ----------------------------------------------------------------------------
def crossing_capacitance(first_charge, second_charge, vdd, tolerance=0.1):
    """The capacitance that draws a pin's charge up to its mid-swing
    crossing: twice the mean magnitude of the charges of two successive
    edges, each up to its crossing, over vdd. The two must be of opposite
    sign and agree within tolerance."""
    first = check_number(first_charge, "first_charge")
    second = check_number(second_charge, "second_charge")
    vdd = check_number(vdd, "vdd")
    if vdd <= 0:
        raise ValueError("vdd must be positive, got %g" % vdd)
    if first * second >= 0:
        raise ValueError("charges %g C and %g C are not of two opposite edges"
                         % (first, second))
    mean = (abs(first) + abs(second)) / 2
    if abs(abs(first) - abs(second)) > tolerance * mean:
        raise ValueError("the charges of two edges, %g C and %g C, differ by more than"
                         " %g of their mean" % (first, second, tolerance))
    return 2 * mean / vdd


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


def spacing_errors(first, second, period):
    """Duty-cycle error between two complementary clocks (clk_a, clk_b):
    for each edge of first, the edge of second in the period before it,
    plus half a period, less the edge of first. Positive when second is
    late."""
    period = check_number(period, "period")
    first = numpy.asarray(first, dtype=float)
    second = numpy.sort(numpy.asarray(second, dtype=float))
    if first.ndim != 1 or first.size == 0 or not numpy.all(numpy.isfinite(first)):
        raise ValueError("first must be a non-empty 1-D array of finite times")
    errors = []
    for edge in first:
        before = second[(second < edge) & (second > edge - period)]
        if before.size != 1:
            raise ValueError("%d edges of the second clock in the period before %g s"
                             % (before.size, edge))
        errors.append(before[0] + period / 2 - edge)
    return numpy.asarray(errors)


# ----------------------------------------------------------------------------
# Drift
# ----------------------------------------------------------------------------
def settled_delay(reference, clock, period, count=2, tolerance=0.2e-12):
    """Delay modulo the period of the last clock edge after its latest
    reference edge; the last count edges must agree within tolerance."""
    period = check_number(period, "period")
    clock = numpy.sort(numpy.asarray(clock, dtype=float))
    if clock.ndim != 1 or clock.size < count or count < 2:
        raise ValueError("need %d clock edges or more" % max(count, 2))
    last = clock[-count:]
    spread = numpy.diff(last) - period
    if numpy.max(numpy.abs(spread)) > tolerance:
        raise ValueError("last %d clock periods differ from the strobe's by up to %g s"
                         % (count - 1, worst(spread)))
    windows = [(last[-1], last[-1] + period / 4)]
    return float(code_phases(reference, last[-1:], windows, period)[0])


def drift(strobe_base, strobe_moved, data_base, data_moved):
    """Movement of the sampling point: change of the strobe delay less the
    change of the data delay."""
    values = [check_number(value, name) for value, name in (
        (strobe_base, "strobe_base"), (strobe_moved, "strobe_moved"),
        (data_base, "data_base"), (data_moved, "data_moved"))]
    return (values[1] - values[0]) - (values[3] - values[2])


def retrain_step(drift_per_step, step, limit):
    """The change of a condition (in the units of step) that moves the
    sampling point by limit, at drift_per_step for each step."""
    drift_per_step = check_number(drift_per_step, "drift_per_step")
    step, limit = check_number(step, "step"), check_number(limit, "limit")
    if step <= 0 or limit <= 0:
        raise ValueError("step and limit must be positive")
    if drift_per_step == 0:
        return float("inf")
    return limit / abs(drift_per_step) * step
