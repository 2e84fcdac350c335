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

==================  ==============================
Instance value      Rule
==================  ==============================
``asej``, ``adej``  n x 27 nm x 44 nm
``psej``, ``pdej``  2 x (n x 27 nm + 44 nm)
==================  ==============================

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

4.1 Crossed corners
-------------------

``make crossed`` ran on a clone of commit 4d501dd (``doc/crossed_corners.rst``
is its generated table). These figures came out of it:

- The strobe bench ran whole at ff_hot_low and ss_rc_low. It failed at the
  other two corners, for two reasons:

  - At ss_cold_high the sweep's two parts shared a run folder. One ngspice
    read ``.spiceinit`` while the other run had just emptied it, so it
    loaded no models. ``samphire.spice.run`` now replaces the file in one
    step (commit 39bfc86).
  - At ff_rc_high source stepping alone failed the operating point of a
    release deck, with a singular matrix in a divider and in dqs_rx (the
    pending item operating_point). Where source stepping alone fails,
    ``samphire.spice.run`` now runs the deck once more with gmin stepping
    allowed (commit 207241b). Decks whose operating point passed are not
    run again, so no figure of the clean-clone run changes.

  With both fixes the bench was run again by hand at the two corners, on a
  clone of commit 207241b:

  - ff_rc_high: no code failed the settle check, no reversals, largest step
    1.55 ps, range 2.0 UI, interpolator input edge 74 ps, release deck at
    code 160 on gmin stepping, 4040 CPU s.
  - ss_cold_high: no code failed the settle check, no reversals, largest
    step 1.41 ps, range 2.0 UI, interpolator input edge 69 ps, the drift
    deck at 10 mV more VDD on gmin stepping, 3396 CPU s.

- The deserialiser's flip-flop window deck failed its operating point at
  ss_cold_high in the earlier run at 0958c65. It now starts from the lane's
  reset state, and the deserialiser bench gave 0 errors at all four crossed
  corners.
- The model bench trained 16 bits with the closed bit flagged at all four
  crossed corners. Its weight rows miss as they do at the locked corners:
  up to 4 steps on the board and 7 on package-on-package.
- The offset bench missed offset_3sigma at ff_hot_low (16.4 mV) and
  ss_rc_low (17.7 mV) against 15 mV. At ss_rc_low the offset at code 0,
  with no tap current, rose from ss_hot's 9.5 mV to 12.4 mV. Both corners
  have the summer's load resistance 20% low, which lowers the summer's
  gain, so the slicer's offset counts for more at the pad. The offset bench
  does not print that gain, so this cause was not checked. Nothing was
  mended: the miss stays pending under crossed_corners. The duty-cycle error with mismatch is 17.5 to
  35.7 ps at 3 sigma (pending strobe_dcd).
- The resolve bench's loop case takes clk_b's lead from the locked corner of
  the same process nearest in temperature: 18 ps at ss_cold_high, 34 ps at
  ff_hot_low and ff_rc_high, 16 ps at ss_rc_low. Loop slack was -2.8 ps at
  ss_cold_high, the old bench's floor of -3 ps (not settled) at ff_hot_low
  and 9.6 ps at ss_rc_low. That floor hid the true figure, which the resolve
  deck now measures but which was not run again at the crossed corners. At ff_rc_high slice B decided wrongly at code 31 in the loop
  case, so the bench failed. Tap span (98 to 145 mV), gain ratio (1.09 at
  most) and resolve time (47 to 56 ps) held wherever the bench ran. These
  misses follow the duty-cycle error with mismatch (pending strobe_dcd and
  dfe_loop_slack) and were not mended.
- The write bench gave 0 errors at all four crossed corners.

The runner took ``samphire/spice.py`` from the clone as each job started, and
the two fixes above were copied into the clone while the run went on (20:53
and 21:00 UTC). The jobs that started after that used them. Neither fix
changes a deck whose operating point passes with source stepping alone.

4.2 Doubled wire loads
----------------------

``make wireloads`` ran the strobe, lane, model, offset and resolve benches at
the four locked corners with wscale 2, on the same clone of 4d501dd
(``doc/wire_loads.rst``, generated). Its wscale 1 figures come from the
clean-clone sign-off run at 4d501dd. Every row that those runs judged and
that was met with the estimated wire loads was still met with them doubled,
apart from weight_optimum_pop at tt, which went from 0 to 5 steps. That
row is pending for the weight plateau at other corners; the cause at tt
with doubled loads was not looked into.
The eye after the DFE at ss_hot narrowed most, from 0.511 to 0.445 UI
against 0.20 UI. The weight rows and dfe_loop_slack missed as they do at
wscale 1 (pending). Two parts of the run are missing:

- The offset bench was stopped at every corner as it started, to bring the
  run to an end within the time of this work. Its rows read failed in the
  table and were not judged with doubled loads.
- The strobe bench at ss_cold+w2 failed the operating point of its drift
  deck at 10 mV more VDD. Source stepping alone failed there, and the job
  had started before ``samphire.spice.run`` got its fallback to gmin
  stepping. It was not run again.


5. Bench sources
================

No ideal source, switch, delay or amplifier stands in or between the IP's
blocks, and the benches feed clocks, data, codes and biases through a real
source impedance. ``samphire/ideal.py`` checks this on every deck that a
bench builds. The tests build each deck at tt without running ngspice,
together with every hand-written deck in ``benches``. The offset bench
flattens its circuit before the run, so its source is checked and its flat
deck may add nothing but that source's transistors, resistors and
capacitors.

The IP is every subcircuit of ``build/cells`` and ``build/spice`` that a
deck calls. Subcircuits that a bench defines itself are expanded into its
top level first, with their ports mapped. The board and package-on-package
channels count as passive two-ports when the deck holds the text that the
build wrote. A 0 V source between two nets is an ammeter and counts as a
wire. The elements allowed in each place are listed below.

=====================  ===================================================
Place                  Allowed elements
=====================  ===================================================
Inside the IP          Transistors, resistors, capacitors, calls
IP signal net          Transistors, capacitors, calls, resistors of 10 ohm
                       or more, current sinks from ground into ibias and
                       iref ports
IP supply net          Static voltage sources, transistors, resistors,
                       capacitors, calls
Voltage source node    Resistors of 10 ohm or more
Whole deck             No resistor, capacitor or inductor whose value reads
                       v(), i(), time, temper or hertz, because ngspice
                       turns it into a B source
=====================  ===================================================

Four measurement decks force an IP port with a named static source, which
is how an impedance or a pin capacitance is defined. They are listed below.

===========================  ====================  ==============================
Deck                         Source                Measures
===========================  ====================  ==============================
Resolve bench, DC and pins   Vslc_in               Slicer clock pin charge
Write bench, table           Vpad_up, Vpad_down    Driver impedance at VDDQ/2
Write bench, read            Vpad                  Termination, pad capacitance
Characterisation, ODT        vpad                  ODT impedance at VDDQ/2
===========================  ====================  ==============================

5.1 Decks that failed the check
-------------------------------

Three decks drove the vbias port of the slave delay or the strobe path
straight from a voltage source: the slave-bias search (run by the lane,
model, strobe and offset benches) and the offset bench's duty-cycle run-in
and sample decks. The lane feeds vbias through 1 kohm, and all three decks
now do the same. In the slave-bias search this moved the bias at tt from
0.30384 to 0.30337 V and its quarter-period delay from 52.085 to 52.082 ps.

The write bench had a ``--line tline`` option that put an ideal lossless
line on dq when the channels were not built. It was removed, and the bench
now stops when the board channel is missing.
