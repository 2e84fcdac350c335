# ----------------------------------------------------------------------------
# rtl_decoder.py: Icarus runs of the RTL line-decoder testbenches
# ----------------------------------------------------------------------------

import subprocess
from pathlib import Path


def simulate(workdir, testbench, sources):
    """Lines printed by one Icarus run of testbench over the RTL sources."""
    testbench = Path(testbench)
    binary = Path(workdir) / (testbench.stem + ".vvp")

    # Icarus does not look beside the including file, so the testbench's
    # own folder goes on the include path
    subprocess.run(["iverilog", "-g2012", "-I", str(testbench.parent), "-o", str(binary),
                    str(testbench)] + [str(source) for source in sources], check=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                         check=True)
    return run.stdout.splitlines()


def line_levels(text, ports):
    """Line levels by port from one printed vector, bit 0 last."""
    bits = text[::-1]
    if len(bits) != len(ports) or not set(bits) <= {"0", "1"}:
        raise ValueError("printed lines %r do not fit %d ports" % (text, len(ports)))
    return {port: int(bit) for port, bit in zip(ports, bits)}


def decoder_lines(workdir, testbench, sources, ports):
    """Printed levels by port, keyed ("reset",), ("before", code) and
    ("after", code) around the clk edge that takes each code."""
    printed = {}
    for line in simulate(workdir, testbench, sources):
        words = line.split()
        if words and words[0] in ("reset", "before", "after"):
            key = (words[0],) if words[0] == "reset" else (words[0], int(words[1]))
            printed[key] = line_levels(words[-1], ports)
    return printed
