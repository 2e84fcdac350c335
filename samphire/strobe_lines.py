# ----------------------------------------------------------------------------
# strobe_lines.py: strobe code to interpolator line levels
# ----------------------------------------------------------------------------
"""The weight and quadrant-select lines that dq_byte_ctrl drives into the
interpolator (rtl/dq_strobe_lines.sv), as logic levels by port name."""

CODES = 256

# output resistance of the logic's line buffers, which every bench puts
# behind the lines because the mixers kick their enable gates on each edge
DRIVE_OHMS = 1000.0

# true lines in port order, each followed by its complement (name_n)
NAMES = (["weight0", "weight1"] + ["thermometer%d" % k for k in range(1, 16)]
         + ["weight6", "select_a", "select_b"])
PORTS = [port for name in NAMES for port in (name, name + "_n")]


def levels(code):
    """Level (0 or 1) of every line at one strobe code, by port in PORTS
    order.

    Odd quadrants run the weight backwards, so code w puts w/64 of the
    weight on the later phase of its quadrant, and weight6 keeps the 64th
    unit on the earlier phase.
    """
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError("strobe code %r is not an integer from 0 to %d" % (code, CODES - 1))
    odd, high = (code >> 6) & 1, (code >> 7) & 1
    weight = (code & 63) ^ (63 * odd)
    true = ([weight & 1, (weight >> 1) & 1]
            + [int(weight >> 2 >= step) for step in range(1, 16)]
            + [odd, high ^ odd, high])
    lines = {}
    for name, level in zip(NAMES, true):
        lines[name] = level
        lines[name + "_n"] = 1 - level
    return lines
