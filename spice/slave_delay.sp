* ----------------------------------------------------------------------------
* slave_delay.sp: quarter strobe period delay of both phases
* ----------------------------------------------------------------------------
.subckt slave_delay in inb vbias out outb vdd vss

* bias
xbias  vbias vbp vdd vss            delay_bias

* true phase
* An inv4 takes each phase from dqs_rx, so the receiver drives 16 fins here
* and not the 64 switch fins of a delay cell. The starved edges then pass
* an inv4 whose 8-fin devices hold the trip-point spread on the slow edge.
xt1    in    t1  vdd vss            inv4
xt2    t1    t2  vbias vbp vdd vss  delay_cell
xt3    t2    t3  vbias vbp vdd vss  delay_cell
xt4    t3    out vdd vss            inv4

* complement phase
xc1    inb   c1  vdd vss            inv4
xc2    c1    c2  vbias vbp vdd vss  delay_cell
xc3    c2    c3  vbias vbp vdd vss  delay_cell
xc4    c3    outb vdd vss           inv4

* starved-node loads
* 8 fF puts vbias at 0.38 V at tt (gm/Id about 10 /V). More load moves it
* nearer 8 /V but leaves no range at ss_hot, where vbias = VDD already gives
* 49.0 ps against the 52.1 ps target.
cl1    t2    vss  {8f*cscale}
cl2    t3    vss  {8f*cscale}
cl3    c2    vss  {8f*cscale}
cl4    c3    vss  {8f*cscale}

.ends
