# ----------------------------------------------------------------------------
# bit_load.py: a bit's clock load with its clk_buf lumped at crossing charge
# ----------------------------------------------------------------------------

from pathlib import Path

from samphire import netlist, spice
from samphire.measure import strobe as measure

ROOT           = Path(__file__).resolve().parents[1]
PERIOD         = 2 / 9.6e9           # strobe period
LOAD           = "bit_clock_load"
LOAD_NETS      = {"vss": "0", "vdd": "vddl"}

# A lumped bit keeps its deserialiser inv4 pair, which the clkb dummies in
# clk_tree balance, and its clk_buf becomes a capacitor on each of its
# inputs. A gate draws only about 40% of its edge's charge by its input's
# crossing, the rest as its output turns, so the capacitor takes the charge
# up to the crossing. The charge of a whole edge put the clock edges 0.3 ps
# late (1 ps with the inv4 pairs lumped too; strobe bench notes, 2.5).
LUMPED_CELL    = "clk_buf"
METERED        = "bit_clock_metered"
LUMPED         = "bit_clock_lumped"
COMPLEMENTS    = ("clkb",)           # load ports driven low while clk is high
LOAD_EDGE      = 20e-12              # about the edge of clk at tt
LOAD_START     = 50e-12
LOAD_PERIODS   = 3
LOAD_STEP      = 0.5e-12


def outputs(cell):
    """Output pins of a leaf cell, from its schematic's output pins."""
    path = ROOT / "cells" / (cell + ".sch")
    if not path.exists():
        raise spice.SimulationError("no schematic %s" % path)
    try:
        return netlist.schematic_outputs(path)
    except ValueError as error:
        raise spice.SimulationError(str(error)) from error


def lump_parts():
    """bit_clock_load split for lumping: its ports and lines, the
    LUMPED_CELL calls, their input nets and the lines that stay. The loads
    on the cell's outputs go with it."""
    ports, lines = netlist.parse((spice.LEVELS / (LOAD + ".sp")).read_text())[LOAD]
    ports = [port.lower() for port in ports]
    supplies = set(LOAD_NETS) | netlist.GROUND
    cell_ports = [port.lower() for port in
                  netlist.parse((spice.CELLS / (LUMPED_CELL + ".spice")).read_text())
                  [LUMPED_CELL][0]]
    calls, inputs, driven = [], [], set()
    for line in lines:
        if netlist.subcircuit_call(line) == LUMPED_CELL:
            pins = dict(zip(cell_ports, (net.lower() for net in netlist.element_nodes(line))))
            outs = {pins[pin] for pin in outputs(LUMPED_CELL)}
            driven |= outs
            inputs += [net for net in pins.values()
                       if net not in outs | supplies and net not in inputs]
            calls.append(line)
    if not calls or not set(inputs) <= set(ports):
        raise spice.SimulationError("%s holds no %s on its ports" % (LOAD, LUMPED_CELL))
    kept = []
    for line in lines:
        if line in calls:
            continue
        nodes = {node.lower() for node in netlist.element_nodes(line)}
        if nodes & driven:
            if netlist.subcircuit_call(line) is not None or not nodes <= driven | supplies:
                raise spice.SimulationError("%s: %s loads a lumped %s output and more"
                                            % (LOAD, line, LUMPED_CELL))
            continue
        kept.append(line)
    return ports, lines, calls, inputs, kept


def renamed(line, names):
    """A subcircuit call with its nets renamed by names."""
    tokens = line.split()
    positional = [t for t in tokens[1:] if "=" not in t]
    nodes = [names.get(node.lower(), node) for node in positional[:-1]]
    return " ".join([tokens[0]] + nodes + [positional[-1]]
                    + [t for t in tokens[1:] if "=" in t])


LOAD_DECK = """lumped bit clock load charge
{includes}
.include {metered}
vload  vddl 0 {{vdd}}
{sources}
{load}

.control
tran {step:.4e} {tstop:.4e}
let t_end = time[length(time)-1]
print t_end
{measures}
.endc
.end
"""


def lumped_load(ctx):
    """The lumped bit (LUMPED) at the context's corner, written to the run
    folder; returns its path and the capacitance on each input net.

    A copy of bit_clock_load with each LUMPED_CELL input behind a 0 V
    meter is driven at the strobe rate, and each capacitance takes twice
    the charge through its meter up to the crossing, the mean of the last
    rising and falling edge.
    """
    vdd = ctx.params["vdd"]
    ports, lines, calls, inputs, kept = lump_parts()
    folder = Path(ctx.workdir) / "load"
    folder.mkdir(parents=True, exist_ok=True)
    meters = {net: "buffer_" + net for net in inputs}
    metered = folder / (METERED + ".sp")
    metered.write_text("\n".join(
        [".subckt %s %s %s" % (METERED, " ".join(ports), " ".join(meters.values()))]
        + [renamed(line, meters) if line in calls else line for line in lines]
        + [".ends " + METERED]) + "\n")

    pulse = "pulse(%s %s %.4e %.4e %.4e %.4e %.5e)"
    sources = []
    for port in ports:
        if port in LOAD_NETS:
            continue
        levels = (vdd, 0) if port in COMPLEMENTS else (0, vdd)
        sources.append("v%s %s 0 " % (port, port) + pulse % (
            levels + (LOAD_START, LOAD_EDGE, LOAD_EDGE, PERIOD / 2 - LOAD_EDGE, PERIOD)))
    sources += ["vm_%s %s %s 0" % (net, net, meter) for net, meter in meters.items()]
    nets = dict(LOAD_NETS, **{meter: meter for meter in meters.values()})
    load = "xload %s %s" % (" ".join(nets.get(port, port) for port in ports + list(meters.values())),
                            METERED)
    crossing = LOAD_START + (LOAD_PERIODS - 1) * PERIOD + LOAD_EDGE / 2
    windows = {"a": crossing, "b": crossing + PERIOD / 2}
    measures = ["meas tran q_%s_%s integ i(vm_%s) from=%.5e to=%.5e"
                % (net, name, net, time - PERIOD / 4, time)
                for net in inputs for name, time in windows.items()]
    measures.append("print " + " ".join("q_%s_%s" % (net, name) for net in inputs
                                        for name in windows))
    tstop = crossing + 0.75 * PERIOD
    figures = spice.run(LOAD_DECK.format(
        includes=ctx.includes().rstrip(), metered=metered, sources="\n".join(sources),
        load=load, step=LOAD_STEP, tstop=tstop, measures="\n".join(measures)),
        folder, "charge", tstop=tstop)
    try:
        capacitance = {net: measure.crossing_capacitance(figures["q_%s_a" % net],
                                                         figures["q_%s_b" % net], vdd)
                       for net in inputs}
    except KeyError as missing:
        raise spice.SimulationError("load charge run printed no %s" % missing) from None

    path = Path(ctx.workdir) / (LUMPED + ".sp")
    path.write_text("\n".join(
        [".subckt %s %s" % (LUMPED, " ".join(ports))] + kept
        + ["c%s %s vss %.6e" % (meter, net, capacitance[net])
           for net, meter in meters.items()] + [".ends " + LUMPED]) + "\n")
    return path, capacitance
