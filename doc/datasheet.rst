=======================
samphire-dq datasheet
=======================

1. Design
=========

samphire-dq is one DQ bit of an LPDDR5X-style DRAM interface at 9.6 Gb/s
(1 UI = 104.2 ps) with the read strobe path of its byte, on ASAP7 at
transistor level. The read strobe toggles at 4.8 GHz and the receiver
samples at half rate. A PMOS-input summer per slicer subtracts Vref and the
DFE tap, and a StrongARM slicer with a NOR holding latch decides on each
edge of its clock. Slicer A's held decision steers summer B's tap and slicer
B's steers summer A's (one-tap DFE, direct feedback). Two 1:4 deserialisers
give the 8-bit word rx_word at 1.2 GHz.

The strobe path is a differential receiver parked low by rd_gate, a
bias-controlled slave delay of a quarter strobe period, an interpolator of
two quadrant bits and six weight bits, and a clock tree with a clock gate
after the interpolator. rx_rst holds the gate and the dividers, and the
clock tree drives the eight bits of the byte.

The write path divides wck by 2 and 4, serialises tx_word through a tree of
retimed 2:1 muxes into a 4.8 GHz 2:1 mux, and drives a segmented NMOS
driver of 31 unit legs in five binary segments. With odt_en high the
pull-down legs at the ODT code terminate the pad to VSS in read.

2. Ports
========

The ports of the IP top ``samphire_dq`` are listed below. Supplies are
split by what the read energy counts.

================================  =========  ===========================================
Port                              Direction  Function
================================  =========  ===========================================
dq, dqs_t, dqs_c                  inout      pads, 250 fF each for pad metal and ESD
vref                              in         receiver reference, from the 7-bit Vref code
rd_gate                           in         high passes the strobe, low parks it
rx_rst                            in         high holds the clock gate and dividers
vbias                             in         slave delay bias
ibias_a, ibias_b                  in         summer tail references, 100 uA sunk each
iref_a, iref_b                    in         tap DAC references, 52 uA sunk each
sc0..sc7                          in         strobe code (sc7, sc6 quadrant)
tc0..tc4                          in         DFE tap code
pu0..pu4, pd0..pd4, odt0..odt4    in         drive and termination codes
odt_en                            in         termination on, drivers off
wck, tx_rst                       in         4.8 GHz write clock and its divider reset
tx0..tx7                          in         tx_word, launched on wr_clk
wr_clk                            out        1.2 GHz write word clock
rx0..rx7                          out        rx_word, rx0 the oldest bit
rd_clk, word_valid                out        1.2 GHz read word clock and word valid
vddq                              supply     driver supply, 0.5 V
vdd_rx                            supply     summers, tap DACs and slicers
vdd_des                           supply     deserialisers
vdd_clk                           supply     the bit's clock buffers
vdd_strobe                        supply     strobe receiver to clock tree
vdd_tx                            supply     write path and strobe termination logic
vdd_load                          supply     the other seven bits' clock loads
vss                               supply     ground
================================  =========  ===========================================

3. Read protocol
================

A read burst is a static preamble of three strobe periods, a toggling
preamble of eight, 128 UI of data (127 PRBS7 bits and a fill bit) and a
postamble of eight strobe periods. The toggling preamble is longer than the
strobe path's insertion delay at every corner, so the edge that samples bit
0 is a steady one. rd_gate opens and rx_rst falls in the static preamble as
it reaches the AP pads. The clock gate after the interpolator opens only
while its input is low, so the first edge that it passes is a whole edge of
the toggling preamble, in any quadrant. rd_gate closes and rx_rst rises four
strobe periods after the postamble.

4. Results
==========

LANE_RESULTS

5. Block figures
================

BLOCK_RESULTS

6. Open items
=============

Every row of the specification that is not met, and every part that is not
built yet, stands on ``signoff/pending`` with its reason. The link model,
the training logic and its flow, the offset bench, the wire-load report,
the package-on-package lane and the planted faults are not built yet. Until
the logic exists, the lane's codes come from the stated calculation in
``samphire/lane.py`` on a probe run of the same IP and bench at the same
corner.
