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
capacitors of the same charge per edge (0.8 fF a slicer clock pin and
0.37 fF a dff clock pin at tt).

2. Time step and operating point
================================

The lane runs with a 5 ps maximum step. It was checked once against 1 ps on
a 4 ns slice of the same deck at tt: clock edges moved by at most 1.86 ps
(clk_a), 1.42 ps (clk_b) and 2.06 ps (rd_clk), and the summer outputs at the
sampling edges by at most 0.82 mV, for 2.6 times less CPU. The operating
point starts from the reset state of every flip-flop, latch, slicer and
strobe receiver, held by initial conditions, and takes source stepping as
its one method. A run fails when its operating point or its transient fails,
not when ngspice warns that a fallback was needed.

At ff_cold the transient stopped in mid-burst at a 5 ps maximum step, with
the step cut to nothing at dq (at 11.0 ns with KLU, 9.4 ns with the sparse
solver, 3.5 ns with Gear, and at 11.0 ns again with 40 Newton iterations a
point, so the Newton limit was not the cause, nor were the channel's via
stubs, whose removal stopped it at 4.6 ns). A 2 ps maximum step ran through
the same span, as it had in the strobe characterisation at that corner, and
the whole ff_cold lane then ran with 0 read errors in 128 bits and 0 write
errors in 32 (transient 1,393 CPU seconds, development run at b10dd7d), so
the fast process runs at 2 ps.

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

3. Failures met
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
