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
sources through 100 ohm, the lines and controls with 25 ps edges. ``clk``,
``clkb`` and ``clk4`` carry eight ``bit_clock_load`` cells, the lane's
model of one bit's slicer and deserialiser clock pins, and ``clk4`` also
carries 6.3 fF for the RTL. Every port of ``strobe_path`` and
``bit_clock_load`` is wired to the net of its own name, read from the built
levels, and the probed inner nodes are named once at the top of the bench.
Every deck starts from the reset state of the lane (initial conditions on
every latch, flip-flop and receiver, source stepping as the one method).

The bench runs the cases below. The slave bias comes first, from
``samphire.strobe.slave_bias`` at the bench's corner.

==============  ==============================================================
Case            Content
==============  ==============================================================
release         static preamble, gate opened, rst released, 11 strobe cycles,
                at codes 32, 96, 160 and 224 (5 ps maximum step)
parked          both pads at 0 V, rd_gate low, codes 0 to 224 in steps of 32
parked_open     as parked, with rd_gate high
sweep           the CI codes (140) in two runs of 70, two periods a code
                (2 ps), on the cut clock tree with bits 1 to 7 lumped
drift           code 128 at the corner, 10 C hotter and 10 mV more VDD (2 ps),
                with the DQ path's summer step at the same three conditions
==============  ==============================================================

``make strobe_full CORNER=...`` runs the same bench over all 256 codes in
two runs of 128 and writes its record to ``doc/strobe_full_<corner>.rst``.
It is run by hand, one corner at a time, outside sign-off.

2. Sweep
========

2.1 Codes
---------

The CI sweep takes codes 0 to 128, 160, 190 to 194, 224 and 252 to 255.
Quadrants 0 and 1 meet every weight transition in both directions, because
the odd quadrants run the weights backwards, and quadrants 2 and 3 differ
from them only in their phase pair. Codes 127 to 128, 191 to 192 and 255 to
0 are the quadrant boundaries that change the phase pair, and 160 and 224
complete the probe codes (every 32nd) for ``probe_departure_ps``. The codes
are swept in rising order, so a gap is crossed in one code change (at most
32 codes), and the code after a gap is judged by the settle check like any
other.

The full sweep checks the premise. ``quadrant_step_ps`` is the largest
difference, with its sign and over both edges, between the step from each
code of quadrants 2 and 3 and the step from the code 128 below it. The wrap
from 255 to 0 pairs with the step from 127 to 128. It must lie within
0.05 ps.

2.2 Reads
---------

Each sweep run holds the static preamble from t = 0 at its first code,
opens the gate at 0.1 ns, releases ``rst`` at 0.3 ns and toggles the strobe
from 0.5 ns. The first code runs in for nine periods and is read on its
last two rising edges and the two falling edges before them. Every later
code lasts ``CODE_PERIODS`` periods (n). It is applied 20 ps after the
mixing node (``xqi.mix``) formed the previous code's second rising read,
and it is read on the rising edges n - 1 and n periods after the change and
on the falling edges 1.5 and 0.5 periods before those. The change times
come from the release cases (delay by code, interpolated between the four
codes, and the mixing node's lead on ``clk``), and the reads of a code are
taken in a slot from a quarter period before its first falling read to a
quarter period after its last read. Each code's delay is taken from its
second read, from the strobe's zero crossing at the pads to ``clk`` at
VDD/2, on both edges.

The sweep held each code three periods while ``quad_interp`` decoded the
code itself. That decoder (``interp_xor``, a NOR or NAND, ``inv4`` and
``interp_therm``), which has since moved into the training logic (strobe
path notes, section 8.13), moved the thermometer weight nets only 77 to
89 ps after the code edge started, and they were within 5% of VDD 107 to
111 ps after it (ss_hot), while a read half a period after the change is
mixed about 84 ps after it. Two periods a code failed 93 codes by up to
4.77 ps (ss_hot, 0958c65), and two and a half failed 22. With three periods
no code failed at any corner (clean-clone run at 4d501dd, largest
difference 0.174 ps at ff_cold). The lines now reach the mixer from the
bench's sources, as they would from the registers in the logic, so the
sweep holds each code two periods: the code changes just after the read
edge, and both edge kinds are read on the next two periods. A code reached
by a jump over a gap of the CI codes is held three periods (section 6.11).

2.3 Figures of the sweep
------------------------

A code whose two reads differ from one strobe period by more than 0.2 ps
counts in ``settle_failures``, and ``settle_ps`` is the largest difference
over both edges and every code swept. The steps are taken from each swept
code whose next code is swept too, the step from 255 back to code 0 one
period later among them, on both tables (136 steps a table in CI, 256 in
the full sweep). ``max_step_ps`` is the largest step of either, and
``reversals`` counts the codes whose step is not positive in either table.
``range_ui`` is the smaller of the two ranges from code 0 to code 255, both
of which are swept, so it is measured in CI as in the full sweep and never
extrapolated.

The rising table is absolute. Code 0 takes the delay congruent to its
settled phase that lies nearest to the delay of the first clock edge after
the preamble. Every later code takes the delay congruent to its phase that
lies within half a period of the code before it plus the step that the
release cases give between the two codes, so the whole periods across a
gap come from the release cases and the delay within the period from the
sweep. The largest gap (32 codes) is about 26 ps against the half period of
104 ps. ``first_late_ps`` is the first edge of a run less the settled delay
of its first code, and ``insertion_ps`` is the rising delay at code 0. The
falling table lies nearest the rising one. ``dcd_ps`` is the largest
settled duty-cycle error at bit 0's slicer pins, the clk_b edge before each
second rising read plus half a period less the clk_a edge, over the codes
swept. ``probe_departure_ps`` is the largest distance of the swept rising
table from straight lines between the probe codes (every 32nd, all swept),
which bounds the model's centring error. The table of the swept codes is
written to ``delay_table.csv`` in the run folder.

2.4 Clock tree in the sweep
---------------------------

The sweep replaces the clock tree with a copy cut to what drives ``clk`` and
``clkb``, with every cell whose input is on those nets or on the nets that
drive them. The clkb balance dummies and the divider's clock inverter stay,
and the dividers, the word clock drive and ``word_valid`` go. The copy is
made from the built level in every run. The first cut also dropped the
dummies (section 6.9). The table below compares the cut with the whole tree
on a slice at tt (a run-in at code 60, then codes 61 to 68, 7.4 ns, 2 ps,
every bit real), as the largest differences over the nine codes.

=======================  ==========  ==========  ==========  ==========
Tree                     Rise edge   Fall edge   Duty        dcd_ps
=======================  ==========  ==========  ==========  ==========
whole                    0           0           0           0.322
cut, dummies kept        +0.155 ps   +0.118 ps   -0.078 ps   0.250
cut, dummies dropped     +0.157 ps   +0.118 ps   -2.415 ps   2.121
=======================  ==========  ==========  ==========  ==========

2.5 Lumped bits
---------------

Bit 0, whose slicer pins are probed, is the real ``bit_clock_load`` in the
sweep. Bits 1 to 7 keep their deserialiser ``inv4`` pair, the load that the
clkb dummies balance, and each of their ``clk_buf`` cells is replaced by one
capacitor on ``clk`` and one on ``clkb``. The capacitors are taken at the
corner in every run, from a copy of ``bit_clock_load`` with the clk_buf
inputs behind 0 V meters, driven at the strobe rate with 20 ps edges (about
those of ``clk``). A gate draws only about 39% of an edge's charge by its
input's crossing, and the rest while its output turns, so each capacitor
takes twice the charge up to the crossing (0.364 fF a pin at tt), not the
charge of a whole edge (0.465 fF). This takes 112 of the sweep deck's 950
devices away.

The table below compares the lumps on the same slice (cut tree, 2 ps), as
the largest differences from every bit real over the nine codes. The steps
and read differences at 2 ps carry about 0.07 ps of their own error
(section 3), which sets the scale of those columns.

===================================  ===========  ===========  ==========  ========  ========
Bits 1 to 7                          Rise edge    Fall edge    Duty        Step      dcd_ps
===================================  ===========  ===========  ==========  ========  ========
real                                 0            0            0           0         0.250
clk_buf at its crossing charge       +0.017 ps    -0.006 ps    -0.017 ps   0.005 ps  0.243
clk_buf at its whole-edge charge     +0.363 ps    +0.295 ps    -0.016 ps   0.044 ps  0.239
all at their whole-edge charge       +1.011 ps    +0.859 ps    -0.209 ps   0.061 ps  0.053
all at their crossing charge         +0.038 ps    -0.014 ps    +0.211 ps   0.022 ps  0.455
===================================  ===========  ===========  ==========  ========  ========

Lumping the inv4 pairs as well moves the duty cycle by 0.2 ps either way,
because the clkb dummies stay real and the balance between the two nets is
lost. The first row's sweep took 63.1 CPU seconds against 73.1 with every
bit real, both run side by side.

3. Time step
============

ngspice takes one maximum step for a whole transient. Every PWL corner is a
breakpoint, at which it cuts the next step to a tenth of the gap to the
following breakpoint and restarts at first order, so a grid of breakpoints
0.625 ps apart holds the step at 0.25 ps or less inside a window. The
first table below compares the reads of one slice (a run-in at code 30, then
codes 31 to 33, 3.4 ns at ss_hot, the whole clock tree, every bit real)
with the same slice at 0.25 ps everywhere, which took 297 CPU seconds. The
figures are the largest differences over both edges.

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
the maximum step in ps.

A coarser step than 2 ps is taken only where a slice shows it within
0.05 ps of a 1 ps run. The second table compares the sweep's own deck (cut
tree, bits 1 to 7 lumped) on the tt slice of section 2.4 with the same
slice at 1 ps, with the duty-cycle error at bit 0's pins added.

==========  =======  ========  ========  ========  ========
Time step   CPU (s)  Edge      Step      Settle    Duty
==========  =======  ========  ========  ========  ========
1 ps        104.7    0         0         0         0
2 ps        64.5     0.456 ps  0.062 ps  0.079 ps  0.035 ps
3 ps        46.8     1.174 ps  0.333 ps  0.264 ps  0.147 ps
==========  =======  ========  ========  ========  ========

No step coarser than 2 ps holds, and 2 ps itself lies 0.062 ps from the
1 ps run on the steps and 0.079 ps on the read differences, so the sweep
ran at 1 ps. Steps between 1 and 2 ps were then tried at every corner on
the same slice (run-in at code 60, codes 61 to 68, cut tree, bits 1 to 7
lumped, tree 69d96e4), each against a 1 ps run of its own corner. The
table below gives the largest differences over both edges and the time
points of each run.

==========  =========  ========  ========  ========  ========  ===========
Corner      Time step  Edge      Step      Settle    Duty      Time points
==========  =========  ========  ========  ========  ========  ===========
tt          1.25 ps    0.090 ps  0.032 ps  0.014 ps  0.008 ps  4,945
tt          1.5 ps     0.199 ps  0.023 ps  0.037 ps  0.013 ps  4,146
ss_hot      1.25 ps    0.066 ps  0.009 ps  0.013 ps  0.006 ps  4,985
ss_hot      1.5 ps     0.143 ps  0.011 ps  0.021 ps  0.009 ps  4,180
ss_cold     1.25 ps    0.077 ps  0.024 ps  0.015 ps  0.007 ps  4,970
ss_cold     1.5 ps     0.169 ps  0.042 ps  0.020 ps  0.017 ps  4,162
ff_cold     1.25 ps    0.132 ps  0.036 ps  0.030 ps  0.034 ps  5,108
ff_cold     1.5 ps     0.263 ps  0.078 ps  0.035 ps  0.038 ps  4,280
==========  =========  ========  ========  ========  ========  ===========

The 1 ps runs took 6,054, 6,098, 6,078 and 6,237 time points at tt,
ss_hot, ss_cold and ff_cold. 1.5 ps holds within 0.05 ps at tt, ss_hot and
ss_cold and misses at ff_cold by 0.028 ps on the steps, where the kit's
fast edges are sharpest, so the sweep and the drift runs take 1.5 ps at the
typical and slow process and 1.25 ps at the fast one (``sweep_step_ps``).
The step differences do not grow steadily with the time step (0.032 ps at
1.25 ps and 0.023 ps at 1.5 ps at tt), so each step was judged by its own
run and none by extrapolation. A sweep takes 3.3 Newton iterations a time
point with no rejected step, and the device loads take 90% of its time
(tt, 1.25 ps, ngspice's rusage).

4. Drift
========

The strobe path is not matched to the DQ path, so the sampling point moves
after training. The drift runs hold code 128 for ten periods and take the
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

The figures below come from the schematic, from two runs of
``python3 benches/strobe.py --corner tt`` over the CI codes: at commit
033ffb0, with the decoder in ``quad_interp`` and three periods a code, and
at commit 9b67375, with the lines driven directly and two periods a code.
The other corners are in the README, from the last whole signoff run, made
before the cut tree kept the clkb dummies. The full sweep at tt is recorded
in ``doc/strobe_full_tt.rst``.

=========================  ============  ============
Figure                     033ffb0       9b67375
=========================  ============  ============
vbias_v                    0.3038        0.3038
slave_delay_ps             52.08         52.08
range_ui                   1.996         1.996
max_step_ps                1.436         1.437
reversals                  0             0
settle_failures            0             0
settle_rise_ps             0.151         0.144
settle_fall_ps             0.053         0.096
dcd_ps                     0.324         0.323
insertion_ps               156.5         156.6
first_late_ps              7.60          7.59
probe_departure_ps         3.045         3.028
parked_edges               0             0
parked_open_edges          2             2
false_edges                0             0
interp_edge_ps             67.95         67.96
power_mw                   1.367         1.367
drift_ps_per_10c           0.224         0.227
drift_ps_per_10mv          -2.332        -2.330
strobe_ps_per_10c          0.277         0.280
data_ps_per_10c            0.053         0.053
retrain_step_c             232.5         229.4
lumped_clk_ff              0.364         0.364
cpu_bias_s                 11            11
cpu_cases_s                93            57
cpu_sweep_s                823           340
cpu_drift_s                76            57
cpu_s                      1005          467
=========================  ============  ============

The rising delays of the two runs differ by 0.05 to 0.17 ps and the falling
ones by -0.03 to 0.04 ps. The full sweep at d45a239 (tt, 817 CPU seconds)
read the same range, dcd_ps and probe departure, a largest step of 1.440 ps
(a falling step in quadrant 2), no reversal and no settle failure, and its
steps of quadrants 2 and 3 lie within -0.034 ps of those of quadrants 0 and
1. Over the CI codes its delays lie within 0.052 ps of the CI run's. The duty-cycle error is 0.32 ps where the whole
signoff run at 4d501dd read 2.12 to 3.00 ps, because the cut tree no longer
drops the clkb dummies.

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

The bench's allotment is 15 CPU minutes a corner. The clean-clone run at
4d501dd took 3,817 CPU seconds at tt, the sweep of all 256 codes at three
periods a code most of it, on a machine shared with other runs, where CPU
seconds count higher than on a quiet one. Run side by side on the tt slice
of section 2.4, that sweep's deck (first cut tree, every bit real, 934
devices) took 72.1 CPU seconds and the deck with the bits lumped 64.5, 2.18
and 1.95 s a period. At 2.18 s a period the 786 periods of the old sweep
come to about 1,710 s. With the decoder in ``quad_interp`` the CI sweep was
432 periods and took 823 s (1,005 s in all). With the lines driven directly
the sweep deck has 564 devices and the CI sweep 298 periods (two run-ins
of nine, 134 codes of two and 4 of three), and it took 340 s (467 s in
all).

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

6.9 Balance load in the cut tree
--------------------------------

The sweep's cut tree kept only the cells whose inputs were on nets inside
the tree, so the eight inv4 dummies on the ``clkb`` port went, and ``clkb``
ran lighter than ``clk``. On the tt slice of section 2.4 this moved the
duty-cycle error at bit 0's pins by -2.4 ps (2.12 ps against 0.32 ps with
the whole tree). The cut now keeps every cell with an input on a kept
output as well.

6.10 Whole-edge charge
----------------------

The first lump took the charge of a whole edge for each of the seven bits'
clock pins, as ``bit_clock_load`` does for its slicer and flip-flop pins.
It put ``clk`` about 1 ps late (section 2.5), because a gate input draws
most of its charge after its crossing, while its output turns, and a
capacitor draws half of it before. Lumping the inv4 pairs too moved the
duty-cycle error by 0.2 ps, because the clkb dummies that balance them stay
real. The lump now keeps the inv4 pairs and takes each clk_buf input at
its charge up to the crossing.

6.11 Codes after a jump
-----------------------

The first CI run at two periods a code (tt, commit c8875be) failed the
settle check at the four codes reached by a jump over a gap, all on the
falling read half a period after the change: 160 by -0.83 ps, 224 by
-0.75 ps, 252 by -0.33 ps and 190 by -0.28 ps. Every code one step from the
code before read within 0.15 ps. A jump of some 30 codes moves many lines
at once, and the mixer takes longer to settle from it. Such a code is now
held one period more, and the run at 9b67375 met the check at every code
(0.096 ps on the falling edge).

6.12 Drift runs at the slow process
-----------------------------------

The first sign-off run with the equalised receiver and the starved-stage
sources (b679546) stopped the strobe bench at ss_hot and ss_cold in the
drift runs, whose last three clk_a edges after eight periods were 0.24 and
0.27 ps further apart than the 0.2 ps that the settled delay allows. The
clock's period after the first toggling edge settles by a ratio of about
0.55 a period. At ss_hot its departures were 11.9, -1.46, -0.81, -0.42,
-0.24 and -0.14 ps, against -0.04 ps for the last period at tt, and the
three conditions departed alike, within 0.01 ps. The drift runs now hold
their code for ten periods, so the last two periods at ss_hot are expected
near -0.08 and -0.05 ps.

6.13 Quadrant starts at the slow process
----------------------------------------

The sign-off run at 63535ea read codes 64 and 192 on their two rising edges
0.26 ps apart at ss_hot and 0.22 ps apart at ss_cold, against 0.2 ps, and
no other code beyond 0.19 ps. Both start a quadrant, where the phase muxes
hand the mixer a new phase pair and the starved slew buffers take longer to
settle at the slow process than one step of the weights. The first code of
a quadrant is now held one period more, as a code after a jump is. The
sign-off run at 20453b9 met the check at every corner, with 0.18 ps at
ss_hot (code 0's falling read) the largest.

