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
     - Attempt 1: the model's check now follows the logic's rule. The
       weights did not move. Attempt 2 (section 3) found the cause on the
       model bench's side.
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

3. Weight against the brute-force optimum
=========================================

The rows weight_optimum_board and weight_optimum_pop compare each bit's
trained weight with the model's brute force at the logic's step-1 strobe
centre and step-2 Vref.

3.1 Attempt 2
-------------

The logic's three widths were recorded at every weight, Vref level and bit
from inside the simulation, on the tt parameter files of the logic bench and
the model bench's two bytes per channel. At every code that the logic
scanned, all 32 bits' widths equalled the model's ``weight_widths`` at the
same strobe and Vref codes, so the edge tracking, the Vref levels, the width
count and the scan rule match architecture section 5 as the model computes
it. The departure was in the model bench. The logic's runs build each byte's
model with neighbour seed index + 1, and the bench built its brute-force
model with seed index, so the brute force judged the trained weights against
other crosstalk patterns on the neighbours.

The training runner now returns the neighbour seed of each byte, and the
model bench builds the brute-force model from it. The weights that the logic
trains did not change. The figures at tt before and after the change, from
the same training run, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Before
     - After
   * - weight_error_board_steps
     - 4
     - 0
   * - weight_error_pop_steps
     - 9
     - 8

After the change, the logic's weight equals the brute force on 30 of the 32
bits, and on every bit it equals the weight that the model's own scan rule
gives. The two bits left (package-on-package byte 1, bits 0 and 3) stop at
the rule's three weights in a row below the best, on a figure whose
smallest width moves by at most two strobe codes (about 0.8 ps each) from
tap code 3 to 21. Their
figures (smallest width, sum of the three, in strobe codes) are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 16 20 24 20 20

   * - Bit
     - Scan stops at
     - Trained weight and figure
     - Brute force and figure
     - Figures 3 to 21
   * - 0
     - 8
     - 5, (102, 319)
     - 13, (103, 321)
     - 101 to 103, 316 to 321
   * - 3
     - 7
     - 4, (104, 323)
     - 10, (104, 324)
     - 103 to 104, 320 to 324

The brute force sees all 32 codes, so a single code one strobe code wider
anywhere on the plateau sets its optimum. With the architecture's figure,
tie-break and stop rule, a one-step match on such a plateau is out of reach,
and weight_optimum_pop fails at tt for that reason.

After step 1 was changed to keep the longest refined window (section 4.2)
and the characterisation's slave bias was made exact, the model bench at
4e0c39c gave board errors of 0 at tt and 7 at ss_cold (byte 0 bits 0, 1
and 7 stop at 14, 12 and 10 against 19, 19 and 14), package-on-package
errors of 8 at tt and 0 at ss_cold, and a smallest board-less-pop gap of 0
at tt (bit 4 of byte 1 trains to 17 on both channels), so
weight_pop_below_board joins the two weight rows on the pending list. All
three come from the same plateau and stop rule.

4. Window across the strobe code wrap
=====================================

4.1 Attempt 2
-------------

The logic bench's wrap case shifts the strobe table so that the byte's
window sits across code 0, with its centre placed at code 2. On the tt
parameter files the two composite windows 1 UI apart are 52 codes (233 to
28, across the wrap) and 46 codes (109 to 154) long, but both hold six
points of the 8-code coarse sweep. The logic kept the longest coarse run
with the lowest start on a tie, as the bench's reference did, so both took
the window at 109 to 154, and the case missed on its own check that the
window crosses the wrap. The logic followed that rule, and the rule did not
pick the longest window when coarse runs tie.

The wrap case was kept as it was, and a second case, wrap_longest, was
added beside it. Its strobe table is stretched around code 2 by 4/3 and
compressed by 2/3 over the other window, so the window across the wrap (217
to 44, 84 codes) is longer than the other (112 to 149, 38 codes) by more
than a coarse step at any phase of the sweep. The bench also checks that the
reference's window holds the code where the case placed its window, for both
wrap cases and the unequal case. With the coarse tie-break, the logic passed
wrap_longest and missed wrap.

4.2 Attempt 3
-------------

A window that holds n points of the coarse sweep is 8n - 7 to 8n + 7 codes
long, so only a run within one point of the longest coarse run can hold the
longest window. Step 1 now keeps the final coarse sweep as a 32-bit map and
scans it once, starting after a failing point so that a run across the wrap
ends inside the scan. Each run within one point of the longest has its edges
found by the binary search that step 1 already used, and the longest of
these windows is kept, with the lower start code on an exact tie. Its centre
is taken modulo 256 as before. Two candidate windows take step 1 from 949 to
1,131 clk on the first pair of the Icarus test below, inside its default
time-out of 32 x 1024 clk. A window narrower than the coarse step can hold
no coarse point and is still not seen.

The bench's reference of step 1 now takes the longest circular run of the
composite passes over all 256 codes, with the lowest start on a tie, in
place of a model of the coarse tie-break.

The results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Run
     - Result
   * - Icarus test with windows given directly: a pair with six coarse
       points in each window, a pair whose shorter window holds one point
       more, an exact tie, and unequal windows in both orders
     - Step-1 centre on the longest window (the lower start on the tie) in
       all five. The logic before the change took the shorter window in
       the first two.
   * - Logic bench, 14 cases
     - Every case passes. The wrap case's step-1 centre is code 2, the
       centre of the window 233 to 28. failures = 0, cal_fail_flagged = 1,
       reset_unknowns = 0, cpu_s = 129.2.
   * - Model bench at tt
     - Board codes unchanged. Package-on-package step 1 takes the other
       window, as described below.
   * - Verilator lint and Yosys (read_slang)
     - Lint clean, no latch, 16,416 generic cells against 15,886 before.

The model bench was run at tt with the logic before and after the change, on
the same block figures. The board bytes trained to the same codes. Step 1
took 182 clk more in the two board bytes of the typical spread, where a
second run was refined, and 33 clk more in the closed-bit byte, where only
one run was. On the package-on-package channel each byte's two windows hold
12 coarse points, and the window across the wrap is 2 codes longer: 172 to
15 (100 codes) against 46 to 143 (98 codes) in byte 0, and 171 to 11 (97
codes) against 44 to 138 (95 codes) in byte 1. Step 1 now takes the window
across the wrap, 1 UI from the one it took before, so the slicers swap bits
and the trained weights of that channel change. The figures are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Before
     - After
   * - weight_error_board_steps
     - 0
     - 0
   * - weight_error_pop_steps
     - 8
     - 9
   * - weight_gap_steps
     - 4
     - 2
   * - bits_trained
     - 16
     - 16
   * - closed_bit_flagged
     - 1
     - 1
   * - margin_1e12_ui
     - 0.605
     - 0.605
   * - train_time_us
     - 115.76
     - 116.06

5. Cases on regenerated parameters
==================================

The tt block parameters of the logic bench (``tests/cases/params_tt_*.json``)
were regenerated from the characterisation after its slave-bias search
changed, which moved the strobe delays by up to 0.3 ps. On them two of the
14 cases miss. In the board case, bit 3 of byte 0 trains to weight 20
against the reference's 23, the plateau of section 3. In the flat_top case,
bit 5's figure is no longer flat over codes 9 to 15, so the case no longer
draws what it names. Both misses stay in the bench and on the pending list.
