# ----------------------------------------------------------------------------
# test_model_fixture.py: stand-in block parameters for the model tests
# ----------------------------------------------------------------------------
"""Block parameters built from the channel model's pulse and simple stated
block values, for the model's tests only. The summer is a tanh of gain 3
and 0.3 V saturation plus a linear tap of 2.26 mV a code at the pad, two
sided; the strobe delay is linear over its codes and puts code 128 on the
summer input's peak."""

import numpy

from samphire import channel
from samphire.model.link import pole
from samphire.model.params import TAP_CODES, TCK, UI, BlockParams

GAIN = 3.0
SATURATION = 0.3
TAP_SPAN = 70e-3            # two-sided trip shift at code 31, at the pad
SWEEP_VREF = 0.125
SWEEP_HALF = 0.25
SWEEP_POINTS = 201
SPAN = 8e-9


def tap_step(code, span=TAP_SPAN, gain=GAIN):
    """Tap weight at the summer output: half the trip shift times the gain."""
    return code / (TAP_CODES - 1) * span / 2 * gain


def transfer(sweep_v, gain=GAIN, saturation=SATURATION, span=TAP_SPAN, vref=SWEEP_VREF,
             state_gain=(1.0, 1.0)):
    table = numpy.empty((TAP_CODES, 2, len(sweep_v)))
    for code in range(TAP_CODES):
        for state, sign in ((0, 1.0), (1, -1.0)):
            g = gain * state_gain[state]
            table[code, state] = saturation * numpy.tanh(g * (sweep_v - vref) / saturation) \
                + sign * tap_step(code, span, gain)
    return table


def from_pulse(t, v, corner="tt", summer_delay=15e-12, summer_tau=5e-12,
               slicer_instant=12e-12, loop_delay=75e-12, duty_error=1e-12,
               gain=GAIN, saturation=SATURATION, span=TAP_SPAN, centre_code=128,
               state_gain=(1.0, 1.0)):
    """BlockParams around any pad pulse on a uniform grid from 0 s."""
    t = numpy.asarray(t, float)
    v = numpy.asarray(v, float)
    filtered = pole(v, t[1] - t[0], summer_tau)
    peak = t[numpy.argmax(filtered)] + summer_delay
    at_centre = peak - slicer_instant + 2 * UI
    codes = [0, 64, 128, 192]
    delays = [at_centre + (c - centre_code) * TCK / 256 for c in codes]
    sweep = numpy.linspace(SWEEP_VREF - SWEEP_HALF, SWEEP_VREF + SWEEP_HALF, SWEEP_POINTS)
    return BlockParams(
        corner=corner, vdd=0.7, vddq=0.5,
        pulse_t=t.tolist(), pulse_v=v.tolist(), odt_code=16, odt_ohms=40.0,
        sweep_vref=SWEEP_VREF, sweep_v=sweep.tolist(),
        transfer=transfer(sweep, gain, saturation, span, SWEEP_VREF, state_gain).tolist(),
        summer_delay=summer_delay, summer_tau=summer_tau, slicer_instant=slicer_instant,
        loop_delay=loop_delay, strobe_codes=codes, strobe_delays=delays,
        duty_error=duty_error, notes=["test fixture, not a measurement"])


def channel_params(name="board", **values):
    t, v = channel.pulse_response(name)
    keep = t < SPAN
    return from_pulse(t[keep], v[keep], **values)


def triangle(height=0.25, start=200e-12, step=1e-12, span=2e-9, width=UI):
    """Pad pulse that rises and falls linearly over one UI each side."""
    t = numpy.arange(0.0, span, step)
    v = height * numpy.clip(1 - numpy.abs(t - start - width) / width, 0.0, None)
    return t, v


def cursors(values, start=200e-12, step=1e-12, span=3e-9):
    """Pad pulse of triangles one UI apart with the given heights."""
    t = numpy.arange(0.0, span, step)
    v = numpy.zeros_like(t)
    for index, height in enumerate(values):
        v += height * numpy.clip(1 - numpy.abs(t - start - (index + 1) * UI) / UI, 0.0, None)
    return t, v
