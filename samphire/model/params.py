# ----------------------------------------------------------------------------
# params.py: block parameters the link model takes from a corner
# ----------------------------------------------------------------------------
"""The link model's parameters, each measured by a short block simulation
at one corner (samphire.characterise) and never typed in.

Time origin. Every time below is taken in the bench DRAM's own time frame:
bit k of a burst leaves the DRAM's source at k * UI, and the DRAM's dqs_t
rises at the start of every even bit (edge-aligned strobe). DQ and DQS run
through the same channel model, so flight time cancels in every figure
that the model uses.

Previous-decision state. State 0 is a previous 0 from the other slice,
state 1 a previous 1. A previous 1 steers the tap so that it subtracts from
the summer output, which raises the trip point.
"""

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy

UI = 1 / 9.6e9
TCK = 2 * UI
VREF_STEP = 2.5e-3
VREF_CODES = 128
TAP_CODES = 32
STROBE_CODES = 256


@dataclass
class BlockParams:
    """One corner's measured blocks, as the model's equations use them."""

    corner: str
    vdd: float
    vddq: float

    # pad pulse: AP pad voltage for one DRAM bit of VDDQ (0 -> VDDQ for
    # one UI -> 0), on a uniform grid from the bit's start at the DRAM;
    # channel, DRAM driver and pad, AP pad and the ODT at odt_code
    pulse_t: list
    pulse_v: list
    odt_code: int
    odt_ohms: float

    # summer DC transfer v(out_p) - v(out_n) against the pad voltage, at
    # every tap code and both previous-decision states, with Vref at
    # sweep_vref; transfer[code][state][k] belongs to sweep_v[k]
    sweep_vref: float
    sweep_v: list
    transfer: list

    # summer dynamics: pad to output as a pure delay then one pole
    summer_delay: float
    summer_tau: float

    # slicer: clock-pin edge (VDD/2) to the instant at which it samples
    # the summer output, found by moving a summer-output step across it
    slicer_instant: float

    # DFE loop: the other slice's clock-pin edge to the middle of its tap
    # current's switching
    loop_delay: float

    # strobe path with the byte's clock load: absolute delay from a DRAM
    # dqs_t rising edge to clk_a rising at the slicers' clock pins, from
    # settled edges at the probe codes; the model interpolates between them
    # and code 256 is code 0 one strobe period later
    strobe_codes: list
    strobe_delays: list

    # clk_b rising less (clk_a rising + UI), settled
    duty_error: float

    notes: list = field(default_factory=list)

    def strobe_delay(self, code):
        """Absolute strobe delay at any code, interpolated (s)."""
        knots = list(self.strobe_codes) + [STROBE_CODES]
        values = list(self.strobe_delays) + [self.strobe_delays[0] + TCK]
        turns, code = divmod(code, STROBE_CODES)
        return float(numpy.interp(code, knots, values)) + turns * TCK

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        data = json.loads(Path(path).read_text())
        return cls(**data)
