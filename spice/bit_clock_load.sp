* ----------------------------------------------------------------------------
* bit_clock_load.sp: clock load of one other bit of the byte
* ----------------------------------------------------------------------------
* The clock buffers are the real cells. The pins they drive are lumped into
* capacitors of the same charge per rising edge at tt, to keep seven bits'
* slicers and flops out of the lane's transient: 2.4 fF a slicer clock pin,
* and 0.37 fF a dff clock pin (nine on dclk_a, one on dclk_b, eight on clk4).
.subckt bit_clock_load clk clkb clk4 vdd vss

* sampling clocks
xbuf   clk clkb clk_a clk_b vdd vss clk_buf
cla    clk_a vss {2.4f*cscale}
clb    clk_b vss {2.4f*cscale}

* deserialiser clocks
xdcb   clk dclk_b vdd vss inv4
xdca   dclk_b dclk_a vdd vss inv4
cdca   dclk_a vss {3.3f*cscale}
cdcb   dclk_b vss {0.37f*cscale}
cdc4   clk4 vss {3.0f*cscale}

.ends bit_clock_load
