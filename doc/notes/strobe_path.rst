========================
Strobe path design notes
========================

1. Design
=========

The strobe path turns the byte's read strobe into the half-rate sampling clock
and the word clock. The differential receiver ``dqs_rx`` gives the 0 and 180
degree phases, the ``slave_delay`` delays both by a quarter strobe period
(52.1 ps) to give the 90 and 270 degree phases, ``quad_interp`` places the
clock edge anywhere in one strobe period in 256 codes, and ``clk_tree`` gates
the result, drives the eight bits and divides it down to the word clock.

The levels are ``spice/strobe_path.sp`` (top), ``spice/slave_delay.sp``,
``spice/quad_interp.sp`` and ``spice/clk_tree.sp``. The leaf cells are
``dqs_rx``, ``delay_bias``, ``delay_cell``, ``interp_xor``, ``interp_mux`` and
``interp_mix``, with the shared ``inv``, ``inv4``, ``nand2``, ``dlatch`` and
``dffr``.

2. Ports
========

The ports of ``strobe_path`` are listed below. The supplies come last.

==============  =========  ==================================================
Port            Direction  Function
==============  =========  ==================================================
dqs_t, dqs_c    in         strobe pads, 0 to 0.25 V each
rd_gate         in         high passes the strobe, low parks every phase low
vbias           in         slave delay bias from the bench (section 4)
code0..code7    in         strobe code, static CMOS levels
rst             in         high holds the clock gate, dividers and word_valid
clk             out        4.8 GHz sampling clock to the eight bits
clk4            out        1.2 GHz word clock
word_valid      out        high from the first whole word until rst
vdd, vss        supply     core supply and ground
==============  =========  ==================================================

3. Blocks
=========

3.1 Receiver
------------

``dqs_rx`` has two differential gain stages and a CMOS output stage. The
first stage is a PMOS slvt pair of 240 fins a side with slvt diode loads, so
its output common mode sits near 0.22 V and the pair stays saturated with the
pads around 0.125 V. The second stage is an NMOS slvt pair with PMOS diode
loads. Both stages carry cross-coupled devices of half the diode size for
gain. Cross-coupled inverters hold the two CMOS phases complementary, and a
NAND with ``rd_gate`` parks both outputs low. The first tail is switched off
and the second tail is gated by ``rd_gate`` while the gate is closed.

3.2 Slave delay
---------------

Each phase passes two current-starved inverters and two ``inv`` cells. The
starving NMOS devices take ``vbias`` directly, and ``delay_bias`` mirrors the
same current into the starving PMOS devices, so the rising and falling edges
see the same current.

3.3 Interpolator
----------------

The quadrant bits select, through ``interp_mux``, which of p0 and p180 feeds
side A and which of p90 and p270 feeds side B. The weight bits are XORed with
code6, so the weight always runs from the earlier phase of the quadrant to the
later one. The mixer ``interp_mix`` holds binary slices of 1 to 32 fins and
one fixed 1-fin slice on the earlier phase, 64 units in all, so the drive on
the mixing node is the same at every code. The muxes are weak on purpose and
slew-limit the mixer inputs. Each mixing node carries 20 fF (times cscale),
so it integrates the slice currents instead of settling at the ratio of the
pull-up and pull-down sides.

A second mixer works on the complement phases, and a cross-coupled inverter
pair joins the two restored outputs. Each clock edge is thereby set by the
PMOS half of one mixer and the NMOS half of the other, which cancels most of
the duty-cycle error of the mixing.

3.4 Clock tree
--------------

A ``dlatch`` that is transparent only while ``in`` is low holds the clock
gate enable, and a ``nand2`` gates ``in``. The gated clock drives ``clk``
through an ``inv``, an ``inv4`` and three ``inv4`` in parallel. Two ``dffr``
form a Johnson counter on the falling edge of the gated clock, and its output
is buffered to ``clk4``. Two more ``dffr`` count the rising edges of
``clk4`` and assert ``word_valid``. Every flip-flop is reset by ``rst``.

4. Slave delay bias
===================

``samphire.strobe.slave_bias(ctx)`` returns ``(vbias, delay)`` for the
context's corner. It bisects vbias between 0.25 V and VDD in eight short
transients of the slave delay alone, driven by ``inv4`` cells and loaded by
two ``interp_mux`` inputs per phase, and raises if the best point is more
than 15% from 52.1 ps. A bias too low to pass an edge counts as an infinite
delay. Benches must call it at their own corner, because nothing is cached.

5. Timing after reset
=====================

Let t0 be the first rising edge of ``clk`` after ``rst`` falls. The latch
opens only while ``in`` is low, so that edge is whole whatever state ``in``
was in when ``rst`` fell. The dividers count falling edges of the gated
clock, so ``clk4`` rises first at t0 + 1.5 strobe periods and then every four
periods, and its edges fall half a period after a rising edge of ``clk``.
``word_valid`` rises just after the second rising edge of ``clk4``, at
t0 + 5.5 periods, and stays high until ``rst`` is asserted.

The measured delays after t0 are given in section 6. Note that ``rst`` is
asynchronous, so a release within a few ps of a rising edge of ``in`` can
still shorten the first pulse. The benches release it in the static
preamble, where ``in`` does not move.

6. Results
==========

6.1 Testbench
-------------

``benches/strobe.py`` drives each pad from a source of 0 to VDDQ with 27 ps
edges through 40 ohm, with 250 fF times cscale and 40 ohm times rscale to
VSS on the pad. Codes, ``rd_gate`` and ``rst`` come from 25 ps PWL sources
through 100 ohm. ``clk`` is loaded by eight ``clk_buf`` cells and ``clk4`` by
the gate capacitance of 32 ``inv`` cells. The bench runs the following
cases.

==============  ==============================================================
Case            Content
==============  ==============================================================
release         static preamble, gate opened, rst released, then 11 strobe
                cycles, at codes 32, 96, 160 and 224
parked          both pads at 0 V, rd_gate low, codes 0 to 224 in steps of 32
parked_open     as parked, with rd_gate high
sweep           code 0 for five cycles, then codes 1 to 255 in order
==============  ==============================================================

In the sweep each code is applied 20 ps after the expected clock edge on
which the previous code was read, is held for ``CODE_CYCLES`` strobe cycles
and is read on the last of them. The figures of section 6.2 were made with
one cycle a code. The bench now holds each code for two cycles, which has
not been run. The delay is taken from the
rising zero crossing of dqs_t minus dqs_c to the rising crossing of ``clk``
at VDD/2. The first edge after the preamble anchors the absolute delay, and
the other codes are unwrapped from it. The table is written to
``delay_table.csv`` in the run folder.

6.2 Figures
-----------

The figures below come from the schematic, one run of
``python3 benches/strobe.py`` at each corner named. The ff_cold and ss_cold
corners were not run. The limits are the specification's, held at the slow
corners, and reversals must be 0 at every corner.

=========================  ==========  ==========  ======================
Figure                     tt          ss_hot      Limit
=========================  ==========  ==========  ======================
vbias_v                    0.3045      0.3375
slave_delay_ps             51.76       51.98       52.1 within 15%
range_ui                   1.976       1.966       at least 1
max_step_ps                21.52       28.43       at most 5
reversals                  9           16          0
insertion_ps (code 0)      162.8       223.7
dcd_ps                     3.822       8.17
interp_edge_ps             47.49       49.05       at least 60 at ff_cold
parked_edges               0           0           0
parked_open_edges          1           0
false_edges                0           0           0
clk4_after_clk_ps          343.6       363.4
word_valid_after_clk_ps    1192        1217
power_mw                   0.9602      0.6912
=========================  ==========  ==========  ======================

``parked_edges`` counts edges of ``clk`` and ``clk4`` with both pads at 0 V
and ``rd_gate`` low while the code visits every quadrant at weights 0 and
32. ``parked_open_edges`` is the same case with ``rd_gate`` high. The
receiver then holds its outputs complementary, so a code that moves the
interpolator to the other pair of phases also moves ``clk``, and the figure
can be non-zero. Codes change only while the gate is closed, so only
``parked_edges`` is held at 0. ``false_edges`` adds, over the four release
cases, every edge of ``clk``, ``clk4`` and ``word_valid`` before the first
rising edge of ``clk``, every runt, every period of ``clk`` that is more than
a quarter period off, and every period without exactly one falling edge.
``power_mw`` is the mean power from VDD of the whole strobe path over the
last four periods of the release case at code 32, without the clock loads.
``dcd_ps`` is the largest of the run-in at code 0 and the four release cases.

6.3 Open faults
---------------

The delay range is met at both corners, but the step limit and the
monotonic row are not met by the sweeps. The large steps sit at codes 32,
96, 160 and 224, where both mixer sides carry 32 units, and smaller
reversals of up to 5 ps sit at other multiples of 16.

The sweep that made these figures held each code for one strobe cycle. At tt
the static release cases read 184.8, 185.7 and 186.5 ps at codes 31, 32 and
33, where the sweep read 195.0, 183.5 and 196.2 ps, so at tt the large steps
come from the sweep and not from the design. At ss_hot the static release
cases read 233.4, 283.6, 337.5 and 387.7 ps at codes 32, 96, 160 and 224,
where the sweep read 227.9, 289.6, 332.0 and 393.7 ps. Codes 31 and 33 were
not run statically at ss_hot, so the step there is not known. The bench now
holds each code for two cycles, and that sweep must be run at every corner
before the step and monotonic rows can be judged.

At ss_hot the first strobe edge after the preamble was lost in the release
cases at codes 32 and 160, whose first clock edge came 449 and 541 ps after
the first strobe edge. No runt or false edge was seen. The word framing
then starts one strobe period later than at tt.

The bench took 23 CPU minutes at tt and 18 at ss_hot with one cycle a code,
well above the 2 minutes planned, because the sweep is one 55 ns transient
of about 650 BSIM-CMG devices at a 1 ps step. Two cycles a code will about
double the sweep.

7. Design changes
=================

The changes below were made during design, each after the run described.

7.1 Receiver common mode
------------------------

With lvt diode loads the first stage settled near 0.33 V, which left the
240-fin pair in triode when the pads swung 0.06 to 0.19 V (127 mV
differential around 0.125 V, the level after the channel). The first stage
then swung only 0.29 to 0.36 V and the output duty-cycle error was 13 ps at
tt. The loads were changed to slvt, which puts the common mode near 0.22 V.
An 8-fin second stage pulled its low side only to 0.31 V, above the inverter
trip point, so its pair and tail went to 16 fins and its loads to 4 fins.

7.2 Slave delay operating point
-------------------------------

The bias search stopped on a singular-matrix warning from a starved stack
that floats at the operating point. A 1 GOhm shunt per node
(``.option rshunt``) removed it. At ff_cold a bias of 0.25 V passes no edge
at all, so the search counts such a point as an infinite delay.

7.3 Mixer input swing
---------------------

With 2-fin phase muxes the side-A mixer input swung only 0.07 to 0.44 V at tt,
because 64 fins of mixer gate couple to the mixing node, and the duty-cycle
error of ``clk`` was 46 ps. Muxes of 5 PMOS and 4 NMOS fins restored the
swing and brought the error to 0.9 ps at code 0.

7.4 Duty cycle at mid weight
----------------------------

At code 32 the single mixer gave a duty-cycle error of 10.3 ps at tt, because
its rising and falling outputs come from different device types with
different input edges. The complement mixer and the cross-coupled restore
pair of section 3.3 brought it to 3.1 ps with two inverter pairs and 1.4 ps
with three.

7.5 Mixer input edge rate
-------------------------

The mixer inputs are meant to have 10 to 90% edges of at least 60 ps at
ff_cold. Three sizings were run at code 32 with a static strobe.

=====================  =====================  ===========================
Phase mux              Shortest edge          Result
=====================  =====================  ===========================
4P/3N fins             45 ps ff_cold          swing 0.03 to 0.63 V at tt
3P/2N fins             43 ps tt               mixer swung only to 0.56 V
                                              at tt, first edges lost
4P/3N fins and 3 fF    51 ps ff_cold          swing 0.12 to 0.51 V and
                                              slow settling at ss_hot
=====================  =====================  ===========================

The 4P/3N mux without a capacitor was kept, so the 60 ps edge rule is not
met. The bench prints the shortest edge at each corner.

7.6 Mixer at equal weights
--------------------------

The first sweep at tt, without the mixing-node capacitors, gave a range of
1.99 UI but 8 reversals and a largest step of 24.4 ps. Codes 31 and 33 were
about 8 ps late against a straight line from code 0 to code 64, while code 32
was on it, and the same pattern came back at codes 96, 160 and 224. With
nearly equal weights and mixer input edges shorter than the 52 ps between
phases, the mixing node sits between the rails while one side pulls up and
the other pulls down, and its crossing jumps to one end of that interval. A
20 fF capacitor on each mixing node made it integrate the currents. Static
runs at tt then gave 180.3, 181.2 and 182.0 ps at codes 31, 32 and 33.

The sweeps with the capacitors still show the pattern (section 6.3), but
static release cases in the bench at tt read 184.8, 185.7 and 186.5 ps at
codes 31, 32 and 33, so at tt the pattern comes from the sweep.

7.7 Testbench operating point
-----------------------------

With both pads at 0 V, gmin stepping failed and warned before source
stepping found the operating point. The strobe bench therefore sets
``gminsteps=0``.

7.8 Receiver latch after a static preamble
------------------------------------------

With the read termination at the code nearest 40 ohm (code 20 at ss_hot,
where code 16 had given about 51 ohm) and the receiver's x/y latch held at
its reset state from the operating point, the receiver ignored the first 12
strobe periods after the static preamble at ss_hot. The pads toggled from
1.06 ns, but dqs_rx first switched at 3.45 ns, so the first clock edge
reached the slicers about 15 strobe periods after the toggling began and the
lane would have lost the start of every burst. The static preamble leaves the
pad difference shifted for several periods through the channel's slow tail
(-151 to +103 mV over the first 2 ns), and the 3-fin and 2-fin inverters
into x and y could not overcome their 2-fin cross-coupled pair on the smaller
swing. Doubling those inverters (6 and 4 fins) against the same cross pair
made dqs_rx switch 0.28 ns after the first toggling edge in the same start at
ss_hot (one transient of the strobe path with its clock load and the board
channel).

7.9 Output precision of the sweep
---------------------------------

After the slave bias was made exact, the strobe bench stopped at ss_cold and
ff_cold in the clean-clone run at 4e0c39c, because its sweep file held 23
pairs of equal times near 45.9 ns. wrdata prints 8 significant digits by
default, which resolve 1 fs there, and the time steps that ngspice cut near
a breakpoint were shorter. The benches and the characterisation now write
15 digits (``spice.WRDATA_SETTINGS``), and the reader still fails on any
time that does not increase.
