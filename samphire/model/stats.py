# ----------------------------------------------------------------------------
# stats.py: statistical eye and bathtub at an estimated 1e-12
# ----------------------------------------------------------------------------
"""An estimate of the error rate against sampling phase at the trained
codes, under stated assumptions, never a measured rate.

Assumptions: random, independent data on the bit and on its two neighbours;
every previous decision correct (no error propagation); Gaussian input
noise of NOISE_RMS at the pad; Gaussian random jitter of JITTER_RMS between
data and sampling clock. Moving the sampling phase moves both slices' clock
edges, so the tap keeps its timing from the other slice's edge; its state at
the sample is the decision one bit back, settled from the one three bits
back.

For each slice and phase, the residual ISI is the distribution of the
pulse's cursors other than the main cursor and the bits one and three back
(which set the tap), plus the neighbours' crosstalk cursors, each a two-point
distribution, convolved on a voltage grid. Cursors that stay below 0.1 mV at
every phase join the noise as a Gaussian of their variance. Each of the eight cases of those
three bits then meets the trip point of its tap mix with the Gaussian noise
added, and the error rates are averaged. The bathtub is convolved with the
jitter's density, and margin_1e12_ui is the width of the opening around the
trained sampling instant where it stays at or below 1e-12.
"""

import numpy
import scipy.special

from samphire.model.link import ModelError, integer
from samphire.model.params import TAP_CODES, UI, VREF_CODES

NOISE_RMS = 2e-3
JITTER_RMS = 1e-12
TARGET = 1e-12
VOLT_STEP = 0.2e-3
PHASE_STEP = 0.5e-12
SMALL_CURSOR = 0.1e-3
JITTER_SPAN = 8             # sigma either side
PHASE_SPAN = UI / 2 + JITTER_SPAN * JITTER_RMS
FLOOR = 1e-30


def assumptions():
    return ("estimate with %.1f mV rms Gaussian input noise, %.1f ps rms Gaussian jitter, "
            "random data and correct previous decisions" % (NOISE_RMS * 1e3, JITTER_RMS * 1e12))


def isi_density(cursors, step=VOLT_STEP):
    """Density of sum_m b[m] c[m] for random bits, each row its own cursors.

    cursors (rows, m). Returns (levels, density (rows, levels)); each
    cursor's mass is split between the two nearest levels.
    """
    cursors = numpy.asarray(cursors, float)
    rows = cursors.shape[0]
    low = numpy.minimum(cursors, 0).sum(axis=1).min()
    high = numpy.maximum(cursors, 0).sum(axis=1).max()
    first = int(numpy.floor(low / step)) - 1
    size = int(numpy.ceil(high / step)) - first + 2
    levels = (first + numpy.arange(size)) * step
    density = numpy.zeros((rows, size))
    whole = numpy.floor(cursors / step).astype(int)
    part = cursors / step - whole
    for row in range(rows):
        current = numpy.zeros(size)
        current[-first] = 1.0
        for shift, share in zip(whole[row].tolist(), part[row].tolist()):
            moved = 0.5 * current
            for offset, weight in ((shift, 0.5 * (1 - share)), (shift + 1, 0.5 * share)):
                if offset >= 0:
                    moved[offset:] += weight * current[:size - offset]
                else:
                    moved[:offset] += weight * current[-offset:]
            current = moved
        density[row] = current
    return levels, density


def trip_point(model, bit, tap_code, w):
    """Shifted summer input at which the tap mix w crosses zero."""
    table = model.tables[bit, tap_code]
    mix = (1 - w) * table[0] + w * table[1]
    sweep = model.link.sweep_v
    above = numpy.nonzero(mix > 0)[0]
    if above.size == 0 or above[0] == 0:
        raise ModelError("the summer's transfer does not cross zero inside its sweep")
    i = above[0]
    return float(sweep[i - 1] - mix[i - 1] * (sweep[i] - sweep[i - 1]) / (mix[i] - mix[i - 1]))


def slice_bathtub(model, bit, parity, strobe_code, vref_code, tap_code, phases,
                  preamble_ui=16):
    """Error rate against sampling phase of one slice, before jitter."""
    link = model.link
    p = link.params
    skew = model.skew[bit]
    sample = link.sample_phases(strobe_code, preamble_ui)[parity]
    lead = int(link.bit_at_edge(numpy.array([sample]), numpy.array(skew))[0])

    # cursors of bits m back, at every phase
    start = sample - skew + lead * UI
    first = int(numpy.floor((link.pulse_t[0] - start - PHASE_SPAN) / UI))
    last = int(numpy.ceil((link.pulse_t[-1] - start + PHASE_SPAN) / UI))
    m = numpy.arange(first, last + 1)
    times = start + phases[:, None] + m[None, :] * UI
    victim = numpy.interp(times, link.pulse_t, link.pulse, left=0.0, right=0.0)
    coupled = model.crosstalk[bit] * numpy.interp(times + skew, link.pulse_t, link.slope,
                                                  left=0.0, right=0.0)
    held = {0: victim[:, m == 0][:, 0], 1: victim[:, m == 1][:, 0], 3: victim[:, m == 3][:, 0]}
    rest = victim[:, ~numpy.isin(m, (0, 1, 3))]
    spread = [rest]
    if model.crosstalk[bit] != 0:
        spread += [coupled, coupled]
    spread = numpy.concatenate(spread, axis=1)

    # cursors that never reach SMALL_CURSOR join the noise as a Gaussian
    small = numpy.abs(spread).max(axis=0) < SMALL_CURSOR
    noise = numpy.sqrt(NOISE_RMS ** 2 + (spread[:, small] ** 2).sum(axis=1) / 4)[:, None]
    levels, density = isi_density(spread[:, ~small])
    levels = levels[None, :] + spread[:, small].sum(axis=1)[:, None] / 2

    # each case of the bit, the bit one back and three back
    shift = float(link.shift(vref_code, model.offset[bit]))
    after = float(link.settle(link.switch_to_sample[parity]))
    rate = numpy.zeros(len(phases))
    for one_back in (0, 1):
        for three_back in (0, 1):
            if link.switch_to_sample[parity] >= 0:
                w = one_back + (three_back - one_back) * after
            else:
                w = three_back
            trip = shift + trip_point(model, bit, tap_code, w)
            base = one_back * held[1] + three_back * held[3]
            for sent in (0, 1):
                level = base + sent * held[0]
                distance = (level[:, None] + levels - trip) / noise
                wrong = scipy.special.ndtr(-distance if sent else distance)
                rate += (density * wrong).sum(axis=1) / 8
    return rate


def jittered(rate, step=PHASE_STEP):
    offsets = numpy.arange(-JITTER_SPAN * JITTER_RMS, JITTER_SPAN * JITTER_RMS + step / 2, step)
    kernel = numpy.exp(-0.5 * (offsets / JITTER_RMS) ** 2)
    kernel /= kernel.sum()
    return numpy.convolve(rate, kernel, mode="same")


def opening(phases, rate, target=TARGET):
    """(left, right) of the run at or below target around phase 0, or None;
    the edges are interpolated on log rate."""
    log_rate = numpy.log10(numpy.maximum(rate, FLOOR))
    level = numpy.log10(target)
    middle = int(numpy.argmin(numpy.abs(phases)))
    if log_rate[middle] > level:
        return None
    edges = []
    for direction in (-1, 1):
        index = middle
        while 0 <= index + direction < len(phases) and log_rate[index + direction] <= level:
            index += direction
        outside = index + direction
        if not 0 <= outside < len(phases):
            raise ModelError("the bathtub stays below %g over the whole phase span" % target)
        share = (level - log_rate[index]) / (log_rate[outside] - log_rate[index])
        edges.append(phases[index] + share * (phases[outside] - phases[index]))
    return edges[0], edges[1]


def bathtub(model, bit, strobe_code, vref_code, tap_code, preamble_ui=16):
    """Bathtub of one bit at the trained codes, both slices.

    Returns phases (s, from the sampling instant), the jittered error rate
    of each slice (2, phases), each slice's opening at 1e-12 and
    margin_1e12_ui, the smaller slice's opening in UI.
    """
    integer(bit, "bit", 0, len(model.offset) - 1)
    integer(vref_code, "vref_code", 0, VREF_CODES - 1)
    integer(tap_code, "tap_code", 0, TAP_CODES - 1)
    if model.stuck[bit] >= 0:
        raise ModelError("bit %d is stuck; it has no bathtub" % bit)
    steps = int(numpy.ceil(PHASE_SPAN / PHASE_STEP))
    phases = numpy.arange(-steps, steps + 1) * PHASE_STEP
    rates, windows = [], []
    for parity in (0, 1):
        rate = jittered(slice_bathtub(model, bit, parity, strobe_code, vref_code, tap_code,
                                      phases, preamble_ui))
        keep = numpy.abs(phases) <= UI / 2 + 1e-18
        rates.append(rate[keep])
        windows.append(opening(phases[keep], rate[keep]))
    phases = phases[numpy.abs(phases) <= UI / 2 + 1e-18]
    widths = [0.0 if w is None else (w[1] - w[0]) / UI for w in windows]
    return {"phases": phases, "rates": numpy.array(rates), "windows": windows,
            "margin_1e12_ui": float(min(widths)), "basis": assumptions()}


def byte_margins(model, strobe_code, vref_code, tap_codes, flags=None):
    """margin_1e12_ui of every bit that is neither stuck nor flagged."""
    flags = [False] * len(model.offset) if flags is None else flags
    out = {}
    for bit, code in enumerate(tap_codes):
        if flags[bit] or model.stuck[bit] >= 0:
            continue
        out[bit] = bathtub(model, bit, strobe_code, vref_code, int(code))["margin_1e12_ui"]
    return out

