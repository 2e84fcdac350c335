============================
samphire-dq design notes
============================

1. Devices
==========

Every transistor is an ASAP7 BSIM-CMG device (``N`` prefix, OSDI model),
drawn in xschem from ``cells/devices/nfet.sym`` or ``pfet.sym``. The gate
length is 20 nm, and the width is set by ``nfin``. The threshold flavour
(``slvt``, ``lvt``, ``rvt``) is named in the model and chosen per device.

The model cards set no junction areas, so every device gets its own from one
rule, written into the symbols. Each source and drain is a diffusion strip
across all fins, one fin pitch (27 nm) per fin wide and 44 nm long.

The rule is given below for a device of n fins.

=================  ==============================
Instance value     Rule
=================  ==============================
``asej``, ``adej`` n x 27 nm x 44 nm
``psej``, ``pdej`` 2 x (n x 27 nm + 44 nm)
=================  ==============================

2. Passives and wire loads
==========================

ASAP7 has no resistor or capacitor devices, so passives are ideal elements
whose values follow the corner's spread: every resistor value is multiplied
by ``rscale`` and every capacitor by ``cscale``. The AP pads (dq, dqs_t,
dqs_c) carry 250 fF each for pad metal and ESD.

Every net carries 0.15 fF times ``cscale`` and ``wscale``. The build adds it
(``samphire/netlist.py``): each subcircuit loads the nets it owns, which are
all its nets but its ports, so a port net is loaded once, by the level that
joins it. The lane deck loads its top-level nets the same way. Sources do not
draw wire capacitors.

3. Hierarchy and names
======================

Leaf cells are xschem schematics in ``cells/`` and are netlisted by make into
``build/cells``. Levels above them are hand-written SPICE in ``spice/`` and
are copied with their wire loads into ``build/spice``. Supplies are ports,
last in every port list, in the order ``vddq vdd vss``. Bus bits are
separate ports named with their index (``code0`` to ``code4``). Nets are
never named ``eq``.

4. Corners
==========

The corner table is the locked one (``signoff/samphire_dq.limits.toml``).
The header of a corner loads the ASAP7 model card of its process and sets
``temp``, ``vdd``, ``vddq``, ``rscale``, ``cscale`` and ``wscale``. Make runs
build the same header as signoff does (``samphire/spice.py``).

Benches run by hand also take the crossed corners of
``samphire/extra_corners.toml`` (slow and cold at high supplies, fast and
hot at low supplies, and the slow and fast corners with their passives
spread the other way), and any corner with the suffix ``+w2`` for doubled
wire loads. ``make crossed`` runs each block's bench at the crossed
corners and ``make wireloads`` every corner bench with wscale 2, and each
writes its table into ``doc`` (``samphire/corner_report.py``).
