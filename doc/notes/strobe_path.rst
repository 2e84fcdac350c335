========================
Strobe path design notes
========================

1. Design
=========

The strobe path turns the byte's read strobe into the half-rate sampling
clocks and the word clock. The differential receiver ``dqs_rx`` gives the 0
and 180 degree phases, the ``slave_delay`` delays both by a quarter strobe
period (52.1 ps) to give the 90 and 270 degree phases, ``quad_interp`` places
the clock edge anywhere in one strobe period in 256 codes, and ``clk_tree``
gates the result, drives the eight bits and divides it down to the word
clock. Both clock phases are carried from the interpolator to each bit's
``clk_buf``, so the sampling edges of slicer A and slicer B come through two
identical chains.

The levels are ``spice/strobe_path.sp`` (top), ``spice/slave_delay.sp``,
``spice/quad_interp.sp`` and ``spice/clk_tree.sp``. The leaf cells are
``dqs_rx``, ``delay_bias``, ``delay_cell``, ``interp_mux``, ``interp_buf``,
``interp_mix`` and ``interp_restore``, with the shared ``inv``, ``inv4``,
``nand2``, ``dlatch`` and ``dffr``. ``spice/bit_clock_load.sp`` is the clock
load of one other bit of the byte. The strobe code is decoded in the
training logic, which drives the interpolator's weight and quadrant-select
lines from flops (section 3.6).

2. Ports
========

The ports of ``strobe_path`` are listed below. The supplies come last.

========================  =========  ==============================================
Port                      Direction  Function
========================  =========  ==============================================
dqs_t, dqs_c              in         strobe pads, 0 to 0.25 V each
rd_gate                   in         high passes the strobe, low parks every phase
                                     low
vbias                     in         slave delay and slew buffer bias from the
                                     bench
weight0, weight0_n        in         weight line of one unit
weight1, weight1_n        in         weight line of two units
thermometer1..15 (_n)     in         weight lines of four units each
weight6, weight6_n        in         weight line of the 64th unit
select_a, select_a_n      in         side A phase, p0 when low, p180 when high
select_b, select_b_n      in         side B phase, p90 when low, p270 when high
rst                       in         high holds the clock gates, dividers and
                                     word_valid
clk                       out        4.8 GHz sampling clock to the eight bits
clkb                      out        its complement, for the slicer B clocks
clk4                      out        1.2 GHz word clock
word_valid                out        high from the first whole word until rst
vdd, vss                  supply     core supply and ground
========================  =========  ==============================================

Each weight and select line comes with its complement (``_n``), both from
flops in ``dq_byte_ctrl``, and a weight line that is high puts its units on
side B. The lines are static CMOS levels between code changes. They follow
``vbias`` in the order weight0, weight0_n, weight1, weight1_n, thermometer1
to thermometer15, weight6, select_a and select_b, each line beside its
complement, as ``samphire.strobe_lines.PORTS`` lists them.

The second phase changed the ports of the levels and cells below. Every
call in ``spice/*.sp`` follows them.

==================  ===============================================================
Block               Ports
==================  ===============================================================
strobe_path         ... rst clk clkb clk4 word_valid vdd vss
quad_interp         p0 p90 p180 p270 weight0 .. select_b_n vbias out outb vdd vss
clk_tree            in inb rst clk clkb clk4 word_valid vdd vss
clk_buf             clk_in clkb_in clk_a clk_b vdd vss
bit_clock_load      clk clkb clk4 vdd vss
==================  ===============================================================

3. Blocks
=========

3.1 Receiver
------------

``dqs_rx`` has two differential gain stages and a CMOS output stage. The
first stage is a PMOS slvt pair of 480 fins a side with 40-fin slvt diode
loads and a 20-fin cross-coupled pair, fed by a 16-fin tail (0.57 mA at tt),
so every device carries the current density of the earlier 240-fin design
and the output common mode stays near 0.27 V at tt and 0.25 V at ss_hot.
The second stage is an NMOS slvt pair with PMOS diode loads. Cross-coupled
inverters hold the two CMOS phases complementary, and a NAND with
``rd_gate`` parks both outputs low. The first tail is switched off and the
second tail is gated by ``rd_gate`` while the gate is closed.

3.2 Slave delay
---------------

Each phase passes an ``inv4``, two current-starved ``delay_cell`` stages and
a second ``inv4``. The starving NMOS devices (32 fins) take ``vbias``
directly, and ``delay_bias`` (a 32-fin NMOS into a 48-fin PMOS diode)
mirrors the same current into the 48-fin starving PMOS devices, so the
rising and falling edges see the same current. The PMOS devices are half as
wide again as the NMOS devices because the mirror otherwise ran out of
current at ss_hot before the delay reached a quarter period. The 32-fin
switches carry that current with little drop, and their threshold sigma of
3.5 mV costs little on the slow starved edges that they take.

Each starved node carries 8 fF (times cscale). With that load the bias
search puts the starving devices near strong inversion, where a threshold
offset moves their current far less than in the weak inversion of the
4-fin design (gm/Id of 18.5 /V at tt). The table below gives the bias at
each corner and the gm/Id of the starving NMOS at that bias, read from a DC
sweep of the device at 0.35 V drain voltage.

=======  ==========  ===========  ===========================
Corner   vbias (V)   gm/Id (/V)   Current (uA a fin)
=======  ==========  ===========  ===========================
tt       0.3817      10.1         8.6
ss_hot   0.5292      4.1          17.3
ss_cold  0.4626      7.0          12.7
ff_cold  0.3450      15.6         6.6
=======  ==========  ===========  ===========================

A larger load would bring tt nearer 8 /V, but ss_hot limits it, because
vbias = VDD there already gives 49.0 ps against the 52.1 ps target
(51.8 ps with 5 fF at the 16-fin size). The bias varies this much
between corners because the loads follow cscale and the fixed part of the
delay (the two ``inv4`` and the switches) is slowest at ss_hot. At ff_cold
the bias falls furthest towards weak inversion.

The first ``inv4`` keeps the load on ``dqs_rx`` at 16 fins, where the
switches of a delay cell would present 64. The last ``inv4`` takes the slow
starved edge on 8-fin devices. With 2-fin ``inv`` cells there, the share of
every ``inv`` on the clock path was 6.5 ps at 3 sigma, and without them it
is 2.1 ps (section 9.1).

3.3 Interpolator
----------------

The quadrant selects choose, through ``interp_mux``, which of p0 and p180
feeds side A and which of p90 and p270 feeds side B. ``weight1`` and
``weight0`` drive binary slices of two units and one unit, each thermometer
line drives one 4-unit slice, and ``weight6`` drives a 64th unit, every
line in both mixers. The lines come decoded from the training logic
(section 3.6), so every line and its complement move on the same clk edge
and no gate delay lies between a code change and the mixers.

``interp_mix`` holds the 18 slices (1 fin a unit). In every slice the enable
device sits beside the mixing node and the phase device at the rail, so a
disabled slice leaves its inner node at the rail and the mixing node sees no
phase gate through it. Each mixing node carries 14 fF (times cscale) besides
the 128 fins of its restoring stage, so it integrates the slice currents.

Each mixer input comes from an ``interp_buf`` into an 18 fF slew capacitor
(times cscale). The buffer is a current-starved inverter with 24-fin
switches, a 32-fin starving NMOS at ``vbias`` and a 48-fin starving PMOS
biased from its own ``delay_bias`` cell. It has the same current density as
the slave delay's starving devices, so its edges follow the bias that the
bench sets for a quarter period and are longest at ff_cold, where the bias
is lowest. The shortest 10 to 90% edge at the mixer inputs over the
strobe testbench's release cases is 62.3 ps at tt, 55.1 ps at ss_cold and
71.7 ps at ff_cold (section 9.3). At tt and ff_cold the inputs swing to
within 30 mV of each rail. The
plain 1-fin half of the earlier buffer is gone, because a 1-fin device
carries 20 mV of threshold sigma.

A second mixer works on the complement phases. ``interp_restore`` (64-fin
devices) restores each mixing node, and three cross-coupled inverter pairs
join the two restored nodes, so each clock edge is set by the PMOS half of
one mixer and the NMOS half of the other. ``out`` and ``outb`` are taken
from the two restored nodes through ``inv4`` cells.

3.4 Clock tree
--------------

A ``dlatch`` that is transparent only while ``in`` is low holds the clock
gate enable, and a ``nand2`` gates ``in``. A second ``dlatch`` copies that
enable only while ``inb`` is low, and a second ``nand2`` gates ``inb``, so
the complement chain opens and closes half a period after the true one and
never cuts a pulse. Each gated phase drives its output through an ``inv``,
an ``inv4`` and three ``inv4`` in parallel. ``in`` and ``inb`` see the same
loads, ``bclk`` carries a dummy ``inv`` for the divider's on ``gclk``, and
``clkb`` carries eight dummy ``inv4``, because each bit of the byte hangs
one deserialiser ``inv4`` on ``clk``. Two ``dffr`` form a Johnson counter on
the falling edge of the gated clock, and its output is buffered to
``clk4``. Two more ``dffr`` count the rising edges of ``clk4`` and assert
``word_valid``. Every flip-flop is reset by ``rst``.

3.5 Bit clock buffer
--------------------

``clk_buf`` inverts ``clk_in`` and ``clkb_in`` through matched 4-fin
inverters into 8-fin drivers, with 1-fin and 2-fin cross-coupled pairs that
pull the crossings together. ``clk_a`` follows ``clk`` and ``clk_b``
follows ``clkb``. With the gate closed both inputs are low, so both outputs
sit low (44 mV at ss_hot) against the cross-coupled pairs.

3.6 Line decode
---------------

``dq_strobe_lines`` in ``dq_byte_ctrl`` decodes ``strobe_code`` into the
lines and registers them, so the lines follow a code one clk (1.67 ns)
after ``strobe_code`` takes it, while the read sequencer still holds the
gate closed. The flops reset to the lines of code 0, the reset value of
``strobe_code``. With v equal to code[5:0], inverted bit by bit when code6
is set, the lines are as follows.

=====================  =====================================================
Line                   High when
=====================  =====================================================
weight0, weight1       v[0], v[1]
thermometer k          v[5:2] >= k, for k from 1 to 15
weight6                code6
select_a               code7 XOR code6
select_b               code7
=====================  =====================================================

Odd quadrants run the weight backwards, because side B then carries the
earlier phase, so code w puts exactly w/64 of the weight on the later phase
of its quadrant, and ``weight6`` keeps the 64th unit on the earlier phase.
This is the decode that ``interp_xor``, a ``nor2`` and ``nand2`` predecode
and fifteen ``interp_therm`` gates did inside ``quad_interp`` before
(section 8.13). ``samphire.strobe_lines.levels`` gives the same map to the
benches, which drive each line from its own source through the impedance
and edge that their code lines had.

4. Slave delay bias
===================

``samphire.strobe.slave_bias(ctx)`` returns ``(vbias, delay)`` for the
context's corner. It searches vbias between 0.25 V and VDD in eight short
transients of the slave delay alone, driven by ``inv4`` cells and loaded by
two ``interp_mux`` inputs per phase, and raises if the best point is more
than 15% from 52.1 ps. A bias too low to pass an edge counts as an infinite
delay. Benches must call it at their own corner, because nothing is cached.

The search range was kept. The bias lies between 0.345 V (ff_cold) and
0.529 V (ss_hot), and the delay at VDD is 49.0 ps at ss_hot, the corner
with the highest bias, so the target stays inside the range with 6% to
spare there. The slew buffers take the same bias, and the search
does not model them, because they load only ``vbias`` and their own
``delay_bias`` cells. ``quad_interp`` decouples ``vbias`` with 200 fF
(times cscale) against the kicks of the starving gates (section 8.16).

5. Timing after reset
=====================

Let t0 be the first rising edge of ``clk`` after ``rst`` falls. The latch
opens only while ``in`` is low, so that edge is whole whatever state ``in``
was in when ``rst`` fell. ``clkb`` first rises half a period after t0. The
dividers count falling edges of the gated clock, so ``clk4`` rises first at
t0 + 1.5 strobe periods and then every four periods, and its edges fall half
a period after a rising edge of ``clk``. ``word_valid`` rises just after the
second rising edge of ``clk4``, at t0 + 5.5 periods, and stays high until
``rst`` is asserted.

Note that ``rst`` is asynchronous, so a release within a few ps of a rising
edge of ``in`` can still shorten the first pulse. The benches release it in
the static preamble, where ``in`` does not move.

6. Design review findings
=========================

The figures in this section come from the schematic, in short decks of the
strobe path run outside the project tree. They drive the path as the strobe
testbench does: each pad from a 0 to VDDQ source with 27 ps edges through
40 ohm, with 250 fF times cscale and 40 ohm times rscale to VSS, codes,
``rd_gate`` and ``rst`` from 25 ps sources through 100 ohm, and the slave
bias from ``samphire.strobe.slave_bias``. ``clk``, ``clkb`` and ``clk4``
are loaded by eight ``bit_clock_load``, and ``clk4`` also by the 32 flop
pins of the strobe testbench. The transient step is 1 ps. The strobe
testbench's own figures on this schematic are in the strobe bench notes
(ss_hot) and in the README (every corner, from the last whole signoff run).

The code decks hold each code for two strobe periods, change it 20 ps after
the expected clock edge on which the previous code was read, and read every
code on the rising edge of ``clk`` in both periods. A weight net counts as
settled once it stays within 5% of VDD of its final level.

6.1 Weight settling (L6)
------------------------

The figures of this section were made with the decoder inside
``quad_interp``, before it moved into the training logic (section 8.13).
The slowest weight net settles 112 ps after a code step at ss_hot, against
one strobe period (208 ps). The table below gives the slowest net over each
kind of step in the code decks. The boundary deck steps one code at a time
around the four quadrant boundaries and jumps between those groups within a
quadrant (ss_hot also across quadrants), and the quadrant deck steps four
codes at a time through quadrant 0.

=============================  ======  ======  =======  =======
Slowest weight net (ps)        tt      ss_hot  ss_cold  ff_cold
=============================  ======  ======  =======  =======
steps of one code (s0, s1)     52.6    70.5    58.8     42.8
steps of four codes (t1b..)    86.4    112.3   96.6     67.5
jumps between groups           87.8    110.7   99.2     70.9
=============================  ======  ======  =======  =======

The two reads of each code agreed within 0.12 ps on the rising edge at
every corner, except for the first code after a jump and the first code
after each quadrant boundary. After a boundary the first read missed by up
to 0.11 ps at ss_hot but by 0.90 ps at tt, 0.32 ps at ss_cold and 0.96 ps at
ff_cold, although only s6 and one quadrant select change there. The edge of
the side that keeps the weight came about 0.9 ps early for one period (tt,
63 to 64, ``bn`` 209.2 ps after its previous rising edge), because the four
slew buffers shared one PMOS bias node and the swapped side no longer
switched at its usual time. A 200 fF capacitor on that node cut the miss at
ff_cold to 0.13 ps (64) and 0.02 ps (128), and the buffers now have one bias
cell each. With those, boundary decks of 8 codes at ff_cold and 12 codes
at tt gave a first-read miss of at most 0.09 ps (ff_cold, code 64) and
0.08 ps (tt, code 64), with boundary steps of 0.33 and 0.34 ps at ff_cold
(63 to 64, 127 to 128) and 0.36, 0.39 and 0.36 ps at tt (63 to 64, 127 to
128, 191 to 192). The other figures of this section and of section 7 were
made with the shared node, and ss_hot and ss_cold were not run again.

After the jumps of many codes the first read can miss by several ps (8.7 ps
from 3 to 126 at ss_hot), because the quadrant select then swaps a side
that still carries most of the weight and puts an extra edge on its
slew-limited input just before the next edge mixes. In a sweep of one code
a step the swap falls on the quadrant boundary, where that side carries one
unit or none, and in the lane the code changes only while ``rd_gate`` is
closed. At tt and ff_cold the jump from 67 to 252, which swaps both muxes at
once while the strobe runs, lost one clock pulse (a period of 362 ps at
ff_cold), so the boundary decks at those corners were run again with jumps
only within a quadrant.

The mixer inputs start their edge about 69 ps before the mixing node
crosses, and the mixing node leads ``clk`` by 54 ps at ss_hot (39 ps at tt),
so a code changed 20 ps after a ``clk`` edge has only about 65 ps before the
next edge begins to mix, not a whole period. The single-code steps settle
within that, but a sweep that changes the code just after the mixing node
crosses, rather than after ``clk``, would give the weights the whole period.

6.2 Quadrant boundaries (P5)
----------------------------

Code w puts w/64 on the later phase, and the 64th unit keeps the earlier
phase of the quadrant at one unit at code 63, so each quadrant boundary
gives a step of one code. The rising-edge steps below were read in the
boundary-code deck (second reads, 1 ps step).

==========  ========  ========  ========  ========
Step        tt (ps)   ss_hot    ss_cold   ff_cold
==========  ========  ========  ========  ========
62 to 63    0.39      0.40      0.42      0.34
63 to 64    0.31      0.36      0.39      0.32
64 to 65    0.58      0.64      0.57      0.45
65 to 66    0.67      0.85      0.72      0.54
127 to 128  0.35      0.40      0.41      0.33
191 to 192  0.33      0.20      0.40      0.34
254 to 255  0.38      0.37      0.42      0.34
255 to 0    0.40      0.40      0.44      0.37
0 to 1      0.53      0.62      0.55      0.42
==========  ========  ========  ========  ========

Every step at the boundaries is positive. Over quadrant 0, read every
fourth code, the delay grows by 52.3 ps (tt), 53.7 ps (ss_hot), 53.2 ps
(ss_cold) and 51.1 ps (ff_cold) in 64 codes, about 0.82 ps a code. The
rising-edge steps of four codes give a largest step of 1.26, 1.26, 1.19
and 1.38 ps a code (near codes 16 to 28) and a smallest of 0.37, 0.38,
0.41 and 0.34 ps a code (near code 60). The curve bends because the edges
at the mixer are only slightly longer than the 52 ps between the phases.
At ss_hot the delays at codes 0, 64, 128 and 192 step by 53.7, 50.5, 53.6
and 50.5 ps, so the four quadrants cover one strobe period (2 UI). A sweep
of all 256 codes has not been run.

6.3 Mixer inputs (L7)
---------------------

Every slice now has its enable device beside the mixing node and its phase
device at the rail, and each mixer input comes from ``interp_buf`` into a
6 fF slew capacitor. The mixer inputs swing to within 25 mV of each rail at
every corner, and their 10 to 90% edges are given below (release deck,
code 32, settled periods).

=======  ==========================  ====================  =========
Corner   10 to 90% edges (ps)        Swing (V)             VDD (V)
=======  ==========================  ====================  =========
tt       68.3 to 73.4                0.005 to 0.677        0.700
ss_hot   57.4 to 68.0                0.004 to 0.640        0.665
ss_cold  59.0 to 67.7                0.000 to 0.655        0.665
ff_cold  71.7 to 75.1                0.001 to 0.722        0.735
=======  ==========================  ====================  =========

The two phases at the mixer are 52 ps apart, set by the slave delay's bias,
so the edges overlap them at every corner, and each edge completes within
half a period.

6.4 Settled duty-cycle error (L8)
---------------------------------

The slicers sample on the rising edges of ``clk_a`` and ``clk_b``, so the
figure that moves slicer B off the centre is the departure of each rising
edge of ``clk_b`` from midway between the rising edges of ``clk_a`` around
it. With both phases carried to ``clk_buf`` the two edges come through
identical chains from the two mixers. The table below gives its largest
value over the last four settled periods of the release deck (the first
clock edge after the preamble is not used), at ``clk_a`` and ``clk_b`` of
one ``bit_clock_load``, with no mismatch.

=======  ===============  ================  ==================
Corner   code 32 (ps)     code 160 (ps)     ``clk`` alone (ps)
=======  ===============  ================  ==================
tt       0.29             0.29              5.5
ss_hot   0.41             0.41              7.1
ss_cold  0.34             0.34              4.4
ff_cold  0.21             0.21              3.8
=======  ===============  ================  ==================

The high and low times of ``clk`` alone still differ (last column, as
half the difference), because each single-ended chain
passes its rising and falling edges through different devices. The
slicers do not see that error, because they take only rising edges.

6.5 Duty-cycle budget (P2)
--------------------------

The duty-cycle error is held within 3 ps at 3 sigma, shared by
root-sum-square. Each figure below is a hand calculation for the sizes of
this schematic, from the device threshold sigma of 20 mV over the square
root of the fin count. The receiver's share is referred to its input and
converted at 0.52 ps/mV, the slope of the 127 mV strobe after the channel
(architecture, section 4.4). Its gm values are from an operating point of
``dqs_rx`` at tt with both pads at 0.125 V (pair 5.83 mS, diode load
2.73 mS, cross device 1.36 mS, first-stage gain 4.3, second pair 0.86 mS,
its load 0.29 mS, its cross device 0.14 mS).

=========================  =====================  ===========  ==========
Part                       Sizes                  3 sigma      Budget
=========================  =====================  ===========  ==========
dqs_rx input pair          480 fins a side        2.0 ps       2.0 ps
dqs_rx diode loads         40 fins                3.3 ps
dqs_rx cross pair          20 fins                2.3 ps
dqs_rx second stage        16, 4 and 2 fins       3.3 ps
dqs_rx in all                                     5.6 ps       2.0 ps
restoring stage            64-fin devices         0.8 ps       1.8 ps
rest of the tree           two chains, 2 to 24    3.5 ps       1.3 ps
                           fins a stage
root-sum-square                                   6.7 ps       3.0 ps
slave delay, mid weight    4-fin starving         13 ps        none
                           devices
root-sum-square with it                           15 ps        3.0 ps
=========================  =====================  ===========  ==========

The input pair alone gives 1.29 mV sigma, 2.0 ps at 3 sigma, as the budget
assumed. Its loads and cross pair, scaled with it, are referred to the
input by their gm over the pair's (0.47 and 0.23), which leaves 2.09 and
1.48 mV. The second stage is referred through the first stage's gain and
adds 1.65 mV (pair), 1.11 mV (loads) and 0.79 mV (cross devices). In all
the receiver gives 3.58 mV sigma, 5.6 ps at 3 sigma, so scaling the loads
with the pair does not meet its 2.0 ps. Resistor loads in the first stage
(about 950 ohm times rscale, with the same common mode and gain) would
leave 2.08 mV (3.3 ps), and a second stage four times wider 1.53 mV
(2.4 ps).

The restoring inverter's trip point has 1.77 mV sigma. The mixing node
slews at about 7 mV/ps at ss_hot, so one restoring stage shifts its own
chain's edges by 0.26 ps sigma, 0.8 ps at 3 sigma. At the 0.34 ps/mV of the
architecture's estimate it would be 1.8 ps.

The rest of the tree is two chains of eight stages from the mixing nodes to
``clk_a`` and ``clk_b`` (cross-coupled pair, ``inv4``, ``nand2``, ``inv``,
``inv4``, three ``inv4``, and the two stages of ``clk_buf``). At ss_hot a
stage takes about 9 ps, and its delay moves by about 0.032 ps/mV of the
switching device's threshold (delay times 1.3 over VDD less a threshold of
0.3 V). With 2 to 24 fins a stage that gives 0.83 ps sigma a chain and
1.18 ps sigma between the two, 3.5 ps at 3 sigma. The 2-fin ``inv`` and
``nand2`` of the clock gate carry half of it. Stages of 32 fins or more
would bring the tree near 1.3 ps.

The budget does not list the slave delay. Its edges are set by 4-fin
starving devices biased near threshold (a gm/Id of about 20 /V, hand
estimate), so each device's 10 mV threshold sigma moves its edge of about
20 ps by about 4 ps. p90 and p270 each pass two starved edges, which gives
about 9 ps sigma between them, and at mid weight each mixer passes half of
its own phase's error to its clock, about 4.4 ps sigma between ``clk_a``
and ``clk_b`` (13 ps at 3 sigma). At codes near a quadrant's start the
share falls towards zero.

Two mismatch seeds of the release deck at tt and code 32 (a flat netlist of
the same deck, every device with delvtrand drawn at 20 mV over the square
root of its fin count, seeds 1 and 2) gave -4.2 and +7.8 ps at ``clk_a``
and ``clk_b`` of one bit, and -4.0 and +7.4 ps at another. The pads of
that deck switch in 27 ps, so the receiver's offset carries little weight
there, and the two samples are far above the tree's hand figure and of the
slave delay's size. Two seeds measure no sigma.

The hand figures add up to 6.7 ps at 3 sigma without the slave delay and
about 15 ps with it, against the 3 ps budget. The error that they describe
is static on a given die, so the trained duty-cycle corrector of the
architecture (section 4.4) would remove it whole. Neither the corrector nor
a wider receiver, tree or slave delay has been built.

7. Results
==========

The figures below come from the schematic, in the decks of section 6, at
each corner. The release deck opens the gate in a static preamble, releases
``rst`` and runs nine strobe periods at codes 32 and 160. The parked deck
holds both pads at 0 V and steps the code through every quadrant at weights
0, 32 and 63. Power is the mean from VDD of the strobe path alone over the
last four periods of the release deck at code 32, as the strobe testbench
counts it. The release and parked figures were made before each slew
buffer got its own bias cell, which changes no operating point, and every
figure of the table was made with the decoder inside ``quad_interp``.

=================================  ========  ========  ========  ========
Figure                             tt        ss_hot    ss_cold   ff_cold
=================================  ========  ========  ========  ========
vbias (V)                          0.3038    0.3370    0.3514    0.2968
slave delay (ps)                   52.08     52.08     52.08     52.08
settled DCD, clk_a and clk_b (ps)  0.29      0.41      0.34      0.21
mixer input edges, 10 to 90% (ps)  68 to 73  57 to 68  59 to 68  72 to 75
slowest weight net (ps)            87.8      112.3     99.2      70.9
delay over quadrant 0 (ps)         52.3      53.7      53.2      51.1
largest step a code (ps)           1.26      1.26      1.19      1.38
false edges on release             0         0         0         0
parked edges                       0         0         0         0
power, code 32 (mW)                1.330     1.047     1.029     1.817
dqs_rx (mW)                        0.474     0.308     0.351     0.734
slave delay (mW)                   0.021     0.023     0.021     0.023
interpolator (mW)                  0.673     0.572     0.521     0.870
clock tree (mW)                    0.163     0.145     0.136     0.191
power, parked (mW)                 0.417     0.290     0.311     0.647
=================================  ========  ========  ========  ========

The parked edges count every crossing of ``clk``, ``clkb``, ``clk4``,
``clk_a`` and ``clk_b``. ``clkb`` never rose before the first ``clk`` edge
in the release decks. The previous schematic drew about 0.96 mW at tt in the
strobe testbench's count. The receiver's doubled tail and the interpolator
(mixers crowbarring between the phases on slow edges, the 64-fin restoring
stages, the slew buffers) take most of the rise.

The device counts of the levels are given below.

==================  ==========  ================================================
Level               Devices     Of which
==================  ==========  ================================================
strobe_path         628         dqs_rx 36, slave_delay 26, quad_interp 364,
                                clk_tree 202
quad_interp         364         two interp_mix of 144, quadrant selects 32,
                                slew buffers and bias 24, restore and outputs 20
bit_clock_load      20          clk_buf 16
==================  ==========  ================================================

The slew buffers lost their plain halves (section 8.14), which took 8
devices from ``quad_interp``. The figures of the results table were made
before that change. With the decoder inside it, ``quad_interp`` held
646 devices and
``strobe_path`` 910. The schematic before that held 506 devices in
``strobe_path`` (quad_interp 290, clk_tree 154). The decks took 210 to 280 CPU seconds for the two
release cases with the bias search, 210 to 230 s for the parked cases,
460 to 640 s for the boundary deck and 340 to 510 s for the quadrant deck at
each corner (1 ps step, one thread).

8. Design changes
=================

The changes below were made during design, each after the run described.

8.1 Receiver common mode
------------------------

With lvt diode loads the first stage settled near 0.33 V, which left the
240-fin pair in triode when the pads swung 0.06 to 0.19 V (127 mV
differential around 0.125 V, the level after the channel). The first stage
then swung only 0.29 to 0.36 V and the output duty-cycle error was 13 ps at
tt. The loads were changed to slvt, which puts the common mode near 0.22 V.
An 8-fin second stage pulled its low side only to 0.31 V, above the inverter
trip point, so its pair and tail went to 16 fins and its loads to 4 fins.

8.2 Slave delay operating point
-------------------------------

The bias search stopped on a singular-matrix warning from a starved stack
that floats at the operating point. A 1 GOhm shunt per node
(``.option rshunt``) removed it. At ff_cold a bias of 0.25 V passes no edge
at all, so the search counts such a point as an infinite delay.

8.3 Mixer input swing
---------------------

With 2-fin phase muxes the side-A mixer input swung only 0.07 to 0.44 V at tt,
because 64 fins of mixer gate couple to the mixing node, and the duty-cycle
error of ``clk`` was 46 ps. Muxes of 4 PMOS and 3 NMOS fins restored most of
the swing. The slew buffers of section 3.3 now drive the mixer gates, and
the muxes drive only the buffers.

8.4 Duty cycle at mid weight
----------------------------

At code 32 the single mixer gave a duty-cycle error of 10.3 ps at tt, because
its rising and falling outputs come from different device types with
different input edges. The complement mixer and the cross-coupled restore
pair of section 3.3 brought it to 3.1 ps with two inverter pairs and 1.4 ps
with three.

8.5 Mixer at equal weights
--------------------------

The first sweep at tt, without the mixing-node capacitors, gave 8 reversals
and a largest step of 24.4 ps, because with nearly equal weights and mixer
input edges shorter than the 52 ps between phases the mixing node sits
between the rails while one side pulls up and the other pulls down. A 20 fF
capacitor on each mixing node made it integrate the currents. The
restoring stage now adds 128 fins of gate, so the capacitor is 14 fF.

8.6 Testbench operating point
-----------------------------

With both pads at 0 V, gmin stepping failed and warned before source
stepping found the operating point. The strobe testbench therefore sets
``gminsteps=0``.

8.7 Receiver latch after a static preamble
------------------------------------------

With the read termination at the code nearest 40 ohm and the receiver's x/y
latch held at its reset state from the operating point, the receiver
ignored the first 12 strobe periods after the static preamble at ss_hot.
The static preamble leaves the pad difference shifted for several periods
through the channel's slow tail, and the 3-fin and 2-fin inverters into x
and y could not overcome their 2-fin cross-coupled pair on the smaller
swing. Doubling those inverters (6 and 4 fins) made dqs_rx switch 0.28 ns
after the first toggling edge at ss_hot (one transient of the strobe path
with its clock load and the board channel).

8.8 Output precision of the sweep
---------------------------------

The strobe testbench once stopped at ss_cold and ff_cold because its sweep
file held pairs of equal times. wrdata prints 8 significant digits by
default, and the time steps that ngspice cut near a breakpoint were
shorter. The benches now write 15 digits (``spice.WRDATA_SETTINGS``).

8.9 Plain slew buffer
---------------------

A 2-fin inverter into 8 fF at tt swung the mixer input only 0.09 to 0.50 V,
with 72 to 78 ps edges, and into 2 fF at ss_hot only 0.06 to 0.51 V, while
at ff_cold it gave 54 to 68 ps on a full swing (release deck, code 32). A
plain inverter's current falls from ff_cold to ss_hot while the capacitor
grows with cscale, so no one size gave 60 ps at ff_cold and a full swing at
ss_hot.

8.10 Starved slew buffer
------------------------

A buffer starved from ``vbias`` alone (32-fin starving devices, 4 fF)
swung fully at ss_hot with 56 to 67 ps edges, but gave 83 to 89 ps at
ff_cold on a swing of 0.04 to 0.68 V, because the bench's bias lowers the
slave delay's current at ff_cold, where its plain inverters are faster. A
mix of 16 starved fins, 2 plain fins and 8 fF was still short of a full
swing at ss_hot (0.04 to 0.56 V). The buffer of section 3.3 (32 starved
fins, 1 plain fin, 6 fF) gave the edges of section 6.3.

8.11 Weight settling
--------------------

With the 1-fin input inverters and 2-fin stacks of ``interp_xor``, the
slowest weight net settled 89 ps after a one-code step and 124 ps after a
jump of many codes at ss_hot, and the two reads of a code differed by up to
0.15 ps. The cell's devices were doubled (2-fin inputs, 4-fin stacks and
output inverter), which brought these to 71 ps and 111 ps.

8.12 Shared slew-buffer bias
----------------------------

With the four slew buffers on one PMOS bias node (two ``delay_bias``
cells), the first read after each quadrant boundary missed the second by
up to 0.90 ps at tt and 0.96 ps at ff_cold, as section 6.1 gives. The swap
of one side's mux changed when that side's buffers switched, and their
kick on the shared node moved the other side's edge for one period. A
200 fF capacitor on the node cut the miss to 0.13 ps at ff_cold, and a bias
cell for each buffer removes the shared node.

8.13 Decoder in the training logic
----------------------------------

The thermometer lines of the decoder inside ``quad_interp`` (``interp_xor``
on every weight bit and on both selects, a ``nor2`` and ``nand2``
predecode with ``inv4``, and fifteen ``interp_therm`` gates, 274 devices)
moved 77 to 89 ps after a code edge, which held the strobe sweep at three
periods a code. The decode was moved into ``dq_byte_ctrl`` (section 3.6).
A transient of the old decoder alone at tt, through all 256 codes, gave
the levels of ``samphire.strobe_lines.levels`` on all 40 lines at every
code. ``strobe_path`` went from 910 to 636 devices, the strobe sweep's deck
(cut clock tree and eight ``bit_clock_load``) from 934 to 660, and
``samphire_dq`` from 2,486 to 2,212.

The figures below come from the schematic at tt, before the move (f4a4e8a)
and after it (c0890f8), in two decks built with the strobe bench's own deck
and the sweep's cut clock tree, with the lines or code bits driven as the
strobe bench drives them (25 ps edges through 100 ohm). The boundary deck
runs in for nine periods at code 62 and then holds codes 63, 64, 65, 127
and 128 for four periods each. The settled delays are those of the last
rising and falling edge of ``clk`` at each code, from the strobe's rising
zero crossing at the pads and modulo one period, at a 0.5 ps maximum step.
The change columns give the delay after the move less the delay before,
with the lines driven through 100 ohm, 1 kohm and 3 kohm.

====  ==========  ======  ======  ======  ==========  ======  ======  ======
Code  Rise (ps)   100     1k      3k      Fall (ps)   100     1k      3k
====  ==========  ======  ======  ======  ==========  ======  ======  ======
62    207.512     +0.094  +0.047  -0.066  99.249      +0.017  +0.007  -0.016
63    207.898     +0.097  +0.048  -0.070  99.712      +0.018  +0.007  -0.017
64    208.269     +0.100  +0.050  -0.071  100.161     +0.018  +0.007  -0.018
65    0.465       +0.102  +0.051  -0.074  100.550     +0.019  +0.008  -0.018
127   51.560      +0.078  +0.028  -0.100  149.257     +0.004  +0.002  -0.001
128   51.934      +0.082  +0.030  -0.099  149.690     +0.004  +0.002  -0.002
====  ==========  ======  ======  ======  ==========  ======  ======  ======

The delays before and after the move do not agree within 0.05 ps on the
rising edge. Every rising edge moved by almost the same amount, so the
one-code steps (62 to 65 and 127 to 128) moved by 0.004 ps at most on
either edge. The shift follows the lines' source impedance and changes
sign between 1 kohm and 3 kohm. The mixers kick their enable gates through
the gate-drain capacitance on every edge, and the impedance behind a line
sets how far and for how long its gate moves. The decoder drove each line
from a 4-fin CMOS stage, and the delays before the move lie between those
at 1 kohm and at 3 kohm. The strobe bench drives the lines through
100 ohm and the lane and the characterisation through 1 kohm, so their
settled rising delays at one code now differ by about 0.05 ps, where the
decoder used to hide the difference.

The settle deck steps between codes 15 and 16 (a thermometer step), 63 and
64, and 127 and 128 (quadrant boundaries), ten times each. Each code holds
for three periods and 11 ps, so the change slides across the strobe phase.
Each edge of the mixing node (``xqi.mix``, both directions) after a change
is compared with the same code's settled edge, and the lead is the time
from the start of the line edge to that edge. The table gives the largest
error at a lead of at least the value in the heading (2 ps maximum step,
the sweep's).

=====================  ======  ======  ======  ======  ======  ======
Largest error (ps)     60 ps   80 ps   100 ps  120 ps  160 ps  200 ps
=====================  ======  ======  ======  ======  ======  ======
before, 15 and 16      2.89    0.69    0.62    0.14    0.11    0.03
after, 15 and 16       0.30    0.09    0.03    0.03    0.02    0.01
before, boundaries     0.86    0.86    0.25    0.20    0.20    0.20
after, boundaries      0.57    0.19    0.19    0.18    0.16    0.06
=====================  ======  ======  ======  ======  ======  ======

After the move every edge of the mixing node that came 80 ps or more after
the line edge started lay within 0.2 ps of its settled time (0.19 ps at
most, at the boundaries). Before it that took 114 ps at the thermometer
step and 206 ps at the boundaries. The boundary steps keep up to 0.19 ps
for most of a period, because the select swaps a mux whose slew buffer then
switches at a new time. That part never came from the decoder. A sweep can
therefore read two periods a code if its first read of each code comes
80 ps or more after the lines start to move.

The same two decks were run again side by side at a 2 ps maximum step
with ngspice's own CPU count, with the same time points (3,807 and 13,349)
before and after and 0.6 to 0.9% more Newton iterations after. The
boundary deck took 71.4 CPU seconds before and 47.4 s after (device
evaluation 63.8 and 42.6 s), and the settle deck 238.6 s and 163.5 s
(218.0 and 145.5 s), a third less.

8.14 Starved stages in weak inversion
-------------------------------------

With mismatch, the duty-cycle error at the slicers' clock pins reached
34.8, 19.4 and 36.8 ps at 3 sigma at codes 0, 32 and 64 at tt (section 9).
The starving devices of the slave delay (4 fins) and of the slew buffers
(32 fins) ran at a gm/Id of 18.5 /V, and the 1-fin plain halves of the
buffers carried 20 mV of threshold sigma each. The starving devices now have
32 fins (NMOS) and 48 fins (PMOS) at a gm/Id of about 10 /V at tt, the
plain halves are gone, and ``inv4`` cells replace the 2-fin ``inv`` cells
of the slave delay (sections 3.2 and 3.3).

8.15 Slave delay range at ss_hot
--------------------------------

The first resized slave delay (16-fin starving devices and switches,
6 fF on each starved node) gave 52.1 ps at 0.4355 V at tt, but at ss_hot it
still gave 60.8 ps at vbias = VDD, so the bias search failed there. Above
about 0.55 V the delay hardly fell, because the ``delay_bias`` diode pulled
``vbp`` down until its NMOS left saturation, and the PMOS edges then set
the delay. Starving PMOS devices half as wide again as the NMOS devices,
with a diode of the same size, and 4 fF at the 16-fin size (8 fF at the
32-fin size) gave 46.5 ps and 49.0 ps at VDD at ss_hot.

8.16 Time step on vbias at ff_cold
----------------------------------

With the starving gates on ``vbias`` grown to 416 fins, the ff_cold
transients of the release case and of the offset bench's run-in stopped with
"timestep too small" on ``vbias`` (100 ohm and 1 kohm behind the node). A
decoupling capacitor of 150 fF or less did not prevent it, while 200 fF,
300 fF and 1 pF did. With 300 fF and 1 pF the duty-cycle samples at codes
32 and 64 at ff_cold did not settle within their run, in a trial whose
mixing-node capacitors were 18 fF. The samples start from the run-in's state
without mismatch, so ``vbias`` recovered from the step in gate charge
through 1 kohm over several periods. ``quad_interp`` has 200 fF, with
which every ff_cold run of section 9 settled.

8.17 Slew buffer size
---------------------

A buffer with 16-fin starving devices and 5 fF slew capacitors met the edge
rule (62.0 ps at tt, 76.3 ps at ff_cold), but with mismatch it left 41.1 ps
at 3 sigma at code 0 at ff_cold, where one buffer alone sets each mixing
edge. Buffers with 32-fin and 48-fin starving devices, 24-fin switches
and 18 fF brought that to 24.5 ps. The phase muxes now drive 48 switch
fins where they drove 32, and their share rose from 1.60 to 2.04 ps at tt
(section 9.1). A trial with 64-fin and 96-fin starving devices and 44 fF
stopped on ``vbias`` at ff_cold (time step too small) in the release case,
with the 200 fF decoupling. Before that, 14 fF slew capacitors on 16-fin buffers
failed, because the mixer inputs swung only to 0.4 V and the release case
lost its clock pulses.

9. Duty-cycle budget by stage
=============================

The duty-cycle error at the slicers' clock pins is measured by the offset
testbench's duty-cycle samples on the cut clock deck (556 devices). Each
run draws seeds 5101 to 5112, with a threshold offset of 20 mV over the
square root of the fin count on every device of the deck, or, for a share,
on the devices of one cell alone (``--share``). A share therefore holds
every instance of its cell on the clock path, so ``inv`` covers the slave
delay (before the change), the restoring pairs and the clock gate alike.
Codes other than 32 were run by changing the bench's code constant for the
run. Code 96 gives S/2 and is taken for each seed as half the difference
between its errors at codes 64 and 0. All figures come from the schematic,
before the change at 7bf095c and after it at a45e09b.

9.1 Shares at tt
----------------

The table below gives each cell's share at tt and code 32 as 3 sigma of its
12 samples, without the mean, which is the 0.27 ps of the deck without
mismatch in every run.

=================  ==================  ==================
Cell               Before (ps)         After (ps)
=================  ==================  ==================
dqs_rx             8.34                9.01
delay_bias         10.00               1.91
delay_cell         11.56               2.90
interp_mux         1.60                2.04
interp_buf         5.24                2.95
interp_mix         0.99                0.79
interp_restore     0.55                0.49
inv                6.54                2.12
inv4               1.07                1.57
nand2              0.68                0.44
clk_buf            1.14                0.87
dlatch, dffr       0.00                0.00
root-sum-square    19.50               10.72
without dqs_rx     17.62               5.81
all mismatch       17.03               12.91
=================  ==================  ==================

The slave delay's cells fell by four to five times, and the slew buffers'
share, now with the starved halves alone, by 1.8 times. ``inv4`` rose
because it now holds the four inverters of the slave delay. The flops and
latches of the dividers lie outside the cut deck's clock path. The mixer
slices of ``interp_mix`` keep their 1-fin devices, which act in parallel,
64 units a side, and whose share is 0.79 ps.

The pads of the duty-cycle deck switch in 27 ps, so ``dqs_rx`` converts its
offset at about 0.11 ps/mV where the channel's edges give 0.52 ps/mV, and
its share reads about five times low here. Scaled by five it would be
about 45 ps, above the limit below on its own. ``dqs_rx`` is designed apart
from this change.

9.2 Untrimmed error
-------------------

The table below gives the bench's figure (the mean's magnitude plus
3 sigma) with all mismatch at each code.

=======  ==========  ==========  ==============  ==============  =======
Code     tt before   tt after    ff_cold before  ff_cold after   Limit
=======  ==========  ==========  ==============  ==============  =======
0        34.81       14.48       not run         24.54           20
32       19.36       13.94       34.64           17.92           20
64       36.83       15.64       not run         24.67           20
96       29.75       7.82        not run         17.54           20
=======  ==========  ==========  ==============  ==============  =======

At tt the worst code is now within the 20 ps untrimmed limit (15.6 ps at
code 64), and S fell from 59.5 to 15.6 ps at 3 sigma. At ff_cold, the
worst corner, codes 0 and 64 miss it by about 4.7 ps. Two shares were run
there at code 0, where one buffer alone sets each mixing edge. They are
given below as 3 sigma, with the whole run for comparison.

=================  ==========================
Mismatch on        ff_cold, code 0 (ps)
=================  ==========================
interp_buf         15.13
dqs_rx             6.86
all                24.46
=================  ==========================

The slew buffers set most of the error at ff_cold. There the bias that
sets a quarter period leaves their starving devices at a gm/Id of 15.6 /V
and their edges at their longest (72 ps), so a current error moves the
mixing edge furthest. Wider buffers helped at this corner (section 8.17),
and a bias for the buffers alone, nearer strong inversion at ff_cold, would
help more. Neither was tried further.

9.3 Strobe testbench
--------------------

The strobe testbench (``python3 benches/strobe.py``, CI codes) ran at
a45e09b at tt, ss_cold and ff_cold. ss_hot was not run. Every row is met,
as the table below gives.

=================================  ========  ========  ========  ================
Figure                             tt        ss_cold   ff_cold   Limit
=================================  ========  ========  ========  ================
vbias (V)                          0.3817    0.4626    0.3450
slave delay (ps)                   52.08     52.08     52.08     52.1 within 15%
range (UI)                         1.996     1.995     1.996     1 or more at ss
largest step (ps)                  1.478     1.376     1.703     5 or less at ss
reversals                          0         0         0         0
settle failures                    0         0         0         0
settled duty-cycle error (ps)      0.265     0.317     0.199
mixer input edge, 10 to 90% (ps)   62.26     55.14     71.71     60 or more at ff
false edges / parked edges         0 / 0     0 / 0     0 / 0     0
power (mW)                         2.539     2.528     2.883
drift per 10 C (ps)                0.72      2.26      0.50
CPU time (s)                       579       565       711
=================================  ========  ========  ========  ================

The power rose from 1.37 mW at tt (strobe testbench notes, section 5),
because each of the five ``delay_bias`` cells now draws the current of a
32-fin starving device, about 0.28 mA at tt. In the read energy, which
counts one eighth of the strobe path, the rise is about 0.015 pJ/bit. The
starved stages no longer speed up with temperature as they did in weak
inversion, so the sampling point now drifts against the DQ path by 0.72 ps
per 10 C at tt and 2.26 ps at ss_cold, where it drifted by 0.23 ps and
1.56 ps.

9.4 CPU time
------------

The change adds no device to the duty-cycle deck and takes 8 from
``quad_interp`` (556 devices in the cut clock deck, 564 before), and wider
fins cost little. The duty-cycle samples took 125.7 CPU seconds for 12
seeds at ff_cold and code 32, against 128.4 s before (93.6 s against 88.6 s at
tt). At code 64 at ff_cold two samples took the bench's retry at half the
maximum step, and the run took 144.2 s. The strobe testbench took 579, 565 and
711 CPU seconds at tt, ss_cold and ff_cold, against 693, 749 and 859 s in
the last whole sign-off run, made on another day.
