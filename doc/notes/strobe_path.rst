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
gates the result, trims its duty cycle, drives the eight bits and divides
it down to the word clock. Both clock phases are carried from the interpolator to each bit's
``clk_buf``, so the sampling edges of slicer A and slicer B come through two
identical chains.

The levels are ``spice/strobe_path.sp`` (top), ``spice/slave_delay.sp``,
``spice/quad_interp.sp`` and ``spice/clk_tree.sp``. The leaf cells are
``dqs_rx``, ``delay_bias``, ``delay_cell``, ``interp_mux``, ``interp_buf``,
``interp_mix`` and ``interp_restore``, with the shared ``inv``, ``inv4``,
``nand2``, ``dlatch`` and ``dffr``, and ``dcc_bank`` for the duty-cycle
trim. ``spice/bit_clock_load.sp`` is the clock load of one other bit of the
byte. The strobe code and ``dcc_code`` are decoded in the training logic,
which drives the interpolator's weight and quadrant-select lines and the
trim's bank lines from flops (section 3.6).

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
dcc_a0..dcc_a5            in         trim lines of the true phase, high loads a
                                     unit of weight 2^k (clk_a later)
dcc_b0..dcc_b5            in         trim lines of the complement phase (clk_b
                                     later)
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
complement, as ``samphire.strobe_lines.PORTS`` lists them. The twelve trim
lines follow ``select_b_n`` in the order of ``samphire.trim_lines.PORTS``,
and a trim line has no complement.

The second phase changed the ports of the levels and cells below. Every
call in ``spice/*.sp`` follows them.

==================  ===============================================================
Block               Ports
==================  ===============================================================
strobe_path         ... select_b_n dcc_a0 .. dcc_b5 rst clk clkb clk4 word_valid vdd vss
quad_interp         p0 p90 p180 p270 weight0 .. select_b_n vbias out outb vdd vss
clk_tree            in inb rst dcc_a0 .. dcc_b5 clk clkb clk4 word_valid vdd vss
dcc_bank            early late line0 .. line5 vdd vss
clk_buf             clk_in clkb_in clk_a clk_b vdd vss
bit_clock_load      clk clkb clk4 vdd vss
==================  ===============================================================

3. Blocks
=========

3.1 Receiver
------------

``dqs_rx`` has two differential gain stages and a CMOS output stage. The
first stage is a PMOS rvt pair of 480 fins a side with 1.1 kohm loads
(times rscale) to VSS. Each source has its own tail, a 480-fin slvt device
with 400 ohm of degeneration (times rscale), and the two sources are joined
by 6 kohm (times rscale) in parallel with 0.4 pF (times cscale). The tails
copy a 48-fin diode at 10:1, whose current is set by 17 kohm (times rscale),
so the tail current falls as the loads rise and the first stage's output
common mode stays between 0.19 and 0.23 V. The rvt pair lifts the sources
to 0.37 to 0.46 V, which keeps the pair in saturation, and the tails keep
at least 0.14 V at ss_cold. The second stage is an NMOS slvt pair of 32
fins with 8-fin PMOS diode loads and a 4-fin cross-coupled pair.
Cross-coupled inverters hold the two CMOS phases complementary, and a NAND
with ``rd_gate`` parks both outputs low.

While ``rd_gate`` is low the reference is open, a 2-fin PMOS holds the tail
bias at VDD, the second tail is off, and a transmission gate of 32 fins a
side ties the two sources together. The tie is held by a latch (``q``),
which is set while ``rd_gate`` is low and cleared by the first rising edge
of ``out`` after the gate opens. The capacitor between the sources
therefore starts empty when the strobe starts toggling, whatever the
static preamble did to the sources at the corner. A 2-fin dummy gate on
``outb`` balances the latch's load on ``out``.

3.1.1 Low-frequency shelf
~~~~~~~~~~~~~~~~~~~~~~~~~

The source resistor and capacitor give the first stage a shelf: a zero at
66 MHz, and a DC gain about ten times below the gain at the strobe
frequency. It flattens the board channel's slow tail (architecture,
section 2), which after the static preamble leaves the pads' period
average 15.7 mV short about 1 ns after the first toggling edge and 2.6 mV
short about 10 ns after it. A plain high-pass is not used, because it
either decays the whole toggling step with its own time constant or
leaves nothing of the static preamble while ``rd_gate`` is open. The
table below gives the first stage's small-signal gain (``s1b`` less
``s1`` over ``dqs_t`` less ``dqs_c``) with the tie open, both pads at
0.125 V, and the receiver's supply current in the same state.

========  ==========  ======  ==========  =========  =============  ============
Corner    4.8 GHz     DC      Ratio       1 GHz      Output CM (V)  Current (mA)
========  ==========  ======  ==========  =========  =============  ============
tt        4.11        0.384   10.7        3.47       0.224          0.630
ss_hot    3.04        0.366   8.3         3.18       0.218          0.509
ss_cold   4.47        0.386   11.6        4.33       0.191          0.361
ff_cold   4.94        0.395   12.5        2.89       0.233          0.792
========  ==========  ======  ==========  =========  =============  ============

The receiver before the shelf drew 0.750, 0.514, 0.561 and 1.093 mA at the
same corners. Its first stage had a gain of 1.41 at tt and 0.61 at ss_hot,
flat to 4.8 GHz, because the 480-fin pair worked with 50 mV across it
(section 8.18).

3.1.2 Static floor
~~~~~~~~~~~~~~~~~~

The shelf lowers the static preamble at the decision point as much as it
lowers the tail, while every offset after the equaliser keeps its size. The
static preamble at the pads (0.25 V at tt, 0.259 V at ss and 0.233 V at
ff_cold, architecture, section 2) must stay above 5 sigma of all of them.
The table below refers each device's offset to the pads at DC: the pad
difference that nulls ``s2`` less ``s2b`` when one device carries its own
1-sigma threshold shift (20 mV over the square root of its fins), from a DC
sweep of ``dqs_rx`` alone with the tie open. Each value holds for either
device of its pair, with opposite signs.

=======================  ======  ======  ======  =======  =======
Device (each of a pair)  Fins    tt      ss_hot  ss_cold  ff_cold
=======================  ======  ======  ======  =======  =======
input pair (mV)          480     0.91    0.91    0.91     0.91
split tails (mV)         480     4.07    3.85    4.17     4.28
second-stage pair (mV)   32      9.20    9.67    9.16     8.96
second-stage loads (mV)  8       6.68    6.53    8.62     6.78
second-stage cross (mV)  4       4.79    4.67    6.35     4.88
all, root-sum-square     \       18.4    18.6    20.8     18.4
static preamble / sigma  \       13.6    13.9    12.5     12.7
=======================  ======  ======  ======  =======  =======

The loads of the first stage are resistors and carry no mismatch. The
pair's own offset is attenuated with the signal, so it counts at its own
size, while the tails act through the source resistor and the second
stage through the first stage's DC gain. The static preamble stays above
12.5 sigma at every corner. The strobe bench checks it once more in a
transient. It draws the receiver's devices as the offset bench's
duty-cycle samples draw them at each of the 48 seeds, finds each seed's
trip point in one DC sweep, and repeats its release case (code 32) with
the seed whose trip point lies nearest the static preamble, with mismatch
on the receiver alone. Its false edges count into ``false_edges``, and the
bench prints the seed and its trip point. The table below gives that case
on 03afab8 (schematic). The full strobe bench ran at tt only, and the case
alone at the other corners.

========  ======  ===============  ===========  ==========================
Corner    Seed    Trip point (mV)  False edges  CPU (s)
========  ======  ===============  ===========  ==========================
tt        5122    -44.4            0            104 (in the whole bench)
ss_hot    5122    -45.6            0            79
ss_cold   5122    -48.9            0            93
ff_cold   5122    -44.1            0            182 (with the retry, 8.23)
========  ======  ===============  ===========  ==========================

The 48 trip points spread by 20.7 mV sigma at tt, so seed 5122 lies
2.2 sigma from their mean. The whole strobe bench at tt on the same tree
gave no false edge, no parked edge, no reversal, a largest step of
1.43 ps, a settled duty-cycle error of 0.27 ps and 1.366 mW, in 668 CPU
seconds.

3.1.3 Duty-cycle share
~~~~~~~~~~~~~~~~~~~~~~

The receiver's offsets move the duty cycle through the slope of the strobe
at its output, so each offset counts at its size referred to the pads at
4.8 GHz: its DC figure of section 3.1.2 over the ratio of the shelf. At tt
the 48 seeds of the offset bench (all of the receiver's devices drawn as
the offset bench's duty-cycle samples draw them, from the strobe bench's
trip-point run) give 20.7 mV sigma at DC and 1.9 mV at 4.8 GHz, which is
1.0 ps sigma (3.0 ps at 3 sigma) at the 0.52 ps/mV of the strobe after the
channel (hand conversion). The split tails carry 5.8 mV of the 20.7 mV at
DC, 0.54 mV at 4.8 GHz. The receiver before the shelf gave 7.1 mV sigma at
both frequencies (section 8.18), 3.7 ps sigma by the same conversion.

The offset bench's duty-cycle samples (``--part dcd --share dqs_rx
--samples 12 --per-seed`` at tt) gave 8.49 ps at 3 sigma (2.78 ps sigma)
for the receiver before the shelf (7bf095c, schematic). That deck's pads
switch in 27 ps, so it reads the receiver's share about five times low.
On 03afab8 the same run stopped at its first seed: every sample starts
from the run-in's node voltages with ``uic``, ngspice leaves the nodes on
the ideal resistors (the sources, the loads, the tails' degeneration) near
0 V at the first time point, and the sources need about 0.5 ns to charge
through the tails, so the first periods carry no ``clk_b`` edge (section
8.18). The bench's figure after the shelf is therefore missing.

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
never cuts a pulse. Each gated phase drives its output through an ``inv4``,
a second ``inv4`` and three ``inv4`` in parallel. ``in`` and ``inb`` see the same
loads, ``bclk`` carries a dummy ``inv`` for the divider's on ``gclk``, and
``clkb`` carries eight dummy ``inv4``, because each bit of the byte hangs
one deserialiser ``inv4`` on ``clk``. Two ``dffr`` form a Johnson counter on
the falling edge of the gated clock, and its output is buffered to
``clk4``. Two more ``dffr`` count the rising edges of ``clk4`` and assert
``word_valid``. Every flip-flop is reset by ``rst``.

The duty-cycle trim is a ``dcc_bank`` on each phase, on the two nets after
its gate (``gclk`` and ``clkd`` for the true phase, ``bclk`` and ``clkbd``
for the complement). Each of its six bits is an NMOS slvt capacitor on each
net, 7 and 5 fins a unit and doubling with the bit, whose source and drain
sit on a node driven by a local inverter from the bit's line. A high line
pulls that node to VSS, so the channel inverts while the clock net is above
the threshold and the unit loads the net. A low line holds the node at VDD,
where only the overlap and fringe capacitance remain. The local inverters
have a quarter of the capacitor fins that they drive, so the channel charge
of every edge does not move the node. ``dcc_code`` is signed. A positive
code loads the complement phase by its magnitude and delays ``clk_b``, and a
negative code loads the true phase and delays ``clk_a``. Both banks are
always present, so code 0 loads the two phases alike and adds no
duty-cycle error, but its unloaded units still add insertion delay (section
7). The bank is split over two stages because one stage stops gaining delay
once its edge no longer reaches the rail within half a period (section
8.14).

The strobe bench measures the trim table at every corner. One run on the
sweep's cut tree and lumped loads, at the sweep's time step and strobe
code 0, holds dcc_code 0, then 1, 2, 4, 8, 16, 32 and 63, the same
magnitudes negative, and 0 again, each for four periods. The lines change
3/8 of a period after the expected ``clk`` edge, when the pin edges of the
code before have passed, and each clock is read on its last two rising
edges at bit 0's slicer pins. ``trim_ps_p<k>`` is the delay that k steps
add to ``clk_b`` and ``trim_ps_n<k>`` the delay that -k steps add to
``clk_a``, each against the first code 0. ``trim_range_ps`` is the smaller
of the two at 63 and ``trim_step_ps`` that over 63. ``trim_cross_ps`` is the
largest move of the phase that a code does not load, ``trim_settle_ps`` the
largest difference between the two reads of a code less one period, and
``trim_zero_repeat_ps`` the move of either phase from the first code 0 to
the last.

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

``dq_trim_lines`` decodes ``dcc_code`` (two's complement) into the twelve
trim lines and registers them in the same way, resetting to code 0. The
magnitude m is the code's absolute value, with -64 taken as 63.

=====================  =====================================================
Line                   High when
=====================  =====================================================
dcc_a k                dcc_code < 0 and bit k of m is set
dcc_b k                dcc_code > 0 and bit k of m is set
=====================  =====================================================

``samphire.trim_lines.levels`` gives the same map to the benches, which
drive each trim line as they drive a strobe line, from its own source
through 1 kohm. The lane
drives the lines at its own ``dcc_code`` (0 until the sequencer trains it),
and the characterisation, the offset bench's duty-cycle deck and the
strobe bench's other runs hold them at code 0.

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
(times cscale) against the kicks of the starving gates (section 8.26).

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
about 15 ps with it, against the 3 ps budget. The receiver's rows predate
its shelf, and section 3.1.3 gives its share since. The error that they describe
is static on a given die, so the trained duty-cycle corrector of the
architecture (section 4.4) would remove it whole. The corrector's banks
and lines are now built (section 3.4), and its training step is not.

6.6 Settling after the static preamble (C7, T1 to T4)
------------------------------------------------------

The strobe deck of the characterisation was run with the lane's read
start: DQS from the bench DRAM through the board channel, the static
preamble from t = 0, ``rd_gate`` open two periods and ``rst`` low one
period before the first toggling edge reaches the pads, the byte's clock
load, and the lane's trained code at the corner (170 at ss_hot, 62 at
ss_cold, 2 ps maximum step, 10 ns from the first edge at the pads, about
80 CPU seconds a run). The spacing of each differential pair of nodes was
taken as the departure of the second node's rising edge from the midpoint
of the first node's rising edges around it (the pads and ``s1`` by their
differential crossings). The table gives its magnitude 1.67 ns after the
first toggling edge at the pads (bit 0) and 4 ns after it, before the
shelf (at 7bf095c) and after it (03afab8).

===========================  ==============  ==============  ==============
Spacing at 1.67 / 4 ns (ps)  ss_hot before   ss_hot after    ss_cold after
===========================  ==============  ==============  ==============
pads                         7.43 / 3.88     7.45 / 3.89     7.48 / 3.91
``s1`` (first stage)         7.20 / 3.83     0.12 / 0.49     0.01 / 0.27
``p0``, ``p180``             11.58 / 6.05    0.26 / 0.38     0.13 / 0.28
``p90``, ``p270``            12.09 / 6.43    0.28 / 0.40     0.14 / 0.29
``an``, ``anc``              16.27 / 8.16    0.34 / 0.47     0.14 / 0.33
``bn``, ``bnc``              17.62 / 8.97    0.37 / 0.52     0.09 / 0.37
``mix``, ``mixc``            23.35 / 10.66   0.23 / 0.68     0.04 / 0.42
``clk_a``, ``clk_b``         26.20 / 11.14   0.22 / 1.08     0.16 / 0.09
===========================  ==============  ==============  ==============

Before the shelf the same run at ss_cold gave 7.46, 9.65, 10.13, 11.75,
14.37, 14.83 and 14.98 ps at 1.67 ns from the pads to ``clk_a``. Three
stages multiply a crossing error. The old receiver's first stage
multiplied it by 1.3 at ss_cold and 1.6 at ss_hot, and the shelf removes
that. The slave delay adds about 5%. The larger part comes after the
slave delay, in the interpolator's slew-limited mixer inputs (``interp_mux``
and ``interp_buf`` into the 6 fF slew capacitors of ``quad_interp``), by
1.2 to 1.45, and at ss_hot in the mixing node by a further 1.3. The mixer
inputs do not reach the rail within a short half period, so the level from
which each edge starts depends on the width of the pulse before it. At
ss_cold ``bn`` reached 0.591 V after a high phase of 73 ps, 0.627 V after
89 ps and 0.645 V after 99 ps (VDD 0.665 V), and each edge that starts
lower crosses earlier, which narrows a short pulse further. ``p0`` and
``p90`` swing rail to rail at every pulse width. That stage lies outside
the receiver and is not changed here. The settled values after the shelf
(0.9 to 1.1 ps at ss_hot) are the path's own duty-cycle error at code 170,
which the strobe bench also reports.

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
strobe_path         684         dqs_rx 44, slave_delay 26, quad_interp 364,
                                clk_tree 250 (two dcc_bank of 24)
quad_interp         364         two interp_mix of 144, quadrant selects 32,
                                slew buffers and bias 24, restore and outputs 20
bit_clock_load      20          clk_buf 16
==================  ==========  ================================================

The receiver held 36 devices before its shelf, which added 8 transistors
besides 7 resistors and a capacitor, and the slew buffers lost their plain
halves (section 8.24), which took 8 devices from ``quad_interp``. The power
rows of the table above predate both changes (section 3.1.1 gives the
receiver's current since). With the decoder inside it, ``quad_interp``
held 646 devices and
``strobe_path`` 910. The schematic before that held 506 devices in
``strobe_path`` (quad_interp 290, clk_tree 154). The decks took 210 to 280 CPU seconds for the two
release cases with the bias search, 210 to 230 s for the parked cases,
460 to 640 s for the boundary deck and 340 to 510 s for the quadrant deck at
each corner (1 ps step, one thread).

The duty-cycle trim was measured by the strobe bench's trim run (section
3.4) on commit f7de1b2, schematic, at every corner. The table gives the
delay that k steps add to the loaded phase at bit 0's slicer clock pins,
against code 0. Each row k gives ``trim_ps_p<k>`` (``clk_b`` at code k)
and then ``trim_ps_n<k>`` (``clk_a`` at code -k).

=====================  ==============  ==============  ==============  ==============
Figure (ps)            tt              ss_hot          ss_cold         ff_cold
=====================  ==============  ==============  ==============  ==============
k = 1                  0.422, 0.424    0.472, 0.475    0.449, 0.452    0.409, 0.402
k = 2                  0.860, 0.848    0.948, 0.944    0.898, 0.898    0.799, 0.797
k = 4                  1.713, 1.708    1.894, 1.895    1.804, 1.800    1.591, 1.581
k = 8                  3.405, 3.399    3.755, 3.754    3.600, 3.592    3.224, 3.207
k = 16                 6.865, 6.832    7.395, 7.363    7.086, 7.077    6.827, 6.772
k = 32                 14.53, 14.45    14.36, 14.32    13.98, 13.98    15.15, 15.08
k = 63                 30.03, 29.95    27.47, 27.36    27.62, 27.58    31.41, 31.32
trim_range_ps          29.95           27.36           27.58           31.32
trim_step_ps           0.475           0.434           0.438           0.497
trim_cross_ps          4.52            5.39            4.85            3.82
trim_settle_ps         0.010           0.099           0.008           0.009
trim_zero_repeat_ps    0.006           -0.007          -0.007          -0.002
=====================  ==============  ==============  ==============  ==============

The range meets the 25 ps row at every corner, by 9% at ss_hot and 25% at
ff_cold, and the step is largest at ff_cold. The trim is not linear in its
code. At tt and ff_cold the step grows towards the top of the range, and
at the slow corners it shrinks there (14.36 ps at 32 and 27.47 ps at 63 at
ss_hot), where the loaded edge no longer reaches the rail, so the training
loop must use the measured gain rather than a fixed step. The unloaded
phase moves by up to 5.4 ps the same way as the loaded one, through the
cross-coupled pairs of every ``clk_buf``, so the change in the spacing of
``clk_b`` from the midpoint of the ``clk_a`` edges is the table's figure
less up to 20%.

Code 0 costs insertion delay. In decks of the strobe path alone at strobe
code 0 (the strobe bench's drift deck, settled delay from the pads to bit
0's slicer pins, same commit), the tree with both banks at code 0 was
32.4 ps (tt) and 23.8 ps (ff_cold) later than the same tree with the banks
taken out, and 26.3 and 19.8 ps later than the tree before the trim, whose
first stage was an ``inv``. ``clk_a`` and ``clk_b`` moved alike within
0.03 ps. The strobe bench's ``insertion_ps`` was 182.0, 228.1, 211.4 and
145.3 ps (tt, ss_hot, ss_cold, ff_cold), against 156.4, 194.8, 181.3 and
126.1 ps in the full sweeps on b736080. The longer path also drifts more
with temperature. ``drift_ps_per_10c`` was 0.42, 0.61, 1.93 and 0.58 ps,
against 0.21, 0.48, 1.56 and 0.35 ps in the last sign-off run (8ee03ba).

The trim run cost 122, 97, 100 and 128 CPU s. The whole strobe bench took
785, 677, 744 and 921 CPU s, or 663, 580, 644 and 793 CPU s without the trim
run, and the banks' 48 devices add about 7% to the sweep's deck (660 to 708
devices).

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

8.14 Trim bank on one stage
---------------------------

The trim was first a single bank of NMOS slvt capacitors on ``clkd``, as
the architecture places it. In short decks of the clock tree alone run
outside the project tree (schematic, 40 ps input edges, 20 fF on ``clk``
and ``clkb``, the capacitors' source and drain held directly at their
levels), the delay between all units loaded and all unloaded at tt was
15.1 ps with 288 fins, 18.9 ps with 432, 19.5 ps with 567 and 16.2 ps with
800. With 432 fins loaded ``clkd`` rose only to 0.654 V of 0.70 V within
half a period, and past that each further fin slowed the unloaded state
about as much as the loaded one. At ff_cold the largest was 24.9 ps. The bank was
therefore split over two stages, ``gclk`` and ``clkd``, with the same
lines.

8.15 Trim lines through 1 kohm
------------------------------

With the capacitors' source and drain on the line itself, behind the
1 kohm that the benches put behind a logic line, 288 fins on ``clkd`` gave
6.6 ps of trim at tt instead of 15.1 ps, and 567 fins gave none (the
loaded state came 0.6 ps earlier than the unloaded one). The channel charge
of every clock edge flows through the line, and behind 1 kohm the line
follows the clock. ``dcc_bank`` therefore drives each bit's source and
drain node from its own inverter with a quarter of the capacitor fins.

8.16 First stage driven by an inv
---------------------------------

With 96 fins on ``gclk`` and 216 on ``clkd``, all loaded, the 2-fin rvt
``inv`` that drove ``gclk`` swung it only from 0.02 to 0.55 V at ss_hot
(VDD 0.665 V) in the decks of section 8.14. ``xg1`` and ``xgb1`` became
``inv4``, which adds no device.

8.17 Trim range in the strobe bench
-----------------------------------

Units of 5 fins on each stage gave 30.1 ps at tt between all loaded and
all unloaded in the decks of section 8.14 (with the ``inv4`` drive and
the local inverters), but the strobe bench's trim run (three periods a
code, uncommitted) gave 25.41 ps, only just above the 25 ps row. In the
bench the tree takes the interpolator's own edges and drives the byte's
clock load, and the cross-coupled pairs of every ``clk_buf`` pull the
unloaded phase along by up to 4.3 ps. Units of 7 fins on ``gclk`` and
5 fins on ``clkd`` gave 29.94 ps at tt and 31.32 ps at ff_cold in the same
run. 8 and 6 fins lost clock edges at ss_hot in the decks of section 8.14,
because ``clkd`` then swung only from 0.04 to 0.52 V. The same run at tt
read the loaded ``clk_b`` at dcc_code 63 0.61 ps late on the first period
after the change (1.1 periods after the lines moved), because an edge that
does not reach the rail carries the one before it. The run now holds each
code four periods.

8.18 Receiver pair in triode
----------------------------

A DC sweep of the receiver before the shelf, each device shifted by its
own 1-sigma threshold, gave 7.13 mV sigma at the pads at tt, against the
3.58 mV of the hand budget (section 6.5). The 480-fin pair worked with about
50 mV from source to drain, so the first stage gained 1.41 at tt and 0.61
at ss_hot rather than the 4.3 that the devices' gm gave, and the second
stage's offsets reached the pads almost whole. The first stage now has
resistor loads and an rvt pair, whose sources sit higher, and gains 3.0
to 4.9 at 4.8 GHz.

8.19 Tail output resistance
---------------------------

With plain 480-fin tails the first stage's DC gain would not fall below
an eighth of its gain at 4.8 GHz at tt, however large the source
resistor: each tail's 5 kohm output resistance lay in parallel with it.
400 ohm of degeneration under each tail raised that resistance about three
times and cut the tails' current mismatch by the same factor.

8.20 Pair near triode at ss_hot
-------------------------------

With an lvt pair, 1.2 kohm loads and 4.5 kohm between the sources the pair
had 80 mV from source to drain at ss_hot, and the first stage's DC gain
fell only 5.6 times below its gain at 4.8 GHz there, against 10.9 at
ss_cold. An rvt pair with 1.1 kohm loads gave 7.3 and 10.2 with 4.2 kohm,
and 8.3 and 11.6 with the 6 kohm of section 3.1.

8.21 Shelf charged by the static preamble
-----------------------------------------

In the deck of section 6.6 the first shelf, with no tie, left the two
sources 38 mV apart at ss_hot while the gate was closed (the tails'
leakage). In the two static periods after the gate opened one side of the
pair was off, so its tail charged the source capacitor quickly, and when
the strobe started the capacitor held up to 62 mV of the static preamble,
which the limiting pair released over about a nanosecond. An 8-fin NMOS tie
closed while ``rd_gate`` was low still left ``clk_b`` 6.5 ps from the
midpoint at bit 0 at ss_hot (code 170), against 1.0 ps at ss_cold. An
8-fin transmission gate held until the first rising ``out`` left 27 mV
between the sources at the first edge and 4.4 ps at bit 0. The tie is now
a transmission gate of 32 fins a side held the same way (section 3.1). A
netlist of that receiver without the wire loads on the latch gave 1.2 ps
at ss_hot and 0.8 ps at ss_cold, and the cell of 03afab8 gave 0.22 and
0.16 ps (section 6.6).

8.22 Duty-cycle samples from a snapshot
---------------------------------------

The offset bench's duty-cycle samples with mismatch on the receiver alone
stopped at tt with 'clk_a period from 0.238 ns holds 0 clk_b edges'. A
sample starts from the node voltages of the run-in with ``uic``, and in
the sample's first time point the sources, the first-stage loads and the
tails' degeneration nodes of the new receiver sat near 0 V instead of
their printed values (0.41, 0.01 to 0.39 and 0.62 V). The sources carry
about 0.3 pF each and charge through the tails, so the first stage gave no
output for about 0.5 ns and the clocks lost three periods. The receiver
before the shelf had no node of that kind. The offset bench is unchanged,
so its receiver share after the shelf is missing (section 3.1.3).

8.23 Worst-seed release at ff_cold
----------------------------------

The release case with the worst receiver seed stopped at ff_cold with
'Timestep too small' at 2.29 ns, after source stepping had met a singular
clock-tree latch node and gmin stepping had found the operating point. The
same case without mismatch passed at codes 32 and 160. The case now runs
once more at half the step (2.5 ps) when its step collapses, and then
passed with no false edge.

8.24 Starved stages in weak inversion
-------------------------------------

With mismatch, the duty-cycle error at the slicers' clock pins reached
34.8, 19.4 and 36.8 ps at 3 sigma at codes 0, 32 and 64 at tt (section 9).
The starving devices of the slave delay (4 fins) and of the slew buffers
(32 fins) ran at a gm/Id of 18.5 /V, and the 1-fin plain halves of the
buffers carried 20 mV of threshold sigma each. The starving devices now have
32 fins (NMOS) and 48 fins (PMOS) at a gm/Id of about 10 /V at tt, the
plain halves are gone, and ``inv4`` cells replace the 2-fin ``inv`` cells
of the slave delay (sections 3.2 and 3.3).

8.25 Slave delay range at ss_hot
--------------------------------

The first resized slave delay (16-fin starving devices and switches,
6 fF on each starved node) gave 52.1 ps at 0.4355 V at tt, but at ss_hot it
still gave 60.8 ps at vbias = VDD, so the bias search failed there. Above
about 0.55 V the delay hardly fell, because the ``delay_bias`` diode pulled
``vbp`` down until its NMOS left saturation, and the PMOS edges then set
the delay. Starving PMOS devices half as wide again as the NMOS devices,
with a diode of the same size, and 4 fF at the 16-fin size (8 fF at the
32-fin size) gave 46.5 ps and 49.0 ps at VDD at ss_hot.

8.26 Time step on vbias at ff_cold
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

8.27 Slew buffer size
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
mixing edge furthest. Wider buffers helped at this corner (section 8.27),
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
