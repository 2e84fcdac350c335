* ----------------------------------------------------------------------------
* slave_delay.sp: quarter strobe period delay of both phases
* ----------------------------------------------------------------------------
.subckt slave_delay in inb vbias out outb vdd vss

* bias
xbias  vbias vbp vdd vss            delay_bias

* true phase
xt1    in    t1  vbias vbp vdd vss  delay_cell
xt2    t1    t2  vbias vbp vdd vss  delay_cell
xt3    t2    t3  vdd vss            inv
xt4    t3    out vdd vss            inv

* complement phase
xc1    inb   c1  vbias vbp vdd vss  delay_cell
xc2    c1    c2  vbias vbp vdd vss  delay_cell
xc3    c2    c3  vdd vss            inv
xc4    c3    outb vdd vss           inv

.ends
