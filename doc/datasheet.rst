=======================
samphire-dq datasheet
=======================

1. Design
=========

samphire-dq is one DQ bit of an LPDDR5X-style DRAM interface at 9.6 Gb/s
(1 UI = 104.2 ps) with the read strobe path of its byte, on the ASAP7
predictive FinFET kit at transistor level. The read strobe toggles at
4.8 GHz and the receiver samples at half rate. Each of two slices is a
PMOS-input summer that subtracts Vref and a DFE tap current, followed by a
StrongARM slicer with a NOR holding latch. Slicer A's held decision steers
summer B's tap and slicer B's steers summer A's (one-tap DFE, direct
feedback). Two 1:4 deserialisers give the 8-bit word rx_word at 1.2 GHz,
and the training logic dq_byte_ctrl builds the 16-bit word at 600 MHz.

The strobe path is a differential receiver parked low by rd_gate, a
bias-controlled slave delay of a quarter strobe period, an interpolator of
256 codes over one strobe period, and a clock tree with a clock gate, a
duty-cycle trim and the word-clock divider. The write path divides wck by 2
and 4, serialises tx_word through a tree of retimed 2:1 muxes into a
4.8 GHz 2:1 mux, and drives a segmented NMOS driver of 31 unit legs. With
odt_en high the pull-down legs at the ODT code terminate the pad to VSS.

The block diagram below shows the bit and its byte's strobe path as the
IP top ``samphire_dq`` connects them.

::

    bench DRAM        channel                samphire_dq
    40 ohm at VDDQ   +--------+  dq   +-- dq_drv pull-down legs (the 40 ohm ODT in read)
    200 fF pad ------| RLGC + |---o---+-- rx_summer A + tap_dac A -- slicer A -- des_1to4 A --+
                     | via    |       |                                 ^ clk_a               +-- rx0..rx7 @ 1.2 GHz
                     +--------+       +-- rx_summer B + tap_dac B -- slicer B -- des_1to4 B --+        |
                                      |                                 ^ clk_b                        v
                               vref --+   decision A steers tap B,      |                        dq_byte_ctrl @ 600 MHz
                                          decision B steers tap A     clk_buf
                                                                        ^ clk, clkb
    dqs_t/dqs_c -- channel -- dqs_rx ---- slave_delay -- quad_interp -- clk_tree --> rd_clk, word_valid
                              (rd_gate)   (T/4, vbias)   (40 lines)     (rx_rst, 12 trim lines)
    wck (4.8 GHz) -- tx_clkdiv -- ser_8to2 (tx0..tx7 on wr_clk) -- tx_mux2 -- predriver -- dq_drv

The DRAM drives 0 or VDDQ through 40 ohm into the 40 ohm ODT, so a 1 is
about 0.25 V at the pad and a 0 is 0 V. The board channel loses 8.00 dB and
the package-on-package channel 3.00 dB at 4.8 GHz. At a 250 mV swing with
40 ohm at both ends the board channel's main cursor is 153 mV and its first
post-cursor 33 mV, and the package-on-package channel's echo is 18.9% of
its main cursor at 2.5 UI (channel model, development run on 515e5ee, from
the channel notes, section 5).

2. Blocks
=========

Leaf cells are xschem schematics in ``cells/``, and every level above them
is SPICE in ``spice/``. Every transistor has a 20 nm gate, and its width is
given in fins with its threshold flavour (slvt, lvt or rvt). Resistors and
capacitors are ideal elements scaled by the corner's spread, and every
local net carries 0.15 fF. The sizes below are those of the files on this
tree.

2.1 Receiver slice
------------------

The blocks of the receiver slice are listed below.

==============  ===================  ======================================  =====================================================
Block           File                 Ports                                   Contents and sizes
==============  ===================  ======================================  =====================================================
rx_summer       cells/rx_summer.sch  in, vref, tap_p, tap_n, itap, idum_p,   rvt PMOS input pair of 256 fins a side, slvt tail of
                                     idum_n, out_p, out_n, ibias             240 fins mirrored 1:10 from a 24-fin diode (1 mA),
                                                                             slvt tap pair of 64 fins a side, two slvt dummy halves
                                                                             of 32 fins, 280 ohm loads to VSS
tap_dac         cells/tap_dac.sch    code0 to code4, iref, itap, idum_p,     constant-sum slvt PMOS DAC of 31 units of 13 uA
                                     idum_n                                  (0.40 mA from 52 uA), 24-fin diode, two half sources a
                                                                             bit of 3 to 48 fins, each switched to itap or to its
                                                                             own dummy half by switches as wide as the source
slicer          cells/slicer.sch     in_p, in_n, clk, q, qb                  slvt PMOS input pair 96 fins, tail 72, PMOS cross pair
                                                                             48, NMOS cross pair 16, lvt resets 6, lvt clock
                                                                             inverter 24 and 18, NOR holding latch with rvt set
                                                                             devices 12 and hold devices 4, lvt NOR stacks 16
dfe_pair        spice/dfe_pair.sp    in, vref, clk_a, clk_b, code0 to        two slices (rx_summer, tap_dac, slicer) with crossed
                                     code4, ibias_a, ibias_b, iref_a,        taps: qa and qa_b steer summer B, qb and qb_b summer A
                                     iref_b, qa, qa_b, qb, qb_b
clk_buf         cells/clk_buf.sch    clk_in, clkb_in, clk_a, clk_b           lvt, per phase a 4-fin inverter and an 8-fin driver,
                                                                             1-fin cross inverters between the first stages and
                                                                             2-fin cross inverters between the outputs
des_1to4        spice/des_1to4.sp    d, clks, clkr, clk4, q0 to q3           nine dff: one samples on clks, four shift on clkr and
                                                                             four capture the word on clk4 (q0 oldest)
==============  ===================  ======================================  =====================================================

2.2 Strobe path
---------------

The blocks of the strobe path are listed below. The weight and select
lines of quad_interp are the 40 lines weight0, weight1, thermometer1 to
thermometer15, weight6, select_a and select_b, each with its complement
(suffix _n).

==============  ========================  ==================================  =====================================================
Block           File                      Ports                               Contents and sizes
==============  ========================  ==================================  =====================================================
dqs_rx          cells/dqs_rx.sch          dqs_t, dqs_c, rd_gate, out, outb    rvt PMOS input pair of 480 fins a side on split slvt
                                                                              480-fin tails (400 ohm degeneration, 10:1 from a
                                                                              48-fin diode), 6 kohm and 0.4 pF between the tail
                                                                              sources (shelf zero at 66 MHz), 1.1 kohm loads,
                                                                              32-fin source tie, slvt NMOS second stage of 32 fins,
                                                                              gate logic of 1 to 6 fins that parks both outputs low
slave_delay     spice/slave_delay.sp      in, inb, vbias, out, outb           per phase an inv4, two delay_cell and an inv4, 8 fF
                                                                              on each starved node, one delay_bias
delay_bias      cells/delay_bias.sch      vbias, vbp                          lvt 32-fin NMOS and 48-fin PMOS diode
delay_cell      cells/delay_cell.sch      in, out, vbn, vbp                   lvt starving devices of 48 fins (PMOS) and 32 fins
                                                                              (NMOS), 32-fin switching pair
quad_interp     spice/quad_interp.sp      p0, p90, p180, p270, 40 lines,      four interp_mux, four interp_buf each with its own
                                          vbias, out, outb                    delay_bias, 18 fF slew capacitors, 200 fF on vbias,
                                                                              true and complement interp_mix with 14 fF on each
                                                                              mixing node, two interp_restore, three cross-coupled
                                                                              inv pairs and two inv4 outputs
interp_mux      cells/interp_mux.sch      a, b, sel, selb, y                  inverting select, lvt PMOS 4 fins and NMOS 3 fins
interp_buf      cells/interp_buf.sch      a, y, vbn, vbp                      lvt starving devices of 48 fins (PMOS) and 32 fins
                                                                              (NMOS), 24-fin switching pair
interp_mix      cells/interp_mix.sch      an, bn, s0, s1, t1 to t15, s6,      lvt slices of PMOS and NMOS phase devices at the rails
                                          their complements, mix              and enables beside mix on each side: weight bit 0
                                                                              1 fin, bit 1 2 fins, 15 thermometer cells 4 fins, and
                                                                              a 1-fin 64th unit on the earlier phase
interp_restore  cells/interp_restore.sch  a, y                                lvt inverter of 64 fins
clk_tree        spice/clk_tree.sp         in, inb, rst, dcc_a0 to dcc_a5,     per phase a nand2 clock gate released by a dlatch,
                                          dcc_b0 to dcc_b5, clk, clkb, clk4,  two inv4 and three inv4 in parallel, a dcc_bank on
                                          word_valid                          the two stages after the gate, eight inv4 dummies on
                                                                              clkb, divide by 4 with two dffr on the falling edge,
                                                                              word_valid from two dffr on clk4
dcc_bank        cells/dcc_bank.sch        early, late, line0 to line5         six binary slvt NMOS capacitors on each stage (7 to
                                                                              224 fins on early, 5 to 160 fins on late), each bit's
                                                                              pair switched by an lvt inverter of a quarter of its
                                                                              fins (3 to 96) from its line
strobe_path     spice/strobe_path.sp      dqs_t, dqs_c, rd_gate, vbias, 40    dqs_rx, slave_delay, quad_interp and clk_tree in
                                          lines, 12 trim lines, rst, clk,     series
                                          clkb, clk4, word_valid
bit_clock_load  spice/bit_clock_load.sp   clk, clkb, clk4                     one other bit's clk_buf and two inv4, with its pins
                                                                              lumped as 2.4 fF a slicer pin, 3.3, 0.37 and 3.0 fF
==============  ========================  ==================================  =====================================================

2.3 Write path and shared cells
-------------------------------

The blocks of the write path and the shared logic cells are listed below.
Cells with a legs parameter are sized per unit leg.

==============  =====================  ==================================  =====================================================
Block           File                   Ports                               Contents and sizes
==============  =====================  ==================================  =====================================================
tx_clkdiv       spice/tx_clkdiv.sp     wck, rst, clk, clk2, clk4, wr_clk   inv and inv4 buffer, two dffr dividers, inv4 drivers
ser_8to2        spice/ser_8to2.sp      d0 to d7, clk, clk2, clk4, even,    8:4 on clk4 and 4:2 on clk2 (each 2:1 stage two dff, a
                                       evenb, odd, oddb                    dlatch and a mux2), retimed on clk (two dff, a dlatch)
tx_mux2         cells/tx_mux2.sch      even, evenb, odd, oddb, clk, y, yb  slvt, 2 and 4-fin clock splitter, 4-fin tristate
                                                                           stacks, 8-fin output drivers
predriver       cells/predriver.sch    data, datab, pu_en, pd_en, odt_on,  slvt, per leg 1-fin gating, 2 and 6-fin pull-up gate
                                       pu_gate, pd_gate                    drive, 2-fin pull-down gate drive
drv_leg         cells/drv_leg.sch      pu, pd, dq                          slvt NMOS pull-up 48 fins and pull-down 17 fins a leg,
                                                                           300 ohm a leg in series to dq
dq_drv          spice/dq_drv.sp        pu0 to pu4, pd0 to pd4, dq          five drv_leg segments of 1, 2, 4, 8 and 16 legs
dqs_odt         spice/dqs_odt.sp       odt0 to odt4, odt_en, pad           five nand2 and inv enables, a dq_drv with its
                                                                           pull-ups held off
tx_path         spice/tx_path.sp       wck, rst, d0 to d7, pu, pd and odt  tx_clkdiv, ser_8to2, tx_mux2, nand2 and inv segment
                                       codes, odt_en, wr_clk, dq           enables, five predriver (legs 1 to 16), dq_drv
inv             cells/inv.sch          a, y                                rvt PMOS and NMOS of 2 fins
inv4            cells/inv4.sch         a, y                                lvt PMOS and NMOS of 8 fins
nand2           cells/nand2.sch        a, b, y                             lvt PMOS 2 fins, NMOS 4 fins
dff             cells/dff.sch          d, clk, q, qb                       lvt master-slave, 2-fin master and 4-fin slave pass
                                                                           gates, 1-fin keepers, 4-fin output
dffr            cells/dffr.sch         d, clk, rst, q, qb                  as dff, with a 6-fin NAND and 4-fin NOR reset to q = 0
dlatch          cells/dlatch.sch       d, en, q, qb                        lvt, 2-fin pass gate, 1-fin keepers, 4-fin output
mux2            cells/mux2.sch         a, b, sel, y                        lvt 4-fin tristate stacks and output
==============  =====================  ==================================  =====================================================

3. Ports
========

The ports of the IP top ``samphire_dq`` (``spice/samphire_dq.sp``) are
listed below. Supplies are split by what the read energy counts.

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
weight0 .. select_b_n (40)        in         interpolator lines, strobe_lines (section 5)
dcc_a0..dcc_a5, dcc_b0..dcc_b5    in         trim bank lines of clk_a and clk_b, dcc_lines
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

rx_word bit 2k is slicer A's k-th oldest decision and bit 2k+1 slicer B's.

4. Read and write protocol
==========================

The lane bench runs one read burst and one write burst in a single
transient. The read burst is a static preamble (dqs_t low, dqs_c high), a
toggling preamble of eight strobe periods, 128 UI of data (127 PRBS7 bits
and a fill bit) and a postamble of six strobe periods. The run starts from
the static preamble as its operating point, with every latch and flip-flop
at its reset state and rx_rst and tx_rst high. The control timing at the AP
side is listed below, against the first toggling strobe edge at the AP pads.

========================  ==================================================
Event                     Time
========================  ==================================================
rd_gate rises             two strobe periods before the first toggling edge
rx_rst falls              one strobe period before the first toggling edge
bit 0 at the AP pad       eight strobe periods after the first toggling edge
rd_gate falls             one strobe period after the end of the postamble
rx_rst rises              half a word (two strobe periods) after rd_gate falls
dqs_c falls at the pad    one strobe period after rd_gate falls
odt_en falls              one UI after rd_gate falls
first write bit at pad    two UI after odt_en falls
========================  ==================================================

The clock gate after the interpolator opens only while its input is low,
so the first edge that it passes is a whole edge of the toggling preamble,
in any quadrant, and rx_rst fixes the word framing. The postamble holds
six periods because the clk_a edge that samples the last bit comes from the
burst's last strobe period or the one after it, and its word is captured
after the falling strobe edge of up to five periods later. That word is
read with word_valid high before rx_rst rises. The strobe code changes only
while rd_gate is low.

The write burst is 32 PRBS7 bits after one idle word. wck starts 4.5
periods before tx_rst falls, and the first word is launched on the wr_clk
edge that puts its first bit at the AP pad two UI after odt_en falls. The
burst is judged at the DRAM pad on its bits, its eye width and its margins
about VDDQ/4.

5. Training logic
=================

5.1 Ports
---------

``dq_byte_ctrl`` (``rtl/``) trains one byte on the core clock clk
(600 MHz). Read words cross from rd_clk through an asynchronous FIFO with
Gray pointers, written only while word_valid is high, and write words
cross to wr_clk the same way. Every time-out counts clk. Its ports are
listed below.

==============================  =========  ================================================
Port                            Direction  Function
==============================  =========  ================================================
clk, rst_n                      in         core clock and reset
rd_clk                          in         read word clock of the byte, from clk_tree
rx_word[8][7:0]                 in         rx_word of each bit
word_valid                      in         rx_word holds a whole word
rd_gate, rx_rst                 out        read gate and clock-tree reset
wr_clk                          in         1.2 GHz write word clock, from tx_clkdiv
tx_word[8][7:0]                 out        write word of each bit
strobe_code[7:0]                out        strobe code
strobe_lines[39:0]              out        interpolator lines of strobe_code, one clk later
vref_code[6:0]                  out        Vref code, 2.5 mV a step
tap_code[8][4:0]                out        DFE tap code of each bit
dcc_code[6:0]                   out        duty-cycle trim code
dcc_lines[11:0]                 out        trim bank lines of dcc_code, one clk later
pu_code, pd_code, odt_code      out        drive and termination codes, 5 bits each
reg_addr, reg_wdata, reg_wr     in         register port (6-bit address, 16-bit data)
reg_rdata[15:0]                 out        register read data, one clk after reg_addr
rd_pattern                      out        1: the DRAM sends the rotation pattern, 0: PRBS7
busy, done                      out        training or a read under way, training finished
rd_data[8][15:0]                out        16-bit word of each bit at its trained rotation
rd_valid[8]                     out        rd_data of that bit is valid
==============================  =========  ================================================

strobe_lines carries the interpolator's lines in its port order, bit 2k a
line and bit 2k+1 its complement, each from its own flop. With v equal to
strobe_code[5:0], inverted when strobe_code[6] is set, the weight lines
are v[0], v[1] and v[5:2] >= k for thermometer k, weight6 is
strobe_code[6], select_a is strobe_code[7] XOR strobe_code[6] and select_b
is strobe_code[7]. dcc_code is in two's complement. A positive code delays
clk_b and a negative code delays clk_a, and -64 acts as -63.
dcc_lines[5:0] are the clk_a bank's lines and dcc_lines[11:6] the clk_b
bank's, bit k carrying weight 2^k of the magnitude on its own sign's bank
and 0 on the other. Both sets of lines reset to those of code 0.

5.2 Checks
----------

Every step is built from checks. A check waits with rd_gate low for
VREF_WAIT clk after a Vref change (one clk otherwise), opens rd_gate and
releases rx_rst for one burst, and closes it after ten 16-bit words of
each bit have left the FIFO or after READ_TIMEOUT clk. A bit passes when its checker synchronised on its first 1
within 32 bits, seeded its PRBS7 from the next seven bits and compared the
following 120 bits without error. A stuck bit, a missing strobe or a Vref
above the pad's high level therefore fails. The composite pass of the byte
is the pass of every bit not flagged.

5.3 Sequence
------------

The sequencer runs the steps below, each with its own time-out.

1. Strobe centring at tap code 0 and Vref at VREF_START: a coarse sweep of
   the 32 codes that are multiples of 8. A bit that passes nowhere is swept
   again at tap codes 8, 16 and 24, and a bit that still passes nowhere is
   flagged. After such retries a last sweep runs with each bit at its own
   passing tap. Every circular run of composite passes within one coarse
   point of the longest is then refined by binary search at both edges,
   and the longest window (the lower start code on a tie) is centred
   modulo 256.
2. Vref: at the step-1 centre, single steps up and down from VREF_START to
   the last passing codes, and the centre of the passing range.
3. DFE weight, every bit in parallel, for tap codes from 0 upwards. At each
   weight the Vref levels of step 2 and 10 codes (25 mV) either side are
   taken in turn, and at each level the strobe edges of every open bit are
   walked, out from the previous weight's outermost edges in steps of 1, 2
   and then 4 codes until each bit has failed, then in one code at a time
   to its first pass. A weight's figure is the smallest of the three eye
   widths, in passing strobe codes, with their sum breaking ties. The scan
   passes ties and dips, stops after three weights in a row below the best
   or at code 31, and takes the centre of the longest run of weights at the
   best figure, rounded down. A bit whose figure is 0 at every weight is
   flagged.
4. Strobe and Vref re-centring with the trained weights: each strobe edge is
   sought out from the step-1 centre in steps of 8 codes, at most 64 codes,
   and bisected, and Vref is scanned again from the step-2 code at the new
   centre.
5. Word rotation: one read of a known 128-bit pattern that is not a PRBS
   sets each bit's rotation from its sync position, and a second read at
   the trained rotation verifies it. A bit that does not sync, syncs late
   or fails the second read is flagged.

A flagged bit is left out of the byte's composite window. A step that
reaches its limit sets its bit in STATUS, flags every bit and ends the
training. cal_fail is set when every bit is flagged or any step timed out.

The weight figure is led by the eye widths, as the RTL builds it today.
The height-led figure of the plan, which ranks a weight first by the count
of passing Vref codes at the strobe centre, is not built. dcc_code is a
register that the sequencer does not train: it resets to 0, can be written
only while the sequencer is idle, and the lane runs at code 0. The plan's
trained duty-cycle trim step between strobe centring and Vref, with its
re-centring, is not built.

5.4 Registers
-------------

The registers are listed below. The code registers (STROBE, VREF, TAP,
ROTATION and DCC) can be written only while the sequencer is idle.

=======  ===============  =====================================================
Address  Name             Contents (reset value)
=======  ===============  =====================================================
00       CTRL             [0] train, [1] one read at the trained rotation,
                          [2] that read uses the pattern, [3] PRBS7 on tx_word
01       STATUS           [0] busy, [1] done, [2] cal_fail, [3] FIFO overflow,
                          [4] read timed out, [7:5] step, [12:8] step time-outs
02       FLAGS            [7:0] bits flagged
03       PASS             [7:0] pass and [15:8] synced, last read
04       VREF_START       Vref code of steps 1 and 2 (50)
05       VREF_WAIT        clk after a Vref step (32)
06       READ_TIMEOUT     clk for one read (48)
07       DRIVE            pu [4:0], pd [9:5], odt [14:10] (16 each)
08-0C    STEP_LIMIT 1-5   step time-outs in units of 1024 clk (32, 8, 255, 8, 1)
0D       CHECKS           reads made in training
0E, 0F   STROBE, VREF     trained codes
10-17    TAP 0-7          trained tap code of each bit
18-1F    ERRORS 0-7       [7:0] wrong bits, [14:8] bits compared, last read
20-27    ROTATION 0-7     [4:0] rotation, [15:8] sync position, last read
28-31    STEP_END, TOTAL  clk at the end of steps 1 to 4 and in all (24 bits,
                          low word at the even address)
34       CENTRE           [7:0] step-1 strobe centre, [14:8] step-2 Vref
35       TAP_START        2 bits a bit: tap code of its step-1 pass, in eights
36       DCC              [6:0] dcc_code, duty-cycle trim (0)
=======  ===============  =====================================================

6. Link model
=============

The link model (``samphire/model``) takes its parameters from short block
simulations at the corner (``samphire/characterise.py``): the pad pulse of
each channel with the ODT at its code, the summer's DC transfer at all 32
tap codes and both previous-bit states, its delay and pole, the slicer's
sampling instant, the loop delay from the other slice's clock edge to its
tap current, the strobe's absolute delay with the byte's clock load at
eight probe codes (every 32nd), and the settled duty-cycle error. The
summer output at each sampling edge is the DC transfer of the filtered pad
voltage at the state of the other slice's last decision, with the tap
switching at that slice's edge plus the loop delay and settling through
the pole. Each bit adds its own skew, offset and crosstalk (a fraction of
its two neighbours' dv/dt). The model has no term for the slicer's
kickback.

The model bench trains two bytes of 16 bits on each channel with the logic
in Icarus, with skew (4 ps rms), crosstalk (1.0 ps of dv/dt, 0.3 ps rms)
and offset (4 mV rms) drawn from fixed, named seeds, and on the board
channel a third byte whose bit 5 carries a receiver offset of 0.5 V that
holds it at 0 at every setting. Bit 0 of the first byte carries nothing
injected and is the lane's own bit, and its codes go to the transistor
lane unchanged. The eye that is compared with the lane is computed as the
lane computes it. The timing margin at 1e-12 is an estimate that assumes
2 mV rms input noise, 1 ps rms random jitter, random data and correct
previous decisions.

7. Read energy
==============

The read energy counts the summers, tap DACs, slicers, deserialisers and
the bit's clock buffers, and one eighth of the strobe path, at 9.6 Gb/s.
Its parts at tt are listed below against the specification's 0.6 pJ/bit.
All are from the schematic.

=========================================  ============  ====================================================
Part                                       fJ/bit        Run
=========================================  ============  ====================================================
two summers                                153           resolve bench at tap code 16, development run on the
                                                         tree of 1d47831 with the slice cells of 68c4623,
                                                         which are those of this tree
two tap DACs                               71            same run
two slicers with their latches             21            same run
one eighth of the strobe path              34            strobe bench at code 32, 2.64 mW, clean-clone
                                                         sign-off run at 20453b9
deserialisers and the bit's clock buffers  about 12      not recorded apart: the lane's total less the rows
                                                         above, from runs on different trees
read energy, whole lane                    291           lane bench, clean-clone sign-off run at 20453b9
specification                              600 or less
=========================================  ============  ====================================================

8. Results
==========

The figures of this section come from the clean-clone sign-off run at
commit 20453b9, which ended SIGNOFF OPEN because every row that failed
stands on ``signoff/pending``. The circuits ran as schematics (leaf cells
netlisted from xschem with the 0.15 fF wire loads, no layout). The lane's
codes are those that the training logic found on the model at the same
corner for the lane's own bit. Each lane run compares one burst, 128 read
bits and 32 write bits a corner, which proves no low error rate.

8.1 Lane
--------

The lane bench's figures are listed below (schematic, clean-clone sign-off
run at 20453b9). The lane runs the protocol of section 4 at a 3 ps maximum
step with dcc_code at 0, and its clock figures hold from bit 0 of the burst
without mismatch.

=================================================  =============  =============  =============  =============  ========================
Figure                                             tt             ss_hot         ss_cold        ff_cold        Limit
=================================================  =============  =============  =============  =============  ========================
read errors / read bits                            0 / 128         0 / 128        0 / 128        0 / 128        0 errors, 127 bits
write errors / write bits                          0 / 32         0 / 32         0 / 32         0 / 32         0 errors, 32 bits
write eye width at the DRAM pad (UI)               0.567          0.579          0.557          0.574
write margin about VDDQ/4, 1 side / 0 side (mV)    26.1 / 55.5    26.1 / 51.4    23.9 / 52.6    27.5 / 58.5
eye width after the DFE, worse slice (UI)          0.510          0.462          0.523          0.451          0.20 or more at ss
eye width, slice A / slice B (UI)                  0.510 / 0.565  0.514 / 0.462  0.582 / 0.523  0.598 / 0.451
model's eye at the same codes (UI)                 0.550          0.515          0.559          0.561
model against transistors, eye width (%)           7.9            11.6           7.0            24.4           20 or less
trained instant to eye centre, worse slice (ps)    3.3            10.2           4.3            11.6
clk_b from the midpoint of the clk_a edges (ps)    0.68           1.09           0.63           1.28           3 or less
clk_a's phase against the data, bit 0 to end (ps)  0.55           0.98           0.74           0.92           1 or less
latency, first bit at the pad to the word (ns)     1.65           1.78           1.97           1.31           2.5 or less at ss
read energy (pJ/bit)                               0.291          0.276          0.258          0.317          0.6 or less at tt
word framing against an alignment search (bits)    0              0              0              0              0
trained codes, Vref / tap / strobe                 44 / 12 / 63   42 / 13 / 115  43 / 16 / 137  47 / 30 / 230
ODT code (ohm)                                     16 (39.5)      20 (40.5)      18 (40.7)      12 (41.0)      nearest 40 ohm
=================================================  =============  =============  =============  =============  ========================

The eye widths are taken at 25 mV either side of each slice's trip points,
referred to the pad. The write margin is set by the 1 side at every corner.

8.2 Model
---------

The model bench's figures are listed below (model, with block parameters
from the schematic at the corner, clean-clone sign-off run at 20453b9).

=================================================  =====  ======  =======  =======  ======================
Figure                                             tt     ss_hot  ss_cold  ff_cold  Limit
=================================================  =====  ======  =======  =======  ======================
trained weight from the optimum, board (steps)     7      0       5        0        1 or less
the same, package-on-package (steps)               10     6       0        0        1 or less
board less package-on-package weight, least        -4     -3      9        2        1 or more
bits trained to an error-free burst                16     16      16       16       16
closed bit flagged, and no other                   1      1       1        1        1
timing margin at an estimated 1e-12 (UI)           0.596  0.583   0.614    0.603    0.15 or more (stretch)
training time of a byte (us)                       88     83      112      135      20 or less (stretch)
=================================================  =====  ======  =======  =======  ======================

8.3 Logic
---------

The logic bench (cocotb with the model, in Icarus) failed 2 of its 14
cases, flagged the case that cannot calibrate (cal_fail_flagged = 1), and
the Icarus reset test found 0 unknown outputs (clean-clone sign-off run at
20453b9). Its cases carry the tt block parameters of the schematic at
269ae78, before the receiver and strobe repairs.

8.4 Block benches
-----------------

The block benches' figures are listed below (schematic, clean-clone
sign-off run at 20453b9). The offset bench draws 48 fixed seeds of
threshold mismatch on every device of the summer, tap DAC and slicer, and
of the strobe path for the duty-cycle rows, which run at ff_cold alone.
The strobe bench sweeps codes 0 to 128, 160, 190 to 194, 224 and 252 to
255 with the wrap.

=================================================  =============  =============  =============  =============  ======================
Figure                                             tt             ss_hot         ss_cold        ff_cold        Limit
=================================================  =============  =============  =============  =============  ======================
resolve time, 20 mV, tap within 10% (ps)           50.0           57.3           57.5           37.7           90 or less at ss
tap span referred to the pad (mV)                  108.6          147.5          99.7           84.5           70 or more
DFE loop slack, clk_b 3 ps early (ps)              13.90          17.43          15.20          13.76          0 or more
summer gain at code 31, previous 0 / 1             1.89 / 1.82    1.47 / 1.49    2.38 / 2.14    2.04 / 1.96    within 20%
trip-point spread at 3 sigma, worst case (mV)      14.52          14.56          13.89          14.66          15 or less
duty-cycle error untrimmed, 3 sigma (ps)           not run        not run        not run        22.80          20 or less
duty-cycle error after the trim loop (ps)          not run        not run        not run        1.92           3 or less
strobe range (UI)                                  2.00           1.99           1.99           2.00           1 or more at ss
largest strobe step, either edge (ps)              1.51           1.34           1.33           1.69           5 or less at ss
strobe reversals, wrap included                    0              0              0              0              0
codes whose two reads differ by over 0.2 ps        0              0              0              0              0
settled clock duty-cycle error (ps)                0.27           0.78           0.43           0.19
trim range, smaller sign at magnitude 63 (ps)      27.90          25.38          24.74          29.80          25 or more
trim step at code 1, both signs' mean (ps)         0.443          0.403          0.393          0.473
interpolator input edge, 10 to 90% (ps)            62.3           55.8           55.3           72.1           60 or more at ff_cold
strobe path power at code 32 (mW)                  2.64           2.97           2.56           2.92
sampling-point drift per 10 C (ps)                 0.71           0.77           2.02           0.51
edges parked / false edges at release              0 / 0          0 / 0          0 / 0          0 / 0          0
=================================================  =============  =============  =============  =============  ======================

The trip-point spread is the worst of tap codes 0 and 31 and both
previous-bit states over the 48 seeds. At tap code 31 each state's trip
point also moves with the tap DAC's current error, which the weight
training absorbs. Code 31 with a previous 1 exceeds 15 mV at 3 sigma at
ff_cold when more than 48 seeds are drawn, so the worst-case figure reads
low. The offset common to both states stays near the code-0 figure.

At ff_cold the untrimmed duty-cycle error is 22.80, 14.93, 21.42 and
16.45 ps at strobe codes 0, 32, 64 and 96 (codes 32 and 96 from the linear
form), and one of the 96 closed trim loops ended at code 63 with its gap
still open (same run). A drift of 0.05 UI takes a temperature step of 74,
68, 26 and 101 C at tt, ss_hot, ss_cold and ff_cold.

8.5 Other recorded runs
-----------------------

Two make targets record corner runs outside sign-off, and both predate the
present tree. ``make strobe_full`` swept all 256 strobe codes at a 1 ps
maximum step (schematic, development run on b736080), and ``make dcd``
sampled the duty-cycle error at code 32 over 48 seeds at every corner
(schematic, development run on 4d18d7b). Their figures are listed below.

===============================================  ======  ======  =======  =======
Figure                                           tt      ss_hot  ss_cold  ff_cold
===============================================  ======  ======  =======  =======
all 256 codes, largest step (ps)                 1.43    1.42    1.35     1.67
quadrants 2 and 3 less 0 and 1, worst step (ps)  -0.025  0.016   0.016    0.044
reversals / settle failures                      0 / 0   0 / 0   0 / 0    0 / 0
untrimmed duty-cycle error at code 32 (ps)       21.88   16.78   17.47    34.33
===============================================  ======  ======  =======  =======

9. Crossed corners and wire loads
=================================

The runs of this section were made outside sign-off on a clone of commit
4d501dd, or on e325d71 where stated, and predate the present tree. They
have no figures for the resolve deck's measured slack, the interpolator's
decode in the logic, the 1 ps strobe sweep or the duty-cycle trim.

9.1 Crossed corners
-------------------

The crossed corners combine process, supplies, temperature and passives
the other way within the specification's ranges, as listed below.

============  =======  =======  ========  ========  ========
Corner        Process  VDD (V)  VDDQ (V)  Temp (C)  R and C
============  =======  =======  ========  ========  ========
ss_cold_high  ss       0.735    0.525     -40       +20%
ff_hot_low    ff       0.665    0.475     105       -20%
ss_rc_low     ss       0.665    0.475     105       -20%
ff_rc_high    ff       0.735    0.525     -40       +20%
============  =======  =======  ========  ========  ========

Each block's shortest bench ran at each of them (``make crossed``,
schematic, development run on a clone of 4d501dd), with the figures
listed below. A bench that stopped reads failed.

==========================================  ============  ============  ============  ============  ===========
Figure                                      ss_cold_high  ff_hot_low    ss_rc_low     ff_rc_high    Limit
==========================================  ============  ============  ============  ============  ===========
resolve time (ps)                           53.1          47.3          55.7          failed        90 or less
tap span (mV)                               98.1          122.7         144.6         failed        70 or more
DFE loop slack, old bench (ps)              -2.8          -3 (floor)    9.6           failed        0 or more
trip-point spread at 3 sigma (mV)           13.37         16.35         17.69         13.77         15 or less
strobe range (UI) / largest step (ps)       failed        2.00 / 1.52   2.00 / 1.47   failed        1 / 5
weight from the optimum, board (steps)      0             0             0             4             1 or less
the same, package-on-package (steps)        7             0             0             0             1 or less
board less package-on-package weight        6             1             3             10            1 or more
bits trained / closed bit flagged           16 / 1        16 / 1        16 / 1        16 / 1        16 / 1
deserialiser and write bench errors         0             0             0             0
==========================================  ============  ============  ============  ============  ===========

The strobe bench at ss_cold_high stopped on a shared run folder and at
ff_rc_high on its operating point. Rerun outside sign-off on a clone of
207241b with both causes mended, it gave no reversal, no settle failure
and largest steps of 1.41 and 1.55 ps. At ff_rc_high slice B decided
wrongly at code 31 in the loop case of the resolve bench, with clk_b
34 ps early. The design notes (section 4.1) give the causes.

9.2 Doubled wire loads
----------------------

The benches that sign-off runs at corners ran again with every wire load
doubled (``make wireloads``, schematic): the lane, model, resolve and
strobe benches on a clone of 4d501dd, and the offset bench and the strobe
bench at ss_cold on e325d71. Their figures are listed below, with the
figure at the estimated loads of the sign-off run on the same tree (4d501dd
or cf6dec8) in parentheses where that run judged the row.

==========================================  =============  =============  =============  =============
Figure, doubled wire loads                  tt             ss_hot         ss_cold        ff_cold
==========================================  =============  =============  =============  =============
read errors / bits, write errors / bits     0/128, 0/32    0/128, 0/32    0/128, 0/32    0/128, 0/32
eye width after the DFE (UI)                0.508          0.445 (0.511)  0.521 (0.445)  0.581
latency (ns)                                1.87           2.005 (1.998)  2.007 (1.996)  1.94
read energy (pJ/bit)                        0.280 (0.277)  0.255          0.242          0.307
model against transistors (%)               9.3 (9.3)      16.6 (9.2)     5.3 (8.8)      4.3 (5.9)
resolve time (ps)                           51.7           59.1 (57.3)    58.8 (57.2)    40.3
tap span (mV)                               108.6 (108.6)  147.5 (147.5)  99.7 (99.7)    84.5 (84.5)
DFE loop slack, old bench (ps)              -3 (-3)        6.9 (4.3)      2.8 (0.3)      -3 (-3)
largest strobe step (ps)                    1.70           1.90 (1.42)    1.76 (1.35)    1.80
strobe codes failing the settle check       0 (0)          0 (0)          2 (0)          0 (0)
trip-point spread, 3 sigma (mV), e325d71    14.32 (14.52)  14.58 (14.56)  13.95 (13.89)  14.69 (14.66)
weight from the optimum, board / pop        0 / 5 (0 / 0)  0 / 0 (4 / 0)  7 / 13 (6/13)  4 / 0 (4 / 7)
==========================================  =============  =============  =============  =============

Every row that was met at the estimated loads stayed met, except
weight_optimum_pop at tt (0 to 5 steps) and the strobe settle check at
ss_cold, where codes 20 and 24 read 0.21 and 0.23 ps apart on the falling
edge against 0.2 ps. The ss_cold strobe figures are from e325d71, because
that bench stopped on its operating point at 4d501dd.

10. Open items
==============

Every row of the specification that is not met, and every part that is
not built, stands on ``signoff/pending`` with its reason. The items are
listed below, with their figures from the clean-clone sign-off run at
20453b9 unless another run is named.

==========================  ==========================================  ====================================================
Item                        Figure and corner                           Reason
==========================  ==========================================  ====================================================
weight_optimum_board        7, 0, 5 and 0 steps at tt, ss_hot, ss_cold  The width-led figure is flat to one or two strobe
                            and ff_cold (model)                         codes over many tap codes, so the scan stops on that
                                                                        plateau. The height-led figure is not built.
weight_optimum_pop          10, 6, 0 and 0 steps (model)                As above, over tap codes 1 to 23 once h1 is
                                                                        cancelled.
weight_pop_below_board      -4, -3, 9 and 2 steps (model), tt and       Both weights land on the plateaus of the two rows
                            ss_hot miss                                 above.
logic_bench                 2 of 14 cases at tt                         board trains bit 3 to 20 against 23 (the weight
                                                                        plateau), and flat_top does not draw a flat figure
                                                                        on the cases' block parameters of 269ae78.
model_agreement             24.4% at ff_cold (schematic against model)  The tap trained to code 30, where slice B's eye is
                                                                        0.451 UI against the model's 0.561. With the tap
                                                                        held at 19 the error was 4.4% (development run on
                                                                        7c98ff5). The model has no kickback or slice B
                                                                        duty-cycle term.
duty_cycle_untrimmed        22.80 ps at 3 sigma at ff_cold, code 0      interp_buf alone gave 15.1 of 24.5 ps at ff_cold
                            (schematic)                                 (12 seeds, schematic, development run on a45e09b,
                                                                        strobe path notes, section 9.2). A bias of its own
                                                                        for the slew buffers is the next step.
trim_range                  24.74 ps at ss_cold (schematic)             Larger second-stage units lost clock edges at
                                                                        ss_hot. A stronger drive of clkd is the next step.
trim_linearity              one of 96 trim loops flagged at code 63,    With mismatch the bank's loaded edges do not reach
                            ff_cold (schematic)                         the rail within a short half period.
strobe_sources              starving devices at 10.1 /V at tt against   The slave delay's range at ss_hot sets the limit,
                            about 8 /V, 1-fin units in interp_mix       and interp_mix keeps its 1-fin units.
make_dcd                    last run on 4d18d7b, code 32 alone          Not run on this tree.
crossed_corners             offset 16.35 and 17.69 mV, loop slack       Section 9.1. Not run again on this tree.
                            -2.8 ps, ff_rc_high loop case (4d501dd)
wire_loads                  strobe settle check at ss_cold, 2 codes     Section 9.2. The other benches' runs predate this
                            (e325d71)                                   tree.
operating_point             gmin retry on three strobe release decks    Source stepping is not robust at every bias.
                            at ss_cold
model_cpu                   185 and 195 CPU s at ss_cold and ff_cold    Mostly the block characterisation.
                            against 180
offset_cpu                  1,851 CPU s at ff_cold, of which 1,627 s    Each trim loop run simulates its own sample. No cut
                            the duty-cycle part, against 12 minutes     has been tried.
lane_stopped_strobe         clk_a one edge 236 ps after rd_gate closes  rd_clk made no edge (R3 met at tt), but the clock
                            with a stopped or missing strobe, tt        tree's release latch stays set after the read, so
                            (schematic, 86e3b94)                        clk rises when the gate closes. A run of two reads
                                                                        and the other corners are not made.
flow_cpu                    195 CPU minutes for the flow bench          The detailed router starts from 6,138 violations
                            (layout, run at 36052a6) against 10         on M2 (section 11).
ci_cpu                      whole CI run over 200 CPU minutes           The flow bench and its layout fault (README).
==========================  ==========================================  ====================================================

11. Training logic layout
=========================

``dq_byte_ctrl`` goes through the kit's stock OpenROAD flow for ASAP7 by
``benches/flow.py`` with ``flow/config.mk`` and the SDC
``flow/dq_byte_ctrl.sdc`` (clk at 600 MHz, rd_clk and wr_clk at 1.2 GHz,
the three asynchronous to one another, 20 ps of uncertainty and a derate of
0.95 early and 1.05 late on cells and nets). Synthesis maps to the slow
library, and the flow repairs timing at the slow and the fast library
corner. The bench times the routed block with the parasitics extracted from
the final layout, one library corner a session. Its figures are listed
below (layout, clean-clone sign-off run at 36052a6, which gave the figures
of the development run on the RTL of commit 94899d2 again).

===================================  =============  ===========
Figure                               Value          Limit
===================================  =============  ===========
routing violations, unrouted nets    0, 0           0
worst setup slack, slow / fast (ps)  80.4 / 411.5   0 or more
worst hold slack, slow / fast (ps)   58.9 / 19.3    0 or more
standard cells (fill excluded)       24,715
cell area (um2)                      3,243
core / die area (um2)                6,764 / 7,476
===================================  =============  ===========

The routed block is drawn in ``doc/plots/flow_layout.png`` (routing metal
M2 to M7). The flow bench took 195 CPU minutes in the run at 36052a6, and
149 of the 185 minutes of the development run went to the
detailed router, which starts from 6,138 violations, most of them on M2
next to the cells' pins (notes on the flow, section 3).

12. Planted faults
==================

Four slips that a designer could make are kept as patches under
``tests/faults/`` and planted in copies of the project by signoff's fault
check. Each must turn a row that passes into one that fails. They are
listed below.

=======================  ==========================================  ==============================
Entry                    Slip                                        Row that catches it
=======================  ==========================================  ==============================
fault_circuit_model_row  tap_dac's code pins in reverse order        weight_optimum_board (model)
fault_circuit            tap_dac's bit-4 sources at half width       tap_span (resolve deck)
fault_logic              drive codes left out of the reset           logic_reset (Icarus)
fault_layout             detailed routing left off in the flow       flow_routed (flow bench)
=======================  ==========================================  ==============================

The notes on the faults give each slip and its verification run.

13. Package-on-package lane
===========================

``make pop_lane`` runs the lane on the package-on-package channel at one
corner with the codes that the training logic found on the model of that
channel, and writes ``doc/pop_lane_CORNER.rst``. At tt (schematic, commit
f70666e) it read 0 errors in 128 bits and wrote 0 errors in 32. The eye
after the DFE was 0.773 UI on slice A and 0.762 UI on slice B, against the
model's 0.771 UI (1.2%), with the logic's codes strobe 57, Vref 47 and
tap 1 (tap 12 on the board channel at tt) and dcc_code 0, untrained. The
clock spacing error was 0.63 ps and the drift 0.40 ps. Only tt was run.
