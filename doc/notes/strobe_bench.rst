=======================
Strobe bench notes
=======================

1. Testbench
============

``benches/strobe.py`` drives the strobe path (``strobe_path``, dqs_rx to
the clock tree) at one corner. Each pad is driven from a source of 0 to
VDDQ with 27 ps edges through 40 ohm, with 250 fF times cscale and 40 ohm
times rscale to VSS. The interpolator lines of each code
(``samphire.strobe_lines``), ``rd_gate``, ``rst`` and ``vbias`` come from
sources through 100 ohm, the lines and controls with 25 ps edges.
``clk`` and ``clk4`` carry eight ``bit_clock_load`` cells, the lane's model
of one bit's slicer and deserialiser clock pins, and ``clk4`` also carries
6.3 fF for the RTL. Every port of ``strobe_path`` and ``bit_clock_load`` is
wired to the net of its own name, read from the built levels, and the probed
inner nodes are named once at the top of the bench. Every deck starts from
the reset state of the lane (initial conditions on every latch, flip-flop
and receiver, source stepping as the one method).

The bench runs the cases below. The slave bias comes first, from
``samphire.strobe.slave_bias`` at the bench's corner.

==============  ==============================================================
Case            Content
==============  ==============================================================
release         static preamble, gate opened, rst released, 11 strobe cycles,
                at codes 32, 96, 160 and 224 (5 ps maximum step)
parked          both pads at 0 V, rd_gate low, codes 0 to 224 in steps of 32
parked_open     as parked, with rd_gate high
sweep           all 256 codes in two runs of 128, two reads a code (2 ps)
drift           code 128 at the corner, 10 C hotter and 10 mV more VDD (2 ps),
                with the DQ path's summer step at the same three conditions
==============  ==============================================================

2. Sweep
========

2.1 Reads
---------

Each sweep run holds the static preamble from t = 0 at its first code,
opens the gate at 0.1 ns, releases ``rst`` at 0.3 ns and toggles the strobe
from 0.5 ns. The first code runs in for nine periods and is read on its
last two rising edges and the two falling edges before them. Every later
code lasts three periods. It is applied 20 ps after the mixing node
(``xqi.mix``) formed the previous code's second rising read, and it is read
on the falling edges 1.5 and 2.5 periods after the change and on the rising
edges two and three periods after it. The falling edge half a period and
the rising edge one period after the change are not read. The change times
come from the release cases (delay by code, interpolated between the four
codes, and the mixing node's lead on ``clk``, 77 to 78 ps at ss_hot), and
the reads of a code are taken in a slot from 1.25 periods after the
previous code's last read to a quarter period after its own. Each code's
delay is taken from its second read, from the strobe's zero crossing at
the pads to ``clk`` at VDD/2, on both edges.

The first reads came this late because of the thermometer weight nets.
Their decoder in ``quad_interp`` (``interp_xor``, a NOR or NAND, ``inv4``
and ``interp_therm``), which has since moved into the training logic
(strobe path notes, section 8.13), moved them only 77 to 89 ps after the
code edge started, against 11 to 25 ps for the binary nets ``s0`` and
``s1``, and they were within 5% of VDD 107 to 111 ps after it (ss_hot, one
step from code 15 to 16). The mixer inputs start their edge about 69 ps before the mixing node
crosses, so a read one period after the change leaves the weights only a
few ps past that 5%. The sweep went through three schedules at ss_hot:

==========================  =========  ==========  ===========  ==========
Schedule                    Failures   Fall (ps)   Rise (ps)    Sweep CPU
==========================  =========  ==========  ===========  ==========
2 periods, reads at 0.5/1   93         4.77        0.21         2353 s
2.5 periods, alternating    22         0.43        0.11         2609 s
3 periods, reads at 1.5/2   0          0.08        0.11         3231 s
==========================  =========  ==========  ===========  ==========

Failures counts the codes whose two reads differ by more than 0.2 ps, and
the columns Fall and Rise give the largest difference on each edge. The
first row is the clean-clone run at 0958c65, the second a run of the bench
by hand on the work tree just before commit 4d501dd, with the sweep at two
and a half periods, and the third the clean-clone run at 4d501dd (all ss_hot). In that
run no code failed at any corner, and the largest difference was 0.17 ps
(tt 0.165 ps, ss_cold 0.119 ps, ff_cold 0.174 ps, all rising), so ff_cold
keeps only 0.026 ps of the 0.2 ps. With two periods a code one edge kind had to come
first, and its first read came half a period after the change, about
84 ps. With two and a half periods the code changed after the previous
code's last read of either kind, so each kind was first read one period
after the change, and the 22 codes that still failed were all thermometer
steps (multiples of four) read on the falling edge one period after the
change. A run of codes 13 to 17 by hand (ss_hot) gave the same kind of
miss on the rising edge (0.145 ps at code 16) with the change 20 ps after
the mixing node and 0.048 ps with it 10 ps before, with the previous
code's reads unchanged within 0.03 ps, so a residue of the thermometer
nets' settling was read. The bench takes three periods (about 20% more
sweep time than two and a half). A decoder whose thermometer nets move as
early as ``s0`` would let the sweep return to two and a half periods.

2.2 Figures of the sweep
------------------------

A code whose two reads differ from one strobe period by more than 0.2 ps
counts in ``settle_failures``, and ``settle_ps`` is the largest difference
over both edges. The steps are taken over all 256 codes and the step from
code 255 back to code 0 one period later, on both tables. ``max_step_ps`` is
the largest step of either, ``reversals`` counts the codes whose step is not
positive in either table (the wrap counts as code 0's step), and
``range_ui`` is the smaller of the two ranges from code 0 to code 255.

The rising table is absolute. Code 0 takes the delay congruent to its
settled phase that lies nearest to the delay of the first clock edge after
the preamble, and every later code lies within half a period of the code
before it. ``first_late_ps`` is the first edge less that settled delay, and
``insertion_ps`` is the rising delay at code 0. The falling table lies
nearest the rising one. ``dcd_ps`` is the largest settled duty-cycle error
at bit 0's slicer pins, the clk_b edge before each second rising read plus
half a period less the clk_a edge, over all codes. ``probe_departure_ps``
is the largest distance of the rising table from straight lines between the
characterisation's probe codes (every 32nd), which bounds the model's
centring error. The table is written to ``delay_table.csv`` in the run
folder.

2.3 Clock tree in the sweep
---------------------------

The sweep replaces the clock tree with a copy cut to what drives ``clk``
(and ``clkb``, once the tree has such a port), with the cells whose inputs
load those nets. The divider's clock inverter stays, and the dividers, the
word clock drive and ``word_valid`` go. The copy is made from the built
level in every run. On the same 3 ns slice at ss_hot it took 19% less load
time and moved the clock edges by about 0.2 ps, because the divider's clock
inverter no longer drives the flip-flops' clock pins.

3. Time step
============

ngspice takes one maximum step for a whole transient. Every PWL corner is a
breakpoint, at which it cuts the next step to a tenth of the gap to the
following breakpoint and restarts at first order, so a grid of breakpoints
0.625 ps apart holds the step at 0.25 ps or less inside a window. The
table below compares the reads of one slice (a run-in at code 30, then
codes 31 to 33, 3.4 ns at ss_hot, the whole clock tree) with the same slice
at 0.25 ps everywhere, which took 297 CPU seconds. The figures are the
largest differences over both edges.

==================================  =======  ========  ========  ========
Time step                           CPU (s)  Edge      Step      Settle
==================================  =======  ========  ========  ========
1 ps                                91       0.073 ps  0.007 ps  0.010 ps
2 ps                                41       0.297 ps  0.028 ps  0.073 ps
2 ps, trtol=1                       51       0.297 ps  0.028 ps  0.073 ps
3 ps, trtol=1                       41       0.650 ps  0.088 ps  0.105 ps
5 ps                                25       1.762 ps  0.322 ps  0.221 ps
5 ps, trtol=1                       25       1.756 ps  0.166 ps  0.506 ps
5 ps, reltol=1e-4                   34       1.408 ps  0.263 ps  0.275 ps
5 ps, method=gear                   31       2.534 ps  0.575 ps  0.614 ps
5 ps, 0.25 ps within 30 ps of       149      1.511 ps  0.129 ps  0.813 ps
each read edge of clk
5 ps, 0.25 ps from 3 ps before      82       2.227 ps  0.352 ps  0.734 ps
to 20 ps after each read edge
2 ps, sweep clock tree              40       0.484 ps  0.037 ps  0.064 ps
==================================  =======  ========  ========  ========

Fine steps near the read edges do not help, because the error builds up in
every stage. In the 5 ps run the rising edges were late by 0.72 ps at the
receiver's outputs, 1.15 ps at p90, 0.96 ps at the mixing node and 1.63 ps
at ``clk``, and every stage of the path switches somewhere in each half
period, so a window that covered each read edge's whole path would cover
the whole run. The edge error grows as about 0.07 ps times the square of
the maximum step in ps. Only a 1 ps step (or less) meets the 0.1 ps
agreement with the 0.25 ps run, at about 2,900 CPU seconds for the sweep.
The bench takes 2 ps everywhere. Its edges lie within 0.3 ps of the 0.25 ps
run (0.5 ps with the sweep's clock tree), and its steps and settle
differences within 0.04 ps and 0.07 ps, well inside the 0.2 ps of the settle
check and the 0.81 ps of a code step.

4. Drift
========

The strobe path is not matched to the DQ path, so the sampling point moves
after training. The drift runs hold code 128 for eight periods and take the
settled delay from the strobe's zero crossing at the pads to bit 0's clk_a
pin, whose last three edges must agree within 0.2 ps. The DQ path is the
characterisation's summer step (``dfe_pair`` at tap code 16 with its bench
clock drivers and deserialiser inputs, clocks parked, a pad step of
±20 mV around the trip point at the corner), read at the summer output's
crossing. Each condition has its own copy of the corner's header with
``.temp`` or ``vdd`` moved, and vbias stays at the corner's value, as it
would after training. ``drift_ps_per_10c`` and ``drift_ps_per_10mv`` are
the strobe delay's change less the DQ delay's, and ``retrain_step_c`` is
the temperature step that moves the sampling point by 0.05 UI (5.2 ps) at
``drift_ps_per_10c``.

5. Results
==========

The figures below come from the schematic, from one run of
``python3 benches/strobe.py --corner ss_hot`` at commit 43398e5 (the
repaired strobe path of the strobe path notes, with the sweep's code
changes placed on the mixing-node edge that forms the rising clock, section
6.8). The other corners are in the README, from the last whole signoff run.

=========================  ==========
Figure                     ss_hot
=========================  ==========
vbias_v                    0.337
slave_delay_ps             52.08
range_ui                   1.996
max_step_ps                1.402
reversals                  0
settle_failures            93
settle_rise_ps             0.214
settle_fall_ps             4.77
dcd_ps                     3.00
insertion_ps               194.9
first_late_ps              9.37
probe_departure_ps         2.43
parked_edges               0
parked_open_edges          2
false_edges                0
interp_edge_ps             57.2
power_mw                   1.082
drift_ps_per_10c           0.488
drift_ps_per_10mv          -3.45
strobe_ps_per_10c          0.519
data_ps_per_10c            0.030
retrain_step_c             106.7
cpu_s                      2937
=========================  ==========

The run took 34 s for the slave bias, 190 s for the release and parked
cases, 2,584 s for the sweep and 126 s for the drift runs, on a loaded
machine. The repaired path has 910 devices against 506 before, which
accounts for most of the rise over the earlier runs.

Every step on both edges is positive, and the largest is 1.40 ps. The
rising reads of a code agree within 0.21 ps, just over the 0.2 ps of the
check. The falling reads fail at 93 codes by up to 4.77 ps, because the
first falling edge after a code change is mixed only about 84 ps after the
change, before the weight nets settle (112 ps at ss_hot). That run was
made with two periods a code. The sweep now holds each code three periods
(section 2.1), and in the clean-clone run at 4d501dd no code failed at any
corner, so the own row strobe_settled is met.

6. Failures met
===============

6.1 Duty-cycle pairing
----------------------

The first whole run at ss_hot paired each second rising read with the
clk_b edge after it, which comes from the next code's first falling read,
half a period after the code change. It read 16.1 ps at code 31, whose
next code (32) changes every weight bit. The bench now takes the clk_b edge
before the read, from the same code's second falling read, and read 8.77 ps.

6.2 Weight nets
---------------

The weight nets settle too slowly for the sweep, as the first lane's review
found. At ss_hot the reads of a code disagree by up to 13.55 ps, at codes
where many weight bits change together (multiples of 4, 8 and 16, and the
quadrant boundaries), and the reversals and the largest steps sit at the
same codes. This is the settle check doing its work on the present
circuits. The thermometer-coded weights that settle within one period are
the repair.

6.3 Run end
-----------

The first slice stopped with no clk_b edge after the last read, because the
run ended a quarter period after the last slot. The run now ends half a
period after it.

6.4 Shared tree file
--------------------

The two sweep runs each wrote the cut clock tree into the run folder, and
one read the file while the other wrote it, so its reset state found no
``clk_tree``. The tree is now written once before the two runs start.

6.5 Supply of the clock load
----------------------------

The clock load first shared the strobe path's supply, so ``power_mw`` took
the eight bits' clock buffers with it (1.014 mW at ss_hot). The load now has
a supply of its own, as in the bench before it.

6.6 Operating point at ss_cold
------------------------------

The first sweep run at ss_cold (code 0) found no operating point. Source
stepping met a singular matrix at an internal dqs_rx node
(``xsp.xrx.n19#di``) with both pads at 0 V, where the receiver sits at its
trip point while the reset state holds its latch as in the static preamble.
The run at code 128 converged. The sweep and drift runs were changed to hold
the static preamble from t = 0, and in the second run at ss_cold the run at
code 0 converged while source stepping failed on the one at code 128. The
operating point of this deck at ss_cold is therefore not robust, which
matches the open operating-point fault of the lane deck, and it is not
repaired. The release and parked cases converged at every corner run.

6.7 Budget
----------

The bench took 21 CPU minutes at ss_hot and 28 at tt against 20. The sweep alone
is 512 strobe periods and 18 of run-in (110 ns) of 546 BSIM-CMG
devices, where the device load takes about 90% of the time at about 3 Newton
iterations a point. A 1 ps step, which the 0.1 ps agreement needs, would
take about 2,900 CPU seconds for the sweep.

6.8 Mixing-node anchor
----------------------

The first run on the repaired strobe path found 60 reversals and 270
settle failures at ss_hot, at every code whose next code changes the
binary LSBs and a thermometer unit together. The sweep placed each code
change 20 ps after a rising edge of the mixing node, but the repaired
restoring chain inverts, so the rising clock is formed by the falling edge
of that node. The code then changed only about 84 ps before the next rising
edge was mixed. The sweep now takes the mixing node's last crossing before
the rising clock in either direction, and the reversals went to 0.

