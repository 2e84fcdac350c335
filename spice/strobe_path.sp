* ----------------------------------------------------------------------------
* strobe_path.sp: DQS receiver to the byte clock tree
* ----------------------------------------------------------------------------
.subckt strobe_path dqs_t dqs_c rd_gate vbias
+ weight0 weight0_n weight1 weight1_n thermometer1 thermometer1_n thermometer2 thermometer2_n
+ thermometer3 thermometer3_n thermometer4 thermometer4_n thermometer5 thermometer5_n
+ thermometer6 thermometer6_n thermometer7 thermometer7_n thermometer8 thermometer8_n
+ thermometer9 thermometer9_n thermometer10 thermometer10_n thermometer11 thermometer11_n
+ thermometer12 thermometer12_n thermometer13 thermometer13_n thermometer14 thermometer14_n
+ thermometer15 thermometer15_n weight6 weight6_n select_a select_a_n select_b select_b_n
+ dcc_a0 dcc_a1 dcc_a2 dcc_a3 dcc_a4 dcc_a5 dcc_b0 dcc_b1 dcc_b2 dcc_b3 dcc_b4 dcc_b5
+ rst clk clkb clk4 word_valid vdd vss

xrx    dqs_t dqs_c rd_gate p0 p180 vdd vss      dqs_rx
xsd    p0 p180 vbias p90 p270 vdd vss           slave_delay
xqi    p0 p90 p180 p270
+      weight0 weight0_n weight1 weight1_n thermometer1 thermometer1_n thermometer2 thermometer2_n
+      thermometer3 thermometer3_n thermometer4 thermometer4_n thermometer5 thermometer5_n
+      thermometer6 thermometer6_n thermometer7 thermometer7_n thermometer8 thermometer8_n
+      thermometer9 thermometer9_n thermometer10 thermometer10_n thermometer11 thermometer11_n
+      thermometer12 thermometer12_n thermometer13 thermometer13_n thermometer14 thermometer14_n
+      thermometer15 thermometer15_n weight6 weight6_n select_a select_a_n select_b select_b_n
+      vbias iclk iclkb vdd vss                  quad_interp
xct    iclk iclkb rst
+      dcc_a0 dcc_a1 dcc_a2 dcc_a3 dcc_a4 dcc_a5 dcc_b0 dcc_b1 dcc_b2 dcc_b3 dcc_b4 dcc_b5
+      clk clkb clk4 word_valid vdd vss          clk_tree

.ends
