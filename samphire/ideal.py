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

bench_faults is the stricter check of the deck's top level. Every element
on a signal net of the IP must be a resistor, a capacitor or a subcircuit
call, apart from the named bias sinks, and every resistor on a signal net
or on a source's node must be at least SOURCE_FLOOR.
"""

import re

from samphire import netlist

ALLOWED = set("nmrcx")
SOURCES = set("v")
PASSIVE = set("rcx")
SOURCE_FLOOR = 10.0
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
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
    nets = signal_nets(blocks, top)
    found = []
    for line in blocks[""][1]:
        if line[0].lower() in SOURCES:
            if nets & {n.lower() for n in netlist.element_nodes(line)}:
                found.append(line)
    return found


def value_of(token):
    """A SPICE number with its scale suffix (10, 1k, 2.5meg, 1e-3), or
    ValueError for an expression or garbled text."""
    match = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$",
                     token.strip().lower())
    if not match:
        raise ValueError("cannot read %r as a number" % token)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def signal_nets(blocks, top):
    """Top-level nets wired to a port of top other than a supply."""
    ports = blocks[top.lower()][0]
    nets = set()
    for line in blocks[""][1]:
        if netlist.subcircuit_call(line) == top.lower():
            nodes = netlist.element_nodes(line)
            if len(nodes) != len(ports):
                raise ValueError("call of %s with %d nodes for %d ports: %s"
                                 % (top, len(nodes), len(ports), line))
            nets |= {node.lower() for node, port in zip(nodes, ports)
                     if not SUPPLY.match(port)}
    if not nets:
        raise ValueError("the deck never calls %s" % top)
    return nets


def bench_faults(text, top, bias_nets=(), floor=SOURCE_FLOOR):
    """Top-level lines that put an ideal element on a signal net of top.

    Flags every element on a signal net that is not a resistor, capacitor
    or subcircuit call, except a current source between a named bias net
    and ground, and every resistor below floor ohms on a signal net or on
    a node that a voltage source drives.
    """
    blocks = netlist.parse(text)
    nets = signal_nets(blocks, top)
    bias = {net.lower() for net in bias_nets}
    elements, control = [], False
    for line in blocks[""][1]:
        lower = line.lower()
        if lower.startswith(".control"):
            control = True
        elif lower.startswith(".endc"):
            control = False
        elif not control and not lower.startswith("."):
            elements.append(line)
    driven = set()
    for line in elements:
        if line[0].lower() in SOURCES:
            driven |= {n.lower() for n in netlist.element_nodes(line)}
    driven -= {"0", "gnd"}
    driven = {n for n in driven if not SUPPLY.match(n)}

    found = []
    for line in elements:
        kind = line[0].lower()
        touched = {n.lower() for n in netlist.element_nodes(line)}
        if kind == "r" and touched & (nets | driven):
            tokens = re.findall(r"\{[^}]*\}|\S+", line)
            if len(tokens) < 4 or value_of(tokens[3]) < floor:
                found.append(line)
        elif kind in PASSIVE:
            continue
        elif touched & nets:
            if kind == "i" and len(touched) == 2 and touched & bias and \
                    touched - bias <= {"0", "gnd"}:
                continue
            found.append(line)
    return found
