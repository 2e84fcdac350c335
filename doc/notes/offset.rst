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

All figures below are from the schematic, with the receiver and strobe
cells as they stood at commit 1d47831 and this bench's files added. The
ss_hot column is the run ``signoff sim signoff/samphire_dq.toml offset
--corner ss_hot``. The other offset figures come from ``python3
benches/offset.py --corner C``, and the tt and ss_cold duty-cycle figures
from a later ``--part dcd`` run at each, after the averaging over four
periods was added. The table below gives the offset referred to the pad
(mV).

===============================  ========  =========  =========  =========
Figure                           tt        ss_hot     ss_cold    ff_cold
===============================  ========  =========  =========  =========
trip point, code 0 lo            125.6     125.6      125.4      125.4
trip point, code 0 hi            125.1     124.8      125.1      125.4
trip point, code 31 lo           80.5      69.0       87.9       90.3
trip point, code 31 hi           169.1     175.8      162.4      160.7
sigma, code 0 lo                 5.26      7.82       3.94       5.18
sigma, code 0 hi                 5.27      7.84       3.95       5.18
sigma, code 31 lo                6.35      11.35      4.39       6.15
sigma, code 31 hi                5.70      7.34       4.20       5.99
offset_3sigma_mv                 19.28     35.15      13.33      18.90
samples                          48        48         48         48
===============================  ========  =========  =========  =========

The means of the offsets lie between -1.1 and -0.2 mV at every case and
corner run, and the worst case is the lower trip point of code 31 at every
corner. The slice misses the specification's 15 mV at tt, ss_hot and
ff_cold with these cells, and meets it at ss_cold. The lower trip point of
code 31 is where the summer gain is lowest (design review L2), and even
code 0 gives a sigma of 7.8 mV at ss_hot against the 4.0 mV design target
(design review L1).

The duty-cycle error at bit 0's slicer clock pins is given below in ps,
at code 32.

===============================  ========  =========  =========  =========
Figure                           tt        ss_hot     ss_cold    ff_cold
===============================  ========  =========  =========  =========
dcd_nominal_ps                   -4.35     -7.09      -5.45      -2.42
dcd_mean_ps                      -6.36     -9.08      -6.86      -5.17
dcd_sigma_ps                     6.31      11.04      7.51       7.87
dcd_3sigma_ps                    25.29     42.19      29.38      28.76
dcd_settle_ps                    0.12      1.48       0.25       0.12
===============================  ========  =========  =========  =========

The clock path misses the 3 ps budget by an order of magnitude with these
cells. Without mismatch the error is already 2.4 to 7.1 ps (design review
L8), and the 3-sigma spread is more than eight times the 3 ps that the
architecture gives the whole path (section 4.4). Mismatch also moves the
mean by 1.4 to 2.8 ps beyond the error without it, which a path that
responds linearly to its thresholds would not do. The floating stack nodes
of the mixers (section 6) are one such non-linear part. No breakdown by
cell was run, and the ``--share`` option is there for one. One ff_cold
sample needed the retry at a 2 ps step.

The CPU time (user and system of the bench and its children) of each run
is listed below, in s. The machine ran other helpers' simulations at the
same time.

===============================  ========  =========  =========  =========
Run                              tt        ss_hot     ss_cold    ff_cold
===============================  ========  =========  =========  =========
whole bench                      836       1288       805        1434
``--part dcd``                   905       \-         928        \-
===============================  ========  =========  =========  =========

The tt and ss_cold whole-bench runs used five periods a sample in the
duty-cycle part, against eight in every other run. The offset part alone
took 436 s in an ss_hot run by hand (``--part offset``), and the duty-cycle
part alone 905 and 928 s, so each part is over the six CPU minutes meant
for it. Each copy and bisection step (1536 of them) took 0.17 to 0.28 CPU s
and each duty-cycle sample about 17 s. A mixer with no floating
node may allow fewer periods a sample, which was not tried.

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
