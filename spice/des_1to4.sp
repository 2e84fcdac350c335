* ----------------------------------------------------------------------------
* des_1to4.sp: 1:4 deserialiser of one slicer
* ----------------------------------------------------------------------------
.subckt des_1to4 d clks clkr clk4 q0 q1 q2 q3 vdd vss

* sample on the slicer's own clock
xsample   d      clks   held  held_b  vdd vss  dff

* Slicer B's bit is retimed half a strobe period after it was sampled,
* because its clks is the complement of clkr.
xshift0   held   clkr   r0    r0_b    vdd vss  dff
xshift1   r0     clkr   r1    r1_b    vdd vss  dff
xshift2   r1     clkr   r2    r2_b    vdd vss  dff
xshift3   r2     clkr   r3    r3_b    vdd vss  dff

* word capture, q0 oldest
xcapture0 r3     clk4   q0    q0_b    vdd vss  dff
xcapture1 r2     clk4   q1    q1_b    vdd vss  dff
xcapture2 r1     clk4   q2    q2_b    vdd vss  dff
xcapture3 r0     clk4   q3    q3_b    vdd vss  dff
.ends des_1to4
