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
256 codes over one strobe period, and a clock tree with a clock gate after
the interpolator. The training logic decodes the strobe code and drives the
interpolator's weight and quadrant-select lines from flops. rx_rst holds the gate and the dividers, and the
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
weight0 .. select_b_n (40)        in         interpolator lines, strobe_lines (section 4)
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
six strobe periods. The lane bench starts from the static preamble as its
operating point, with every latch and flip-flop held at its reset state.
rd_gate opens two strobe periods and rx_rst falls one strobe period before
the first toggling edge reaches the AP pads. The clock gate after the
interpolator opens only while its input is low, so the first edge that it
passes is a whole edge of the toggling preamble, in any quadrant. rd_gate
closes one strobe period after the postamble, rx_rst rises half a word
later, once the last word has been read, and the write burst follows with
odt_en low two UI before its first bit reaches the AP pad.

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
strobe_lines[39:0]  out        interpolator lines of strobe_code, one clk
                               later
dcc_lines[11:0]     out        trim bank lines of dcc_code, one clk later
rd_pattern          out        1: the DRAM sends the rotation pattern, 0: PRBS7
busy, done          out        training under way, training finished
rd_data[8][15:0]    out        16-bit word of each bit at its trained rotation
rd_valid[8]         out        rd_data of that bit is valid
==================  =========  ============================================

strobe_lines holds the interpolator's lines in its port order, bit 2k a
line and bit 2k+1 its complement, each from its own flop: weight0, weight1,
thermometer1 to thermometer15, weight6, select_a and select_b. With v equal
to strobe_code[5:0], inverted when strobe_code[6] is set, the weight lines
are v[0], v[1] and v[5:2] >= k for thermometer k, weight6 is
strobe_code[6], select_a is strobe_code[7] XOR strobe_code[6] and select_b
is strobe_code[7]. The lines reset to those of code 0, and they change only
while the gate is closed.

dcc_code is the duty-cycle trim in two's complement. A positive code delays
clk_b and a negative code delays clk_a, by about 0.4 to 0.5 ps a step, and
-64 acts as -63. dcc_lines[5:0] are the clk_a bank's lines and
dcc_lines[11:6] the clk_b bank's, bit k of each carrying weight 2^k of the
code's magnitude on its own sign's bank and 0 on the other. They reset to
code 0, where the two banks load the phases alike.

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
36       DCC              [6:0] dcc_code, duty-cycle trim (0)
=======  ===============  =====================================================

Yosys (read_slang) synthesises the logic with no latch to 16,400 generic
cells, and Verilator lints it clean (``make logic-lint logic-synth``, run by
``make check``). Mapped to the kit's typical libraries it is 17,917 cells
with 3,087 flip-flops (``make logic-cells``), of which the 8 x 128-bit read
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

The receiver and strobe path were repaired for the findings of the review
of the first lane (design review, section 2). Their figures at every corner
are in the README, from the last whole signoff run. The figures below come
from the schematic, from single runs of the benches named, at commit
43398e5 unless stated.

The receiver slice is sized as follows.

=====================  ====================================================
Part                   Sizes
=====================  ====================================================
summer                 rvt input pair 256 fins, 240-fin tail from a 24-fin
                       diode, 280 ohm loads, 64-fin tap pair, two 32-fin
                       dummy halves
tap DAC                each bit two half sources of 6 fins a unit, with
                       switches as wide as their sources, 0.40 mA full
                       scale
slicer                 input pair 96 fins, PMOS cross pair 48, NMOS cross
                       pair 16, tail 72, set devices 12, hold devices 4
dqs_rx                 rvt input pair 480 fins a side on split 480-fin
                       tails (400 ohm degeneration), 6 kohm and 0.4 pF
                       between the sources, 1.1 kohm loads, second stage
                       pair 32 fins, 32-fin source tie
slave delay            two starved inverters a phase, 32-fin NMOS and
                       48-fin PMOS starving devices, 32-fin switching
                       pair, 8 fF on each starved node
interpolator           15 thermometer slices of 4 units, binary units of 1
                       and 2, a 64th unit on the earlier phase, starved
                       slew buffers (32-fin NMOS and 48-fin PMOS starving
                       devices, 24-fin pair) into 18 fF, 64-fin restoring
                       stage
duty-cycle trim        one dcc_bank on each of two stages of each phase in
                       clk_tree, six binary NMOS capacitors a bank (early
                       stage 7 to 224 fins, late stage 5 to 160 fins), each
                       switched by its own inverter from a trim line
=====================  ====================================================

The read energy of the receiver slice at tt (resolve bench, both slices,
at tap code 16) is 153 fJ/bit in the summers, 71 fJ/bit in the tap DACs and
21 fJ/bit in the slicers. The strobe path draws 2.97 mW at ss_hot and
2.64 mW at tt (strobe bench, code 32, clean-clone sign-off run at 20453b9),
against 1.37 mW at tt before its starved stages moved nearer strong
inversion. With the gate open and no strobe the
receiver draws 0.630, 0.509, 0.361 and 0.792 mA at tt, ss_hot, ss_cold and
ff_cold, against 0.750, 0.514, 0.561 and 1.093 mA before its shelf. The
receiver's first stage has a low-frequency shelf, a zero at 66 MHz and a
DC gain 8 to 12 times below its gain at 4.8 GHz, which equalises the board
channel's slow tail after the static preamble, so the eight periods of the
toggling preamble suffice. The strobe path is not matched to the DQ path, so the sampling
point drifts after training. At ss_hot it moves by 0.77 ps per 10 C and by
-4.34 ps per 10 mV of VDD against the DQ path, so a temperature step of
about 68 C moves it by 0.05 UI, and a supply step of about 12 mV does the
same (same run). At ss_cold the temperature step is 26 C. The retraining interval is therefore set by supply drift more than by
temperature. The README gives the temperature step at every corner.

The board channel loses 8.00 dB and the package-on-package channel 3.00 dB
at 4.8 GHz. With 40 ohm at both ends, the board channel's main cursor is
153 mV and its first post-cursor 33 mV at a 250 mV swing, and the
package-on-package channel's echo is 18.9% of its main cursor at 2.5 UI.

8. Open items
=============

Every row of the specification that is not met, and every part that is not
built yet, stands on ``signoff/pending`` with its reason and the run that it
cites. The logic's OpenROAD flow, the package-on-package lane and the
planted faults are not built yet. The trained DFE weight misses the
brute-force optimum by more than one step at some corners, because the
weight figure is flat to within one or two strobe codes over many tap codes
and the scan stops on that plateau. Two logic bench cases miss on the tt
parameters of the cases (board and flat_top). At ff_cold the training puts
the tap at code 30 on that plateau, where the model's eye is 24.4% wider
than the transistors' slice B against the 20% limit (lane bench, schematic
against the model, clean-clone sign-off run at 20453b9), and 4.4% with the
tap held at code 19 (development run on 7c98ff5).

The untrimmed duty-cycle error at the slicers' clock pins is 22.8 ps at
3 sigma at ff_cold over 48 seeds, at the worst of strobe codes 0, 32, 64
and 96, against its 20 ps limit, and the duty-cycle trim leaves 1.92 ps
against 3 ps (offset bench, schematic, clean-clone sign-off run at
20453b9). The trim range is 24.74 ps at ss_cold against 25 ps (strobe
bench, same run). The lane's clock figures hold from bit 0 of the burst
without mismatch; with mismatch the duty-cycle figures above apply. Until the sequencer trains the trim, dcc_code stays at 0 and
the lane runs with it there. The whole CI run and the offset bench's
duty-cycle part are recorded in the README; the offset bench's duty-cycle
samples and trip searches at ff_cold and the model bench at ss_cold and
ff_cold exceed their own CPU allotments.
The crossed corners (section 4.1 of the design notes and
``doc/crossed_corners.rst``) and the wire-load runs of the lane, model and
resolve benches (``doc/wire_loads.rst``) predate the current strobe path
and resolve deck. With doubled wire loads the offset held 15 mV at every
corner and the strobe bench missed its settle check at ss_cold by two
codes (``doc/wire_loads_offset.rst``, ``doc/wire_loads_strobe_ss_cold.rst``).
