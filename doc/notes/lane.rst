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

2. Failures met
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
