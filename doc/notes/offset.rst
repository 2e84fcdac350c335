==========================
Offset bench design notes
==========================

1. Design
=========

The offset bench (``benches/offset.py``) measures the untrimmed offset of
the DFE slice referred to the pad, and the duty-cycle error that mismatch
adds at the slicers' clock pins (architecture, sections 4.2 and 4.4). ASAP7
carries no mismatch models, so the bench draws a threshold shift for every
transistor itself and passes it to each BSIM-CMG instance as ``delvtrand``.
The shift of a device is normal with a sigma of 20 mV over the square root
of its fin count.

The bench reads the cells from ``$SIGNOFF_NETLIST`` (or from
``build/cells`` when run by hand) and the SPICE levels from ``build/spice``.
It flattens every subcircuit call of its deck in Python, naming each net as
ngspice does (``xs.xqi.mix``), so each device of each instance is its own
line and gets its own draw. Device lines, fin counts and ports are read
from the netlist text, and no device name or count is written into the
bench. The slice is wired by port name. A port that two cells share joins
them, and a net that only one cell port reaches stops the bench.

Before anything else the bench sweeps one 4-fin NMOS and one 4-fin PMOS of
the cells' own models with and without ``delvtrand = +20 mV`` and finds the
gate voltage at 1 uA. With the OSDI BSIM-CMG of this PDK a positive
``delvtrand`` lowers the magnitude of the threshold, by 20.0 mV on both
types at every corner run (``delvtrand_n_mv`` and ``delvtrand_p_mv`` of
-20). A positive draw therefore makes a device stronger. The draws are
symmetric, so the sign does not change the statistics, and the bench stops
when the shift is not within 5% of -20 mV.

2. Seeds
========

The 48 samples are named by the constant ``SEEDS`` (5101 to 5148). Sample
``s`` draws from ``numpy.random.default_rng((s, part))``, with part 0 for
the slice and part 1 for the clock path, and the draws are taken in the
order of the flattened device lines. The same sample therefore gets the same
slice at every code and state, and a cell that changes its device count
changes the draws of that part only.

3. Trip points
==============

A slice is the summer, the tap DAC and the slicer with every one of their
transistors drawn. The pad is driven through 20 ohm (the DRAM driver and
the ODT in parallel) with its 250 fF pad capacitance, and Vref (125 mV)
through 100 ohm. The code bits and the tap steering pair are held at the
rails through 200 ohm, with ``tap_p`` high and ``tap_n`` low for a previous
1 (state ``hi``) and the reverse for a previous 0 (``lo``). The clock comes
through a 100 ohm source and a two-stage inverter driver at 4.8 GHz, and
each slicer output drives a deserialiser input stage. The bias currents are
the bench's 100 uA and 52 uA sinks of the resolve bench.

The trip points without mismatch are found first by a bisection on the
decision over Vref +-120 mV in 11 steps, one copy a case (tap code 0 and
31, states ``lo`` and ``hi``). The transient stops 95 ps after each clock
edge, ``q`` is compared with ``qb``, every pad source is altered to its next
level, and the transient resumes, so the new level settles through the
clock's low half. A 1 is a decision with ``q`` above ``qb``, and the trip
point is the middle of the highest level that gave 0 and the lowest that
gave 1 (``samphire.measure.offset.trip_point``).

Each sample is then found by a secant search on the StrongARM's output
differential (``op`` less ``on``), read shortly after the clock edge, where
it rises with the input through zero. One deck holds the four cases of 12
samples side by side, each copy with its own pad, Vref, controls and clock
driver, and the first deck also holds the four cases without mismatch,
whose trip points the offsets are taken from. Each search runs along one
transient. The first clock edge only conditions the slicer, and every
later edge is one step: the differential is read at the read time, the
decision 95 ps after the edge, and the pad source is altered. A step is a
secant through the last two reads, a step at the nominal slope where there
is no earlier read, or a bisection of the bracket of the signs seen so far
where the secant is flat or would leave that bracket. A search stops
moving once its step falls under half the tolerance.

The read is set from probes without mismatch, six copies a case at +-1 mV
and +-6 mV about the bisection's trip point, read on the third clock edge.
The table below gives what the probes set, with the values at tt (commit
f3831ef, schematic).

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Quantity
     - Rule
     - tt
   * - read time after the clock source's mid-rise
     - the slowest case's response to 1 mV reaches VDD/8
     - 37.87 ps
   * - slope at the read
     - from the 1 mV probes
     - 100 V/V at code 0
   * - memory of the previous decision
     - half the difference between the 1 mV reads after a 0 and after a 1
     - 3.0 mV (0.03 mV at the pad)
   * - scale B of the large-input response
     - B asinh(slope x / B) through the 6 mV probes
     - 0.135 V at code 0

An earlier read, about 30 ps after the edge at tt, stays linear over the
whole +-32 mV span, but its zero lies up to 1 mV from the latched decision,
because the cross-coupled pair's mismatch only acts once the pair
regenerates. At the chosen read the zero lies within about 0.05 mV of the
decision's, and the response is linear within a few mV only, so the
secant runs on B sinh(f / B), which undoes the logarithmic growth with a
large input. The slicer also reads higher after a 0 than after a 1 at the
same input, so every read is taken without that memory, using the
previous decision. The read is interpolated on the logarithm between the
time points either side of it. A breakpoint forced on the read time gave
the same trip points within 0.0002 mV and cost 12% more.

The trip point is the read nearest zero, moved by its value over the
nominal slope, and that last correction must lie within 0.1 mV (the
tolerance). Beyond 0.25 mV of each other the reads must rise with the
level, and a read more than 0.25 mV from zero must agree with its decision.
Within that band the slicer's memory may reorder them
(``samphire.measure.offset.secant_trip``). Each sample gets 4 steps. A
search whose reads keep one sign and come no nearer zero than the
tolerance is searched again over +-96 mV in 6 steps. A search that does not
converge in its steps, whose reads fall with the level, or whose decisions
contradict its reads fails the bench. The offset of a sample at a code and
state is its trip point less the trip point without mismatch there, and
that must lie within 0.25 mV of the bisection's. The bench prints, for
each code and state, the mean, the sigma and ``|mean| + 3 sigma``, and
takes the largest of the latter as ``offset_3sigma_mv``. ``sigma_mv`` is
the sigma of that case, ``samples`` counts the samples with a trip point at
every code and state, ``search_steps_used`` is the most steps that any
search took to come within the tolerance, and ``resolution_mv`` the largest
last correction.

The solver settings were checked on the bisection's trip points without
mismatch at ss_hot. A 1, 2 or 4 ps maximum step gave the same brackets
(0.117 mV wide) at all four cases, and 6 or 8 ps moved two of them by one
bracket. The bench runs at 4 ps with KLU, and at 2 ps on the fast process.

4. Duty cycle
=============

The clock path is ``strobe_path`` (``dqs_rx``, ``slave_delay``,
``quad_interp`` and ``clk_tree``) with the byte's eight ``bit_clock_load``
instances on ``clk`` and ``clk4``, cut as described below. Each pad is
driven through 40 ohm into the 40 ohm termination with its 250 fF. The
source is the board channel's steady toggle at a matched load
(``samphire.channel.toggle_harmonics``, four odd harmonics of the DRAM's
4.8 GHz square wave through the channel's S21), scaled to the corner's
VDDQ and doubled as the open-circuit voltage. The pads therefore carry the
channel's edges, about 250 mV peak to peak differential, where an offset
of 1 mV moves the duty cycle by about 0.5 ps. The source's edges of 27 ps
read the receiver's share about five times low (design review C3). The
sine series also leaves out the channel's slow tail, which is the lane's
concern (clock_spacing), so every sample sees the same settled strobe. The
static preamble holds dqs_t at the wave's minimum and dqs_c at its maximum
until the toggle starts at 0.5 ns, ``rd_gate`` opens at 0.1 ns and ``rst``
is released at 0.3 ns. The slave delay bias is the one that
``samphire.strobe.slave_bias`` finds without mismatch.

Every seed runs strobe codes 0 and 64 with the same draw on every device.
Within quadrant 0 the error is R + (w/64)S, and quadrant 1 runs back to
-R at code 128, so code 0 gives R, code 64 gives R + S, code 32 gives
R + S/2 and code 96 gives S/2 (``samphire.measure.offset.linear_codes``).
The bench reports every code's ``|mean| + 3 sigma`` and the worst of the
four as ``dcd_3sigma_ps``. ``--codes 0,32,64,96`` simulates codes 32 and 96
too and prints ``dcd_linear_error_ps``, the largest departure of a sample
from the linear form, and ``make dcd`` runs it so at every corner.

The duty-cycle error of a period is the time from the ``clk_a`` edge of
bit 0 to the next ``clk_b`` edge, less one UI, at VDD/2. A negative error
means that slicer B is clocked early.

One run without mismatch is taken from reset through eight cycles at each
code, and every node's voltage is saved just before the ninth strobe
edge. Each sample starts from that state with its sources shifted in time
and runs six and a half periods. The state enters as ``.ic`` on the
sample's own operating point rather than with ``uic``, because ngspice
started the receiver's resistor-fed nodes near 0 V under ``uic`` and the
sample lost its first clk_b edges. The first period carries the
step from the nominal state to the sample's own and is dropped. The rest
are averaged over every run of two, and the settled error is extrapolated
from the last three means (``samphire.measure.offset.settled_value``).
Steps within 0.25 ps count as settled, and a sample whose steps do not
shrink fails the bench. The maximum step is a 52nd of the strobe period
(4.006 ps), so every period sees the same time points (section 5.5). A
sample whose time step collapses is run once more at half that step
(``dcd_retries`` counts them). ``dcd_settle_ps`` is the largest
extrapolated correction.

4.1 Trimmed error
-----------------

The trimmed figure follows each sample through the sequencer's trim loop
(architecture, section 5, step 2) rather than an ideal rounding
(``samphire.measure.offset.trim_loop``). For each sample and code, slice
A's eye is a window of 60.5 strobe codes whose centre lies between two
codes at a phase fixed by the seed, and slice B's window is displaced by
the error. The loop sees only the centres of the passing codes. It sets
``dcc_code`` from their gap at a first guess of 0.4 ps a step (the trim
table's step at tt), measures again and corrects with the measured gain
until the centres agree within one strobe code, and each measurement is a
run of the sample at the trial code with its own mismatch. The residual is
the error of the last run. ``dcd_trimmed_3sigma_ps`` is the worst
simulated code's ``|mean| + 3 sigma`` of the residuals, and ``trim_runs``
counts the runs that the loops took. ``trim_flagged`` counts the loops
that ended at either end of the range with the gap still open.

Two runs without mismatch at trim codes +63 and -63, against one at code
0, give the change of the error per step for each sign
(``trim_step_p_ps`` and ``trim_step_n_ps``). The same loop on a trim that
moves each sample's error by those steps gives the estimates at the codes
that were not simulated (``dcd_trimmed_model_3sigma_ps_c32`` and ``_c96``
in sign-off), and ``trim_model_error_ps`` is its largest departure from
the simulated loop. With mismatch the trim moves some samples' error much
less than without (section 5.6), so these estimates are not the trimmed
figure.

4.2 Deck
--------

The samples run on a clock deck cut to the transistors that carry
mismatch to bit 0's clock pins. Its clock tree is the one that the
characterisation's strobe runs take, cut to what drives ``clk`` and
``clkb`` and loads them, with the clkb balance dummies and the divider's
clock inverter kept and the divider's pins lumped on its clock net. Bits 1
to 7 keep their deserialiser inverter pair, and their clock buffers become
the capacitors at crossing charge that the strobe sweep takes
(``samphire.bit_load``). Every device keeps the draw that it has in the
whole deck, looked up by its name, so a seed draws the same mismatch on
both decks. ``--whole`` runs the whole deck, and section 5.4 compares the
two.

Sign-off runs the duty-cycle samples only at ff_cold (``DCD_CORNER``),
where the untrimmed spread was widest in ``make dcd`` (section 5.6). At the
other corners the bench prints the offset figures and a line saying that
the samples were not run there. ``--part dcd`` runs them at any corner,
and ``make dcd`` runs them at every locked corner and writes their figures
into ``doc/duty_cycle.rst`` from the run record.

``--part dcd --samples N --share CELL`` draws the clock path's mismatch only
under one cell (for example ``dqs_rx`` or ``interp_buf``), keeping every
device's draw, for a breakdown, and ``--per-seed`` prints each sample's
settled error at each code.

5. Results
==========

The figures below are from the schematic, one run of ``python3
benches/offset.py --corner ss_hot`` at commit d0d7255, with the repaired
receiver (96-fin slicer pair, rvt summer pair, split tap DAC) and the
repaired strobe path. The other corners are in the README, from the last
whole signoff run. The table gives the trip points and offsets referred to
the pad (mV), at a bench Vref of 125 mV.

===============================  =========
Figure                           ss_hot
===============================  =========
trip point, code 0 lo / hi       126.9 / 123.8
trip point, code 31 lo / hi      53.5 / 198.4
sigma, code 0 lo / hi            3.01 / 3.03
sigma, code 31 lo / hi           4.42 / 4.55
3 sigma, code 0 lo / hi          9.47 / 9.53
3 sigma, code 31 lo / hi         13.35 / 14.59
offset_3sigma_mv                 14.59
samples                          48
===============================  =========

The means lie within 1 mV of zero in every case. The worst case is code 31
with a previous 1, whose trip point sits 73 mV above Vref. The 48 seeds put
it 0.4 mV under the specification's 15 mV, which lies within their sampling
error, and with more seeds the same case exceeds 15 mV at ff_cold. Code 31
stands as the bound of any trained code, because the trip points sit
farthest from Vref there. The same cells gave 35.2 mV at this corner before
the repair.

The duty-cycle error at bit 0's slicer clock pins, at strobe code 32, is
given below in ps.

===============================  =========
Figure                           ss_hot
===============================  =========
dcd_nominal_ps                   0.39
dcd_mean_ps                      0.18
dcd_sigma_ps                     5.12
dcd_3sigma_ps                    15.55
dcd_settle_ps                    0.02
===============================  =========

The systematic error is now small, because both clock phases reach the
slicers' clock buffers, but the mismatch spread is five times the 3 ps
budget at 3 sigma. The ss_hot figures above come from the bisection and the
whole clock deck, before sections 5.1 and 5.2.

5.1 Secant search against the bisection
---------------------------------------

The secant search (commit f3831ef) and the bisection (commit f4a4e8a) were
run on the same 48 seeds at tt, schematic, with ``--part offset``. The
table below compares their figures.

===============================  =============  ==========================
Figure                           bisection      secant
===============================  =============  ==========================
3 sigma, code 0 lo / hi (mV)     8.73 / 8.84    8.70 / 8.70
3 sigma, code 31 lo / hi (mV)    12.75 / 14.48  12.67 / 14.40
offset_3sigma_mv                 14.48          14.40
steps a sample search            8              4, after a conditioning edge
CPU time of the offset part (s)  195            146
===============================  =============  ==========================

Of the 196 searches (192 samples and the four cases without mismatch), 10
came within the tolerance on the first step, 41 on the second, 105 on the
third and 40 on the fourth. The trip points of the two methods differ by a
median of 0.09 mV and by at most 0.27 mV, apart from five. Those five differ
by 0.27 to 0.71 mV (seeds 5142, 5147, 5111, 5139 and 5110, the largest at
code 0 with a previous 1), and in each the bisection's first decision,
taken on the edge after the operating point, disagrees with the secant's
trip point. The pad of seeds 5142, 5147, 5111 and 5139 was held at levels
between the two answers for six clock edges, and only the first edge
decided on the bisection's side. The secant's trip points are therefore
the right ones there (section 6).

5.2 Reduced clock deck against the whole deck
---------------------------------------------

The first 8 seeds were run at tt on the reduced and on the whole clock deck
(``--part dcd --samples 8 --per-seed``, with and without ``--whole-deck``,
on the tree of commit f3831ef). The table below gives each seed's settled
duty-cycle error in ps.

======  =======  ========
Seed    reduced  whole
======  =======  ========
5101    -0.5214  -0.5183
5102    -3.893   -3.889
5103    5.246    5.253
5104    -0.7575  -0.7608
5105    -12.08   -12.07
5106    -0.3829  -0.391
5107    -2.664   -2.661
5108    0.04368  0.03918
======  =======  ========

They agree within 0.011 ps, against the 0.2 ps allowed. The decoding has
since left the deck altogether, so every sample now runs on the 796
transistors that the reduced deck kept. A sample's deck has
796 transistors instead of 1,070, and one sample's run cost 10.3 CPU s
instead of 13.9 s (seed 5101, each deck timed alone on a machine shared with
other runs). Over the 8 seeds the duty-cycle part cost 116 s reduced and
144 s whole, of which about 38 s is the slave delay bias and the run-in.
The 48 seeds at tt on the reduced deck (``make dcd CORNERS=tt JOBS=1`` at
f3831ef, ``doc/duty_cycle.rst``) gave ``dcd_3sigma_ps`` 21.73 ps, against
21.7 ps from the whole deck in the clean-clone run at 0958c65, and cost
505 CPU s, about 9.7 s a sample. ff_cold was not run.

5.3 CPU time
------------

The table below gives the offset bench's CPU time at tt, split into its two
parts, in seconds, before (the code at f4a4e8a) and after (f3831ef), both
on this machine while other runs shared it.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Part
     - Before
     - After
   * - trip searches
     - 195, measured
     - 146, measured
   * - duty-cycle samples
     - about 670, from the 8-seed run on the whole deck (38 s fixed and
       13.2 s a sample)
     - 505 on the reduced deck, measured, and not run in CI at tt

Before adds up to about 865 s, against the 1,906 s of the whole CI run at
4d501dd for this bench at tt, which shared its machine with the
crossed-corner and wire-load runs. That difference was not looked into. In
CI the bench now costs 148 s at tt (measured), and about as much at ss_hot
and ss_cold, where it runs the trip searches alone. At ff_cold it adds the duty-cycle samples:
taking the ratio of the CI run at 4d501dd between ff_cold and tt (2,353 to
1,906 s) to the 505 s measured at tt gives about 620 s there, within the
12 minutes of the architecture. The trip searches at ff_cold run at a 2 ps
step, and the bisection's cost there (0.28 against 0.17 s a copy and step)
puts them at about 240 s, over their 3 minutes. Neither was run at ff_cold.

5.4 Cut clock deck against the whole deck
-----------------------------------------

The first 8 seeds were run at ff_cold on the cut and on the whole clock deck
(``--part dcd --samples 8 --per-seed``, with and without ``--whole``, on
the tree of commit a67a70f with the cut deck added). The table below gives
each seed's settled duty-cycle error in ps.

======  =======  ========
Seed    cut      whole
======  =======  ========
5101    -6.936   -6.93
5102    1.87     1.811
5103    5.219    5.258
5104    6.541    6.577
5105    -12.06   -12.09
5106    -8.648   -8.599
5107    5.149    5.188
5108    -26.11   -26.14
======  =======  ========

They agree within 0.059 ps, against the 0.2 ps allowed, and the error
without mismatch read 0.083 ps cut and 0.092 ps whole. The duty-cycle part
cost 133 CPU s cut and 181 s whole over the 8 seeds, each run alone on an
otherwise idle machine.

5.5 Time step and the sine sources
----------------------------------

The channel's toggle drives the pads from sine sources, which set no
breakpoints, so nothing ties the time points to the strobe's edges. At the
4 ps maximum step of the earlier bench a period holds 52.08 steps, and the
time points walk across the edges by a twelfth of a step a period. One
sample (seed 5102, code 64, tt, schematic, the tree of 4986530 run for 24
periods) read a ripple of 12 periods between 0.64 and 1.88 ps, and the
run without mismatch one between 0.23 and 0.38 ps, so the extrapolation
could not settle. At a 52nd of the period (4.006 ps) the same sample read
0.95 ps from its fourth period to its 24th, within 0.01 ps, and the run
without mismatch 0.29 ps. The characterisation's strobe runs also use sine
sources, at a 2 ps step, which does not divide the period either. Its
strobe side was run at tt at 2 ps and at a 104th of the period (2.003 ps)
on the same tree, and the probe codes' duty-cycle errors moved by at most
0.04 ps and their delays by at most 0.05 ps, so it keeps its 2 ps step.

With the locked step a sample settles within three periods, and the cut
deck has no word-clock disturbance left, so a sample now runs five periods
after its first and averages runs of two, where it ran seven and averaged
runs of four. On 15 runs at tt (six seeds at codes 0 and 64 and the three
runs of the trim steps, tree of 455244d) the shorter read differed from
the longer by at most 0.11 ps, for a quarter less CPU a run.

5.6 Codes 0 and 64 with the trim
--------------------------------

The table below gives the duty-cycle part on 12 seeds (5101 to 5112) with
the starved stages near strong inversion and the trim banks, before the
equalised receiver was merged (tree b17626a, schematic, ``--part dcd
--samples 12``). Figures are ``|mean| + 3 sigma`` in ps.

=================================  ========  ========
Figure                             tt        ff_cold
=================================  ========  ========
untrimmed, code 0                  22.82     28.36
untrimmed, code 32 (linear form)   23.29     15.76
untrimmed, code 64                 25.64     28.45
untrimmed, code 96 (linear form)   7.30      22.55
trimmed, code 0                    1.37      2.37
trimmed, code 64                   1.94      1.35
trim step, positive / negative     0.39/0.39 0.43/0.43
loops ended at the range's end     0         1
CPU time of the part (s)           352       572
=================================  ========  ========

The untrimmed error misses the 20 ps limit at both corners. The loop on
the steps measured without mismatch departed by up to 1.4 ps from the loop
run on each sample, and on the tree before the starved-stage change one
sample (seed 5105, code 64, tt) took only 14.5 ps from a trim code of +62,
against 24.8 ps without mismatch, which is why each loop runs on the
sample itself. The tt run on the merged tree stopped on one loop's
settling (steps of -0.27 and -0.29 ps) before the extrapolation was given
the shelf's slower ratio, and was not repeated. The 48-seed figures come
from the sign-off run.

6. Failures met
===============

The table below lists what failed while the bench was built, with its cause
and fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first search, one transient with its own operating point a
       step, cost about 0.7 CPU s a copy and step at ss_hot.
     - Each operating point took 371 Newton iterations, about two thirds
       of the run.
     - One transient for the whole search, stopped before each clock falls,
       with the pad sources altered and the run resumed.
   * - The resumed transient stopped at once and the last step ended short.
     - An ngspice stop condition stays armed after it fires.
     - ``delete all`` before each new stop.
   * - 32 copies in one deck cost about 0.5 CPU s a copy and step with the
       sparse solver, against about 0.2 s for 4 copies.
     - The solver's cost grew faster than the deck.
     - KLU, which stayed at about 0.17 s a copy and step from 4 to 32
       copies at a 4 ps maximum step. A 2 ps step cost 0.30 s on one copy
       set, and 1, 2 and 4 ps gave the same brackets.
   * - At ss_hot the lower trip point of code 31 has a sigma of 11.4 mV, so
       +-32 mV is 2.8 sigma and a sample could fall outside the span.
     - The low summer gain at that trip point (design review L2).
     - A wider second search of the samples that miss, rather than a wider
       first span for every sample.
   * - The duty-cycle run from reset cost about 17 CPU s a sample at a 4 ps
       step, and 27 s a sample with six samples in one deck.
     - About five strobe cycles of settling after the gate opens, and in a
       shared deck every sample's edges set the time step of all.
     - One deck a sample, each started from the state of a run without
       mismatch.
   * - Started from that state, the samples still moved by up to 6 ps a
       period after four periods at ss_hot.
     - Floating stack nodes in the mixers of the disabled weight slices
       (``xs.xqi.xmix.pa5`` of seed 5101 rose from 54 to 392 mV over four
       periods), whose level the mismatch sets through leakage.
     - The settled value extrapolated from the last three values, with
       the first period after the start dropped. The repaired mixer of the
       architecture (section 4.4) leaves no such node.
   * - The tt run stopped on a sample whose last steps were +0.16 and
       -0.17 ps.
     - Edge noise of the 4 ps step, which the extrapolation took as a step
       that does not shrink.
     - Steps within 0.25 ps count as settled, and the last two values are
       averaged.
   * - The ff_cold run stopped on seven samples whose last period jumped
       by 0.7 to 1.2 ps either way after two settled ones.
     - The word-clock dividers disturb one period in four, by an amount
       that mismatch changes. The run without mismatch shows the same bump
       of 0.7 ps.
     - Eight periods a sample instead of five, averaged over every run of
       four before the extrapolation.
   * - On the repaired strobe path the duty-cycle runs at tt and ss_cold
       gave five periods a sample instead of six, and the settling step
       stopped with two means of four.
     - Each run ended just before the last period's clk_b edge.
     - Every duty-cycle run ends half a period later.
   * - The nominal trip search stopped at ff_cold with a time step too
       small at the pad.
     - A 4 ps maximum step, which the fast process does not bear here, as
       in the lane.
     - The fast process runs the search at 2 ps.
   * - The bisection put five of 192 trip points at tt 0.27 to 0.71 mV
       off (seed 5142 at code 0 with a previous 1 the most).
     - Its first decision came on the clock edge right after the
       operating point, which reads up to about 0.7 mV away from the later
       edges, and the bisection never tested that side again.
     - The secant search lets the first edge condition the slicer and
       reads from the second on.
   * - A secant on the differential read about 30 ps after the edge at tt
       found zeros up to 1 mV from the latched decision.
     - The cross-coupled pair's mismatch acts only once it regenerates.
     - The read comes where the response to 1 mV has grown to VDD/8
       (37.9 ps at tt), with the large-input response straightened.
   * - Near its trip point the secant jumped between two levels and did
       not converge in four steps.
     - The slicer reads about 0.03 mV (at the pad) higher after a 0 than
       after a 1, so each step's read moved with the previous decision.
     - The probes measure that memory and every read is taken without it.
   * - Samples 9 to 12 mV from their start needed over four steps.
     - The straightening assumed a tanh saturation, but the differential
       grows with the logarithm of a large input (a regeneration that
       starts earlier).
     - B sinh(f / B) with B from the 6 mV probes, and a bisection where the
       secant through two saturated reads is flat.
   * - The reduced deck first held the decoder's inner nets too.
     - The quadrant interpolator's own wire loads on those nets counted
       as users.
     - A wire load or bench source that only removed instances reach
       leaves with them.
