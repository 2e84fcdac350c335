* ----------------------------------------------------------------------------
* tx_clkdiv.sp: write clock buffer and dividers by 2 and 4
* ----------------------------------------------------------------------------
.subckt tx_clkdiv wck rst clk clk2 clk4 wr_clk vdd vss

* 4.8 GHz buffer
Xwck_in   wck     wck_b   vdd vss inv
Xwck_buf  wck_b   clk     vdd vss inv4

* divide by 2
Xdiv2     clk2_b  clk     rst clk2_q clk2_b vdd vss dffr
Xclk2_buf clk2_b  clk2    vdd vss inv4

* divide by 4, word clock
Xdiv4     clk4_b  clk2    rst clk4_q clk4_b vdd vss dffr
Xclk4_buf clk4_b  clk4    vdd vss inv4
Xwr_buf   clk4_b  wr_clk  vdd vss inv4

.ends tx_clkdiv
