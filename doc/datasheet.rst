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

A read burst is a static preamble, a toggling preamble of eight strobe
periods, 128 UI of data (127 PRBS7 bits and a fill bit) and a postamble of
eight strobe periods. The lane bench starts from the static preamble as its
operating point, with every latch and flip-flop held at its reset state.
rd_gate opens two strobe periods and rx_rst falls one strobe period before
the first toggling edge reaches the AP pads. The clock gate after the
interpolator opens only while its input is low, so the first edge that it
passes is a whole edge of the toggling preamble, in any quadrant. rd_gate
closes one strobe period after the postamble, and the write burst follows
with odt_en low two UI before its first bit reaches the AP pad.

4. Training logic
=================

``dq_byte_ctrl`` (``rtl/``) trains one byte on the core clock clk (600 MHz).
Read words cross from rd_clk through an asynchronous FIFO with Gray
pointers, written only while word_valid is high, and write words cross to
wr_clk the same way. Every time-out counts clk. Each check opens rd_gate for
one burst, and a bit passes when its checker synchronised on its first 1
within 32 bits, seeded its PRBS7 from the next seven bits and compared the
following 120 bits without error. A stuck bit, a missing strobe or a Vref
above the pad's high level therefore fails.

The sequence is listed below.

1. Strobe centring at tap code 0 and Vref at VDDQ/4: a coarse sweep in steps
   of 8 codes, then a binary search for the edges of every circular run of
   the byte's composite passes within one coarse point of the longest. The
   longest of these windows (the lower start code on a tie) is centred
   modulo 256. A bit with no passing code is swept again at tap codes 8, 16
   and 24 before it is flagged.
2. Vref: both edges of the passing range in 2.5 mV steps, centred, with a
   programmable wait after each step.
3. DFE weight of every bit in parallel. A weight's figure is the smallest of
   the three eye widths, in passing strobe codes, at Vref and at Vref
   +-10 codes, with their sum breaking ties. The scan passes ties and dips,
   stops after three weights in a row below the best or at code 31, and
   takes the centre of the longest run of weights at the best figure. The
   three Vref levels are the inner loop, and each eye edge is tracked from
   the previous weight's.
4. Strobe and Vref re-centring with the trained weights, within 64 codes of
   the first centre.
5. Word rotation of every bit, from a known 128-bit pattern that is not a
   PRBS, at the final strobe code.

A bit that passes at no setting is flagged in FLAGS and left out of the
byte's composite window. A step that reaches its limit sets its bit in
STATUS, and a byte with no unflagged bit sets cal_fail.

The ports added to those of the architecture are listed below.

==================  =========  ============================================
Port                Direction  Function
==================  =========  ============================================
rd_pattern          out        1: the DRAM sends the rotation pattern, 0: PRBS7
busy, done          out        training under way, training finished
rd_data[8][15:0]    out        16-bit word of each bit at its trained rotation
rd_valid[8]         out        rd_data of that bit is valid
==================  =========  ============================================

The registers are listed below. The code registers can be written only while
the sequencer is idle.

=======  ===============  =====================================================
Address  Name             Contents (reset value)
=======  ===============  =====================================================
00       CTRL             [0] train, [1] one read at the trained rotation,
                          [2] that read uses the pattern, [3] PRBS7 on tx_word
01       STATUS           [0] busy, [1] done, [2] cal_fail, [3] FIFO overflow,
                          [4] read timed out, [7:5] step, [12:8] step time-outs
02       FLAGS            [7:0] bits flagged
03       PASS             [7:0] pass and [15:8] synced, last read
04       VREF_START       Vref code of step 1 (50)
05       VREF_WAIT        clk after a Vref step (32)
06       READ_TIMEOUT     clk for one read (48)
07       DRIVE            pu [4:0], pd [9:5], odt [14:10] (16 each)
08-0C    STEP_LIMIT 1-5   step time-outs in units of 1024 clk (32, 8, 255, 8, 1)
0D       CHECKS           reads made in training
0E, 0F   STROBE, VREF     trained codes
10-17    TAP 0-7          trained tap code of each bit
18-1F    ERRORS 0-7       [7:0] wrong bits, [14:8] bits compared, last read
20-27    ROTATION 0-7     [4:0] rotation, [15:8] sync position, last read
28-31    STEP_END, TOTAL  clk at the end of steps 1 to 4 and in all (24 bits)
34       CENTRE           [7:0] step-1 strobe centre, [14:8] step-2 Vref
35       TAP_START        2 bits a bit: tap code of its step-1 pass, in eights
=======  ===============  =====================================================

Yosys (read_slang) synthesises the logic with no latch to 16,416 generic
cells, and Verilator lints it clean (``make logic-lint logic-synth``, run by
``make check``). Mapped to the kit's typical libraries it is 17,682 cells
with 3,047 flip-flops (``make logic-cells``), of which the 8 x 128-bit read
FIFO takes about 4,000.

5. Link model
=============

The link model (``samphire/model``) takes its parameters from short block
simulations at the corner (``samphire/characterise.py``): the pad pulse of
each channel with the ODT at its code, the summer's DC transfer at all 32
tap codes and both previous-bit states, its delay and pole, the slicer's
sampling instant, the loop delay from the other slice's clock edge to its
tap current, the strobe's absolute delay with the byte's clock load at eight
probe codes, and the settled duty-cycle error. The summer output at each
sampling edge is the DC transfer of the filtered pad voltage at the state of
the other slice's last decision, with the tap switching at that slice's edge
plus the loop delay and settling through the pole. Each bit adds its own
skew, offset and crosstalk (a fraction of its two neighbours' dv/dt).

The model bench trains two bytes of 16 bits on each channel with the logic
in Icarus, each with skew (4 ps rms), crosstalk (1.0 +- 0.3 ps of dv/dt) and
offset (4 mV rms) drawn from fixed, named seeds, and a third byte that holds
a bit whose receiver offset (0.5 V) keeps it at 0 at every setting. Bit 0
of the first byte carries nothing injected and is the lane's own bit. Its
codes go to the transistor lane unchanged. The eye that is compared with the
lane is computed as the lane computes it, and the timing margin at 1e-12 is
an estimate that assumes 2 mV rms input noise, 1 ps rms random jitter,
random data and correct previous decisions.

6. Results
==========

The results of the lane, model, logic and block benches at every corner are
tabulated in the README (section Results), from the last whole signoff run,
which the README names. The lane's codes are those that the training logic
found on the model at the same corner, and every lane run compares one burst
of 128 read bits and 32 write bits, which proves no low error rate.

7. Block figures
================

The block figures below come from the schematic. The resolve and strobe
figures are from the signoff run of ``.ci/run`` at commit 185770d, before the
training work; the README gives those of the last whole run. The write and
deserialiser figures are from ``python3 benches/write.py`` and
``python3 benches/des.py`` at the corners named, and the channel figures
from ``make channels`` (channel model and its ngspice fit).

=================================================  ======  =======  =======  =======
Figure                                             tt      ss_hot   ss_cold  ff_cold
=================================================  ======  =======  =======  =======
resolve time, 20 mV, tap within 10% (ps)           48.0    70.1     56.6     43.2
tap span referred to the pad (mV)                  88.4    105.8    74.6     70.6
DFE loop slack with clk_b 3 ps early (ps)          44.9    23.0     35.5     58.5
summer output common mode at code 0 (V)            0.193   0.209    0.213    0.163
strobe range (UI)                                  1.98    1.97     1.97     1.99
largest strobe step (ps)                           3.05    3.91     3.76     1.83
strobe reversals                                   2       5        4        0
clock duty-cycle error (ps)                        3.8     8.2      4.5      3.2
strobe insertion delay at code 0 (ps)              163     224      196      122
interpolator input edge, 10 to 90% (ps)            47.5    49.1     41.9     43.1
write errors / bits, board channel                 0/32    not run  not run  not run
driver pull-up / pull-down at its code (ohm)       40.1    39.2     40.8     40.3
                                                   /39.5   /40.5    /40.7    /41.0
dff clock-to-q, rising / falling (ps)              13.1    17.6     not run  not run
                                                   /15.6   /21.4
=================================================  ======  =======  =======  =======

The board channel loses 8.00 dB and the package-on-package channel 3.00 dB
at 4.8 GHz. With 40 ohm at both ends, the board channel's main cursor is
153 mV and its first post-cursor 33 mV at a 250 mV swing, and the
package-on-package channel's echo is 18.9% of its main cursor at 2.5 UI.

8. Open items
=============

Every row of the specification that is not met, and every part that is not
built yet, stands on ``signoff/pending`` with its reason. The offset bench,
the wire-load report, the logic's OpenROAD flow, the package-on-package lane
and the planted faults are not built yet. The trained DFE weight misses the
brute-force optimum by more than one step on both channels at some corners,
because the weight figure is flat to within one or two strobe codes over
many tap codes and the scan stops on that plateau. Two logic bench cases
miss on the regenerated tt parameters (board and flat_top), the strobe
reversals and the sampling clock's duty-cycle error are open, and the lane,
model and logic benches and a whole CI run exceed their CPU budgets.
