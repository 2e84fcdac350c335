* ----------------------------------------------------------------------------
* quad_interp.sp: 8-bit quadrant phase interpolator
* ----------------------------------------------------------------------------
.subckt quad_interp p0 p90 p180 p270
+ weight0 weight0_n weight1 weight1_n thermometer1 thermometer1_n thermometer2 thermometer2_n
+ thermometer3 thermometer3_n thermometer4 thermometer4_n thermometer5 thermometer5_n
+ thermometer6 thermometer6_n thermometer7 thermometer7_n thermometer8 thermometer8_n
+ thermometer9 thermometer9_n thermometer10 thermometer10_n thermometer11 thermometer11_n
+ thermometer12 thermometer12_n thermometer13 thermometer13_n thermometer14 thermometer14_n
+ thermometer15 thermometer15_n weight6 weight6_n select_a select_a_n select_b select_b_n
+ vbias out outb vdd vss

* quadrant select
xma    p0   p180 select_a select_a_n an0  vdd vss  interp_mux
xmb    p90  p270 select_b select_b_n bn0  vdd vss  interp_mux
xmac   p180 p0   select_a select_a_n anc0 vdd vss  interp_mux
xmbc   p270 p90  select_b select_b_n bnc0 vdd vss  interp_mux

* slew-limited mixer inputs
* The buffers are starved from the slave delay's bias, which the bench sets
* for a quarter period at each corner. Their slew capacitors scale with the
* slave delay's starved-node loads, so the edges track the quarter period.
* Each buffer has its own PMOS bias node, because a shared one carried the
* kick of a quadrant swap on side A into the edge of side B for one period.
xbiasa vbias vbpa  vdd vss  delay_bias
xbiasb vbias vbpb  vdd vss  delay_bias
xbiasc vbias vbpc  vdd vss  delay_bias
xbiasd vbias vbpd  vdd vss  delay_bias
xba    an0   an    vbias vbpa vdd vss  interp_buf
xbb    bn0   bn    vbias vbpb vdd vss  interp_buf
xbac   anc0  anc   vbias vbpc vdd vss  interp_buf
xbbc   bnc0  bnc   vbias vbpd vdd vss  interp_buf

* bias decoupling
* The starving gates kick vbias on every edge. With 150 fF or less here the
* ff_cold transients stopped on vbias (time step too small), and with 300 fF
* and 1 pF a trial sizing's duty-cycle samples, fed through 1 kohm, did not
* settle within their run.
cvbias vbias vss   {200f*cscale}

* slew capacitors
* 18 fF with the mixer gates gives edges of 62 ps at tt and 72 ps at ff_cold.
csa    an    vss   {18f*cscale}
csb    bn    vss   {18f*cscale}
csac   anc   vss   {18f*cscale}
csbc   bnc   vss   {18f*cscale}

* true and complement mixers
xmix   an  bn  weight0 weight1 thermometer1 thermometer2 thermometer3 thermometer4
+      thermometer5 thermometer6 thermometer7 thermometer8 thermometer9 thermometer10
+      thermometer11 thermometer12 thermometer13 thermometer14 thermometer15 weight6
+      weight0_n weight1_n thermometer1_n thermometer2_n thermometer3_n thermometer4_n
+      thermometer5_n thermometer6_n thermometer7_n thermometer8_n thermometer9_n
+      thermometer10_n thermometer11_n thermometer12_n thermometer13_n thermometer14_n
+      thermometer15_n weight6_n mix vdd vss interp_mix
xmixc  anc bnc weight0 weight1 thermometer1 thermometer2 thermometer3 thermometer4
+      thermometer5 thermometer6 thermometer7 thermometer8 thermometer9 thermometer10
+      thermometer11 thermometer12 thermometer13 thermometer14 thermometer15 weight6
+      weight0_n weight1_n thermometer1_n thermometer2_n thermometer3_n thermometer4_n
+      thermometer5_n thermometer6_n thermometer7_n thermometer8_n thermometer9_n
+      thermometer10_n thermometer11_n thermometer12_n thermometer13_n thermometer14_n
+      thermometer15_n weight6_n mixc vdd vss interp_mix

* mixing node load
cmix   mix   vss  {14f*cscale}
cmixc  mixc  vss  {14f*cscale}

* edge restore
* The cross-coupled pair averages each edge of mix with the opposite edge of
* mixc, so the PMOS and NMOS halves of the mixers set both clock edges alike.
xr1    mix   mixb  vdd vss  interp_restore
xr1c   mixc  mixcb vdd vss  interp_restore
xk1    mixcb mixb  vdd vss  inv
xk2    mixb  mixcb vdd vss  inv
xk3    mixcb mixb  vdd vss  inv
xk4    mixb  mixcb vdd vss  inv
xk5    mixcb mixb  vdd vss  inv
xk6    mixb  mixcb vdd vss  inv
xr2    mixcb out   vdd vss  inv4
xr2c   mixb  outb  vdd vss  inv4

.ends
