===========================================
Digital leaf cells, clk_buf and des_1to4
===========================================

1. Cells
========

The shared digital cells are static CMOS on lvt devices, sized to run a
4.8 GHz clock at ss_hot. The unit drive is a 2-fin pull-up and a 2-fin
pull-down (the ``inv`` cell, which stays on rvt). Stacked devices are
doubled, so every gate has about unit drive, and flop and latch outputs
carry 4 fins for a fan-out of four. Each device's size and its reason are
written beside it in the schematic.

The cells and their ports are listed below. Supplies come last in every
port list.

==========  ============================  ========================================
Cell        Ports                         Function
==========  ============================  ========================================
inv         a y vdd vss                   inverter, 2 fins
inv4        a y vdd vss                   inverter, 8 fins
nand2       a b y vdd vss                 two-input NAND
mux2        a b sel y vdd vss             y = b while sel is high, else a
dlatch      d en q qb vdd vss             transparent while en is high
dff         d clk q qb vdd vss            rising-edge master-slave flip-flop
dffr        d clk rst q qb vdd vss        as dff, rst high forces q = 0
clk_buf     clk_in clk_a clk_b vdd vss    clk_a follows clk_in, clk_b inverted
==========  ============================  ========================================

2. Flip-flops and latch
=======================

The flip-flops are transmission-gate master-slave stages with clocked
keepers. The pass gates and keepers are driven by the pin clock and by one
local inverted phase (``clkn``), so clock-to-q is one inverter, one pass
gate and the output inverter. The slave pass gate is 4 fins, because it
sets clock-to-q. The master and slave overlap for one inverter delay after
the rising edge, but the measured hold time stays negative. q is taken one
stage from the slave node, and qb follows it by one more stage.

``dffr`` replaces the master's forward inverter with a NAND on the local
``rstn`` and the slave's with a NOR on ``rst``. The reset therefore sets
both halves whatever the clock does, and q is 0 while rst is high.
``dlatch`` uses the same pass gate and keeper with ``en`` and one local
phase. Its q is two inverters from the storage node and qb one.

The window was measured by sweeping the data edge against the clock edge at
the pins in 2 ps steps, with a fan-out of four inverters on q. Setup is the
smallest lead that captures with clock-to-q within 110% of its settled
value. Hold is the smallest delay after the clock above which the old
value is kept with q moving less than 10% of VDD. The worse of both data
polarities is given. The results below come from the schematic, run by
``benches/des.py --part flops``.

==========================  =======  =======  =======  =======
Figure (ps)                 dff tt   dff ss   dffr tt  dffr ss
==========================  =======  =======  =======  =======
Setup                       18.1     25.1     17.9     26.9
Hold                        -5.9     -8.5     -7.6     -10.2
Clock-to-q, q rising        13.1     17.6     13.7     18.4
Clock-to-q, q falling       15.6     21.4     16.0     21.9
==========================  =======  =======  =======  =======

Both flops were run as dividers by two with a fan-out of four on q, at a
4.8 GHz and a 9.6 GHz clock (``--part toggle``). They toggled on every
edge at tt and at ss_hot, with a worst clock-to-q of 15.1 ps at tt and
20.5 ps at ss_hot.

3. clk_buf
==========

clk_buf makes the two sampling clocks of one bit. clk_a is taken through
two inverters. clk_b is taken through a 3-fin pass gate, which is always on
and matches the first inverter's delay, and then one inverter. Weak
cross-coupled inverters join the two first-stage nodes and the two outputs,
so the crossings are pulled together. The 8-fin output inverters drive a
slicer clock pin (3 fF assumed) and the deserialiser's sampling flop.

The pass gate was sized at tt for the smallest half-period error. The
error given below is the part that clk_buf adds to the duty error of its
input. The results come from the schematic, run by ``--part clk_buf``.

=======================================  ======  ======
Figure (ps)                              tt      ss_hot
=======================================  ======  ======
clk_a rise to clk_b fall                 0.33    0.79
clk_a fall to clk_b rise                 -0.27   -0.67
Half-period error added (clk_b - clk_a)  -0.05   -0.31
clk_in to clk_a delay                    16.2    23.6
=======================================  ======  ======

The two outputs must carry equal loads. clkr of slicer A's deserialiser
must therefore be driven by the byte's clock tree, not by clk_a of
clk_buf. In an ad hoc run at tt with clkr of des_1to4 also on clk_a (four
more flop clock pins, about 2 fF), the added half-period error grew to
-1.8 ps and the rising crossing skew to 2.1 ps.

4. des_1to4
===========

4.1 Operation
-------------

The deserialiser takes the slicer's bit stream at 4.8 Gb/s and presents
four bits at a time on a 1.2 GHz word clock. A flop samples d on the rising
edge of clks, the slicer's own clock, because the held decision is still
valid at the edge that starts the next one. Four flops on clkr shift the
bits, and four capture flops on clk4 present them, with q0 the oldest.
For slicer A clks and clkr are the same clock. For slicer B clks is the
complement, and its bit is retimed half a strobe period after it was
sampled.

clk4 comes from dividers clocked on the falling edge of clkr, so its rising
edges lie half a strobe period from those of clkr. That half period is the
capture window. Which four bits form a word is set by the release of the
dividers, not by des_1to4.

The ports are listed below.

=====  =========  =============================================
Port   Direction  Description
=====  =========  =============================================
d      in         slicer decision, CMOS, 4.8 Gb/s
clks   in         sampling clock (clk_a or clk_b of the bit)
clkr   in         retiming clock (the byte's clk_a)
clk4   in         word clock, 1.2 GHz
q0     out        oldest bit of the word
q1     out        second bit
q2     out        third bit
q3     out        newest bit
vdd    supply
vss    supply
=====  =========  =============================================

4.2 Testbench
-------------

``benches/des.py --corner CORNER`` runs two deserialisers, one wired as
slicer A and one as slicer B. Each gets a PRBS7 stream of 40 bits (seeds
0x7F and 0x35) from a PWL source behind 100 ohm and two inverters, changing
60 ps after its sampling clock edge. clk_a and clk_b come from
complementary PWL sources through an inverter and an inv4 each. clk4 comes
from a pair of dffr in a Johnson count on the inverted clk_a, buffered by
an inverter and an inv4, and released from reset once. Each output carries
1 fF. Every deck of the bench starts from the lane's reset state (initial
conditions on every latch and flip-flop, the lane's operating-point
options, source stepping as the one method).

The words are read in the middle of each word period and aligned once with
the sent bits at an offset of at most 16 bits. The run fails unless every
bit matches over at least 32 bits and no slack is negative. The setup
and hold slack of each stage are taken from the edges at its data input,
less the setup and hold of dff at the same corner.

4.3 Results
-----------

The figures below come from the schematic. Latency runs from the bit's
edge at d to its word at q and is given for the newest and the oldest bit
of a word. The clock pin capacitance is the charge drawn
on a full swing divided by VDD, the mean of rise and fall, and excludes the wire load of the parent
level. The supply current is the deserialiser's own at a 4.8 GHz clock and
excludes the clock drivers.

=================================  ==========  ==========  ==========  ==========
Figure                             A, tt       B, tt       A, ss_hot   B, ss_hot
=================================  ==========  ==========  ==========  ==========
Bits compared, errors              40, 0       40, 0       40, 0       40, 0
Latency (ps)                       530, 1157   426, 1053   554, 1181   450, 1077
Sample setup, hold slack (ps)      137, 58     132, 63     132, 59     125, 66
Retime setup, hold slack (ps)      173, 19     77, 115     159, 26     66, 120
Capture setup, hold slack (ps)     111, 79     111, 79     111, 72     111, 71
Supply current (uA)                46.5        52.9        45.6        52.2
=================================  ==========  ==========  ==========  ==========

The input capacitance measured at tt is given below.

=====  =============
Pin    Capacitance
=====  =============
d      1.32 fF
clks   0.41 fF
clkr   2.06 fF
clk4   2.07 fF
=====  =============

The sample stage's hold slack in this testbench rests on the 60 ps data
delay of the stand-in driver. With the real slicer it is the slicer's
minimum clock-to-q less the hold time of dff (-5.9 ps at tt). Only tt and ss_hot were run. ss_cold and
ff_cold were not run for any of these cells.

5. Design changes
=================

The first flip-flop took both pass-gate phases from two local inverters.
At ss_hot with a fan-out of four, clock-to-q was 26.6 to 28.3 ps on q and
up to 39 ps on qb, which left little margin to 30 ps. The pass gates and
keepers were moved to the pin clock and one local phase, which takes one
inverter out of the path. Clock-to-q at ss_hot fell to 16.0 to 20.3 ps in
the same testbench. The clock pin now loads an inverter and four gates
(0.41 fF on clks at tt). The latch was given the same scheme.

The first clk_buf used a 4-fin pass gate. At tt its rising crossings were
1.0 ps apart and it added -0.65 ps of half-period error. Pass gates of 3 to
6 fins and keepers of 1 and 2 fins were run, and the 3-fin pass gate with
1-fin and 2-fin keepers gave the figures of section 3.

The first deserialiser testbench sent 64 bits at a 0.5 ps step and took
8 minutes at tt. It now sends 40 bits at a 1 ps step, and a whole run at
one corner takes about 5 minutes.

The flip-flop window deck (62 dff or dffr and their clock fan-out) started
from a free operating point. At the crossed corner ss_cold_high (ss, -40 C,
VDD 0.735 V) that operating point failed with a timestep too small at node
``ck`` (``make crossed`` on commit 0958c65), because nothing set the
bistable flip-flops. Every deck of the bench now holds each latch and
flip-flop at the lane's reset state with the lane's operating-point
options. The bench then ran whole at ss_cold_high by hand (0 errors in 40
bits on both deserialisers, dff setup 18.1 ps and hold -5.8 ps, 378 CPU
seconds).
