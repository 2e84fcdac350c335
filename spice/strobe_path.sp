* ----------------------------------------------------------------------------
* strobe_path.sp: DQS receiver to the byte clock tree
* ----------------------------------------------------------------------------
.subckt strobe_path dqs_t dqs_c rd_gate vbias code0 code1 code2 code3 code4 code5 code6 code7 rst clk clkb clk4 word_valid vdd vss

xrx    dqs_t dqs_c rd_gate p0 p180 vdd vss      dqs_rx
xsd    p0 p180 vbias p90 p270 vdd vss           slave_delay
xqi    p0 p90 p180 p270 code0 code1 code2 code3 code4 code5 code6 code7
+      vbias iclk iclkb vdd vss                  quad_interp
xct    iclk iclkb rst clk clkb clk4 word_valid vdd vss  clk_tree

.ends
