# samphire-dq

samphire-dq is one DQ bit of an application processor's LPDDR5X-style DRAM
interface at 9.6 Gb/s, with the strobe path of its byte, designed at
transistor level on the ASAP7 predictive FinFET kit and simulated in ngspice.
The read receiver is a single-ended summer with a one-tap DFE in direct
feedback, sampled at half rate by two StrongARM slicers on the two edges of
the delayed read strobe. The write path serialises an 8-bit word at 1.2 GHz
into a segmented NMOS driver whose pull-down legs are the 40 ohm termination
in read. The training logic `dq_byte_ctrl` (SystemVerilog) trains the strobe
position, Vref, the DFE weight of every bit and the word rotation, and a
Python link model of the byte's receivers, built from block simulations at
each corner, closes its loops.

```
 bench DRAM        channel              samphire-dq
 40 ohm at VDDQ   +---------+  dq   +-- dq_drv (segments; pull-down legs are the 40 ohm ODT in read)
 200 fF pad ------| RLGC +  |---o---+-- rx_summer A --- slicer A --+-- des_1to4 A --+
                  | via     |       |     ^ tap_dac A     ^ clk_a   |                +-- rx_word[7:0] @ 1.2 GHz
                  +---------+       +-- rx_summer B --- slicer B --+-- des_1to4 B --+      |
                                    |     ^ tap_dac B     ^ clk_b   |                       v
                             vref --+   decision A steers tap B, decision B steers tap A   dq_byte_ctrl @ 600 MHz
 dqs_t/dqs_c ----- channel --- dqs_rx (rd_gate) -- slave_delay (T/4) -- quad_interp -- clk_tree --> clk, rd_clk, word_valid
 wck (4.8 GHz) --- tx_clkdiv -- ser_8to2 (tx_word[7:0] @ 1.2 GHz) -- tx_mux2 -- predriver -- dq_drv
```

## Results

The figures below come from the schematic (transistor netlists with the
0.15 fF wire loads, no layout) and from the link model, from the
`signoff run` that `.ci/run` made on a clean clone at commit 8ee03ba with an
empty HOME. It passed: `make check` ended with SIGNOFF OPEN, because
everything that failed stands on `signoff/pending`. Every figure is as in
the three runs before it (cf6dec8, a6418e0, de31b97) except those that the
coarser time steps moved: the lane at ff_cold, which now runs at a 3 ps
maximum step, the strobe bench's settle, duty-cycle and drift figures,
each by less than 0.03 ps, and the duty-cycle spread at ff_cold on its cut
clock deck (34.33 to 34.34 ps). Each lane run simulates
one burst, so 128 read bits and 32 write bits were compared at each corner,
which proves no low error rate. The lane's codes are those that the
training logic found on the model at the same corner for the lane's own bit.

The lane bench's figures are listed below for each corner.

| Figure (lane bench, schematic) | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| read errors / read bits | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 | 0 errors, 127 bits or more |
| write errors / write bits | 0 / 32 | 0 / 32 | 0 / 32 | 0 / 32 | 0 errors, 32 bits or more |
| write eye at the DRAM pad, width (UI) | 0.561 | 0.579 | 0.554 | 0.574 | |
| write eye margin over VDDQ/4 on the 1 side / under it on the 0 side (mV) | 25.9 / 55.3 | 26.1 / 51.6 | 23.8 / 52.6 | 27.5 / 58.5 | |
| eye width after the DFE at +-25 mV about the trip points, worse slice (UI) | 0.512 | 0.517 | 0.483 | 0.548 | 0.20 or more at ss |
| the model's eye at the same codes (UI) | 0.555 | 0.558 | 0.523 | 0.575 | |
| model against transistors, eye width (%) | 8.5 | 8.0 | 8.4 | 4.9 | 20 or less |
| trained sampling instant to the eye's centre, worse slice (ps) | 7.6 | 14.4 | 8.4 | 1.5 | design target 5 |
| clk_b from the midpoint of the clk_a edges, worst from bit 0 (ps) | 0.55 | 13.06 | 8.71 | 6.13 | 3 or less (own row, pending) |
| clk_a's phase against the data, bit 0 to the end (ps) | 0.94 | 4.76 | 4.41 | 2.78 | 1 or less (own row, pending) |
| latency, first bit at the pad to the 8-bit word (ns) | 1.97 | 2.00 | 1.89 | 1.94 | 2.5 or less at ss |
| read energy (pJ/bit) | 0.277 | 0.252 | 0.239 | 0.305 | 0.6 or less at tt |
| word framing against an alignment search (bits) | 0 | 0 | 0 | 0 | 0 (own row) |
| trained codes: Vref / tap / strobe | 44 / 16 / 219 | 43 / 12 / 151 | 42 / 16 / 62 | 47 / 19 / 14 | from the logic |
| ODT code (ohm) | 16 (39.5) | 20 (40.5) | 18 (40.7) | 12 (41.0) | nearest 40 ohm |
| transient's maximum step (ps) | 5 | 5 | 5 | 3 | |
| CPU time of the bench, whole / transient (s) | 639 / 418 | 573 / 381 | 683 / 434 | 835 / 608 | 15 min |

The write margin is set by the 1 side, which sits closer to VDDQ/4 than the
0 side at every corner. The model bench's figures are listed below. The
model trains two bytes of 16 bits on each channel with the logic in Icarus,
and a third byte with the closed bit on the board channel.

| Figure (model bench, model) | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| trained weight from the brute-force optimum, board (steps) | 0 | 4 | 4 | 5 | 1 or less (pending) |
| the same, package-on-package (steps) | 6 | 0 | 8 | 0 | 1 or less (pending) |
| board weight less package-on-package weight, smallest over 16 bits (steps) | 3 | -1 | -3 | 8 | 1 or more (pending) |
| bits trained to an error-free burst | 16 | 16 | 16 | 16 | 16 |
| closed bit flagged, and no other | 1 | 1 | 1 | 1 | 1 |
| timing margin at an estimated 1e-12 (UI) | 0.602 | 0.616 | 0.582 | 0.603 | 0.15 or more (stretch) |
| training time of a byte (us) | 112 | 87 | 99 | 131 | 20 or less (stretch, not met) |
| CPU time of the bench (s) | 205 | 182 | 233 | 222 | 3 min (not met, pending) |

The margin at 1e-12 is an estimate that assumes 2 mV rms input noise, 1 ps
rms random jitter, random data and correct previous decisions.

The logic bench gave 2 failed cases of 14 (listed on `signoff/pending`),
cal_fail_flagged = 1 and 0 unknown outputs after reset in Icarus, in 104
CPU seconds. Its cases still carry the tt block parameters of the circuits
before the receiver and strobe repairs.

The block benches' figures are listed below, from the same run. The offset
bench draws 48 fixed seeds of threshold mismatch (20 mV over the square root
of the fin count) on every device of the summer, tap DAC and slicer, and of
the strobe path for the duty-cycle figure, which sign-off takes at ff_cold
alone, where its spread was widest. The strobe bench sweeps codes 0 to 128,
160, 190 to 194, 224 and 252 to 255 with the wrap at a 1.5 ps maximum step
(1.25 ps at ff_cold). The duty-cycle samples run on the clock deck cut to
what drives the clocks, with bits 1 to 7 lumped.

| Figure (block benches, schematic) | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| resolve time, 20 mV, tap settled within 10% (ps) | 50.1 | 57.3 | 57.2 | 39.1 | 90 or less at ss |
| tap span referred to the pad (mV) | 108.6 | 147.5 | 99.7 | 84.5 | 70 or more |
| DFE loop slack, clk_b early by the corner's untrimmed duty-cycle error at 3 sigma, toggling pad (ps) | -5.26 | 4.34 | 0.31 | -18.59 | 0 or more (own row, pending) |
| clk_b lead in the loop case (ps) | 22 | 16 | 18 | 34 | |
| summer gain at code 31, previous 0 / 1 | 1.89 / 1.82 | 1.47 / 1.49 | 2.38 / 2.14 | 2.04 / 1.96 | within 20% |
| offset at 3 sigma, worst of codes 0 and 31 and both states (mV) | 14.52 | 14.56 | 13.89 | 14.66 | 15 or less |
| offset samples | 48 | 48 | 48 | 48 | 30 or more |
| duty-cycle error at the slicers' clock pins, 3 sigma (ps) | not run | not run | not run | 34.34 | 3 (budget, pending) |
| strobe range (UI) | 2.00 | 2.00 | 2.00 | 2.00 | 1 or more at ss |
| largest strobe step, either edge (ps) | 1.43 | 1.42 | 1.36 | 1.66 | 5 or less at ss |
| strobe reversals, either edge, wrap included | 0 | 0 | 0 | 0 | 0 |
| codes whose two reads differ by more than 0.2 ps | 0 | 0 | 0 | 0 | 0 (own row) |
| settled clock duty-cycle error (ps) | 0.27 | 0.35 | 0.30 | 0.21 | |
| interpolator input edge, 10 to 90% (ps) | 68.3 | 57.3 | 59.0 | 71.7 | 60 or more at ff_cold (design rule) |
| sampling-point drift against the DQ path per 10 C (ps) | 0.21 | 0.48 | 1.56 | 0.35 | |
| temperature step that moves it by 0.05 UI (C) | 246 | 108 | 33 | 148 | |
| edges with a parked strobe / false edges at release | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 (own rows) |
| CPU time of the strobe / offset / resolve bench (s) | 693 / 175 / 52 | 660 / 162 / 47 | 749 / 198 / 52 | 859 / 736 / 62 | 15 / 3 (12 more at one corner) / 1.5 min |

`make dcd` ran the duty-cycle samples at every locked corner on commit
4d18d7b (`doc/duty_cycle.rst`, generated): 21.88, 16.78, 17.47 and 34.33 ps
at 3 sigma at tt, ss_hot, ss_cold and ff_cold, against the 3 ps budget
(strobe_dcd). The settled duty-cycle error fell from 2.1 to 3.0 ps to 0.2 to 0.4 ps
because the strobe sweep's cut clock tree now keeps the clkb balance load.
`make strobe_full` swept all 256 codes at every locked corner on commit
b736080 (`doc/strobe_full_*.rst`, generated): the steps of quadrants 2 and 3
lie within 0.044 ps of those of quadrants 0 and 1, with no reversal and no
settle failure.

The benches print their own CPU time. In the last whole run, at 8ee03ba,
the lane bench took 573 to 835 CPU seconds a corner, the model bench 182
to 233, the strobe bench 660 to 859, the offset bench 162 to 198 (736 at
ff_cold with the duty-cycle samples), the resolve bench 47 to 62 and the
logic bench 104, 8,120 CPU seconds for the benches in all. The whole
`.ci/run` took 136 CPU minutes (8,137 s of user and system time from
`/usr/bin/time`) and 20:13 (mm:ss) on this 8-core machine, with nothing
else running. Three whole runs of the tree before these cuts took 170 to
204 CPU minutes on the same machine, a spread of about 20%, and 136 plus
20% stays within the 170 CPU minutes that leave room for the flow and the
faults. The cuts were the strobe sweep's and drift runs' time step (1 ps to
1.5 ps, 1.25 ps at ff_cold; strobe bench notes, section 3), the ff_cold
lane's (2 ps to 3 ps; lane notes, section 2) and the duty-cycle samples'
cut clock deck (offset notes, section 5.4). The run before this work, at
4d501dd, took 528 CPU minutes.

Outside sign-off, the offset bench was run at every locked corner and the
strobe bench at ss_cold with doubled wire loads on commit e325d71
(`doc/wire_loads_offset.rst` and `doc/wire_loads_strobe_ss_cold.rst`,
generated against the run at cf6dec8). The offset held 15 mV at every
corner (13.95 to 14.69 mV). The strobe bench at ss_cold+w2 met every row
but the settle check, where two codes (20 and 24) read 0.21 and 0.23 ps
apart on the falling edge against 0.2 ps (wire_loads). The earlier
wire-load runs of the other benches, on a clone of 4d501dd, are in
`doc/wire_loads.rst`, and `make crossed` ran every block's shortest bench
at the four crossed corners on the same clone (`doc/crossed_corners.rst`).
Neither was run again on this tree, and both predate the interpolator's
decode in the logic and the resolve deck (crossed_corners). The design
notes (section 4.1) give those runs. The logic's OpenROAD flow, the
package-on-package lane and the planted faults are not built yet. Their
rows stand on `signoff/pending` with every other open item. The channel
losses (8.00 dB and 3.00 dB at 4.8 GHz) are in
`doc/plots/channel_loss.png`, from the channel model.
`doc/plots/training_trace.png` (the three eye widths against the tap code on
both channels, with the trained and the brute-force codes) and
`doc/plots/bathtub.png` come from the model bench at ss_hot (`make plots`, a
development run on the tree of commit 269ae78, before the receiver and
strobe repairs). `doc/plots/eye_tt.png` is from the first lane, before the
training work, with its stated codes.

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind. Each
installs what it needs (Debian and Python packages) before it runs.

| Command | What it does |
|---|---|
| `make lane` | builds the netlists and channels, then characterises the blocks, trains the lane's byte on the model with the logic in Icarus and runs the whole transistor lane with those codes at typical (`CORNER=ss_hot` and so on for another corner) |
| `make check` | builds everything, lints and synthesises the logic, runs the tests, prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/` |

`.ci/run` calls `make check`. The other benches run alone with
`make model` (the model bench: both channels, 16 bits and the closed bit),
`make logic` (the logic bench and the Icarus reset test), `make resolve`
(the plain deck `benches/resolve.sp` with its post script, which a designer
can also run by hand, as its notes show), `make strobe` (the CI code set),
`python3 benches/offset.py`, `python3 benches/write.py` and
`python3 benches/des.py`. `make strobe_full` sweeps all 256 strobe codes at
one corner and writes its record into `doc`. `make crossed` runs each
block's bench at the crossed corners, `make wireloads` every corner bench
with doubled wire loads and `make dcd` the offset bench's duty-cycle
samples at every locked corner (sign-off runs them at ff_cold alone), and
each writes its table into `doc`. `make plots` remakes the committed
plots.

The project needs these tools on the machine, as the kit's image provides
them: ngspice 45 with OSDI, xschem, Icarus Verilog, Verilator, Yosys with
read_slang, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the sign-off
command that judges the project against the locked limits. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands on `signoff/pending`.

## Layout

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, with the reason for each size beside the device |
| `spice/` | hand-written SPICE levels above the leaf cells, up to the IP top `samphire_dq` |
| `rtl/` | the training logic `dq_byte_ctrl` and its bench top for Icarus (`rtl/bench/`) |
| `benches/` | the lane and model bench, the logic bench, and the resolve, offset, strobe, write and deserialiser benches |
| `samphire/` | channels, netlist build, corner headers, block characterisation, the link model (`samphire/model/`), the training runner and the measurements |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and the notes on design failures |
| `tests/` | pytest tests of every measurement, the model and the netlists; the logic bench's cases (`tests/cases/`, generated by `tests/cases/make_cases.py`, and the tt block parameters generated by `python3 -m samphire.characterise --corner tt --write tests/cases`) |

The plots in `doc/plots/` are made by the benches (`make plots`) and committed
as they came out.
