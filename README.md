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
`signoff run` that `.ci/run` made on a clean clone at commit 20453b9 with an
empty HOME. It passed: `make check` ended with SIGNOFF OPEN, because
everything that failed stands on `signoff/pending`. The `.ci/run` on a clean
clone at commit 36052a6, which adds the flow and the faults, gave every
figure of these tables again to the digits printed, except the offset bench
at ff_cold, which had not finished after its 40 minutes and gave no value
(CPU paragraph below), and the CPU times. The flow's and the faults'
figures follow the tables. Each lane run simulates
one burst, so 128 read bits and 32 write bits were compared at each corner,
which proves no low error rate. The lane's codes are those that the
training logic found on the model at the same corner for the lane's own bit,
with the duty-cycle trim at code 0, which the sequencer does not train. The
datasheet (`doc/datasheet.rst`) gives these tables again with the blocks
and their sizes, the read protocol, the training logic, the read energy by
block, the crossed-corner and wire-load runs, and every open item with its
reason.

The lane bench's figures are listed below for each corner.

| Figure (lane bench, schematic) | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| read errors / read bits | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 | 0 errors, 127 bits or more |
| write errors / write bits | 0 / 32 | 0 / 32 | 0 / 32 | 0 / 32 | 0 errors, 32 bits or more |
| write eye at the DRAM pad, width (UI) | 0.567 | 0.579 | 0.557 | 0.574 |  |
| write eye margin over VDDQ/4 on the 1 side / under it on the 0 side (mV) | 26.1 / 55.5 | 26.1 / 51.4 | 23.9 / 52.6 | 27.5 / 58.5 |  |
| eye width after the DFE at +-25 mV about the trip points, worse slice (UI) | 0.510 | 0.462 | 0.523 | 0.451 | 0.20 or more at ss |
| eye width of slice A / slice B (UI) | 0.510 / 0.565 | 0.514 / 0.462 | 0.582 / 0.523 | 0.598 / 0.451 |  |
| the model's eye at the same codes (UI) | 0.550 | 0.515 | 0.559 | 0.561 |  |
| model against transistors, eye width (%) | 7.9 | 11.6 | 7.0 | 24.4 | 20 or less (ff_cold pending) |
| trained sampling instant to the eye's centre, worse slice (ps) | 3.3 | 10.2 | 4.3 | 11.6 | design target 5 |
| clk_b from the midpoint of the clk_a edges, worst from bit 0 (ps) | 0.68 | 1.09 | 0.63 | 1.28 | 3 or less (own row) |
| clk_a's phase against the data, bit 0 to the end (ps) | 0.55 | 0.98 | 0.74 | 0.92 | 1 or less (own row) |
| latency, first bit at the pad to the 8-bit word (ns) | 1.65 | 1.78 | 1.97 | 1.31 | 2.5 or less at ss |
| read energy (pJ/bit) | 0.291 | 0.276 | 0.258 | 0.317 | 0.6 or less at tt |
| word framing against an alignment search (bits) | 0 | 0 | 0 | 0 | 0 (own row) |
| trained codes: Vref / tap / strobe | 44 / 12 / 63 | 42 / 13 / 115 | 43 / 16 / 137 | 47 / 30 / 230 | from the logic |
| ODT code (ohm) | 16 (39.5) | 20 (40.5) | 18 (40.7) | 12 (41.0) | nearest 40 ohm |
| duty-cycle trim code (dcc_code) | 0 | 0 | 0 | 0 | 0 until trained |
| transient's maximum step (ps) | 3 | 3 | 3 | 3 |  |
| CPU time of the bench, whole / transient (s) | 680 / 500 | 649 / 483 | 691 / 505 | 744 / 550 | 15 min |

The model bench's figures are listed below. The model trains two bytes of
16 bits on each channel with the logic in Icarus, and a third byte with the
closed bit on the board channel.

| Figure (model bench, model) | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| trained weight from the brute-force optimum, board (steps) | 7 | 0 | 5 | 0 | 1 or less (pending) |
| the same, package-on-package (steps) | 10 | 6 | 0 | 0 | 1 or less (pending) |
| board weight less package-on-package weight, smallest over 16 bits (steps) | -4 | -3 | 9 | 2 | 1 or more (pending) |
| bits trained to an error-free burst | 16 | 16 | 16 | 16 | 16 |
| closed bit flagged, and no other | 1 | 1 | 1 | 1 | 1 |
| timing margin at an estimated 1e-12 (UI) | 0.596 | 0.583 | 0.614 | 0.603 | 0.15 or more (stretch) |
| training time of a byte (us) | 88 | 83 | 112 | 135 | 20 or less (stretch, not met) |
| CPU time of the bench (s) | 181 | 165 | 185 | 195 | 3 min (ff_cold over, pending) |

The margin at 1e-12 is an estimate that assumes 2 mV rms input noise, 1 ps
rms random jitter, random data and correct previous decisions.

The logic bench gave 2 failed cases of 14 (listed on `signoff/pending`),
cal_fail_flagged = 1 and 0 unknown outputs after reset in Icarus, in 91
CPU seconds. Its cases still carry the tt block parameters of the circuits
before the receiver and strobe repairs.

The block benches' figures are listed below, from the same run. The
duty-cycle rows of the offset bench run at ff_cold alone.

| Figure (block benches, schematic) | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| resolve time, 20 mV, tap settled within 10% (ps) | 50.0 | 57.3 | 57.5 | 37.7 | 90 or less at ss |
| tap span referred to the pad (mV) | 108.6 | 147.5 | 99.7 | 84.5 | 70 or more |
| DFE loop slack, clk_b early by the trimmed limit of 3 ps, toggling pad (ps) | 13.90 | 17.43 | 15.20 | 13.76 | 0 or more (own row) |
| summer gain at code 31, previous 0 / 1 | 1.89 / 1.82 | 1.47 / 1.49 | 2.38 / 2.14 | 2.04 / 1.96 | within 20% |
| trip-point spread at 3 sigma over 48 seeds, worst of codes 0 and 31 and both states (mV) | 14.52 | 14.56 | 13.89 | 14.66 | 15 or less |
| offset samples | 48 | 48 | 48 | 48 | 30 or more |
| duty-cycle error untrimmed, 3 sigma, worst of codes 0, 32, 64 and 96 (ps) | not run | not run | not run | 22.80 | 20 or less (own row, pending) |
| duty-cycle error after the closed trim loop, 3 sigma (ps) | not run | not run | not run | 1.92 | 3 or less (own row) |
| strobe range (UI) | 2.00 | 1.99 | 1.99 | 2.00 | 1 or more at ss |
| largest strobe step, either edge (ps) | 1.51 | 1.34 | 1.33 | 1.69 | 5 or less at ss |
| strobe reversals, either edge, wrap included | 0 | 0 | 0 | 0 | 0 |
| codes whose two reads differ by more than 0.2 ps | 0 | 0 | 0 | 0 | 0 (own row) |
| settled clock duty-cycle error (ps) | 0.27 | 0.78 | 0.43 | 0.19 |  |
| trim range, smaller sign at magnitude 63 (ps) | 27.90 | 25.38 | 24.74 | 29.80 | 25 or more (own row, ss_cold pending) |
| trim step at code 1, mean of both signs (ps) | 0.443 | 0.403 | 0.393 | 0.473 | about 0.5 (design) |
| interpolator input edge, 10 to 90% (ps) | 62.3 | 55.8 | 55.3 | 72.1 | 60 or more at ff_cold (design rule) |
| strobe path power, code 32 (mW) | 2.64 | 2.97 | 2.56 | 2.92 |  |
| sampling-point drift against the DQ path per 10 C (ps) | 0.71 | 0.77 | 2.02 | 0.51 |  |
| temperature step that moves it by 0.05 UI (C) | 74 | 68 | 26 | 101 |  |
| edges with a parked strobe / false edges at release, worst offset seed included | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 (own rows) |
| CPU time of the strobe / offset / resolve bench (s) | 905 / 156 / 47 | 808 / 148 / 41 | 882 / 172 / 47 | 1107 / 1851 / 53 | 15 / 3 (12 more at one corner) / 1.5 min |

The benches print their own CPU time. In the run at 20453b9 the benches
took 9,799 CPU seconds in all, and the whole `.ci/run` took 164 CPU
minutes (9,822 s of user and system time from `/usr/bin/time`) and
27:55 (mm:ss) on this 8-core machine, with nothing else running. That run
had no flow and no faults. The run at 36052a6 adds them and is far over
the 200 CPU minutes of a CI run (flow_cpu and ci_cpu on
`signoff/pending`): 33,613 CPU s (560 CPU minutes of user and system time
from `/usr/bin/time`) and 1:38:16 (h:mm:ss) on this 8-core machine. The
flow bench took 11,706 CPU s (8 threads) and its layout fault 2,786 s. For its first 45 minutes a release run at lower priority and
another lane run shared the machine, and the benches' CPU read 60 to 80%
above the run at 20453b9 for the same simulations (lane 1,101 to 1,268 s,
strobe 1,548 to 1,969 s, model 334 to 426 s a corner). Under that load the
offset bench at ff_cold had not finished after its 40 minutes and gave no
value, so its time-out is now 60 minutes. Run alone with `signoff sim` on
36052a6 while the faults check ran, the offset bench at ff_cold gave
14.66 mV, 22.80 ps untrimmed and 1.92 ps after the trim loop, as at
20453b9, in 3,697 CPU s and about 34 minutes.

The training logic goes through the kit's stock OpenROAD flow in the flow
bench, whose figures from the run at 36052a6 are listed below (layout,
with the parasitics extracted from the routed block).

| Figure (flow bench, layout) | Value | Limit |
|---|---|---|
| routing violations, with unrouted nets | 0 | 0 |
| worst setup slack at the slow / fast library corner, 5% derate (ps) | 80.4 / 411.5 | 0 or more |
| worst hold slack at the slow / fast library corner, 5% derate (ps) | 58.9 / 19.3 | 0 or more |
| standard cells (fill excluded) / cell area (um2) | 24,715 / 3,243 | |
| core / die area (um2) | 6,764 / 7,476 | |
| CPU time of the bench (s) | 11,706 | 10 min (pending) |

Four planted faults, each a patch under `tests/faults/` applied by the
faults check to a copy of the project, were run again in the run at
36052a6. The figures of the faulted copies are listed below.

| Fault | Row it is aimed at | Faulted figure | Clean figure |
|---|---|---|---|
| tap_dac's code pins in reverse order | weight_optimum_board (model) | 29, 20, 29, 24 steps at tt, ss_hot, ss_cold, ff_cold | 7, 0, 5, 0 |
| tap_dac's bit-4 sources at half width | tap_span (resolve deck, schematic) | 80.2, 109.1, 73.6, 62.4 mV | 108.6, 147.5, 99.7, 84.5 |
| drive codes left out of the reset | logic_reset (Icarus) | 15 unknown outputs | 0 |
| detailed routing left off in the flow | flow_routed (flow bench, layout) | 24,085 violations (every signal net unrouted) | 0 |

The faults check counted three of the four as caught. It refused the
first, because weight_optimum_board already fails at tt and ss_cold without
the fault, although the fault moves it at ss_hot and ff_cold too (from 0 to
20 and 24 steps). It stands on `signoff/pending` until that row is met.

`make pop_lane` ran the lane on the package-on-package
channel at tt once (schematic, commit f70666e, `doc/pop_lane_tt.rst`):
0 errors in 128 read bits and 0 in 32 write bits, an eye of 0.762 UI on the
worse slice against the model's 0.771 UI (1.2%), with the logic's codes
strobe 57, Vref 47 and tap 1. `make stopped_strobe` ran the lane at tt with
a stopped and a missing strobe (schematic, commit 86e3b94,
`doc/lane_strobe_tt.rst`): rd_clk made no edge, but clk_a made one edge
236 ps after rd_gate closed in both cases (lane_stopped_strobe, pending).
The channel losses (8.00 dB and 3.00 dB at 4.8 GHz) are in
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
each writes its table into `doc`. `make pop_lane` runs the lane bench on
the package-on-package channel at `CORNER` (tt by default) and writes its
record into `doc`. `make stopped_strobe` runs the lane with a stopped and a
missing strobe at `CORNER` and counts the clock edges into
`doc/lane_strobe_CORNER.rst`. `make flow` runs the flow bench in `build/flow` (the
training logic through the kit's stock OpenROAD flow) and draws the routed
block into `doc/plots/flow_layout.png`. `make plots` remakes the committed
plots.

The project needs these tools on the machine, as the kit's image provides
them: ngspice 45 with OSDI, xschem, Icarus Verilog, Verilator, Yosys with
read_slang, the ASAP7 kit under `$PDK_ROOT`, the OpenROAD flow scripts under
`$FLOW_HOME` with OpenROAD and KLayout's Python module (`$PYTHON_EXE`), and
`signoff`, the sign-off
command that judges the project against the locked limits. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands on `signoff/pending`.

## Layout

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, with the reason for each size beside the device |
| `spice/` | hand-written SPICE levels above the leaf cells, up to the IP top `samphire_dq` |
| `rtl/` | the training logic `dq_byte_ctrl` and its bench top for Icarus (`rtl/bench/`) |
| `flow/` | the OpenROAD flow configuration, SDC and timing scripts of `dq_byte_ctrl` |
| `benches/` | the lane and model bench, the logic and flow benches, and the resolve, offset, strobe, write and deserialiser benches |
| `samphire/` | channels, netlist build, corner headers, block characterisation, the link model (`samphire/model/`), the training runner and the measurements |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and the notes on design failures |
| `tests/` | pytest tests of every measurement, the model and the netlists; the planted faults (`tests/faults/`); the logic bench's cases (`tests/cases/`, generated by `tests/cases/make_cases.py`, and the tt block parameters generated by `python3 -m samphire.characterise --corner tt --write tests/cases`) |

The plots in `doc/plots/` are made by the benches (`make plots`) and committed
as they came out.
