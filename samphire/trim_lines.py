# ----------------------------------------------------------------------------
# trim_lines.py: duty-cycle trim code to bank line levels
# ----------------------------------------------------------------------------
"""The bank lines that dq_byte_ctrl drives into clk_tree's duty-cycle trim
(rtl/dq_trim_lines.sv), as logic levels by port name."""

BITS = 6
LOWEST, HIGHEST = -(1 << BITS), (1 << BITS) - 1

# A high line loads its bank unit. dcc_a loads the true phase (clk_a later),
# dcc_b the complement phase (clk_b later).
PORTS = ["dcc_a%d" % bit for bit in range(BITS)] + ["dcc_b%d" % bit for bit in range(BITS)]


def levels(code):
    """Level (0 or 1) of every bank line at one signed dcc_code, by port in
    PORTS order. -64 has no magnitude of its own and loads as -63."""
    if isinstance(code, bool) or not isinstance(code, int) or not LOWEST <= code <= HIGHEST:
        raise ValueError("dcc_code %r is not an integer from %d to %d" % (code, LOWEST, HIGHEST))
    magnitude = min(abs(code), HIGHEST)
    bank_a = magnitude if code < 0 else 0
    bank_b = magnitude if code > 0 else 0
    lines = {}
    for bit in range(BITS):
        lines["dcc_a%d" % bit] = (bank_a >> bit) & 1
    for bit in range(BITS):
        lines["dcc_b%d" % bit] = (bank_b >> bit) & 1
    return lines
