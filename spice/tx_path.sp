* ----------------------------------------------------------------------------
* tx_path.sp: write path from wck and tx_word to the pad
* ----------------------------------------------------------------------------
.subckt tx_path wck rst d0 d1 d2 d3 d4 d5 d6 d7 pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 odt0 odt1 odt2 odt3 odt4 odt_en wr_clk dq vddq vdd vss

* clocks
Xclkdiv  wck rst clk clk2 clk4 wr_clk vdd vss tx_clkdiv

* serialiser and 9.6 Gb/s mux
Xser     d0 d1 d2 d3 d4 d5 d6 d7 clk clk2 clk4 even evenb odd oddb vdd vss ser_8to2
Xmux     even evenb odd oddb clk data datab vdd vss tx_mux2

* static segment enables
* odt_en turns both data paths off, so read needs no change of the drive codes.
Xodt_inv   odt_en     odt_en_b   vdd vss inv
Xpu_nand0  pu0        odt_en_b   pu_en_b0   vdd vss nand2
Xpu_inv0   pu_en_b0   pu_en0     vdd vss inv
Xpd_nand0  pd0        odt_en_b   pd_en_b0   vdd vss nand2
Xpd_inv0   pd_en_b0   pd_en0     vdd vss inv
Xodt_nand0 odt0       odt_en     odt_on_b0  vdd vss nand2
Xodt_inv0  odt_on_b0  odt_on0    vdd vss inv
Xpu_nand1  pu1        odt_en_b   pu_en_b1   vdd vss nand2
Xpu_inv1   pu_en_b1   pu_en1     vdd vss inv
Xpd_nand1  pd1        odt_en_b   pd_en_b1   vdd vss nand2
Xpd_inv1   pd_en_b1   pd_en1     vdd vss inv
Xodt_nand1 odt1       odt_en     odt_on_b1  vdd vss nand2
Xodt_inv1  odt_on_b1  odt_on1    vdd vss inv
Xpu_nand2  pu2        odt_en_b   pu_en_b2   vdd vss nand2
Xpu_inv2   pu_en_b2   pu_en2     vdd vss inv
Xpd_nand2  pd2        odt_en_b   pd_en_b2   vdd vss nand2
Xpd_inv2   pd_en_b2   pd_en2     vdd vss inv
Xodt_nand2 odt2       odt_en     odt_on_b2  vdd vss nand2
Xodt_inv2  odt_on_b2  odt_on2    vdd vss inv
Xpu_nand3  pu3        odt_en_b   pu_en_b3   vdd vss nand2
Xpu_inv3   pu_en_b3   pu_en3     vdd vss inv
Xpd_nand3  pd3        odt_en_b   pd_en_b3   vdd vss nand2
Xpd_inv3   pd_en_b3   pd_en3     vdd vss inv
Xodt_nand3 odt3       odt_en     odt_on_b3  vdd vss nand2
Xodt_inv3  odt_on_b3  odt_on3    vdd vss inv
Xpu_nand4  pu4        odt_en_b   pu_en_b4   vdd vss nand2
Xpu_inv4   pu_en_b4   pu_en4     vdd vss inv
Xpd_nand4  pd4        odt_en_b   pd_en_b4   vdd vss nand2
Xpd_inv4   pd_en_b4   pd_en4     vdd vss inv
Xodt_nand4 odt4       odt_en     odt_on_b4  vdd vss nand2
Xodt_inv4  odt_on_b4  odt_on4    vdd vss inv

* predrivers, one per segment, sized with its legs
Xpre0 data datab pu_en0 pd_en0 odt_on0 pu_gate0 pd_gate0 vdd vss predriver legs=1
Xpre1 data datab pu_en1 pd_en1 odt_on1 pu_gate1 pd_gate1 vdd vss predriver legs=2
Xpre2 data datab pu_en2 pd_en2 odt_on2 pu_gate2 pd_gate2 vdd vss predriver legs=4
Xpre3 data datab pu_en3 pd_en3 odt_on3 pu_gate3 pd_gate3 vdd vss predriver legs=8
Xpre4 data datab pu_en4 pd_en4 odt_on4 pu_gate4 pd_gate4 vdd vss predriver legs=16

* driver
Xdrv     pu_gate0 pu_gate1 pu_gate2 pu_gate3 pu_gate4 pd_gate0 pd_gate1 pd_gate2 pd_gate3 pd_gate4 dq vddq vss dq_drv

.ends tx_path
