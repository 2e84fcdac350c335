=====================
Write path and driver
=====================

1. Design
=========

The write path turns an 8-bit word at 1.2 GHz (tx_word, launched on wr_clk)
into 9.6 Gb/s at the DQ pad. ``tx_clkdiv`` buffers the 4.8 GHz wck and
divides it by 2 and 4 with ``dffr`` flip-flops. ``ser_8to2`` serialises the
word through a tree of retimed 2:1 muxes into an even and an odd stream at
4.8 Gb/s each, with d0 first. ``tx_mux2`` interleaves them on the two halves
of the 4.8 GHz clock and gives the data and its complement. One ``predriver``
per driver leg makes the gate signals of that leg, and ``dq_drv`` drives the
pad. ``tx_path`` joins these blocks.

The pad is shared with the read path. In read, ``odt_en`` is asserted and the
pull-down legs selected by the ODT code form the 40 ohm termination to VSS.
While ``odt_en`` is high both data paths are held off in hardware, so the
drive codes need not change between read and write.

2. Driver (dq_drv)
==================

The driver is 31 identical unit legs (``drv_leg``) in five binary-weighted
segments, where segment k holds 2^k legs. Each leg is an NMOS pull-up from
VDDQ with its gate at VDD levels, an NMOS pull-down to VSS and a 300 ohm
series resistor (times ``rscale``) to the pad. A leg is 640 ohm at tt, so code
16 gives 40 ohm and codes 17 to 31 are left for calibration at the slow
corners.

The leg devices are listed below.

======  ====================  =================================
Device  Value                 Reason
======  ====================  =================================
N1      nmos_slvt, 48 fins    pull-up, 340 ohm at Vgs of 0.37 V
N2      nmos_slvt, 17 fins    pull-down, leg of 630 ohm to VSS
R1      300 ohm times rscale  half of the leg is linear
======  ====================  =================================

The ports of ``dq_drv`` are listed below, in subcircuit order. The driver
has no ODT ports and no VDD port, because the ODT gating is done in the
predriver.

============  =========  =======================================
Port          Direction  Function
============  =========  =======================================
``pu0..pu4``  in         pull-up gate of segment k, VDD levels
``pd0..pd4``  in         pull-down gate of segment k, VDD levels
``dq``        inout      pad
``vddq``      supply     driver supply (0.5 V)
``vss``       supply     ground
============  =========  =======================================

A read-path bench without the predriver can make a static termination by
holding ``pd0..pd4`` at the ODT code (VDD or VSS behind the bench's source
resistance) and ``pu0..pu4`` at VSS.

Impedance is defined with the pad held at VDDQ/2 by an ideal source. The
pull-up figure is (VDDQ - VDDQ/2)/I and the pull-down figure is (VDDQ/2)/I.
The table below gives the impedance against code at tt from the write
testbench (``python3 benches/write.py --corner tt --table``), schematic with
junction areas and wire loads.

====  =============  ===============
Code  Pull-up (ohm)  Pull-down (ohm)
====  =============  ===============
1     642.0          630.5
2     320.8          315.4
3     213.8          210.3
4     160.4          157.8
5     128.3          126.2
6     106.9          105.2
7     91.6           90.2
8     80.2           78.9
9     71.3           70.1
10    64.1           63.1
11    58.3           57.4
12    53.4           52.6
13    49.3           48.6
14    45.8           45.1
15    42.8           42.1
16    40.1           39.5
17    37.7           37.1
18    35.6           35.1
19    33.8           33.2
20    32.1           31.6
21    30.5           30.1
22    29.1           28.7
23    27.9           27.4
24    26.7           26.3
25    25.6           25.2
26    24.7           24.3
27    23.7           23.4
28    22.9           22.5
29    22.1           21.8
30    21.4           21.0
31    20.7           20.4
====  =============  ===============

Until the ZQ loop exists, the testbench picks at each corner the code whose
DC impedance is nearest 40 ohm, and uses the pull-down code for the ODT. The
codes it picks are given below (DC runs of the same testbench, schematic).

=======  =======  =======  =============  ===============  =====================
Corner   pu code  pd code  Pull-up (ohm)  Pull-down (ohm)  Code 31 pu / pd (ohm)
=======  =======  =======  =============  ===============  =====================
tt       16       16       40.1           39.5             20.7 / 20.4
ss_hot   21       20       39.2           40.5             26.5 / 26.2
ss_cold  21       18       40.8           40.7             27.6 / 23.6
ff_cold  12       12       40.3           41.0             15.6 / 15.9
=======  =======  =======  =============  ===============  =====================

3. Predriver
============

Each leg has its own ``predriver``, so every segment sees the same delay and
the outputs of the 2^k predrivers of segment k are tied together with the
gates of its legs. The gate functions are given below.

============  =========================================================
Output        Function
============  =========================================================
``pu_gate``   data AND pu_en
``pd_gate``   (datab AND pd_en) OR odt_on
============  =========================================================

Both outputs come from an AOI21 followed by three inverters. The pull-up AOI
has its third input held off, so the pull-up and pull-down paths have the
same gate types and the same number of stages. The pull-down chain is
smaller because its leg gate is 17 fins against 48. The per-segment enables
are static and are made once per segment in ``tx_path`` from shared cells
(pu_en = pu AND NOT odt_en, pd_en = pd AND NOT odt_en, odt_on = odt AND
odt_en).

The ports of ``predriver`` are listed below.

===========  =========  ===============================================
Port         Direction  Function
===========  =========  ===============================================
``data``     in         serial data from ``tx_mux2`` (y)
``datab``    in         its complement (yb)
``pu_en``    in         static pull-up enable of the segment
``pd_en``    in         static pull-down enable of the segment
``odt_on``   in         static termination enable of the segment
``pu_gate``  out        pull-up gate of one leg
``pd_gate``  out        pull-down gate of one leg
``vdd``      supply     0.7 V
``vss``      supply     ground
===========  =========  ===============================================

4. Clocks (tx_clkdiv)
=====================

wck passes an inverter and an ``inv4`` to become ``clk``. Two ``dffr``
toggle flip-flops, each with qb fed back to d, make ``clk2`` and ``clk4``.
``wr_clk`` is ``clk4`` through its own ``inv4``, so the load of the logic
does not reach the serialiser clock. While ``rst`` is high both dividers
hold q at 0. After release, the first rising edge of ``clk`` raises both
``clk2`` and ``clk4``.

The ports of ``tx_clkdiv`` are listed below.

==========  =========  =============================================
Port        Direction  Function
==========  =========  =============================================
``wck``     in         4.8 GHz write clock
``rst``     in         divider reset, active high
``clk``     out        buffered 4.8 GHz clock
``clk2``    out        2.4 GHz
``clk4``    out        1.2 GHz, serialiser word clock
``wr_clk``  out        1.2 GHz word clock for the logic
``vdd``     supply     0.7 V
``vss``     supply     ground
==========  =========  =============================================

5. Serialiser and mux
=====================

Every 2:1 stage registers both inputs on the rising edge of its clock. Input
a is sent while the clock is low, and input b passes a latch that is open
while the clock is low, so it is sent, held, in the high half that follows.
The mux select is the clock itself, and every stage gets a full period of
setup from the stage before it. The 8:4 stage on ``clk4`` pairs (d0, d4),
(d2, d6), (d1, d5) and (d3, d7). The 4:2 stage on ``clk2`` gives the even
(d0, d2, d4, d6) and odd (d1, d3, d5, d7) streams. The last flip-flops on
``clk`` and the odd latch are in ``ser_8to2``. ``tx_mux2`` is four clocked
inverters on two nodes, one for the data and one for its complement, so
``y`` and ``yb`` have the same delay. It makes its two clock phases from
``clk`` with an inverter pair and a pass gate with an inverter, to keep the
phases aligned.

The ports of ``ser_8to2`` are listed below.

===================  =========  ===========================================
Port                 Direction  Function
===================  =========  ===========================================
``d0..d7``           in         tx_word, d0 is sent first
``clk``              in         4.8 GHz
``clk2``             in         2.4 GHz
``clk4``             in         1.2 GHz
``even``, ``evenb``  out        even stream and complement, changes after clk rises
``odd``, ``oddb``    out        odd stream and complement, changes after clk falls
``vdd``, ``vss``     supply     0.7 V and ground
===================  =========  ===========================================

The ports of ``tx_mux2`` are listed below.

===================  =========  ===========================================
Port                 Direction  Function
===================  =========  ===========================================
``even``, ``evenb``  in         sent while clk is low
``odd``, ``oddb``    in         sent while clk is high
``clk``              in         4.8 GHz
``y``, ``yb``        out        9.6 Gb/s data and complement
``vdd``, ``vss``     supply     0.7 V and ground
===================  =========  ===========================================

6. Write path (tx_path)
=======================

The ports of ``tx_path`` are listed below, in subcircuit order.

=================  =========  ==============================================
Port               Direction  Function
=================  =========  ==============================================
``wck``            in         4.8 GHz write clock
``rst``            in         divider reset, active high
``d0..d7``         in         tx_word, launched on the rising edge of wr_clk
``pu0..pu4``       in         pull-up code, static
``pd0..pd4``       in         pull-down code, static
``odt0..odt4``     in         ODT code, static
``odt_en``         in         read termination on, data paths off
``wr_clk``         out        1.2 GHz word clock
``dq``             inout      pad
``vddq``           supply     0.5 V
``vdd``            supply     0.7 V
``vss``            supply     ground
=================  =========  ==============================================

The AP pad capacitance (250 fF) is not part of ``tx_path`` and is placed by
the level that owns the pad.

7. Write testbench
==================

``benches/write.py`` drives wck (25 ps edges) and rst through 100 ohm, and
holds the codes behind 100 ohm. Eight ``dff`` cells on wr_clk launch
tx_word, with their inputs changing half a word before the launching edge.
Three idle words come first, then four words holding the first 32 bits of
PRBS7 (seed all ones, so bit 0 is a 1), then four idle words. The pad
carries 250 fF times ``cscale``. The line is the board channel
(``board_channel``) when its netlist has been built and otherwise a lossless
40 ohm T line of 100 ps (``--line`` chooses). A 40 ohm series resistor is
also offered, but it is an attenuator rather than a line and puts the high
level near 0.17 V. The bench DRAM is 200 fF and 40 ohm to VSS, nominal at
every corner.

The bench DRAM receiver compares its pad with VDDQ/4 at the centre of every
UI. The UI grid starts at the first rising crossing of VDDQ/4 after the
launching edge of the first burst word, which is bit 0. The grid is then
moved by the median offset of all crossings in the burst. A bit read wrong
is a write error.

The read-mode check holds the pad at VDDQ/2 with ``odt_en`` high and the
ODT code applied, with the pu and pd codes left at their write values, and
the termination must be 40 ohm within 10% at tt. An AC run at 4.8 GHz at the
same point gives the pad capacitance that the driver adds in read.

The results at tt are given below, from the schematic. The board channel
column is one run of ``python3 benches/write.py --corner tt``, whose burst
currents were then taken again from its saved waveforms over the burst at
dq rather than at the DRAM pad. The T line column is an earlier run of the
same circuit with three idle words after the burst, whose currents are
averaged over the burst at the DRAM pad (100 ps after dq).

=================================  =============  =============
Figure                             board_channel  T line
=================================  =============  =============
codes (pu, pd, odt)                16, 16, 16     16, 16, 16
write_errors / write_bits          0 / 32         0 / 32
pad high level, mean / min (V)     0.192 / 0.162  0.250 / 0.249
pad low level, mean / max (V)      0.033 / 0.077  0.000 / 0.001
wr_clk edge to bit 0 at dq (ns)    2.189          not printed
wr_clk edge to bit 0 at DRAM (ns)  3.184          2.291
VDD current in the burst (mA)      0.313          0.313
VDDQ current in the burst (mA)     2.64           2.41
energy per bit (pJ)                0.160          0.149
ODT in read (ohm)                  39.45          39.45
pad capacitance in read (fF)       58.0           58.0
=================================  =============  =============

The VDDQ current includes the current into the DRAM termination, and the
VDD current includes the clocks, serialiser, mux and predrivers but not the
launch flip-flops, which have their own supply. Only tt has been run in
transient. The other corners have been run in DC only (section 2).

8. Design changes
=================

The first predriver was one leaf with all five segments, its gates scaled
by segment weight and 32 ports. Its port list was longer than the line that
xschem writes, and the wire-load step of the build then read the ports from
the first line of ``.subckt`` only, so the build stopped on the continuation
line. The predriver was redrawn as one leg with nine ports and the static
gating moved to ``tx_path``. The build has since been changed to join
continuation lines, and the per-leg predriver is kept because it gives every
segment the same delay.

The first write run on the board channel stopped 0.4 ns before the end of
the burst at the DRAM, because the channel adds about 1 ns that the T line
does not. One more idle word was added after the burst.
