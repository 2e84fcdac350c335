=======================
Training design notes
=======================

1. Logic and model
==================

The training logic ``dq_byte_ctrl`` is the product, and the link model
stands in for the byte's receivers around it. The logic runs in Icarus under
cocotb, whose side plays the PHY and the bench DRAM: each time the logic
opens rd_gate it asks the model for every bit's decisions at the codes that
the logic drives, and replays them as rx_word on rd_clk. The model bench and
the lane bench characterise the blocks at their corner first, so the model
and the logic see that corner's receiver.

2. Failures met
===============

The table below lists what failed while the model and the logic were built,
with its cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The model's brute-force weight and the logic's trained weight
       differed by up to 4 codes on both channels at tt.
     - The model's burst check accepted the pattern anywhere in a bit's
       decisions, while the logic's checker syncs on its first 1 within
       32 bits and seeds itself from there.
     - The model's check now follows the logic's rule. The weights did not
       move: the figure is flat to within one strobe code over tap codes 14
       to 22 on the board channel and 1 to 13 on the package-on-package
       channel, so its best code is set by one-code quantisation (listed).
   * - The logic's step-1 window included passing codes 1 UI away from the
       eye.
     - Walking out from the centre did not stop at the first failing code
       of each bit.
     - The walk stops at the first code where each bit has failed.
   * - At ss_hot every bit was flagged in step 1.
     - dqs_rx ignored the first 12 strobe periods after the static preamble
       at ss_hot (strobe path note 7.8), so the model's clock started in
       the middle of the burst.
     - dqs_rx's latch drivers were doubled.
   * - Training a byte takes about 2,500 checks and 110 us against the
       plan's 430 checks and 12 us.
     - The strobe code is shared by the byte, so every weight and Vref
       level walks each edge across the spread of the bits' edges, about
       20 codes, and Vref is the inner loop of the weight scan.
     - None yet. training_time is a stretch row and is printed.
   * - In the first whole CI run the block characterisation stopped at
       ff_cold with 'timestep too small' at the slave delay's bias node,
       3.24 ns into the settled strobe run.
     - The settled strobe run used a 5 ps maximum step. The same deck also
       stopped with the sparse solver in place of KLU, with Gear
       integration, and with 1 pF on the bias node.
     - The strobe runs use a 2 ps maximum step, with which the same deck
       ran to its end at ff_cold; 2 ps had been within 0.3 ps of 1 ps at tt.
