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
`signoff run` that `.ci/run` made on a clean clone at commit 17ac9d9 with an
empty HOME. That run did not pass: at ss_cold and ff_cold the lane bench
stopped before its lane, because the write path's launch-timing run found no
operating point, so those columns are empty (n/a). The fix (1 Gohm shunts in
the write bench's decks) is in the next commit, and the whole run was not
repeated after it. Each lane run simulates one burst, so 128 read bits and 32 write
bits were compared at each corner, which proves no low error rate. The
lane's codes are those that the training logic found on the model at the
same corner for the lane's own bit.

The lane bench's figures are listed below for each corner.

| Figure (lane bench, schematic) | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| read errors / read bits | 0 / 128 | 0 / 128 | n/a / n/a | n/a / n/a | 0 errors, 127 bits or more |
| write errors / write bits | 0 / 32 | 0 / 32 | n/a / n/a | n/a / n/a | 0 errors, 32 bits or more |
| write eye at the DRAM pad, width (UI) / margin over VDDQ/4 (mV) | 0.561 / 26.0 | 0.579 / 26.2 | n/a / n/a | n/a / n/a | |
| eye width after the DFE at +-25 mV about the trip points (UI) | 0.487 | 0.474 | n/a | n/a | 0.20 or more at ss |
| the model's eye at the same codes (UI) | 0.556 | 0.530 | n/a | n/a | |
| model against transistors, eye width (%) | 14.1 | 11.9 | n/a | n/a | 20 or less |
| trained sampling instant to the eye's centre (ps) | 9.6 | 3.2 | n/a | n/a | design target 5 |
| latency, first bit at the pad to the 8-bit word (ns) | 1.86 | 1.88 | n/a | n/a | 2.5 or less at ss |
| read energy (pJ/bit) | 0.248 | 0.216 | n/a | n/a | 0.6 or less at tt |
| word framing against an alignment search (bits) | 0 | 0 | n/a | n/a | 0 (own row) |
| trained codes: Vref / tap / strobe | 44 / 22 / 94 | 42 / 13 / 14 | n/a / n/a / n/a | n/a / n/a / n/a | from the logic |
| ODT code (ohm) | 16 (39.5) | 20 (40.5) | n/a (n/a) | n/a (n/a) | nearest 40 ohm |
| CPU time of the bench | 1421 s | 1362 s | n/a | n/a | 15 min (not met, pending) |

The model bench's figures are listed below. The model trains two bytes of
16 bits on each channel with the logic in Icarus, and a third byte with the
closed bit on the board channel.

| Figure (model bench, model) | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| trained weight from the brute-force optimum, board (steps) | 4 | 3 | 6 | 5 | 1 or less (not met, pending) |
| the same, package-on-package (steps) | 9 | 4 | 4 | 8 | 1 or less (not met, pending) |
| board weight less package-on-package weight, smallest over 16 bits (steps) | 4 | 7 | 8 | 15 | 1 or more |
| bits trained to an error-free burst | 16 | 16 | 16 | 16 | 16 |
| closed bit flagged, and no other | 1 | 1 | 1 | 1 | 1 |
| timing margin at an estimated 1e-12 (UI) | 0.605 | 0.588 | 0.579 | 0.608 | 0.15 or more (stretch) |
| training time of a byte (us) | 116 | 104 | 106 | 141 | 20 or less (stretch, not met) |
| CPU time of the bench | 444 s | 407 s | 462 s | 485 s | 3 min (not met, pending) |

The margin at 1e-12 is an estimate that assumes 2 mV rms input noise, 1 ps
rms random jitter, random data and correct previous decisions.

The logic bench gave 1 failed case of 13
(the window across the strobe code wrap, listed), cal_fail_flagged =
1 and 0 unknown outputs
after reset in Icarus, in 203 CPU seconds.

The block benches' figures are listed below, from the same run.

| Figure (block benches, schematic) | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| resolve time, 20 mV, tap settled within 10% (ps) | 48.0 | 70.1 | 56.6 | 43.2 | 90 or less at ss |
| tap span referred to the pad (mV) | 88.4 | 105.8 | 74.6 | 70.6 | 70 or more |
| DFE loop slack, clk_b 3 ps early (ps) | 44.9 | 23.0 | 35.5 | 58.5 | 0 or more (own row) |
| summer gain at tap code 0 / 31 | 1.91 / 1.66 | 1.28 / 0.89 | 2.46 / 2.25 | 2.29 / 2.17 | |
| strobe range (UI) | n/a | n/a | n/a | n/a | 1 or more at ss |
| largest strobe step (ps) | n/a | n/a | n/a | n/a | 5 or less at ss |
| strobe reversals | n/a | n/a | n/a | n/a | 0 (not met, pending) |
| clock duty-cycle error (ps) | n/a | n/a | n/a | n/a | |
| edges with a parked strobe / false edges at release | n/a / n/a | n/a / n/a | n/a / n/a | n/a / n/a | 0 (own rows) |
| CPU time of the strobe bench | n/a | n/a | n/a | n/a | budget 20 min |

The strobe bench had not finished in that run when these tables were
written, so its column entries are empty (n/a). Its figures from the run
before the training work, without the dqs_rx repair, are in the datasheet.

The benches print their own CPU time. In the run at 17ac9d9 the lane bench
took 1,362 to 1,421 CPU seconds a corner, the model bench 407 to 485, the
resolve bench about 105 and the logic bench 203, and the strobe bench, which
sweeps all 256 codes at a 1 ps step, took about 45 CPU minutes a corner in the
earlier landed runs. A whole CI run is therefore about 300 CPU minutes,
against the 200 that a 2-core CI machine allows. This and the lane's miss of
its 15-minute budget are listed (ci_cpu, lane_cpu).

The offset bench, the wire-load report, the logic's OpenROAD flow, the
package-on-package lane and the planted faults are not built yet, and their
rows stand on `signoff/pending` with every other open item. The channel
losses (8.00 dB and 3.00 dB at 4.8 GHz) are in `doc/plots/channel_loss.png`,
from the channel model. `doc/plots/training_trace.png` (the three eye widths
against the tap code on both channels, with the trained and the
brute-force codes) and `doc/plots/bathtub.png` come from the model bench at
ss_hot (`make plots`, a development run at commit e89a355). `doc/plots/eye_tt.png`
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
`make strobe`, `python3 benches/write.py` and `python3 benches/des.py`.
`make plots` remakes the committed plots.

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
| `benches/` | the lane and model bench, the logic bench, and the resolve, strobe, write and deserialiser benches |
| `samphire/` | channels, netlist build, corner headers, block characterisation, the link model (`samphire/model/`), the training runner and the measurements |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and the notes on design failures |
| `tests/` | pytest tests of every measurement, the model and the netlists; the logic bench's cases (`tests/cases/`, generated by `tests/cases/make_cases.py`, and the tt block parameters generated by `python3 -m samphire.characterise --corner tt --write tests/cases`) |

The plots in `doc/plots/` are made by the benches (`make plots`) and committed
as they came out.
