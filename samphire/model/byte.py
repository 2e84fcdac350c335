# ----------------------------------------------------------------------------
# byte.py: eight bit lanes of one byte against a read burst
# ----------------------------------------------------------------------------
"""A byte of eight bit lanes sharing one strobe, as the training logic sees
it. Each lane has its own skew, crosstalk, offset and tap code, and its two
neighbours send their own PRBS7 bursts, started at other seeds.
"""

from collections import OrderedDict
from dataclasses import dataclass

import numpy

from samphire.measure import prbs
from samphire.model.link import (Link, ModelError, bit_pattern, finite_array,
                                 finite_number, integer)
from samphire.model.params import STROBE_CODES, TAP_CODES, UI, VREF_CODES

BITS = 8
WORD = 8
PREAMBLE_UI = 16
POSTAMBLE_UI = 16
CACHE_ENTRIES = 32

# A receiver offset twice the pad's high level at the pad, with Vref at
# code 0, still sits above every pad voltage plus the full tap, so that bit
# decides 0 at every strobe, Vref and tap code.
CLOSED_OFFSET = 0.5

# ----------------------------------------------------------------------------
# Spreads of a byte
# ----------------------------------------------------------------------------
# Bit-to-bit skew within a byte, which has no per-bit deskew. Traces
# matched within +-0.5 mm (+-3.3 ps, 1.9 ps rms) and about 2 ps rms from
# each of the DRAM's and the AP's own bit paths add to 3.4 ps rms, taken
# up to 4 ps.
SKEW_RMS = 4e-12

# Far-end crosstalk as a fraction of a neighbour's dv/dt. A 0.25 V edge of
# about 50 ps at the pad is 5 V/ns, so 1 ps gives 5 mV (2% of the swing)
# from each neighbour, a usual figure for a byte routed at tight pitch.
CROSSTALK_MEAN = 1.0e-12
CROSSTALK_RMS = 0.3e-12

# Receiver offset at the pad, the design target of architecture section 4.2.
OFFSET_RMS = 4e-3

SEEDS = {"skew": 9601, "crosstalk": 9602, "offset": 9603, "neighbour": 9604}
SPREADS = ("ideal", "typical", "closed")
CLOSED_BIT = 13          # byte 1, bit 5


@dataclass
class BitSpec:
    """One bit lane's departures from the nominal lane."""

    skew: float = 0.0           # s, added to the bit's data delay
    crosstalk: float = 0.0      # s, times the neighbours' dv/dt
    offset: float = 0.0         # V at the pad
    closed: bool = False
    stuck: object = None        # None, 0 or 1
    tap_steps: object = None    # None or 32 tap weights in V at the summer output


def spread(name, seed):
    """16 bits of two bytes: ideal, typical (the spreads above) or closed
    (typical, with CLOSED_BIT closed)."""
    if name not in SPREADS:
        raise ModelError("no spread named %r; known: %s" % (name, ", ".join(SPREADS)))
    seed = integer(seed, "seed", 0, 2 ** 32 - 1)
    count = 2 * BITS
    if name == "ideal":
        return [BitSpec() for _ in range(count)]

    def draw(quantity):
        return numpy.random.default_rng([SEEDS[quantity], seed])

    skew = draw("skew").normal(0.0, SKEW_RMS, count)
    crosstalk = numpy.maximum(draw("crosstalk").normal(CROSSTALK_MEAN, CROSSTALK_RMS, count), 0.0)
    offset = draw("offset").normal(0.0, OFFSET_RMS, count)
    bits = [BitSpec(skew=float(s), crosstalk=float(x), offset=float(o))
            for s, x, o in zip(skew, crosstalk, offset)]
    if name == "closed":
        bits[CLOSED_BIT].closed = True
    return bits


def neighbour_seeds(neighbour_seed):
    """PRBS7 seeds of each bit's two neighbours, never the burst's own 0x7F."""
    rng = numpy.random.default_rng([SEEDS["neighbour"], neighbour_seed])
    return rng.integers(1, 0x7F, size=(BITS, 2))


# ----------------------------------------------------------------------------
# Byte
# ----------------------------------------------------------------------------
def check_bit(bit, index):
    if not isinstance(bit, BitSpec):
        raise ModelError("bit %d is %s, not a BitSpec" % (index, type(bit).__name__))
    for name in ("skew", "crosstalk", "offset"):
        finite_number(getattr(bit, name), "bit %d %s" % (index, name))
    if abs(bit.skew) >= UI:
        raise ModelError("bit %d skew of %g s is a whole UI or more" % (index, bit.skew))
    if bit.crosstalk < 0:
        raise ModelError("bit %d crosstalk must not be negative" % index)
    if not isinstance(bit.closed, (bool, numpy.bool_)):
        raise ModelError("bit %d closed must be True or False" % index)
    if bit.stuck is not None and (isinstance(bit.stuck, bool) or bit.stuck not in (0, 1)):
        raise ModelError("bit %d stuck must be None, 0 or 1, got %r" % (index, bit.stuck))
    if bit.tap_steps is not None:
        finite_array(bit.tap_steps, "bit %d tap_steps" % index, size=TAP_CODES)


class ByteModel:
    """Eight bit lanes of one byte at one corner on one channel."""

    def __init__(self, params, bits, neighbour_seed):
        self.link = Link(params)
        if bits is None or len(bits) != BITS:
            raise ModelError("a byte takes %d BitSpecs, got %s"
                             % (BITS, None if bits is None else len(bits)))
        for index, bit in enumerate(bits):
            check_bit(bit, index)
        self.bits = list(bits)
        self.neighbour_seed = integer(neighbour_seed, "neighbour_seed", 0, 2 ** 32 - 1)
        self.seeds = neighbour_seeds(self.neighbour_seed)

        self.skew = numpy.array([b.skew for b in bits], float)
        self.crosstalk = numpy.array([b.crosstalk for b in bits], float)
        self.offset = numpy.array([b.offset + (CLOSED_OFFSET if b.closed else 0.0)
                                   for b in bits], float)
        self.stuck = numpy.array([-1 if b.stuck is None else int(b.stuck) for b in bits])
        self.tables = numpy.stack([self.bit_table(b) for b in bits])
        self._inputs = OrderedDict()
        self._coupled = {}
        self._aggressors = {}

    def bit_table(self, bit):
        """The measured transfer, or the code-0 transfer plus tap_steps."""
        table = self.link.table
        if bit.tap_steps is None:
            return table
        base = table[0].mean(axis=0)
        steps = numpy.asarray(bit.tap_steps, float)
        own = numpy.empty_like(table)
        own[:, 0, :] = base[None, :] + steps[:, None]
        own[:, 1, :] = base[None, :] - steps[:, None]
        if own[:, :, 0].max() >= 0 or own[:, :, -1].min() <= 0:
            raise ModelError("tap_steps push the transfer past its saturated ends")
        return own

    # ------------------------------------------------------------------------
    # Burst
    # ------------------------------------------------------------------------
    @staticmethod
    def edge_count(size, preamble_ui, postamble_ui):
        """Whole words of strobe edges over preamble, pattern and postamble,
        so a short postamble removes the last words. The deserialiser's own
        retiming edges after a word are not modelled."""
        integer(preamble_ui, "preamble_ui", 0, 1024)
        integer(postamble_ui, "postamble_ui", 0, 1024)
        if preamble_ui % 2 or postamble_ui % 2:
            raise ModelError("preamble and postamble are whole strobe cycles (even UI)")
        return WORD * ((preamble_ui + size + postamble_ui) // WORD)

    def aggressors(self, size):
        """Sum of each bit's two neighbours' bits, (8, size)."""
        if size in self._aggressors:
            return self._aggressors[size]
        burst = numpy.zeros((BITS, size))
        for index, pair in enumerate(self.seeds):
            for seed in pair:
                if size == prbs.BURST_BITS:
                    burst[index] += prbs.read_burst(int(seed))
                else:
                    burst[index] += prbs.prbs7(size, int(seed))
        self._aggressors[size] = burst
        return burst

    def coupled(self, codes, size, preamble_ui, count):
        """Crosstalk's share of the summer input, (8, codes, count). It does
        not depend on the victim's pattern, so it is kept per code."""
        keys = [(int(c), size, preamble_ui, count) for c in codes]
        missing = sorted({key[0] for key in keys if key not in self._coupled})
        if missing:
            phases = self.link.sample_phases(numpy.array(missing), preamble_ui)
            phases = numpy.broadcast_to(phases, (BITS,) + phases.shape)
            values = self.crosstalk[:, None, None] * self.link.coupled_input(
                self.aggressors(size), phases, count)
            for index, code in enumerate(missing):
                self._coupled[(code, size, preamble_ui, count)] = values[:, index]
        return numpy.stack([self._coupled[key] for key in keys], axis=1)

    def inputs(self, strobe_codes, pattern, preamble_ui, count):
        """Pad-referred summer inputs at every edge, (8, codes, count)."""
        codes = numpy.asarray(strobe_codes, int)
        key = (codes.tobytes(), pattern.tobytes(), preamble_ui, count)
        if key in self._inputs:
            self._inputs.move_to_end(key)
            return self._inputs[key]
        phases = self.link.sample_phases(codes, preamble_ui)
        phases = numpy.broadcast_to(phases, (BITS,) + phases.shape)
        x = self.link.summer_input(pattern, phases, count, skew=self.skew[:, None])
        if self.crosstalk.any():
            x = x + self.coupled(codes, len(pattern), preamble_ui, count)
        if len(self._inputs) >= CACHE_ENTRIES:
            self._inputs.popitem(last=False)
        self._inputs[key] = x
        return x

    def outputs(self, x, vref_code, tap_codes):
        """Summer outputs with the tap fully at state 0 and at state 1.

        x is (8, codes, count); tap_codes (8,) give (8, codes, count) and
        (8, T) a grid (8, T, codes, count). The arrays are laid out edge
        first in memory, as decide reads them.
        """
        taps = numpy.asarray(tap_codes, int)
        if taps.ndim == 2:
            x = x[:, None]
        shift = self.link.shift(vref_code, self.offset)
        shift = shift.reshape((BITS,) + (1,) * (x.ndim - 1))
        codes = taps.reshape(taps.shape + (1,) * (x.ndim - taps.ndim))
        lane = numpy.arange(BITS).reshape((BITS,) + (1,) * (x.ndim - 1))

        def edge_first(array):
            return numpy.moveaxis(numpy.asarray(array), -1, 0)

        located = self.link.locate(edge_first(x) - edge_first(shift))
        shape = numpy.broadcast_shapes(x.shape, codes.shape)
        result = []
        for state in (0, 1):
            values = self.link.lookup(self.tables, edge_first(codes), state, None,
                                      lane=edge_first(lane), located=located)
            values = numpy.broadcast_to(values, (shape[-1],) + shape[:-1])
            result.append(numpy.moveaxis(values, 0, -1))
        return result[0], result[1]

    def check_codes(self, vref_code, tap_codes):
        integer(vref_code, "vref_code", 0, VREF_CODES - 1)
        if tap_codes is None:
            raise ModelError("tap_codes are missing")
        taps = numpy.asarray(tap_codes)
        if taps.ndim not in (1, 2) or taps.shape[0] != BITS or taps.size == 0:
            raise ModelError("tap_codes must hold %d codes, got shape %s" % (BITS, taps.shape))
        for index, code in enumerate(taps.reshape(-1).tolist()):
            integer(code, "tap code %d" % index, 0, TAP_CODES - 1)

    def run(self, strobe_codes, vref_code, tap_codes, pattern,
            preamble_ui=PREAMBLE_UI, postamble_ui=POSTAMBLE_UI, history=True):
        """Decisions and tap history at several strobe codes.

        tap_codes (8,) give arrays of (8, codes, count), and a grid of tap
        codes (8, T) arrays of (8, T, codes, count).
        """
        self.check_codes(vref_code, tap_codes)
        pattern = bit_pattern(pattern)
        strobe_codes = numpy.atleast_1d(numpy.asarray(strobe_codes))
        if strobe_codes.ndim != 1:
            raise ModelError("strobe_codes must be 1-D")
        for code in strobe_codes.tolist():
            integer(code, "strobe_code", 0, STROBE_CODES - 1)
        count = self.edge_count(len(pattern), preamble_ui, postamble_ui)
        x = self.inputs(strobe_codes, pattern, preamble_ui, count)
        low, high = self.outputs(x, vref_code, tap_codes)
        result = {"x": x, "low": low, "high": high, "count": count}
        if history:
            decisions, result["w"], result["target"], result["start"] = \
                self.link.decide(low, high)
        else:
            decisions = self.link.decide(low, high, history=False)
        stuck = self.stuck >= 0
        if stuck.any():
            decisions[stuck] = self.stuck[stuck].reshape((-1,) + (1,) * (decisions.ndim - 1))
        result["decisions"] = decisions
        return result

    def decisions(self, strobe_codes, vref_code, tap_codes, pattern,
                  preamble_ui=PREAMBLE_UI, postamble_ui=POSTAMBLE_UI):
        return self.run(strobe_codes, vref_code, tap_codes, pattern,
                        preamble_ui, postamble_ui, history=False)["decisions"]

    def stream(self, strobe_code, vref_code, tap_codes, pattern,
               preamble_ui=PREAMBLE_UI, postamble_ui=POSTAMBLE_UI):
        """Slicer decisions of every bit at every strobe edge, (8, n_edges)
        int8, oldest first; 8 edges make one rx_word."""
        integer(strobe_code, "strobe_code", 0, STROBE_CODES - 1)
        return self.decisions([strobe_code], vref_code, tap_codes, pattern,
                              preamble_ui, postamble_ui)[:, 0, :]


# ----------------------------------------------------------------------------
# Closed bit
# ----------------------------------------------------------------------------
def closed_margin(model, bit):
    """Largest summer output that the bit can reach at any strobe, Vref and
    tap code. A negative value means every decision is 0 at every setting,
    so no burst that holds a 1 can pass.

    The summer input is bounded by the sum of the positive parts of the
    pulse at one phase, and the crosstalk by the sum of |dq/dt|, both over
    every breakpoint of the interpolated pulse. The tap mix lies between
    its two states, and Vref code 0 gives the largest input.
    """
    link = model.link
    phases = numpy.unique(numpy.mod(link.pulse_t, UI))
    span = int(numpy.ceil((link.pulse_t[-1] - link.pulse_t[0]) / UI)) + 2
    times = phases[:, None] + (numpy.arange(span) - 1)[None, :] * UI
    pulse = numpy.interp(times, link.pulse_t, link.pulse, left=0.0, right=0.0)
    slope = numpy.interp(times, link.pulse_t, link.slope, left=0.0, right=0.0)
    signal = float(numpy.maximum(pulse, 0.0).sum(axis=1).max())
    coupled = 2 * model.crosstalk[bit] * float(numpy.abs(slope).sum(axis=1).max())

    largest = signal + coupled - float(link.shift(0, model.offset[bit]))
    sweep = link.sweep_v
    table = model.tables[bit]
    below = sweep <= largest
    ends = numpy.array([numpy.interp(largest, sweep, table[c, s])
                        for c in range(TAP_CODES) for s in range(2)])
    inside = table[:, :, below].max() if below.any() else -numpy.inf
    return float(max(ends.max(), inside))
