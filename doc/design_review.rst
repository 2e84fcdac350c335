=========================
samphire-dq design review
=========================

1. Findings
===========

The findings below were raised against the plan before design work, each
with a failing case worked from the specification and the plan. A second
reading of the plan and the specification added the cases S1 to S5. Each
finding is listed with its severity, the fix taken into the design and the
test or run that covers it.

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
     - lane read_bits counted from rx_word at every corner, and the logic
       bench's short-postamble case.
   * - R3
     - A parked or missing strobe leaves dqs_rx at its trip point and the
       clock tree's input at VDD/2, so the dividers take false edges.
     - blocks the lane
     - rd_gate parks dqs_rx low, rx_rst holds the clock gate and dividers,
       strobe_code changes only while the gate is closed.
     - strobe bench parked_edges = 0, and the logic bench's missing-strobe
       case. The lane's stopped-strobe run is not built yet (listed).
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
     - Centre the longest circular run modulo 256. Every coarse run within
       one coarse point of the longest has its edges refined, and the
       longest refined window is kept, because two windows that hold the
       same number of coarse points can differ by up to 14 codes.
     - logic bench cases with a window across the wrap (as drawn, and
       stretched to win by far) and two unequal windows, and the Icarus test
       of step 1 on fixed window pairs.
   * - R6
     - One DAC step moves each eye edge by less than a strobe code, so a
       raise-while-it-improves search stops near code 0.
     - breaks weight_optimum rows
     - The sum of the three widths breaks ties, the search passes ties and
       dips, the trained weight is the centre of the best weights, and brute
       force uses the same rule.
     - model bench weight_error_board_steps and weight_error_pop_steps
       (not met, listed), and the logic bench's flat-top and dip cases.
   * - R7
     - Resolve at 90 ps, summer settling, aperture and duty-cycle error add
       to 106 ps at ss_hot, more than 1 UI.
     - breaks prbs_read_corners
     - Design target of 80 ps, two-slice loop simulation with clk_b
       advanced by 3 ps, dqs_rx pair of 224 fins a side or more.
     - resolve bench loop_slack_ps at every corner, with clk_b advanced by
       the measured duty-cycle error and its mismatch share (L5), strobe
       bench dcd_ps and offset bench dcd_3sigma_ps.
   * - R8
     - A 4.4 mV sigma with a 30-seed estimate misses the offset row by
       chance in one seed set of four or five.
     - breaks offset_3sigma by chance
     - Design target of 4.0 mV sigma, 48 seeds, the mean's magnitude plus 3
       sigma.
     - offset bench: offset_3sigma_mv and samples at every corner.
   * - R9
     - The model left out the summer's delay and the slicer's sampling
       instant, so codes trained on the model sample near an eye edge on
       the transistors.
     - breaks prbs_read_corners, eye_width_dfe
     - The model takes the pad-to-summer delay, the sampling instant and the
       strobe's absolute delay with the byte's clock load.
     - lane centre_offset_ps at every corner.
   * - R10
     - Full sweeps at three Vref levels per weight take 50 to 90 us of
       training.
     - degrades a stretch row
     - Vref as the outer loop, eye edges tracked from the previous weight,
       binary searches elsewhere.
     - model bench train_time_us (a stretch row, not met: the logic
       makes about 2,500 checks a byte).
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
     - lane read_errors at fixed positions, the own row word_framing, and
       the logic's rotation step with the logic bench's rotated-word
       case.
   * - S4
     - A stuck DQ bit, a Vref above the pad high level or a missing strobe
       passes the self-synchronising PRBS check, because the checker seeds
       itself from what it receives.
     - breaks closed_bit_flagged and Vref training
     - A check passes only when the expected number of bits was compared and
       the seed was not the lock-up state.
     - logic bench stuck-at-0, stuck-at-1 and missing-strobe cases.
   * - S5
     - A bit whose eye opens only with the DFE fails every strobe code at
       tap 0 and is flagged before the DFE is trained.
     - breaks train_all_bits
     - With no passing code at tap 0, the coarse strobe sweep is repeated at
       higher tap codes before the bit is flagged.
     - logic bench case of a DFE-only bit.

2. Review of the first lane and of the revised plan
===================================================

The first lane on transistors was read once more as a design review, and the
plan's revised sections were read again. The findings L1 to L15 and P1 to P5
are listed below with their fixes. The receiver, the strobe path and the offset bench were
rebuilt for L1 to L9, P1, P2, P4 and P5, and the tests named below run in
`signoff run` at every corner unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The StrongARM's 8-fin cross pair and 32-fin input pair give 7.8 mV
       sigma at its input, about 19 mV at 3 sigma at the pad through a
       summer gain of 1.28 at ss_hot.
     - breaks offset_3sigma
     - Slicer input pair of 96 fins and cross pairs of 48 and 16 fins, 4.0
       mV sigma at its input by a hand sum, 3.0 mV at the pad at the lowest
       gain (1.34).
     - offset bench offset_3sigma_mv at tap codes 0 and 31, both
       previous-bit states (14.6 mV at ss_hot, 48 seeds, schematic).
   * - L2
     - The summer pair leaves saturation below Vref at ss_hot, so the gain
       at the two previous-bit states is 1.36 and 0.90 at code 31.
     - breaks offset_3sigma, eye margin
     - rvt input pair of 256 fins on a 240-fin tail, saturated for trip
       points 75 mV either side of Vref at ss_hot.
     - resolve bench gain and trip point at both states and gain_ratio
       (at most 1.11 over all 32 codes, ss_cold).
   * - L3
     - The tap DAC's mirror sources are in triode at code 31 at ss_hot, so
       full scale is 0.18 mA against 0.40 mA.
     - breaks tap_span at a crossed corner
     - Switches as wide as their sources, each bit in two half sources,
       so the sources sit within 25 mV of the diode at code 31 at ss.
     - resolve tap_span_mv at every corner and at the crossed corners
       (make crossed).
   * - L4
     - The dummy pair's common node floats at code 31 and joins out_p to
       out_n.
     - degrades gain and offset
     - Two separate dummy halves, one to each output.
     - resolve gain at code 31 at both states.
   * - L5
     - The loop-slack case advances clk_b by 3 ps against a measured 4.2
       to 8.2 ps, holds the pad still and takes its reference after clk_b.
     - optimistic dfe_loop_slack
     - clk_b advanced by each corner's duty-cycle error at 3 sigma from
       the offset bench (22, 16, 18 and 34 ps at tt, ss_hot, ss_cold and
       ff_cold), a toggling pad, DC references.
     - resolve loop_slack_ps at every corner. With these leads the loop
       is not settled at tt and ff_cold (pending dfe_loop_slack), because
       the duty-cycle error with mismatch is far over its 3 ps budget
       (pending strobe_dcd).
   * - L6
     - The strobe sweep read codes before the weight nets settled, and
       never judged the wrap step or the falling edge.
     - mis-measures strobe_monotonic
     - Thermometer MSBs (15 cells of 4 units) with binary LSBs, weight
       nets settled within 112 ps at ss_hot, a two-read settle check with
       each code held three periods and first read 1.5 periods after its
       change.
     - strobe bench settle_failures (own row strobe_settled), reversals and
       max_step_ps on both edges over all 256 codes with the wrap.
   * - L7
     - The mixing node drags its later input, so the mixer sees 71 to 74
       ps of spacing and edges on a reduced swing.
     - breaks the 60 ps edge rule
     - Enable device at the mixing node, full-swing buffers into 6 fF slew
       capacitors (72 to 75 ps edges at ff_cold in a short deck).
     - strobe bench interp_edge_ps and steps.
   * - L8
     - The single-ended clock tree makes 4.2 to 5.0 ps of settled duty-
       cycle error, and dqs_rx's small loads add about 8 ps at 3 sigma.
     - breaks the loop's 3 ps budget
     - Both phases carried to the clock buffers; dqs_rx at 480 fins a
       side with its loads scaled. Settled error 0.2 to 0.4 ps without
       mismatch (short deck).
     - strobe dcd_ps, offset bench dcd_3sigma_ps. The mismatch part is not
       met (up to 33.0 ps at 3 sigma, ff_cold, pending strobe_dcd).
   * - L9
     - The first clock edge after the preamble arrives 23 ps late, and the
       strobe bench anchored its delays on it.
     - breaks model centring
     - Whole periods from the first edge, phase from a settled edge.
     - the model's strobe delays are taken from settled edges in the block
       simulation, and the strobe bench anchors its delay table on settled
       edges and prints first_late_ps.
   * - L10
     - The lane's ODT and drive codes were 16 at every corner, about 51
       ohm at ss_hot and 30 ohm at ff_cold.
     - optimistic eye_width_dfe
     - Codes nearest 40 ohm from the write bench's impedance table at each
       corner.
     - lane and model benches print the codes and their impedance at every
       corner.
   * - L11
     - The write turnaround came from guessed latencies, a bit 1 mV past
       VDDQ/4 passed, and write_bits was a constant.
     - weak write_burst
     - Turnaround from the measured first write edge, write eye height and
       width at the DRAM pad, bits counted.
     - lane write figures at every corner, with known-answer tests.
   * - L12
     - The eye's +-25 mV was referred through a slope taken at 125 mV,
       away from the lane's Vref and tap state.
     - mis-measures eye_width_dfe
     - Thresholds from a DC sweep at the lane's own Vref and tap code,
       both previous-bit states.
     - lane eye_width_ui, with a measurement test.
   * - L13
     - The lane's figure functions had no tests, and a VCVS, a B source,
       an I source or a 1 milliohm source resistor passed the ideal-
       element test.
     - a wrong figure or an ideal source passes CI
     - Known-answer tests for every figure function; every non-RC element
       on a signal net flagged, a floor on source resistors.
     - pytest.
   * - L14
     - A whole CI run took 521 CPU minutes, which a 2-core CI machine
       cannot finish in 120 minutes.
     - CI cannot land on a 2-core machine
     - A 5 ps maximum step checked once against 1 ps, bursts without idle
       spans, a relative tolerance of 2e-3 checked against a 1 ps run, and
       2 ps on the fast process, where 5 ps stopped at ff_cold.
     - the benches' printed cpu_s and README's record of the whole run.
   * - L15
     - On a second machine the lane's operating point converged only by
       source stepping, and the runner took the warning of the failed gmin
       stepping as an error.
     - CI fails on a clean clone
     - A .nodeset for every latch, flip-flop and divider from the reset
       state, and an error rule that judges the operating point and the
       transient, not a warning whose fallback succeeded.
     - the lane at every corner in CI; runner tests on both kinds of log.
   * - P1
     - The revised strobe sweep needs three cycles a code at a 1 ps step,
       about 68 CPU minutes a corner.
     - CI cannot land on a 2-core machine
     - Code changed just after the read edge, two reads a code, fine steps
       only near the read edges.
     - the strobe bench's cpu_s. Only a 1 ps step met the 0.1 ps agreement
       with a 0.25 ps run, and breakpoints near the read edges did not help,
       so the sweep ran at 2 ps (steps within 0.03 ps of the fine run). It
       now runs at 1.5 ps (1.25 ps at ff_cold) within the bench's 15
       minutes (C10).
   * - P2
     - A 224-fin dqs_rx pair alone spends 2.95 ps of the 3 ps duty-cycle
       budget, and a 16-fin restoring stage adds 3.6 ps.
     - breaks loop slack
     - Root-sum-square budget: 480-fin dqs_rx, 64-fin restoring stage.
     - offset bench dcd_3sigma_ps: 15.6 to 33.0 ps over the corners, not
       met. The slave
       delay's starving devices, which the budget leaves out, are the
       largest share by hand (about 13 ps); pending strobe_dcd.
   * - P3
     - A model eye taken as a window of t_n with the tap fully applied
       reads about 31% wider than the lane's eye at ss.
     - breaks model_agreement
     - The compared eye is computed as the lane computes it, with the tap
       switching at the other slice's edge plus the loop delay through the
       summer's pole.
     - lane model_eye_error_pct and centre_offset_ps at every corner.
   * - P4
     - A 0.35 mA tap at 10 mS gives exactly 70 mV at tt, and the cold
       corners read about 61 to 64 mV.
     - breaks tap_span
     - Full scale 0.40 mA nominal (0.40 to 0.44 mA at code 31), span 84.5
       to 147.5 mV over the corners.
     - resolve tap_span_mv at every corner and at the crossed corners
       (make crossed).
   * - P5
     - Fifteen 4-unit cells and the binary LSBs make 63 units, so each
       quadrant boundary gives a 0 ps step.
     - a correct circuit fails strobe_monotonic
     - A 64th unit that follows code[6], so it stays on the earlier phase.
     - strobe bench reversals and max_step_ps over all 256 codes.

3. Review of the trained lane and the corners work
==================================================

The trained lane, the repaired receiver and strobe path, the offset bench
and the crossed corners were read once more as a design review, and the
plan's sections that it changed were read again (findings C1 to C11 and D1
to D4). The findings below are those that the CPU and bench work has
answered. C1 to C4 and C6 to C8 and D1 to D4 need circuit and training
changes (an equalised strobe receiver, matched strobe sources, a
duty-cycle trim and a height-led weight figure) and stay open, with their
rows on ``signoff/pending`` (strobe_dcd, dfe_loop_slack, clock_spacing,
clock_drift and the weight rows).

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C5
     - The loop-slack figure stopped at a floor of -3 ps when summer B had
       not settled by the clk_b edge, so the tt case read -3 ps where the
       slack was about -5 ps.
     - hides how far dfe_loop_slack misses
     - The resolve bench is a plain ngspice deck (``benches/resolve.sp``)
       with a post script for the settling alone. Settling is taken past
       the clk_b edge when it comes late (first entry into the band after
       the edge), and the slack is 1 UI less the lead, the settling and the
       3 ps aperture. A run that never settles fails.
     - resolve loop_slack_ps at every corner: -5.26, 4.34, 0.31 and -18.59
       ps at tt, ss_hot, ss_cold and ff_cold with each corner's untrimmed
       duty-cycle lead (schematic, clean-clone sign-off run at cf6dec8); post
       script tests with late settling.
   * - C9
     - Pending reasons contradicted the run that they cited.
     - the open list misleads
     - Every reason on ``signoff/pending`` is rewritten from the sign-off
       run that it cites, with the failing corners and figures.
     - reading ``signoff/pending`` against README's tables of the same run.
   * - C10
     - The whole CI took 528 CPU minutes, which a 2-core CI machine cannot
       finish in 120 minutes.
     - CI cannot land on a 2-core machine
     - The interpolator's decode moved into dq_byte_ctrl (274 devices out
       of every strobe-path deck), the strobe bench sweeps 140 codes at two
       periods a code with seven bits' clock buffers lumped at their
       crossing charge, the offset trip search is a four-step secant on the
       slicer's differential and the duty-cycle samples run at ff_cold
       alone, the lane's postamble is six periods, and the characterisation
       runs the strobe path on the cut clock tree. The sweep and drift runs
       take 1.5 ps (1.25 ps at ff_cold), the ff_cold lane 3 ps, and the
       duty-cycle samples a clock deck cut to 564 transistors. Each cut
       came with a run that shows its figures within the stated tolerance
       of the finer run (notes of each bench).
     - the benches' printed CPU time and README's record of the whole run:
       136 CPU minutes at 8ee03ba.
   * - C11
     - The ideal-element check missed an ideal amplifier inside a bench
       subcircuit that drives vref and a resistor whose value reads v(),
       and it checked the lane deck alone.
     - an ideal element can pass CI
     - Bench subcircuits are expanded with their ports mapped, R, C and L
       values that read v(), i(), time, temper or hertz are rejected, and
       every deck of every bench and of the characterisation is built at
       tt and checked, with the hand-written decks in ``benches``. The
       check found three decks that drove vbias straight from a source and
       a write-bench option with an ideal line; all four were mended.
     - pytest ``tests/test_ideal.py`` (planted cases) and
       ``tests/test_bench_decks.py``.
   * - O1
     - Code 31 after a 1 exceeds 15 mV at ff_cold on 192 seeds (schematic,
       9b93229), but not on 48.
     - the offset row reads low
     - Renamed a trip-point spread, led by the trained tap weight's error.
     - datasheet, section 8.4.

The minor findings of that review that touch the files changed here were
fixed: centre_offset_ps reports the worse slice, the write eye prints its
margin on both sides, the energy test takes hand weights, the lane reads
the log of a gmin retry, the strobe sweep's cut clock tree keeps the clkb
balance load, and the lane notes give 2.4 fF a slicer clock pin. The
slicer's kickback in the model, the bathtub's span, the training trace and
``eye_tt.png`` belong to the training work and stay open.

4. Review of the strobe-timing plan
===================================

The review of the strobe-timing plan and of its strobe-tail change raised
C3, C4, C7, C8, D1 and T1 to T4. Each is answered on this tree as listed
below, with the run that covers it. The figures come from the schematic,
in the clean-clone sign-off run at 20453b9 unless stated. C6, the per-slice
checker and the trim's training step, and the logic-bench case of D1 belong
to the training work and stay open.

.. list-table::
   :header-rows: 1
   :widths: 8 30 30 32

   * - #
     - Failing case
     - Fix
     - Covered by
   * - C3
     - The duty-cycle error with mismatch was judged at strobe code 32
       alone, with pads that switched in 27 ps.
     - The offset bench runs codes 0 and 64 a seed and takes 32 and 96 from
       the linear form, with the pads driven by the board channel's steady
       toggle, and judges the worst code.
     - offset bench at ff_cold, 48 seeds: 22.80, 14.93, 21.42 and 16.45 ps
       at codes 0, 32, 64 and 96, against 20 ps (duty_cycle_untrimmed, on
       the pending list with three attempts). ``make dcd`` with all four
       codes at every corner was not run on this tree (make_dcd).
   * - C4
     - interp_buf and the slave delay ran in weak inversion with 1-fin
       plain halves, and the budget left the interpolator out.
     - Starving devices of 32 (NMOS) and 48 (PMOS) fins, no plain half in
       the slew buffers, and a share for every stage, each measured with
       mismatch on that stage alone.
     - strobe path notes, section 9 (shares at tt). The starving devices
       run at 10.1 /V rather than about 8, and the mixers' 1-fin units
       remain (strobe_sources).
   * - C7, T1 to T4
     - The board channel's slow tail offset the strobe after its static
       preamble, so clk_b was up to 13.1 ps from the midpoint of the clk_a
       edges from bit 0, and clk_a drifted by up to 4.8 ps.
     - A shelf in dqs_rx (6 kohm and 0.4 pF between split tails, zero at
       66 MHz, DC gain 8 to 12 times below the strobe frequency), no
       high-pass, a static preamble above 12.5 sigma of every offset, and
       a tie across the sources held until the first strobe edge. The tail
       is stated from the first toggling edge at the pads (strobe path
       notes, section 3.1.1).
     - lane clock_spacing_error_ps 0.68, 1.09, 0.63 and 1.28 ps and
       clock_drift_ps 0.55, 0.98, 0.74 and 0.92 ps at tt, ss_hot, ss_cold
       and ff_cold; gate release on the worst offset seed (5122) with 0
       false edges at every corner. The package-on-package lane that T2
       asks to print its spacing is not built (pop_lane).
   * - C8
     - The lane ran sixteen toggling periods while the datasheet states
       eight.
     - The lane runs the datasheet's read protocol, eight toggling periods.
     - lane at every corner, 0 read errors in 128 bits (lane notes,
       section 5).
   * - D1
     - An open-loop trim at a fixed gain left up to 4.9 ps at 3 sigma and
       its step shrinks at the fast corner.
     - dcc_bank on two stages of each phase in clk_tree, the dcc_code
       register, the strobe bench's trim table at every corner, and the
       sequencer's closed loop run on simulated trials of each offset-bench
       sample. The resolve deck advances clk_b by 3 ps, the trimmed limit.
     - trimmed residual 1.92 ps at ff_cold (48 seeds, 137 loop runs, one
       loop ended at code 63); trim_range 27.90, 25.38, 24.74 and 29.80 ps
       at tt, ss_hot, ss_cold and ff_cold against 25, so ss_cold stands
       pending with three attempts (trim_range); dfe_loop_slack 13.90,
       17.43, 15.20 and 13.76 ps at the four corners. With
       mismatch the bank moves a sample's error less than without
       (trim_linearity).
