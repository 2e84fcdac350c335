# ----------------------------------------------------------------------------
# netlist.py: SPICE parsing and the 0.15 fF wire load per net
# ----------------------------------------------------------------------------
"""Reads flat or hierarchical SPICE text and adds one wire capacitor per net.

Every net that a subcircuit owns (every node that is not one of its ports)
gets WIRE_LOAD to ground. A port net is owned by the level above, so each net
is loaded once in the whole lane. The top level of a deck is treated as a
subcircuit with no ports.
"""

import re
from pathlib import Path

WIRE_LOAD = "{0.15f*cscale*wscale}"
GROUND = {"0", "gnd"}

# node counts of two-terminal and four-terminal elements
NODE_COUNT = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2,
              "e": 4, "g": 4, "f": 2, "h": 2, "n": 4, "m": 4, "t": 4,
              "s": 4, "w": 2, "o": 4, "b": 2, "k": 0}


def logical_lines(text):
    """Joins '+' continuation lines and drops comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing before it")
            lines[-1] += " " + stripped[1:].strip()
            continue
        line = re.sub(r"\s;.*$", "", line)
        lines.append(line.strip())
    return lines


def _tokens(line):
    """Splits a SPICE line, keeping {expressions}, 'expressions' and
    name=value whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    out, depth, quoted, word = [], 0, False, ""
    for char in line:
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        elif char == "'":
            quoted = not quoted
        if char.isspace() and depth == 0 and not quoted:
            if word:
                out.append(word)
            word = ""
        else:
            word += char
    if word:
        out.append(word)
    return out


def element_nodes(line):
    """Returns the nodes of one element line, or [] for a control line."""
    tokens = _tokens(line)
    if not tokens or tokens[0].startswith("."):
        return []
    kind = tokens[0][0].lower()
    if kind == "x":
        positional = [t for t in tokens[1:] if "=" not in t]
        if not positional:
            raise ValueError("subcircuit call with no subcircuit name: " + line)
        return positional[:-1]
    if kind == "a":
        raise ValueError("XSPICE element in a netlist: " + line)
    if kind not in NODE_COUNT:
        raise ValueError("unknown element: " + line)
    return tokens[1:1 + NODE_COUNT[kind]]


def subcircuit_call(line):
    """Returns the subcircuit name of an X line, else None."""
    tokens = _tokens(line)
    if not tokens or tokens[0][0].lower() != "x":
        return None
    positional = [t for t in tokens[1:] if "=" not in t]
    return positional[-1].lower()


def parse(text):
    """Splits text into {'name': (ports, [lines])}, with the top under ''."""
    blocks = {"": ([], [])}
    current = ""
    for line in logical_lines(text):
        lower = line.lower()
        if lower.startswith(".subckt"):
            tokens = _tokens(line)
            ports = [t for t in tokens[2:] if "=" not in t and t.lower() != "params:"]
            current = tokens[1].lower()
            blocks[current] = (ports, [])
            continue
        if lower.startswith(".ends"):
            current = ""
            continue
        blocks[current][1].append(line)
    return blocks


def schematic_outputs(path):
    """Output pins of a leaf cell, lower case, from its schematic's opin
    symbols."""
    pins = re.findall(r"\{devices/opin\.sym\}[^\n]*?lab=(\w+)", Path(path).read_text())
    if not pins:
        raise ValueError("%s has no output pin" % path)
    return [pin.lower() for pin in pins]


def driving_cut(ports, lines, pins, kept):
    """The lines of a block that drive the ports in kept, with their loads.

    pins(line) gives a call's (driven nets, input nets). A call that drives
    a kept net stays, and its inputs inside the block are kept in turn.
    Every other call with an input on a net that the kept calls drive,
    ports included, stays as a load. Element lines stay when all their
    nodes lie on the nets of the calls kept. Raises when no kept port is
    a port of the block.
    """
    ports = {port.lower() for port in ports}
    kept = {net.lower() for net in kept}
    if not kept or not kept <= ports:
        raise ValueError("kept nets %s are not all ports of the block" % sorted(kept))
    calls = [(number, line) + tuple(pins(line)) for number, line in enumerate(lines)
             if subcircuit_call(line) is not None]
    chosen, wanted, grown = set(), set(kept), True
    while grown:
        grown = False
        for number, _, driven, inputs in calls:
            if number not in chosen and driven & wanted:
                chosen.add(number)
                wanted |= inputs - ports - GROUND
                grown = True
    driven = set().union(*(calls_driven for number, _, calls_driven, _ in calls
                           if number in chosen))
    chosen |= {number for number, _, _, inputs in calls if inputs & driven}
    nets = set().union(*(set(n.lower() for n in element_nodes(line))
                         for number, line, _, _ in calls if number in chosen))
    return [line for number, line in enumerate(lines)
            if number in chosen or (subcircuit_call(line) is None and element_nodes(line)
                                    and {n.lower() for n in element_nodes(line)}
                                    <= nets | GROUND)]


def owned_nets(ports, lines):
    """The nets of a block in first-use order, less its ports and ground."""
    seen, nets = set(p.lower() for p in ports) | GROUND, []
    for line in lines:
        for node in element_nodes(line):
            key = node.lower()
            if key not in seen:
                seen.add(key)
                nets.append(node)
    return nets


def wire_loads(ports, lines):
    """One capacitor line for each net that the block owns."""
    return ["Cwire_%s %s 0 %s" % (re.sub(r"\W", "_", net), net, WIRE_LOAD)
            for net in owned_nets(ports, lines)]


def _missing_loads(ports, lines):
    loaded = {line.split()[1].lower() for line in lines
              if line.lower().startswith("cwire_")}
    return [c for c in wire_loads(ports, lines)
            if c.split()[1].lower() not in loaded]


def add_wire_loads(text, top=False):
    """Copies SPICE text and puts the wire load on every owned net.

    With top=True the first line is taken as the deck's title and the top
    level is loaded too, ahead of .end. Nets that already carry a Cwire_
    capacitor are left as they are.
    """
    source = []
    for line in text.splitlines():
        if line.strip().startswith("+") and source:
            last = max(k for k, kept in enumerate(source)
                       if not kept.strip().startswith("*"))
            source[last] += " " + line.strip()[1:].strip()
        else:
            source.append(line)
    out, top_body, body, ports, inside = [], [], [], [], False
    for number, line in enumerate(source):
        lower = line.strip().lower()
        if top and number == 0:
            out.append(line)
            continue
        if lower.startswith(".subckt"):
            if inside:
                raise ValueError("nested .subckt: " + line)
            inside, body = True, []
            ports = [t for t in _tokens(line.strip())[2:] if "=" not in t]
        elif lower.startswith(".ends"):
            if not inside:
                raise ValueError(".ends without .subckt")
            out.extend(_missing_loads(ports, logical_lines("\n".join(body))))
            inside = False
        elif inside:
            body.append(line)
        else:
            top_body.append(line)
        out.append(line)
    if inside:
        raise ValueError(".subckt without .ends")
    if top:
        extra = _missing_loads([], logical_lines("\n".join(top_body)))
        end = next((k for k in range(len(out) - 1, 0, -1)
                    if out[k].strip().lower() == ".end"), len(out))
        out[end:end] = extra
    return "\n".join(out) + "\n"


def symbol_parameters(path):
    """name=value pairs of a symbol's template, less its instance name."""
    text = open(path).read()
    match = re.search(r'template="([^"]*)"', text)
    if not match:
        raise ValueError("%s has no template" % path)
    pairs = [p for p in match.group(1).split() if "=" in p]
    return [p for p in pairs if not p.lower().startswith("name=")]


def add_parameters(text, parameters):
    """Puts parameters with their defaults on every .subckt line."""
    if not parameters:
        return text
    out, found = [], False
    for line in text.splitlines():
        if line.strip().lower().startswith(".subckt"):
            line = line.rstrip() + " " + " ".join(parameters)
            found = True
        out.append(line)
    if not found:
        raise ValueError("no .subckt line to carry %s" % parameters)
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit("usage: python3 -m samphire.netlist IN OUT [SYMBOL]")
    with open(argv[1]) as handle:
        text = handle.read()
    if len(argv) == 4:
        text = add_parameters(text, symbol_parameters(argv[3]))
    with open(argv[2], "w") as handle:
        handle.write(add_wire_loads(text))


if __name__ == "__main__":
    import sys
    main(sys.argv)
