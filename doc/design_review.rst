=========================
samphire-dq design review
=========================

1. Findings
===========

The findings below were raised against the plan before design work, each
with a failing case worked from the specification and the plan. A second
reading of the plan and the specification added the cases S1 to S5. Each
finding is listed with its severity, the fix taken into the design and the
test or run that covers it. A finding whose test belongs to a part that is
not built yet is marked *later*, and the part stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A tap current that only adds to the summer loads lifts the output
       common mode from 0.2 V at code 0 to over 0.3 V at high codes (ss,
       R +20%), which starves the PMOS StrongARM. A full-scale tap near the
       tail current cannot be nulled above about code 28.
     - breaks resolve and tap span
     - Constant-sum tap DAC with a dummy section on the inverted code, full
       scale at most half the tail, PMOS tap sources.
     - resolve bench at codes 0, 16 and 31 at every corner, printing gain
       and slicer-input common mode; tap_span_mv.
   * - R2
     - A 127-bit burst is 15 words and 7 bits, and the last word needs a
       sampling and a retiming edge after the last bit, so only 120 bits
       reach rx_word.
     - breaks prbs_read_bits
     - Read burst of 128 UI (127 PRBS7 bits and a fill bit), 8 strobe cycles
       of postamble, FIFO written only on word_valid.
     - lane read_bits counted from rx_word at every corner. The logic
       bench's short-postamble case is *later*.
   * - R3
     - A parked or missing strobe leaves dqs_rx at its trip point and the
       clock tree's input at VDD/2, so the dividers take false edges.
     - blocks the lane
     - rd_gate parks dqs_rx low, rx_rst holds the clock gate and dividers,
       strobe_code changes only while the gate is closed.
     - strobe bench parked_edges = 0. The lane's stopped-strobe run is
       *later*.
   * - R4
     - Sharp phases 52 ps apart interpolate with one 30 ps step at mid
       weight, and 64 codes a period give 4.15 ps steps.
     - breaks strobe_step
     - Two quadrant bits and six weight bits (256 codes of 0.81 ps),
       slew-limited phases (60 ps or more at ff_cold), slave delay within
       15% of T/4.
     - strobe bench max_step_ps and reversals over all 256 codes, with the
       interpolator's input edge time.
   * - R5
     - The passing strobe codes form two windows 1 UI apart, one of which
       may wrap. Centring on the first and last pass lands between them.
     - blocks the lane
     - Centre the longest circular run modulo 256.
     - logic bench cases with a wrapped window and two unequal windows
       (*later*).
   * - R6
     - One DAC step moves each eye edge by less than a strobe code, so a
       raise-while-it-improves search stops near code 0.
     - breaks weight_optimum rows
     - The sum of the three widths breaks ties, the search passes ties and
       dips, the trained weight is the centre of the best weights, and brute
       force uses the same rule.
     - model bench weight errors and the logic bench's flat-top and dip
       cases (*later*).
   * - R7
     - Resolve at 90 ps, summer settling, aperture and duty-cycle error add
       to 106 ps at ss_hot, more than 1 UI.
     - breaks prbs_read_corners
     - Design target of 80 ps, two-slice loop simulation with clk_b
       advanced by 3 ps, dqs_rx pair of 224 fins a side or more.
     - resolve bench loop_slack_ps at every corner, strobe bench dcd_ps.
       The offset bench's dcd_3sigma_ps is *later*.
   * - R8
     - A 4.4 mV sigma with a 30-seed estimate misses the offset row by
       chance in one seed set of four or five.
     - breaks offset_3sigma by chance
     - Design target of 4.0 mV sigma, 48 seeds, the mean's magnitude plus 3
       sigma.
     - offset bench (*later*).
   * - R9
     - The model left out the summer's delay and the slicer's sampling
       instant, so codes trained on the model sample near an eye edge on
       the transistors.
     - breaks prbs_read_corners, eye_width_dfe
     - The model takes the pad-to-summer delay, the sampling instant and the
       strobe's absolute delay with the byte's clock load.
     - lane centre_offset_ps (*later*, with the model).
   * - R10
     - Full sweeps at three Vref levels per weight take 50 to 90 us of
       training.
     - degrades a stretch row
     - Vref as the outer loop, eye edges tracked from the previous weight,
       binary searches elsewhere.
     - model bench train_time_us (*later*).
   * - S1
     - With a static preamble the first strobe edge reaches the slicers
       about 0.3 ns after bit 0 reached the summer, so bits 0 and 1 are
       never sampled.
     - breaks prbs_read_bits
     - The DRAM toggles the strobe for eight strobe cycles before bit 0,
       longer than the strobe path's delay at every corner (about 4.2
       strobe periods at ss_hot, where the first toggling edge is also
       lost), and the lane counts the bits from the edge that samples bit 0.
     - lane read_bits and read_errors, compared at fixed word positions,
       at every corner.
   * - S2
     - Opening rd_gate in a static preamble drives two phases high and two
       low, so the interpolator output rises at once in quadrant 2 and rests
       near mid-rail in quadrants 1 and 3.
     - blocks the lane
     - The clock is gated after the interpolator by a latch that opens only
       while its input is low, and rx_rst releases it and the dividers while
       the strobe toggles.
     - the own row gate_release_false_edges: strobe bench, gate opened in a
       static preamble in all four quadrants at mid weight.
   * - S3
     - Word framing follows the trained strobe code. A code 1 UI later hands
       the odd bits to slicer A and shifts every word by one bit, while a
       self-synchronising checker and an aligning compare both pass.
     - breaks every memory read
     - The lane compares rx_word at fixed positions, with the rotation from
       its stated timing calculation. A word-rotation training step with a
       known non-repeating pattern belongs to the logic.
     - lane read_errors at fixed positions, and the own row word_framing
       (the position of bit 0 from the clock edges against a single
       alignment search). The rotation training is *later*.
   * - S4
     - A stuck DQ bit, a Vref above the pad high level or a missing strobe
       passes the self-synchronising PRBS check, because the checker seeds
       itself from what it receives.
     - breaks closed_bit_flagged and Vref training
     - A check passes only when the expected number of bits was compared and
       the seed was not the lock-up state.
     - logic bench stuck-at-0, stuck-at-1 and missing-strobe cases
       (*later*).
   * - S5
     - A bit whose eye opens only with the DFE fails every strobe code at
       tap 0 and is flagged before the DFE is trained.
     - breaks train_all_bits
     - With no passing code at tap 0, the coarse strobe sweep is repeated at
       higher tap codes before the bit is flagged.
     - logic bench case of a DFE-only bit (*later*).
