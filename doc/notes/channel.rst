=======================================
Board and package-on-package channels
=======================================

1. Design
=========

Both channels are single-ended 40 ohm lines between the bench DRAM
(``dram``) and the AP pad (``ap``), referenced to ground. They are the
project's own models and stay nominal at every corner. Each is a cascade of
uniform RLGC lines and lossless open stubs, evaluated as ABCD matrices and
converted to S-parameters against 40 ohm at both ports
(``samphire/channel.py``).

The board channel is a buried stripline with a via at each end. Each via
leaves an open stub below its layer, modelled as a 45 ohm stub of 8 ps
(about 0.8 mm of barrel at an effective permittivity of 9). Its quarter-wave notch lies at 31 GHz, and
the two stubs add about 0.1 dB of loss at 4.8 GHz and a small ripple.

The package-on-package channel is a short 40 ohm package route at each end
with a 105 ohm interposer route between them. The two impedance steps
(reflection 0.45 each) give an echo that arrives 2.5 UI after the main
cursor. Because the interposer also forms a resonator with a period of
about 3.8 GHz, the loss at 4.8 GHz lies on the slope of its ripple and moves by
about 0.5 dB per millimetre of interposer length.

Every line uses the same equations. The series impedance is
``jwL + sqrt(Rdc^2 + 2j k^2 f)``, which is ``Rdc`` at DC and tends to
``k sqrt(f) (1 + j)``, so the skin effect carries its internal inductance.
The shunt admittance is ``jwC eps(f) / eps_r``, with a Djordjevic-Sarkar
permittivity that is flat in loss tangent from 1 kHz to 1 THz, so
``G = wC tan_delta`` and the line stays causal. ``eps_r`` and ``tan_delta``
are taken at 4.8 GHz, and ``L`` and ``C`` are set from ``z0`` and
``eps_r`` (``z0 = sqrt(L/C)``). The flight time of a line is taken at
``eps_inf``, where the causal front travels.

2. Sections
===========

The per-unit-length values of the three lines are listed below. R, G and
the characteristic impedance Zc are given at 4.8 GHz.

================  ==========  ==========  ==============
Quantity          Board       Package     Interposer
================  ==========  ==========  ==============
z0                40 ohm      40 ohm      105 ohm
eps_r             3.8         3.3         3.3
tan_delta         0.020       0.010       0.010
L                 260.1 nH/m  242.4 nH/m  636.2 nH/m
C                 162.6 pF/m  151.5 pF/m  57.7 pF/m
Rdc               13.5 ohm/m  57 ohm/m    15 ohm/m
k                 5.0e-3      9.5e-3      3.0e-3
R                 347 ohm/m   659 ohm/m   208 ohm/m
G                 0.098 S/m   0.046 S/m   0.017 S/m
Zc                40.9-j0.5   41.8-j1.5   105.6-j0.04
Loss              54.2 dB/m   76.8 dB/m   16.5 dB/m
Length            145.5 mm    3.0 mm      21.9 mm
Flight time       913.3 ps    17.9 ps     130.4 ps
================  ==========  ==========  ==============

The unit of ``k`` is ohm/(m sqrt(Hz)). The board channel is stub, board
line, stub. The package-on-package channel is package line, interposer,
package line.

3. SPICE model
==============

``make channels`` runs ``python3 -m samphire.channel build/channel``, which
writes ``board.sp`` and ``pop.sp`` and the loss plot ``channel_loss.png``.
Each file holds one top subcircuit and the fitted lines that it calls.

The ports of both subcircuits are given below.

=============  ================  ==========================================
Port           Subcircuit        Connection
=============  ================  ==========================================
``dram``       both              bench DRAM driver and its 200 fF pad
``ap``         both              AP pad (250 fF, ODT, receiver)
=============  ================  ==========================================

The subcircuits are ``board_channel dram ap`` and ``pop_channel dram ap``.
Every line is fitted with ``skrf.VectorFitting`` (``auto_fit``) from DC to
100 GHz in 50 MHz steps, and every fit passes skrf's passivity test. A line
with more than 50 ps of flight time is fitted as S21 with that flight time
taken out and with S11 = S22 = 0, so its ports are exactly its ``z0``. A
lossless T line (``z0`` of the line, ``td`` of the removed delay,
``rel=10``) is placed behind the fit. A shorter line is fitted whole, with
its reflections, and needs no T line. The via stubs are T lines with an
open far end.

The fits are listed below. The order is the number of states per port, and
the errors are taken over all four S-parameters against the fitted data.

================  =====  ==========  ==========  ============
Line              Order  RMS error   Max error   T line delay
================  =====  ==========  ==========  ============
Board             11     2.1e-4      5.5e-4      913.3 ps
Package           21     8.0e-5      1.9e-4      none
Interposer        15     1.2e-4      2.0e-4      130.4 ps
================  =====  ==========  ==========  ============

The fitted S-matrix is written as skrf's state-space circuit of controlled
sources, with each state scaled by its pole magnitude (section 7.1). The
model holds controlled sources and T lines, so it belongs to the bench and
never to the IP. It carries no wire loads and must not be passed through
the wire-load step of ``samphire/netlist.py``. The figures below were run
with a 0.5 ps maximum step.

4. Python interface
===================

The lane model calls the functions below. ``name`` is ``"board"`` or
``"pop"``, and an unknown name raises ``ChannelError``.

=================================================  ===========================================
Function                                           Returns
=================================================  ===========================================
``pulse_response(name, ui, dt, amplitude, rise)``  time from launch (s) and AP pad voltage (V)
``cursors(name, count=4, ...)``                    ``[h0, h1, ... h_count]`` in volts
``delay(name)``                                    flight time of the causal front (s)
``loss_db(name, f=4.8e9)``                         insertion loss (dB)
``network(name)``                                  ``skrf.Network``, DC to 100 GHz, 10 MHz steps
=================================================  ===========================================

The pulse is one UI wide at half height, with linear edges of ``rise``
(0 to 100 %, 20 ps by default), and starts to rise at t = 0. Source and
load are both 40 ohm. ``amplitude`` is the level that a matched load would
see, half the open-circuit swing of the source, so the bench DRAM at a
VDDQ of 0.5 V gives 0.25 V. The response is the inverse FFT of S21 times
the pulse spectrum, on a 32 ns window with S21 set to zero above 100 GHz.
``cursors`` samples that response at its peak and at whole UI after it.
The pad capacitances are not in these figures, and the lane model must add
them itself.

5. Results
==========

The figures below come from ``python3 -m samphire.channel build/channel``
(channel model and its ngspice fit, 250 mV amplitude, 20 ps edges, 40 ohm
source and load, no pad capacitance). The ngspice columns were run on the
fitted subcircuits with a 0.5 ps maximum step.

=====================================  ===========  ===========
Figure                                 Board        PoP
=====================================  ===========  ===========
Loss at 4.8 GHz, model                 8.00 dB      3.00 dB
Loss at 4.8 GHz, ngspice fit (.ac)     7.99 dB      2.98 dB
Flight time                            913.3 ps     166.2 ps
Peak of the pulse after launch         1047 ps      269 ps
Pre-cursor (peak - 1 UI)               3.4 mV       -0.6 mV
h0 (main cursor)                       153.2 mV     193.7 mV
h1                                     33.3 mV      1.7 mV
h2                                     13.2 mV      33.0 mV
h3                                     7.4 mV       5.0 mV
h4                                     4.8 mV       1.1 mV
Largest 2 to 4 UI after the peak       8.6 %        18.9 %
ngspice pulse against FFT pulse        0.12 %       0.70 %
Alignment shift of the ngspice pulse   -0.1 ps      0.0 ps
ngspice run time for 30 ns             0.84 s       2.6 s
=====================================  ===========  ===========

The pulse deviation is the largest difference from 1 UI before the peak to
8 UI after it, as a fraction of the main cursor. The 30 ns run times come
from a single call of ``spice_pulse`` with ``tstop`` of 30 ns, outside the
tests. The main cursor of the PoP channel is flat across most of the UI,
so its peak falls late in the UI. Its echo is also flat for about 0.8 UI
and is largely sampled as h2. A second echo near 5 UI (h5 = 7.2 mV) is
outside the echo window.

6. Verification
===============

``tests/test_channel.py`` runs ngspice on the built ``board.sp`` and
``pop.sp`` with a 40 ohm source and load and a 1-UI pulse with 20 ps
edges. The limits that it holds are listed below.

====================================================  ==============================
Check                                                 Limit
====================================================  ==============================
ngspice pulse against FFT pulse, peak - 1 to + 8 UI   3 % of h0
Least-squares alignment shift of the ngspice pulse    2 ps
Loss at 4.8 GHz, model and ngspice                    8.0 and 3.0 dB, within 0.3 dB
PoP echo 2 to 4 UI after the peak, model and ngspice  at least 15 % of h0
====================================================  ==============================

The measures are tested on waveforms with known answers (a delayed half
gain, pulses with known cursors and echoes, in both orders). A missing or
garbled channel file, an unknown channel and a garbled waveform all fail.

7. Design notes
===============

7.1 skrf's SPICE writer
-----------------------

skrf's ``write_spice_subcircuit_s`` holds every state on 1 F with a
resistor of ``-1/Re(p)``, which is down to 1e-13 ohm for the package line.
The board line ran correctly in that form, but ngspice gave the package
line a gain of 6.98 instead of about 1 in an ``.ac`` run, and the PoP pulse
was meaningless. The same poles and residues are now written with every
state scaled by its pole magnitude (``1/|p|`` farad and about 1 ohm), which gives
the figures above.

7.2 Matched fits of the package lines
-------------------------------------

The first PoP model fitted every line as S21 only, with S11 = S22 = 0 and
a T line behind. The lossy package line is 41.8-j1.5 ohm at 4.8 GHz, and
leaving out that mismatch against 40 ohm moved the ngspice loss at 4.8 GHz
to 3.17 dB (model 3.01 dB) and the pulse by 2.1 % of the main cursor.
Lines shorter than 50 ps are now fitted whole, which brought the pulse
within 0.7 %.

7.3 Interposer loss
-------------------

With ``Rdc`` of 30 ohm/m and ``k`` of 6.0e-3, the interposer's own
mismatch against 105 ohm cost 1.0 % of the main cursor in a Python cascade
with that line matched. Lowering them to 15 ohm/m and 3.0e-3 brought this
to 0.4 %, and the interposer was lengthened from 21.4 to 21.9 mm to keep
3.0 dB at 4.8 GHz.

7.4 Band of the S-parameters
----------------------------

With S21 cut at 40 GHz, the FFT pulse of the PoP channel differed by
3.5 mV (1.8 % of the main cursor) from the same pulse cut at 200 GHz,
because the channel still passes much of the 20 ps edges there. The
S-parameters and the fits therefore run to 100 GHz. Cut there, the pulse
differs by 1.0 mV from one cut at 400 GHz.

7.5 What is left out
--------------------

The board line and the interposer are fitted without their own reflection
against ``z0``. For the board line that reflection peaks at -19.8 dB near
160 MHz and stays below -29.5 dB above 1 GHz. For the interposer it stays
below -42 dB. The board fit matches the FFT pulse within 0.12 % with
40 ohm at both ends. With the pad capacitances of the lane the error was
not measured.
