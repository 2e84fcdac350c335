# ----------------------------------------------------------------------------
# ideal.py: ideal elements inside or between the IP's blocks
# ----------------------------------------------------------------------------
"""Finds ideal sources, switches, delays and amplifiers in a deck.

The IP is every subcircuit of the design's netlists (the leaf cells and the
SPICE levels) that a deck calls, with everything below it. Inside it only
transistors, resistors, capacitors and subcircuit calls may stand. A
resistor or capacitor whose value ngspice rewrites as a B source (one that
reads v(), i(), time, temper or hertz) counts as the B source that it is,
there and at the deck's top level.

At the top level, every subcircuit that the bench defines itself is
expanded with its ports mapped, so an element inside a bench wrapper is
judged as if it stood at the top. A signal net is a net on an IP port that
is not a supply, and on it only resistors, capacitors, transistors and
calls may stand. The exceptions are bias current sinks (a current source
from ground to a net that reaches only ibias and iref ports), ammeters
(0 V sources between two nets, taken as a wire) and named instruments,
static sources that force a port for a DC or AC measurement. A supply net
(one on an IP supply port) carries only static voltage sources besides
passives. Every resistor on a signal net or on a node that a voltage source
drives must be at least SOURCE_FLOOR.

Trusted models (the board and package-on-package channels) are passed as
the text they were built from. Their calls count as passive, and a deck
whose definition of one differs from that text is a finding.
"""

import ast
import operator
import re

from samphire import netlist

ALLOWED = set("nmrcx")
PASSIVE = set("rcnm")
SOURCE_FLOOR = 10.0
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SUPPLY = re.compile(r"^(vdd\w*|vss\w*|0|gnd)$", re.I)
BIAS = re.compile(r"^(ibias|iref)(_\w+)?$", re.I)

# what ngspice's front end takes as a behavioural R, C or L value
BEHAVIOURAL = re.compile(r"(?<![\w])([vi]\s*\(|(time|temper|hertz)(?!\w))", re.I)

TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?P<suffix>[a-z]*)"
                   r"|(?P<name>[a-z_]\w*)|(?P<operator>\*\*|[-+*/()]))", re.I)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------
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


def circuit(text):
    """A deck's circuit text, less its title line, its .control blocks and
    its .end cards. Lines after an .end stay, so an .end that an included
    file carries hides nothing."""
    kept, control = [], False
    for line in text.splitlines()[1:]:
        lower = line.strip().lower()
        if lower.startswith(".control"):
            control = True
        elif lower.startswith(".endc"):
            control = False
        elif not control and lower != ".end":
            kept.append(line)
    return "\n".join(kept) + "\n"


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


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------
def scale_of(suffix):
    suffix = suffix.lower()
    for key in ("meg", "mil"):
        if suffix.startswith(key):
            return SCALE[key]
    return SCALE.get(suffix[:1], 1.0)


def arithmetic(node):
    if isinstance(node, ast.Constant) and isinstance(node.value, float):
        return node.value
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](arithmetic(node.left), arithmetic(node.right))
    if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](arithmetic(node.operand))
    raise ValueError("not plain arithmetic")


def value_of(token, params=None):
    """A SPICE value: a number with its scale suffix (10, 1k, 2.5meg, 40ohm)
    or a {braced} or 'quoted' expression of numbers and the given params.
    Raises ValueError for anything else."""
    text = token.strip()
    if len(text) >= 2 and text[0] + text[-1] in ("{}", "''"):
        text = text[1:-1].strip()
    params = params or {}
    pieces, position = [], 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise ValueError("cannot read %r as a value" % token)
        position = match.end()
        if match.group("number"):
            pieces.append(repr(float(match.group("number")) * scale_of(match.group("suffix"))))
        elif match.group("name"):
            name = match.group("name").lower()
            if name not in params:
                raise ValueError("%r uses %s, which is no parameter" % (token, name))
            pieces.append("(%r)" % params[name])
        else:
            pieces.append(match.group("operator"))
    try:
        return float(arithmetic(ast.parse(" ".join(pieces), mode="eval").body))
    except (SyntaxError, ValueError, ZeroDivisionError, OverflowError):
        raise ValueError("cannot read %r as a value" % token) from None


def assign(tokens, params, scope):
    """Adds the name=value tokens to params, each read in scope."""
    for token in tokens:
        name, equals, value = token.partition("=")
        if equals and name:
            try:
                params[name.lower()] = value_of(value, scope)
            except ValueError:
                continue
    return params


def parameters(lines):
    """The .param values of a block's lines, read in order; one that is
    not plain arithmetic stays unknown."""
    params = {}
    for line in lines:
        if line.lower().startswith(".param"):
            assign(netlist._tokens(line)[1:], params, params)
    return params


def functions(lines):
    """Names of the .func definitions whose body is behavioural, directly
    or through another such function."""
    bodies = {}
    for line in lines:
        match = re.match(r"^\.func\s+(\w+)\s*\(([^)]*)\)\s*=?\s*(.*)$", line, re.I)
        if match:
            bodies[match.group(1).lower()] = match.group(3)
    found, grown = set(), True
    while grown:
        grown = False
        for name, body in bodies.items():
            if name not in found and (BEHAVIOURAL.search(body) or calls(body, found)):
                found.add(name)
                grown = True
    return found


def calls(text, names):
    return any(re.search(r"(?<![\w])%s\s*\(" % re.escape(name), text, re.I) for name in names)


def behavioural(line, funcs=()):
    """An R, C or L line whose value ngspice turns into a B source."""
    if line[:1].lower() not in "rcl":
        return False
    parts = line.split(None, 3)
    return behavioural_value(parts[3] if len(parts) > 3 else "", funcs)


def behavioural_value(text, funcs=()):
    """A value text that reads the circuit's state, time or temperature,
    directly or through a .func."""
    return bool(BEHAVIOURAL.search(text)) or calls(text, funcs)


def static_value(tokens, params):
    """The DC value of a V or I source's value tokens, or None for a time
    function or anything that is not a level with an optional AC part."""
    rest = [token.lower() for token in tokens]
    if rest[:1] == ["dc"]:
        rest = rest[1:]
    if not rest or rest[0] == "ac":
        rest = ["0"] + rest
    value, tail = rest[0], rest[1:]
    if tail and (tail[0] != "ac" or not 2 <= len(tail) <= 3):
        return None
    try:
        for token in [value] + tail[1:]:
            value_of(token, params)
        return value_of(value, params)
    except ValueError:
        return None


# ----------------------------------------------------------------------------
# Inside the IP
# ----------------------------------------------------------------------------
def ideal_elements(text, top, blocks=None):
    """Lines inside the IP that are not transistors, R, C or calls, or that
    are a behavioural R or C."""
    blocks = blocks or netlist.parse(text)
    funcs = all_functions(blocks)
    found = []
    for name in sorted(hierarchy(blocks, top)):
        for line in blocks[name][1]:
            if line.startswith("."):
                continue
            if line[0].lower() not in ALLOWED or behavioural(line, funcs):
                found.append("%s: %s" % (name, line))
    return found


# ----------------------------------------------------------------------------
# Top level
# ----------------------------------------------------------------------------
class Element:
    """One element at the top level after the bench's own subcircuits are
    expanded: its kind, mapped nodes, value tokens and parameter scope."""

    def __init__(self, line, path, nodes, rest, scope, called=None):
        self.kind = line[0].lower()
        self.name = ".".join(path + [line.split()[0]]).lower()
        self.nodes = nodes
        self.rest = rest
        self.scope = scope
        self.called = called
        if path:
            self.line = "%s: %s" % (".".join(path), " ".join([line.split()[0]] + nodes + rest))
        else:
            self.line = line


def subcircuit_params(text):
    """Default parameters on each .subckt line, unread, by subcircuit."""
    found = {}
    for line in netlist.logical_lines(text):
        if line.lower().startswith(".subckt"):
            tokens = netlist._tokens(line)
            found[tokens[1].lower()] = [t for t in tokens[2:] if "=" in t]
    return found


def expand(text, blocks, design, trusted):
    """The top level's elements with every call of a bench subcircuit
    replaced by its body, nets named as ngspice names them."""
    defaults = subcircuit_params(text)
    params = parameters(blocks[""][1])
    elements = []

    def walk(lines, path, wire, scope, stack):
        for line in lines:
            if line.startswith("."):
                continue
            tokens = netlist._tokens(line)
            nodes = [wire(node) for node in netlist.element_nodes(line)]
            called = netlist.subcircuit_call(line)
            if called is None:
                elements.append(Element(line, path, nodes, tokens[1 + len(nodes):], scope))
                continue
            if called in design or called in trusted:
                elements.append(Element(line, path, nodes, [called], scope, called))
                continue
            if called not in blocks:
                raise ValueError("%s calls %s, which is not defined" % (line, called))
            if called in stack:
                raise ValueError("subcircuit %s calls itself" % called)
            ports = [port.lower() for port in blocks[called][0]]
            if len(ports) != len(nodes):
                raise ValueError("call of %s with %d nodes for %d ports: %s"
                                 % (called, len(nodes), len(ports), line))
            instance = path + [tokens[0].lower()]
            inner = assign(defaults.get(called, []), dict(scope), scope)
            inner = assign([t for t in tokens[1:] if "=" in t], inner, scope)
            wired = dict(zip(ports, nodes))
            prefix = ".".join(instance) + "."

            def mapped(node, wired=wired, prefix=prefix):
                key = node.lower()
                return "0" if key in netlist.GROUND else wired.get(key, prefix + key)
            walk(blocks[called][1], instance, mapped, inner, stack | {called})

    walk(blocks[""][1], [], lambda node: "0" if node.lower() in netlist.GROUND else node.lower(),
         params, frozenset())
    return elements


class Nets:
    """Nets joined by ammeters."""

    def __init__(self):
        self.parent = {}

    def find(self, net):
        while self.parent.get(net, net) != net:
            net = self.parent[net]
        return net

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a != b:
            self.parent[max(a, b)] = min(a, b)


def resistance(element):
    """A resistor's value in ohms, from its value token or r=."""
    tokens = [t for t in element.rest
              if "=" not in t or t.lower().startswith(("r=", "resistance="))]
    if not tokens:
        raise ValueError("resistor without a value: " + element.line)
    return value_of(tokens[0].rpartition("=")[2], element.scope)


def trusted_models(models):
    """Subcircuit definitions of the trusted model texts, by name."""
    trusted = {}
    for text in models:
        blocks = netlist.parse(text)
        blocks.pop("")
        trusted.update(blocks)
    return trusted


def bench_faults(text, design, models=(), instruments=(), floor=SOURCE_FLOOR):
    """Top-level elements that put an ideal element on a net of the IP.

    text is a whole deck with its includes expanded and design names the
    design's subcircuits. instruments names top-level sources that may
    force a signal net; each must be static and in the deck. Raises
    ValueError on a deck that calls no IP block, a call of an undefined
    subcircuit and an unreadable value.
    """
    return top_level(text, netlist.parse(circuit(text)), design, models, instruments, floor)[0]


def deck_faults(text, design, models=(), instruments=(), floor=SOURCE_FLOOR):
    """Every finding of a deck: those of its top level (bench_faults), then
    the ideal elements inside each IP block that it calls."""
    blocks = netlist.parse(circuit(text))
    found, elements = top_level(text, blocks, design, models, instruments, floor)
    for name in sorted({element.called for element in elements} & set(design)):
        found += [line for line in ideal_elements(text, name, blocks) if line not in found]
    return found


def all_functions(blocks):
    return functions([line for _, lines in blocks.values() for line in lines])


def top_level(text, blocks, design, models, instruments, floor):
    """bench_faults, and the expanded elements that it judged."""
    design = {name.lower() for name in design}
    trusted = trusted_models(models)
    funcs = all_functions(blocks)
    found = ["%s differs from its trusted model" % name for name in sorted(trusted)
             if name in blocks and blocks[name] != trusted[name]]
    elements = expand(text, blocks, design - set(trusted), trusted)

    # ammeters join their nets
    nets, meters = Nets(), set()
    for element in elements:
        if element.kind == "v" and len(set(element.nodes) - {"0"}) == 2 and \
                static_value(element.rest, element.scope) == 0.0 and \
                "ac" not in (token.lower() for token in element.rest):
            nets.join(*element.nodes)
            meters.add(element.name)
    for element in elements:
        element.nodes = [nets.find(node) for node in element.nodes]

    # IP ports: supplies, bias inputs and signals
    rails, ports = {"0"}, {}
    for element in elements:
        if element.called not in design:
            continue
        names = [port.lower() for port in blocks[element.called][0]]
        if len(names) != len(element.nodes):
            raise ValueError("call of %s with %d nodes for %d ports: %s" % (
                element.called, len(element.nodes), len(names), element.line))
        for node, port in zip(element.nodes, names):
            if SUPPLY.match(port):
                rails.add(node)
            else:
                ports.setdefault(node, set()).add(port)
    if not ports:
        raise ValueError("the deck calls no block of the IP")
    signals = set(ports) - rails
    bias = {net for net in signals if all(BIAS.match(port) for port in ports[net])}

    named = {name.lower() for name in instruments}
    missing = named - {element.name for element in elements if element.kind == "v"}
    if missing:
        raise ValueError("instrument %s is no voltage source of the deck"
                         % ", ".join(sorted(missing)))
    driven = set()
    for element in elements:
        if element.kind == "v" and element.name not in meters:
            driven |= set(element.nodes)
    driven -= rails

    for element in elements:
        touched, kind = set(element.nodes), element.kind
        if element.called is not None or element.name in meters:
            continue
        if kind in "rcl" and behavioural_value(" ".join(element.rest), funcs):
            found.append(element.line)
        elif kind == "r":
            if touched & (signals | driven) and resistance(element) < floor:
                found.append(element.line)
        elif kind in PASSIVE:
            continue
        elif kind == "v" and element.name in named:
            if static_value(element.rest, element.scope) is None:
                found.append(element.line)
        elif touched & signals:
            if not (kind == "i" and touched - bias == {"0"} and len(touched) == 2):
                found.append(element.line)
        elif touched & (rails - {"0"}):
            if kind != "v" or static_value(element.rest, element.scope) is None:
                found.append(element.line)
    return found, elements
