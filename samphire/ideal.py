# ----------------------------------------------------------------------------
# ideal.py: ideal elements inside or between the IP's blocks
# ----------------------------------------------------------------------------
"""Finds ideal sources, switches, delays and amplifiers in the IP.

The IP is the subcircuit named as the top and every subcircuit it calls.
Inside it only transistors (N, M), resistors, capacitors and subcircuit
calls may stand. At the deck's top level, no voltage source may touch an IP
port other than a supply, because clocks, data and codes must reach the IP
through a real source impedance. Bias currents are the one kind of current
source at a port, each with a shunt standing for a bias generator's output
resistance.
"""

import re

from samphire import netlist

ALLOWED = set("nmrcx")
SOURCES = set("v")
SUPPLY = re.compile(r"^(vdd\w*|vddq\w*|vss\w*|0|gnd)$", re.I)


def expand_includes(text, read):
    """Replaces .include lines by the text that read(path) returns."""
    out = []
    for line in text.splitlines():
        match = re.match(r"^\s*\.inc(lude)?\s+(\S+)", line, re.I)
        if match:
            out.append(expand_includes(read(match.group(2).strip("'\"")), read))
        else:
            out.append(line)
    return "\n".join(out)


def hierarchy(blocks, top):
    """The names of top and every subcircuit below it."""
    top = top.lower()
    if top not in blocks:
        raise ValueError("no subcircuit %s in the netlist" % top)
    seen, todo = set(), [top]
    while todo:
        name = todo.pop()
        if name in seen:
            continue
        seen.add(name)
        for line in blocks[name][1]:
            called = netlist.subcircuit_call(line)
            if called is None:
                continue
            if called not in blocks:
                raise ValueError("%s calls %s, which is not defined" % (name, called))
            todo.append(called)
    return seen


def ideal_elements(text, top):
    """Lines inside the IP that are not transistors, R, C or calls."""
    blocks = netlist.parse(text)
    found = []
    for name in sorted(hierarchy(blocks, top)):
        for line in blocks[name][1]:
            if line.startswith("."):
                continue
            if line[0].lower() not in ALLOWED:
                found.append("%s: %s" % (name, line))
    return found


def driven_ports(text, top):
    """Top-level sources wired straight to a signal port of the IP."""
    blocks = netlist.parse(text)
    ports = blocks[top.lower()][0]
    signal_nets = set()
    for line in blocks[""][1]:
        if netlist.subcircuit_call(line) == top.lower():
            nodes = netlist.element_nodes(line)
            if len(nodes) != len(ports):
                raise ValueError("call of %s with %d nodes for %d ports: %s"
                                 % (top, len(nodes), len(ports), line))
            signal_nets |= {node.lower() for node, port in zip(nodes, ports)
                            if not SUPPLY.match(port)}
    if not signal_nets:
        raise ValueError("the deck never calls %s" % top)
    found = []
    for line in blocks[""][1]:
        if line[0].lower() in SOURCES:
            if signal_nets & {n.lower() for n in netlist.element_nodes(line)}:
                found.append(line)
    return found
