# samphire-dq

samphire-dq is one DQ bit of an application processor's LPDDR5X-style DRAM
interface at 9.6 Gb/s, with the strobe path of its byte, designed at
transistor level on the ASAP7 predictive FinFET kit and simulated in ngspice.
The read receiver is a single-ended summer with a one-tap DFE in direct
feedback, sampled at half rate by two StrongARM slicers on the two edges of
the delayed read strobe. The write path serialises an 8-bit word at 1.2 GHz
into a segmented NMOS driver whose pull-down legs are the 40 ohm termination
in read.

```
 bench DRAM        channel              samphire-dq
 40 ohm at VDDQ   +---------+  dq   +-- dq_drv (segments; pull-down legs are the 40 ohm ODT in read)
 200 fF pad ------| RLGC +  |---o---+-- rx_summer A --- slicer A --+-- des_1to4 A --+
                  | via     |       |     ^ tap_dac A     ^ clk_a   |                +-- rx_word[7:0] @ 1.2 GHz
                  +---------+       +-- rx_summer B --- slicer B --+-- des_1to4 B --+
                                    |     ^ tap_dac B     ^ clk_b   |
                             vref --+   decision A steers tap B, decision B steers tap A
 dqs_t/dqs_c ----- channel --- dqs_rx (rd_gate) -- slave_delay (T/4) -- quad_interp -- clk_tree --> clk, rd_clk, word_valid
 wck (4.8 GHz) --- tx_clkdiv -- ser_8to2 (tx_word[7:0] @ 1.2 GHz) -- tx_mux2 -- predriver -- dq_drv
```

## Results

All figures below come from the schematic (transistor netlists with the
0.15 fF wire loads, no layout), from the `signoff run` that `.ci/run` made on
a clean clone at commit 185770d. The benches have not changed since. Each
lane run simulates one burst, so 128 read bits and 32 write bits were
compared at each corner. That proves no low error rate.

The lane bench's figures are listed below for each corner.

| Figure (lane bench) | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| read errors / read bits | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 | 0 errors, 127 bits or more |
| write errors / write bits | 0 / 32 | 0 / 32 | 0 / 32 | 0 / 32 | 0 errors, 32 bits or more |
| eye width after the DFE at Vref +-25 mV (UI) | 0.420 | 0.406 | 0.429 | 0.457 | 0.20 or more at ss |
| latency, first bit at the pad to the 8-bit word (ns) | 1.46 | 1.39 | 1.68 | 1.65 | 2.5 or less at ss |
| read energy (pJ/bit) | 0.248 | 0.215 | 0.216 | 0.279 | 0.6 or less at tt |
| word framing against an alignment search (bits) | 0 | 0 | 0 | 0 | 0 (own row) |
| codes: Vref / tap / strobe | 43 / 12 / 106 | 46 / 11 / 156 | 44 / 15 / 70 | 40 / 14 / 164 | stated calculation |

With the tap held at code 0, the same bench at tt gave an eye of 0.20 UI
against 0.46 UI at tap code 12 (`doc/plots/eye_tt.png`, from two `make lane`
style runs of this lane at tt before the preamble was lengthened).

The block benches' figures are listed below, from the same signoff run.

| Figure (block benches) | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| resolve time, 20 mV, tap settled within 10% (ps) | 48.0 | 70.1 | 56.6 | 43.2 | 90 or less at ss |
| tap span referred to the pad (mV) | 88.4 | 105.8 | 74.6 | 70.6 | 70 or more |
| DFE loop slack, clk_b 3 ps early (ps) | 44.9 | 23.0 | 35.5 | 58.5 | 0 or more (own row) |
| summer gain at tap code 0 / 31 | 1.91 / 1.66 | 1.28 / 0.89 | 2.46 / 2.25 | 2.29 / 2.17 | |
| strobe range (UI) | 1.98 | 1.97 | 1.97 | 1.99 | 1 or more at ss |
| largest strobe step (ps) | 3.05 | 3.91 | 3.76 | 1.83 | 5 or less at ss |
| strobe reversals | 2 | 5 | 4 | 0 | 0 (not met, pending) |
| clock duty-cycle error (ps) | 3.8 | 8.2 | 4.5 | 3.2 | |
| edges with a parked strobe / false edges at release | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 (own rows) |

The offset, the link model, the training logic and its flow are not built
yet, and their rows stand on `signoff/pending` with every other open item.
The channel losses (8.00 dB and 3.00 dB at 4.8 GHz) are in
`doc/plots/channel_loss.png`, from the channel model.

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind. Each
installs what it needs (Debian and Python packages) before it runs.

| Command | What it does |
|---|---|
| `make lane` | builds the netlists and channels, then runs the whole transistor lane at typical (`CORNER=ss_hot` and so on for another corner) |
| `make check` | builds everything, runs the tests, prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/` |

`.ci/run` calls `make check`. The block benches run alone with `make resolve`,
`make strobe` and `python3 benches/write.py`, `python3 benches/des.py`.

The project needs these tools on the machine, as the kit's image provides
them: ngspice 45 with OSDI, xschem, the ASAP7 kit under `$PDK_ROOT`, and
`signoff`, the sign-off command that judges the project against the locked
limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands on `signoff/pending`.

## Layout

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, with the reason for each size beside the device |
| `spice/` | hand-written SPICE levels above the leaf cells, up to the IP top `samphire_dq` |
| `benches/` | the lane, resolve, strobe, write and deserialiser benches |
| `samphire/` | channels, netlist build, corner headers, the lane's code calculation and the measurements |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and the notes on design failures |
| `tests/` | pytest tests of every measurement and of the lane netlist |

The plots in `doc/plots/` are made by the benches (`make plots`) and committed
as they came out.
