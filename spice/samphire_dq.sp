* ----------------------------------------------------------------------------
* samphire_dq.sp: one DQ bit with its byte's strobe path
* ----------------------------------------------------------------------------
* Supplies are split by what the read energy counts: vdd_rx (summers, tap
* DACs, slicers), vdd_des (deserialisers), vdd_clk (the bit's clock
* buffers), vdd_strobe (receiver to clock tree, one eighth counted), vdd_tx
* (write path and strobe termination) and vdd_load (the other seven bits'
* clock loads).
.subckt samphire_dq dq dqs_t dqs_c vref rd_gate rx_rst vbias ibias_a ibias_b iref_a iref_b
+ weight0 weight0_n weight1 weight1_n thermometer1 thermometer1_n thermometer2 thermometer2_n
+ thermometer3 thermometer3_n thermometer4 thermometer4_n thermometer5 thermometer5_n
+ thermometer6 thermometer6_n thermometer7 thermometer7_n thermometer8 thermometer8_n
+ thermometer9 thermometer9_n thermometer10 thermometer10_n thermometer11 thermometer11_n
+ thermometer12 thermometer12_n thermometer13 thermometer13_n thermometer14 thermometer14_n
+ thermometer15 thermometer15_n weight6 weight6_n select_a select_a_n select_b select_b_n
+ dcc_a0 dcc_a1 dcc_a2 dcc_a3 dcc_a4 dcc_a5 dcc_b0 dcc_b1 dcc_b2 dcc_b3 dcc_b4 dcc_b5
+ tc0 tc1 tc2 tc3 tc4 pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 odt0 odt1 odt2 odt3 odt4 odt_en
+ wck tx_rst tx0 tx1 tx2 tx3 tx4 tx5 tx6 tx7 wr_clk rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 rd_clk
+ word_valid vddq vdd_rx vdd_des vdd_clk vdd_strobe vdd_tx vdd_load vss

* ----------------------------------------------------------------------------
* Pads
* ----------------------------------------------------------------------------
cpad_dq    dq    vss {250f*cscale}
cpad_dqs_t dqs_t vss {250f*cscale}
cpad_dqs_c dqs_c vss {250f*cscale}

* ----------------------------------------------------------------------------
* Write path and terminations
* ----------------------------------------------------------------------------
* The DQ driver's pull-down legs terminate the pad in read (odt_en high).
xtx     wck tx_rst tx0 tx1 tx2 tx3 tx4 tx5 tx6 tx7 pu0 pu1 pu2 pu3 pu4
+       pd0 pd1 pd2 pd3 pd4 odt0 odt1 odt2 odt3 odt4 odt_en wr_clk dq
+       vddq vdd_tx vss tx_path
xodt_t  odt0 odt1 odt2 odt3 odt4 odt_en dqs_t vddq vdd_tx vss dqs_odt
xodt_c  odt0 odt1 odt2 odt3 odt4 odt_en dqs_c vddq vdd_tx vss dqs_odt

* ----------------------------------------------------------------------------
* Read data path
* ----------------------------------------------------------------------------
xpair   dq vref clk_a clk_b tc0 tc1 tc2 tc3 tc4 ibias_a ibias_b iref_a iref_b
+       qa qa_b qb qb_b vdd_rx vss dfe_pair

* The slicers' clocks come from clk_buf alone. The deserialisers take their
* own buffers from clk, so their flops don't unbalance clk_a against clk_b.
xclkbuf clk clkb clk_a clk_b vdd_clk vss clk_buf
xdcb    clk dclk_b vdd_clk vss inv4
xdca    dclk_b dclk_a vdd_clk vss inv4

* rx_word bit 2k is slicer A's k-th oldest bit and bit 2k+1 slicer B's.
xdesa   qa dclk_a dclk_a rd_clk rx0 rx2 rx4 rx6 vdd_des vss des_1to4
xdesb   qb dclk_b dclk_a rd_clk rx1 rx3 rx5 rx7 vdd_des vss des_1to4

* ----------------------------------------------------------------------------
* Strobe path and the byte's other seven bits
* ----------------------------------------------------------------------------
xstrobe dqs_t dqs_c rd_gate vbias
+       weight0 weight0_n weight1 weight1_n thermometer1 thermometer1_n thermometer2 thermometer2_n
+       thermometer3 thermometer3_n thermometer4 thermometer4_n thermometer5 thermometer5_n
+       thermometer6 thermometer6_n thermometer7 thermometer7_n thermometer8 thermometer8_n
+       thermometer9 thermometer9_n thermometer10 thermometer10_n thermometer11 thermometer11_n
+       thermometer12 thermometer12_n thermometer13 thermometer13_n thermometer14 thermometer14_n
+       thermometer15 thermometer15_n weight6 weight6_n select_a select_a_n select_b select_b_n
+       dcc_a0 dcc_a1 dcc_a2 dcc_a3 dcc_a4 dcc_a5 dcc_b0 dcc_b1 dcc_b2 dcc_b3 dcc_b4 dcc_b5
+       rx_rst clk clkb rd_clk word_valid vdd_strobe vss strobe_path
xload1  clk clkb rd_clk vdd_load vss bit_clock_load
xload2  clk clkb rd_clk vdd_load vss bit_clock_load
xload3  clk clkb rd_clk vdd_load vss bit_clock_load
xload4  clk clkb rd_clk vdd_load vss bit_clock_load
xload5  clk clkb rd_clk vdd_load vss bit_clock_load
xload6  clk clkb rd_clk vdd_load vss bit_clock_load
xload7  clk clkb rd_clk vdd_load vss bit_clock_load

.ends samphire_dq
