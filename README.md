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
`signoff run` that `.ci/run` made on a clean clone at commit f88eb44 with an
empty HOME. That run passed: `make check` ended with SIGNOFF OPEN, because everything that failed stands on `signoff/pending`. Each lane run simulates one burst, so 128 read bits and 32 write
bits were compared at each corner, which proves no low error rate. The
lane's codes are those that the training logic found on the model at the
same corner for the lane's own bit.

The lane bench's figures are listed below for each corner.

| Figure (lane bench, schematic) | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| read errors / read bits | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 | 0 errors, 127 bits or more |
| write errors / write bits | 0 / 32 | 0 / 32 | 0 / 32 | 0 / 32 | 0 errors, 32 bits or more |
| write eye at the DRAM pad, width (UI) / margin over VDDQ/4 (mV) | 0.561 / 26.0 | 0.579 / 26.2 | 0.554 / 23.9 | 0.573 / 27.5 | |
| eye width after the DFE at +-25 mV about the trip points (UI) | 0.529 | 0.476 | 0.523 | 0.547 | 0.20 or more at ss |
| the model's eye at the same codes (UI) | 0.590 | 0.530 | 0.555 | 0.579 | |
| model against transistors, eye width (%) | 11.6 | 11.3 | 6.1 | 5.8 | 20 or less |
| trained sampling instant to the eye's centre (ps) | 9.2 | 3.1 | 1.0 | 5.7 | design target 5 |
| latency, first bit at the pad to the 8-bit word (ns) | 1.86 | 1.88 | 1.87 | 1.84 | 2.5 or less at ss |
| read energy (pJ/bit) | 0.248 | 0.216 | 0.215 | 0.276 | 0.6 or less at tt |
| word framing against an alignment search (bits) | 0 | 0 | 0 | 0 | 0 (own row) |
| trained codes: Vref / tap / strobe | 45 / 22 / 94 | 42 / 13 / 14 | 43 / 14 / 63 | 47 / 26 / 150 | from the logic |
| ODT code (ohm) | 16 (39.5) | 20 (40.5) | 18 (40.7) | 12 (41.0) | nearest 40 ohm |
| CPU time of the bench | 1200 s | 1105 s | 1266 s | 1981 s | 15 min (not met, pending) |

The model bench's figures are listed below. The model trains two bytes of
16 bits on each channel with the logic in Icarus, and a third byte with the
closed bit on the board channel.

| Figure (model bench, model) | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| trained weight from the brute-force optimum, board (steps) | 0 | 0 | 7 | 0 | 1 or less (not met at ss_cold, pending) |
| the same, package-on-package (steps) | 8 | 0 | 0 | 9 | 1 or less (not met at tt and ff_cold, pending) |
| board weight less package-on-package weight, smallest over 16 bits (steps) | 0 | 8 | 6 | 17 | 1 or more (not met at tt, pending) |
| bits trained to an error-free burst | 16 | 16 | 16 | 16 | 16 |
| closed bit flagged, and no other | 1 | 1 | 1 | 1 | 1 |
| timing margin at an estimated 1e-12 (UI) | 0.634 | 0.588 | 0.609 | 0.608 | 0.15 or more (stretch) |
| training time of a byte (us) | 119 | 102 | 107 | 147 | 20 or less (stretch, not met) |
| CPU time of the bench | 422 s | 384 s | 418 s | 454 s | 3 min (not met, pending) |

The margin at 1e-12 is an estimate that assumes 2 mV rms input noise, 1 ps
rms random jitter, random data and correct previous decisions.

The logic bench gave 2 failed cases of 14
(board and flat_top on the regenerated tt parameters, listed), cal_fail_flagged =
1 and 0 unknown outputs
after reset in Icarus, in 190 CPU seconds.

The block benches' figures are listed below, from the same run.

| Figure (block benches, schematic) | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| resolve time, 20 mV, tap settled within 10% (ps) | 48.0 | 70.1 | 56.6 | 43.2 | 90 or less at ss |
| tap span referred to the pad (mV) | 88.4 | 105.8 | 74.6 | 70.6 | 70 or more |
| DFE loop slack, clk_b 3 ps early (ps) | 44.9 | 23.0 | 35.5 | 58.5 | 0 or more (own row) |
| summer gain at tap code 0 / 31 | 1.91 / 1.66 | 1.28 / 0.89 | 2.46 / 2.25 | 2.29 / 2.17 | |
| strobe range (UI) | 1.98 | 1.97 | 1.97 | 1.99 | 1 or more at ss |
| largest strobe step (ps) | 3.01 | 3.61 | 3.72 | 1.82 | 5 or less at ss |
| strobe reversals | 2 | 5 | 4 | 0 | 0 (not met, pending) |
| clock duty-cycle error (ps) | 3.3 | 6.8 | 3.5 | 2.9 | |
| edges with a parked strobe / false edges at release | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 (own rows) |
| CPU time of the strobe bench | 3551 s | 3455 s | 3599 s | 3734 s | 20 min (not met, corners work) |

The benches print their own CPU time. In the run at f88eb44 the lane bench took 1,105 to 1,981 CPU seconds a corner (the transient alone 728 to 1,550; ff_cold runs at a 2 ps maximum step), the model bench 384 to 454, the resolve bench 87 to 93, the logic bench 190 to 190 and the strobe bench, which sweeps all 256 codes at a 1 ps step, 3,455 to 3,734. The whole `.ci/run` took 371 CPU minutes (user and system time from `/usr/bin/time`) and 1:06:12 (h:mm:ss) on this 8-core machine, against the 200 CPU minutes that a 2-core CI machine allows. This and the lane's miss of its 15-minute budget are listed (ci_cpu, lane_cpu).

The offset bench, the wire-load report, the logic's OpenROAD flow, the
package-on-package lane and the planted faults are not built yet, and their
rows stand on `signoff/pending` with every other open item. The channel
losses (8.00 dB and 3.00 dB at 4.8 GHz) are in `doc/plots/channel_loss.png`,
from the channel model. `doc/plots/training_trace.png` (the three eye widths
against the tap code on both channels, with the trained and the
brute-force codes) and `doc/plots/bathtub.png` come from the model bench at
ss_hot (`make plots`, a development run on the tree of commit 269ae78). `doc/plots/eye_tt.png`
is from the first lane, before this training work, with its stated codes.

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind. Each
installs what it needs (Debian and Python packages) before it runs.

| Command | What it does |
|---|---|
| `make lane` | builds the netlists and channels, then characterises the blocks, trains the lane's byte on the model with the logic in Icarus and runs the whole transistor lane with those codes at typical (`CORNER=ss_hot` and so on for another corner) |
| `make check` | builds everything, lints and synthesises the logic, runs the tests, prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/` |

`.ci/run` calls `make check`. The other benches run alone with
`make model` (the model bench: both channels, 16 bits and the closed bit),
`make logic` (the logic bench and the Icarus reset test), `make resolve`,
`make strobe`, `python3 benches/offset.py`, `python3 benches/write.py` and
`python3 benches/des.py`. `make crossed` runs each block's bench at the
crossed corners and `make wireloads` every corner bench with doubled wire
loads, and each writes its table into `doc`. `make plots` remakes the
committed plots.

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
