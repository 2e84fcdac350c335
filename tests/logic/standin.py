# ----------------------------------------------------------------------------
# standin.py: small byte model for the training tests
# ----------------------------------------------------------------------------
"""A deliberately simple byte model with the link model's interface.

It samples the pad pulse at each receiver edge, with no summer pole, no
crosstalk and no noise, so it is good enough to drive the training logic
in tests but is never used for a figure.
"""

import zlib
from dataclasses import dataclass

import numpy

from samphire.model.params import TCK, UI, VREF_STEP

BURST_BITS = 128


@dataclass
class BitSpec:
    skew: float = 0.0
    crosstalk: float = 0.0
    offset: float = 0.0
    closed: bool = False
    stuck: int = None
    tap_steps: list = None


class ByteModel:
    def __init__(self, params, bits, neighbour_seed):
        if len(bits) != 8:
            raise ValueError("a byte has 8 bits, got %d" % len(bits))
        self.params = params
        self.bits = list(bits)
        self.seed = int(neighbour_seed)
        self.pulse_t = numpy.asarray(params.pulse_t, float)
        self.pulse_v = numpy.asarray(params.pulse_v, float)
        self.sweep_v = numpy.asarray(params.sweep_v, float)
        self.transfer = numpy.asarray(params.transfer, float)

    def edges(self, preamble_ui, postamble_ui):
        # the last word needs one more sampling edge and a retiming edge
        total = preamble_ui + BURST_BITS + postamble_ui
        if postamble_ui >= 8:
            return total
        return 8 * ((total - 2) // 8)

    def stream(self, strobe_code, vref_code, tap_codes, pattern, preamble_ui=16,
               postamble_ui=16):
        pattern = numpy.asarray(pattern, float)
        if pattern.shape != (BURST_BITS,):
            raise ValueError("pattern must hold %d bits" % BURST_BITS)
        count = self.edges(preamble_ui, postamble_ui)
        edge = numpy.arange(count)
        instant = (-preamble_ui * UI + edge * UI + self.params.strobe_delay(strobe_code)
                   + self.params.slicer_instant - self.params.summer_delay
                   + numpy.where(edge % 2 == 1, self.params.duty_error, 0.0))
        vref = vref_code * VREF_STEP
        offsets = numpy.arange(BURST_BITS) * UI
        decisions = numpy.zeros((8, count), numpy.int8)
        for lane, spec in enumerate(self.bits):
            if spec.stuck is not None:
                decisions[lane] = int(spec.stuck)
                continue
            if spec.closed:
                key = "%d %d %d %s" % (self.seed, lane, strobe_code, list(tap_codes))
                rng = numpy.random.default_rng(zlib.crc32(key.encode()) + vref_code)
                decisions[lane] = rng.integers(0, 2, count)
                continue
            t = instant[:, None] - spec.skew - offsets[None, :]
            pad = numpy.interp(t, self.pulse_t, self.pulse_v, left=0.0, right=0.0) @ pattern
            pad = pad + spec.offset - vref + self.params.sweep_vref
            code = int(tap_codes[lane])
            if spec.tap_steps is None:
                low = numpy.interp(pad, self.sweep_v, self.transfer[code][0])
                high = numpy.interp(pad, self.sweep_v, self.transfer[code][1])
            else:
                flat = numpy.interp(pad, self.sweep_v, self.transfer[0][0])
                low = flat + spec.tap_steps[code]
                high = flat - spec.tap_steps[code]
            previous = 0
            for j in range(count):
                previous = int((high[j] if previous else low[j]) > 0.0)
                decisions[lane, j] = previous
        return decisions


def standin_params(channel="board"):
    """A BlockParams built from the project's channel pulse, typical values."""
    from samphire import channel as channels
    from samphire.model.params import BlockParams

    t, v = channels.pulse_response(channel)
    peak = t[int(numpy.argmax(v))]
    keep = t <= peak + 16 * UI
    sweep_vref = 0.125
    sweep_v = numpy.linspace(-0.10, 0.40, 101)
    gain, limit, step = 1.3, 0.15, 1.13e-3
    shape = limit * numpy.tanh(gain * (sweep_v - sweep_vref) / limit)
    transfer = [[list(shape + gain * step * code), list(shape - gain * step * code)]
                for code in range(32)]
    codes = list(range(0, 256, 32))
    delays = [peak + 0.3e-9 + code * TCK / 256 for code in codes]
    return BlockParams(
        corner="tt", vdd=0.7, vddq=0.5,
        pulse_t=list(t[keep][::2]), pulse_v=list(v[keep][::2]),
        odt_code=16, odt_ohms=40.0,
        sweep_vref=sweep_vref, sweep_v=list(sweep_v), transfer=transfer,
        summer_delay=12e-12, summer_tau=10e-12, slicer_instant=8e-12,
        loop_delay=55e-12, strobe_codes=codes, strobe_delays=delays,
        duty_error=3e-12, notes=["test stand-in, not measured"])
