=====================================
Block characterisation CPU time notes
=====================================

1. Design
=========

``samphire.characterise.characterise`` measures every block parameter of
the link model at the bench's corner by short ngspice runs. The board pad
pulse runs first, because the strobe run times its gate from the board's
DQS arrival. Two simulator processes then run side by side. The strobe side
finds the slave delay bias (``samphire.strobe.slave_bias``), times the first
clock edge of the lane's own read start and runs the settled strobe at the
probe codes. The slice side runs the summer's DC table, the other pad
pulses, the summer step, the slicer instant, the loop delay and the ODT.
The lane bench then times the write launch (``launch_timing`` in
``benches/write.py``) before its own transient.

The CPU time of every run is the user and system time of its ngspice
process. The machine was shared with other simulations, and the same deck
took up to 60% more CPU time in one run than in another, so the code before
and after the changes of section 2 ran side by side at tt, each with one
simulator process at a time. The table below gives the CPU time of each
run. The loop delay deck, the same in both, still read 5.0 s and 6.6 s.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12

   * - Run
     - Runs before
     - CPU before (s)
     - Runs after
     - CPU after (s)
   * - Board pad pulse
     - 1
     - 8.5
     - 1
     - 7.6
   * - Pop pad pulse
     - 1
     - 6.5
     - 1, or 0 for the board alone
     - 6.7
   * - Summer DC table
     - 1
     - 18.2
     - 1
     - 15.9
   * - Summer step
     - 1
     - 3.4
     - 1
     - 3.1
   * - Slicer instant
     - 10
     - 16.4
     - 8
     - 9.7
   * - Loop delay
     - 1
     - 5.0
     - 1
     - 6.6
   * - ODT
     - 1
     - 0.1
     - 1
     - 0.1
   * - Slave delay bias
     - 10
     - 58.2
     - 8
     - 29.9
   * - First clock edge
     - 1
     - 36.3
     - 1
     - 36.1
   * - Settled strobe
     - 1
     - 153.3
     - 1
     - 151.1
   * - characterise, process and children
     -
     - 306.3
     -
     - 267.3
   * - Write launch
     - 1
     - 94.7
     - 1
     - 74.2

The slave delay search alone, run side by side, took 38.7 s before and
20.8 s after, and the launch run 68.6 s and 55.4 s. The settled strobe deck
of ff_cold took 118 s with its saved vectors and 121 s without them, run
side by side.

The table below gives the totals at the other corners, from runs made at
different times with the two simulator processes of each characterisation.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - characterise before (s)
     - characterise after (s)
     - Launch before (s)
     - Launch after (s)
   * - ss_hot
     - 333.0
     - 282.0
     - 83.6
     - 69.8
   * - ff_cold
     - 341.7
     - 327.9
     - 93.0
     - 86.7

The settled strobe run and the first clock edge now take two thirds of the
characterisation.

2. Changes
==========

2.1 Slave delay bias
--------------------

The search keeps its two end runs at 0.25 V and VDD and its 15% check. A
fixed count of six Anderson-Bjorck steps on TARGET/delay - 1 replaces the
eight bisections. Each step takes the chord of the bracket and scales down
the value at an end that is kept, so the flat end of the curve near VDD
does not hold the bracket open. A bias that passes no edge within the run
counts as -1. The best of the eight runs was 0.001 ps from the 52.08 ps
target at tt, 0.003 ps at ss_hot and 0.0001 ps at ff_cold, against 0.32 ps,
0.11 ps and 0.51 ps for the bisection.

Each run measures the second edges of both phases and stops after three
strobe periods instead of five. At the target bias the second edges matched
the third and fourth to 0.0001 ps at tt and ss_hot, and the first edges
were 0.006 ps off. The maximum step stays at 0.5 ps, because 1 ps moved the
delay by 0.025 ps.

2.2 Slicer instant
------------------

The bisection now starts from 0 to 30 ps, the bracket that the full search
of -60 to +60 ps reaches after its first two halvings, and halves it six
times. Its points and its result are those of the full search, with two
runs fewer. The flip lay at 13.8 ps at tt, 20.4 ps at ss_hot and 9.6 ps
at ff_cold. When the ends of the narrow bracket do not differ, the full
bracket is searched as before.

2.3 Saved vectors
-----------------

Every transient of the module saves only the vectors that it writes out,
instead of every node and branch. The launch run saves ``dq`` and
``wr_clk``. The strobe run did not get measurably cheaper from this.

2.4 Channels
------------

``characterise(ctx, odt_code, channels)`` takes the channels to
characterise. The default is both, and ``board`` must be one of them,
because its DQS arrival times the strobe run. The lane bench needs the
board alone and can skip the pop pulse (about 7 s).

2.5 Write launch
----------------

The launch run keeps its deck and its 5 ps maximum step and stops at the
pad crossing that it measures. The AP pad idles high until the idle words
reach it, so the run waits for the pad to fall below VDDQ/4 after the launch
window opens, then stops as the first burst bit rises through VDDQ/4 (at
4.26 ns of the 5.73 ns at tt). If either crossing never comes, the run goes
on to its full length and is judged as before. The launch offset and the
transmit latency were identical to the full run at tt, ss_hot and ff_cold.

2.6 Clock tree of the strobe runs
---------------------------------

The first clock edge run and the settled strobe run read clk_a and clk_b
alone, so they take clk_tree cut to what drives clk and clkb and to every
cell with an input on a net that those cells drive
(``characterise.sampling_tree`` with ``netlist.driving_cut``). The four
dffr and the word clock drive go, 120 of the tree's 202 devices. The
divider's clock inverter on gclk and the eight dummy inv4 on clkb stay, so
clk and clkb keep their balance. Without the divider's two clock pins that
inverter loaded gclk less, and every clock edge came 0.11 ps later. The
pins are therefore lumped on dclk as 1.01 fF (scaled by cscale), their
charge per edge at tt from an inverter driving the two flops wired as in
clk_tree at 4.8 GHz, averaged over a divide-by-4 cycle (0.81 to 1.21 fF an
edge).

The table below compares settled runs at codes 0 and 32 at tt, with the
last edge of each code window and the duty-cycle errors (development runs
at d1934c6, one after another).

.. list-table::
   :header-rows: 1
   :widths: 34 12 30 24

   * - Clock tree
     - CPU (s)
     - clk_a reads (ps)
     - Duty-cycle errors (ps)
   * - whole
     - 45.8
     - 2251.059, 3116.102, 4125.946
     - 0.878, 0.666, 0.406
   * - cut, divider pins left off
     - 39.6
     - 2251.166, 3116.202, 4126.052
     - 0.805, 0.603, 0.334
   * - cut, divider pins lumped
     - 42.4
     - 2251.055, 3116.099, 4125.937
     - 0.880, 0.667, 0.411
   * - cut, divider flops kept
     - 44.6
     - 2251.059, 3116.102, 4125.946
     - 0.878, 0.666, 0.406

The CPU times of these runs moved with the machine's load. The decks of
the lane bench at tt before (f4a4e8a) and after (6959033), run side by
side, took 109.9 s and 98.6 s for the settled strobe run and 33.3 s and
29.0 s for the first clock edge. With the lumped pins the strobe delays at
the probe codes moved by 0.005 ps at most and the duty-cycle error by
0.0014 ps, and every other parameter and the training result were the
same.

2.7 Operating point by the gmin retry
-------------------------------------

The lane bench stopped at ss_cold in the first-edge run. Its source
stepping failed at the characterised slave bias (0.35109 V) and passed at
0.345, 0.349, 0.353 and 0.357 V, so the failure is a numerical accident of
one bias, not a second state of the circuit. The runner then ran the deck
once more with gmin stepping, which completed, but the characterisation
failed every run whose operating point did not come by source stepping
alone. At 0.349 V the two paths gave the same operating point within
3.4 uV on all 2,209 nodes, because every latch and flip-flop of the deck
starts from its reset state. The characterisation now takes any operating
point that completed, and still fails a run whose retry failed too.

3. Kept as they were
====================

The strobe run keeps its 2 ps maximum step, its 1 ns lead and four periods
at each probe code, because its own edges show that the strobe path has not
settled sooner at ss_hot. The table below gives the largest departure of
one clock period from TCK in the runs before the changes.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Period
     - tt (ps)
     - ss_hot (ps)
   * - Last period of the lead at code 0
     - 0.14
     - 0.48
   * - Second to third edge of a code window
     - 1.08
     - 22.86
   * - Third to fourth edge of a code window (the read)
     - 0.24
     - 1.79

At ss_hot one code window held only three clock edges, so three periods a
code would leave two and fail the read. The first clock edge run already
stops when clk_a first passes 80% of VDD.

4. Parameters before and after
==============================

The parameter files of both channels were compared field by field. The
table below gives the largest difference of each model parameter at each
corner.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14

   * - Parameter
     - Tolerance
     - tt
     - ss_hot
     - ff_cold
   * - Pad pulses (% of the main cursor)
     - 0.5
     - 0
     - 0
     - 0
   * - Summer delay, time constant, loop delay (ps)
     - 0.2
     - 0
     - 0
     - 0
   * - Slicer instant (ps)
     - 0.2
     - 0.00004
     - 0.00001
     - 0.0001
   * - Strobe delays (ps)
     - 0.5
     - 0.32
     - 0.11
     - 0.66
   * - Duty-cycle error (ps)
     - 0.3
     - 0.005
     - 0.002
     - 0.018
   * - Slave delay (ps)
     - 7.8 (15%)
     - 0.32
     - 0.10
     - 0.51
   * - Launch offset and transmit latency (ps)
     - 1
     - 0
     - 0
     - 0

The strobe delays move only at the codes that take the slave delay's
phases (codes 32 to 96 and 160 to 224), and codes 0 and 128 move by 0.01 ps
at most. The bisection had left the slave delay 0.51 ps short of its target
at ff_cold, and the new search lands within 0.003 ps of it at every corner
run, so at ff_cold codes 64 and 192 moved by 0.58 ps and 0.66 ps. Every
other field of the parameter files is unchanged, and ff_cold ran to the end
with the strobe run's 2 ps maximum step.
