* ----------------------------------------------------------------------------
* clk_tree.sp: clock gate, duty-cycle trim, word-clock divider and word valid
* ----------------------------------------------------------------------------
.subckt clk_tree in inb rst dcc_a0 dcc_a1 dcc_a2 dcc_a3 dcc_a4 dcc_a5
+ dcc_b0 dcc_b1 dcc_b2 dcc_b3 dcc_b4 dcc_b5 clk clkb clk4 word_valid vdd vss

* release latches
* The true gate opens only while in is low. The complement gate copies it
* only while inb is low, so clkb starts half a period after the first clk edge.
xrb    rst   rstb  vdd vss                   inv
xin    in    in_n  vdd vss                   inv
xinb   inb   inb_n vdd vss                   inv
xlat   rstb  in_n  enable enable_n vdd vss   dlatch
xlatb  enable inb_n enableb enableb_n vdd vss dlatch

* gate and sampling clock drive, true phase
* xg1 is an inv4 because the trim bank hangs up to 441 fins on gclk.
xgate  in    enable gclkb vdd vss            nand2
xg1    gclkb gclk  vdd vss                   inv4
xg2    gclk  clkd  vdd vss                   inv4
xg3a   clkd  clk   vdd vss                   inv4
xg3b   clkd  clk   vdd vss                   inv4
xg3c   clkd  clk   vdd vss                   inv4

* gate and sampling clock drive, complement phase
xgateb inb   enableb bclkb vdd vss           nand2
xgb1   bclkb bclk  vdd vss                   inv4
xgb2   bclk  clkbd vdd vss                   inv4
xgb3a  clkbd clkb  vdd vss                   inv4
xgb3b  clkbd clkb  vdd vss                   inv4
xgb3c  clkbd clkb  vdd vss                   inv4

* duty-cycle trim
* Each bank loads the two stages after its gate, because one stage saturates
* near 19 ps at tt as its edge stops reaching the rail within half a period.
* Both banks are always present, so code 0 loads the phases alike.
xtrima gclk  clkd  dcc_a0 dcc_a1 dcc_a2 dcc_a3 dcc_a4 dcc_a5 vdd vss dcc_bank
xtrimb bclk  clkbd dcc_b0 dcc_b1 dcc_b2 dcc_b3 dcc_b4 dcc_b5 vdd vss dcc_bank

* load balance
* Every bit of the byte hangs one deserialiser inv4 on clk, so clkb carries
* eight dummies, and bclk one inv for the divider's on gclk.
xbdclk bclk  bdclk vdd vss                   inv
xdum1  clkb  dum1  vdd vss                   inv4
xdum2  clkb  dum2  vdd vss                   inv4
xdum3  clkb  dum3  vdd vss                   inv4
xdum4  clkb  dum4  vdd vss                   inv4
xdum5  clkb  dum5  vdd vss                   inv4
xdum6  clkb  dum6  vdd vss                   inv4
xdum7  clkb  dum7  vdd vss                   inv4
xdum8  clkb  dum8  vdd vss                   inv4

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
