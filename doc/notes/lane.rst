==================
Lane design notes
==================

1. Lane integration
===================

The lane is the IP top ``samphire_dq`` (``spice/samphire_dq.sp``) in the
bench of ``samphire/lane.py``. The slicers take their clocks from
``clk_buf`` alone, and the deserialisers take theirs from two ``inv4``
stages of their own, so the nine flop clock pins on clk_a's side do not
unbalance clk_a against clk_b. rx_word bit 2k is slicer A's k-th oldest
decision and bit 2k+1 slicer B's, so the word is in time order.

The other seven bits of the byte load the clock tree through
``bit_clock_load``. Each is a real ``clk_buf`` and real ``inv4``
deserialiser clock buffers, with the pins that they drive lumped into
capacitors of the same charge per edge (2.4 fF a slicer clock pin and
0.37 fF a dff clock pin at tt).

The read burst ends with a postamble of six strobe periods. The clk_a edge
that samples the last bit, or the bit before it when slice B takes the
last, comes from the burst's last strobe period or the one after it. The
deserialisers capture the word that holds it on the rd_clk edge after the
falling strobe edge of up to five periods later, at the word rotation
that makes the last bit the oldest in its word. rd_gate closes one period
after the postamble, and rx_rst rises half a word later, when the bench
reads the last word with word_valid still high. The postamble was eight
periods, with rx_rst rising as rd_gate closed. The run at tt (development
run at 6959033, strobe code 220, rotation 17) was of the latest kind: bit
127 was the oldest bit of its word, which was captured 1.16 ns after bit
127's sampling edge. read_errors and read_bits stayed 0 and 128.

The read burst starts as the datasheet's read protocol states it. The
DRAM holds the static preamble (dqs_t low, dqs_c high) from the operating
point and toggles the strobe for eight periods before bit 0. rd_gate opens
two strobe periods and rx_rst falls one strobe period before the first
toggling edge reaches the AP pads. The first toggling edges reach the pads
short of the static difference, so the clock gate's first whole edge came
one strobe period after the first toggling edge at tt and ss_hot and two at
ss_cold, 8 to 12 ps later than a settled edge. The characterisation's
first-edge run takes the same start, so the word framing and the model's
frame agree. The lane ran sixteen toggling
periods before (section 4), because the strobe path had not settled after
eight. The receiver's low-frequency shelf (strobe path notes, section 3.1)
now holds clk_b within 0.88 ps of the midpoint of the clk_a edges from
bit 0 at every corner (section 5).

2. Time step and operating point
================================

The lane first ran with a 5 ps maximum step. It was checked once against 1 ps on
a 4 ns slice of the same deck at tt: clock edges moved by at most 1.86 ps
(clk_a), 1.42 ps (clk_b) and 2.06 ps (rd_clk), and the summer outputs at the
sampling edges by at most 0.82 mV, for 2.6 times less CPU. The operating
point starts from the reset state of every flip-flop, latch, slicer and
strobe receiver, held by initial conditions, and takes source stepping as
its one method. A run fails when its operating point or its transient fails,
not when ngspice warns that a fallback was needed.

At ff_cold the transient stops at a 5 ps maximum step, so the fast process
runs at 3 ps, and a run whose step collapses runs once more at 2 ps. A slice of the lane deck at ff_cold with the codes that the
logic trained there (strobe 16, Vref 47, tap 23, development run at
f4a4e8a) stopped at 5.003 ns with 'Timestep too small' and 'trouble with
node dq'. Its saved time points show 5 ps steps up to the last accepted
point, where the interpolator output iclkb rose by 0.51 V and the clock
gate's latch node fell by 0.48 V within one step, and the step after it
failed its Newton iteration at every length down to 6e-24 s. dq is only the
first node of the IP in the matrix's order, so the name does not point at
the fault. The table below lists the settings tried on the same slice, each
run from t = 0 to 5.4 ns.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Setting (5 ps unless stated)
     - Result
   * - as the lane runs (reltol 2e-3)
     - stopped at 5.003 ns
   * - reltol 1e-3
     - stopped at 2.708 ns
   * - damped trapezoid (xmu 0.4)
     - stopped at 2.702 ns
   * - 1 aF and 10 aF on every node (cshunt)
     - stopped at 4.378 ns and 4.587 ns, trouble with node vbias
   * - truncation tolerance trtol 3 (7 by default)
     - stopped at 4.068 ns
   * - truncation tolerance trtol 1
     - ran through, 188 CPU s
   * - 2 ps maximum step
     - ran through, 178 CPU s

Earlier runs at other codes had stopped at 11.0 ns with KLU, 9.4 ns with
the sparse solver and 3.5 ns with Gear, and the whole ff_cold lane had run
at 2 ps with 0 read errors in 128 bits and 0 write errors in 32
(transient 1,393 CPU s, development run at b10dd7d). Only shorter steps on
the strobe path's edges ran through, and they cost as much as a 2 ps limit
everywhere. trtol 1 at every corner took 42% more CPU
on a 6 ns slice at tt (153 s against 108 s), so it was not taken. The
strobe path's edges at ff_cold are those of the kit's fast logic, which is
no fault of the circuit, so the fast process kept a 2 ps step and the
other corners 5 ps.

The whole ff_cold lane was then run at 4 ps and 3 ps on the codes of the
clean-clone sign-off run at de31b97 (strobe 14, Vref 47, tap 19, slave
bias 0.2962 V). 4 ps stopped at 15.17 ns with 'Timestep too small'. 3 ps
ran through in 9,570 time points against 13,524 at 2 ps, and the table
below compares it with the sign-off run at 2 ps.

==========================  ==========  ==========
Figure                      2 ps        3 ps
==========================  ==========  ==========
read_errors / read_bits     0 / 128     0 / 128
write_errors / write_bits   0 / 32      0 / 32
eye_width_ui                0.5519      0.5478
eye_centre_a_ps             10.19       9.57
eye_centre_b_ps             9.89        9.29
clock_spacing_error_ps      6.60        6.13
clock_drift_ps              2.58        2.78
latency_ns                  1.938       1.939
energy_pj_bit               0.3045      0.3046
write_eye_width_ui          0.5730      0.5743
==========================  ==========  ==========

Every figure moved by less than the 5 ps step moves the typical corner
against 1 ps (section 2, first paragraph), so the fast process runs at
3 ps. A different code can still meet an edge that collapses the step, as
4 ps did, so such a run is repeated at 2 ps, and the lane prints the step
that it ran at (``tran_step_ps``).

On the merged strobe-timing tree (bcca9cb, schematic) the lane at tt read
a clock drift of 1.06 ps at the 5 ps step against the 1 ps limit. clk_a's
edges fell smoothly by about 0.4 ps over the first 8 ns of the burst and
then scattered by about 0.5 ps from one edge to the next once the write
clock started. The same deck at 3 ps gave the figures below, so every
corner now runs at 3 ps. It cost 58 CPU s more at tt.

==========================  ==========  ==========
Figure (tt, bcca9cb)        5 ps        3 ps
==========================  ==========  ==========
read_errors / read_bits     0 / 128     0 / 128
write_errors / write_bits   0 / 32      0 / 32
eye_width_ui                0.5119      0.5097
clock_spacing_error_ps      1.34        0.68
clock_drift_ps              1.06        0.55
centre_offset_ps            4.92        3.25
tran_cpu_s / cpu_s          444 / 617   486 / 675
==========================  ==========  ==========

After the slave-bias search was made exact, the slave bias at ss_cold moved
from 0.3505 V to 0.3514 V, and source stepping then failed on both the lane
deck and the strobe characterisation's deck (with KLU; the sparse solver
and dynamic gmin stepping converged). The dividers (dffr) had been left out
of the stated reset state, because rx_rst and tx_rst hold them. With their
reset state stated too, source stepping converged on both decks at all four
corners at the characterised biases. It still failed on the lane deck at
ss_cold with the bias set 3 mV lower (0.348 V), with singular-matrix
warnings at internal drain nodes of a divider, a serialiser flip-flop and
dqs_rx, so the operating point is not yet robust to the bias. This is listed
(operating_point). The relative tolerance is 2e-3. On a 6 ns
slice at tt it took 10% less CPU than 1e-3 and stayed as close to a 1 ps
run (clock edges within 0.65 ps and summer outputs at the sampling edges
within 0.96 mV, against 1.22 ps and 1.36 mV at 1e-3).

3. Clock and eye figures
========================

The lane prints the spacing of its two sampling clocks and the drift of
clk_a, both at the slicers' clock pins (xip.clk_a and xip.clk_b) over the
edges that sample bits 0 to 127. The figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - clock_spacing_error_ps
     - largest departure of a clk_b edge from the midpoint of the clk_a
       edges either side of it, as a magnitude (clock_spacing_signed_ps
       keeps the sign, positive when clk_b is late)
   * - clock_drift_ps
     - clk_a's phase against the bit boundaries at the pad, largest less
       smallest
   * - centre_offset_ps
     - the worse slice's distance from the centre of its eye to the trained
       sampling instant (centre_offset_a_ps and centre_offset_b_ps are
       signed, positive when the eye is later)
   * - write_margin_one_mv, write_margin_zero_mv
     - the write eye's lowest 1 above VDDQ/4 and highest 0 below it at the
       DRAM pad, of which write_eye_margin_mv is the smaller

The bit boundaries at the pad are the DRAM's bit grid delayed by the mean
offset of every Vref crossing of the pad over the burst, rising and falling
alike, because the channel's baseline wander moves the two kinds of
crossing opposite ways. Single crossings are not used, because the
channel's ISI spreads them over 32 ps at tt (pad_boundary_spread_ps). The
summer outputs are not used either, because their tap current switches on
the other slice's clock edge, so their crossings move with the clocks being
measured.

The figures at tt from the development run at 6959033 (strobe code 220,
Vref 44, tap 17, schematic) are listed below, with the run at f4a4e8a
before the change.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Before
     - After
     - Limit
   * - clock_spacing_error_ps (clk_b early at bit 0)
     -
     - 1.38
     - 3
   * - clock_drift_ps
     -
     - 1.27
     - 1
   * - centre_offset_ps
     - 8.35 (mean of the slices)
     - 9.58 (slice B), 8.30 as the mean
     -
   * - write_margin_one_mv / write_margin_zero_mv
     - 26.0 (the smaller)
     - 25.9 / 55.3
     -

clk_b starts 1.38 ps early of the midpoint at bit 0 and settles to within
0.1 ps halfway through the burst. clk_a's phase falls smoothly by 0.72 ps
over the first 50 edges, the settling of the strobe path after the toggling
preamble (design review, finding C7) seen at tt. The write clock starts at
15.25 ns, 2.5 ns before the last read bit reaches the slicers, and from
then on the clock edges scatter by up to 0.55 ps, which sets the rest of
clock_drift_ps. The scatter comes from where the 5 ps steps fall on the
clock edges: the runs before and after the postamble change, whose decks
differ only in events after 15.2 ns, agree on every clock edge to 0.01 ps
until the write clock starts and differ by up to 0.62 ps after it, while
their dq agree within 0.1 mV until 17.2 ns. A 5 ps step moved clock edges
by up to 1.86 ps against 1 ps (section 2), so the 1 ps drift row is finer
than this deck resolves.

The write eye at the DRAM pad is one-sided: its 1s clear VDDQ/4 by half as
much as its 0s, so write_eye_margin_mv is the 1 side's.

4. Failures met
===============

The table below lists what failed during integration, with its cause and
fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first lane deck ran at about 0.2 ns of simulated time a minute,
       which made a 23 ns lane take well over an hour.
     - 3126 BSIM-CMG devices at about 9 us each a Newton iteration. The
       write path held 31 predrivers and 31 driver legs, each strobe pad had
       its own 31 legs, and each of the seven dummy bits held two real
       StrongARMs.
     - Each driver segment and its predriver became one instance of a cell
       scaled by its ``legs`` parameter (2052 devices), the dummy bits keep
       their clock buffers and lump the pins they drive, the maximum time
       step went from 0.5 to 1 ps, and wck is held low through the read
       burst.
   * - The first probe run found no strobe edges to measure, and its rd_gate
       opened on a parked strobe.
     - The probe's event times were set in DRAM time, ignoring the board
       channel's 0.91 ns flight.
     - Every event at the AP side (rd_gate, rx_rst, code steps) adds the
       channel's flight time from ``samphire.channel.delay``.
   * - The pad pulse read 0.05 mV of main cursor.
     - The same missing flight time put the search window before the pulse.
     - The window starts one UI before the pulse's arrival at the AP pad.
   * - With the thresholds of the read eye taken from a DC sweep as the
       summer outputs at pad inputs of Vref +-25 mV, the lane's eye at tt
       read 0.20 UI at tap code 12, and the model's eye did not change
       with the tap code.
     - Those outputs carry the tap current of their state, so a bit clears
       its threshold exactly when its pad voltage clears Vref +-25 mV, and
       a settled tap cancels out of the eye.
     - The thresholds sit 25 mV at the pad either side of each state's own
       trip point, in the lane and in the model alike, so the eye is the
       one after the DFE.
   * - At ss_hot the lane with the trained codes missed bits 1 and 3, and
       slice B's eye was closed, with its centre 23 ps after its clock
       edge against 4 ps for slice A.
     - With the strobe toggling from the operating point only eight
       periods before bit 0, the strobe path had not settled when the
       burst began. The channel's slow tail shifts the pad difference for
       several periods after the static preamble.
     - The DRAM toggles the strobe for eight periods more, with rd_gate
       open from the first of them and rx_rst released, as before, eight
       periods before bit 0, so the word framing and the model's frame are
       unchanged.
   * - The lane's transient cost about 13.5 CPU minutes at tt with a 5 ps
       maximum step, and the whole lane bench about 21.
     - Most steps are set by ngspice's accuracy control, not by the step
       limit, and the bench also characterises the blocks and trains its
       byte before the lane runs.
     - KLU took 19% off a 4 ns slice at tt with the same waveforms (clock
       edges within 0.001 ps), and the lane bench trains only its own
       byte. The lane still misses its 15-minute budget (listed).
   * - With the characterisation's strobe runs on the cut clock tree, every
       clock edge came 0.11 ps later, the duty-cycle error fell by
       0.07 ps, and the logic trained the lane at tt to strobe code 221
       instead of 220.
     - The divider flops' clock pins had loaded the divider's clock
       inverter, which hangs on gclk, so without them gclk's edges came
       earlier.
     - The two pins are lumped on dclk at their charge per edge at tt
       (1.01 fF), and the edges then matched the whole tree's within
       0.01 ps (characterisation notes, section 2.6).
   * - The lane at ff_cold stopped at a 5 ps maximum step with trouble
       named at dq.
     - A step spanned the strobe path's fastest edges, and the step after
       failed its Newton iteration at every length. dq is the first node
       of the IP in the matrix's order.
     - The fast process runs at a 3 ps step, which held every lane figure
       within 0.6 ps of a 2 ps run, and a run whose step collapses is
       repeated at 2 ps (section 2).
   * - The lane ran sixteen toggling periods before bit 0 while the
       datasheet states eight (design review, finding C8).
     - The strobe path needed the eight periods more to settle from the
       channel's slow tail (the row above).
     - The receiver equalises the tail with a low-frequency shelf, and the
       lane and the characterisation's first-edge run start as the
       datasheet states.

5. Read start on the stated protocol
====================================

The lane bench was run once at each corner on the tree of 03afab8
(schematic), with the codes that the logic trained on the model at that
corner. The table below compares it with the sign-off run at 8ee03ba, which
ran sixteen toggling periods with the receiver before its shelf.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure (8ee03ba / 03afab8)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - read_errors, of 128 bits
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - clock_spacing_error_ps (limit 3)
     - 0.55 / 0.60
     - 13.06 / 0.88
     - 8.71 / 0.78
     - 6.13 / 0.85
   * - clock_spacing_first_ps, clock_spacing_last_ps
     - \- / 0.54, 0.49
     - \- / 0.82, -0.08
     - \- / 0.26, 0.44
     - \- / -0.84, -0.16
   * - clock_drift_ps (limit 1)
     - 0.94 / 1.04
     - 4.76 / 0.95
     - 4.41 / 1.02
     - 2.78 / 0.71
   * - eye_width_ui, worse slice
     - 0.512 / 0.468
     - 0.517 / 0.441
     - 0.483 / 0.490
     - 0.548 / 0.586
   * - the model's eye at the same codes (UI)
     - 0.555 / 0.512
     - 0.558 / 0.483
     - 0.523 / 0.523
     - 0.575 / 0.606
   * - model_eye_error_pct
     - 8.5 / 9.5
     - 8.0 / 9.4
     - 8.4 / 6.6
     - 4.9 / 3.4
   * - centre_offset_ps, worse slice
     - 7.6 / 12.5
     - 14.4 / 13.0
     - 8.4 / 11.4
     - 1.5 / 1.5
   * - energy_pj_bit
     - 0.277 / 0.277
     - 0.252 / 0.252
     - 0.239 / 0.239
     - 0.305 / 0.304
   * - latency_ns
     - 1.97 / 1.45
     - 2.00 / 1.70
     - 1.89 / 2.00
     - 1.94 / 1.52
   * - trained codes, Vref / tap / strobe
     - 44 / 16 / 219, 43 / 19 / 96
     - 43 / 12 / 151, 41 / 11 / 44
     - 42 / 16 / 62, 42 / 17 / 181
     - 47 / 19 / 14, 48 / 20 / 19
   * - CPU time of the bench (s)
     - 639 / 528
     - 573 / 527
     - 683 / 577
     - 835 / 710

Every read was free of errors and the word framing matched the alignment
search at every corner. The clocks' spacing holds 3 ps from bit 0 at every
corner, with at most 0.88 ps. The drift misses 1 ps at tt (1.04 ps) and at
ss_cold (1.02 ps), where clk_a's phase moves by 0.6 and 0.8 ps from bit 0 to
the end and the 5 ps steps scatter the later edges (section 3). The eye
after the DFE narrowed at tt and ss_hot. The model's own eye at the trained
codes narrowed with it (0.555 to 0.512 UI and 0.558 to 0.483 UI), so the
logic trained a different point on the characterised blocks, and the
trained instant now lies 10 to 13 ps after the eye's centre at tt, ss_hot
and ss_cold. The cause of that move has not been isolated. The latency
moves with the word boundary that the shorter preamble gives bit 0. The
lane costs 46 to 125 CPU seconds less a corner, because the burst starts
eight periods earlier.

6. Write burst lost on the merged tree
======================================

With the duty-cycle trim, the starved stages and the equalised receiver
merged (tree bb52bdc, schematic), the lane at tt, ss_hot and ss_cold stopped
after its transient, because no write bit reached the AP pad after the
termination turned off at 17.5 ns. The pull-up segments' gates were at
0.70 V and VDDQ at 0.50 V, yet the leg nodes and ``dq`` stayed near 0.01 V,
and the VDDQ source carried 0.5 nA through the whole run.

The cause was ngspice-45's reading of a long subcircuit call. From the
100th node on, a node that bears the name of a parameter is taken for the
parameter. The trim's twelve lines moved the IP's VDDQ pin from the 94th to
the 106th port, and the lane deck called its rail ``vddq``, which is also
the corner header's parameter, so the expanded netlist gave the drivers'
and terminations' drains a node named ``{vddq}`` with nothing on it. The
run printed no warning. A deck of two resistors shows the same cut with the
node at position 100 and none at position 99.

The lane deck now names its rail ``vddq_rail``, and the runner refuses any
deck, or any file that it includes, with a subcircuit call that carries a
parameter's name past its 99th node (``spice.check_calls``, with tests that
run ngspice on both names).

7. Package-on-package lane
==========================

``make pop_lane`` runs the lane bench with ``--channel pop``, which places
the package-on-package channel on dq, dqs_t and dqs_c. The blocks are
characterised on both channels, because the board channel still times the
strobe run, and the logic trains the lane's byte in Icarus on the
package-on-package model. The model eye that is compared with the lane
comes from the same model. The board lane is the default, and its deck is
the same as before the channel choice.

The package-on-package channel has 166.2 ps of flight against the board's
913.3 ps. With the board's DRAM start, rd_gate would open 201 ps before
t = 0, so the DRAM's whole burst starts 747.1 ps later on this channel
(first strobe edge at 797.1 ps). The first toggling edge then reaches the
AP pads when the board's does, and every event at the AP keeps the board
lane's time.

The run at tt on commit f70666e (schematic) read 0 errors in 128 bits and
wrote 0 errors in 32, with the model's eye within 1.2% of the lane's. The
logic trained tap code 1 here, where the board lane at tt took code 12 in
the sign-off run at 20453b9. Its figures are in ``doc/pop_lane_tt.rst``,
which the target writes. No other corner has been run on this channel.

8. Stopped and missing strobe
=============================

``make stopped_strobe`` runs the lane bench with ``--strobe stopped
missing`` and writes ``doc/lane_strobe_CORNER.rst``. Each case is the lane
deck of section 1 with the DRAM's strobe stopped (held in the static
preamble, dqs_t low and dqs_c high, for the whole run) or missing (the
DRAM's strobe drivers left out, so that the AP's ODT terminates both pads
to 0 V through the channel). rd_gate and rx_rst keep the read's timing
about a burst of 16 bits, so the gate stays open for 5.2 ns against the
16.9 ns of the 128-bit read. The DRAM holds dq low, wck stays low, and
odt_en stays high because no write follows. Each run ends one word after
rx_rst rises, at 7.0 ns. The strobe, Vref and tap codes are those that
the board lane printed at the same corner in the clean-clone sign-off run
at 20453b9, and the slave bias and the ODT code are found again at the
corner. Every crossing of VDD/2 on rd_clk, clk_a and clk_b counts, and the
strobe path's phases (p0, p180), the clock tree's input (iclk, iclkb), its
outputs (clk, clkb) and its release latches (enable, enableb) are saved
beside them.

The run at tt on commit 86e3b94 (schematic, codes 63 / 44 / 12) is
summarised below. Both operating points converged by source stepping and
both transients reached 7.005 ns.

==============================  ====================  ====================
Figure                          Stopped               Missing
==============================  ====================  ====================
rd_clk edges                    0                     0
clk_a edges                     1, rising at 5.992    1, rising at 5.992
                                ns                    ns
clk_b edges                     0                     0
CPU time of the transient (s)   132                   147
==============================  ====================  ====================

rd_clk made no edge in either case, as design review R3 asks. clk_a made
one rising edge 236 ps after rd_gate closed, which misses the read
protocol's statement that a parked or missing strobe makes no edge. The
two cases differ only while the gate is open, because dqs_rx resolves two
pads at 0 V as the static preamble (p180 high). The saved nodes give the
sequence below.

==========================  ===================================================
Time (ns)                   Event
==========================  ===================================================
0                           rd_gate low and rx_rst high. p0 and p180 are
                            parked low, the interpolator's outputs iclk and
                            iclkb sit high, enable is low, and clk and clkb
                            are low.
0.547                       rd_gate rises.
0.755                       rx_rst falls.
0.912, 1.031                p180 rises (stopped, missing).
1.058, 1.178                iclk falls, and the release latch, transparent
                            while iclk is low, sets enable 35 ps later.
5.756                       rd_gate falls and p180 parks low 20 ps later.
5.925                       iclk returns to its parked level, high.
5.983                       clk rises, because enable is still set, and clk_a
                            follows 9 ps later.
6.172                       rx_rst rises. enable stays set, because the latch
                            is closed while iclk is high.
==========================  ===================================================

Until the first read, clk and clkb are both low and clk_buf's
cross-coupled outputs both sit at 49 mV against their drivers. After the
read the clock tree is left with clk high and enable set. A later read
would bring clk low as soon as its static preamble pulls iclk low, which
in this timing comes 0.30 ns after rx_rst falls, so the dividers may count
an extra falling gclk edge before the first toggling edge. That case
needs two reads in one run and has not been simulated.
