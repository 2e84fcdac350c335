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

RESULTS_TABLE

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
