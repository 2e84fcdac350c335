=========================================
Training logic through the OpenROAD flow
=========================================

1. Flow
=======

``dq_byte_ctrl`` goes through the kit's stock OpenROAD flow (``$FLOW_HOME``)
for ASAP7 with ``flow/config.mk``, from the RTL in ``rtl/`` read by Yosys'
slang front end. ``benches/flow.py`` runs the flow's Makefile, then times
the routed block in OpenROAD sessions of its own (``flow/slack.tcl``), one
library corner a session, with the parasitics that the flow extracted from
the final layout. It counts the signal nets of the final block that have no
routed wire (``flow/unrouted.tcl``) and adds them to the detailed router's
last violation count. Under ``signoff run`` the bench works in its own run
folder, and ``make flow`` runs it in ``build/flow`` and draws the routed
block into ``doc/plots/flow_layout.png``.

Synthesis maps to the slow library (CORNER = WC). The flow repairs timing
at the slow and the fast library corner (CORNERS = slow fast, from the
platform's WC and BC NLDM lists) with 20 ps of setup and hold margin. The
placement density is 0.60 at 45% core utilisation, and routing uses M2 to
M7. The drop analysis is not run, because M8 and M9 carry no resistance in
the kit.

The SDC (``flow/dq_byte_ctrl.sdc``) is in ps and fF. Its clocks are listed
below. The three clocks share no source, so they are declared asynchronous:
read words cross through a Gray-pointer FIFO, write words through another,
and rx_rst resets the rd_clk side only while rd_gate holds the strobe, when
rd_clk has no edge.

======  ===========  ============  ====================================================
Clock   Frequency    Period (ps)   Ports timed against it
======  ===========  ============  ====================================================
clk     600 MHz      1666.667      register port, codes, lines, status and rd_data
rd_clk  1.2 GHz      833.333       rx_word, word_valid
wr_clk  1.2 GHz      833.333       tx_word
======  ===========  ============  ====================================================

Every port has 20% of its clock's period outside the block, inputs are
driven by a BUFx2 and outputs load 2 fF. rst_n is a false path, because it
is synchronised to each clock before use. Every clock carries 20 ps of
uncertainty, and a derate of 0.95 early and 1.05 late applies to cells and
nets.

2. Failures met
===============

The table below lists what failed while the flow was brought up, with its
cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - After clock-tree synthesis the flow's repair stalled at a worst setup
       slack of -105 ps (-138 ps with its 20 ps margin) at the slow library,
       on train.state, and did not close it.
     - The step time-out was compared combinationally: the 8:1 select of
       the step's start count, a 24-bit subtract and a 14-bit compare fed
       the next-state logic of the sequencer, about 1.6 ns at the slow
       library before the clock tree.
     - The compare is registered together with the step that it was made
       for, and a result counts only while the step is unchanged, so a
       time-out comes one clk later and never in the next step.
   * - The checkers' error counts followed at 104 to 243 ps of slack before
       the clock tree, which the tree's skew and derate consumed.
     - The aligner, the PRBS7 generator, the mask and a 16-bit population
       count with its 8-bit add ran in one clk.
     - Each checker holds the miscompared bits of a word and counts them
       one clk later. The count is read only after the gate's guard time
       that follows the last word.
   * - After global routing the weight figure's accumulators (now_sum)
       missed by about 26 ps at the slow library.
     - The slot select of the edge registers, the width subtract, the
       compare with the smallest width and the add ran in one clk.
     - Each bit's width is held in a register a clk before the figure reads
       it, and the sequencer waits one clk (S3_WIDTH) before the figure.

   * - In the clean-clone sign-off run at 36052a6 the offset bench at
       ff_cold had not finished after its 40 minutes and gave no value.
     - The flow's router ran eight threads beside the corner benches, and a
       release run at lower priority shared the machine, so the bench's two
       simulators got less than a core each.
     - The offset bench's time-out is 60 minutes. The figures do not
       depend on it.

The logic bench gave the same pass and fail of every case after each
change, with the same checks and 15 to 90 more clk a case.

3. Routing and cost
===================

The detailed router leaves 6,138 violations after its first pass, most of
them end-of-line keep-out and spacing on M2 next to the cells' M1 pins, and
then repairs them over further passes. A trial at 30% core utilisation and
a placement density of 0.45 showed the same count part way through the first
pass (2,365 against 2,296 at 60% of it), so the count does not come from the
density. The flow runs the router's pin access twice, once before global
routing and once in the detailed router, even with the repair after global
routing turned off (SKIP_INCREMENTAL_REPAIR), because the detailed router
recomputes it. Timing-driven placement was turned off in one trial and left
the flow's repair after the clock tree at -330 ps, so it stays on.

The flow's cost on this machine is listed below by stage, from the flow's
own logs of the development run of the flow bench (RTL of commit 94899d2,
eight threads for the detailed router and two for the stages before it).

=========================================  ===========
Stage                                      CPU (s)
=========================================  ===========
synthesis                                  104
floorplan                                  117
placement                                  454
clock tree                                 190
global route (with its pin access)         1,174
detailed route (pin access 882, passes)    8,919
fill and final report                      129
timing sessions and net count              39
whole flow bench                           about 11,130
=========================================  ===========

The detailed router's passes left 6,138, 745, 464, 8 and 0 violations, and
cost 2,733, 2,901, 1,654 and 617 CPU s for the first four. The next step is
to keep more of M2's capacity from the global router
(``set_global_routing_layer_adjustment`` through FASTROUTE_TCL, which the
floorplan stage reads), so that the router's first pass starts from fewer
M2 violations. It has not been run.

4. Figures
==========

The bench's figures from the development run above are listed below
(layout, with the parasitics that the flow extracted).

===================================  =============  ===========
Figure                               Value          Limit
===================================  =============  ===========
route_violations, unrouted_nets      0, 0           0
setup_slack_slow_ps / _fast_ps       80.4 / 411.5   0 or more
hold_slack_slow_ps / _fast_ps        58.9 / 19.3    0 or more
cells (fill excluded)                24,715
cell_area_um2                        3,243
core_area_um2 / die_area_um2         6,764 / 7,476
===================================  =============  ===========

The worst setup path at the slow library runs from the sequencer's step
register to the registered time-out compare. The 24,715 cells hold 3,294
flip-flops, 2,144 tie cells and 1,219 repair buffers.

5. Layout fault
===============

The layout fault (``tests/faults/detailed_route_skipped.patch``) leaves
SKIP_DETAILED_ROUTE set in the flow's configuration, as after placement
trials. The stock flow then ends without an error, with the signal nets on
their global routes only and no extracted parasitics. The bench counts
every signal net without a routed wire, so route_violations read 24,085
(all of them) in a copy of commit 94899d2's tree with the patch applied
(three threads, 2,124 CPU s), and no slack is printed. The fault costs the
flow up to its global route, with no detailed router.
