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

One deck holds the four cases (tap code 0 and 31, states ``lo`` and ``hi``)
of 12 samples side by side, each copy with its own pad, Vref, controls and
clock driver. A bisection on every copy's pad level runs along one
transient. The transient stops 95 ps after each clock edge, ``q`` is
compared with ``qb``, every pad source is altered to its next level, and
the transient resumes, so the new level settles through the clock's low
half. A 1 is a decision with ``q`` above ``qb``. ngspice echoes every level
and decision, and the trip point is the middle of the highest level that
gave 0 and the lowest that gave 1 (``samphire.measure.offset.trip_point``).

The trip points without mismatch are found first over Vref +-120 mV in 11
steps. Each sample is then searched over +-32 mV about them in 8 steps, so
its bracket is 0.25 mV wide. A sample whose decisions never flip within
that span is searched again over +-96 mV in 10 steps, and a sample without
a trip point at every code and state after that fails the bench. The
offset of a sample at a code and state is its trip point less the trip
point without mismatch there. The bench prints, for each code and state,
the mean, the sigma and ``|mean| + 3 sigma``, and takes the largest of the
latter as ``offset_3sigma_mv``. ``sigma_mv`` is the sigma of that case, and
``samples`` counts the samples with a trip point at every code and state.

The solver settings were checked on the trip points without mismatch at
ss_hot. A 1, 2 or 4 ps maximum step gave the same brackets (0.117 mV wide)
at all four cases, and 6 or 8 ps moved two of them by one bracket. The
bench runs at 4 ps with KLU.

4. Duty cycle
=============

The clock path is ``strobe_path`` (``dqs_rx``, ``slave_delay``,
``quad_interp`` and ``clk_tree``) with the byte's eight ``bit_clock_load``
instances on ``clk`` and ``clk4``, every transistor drawn. The strobe pads
are driven at VDDQ through 40 ohm into the 40 ohm termination with 250 fF
pads, in a static preamble from 0.05 ns, with ``rd_gate`` opened at 0.1 ns,
``rst`` released at 0.3 ns and the strobe toggling from 0.5 ns. The code is
32 (mid-weight in the first quadrant, where the restoring stage sees its
slowest edges), and the slave delay bias is the one that
``samphire.strobe.slave_bias`` finds without mismatch.

The duty-cycle error of a period is the time from the ``clk_a`` edge of
bit 0 to the next ``clk_b`` edge, less one UI, at VDD/2. A negative error
means that slicer B is clocked early.

A run from reset costs about 17 CPU seconds a sample at a 4 ps step,
because the clock takes about five strobe cycles to settle after the gate
opens. One run without mismatch is therefore taken from reset through eight
cycles, and every node's voltage is saved just before the ninth strobe edge.
Each sample starts from that state (``uic``) with its sources shifted in
time and runs eight periods. The first carries the step from the nominal
state to the sample's own and is dropped. The word-clock dividers disturb
one period in four by up to about 1 ps (at ff_cold), by an amount that
mismatch changes, so the remaining periods are averaged over every run of
four. With the current mixers those means still move by up to a few ps a
period at ss_hot, shrinking by a ratio of 0.3 to 0.5, so the settled error
is extrapolated from the last three means
(``samphire.measure.offset.settled_value``). Steps within 0.25 ps count as
settled, and a sample whose steps do not shrink fails the bench. A sample
whose time step collapses is run once more at a 2 ps maximum step
(``dcd_retries`` counts them). ``dcd_settle_ps`` is the largest extrapolated correction. On seed 5101 at
ss_hot, the extrapolation from single periods gave -14.3 ps, and a run of
the same sample from reset read -14.54 then -14.35 ps on its last two
periods.

The bench prints ``dcd_mean_ps`` and ``dcd_3sigma_ps`` (``|mean| + 3
sigma``) over the 48 samples, and ``dcd_nominal_ps`` without mismatch. Left
out to save CPU time: the other codes (one mid-weight
code stands for the sweep), a run from reset for every sample, the
deserialisers and slicers behind the clock pins (``bit_clock_load`` lumps
them, as the lane does for its dummy bits), and any step finer than 4 ps
(at ss_hot the error without mismatch, over two periods after the
snapshot, read -6.90, -7.10 and -6.88 ps at 2, 4 and 7 ps).

``--part dcd --samples N --share CELL`` draws the clock path's mismatch only
under one cell (for example ``dqs_rx`` or ``quad_interp``), keeping every
device's draw, for a breakdown.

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
with a previous 1, whose trip point sits 73 mV above Vref, and it meets
the specification's 15 mV with 0.4 mV to spare. Code 31 stands as the
bound of any trained code, because the trip points sit farthest from Vref
there. The same cells gave 35.2 mV at this corner before the repair.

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
budget at 3 sigma. The run cost 1,870 CPU seconds on a loaded machine, far
over the 4 minutes that the architecture gives the offset bench. Short
checks of the duty-cycle part with three samples at tt and ff_cold (after
the last change of section 6) gave 14.2 and 17.8 ps at 3 sigma from those
three samples alone.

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
