===================
DFE slice pair
===================

1. Design
=========

Each half-rate slice is a summer (``rx_summer``), a constant-sum tap DAC
(``tap_dac``) and a StrongARM slicer with a NOR holding latch (``slicer``).
``dfe_pair`` joins two slices. Slicer A samples on the rising edge of
``clk_a`` and its held decision steers the tap of summer B, and slicer B
steers summer A in the same way (direct feedback). Both DACs take the same
code.

The summer is a PMOS slvt pair (256 fins a side) on a 1 mA slvt tail from
VDD, with 296 ohm loads (times ``rscale``) to VSS. The pad drives ``in`` and
the Vref source drives ``vref``, and the output is non-inverting
(``out_p - out_n`` rises with ``in``). The DAC sources its tap current into
``itap`` and the rest of its constant total into ``idummy``. A PMOS tap pair
steers ``itap`` to one output, and a PMOS pair with grounded gates splits
``idummy`` equally between both. The loads therefore carry the tail current
and the full DAC current at every code, and the output common mode stays
between 0.19 and 0.22 V.

The DAC has five binary-weighted PMOS slvt sections of 2, 4, 8, 16 and 32
fins, mirrored from an 8-fin diode, so one unit is a quarter of the
reference current. Each section is switched to ``itap`` while its code bit
is high and to ``idummy`` while it is low. The code inverters are inside the
DAC, so the code bits are plain CMOS levels.

The slicer is a StrongARM with a 32-fin PMOS slvt input pair. It resets
while ``clk`` is low, with its internal nodes pulled to VSS, and evaluates
on the rising edge of ``clk``. An internal clock inverter drives the tail
and the resets, so ``clk`` is loaded by that inverter alone. The two
outputs of the StrongARM are low in reset, and the one on the winning side
rises. They set and reset a NOR latch, which holds ``q`` and ``qb`` through
the reset half-cycle. The latch NMOS devices are rvt, so the bump on the
losing output before regeneration does not disturb the held state. Because
the falling output of a NOR latch moves first, the tap pair that it drives
switches make-before-break and ``itap`` always has a path.

2. Ports
========

The ports of ``rx_summer`` are listed below, in subcircuit order.

=============  =========  ====================================================
Port           Direction  Function
=============  =========  ====================================================
``in``         in         pad (PMOS gate)
``vref``       in         reference (PMOS gate)
``tap_p``      in         tap gate to ``out_p``, active low, CMOS levels
``tap_n``      in         tap gate to ``out_n``, active low, CMOS levels
``itap``       in         tap current from ``tap_dac``
``idummy``     in         dummy current from ``tap_dac``
``out_p``      out        positive output, to the slicer's ``in_p``
``out_n``      out        negative output, to the slicer's ``in_n``
``ibias``      inout      tail mirror input, sink 100 uA
``vdd``        supply     core supply
``vss``        supply     ground
=============  =========  ====================================================

The ports of ``tap_dac`` are listed below, in subcircuit order.

=================  =========  ================================================
Port               Direction  Function
=================  =========  ================================================
``code0..code4``   in         tap code, bit k weighs 2^k units, CMOS levels
``iref``           inout      mirror input, sink 52 uA
``itap``           out        current of the bits that are high
``idummy``         out        current of the bits that are low
``vdd``            supply     core supply
``vss``            supply     ground
=================  =========  ================================================

The ports of ``slicer`` are listed below, in subcircuit order.

=========  =========  ========================================================
Port       Direction  Function
=========  =========  ========================================================
``in_p``   in         positive input (PMOS gate)
``in_n``   in         negative input (PMOS gate)
``clk``    in         evaluates on the rising edge, resets while low
``q``      out        held decision, high when ``in_p`` was above ``in_n``
``qb``     out        complement of ``q``
``vdd``    supply     core supply
``vss``    supply     ground
=========  =========  ========================================================

The ports of ``dfe_pair`` are listed below, in subcircuit order.

==================  =========  ===============================================
Port                Direction  Function
==================  =========  ===============================================
``in``              in         pad, to both summers
``vref``            in         reference, to both summers
``clk_a``           in         slicer A clock (even bits)
``clk_b``           in         slicer B clock (odd bits), complement of clk_a
``code0..code4``    in         tap code of both DACs
``ibias_a``         inout      summer A tail mirror, sink 100 uA
``ibias_b``         inout      summer B tail mirror, sink 100 uA
``iref_a``          inout      DAC A mirror, sink 52 uA
``iref_b``          inout      DAC B mirror, sink 52 uA
``qa``, ``qa_b``    out        slicer A decision and complement
``qb``, ``qb_b``    out        slicer B decision and complement
``vdd``             supply     core supply
``vss``             supply     ground
==================  =========  ===============================================

Summer B takes ``tap_p = qa`` and ``tap_n = qa_b``, and summer A takes
``qb`` and ``qb_b`` the same way. A decided 1 turns on the tap device to
``out_n`` of the other summer, which lowers that summer's output, so the
first post-cursor of a previous 1 is subtracted.

3. Bias
=======

The bias currents are ideal sinks in the testbench, drawn out of the
diode-connected PMOS inside each block. They are listed below per slice.

=============  ==========  ==================================================
Pin            Current     Sets
=============  ==========  ==================================================
``ibias``      100 uA      1 mA tail (8-fin diode, 80-fin tail)
``iref``       52 uA       13 uA a unit, 0.40 mA full scale
=============  ==========  ==================================================

The pair draws about 3.1 mA from VDD at tt with these bias currents, the
bias currents included.

4. Testbench
============

The resolve testbench (``benches/resolve.py``) first sweeps the pad on one
summer and DAC for every code and both tap states, with the tap gates held
at VDD or VSS. The trip point of each sweep gives the tap weight, and the
slope and common mode there give the gain and the slicer-input common mode.
The gain is the smaller and the common mode the larger of the two tap
states.

It then runs two slices in ``dfe_pair`` at codes 0, 16 and 31. Each slicer
output carries the other summer's tap pair and a deserialiser input stage
drawn as transistors (a pass gate into a 4-fin inverter), and both outputs
of each slicer are loaded alike. The clocks come from 20 ps pulse edges
through 100 ohm and two inverters, and ``clk_b`` is advanced by 3 ps, the
duty-cycle error at 3 sigma. The pad is driven through 20 ohm with its
250 fF, and each pad level is held for two UI around a ``clk_a`` edge, so
summer B sees no pad step while its tap moves. The levels are set 20 mV
above or below the DC trip point of summer A for the decision that slicer B
holds. Slicer A makes a rising and then a falling decision, and every
decision of both slicers is checked against the expected one.

The figures are defined as follows.

==================  ==========================================================
Figure              Definition
==================  ==========================================================
``resolve_ps``      ``clk_a`` edge to ``qa`` at VDD/2 or, if later, to the
                    tap current of summer B within 10% of its step, worst of
                    both decisions at the three codes
``loop_slack_ps``   ``clk_b`` edge less the time summer B output enters 10%
                    of its DC step less a 3 ps aperture, worst at codes 16
                    and 31
``tap_span_mv``     trip point with a previous 1 less that with a previous 0,
                    at code 31
``gain_codeN``      differential gain at the trip point
``cm_codeN``        output common mode at the trip point (V)
==================  ==========================================================

Code 0 steers no current, so its resolve time is the decision alone and it
has no loop slack. A summer B output that has not entered its band by the
``clk_b`` edge counts as settled at that edge, so an unsettled loop shows
as a slack of -3 ps.

5. Results
==========

The results below were simulated on the schematic with the resolve
testbench, one run at each corner listed. ff_cold was not run.

=================  ========  ========  ========
Figure             tt        ss_hot    ss_cold
=================  ========  ========  ========
resolve_ps         48.0      70.1      56.6
loop_slack_ps      44.9      23.0      35.5
tap_span_mv        88.4      105.8     74.6
tap_lsb_mv         2.85      3.41      2.41
gain_code0         1.91      1.28      2.46
gain_code16        1.80      1.02      2.38
gain_code31        1.66      0.89      2.25
cm_code0 (V)       0.193     0.209     0.213
cm_code16 (V)      0.198     0.217     0.219
cm_code31 (V)      0.196     0.213     0.216
supply_ma          3.08      2.85      2.85
=================  ========  ========  ========

The specification limits are resolve_ps at most 90 ps at the slow corner,
tap_span_mv at least 70 mV at every corner and loop_slack_ps at least 0.

The summer gain is below the 2.5 that the loop and offset budgets assume,
at every corner run and most of all at ss_hot. The resolve time and loop
slack meet their limits with this gain, but the offset testbench must
refer the slicer offset through the gain of the corner it runs.

The input capacitance of one summer at ``in`` is 9.5 fF at tt (1 GHz, pad
at Vref), so the pair loads the pad with about 19 fF. The clock pin of one
slicer takes 0.57 fC on a rising edge at tt, an effective 0.8 fF.

6. Tap weight
=============

The tap weight is the pad-referred first post-cursor that a code cancels.
It is close to linear in the code, at 2.85 mV a step at tt, so the code for
a post-cursor h1 is h1 / 2.85 mV, rounded. Selected codes from the tt run
are listed below, and the testbench writes the whole table to
``tap_table.txt`` in its run directory at every corner.

======  =============
Code    Weight (mV)
======  =============
1       3.08
4       12.21
8       24.15
12      35.86
16      47.35
20      58.61
24      69.65
28      80.47
31      88.43
======  =============

7. Design history
=================

The following problems were met while the pair was designed.

The summer input pair was first drawn with 64 fins a side. With ideal tap
currents at tt its gain at the trip point was 1.06, because slvt devices at
about 8 uA a fin give a gm/Id near 10 per volt. Pairs of 128 and 256 fins
gave 1.47 and 1.93, and 256 fins was kept. The offset sigma of the pair is
then 1.25 mV.

The first DC testbench altered the code sources between sweeps. At ss_cold
the operating point after a code change hit singular-matrix warnings at the
mirror diodes and DAC switches. The testbench now holds one summer and DAC
for every code and tap state in a single sweep, and each bias sink carries
a 1 Mohm shunt.

With a 45 uA DAC reference the tap span was 68.5 mV at ss_cold, where the
gain is highest. The reference was raised to 52 uA, which gave 74.6 mV.

A 120-fin tail (12-fin diode) was tried at ss_hot, together with the 52 uA
reference, to raise the gain there. The gain at code 31 came out 0.87
against 0.89 with the 80-fin tail, so the 80-fin tail was kept.

The subcircuit line of ``dfe_pair`` is kept on one line, because the
wire-load build reads the ports from the ``.subckt`` line alone.
