# ----------------------------------------------------------------------------
# energy.py: supply energy and read energy per bit
# ----------------------------------------------------------------------------

import numpy

from samphire.measure.bits import check_number, check_waveform


def energy(t, current, voltage, t0, t1):
    """Energy in J that one supply delivers from t0 to t1.

    ngspice gives a source's current flowing into its + terminal, so a
    supply that delivers power has a negative current and the result is
    the integral of -v*i. A net energy of zero or less raises, because it
    means a probe on the wrong source or a flipped sign.
    """
    t, current = check_waveform(t, current)
    if voltage is None:
        raise ValueError("no supply voltage")
    if numpy.ndim(voltage) == 0:
        voltage = numpy.full_like(t, check_number(voltage, "voltage"))
    t, current, voltage = check_waveform(t, current, voltage)
    t0 = check_number(t0, "t0")
    t1 = check_number(t1, "t1")
    if t1 <= t0:
        raise ValueError("need t0 < t1, got %r and %r" % (t0, t1))
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError("%g s to %g s is outside the waveform (%g s to %g s)"
                         % (t0, t1, t[0], t[-1]))

    # trapezoids on the window, ends interpolated
    power = -voltage * current
    inside = (t > t0) & (t < t1)
    times = numpy.concatenate([[t0], t[inside], [t1]])
    values = numpy.concatenate([[numpy.interp(t0, t, power)], power[inside],
                                [numpy.interp(t1, t, power)]])
    total = float(numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(times)))

    if not total > 0:
        raise ValueError("supply delivers %g J from %g s to %g s; a delivering "
                         "supply has negative current" % (total, t0, t1))
    return total


def energy_per_bit(parts, bits, weights):
    """Weighted sum of part energies (J) over the bit count, in pJ/bit.

    weights must name exactly the parts, for example 1/8 for the strobe path
    that a byte shares.
    """
    if not parts:
        raise ValueError("no energy parts")
    if weights is None:
        raise ValueError("no weights")
    missing = sorted(set(weights) - set(parts))
    unweighted = sorted(set(parts) - set(weights))
    if missing:
        raise ValueError("no energy for %s" % ", ".join(missing))
    if unweighted:
        raise ValueError("no weight for %s" % ", ".join(unweighted))
    if isinstance(bits, bool) or not isinstance(bits, (int, numpy.integer)) or bits <= 0:
        raise ValueError("bits must be a positive integer, got %r" % (bits,))

    total = 0.0
    for name, value in parts.items():
        value = check_number(value, "energy of %s" % name)
        weight = check_number(weights[name], "weight of %s" % name)
        if value <= 0:
            raise ValueError("energy of %s must be positive, got %r" % (name, value))
        if weight <= 0:
            raise ValueError("weight of %s must be positive, got %r" % (name, weight))
        total += weight * value
    return total / bits * 1e12
