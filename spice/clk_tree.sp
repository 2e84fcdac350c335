* ----------------------------------------------------------------------------
* clk_tree.sp: clock gate, word-clock divider and word valid
* ----------------------------------------------------------------------------
.subckt clk_tree in rst clk clk4 word_valid vdd vss

* release latch, transparent only while in is low
xrb    rst   rstb  vdd vss                   inv
xib    in    inb   vdd vss                   inv
xlat   rstb  inb   enable enableb vdd vss    dlatch

* gate and sampling clock drive
xgate  in    enable gclkb vdd vss            nand2
xg1    gclkb gclk  vdd vss                   inv
xg2    gclk  clkb  vdd vss                   inv4
xg3a   clkb  clk   vdd vss                   inv4
xg3b   clkb  clk   vdd vss                   inv4
xg3c   clkb  clk   vdd vss                   inv4

* divide by 4 on the falling edge
xdclk  gclk  dclk  vdd vss                   inv
xd1    q2b   dclk  rst q1 q1b vdd vss        dffr
xd2    q1    dclk  rst q2 q2b vdd vss        dffr

* word clock drive
xw1    q2b   w1    vdd vss                   inv
xw2    w1    w2    vdd vss                   inv4
xw3a   w2    clk4  vdd vss                   inv4
xw3b   w2    clk4  vdd vss                   inv4

* word valid on the second word clock
xv1    vdd   clk4  rst v1 v1b vdd vss        dffr
xv2    v1    clk4  rst word_valid wvb vdd vss dffr

.ends
