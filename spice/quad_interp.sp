* ----------------------------------------------------------------------------
* quad_interp.sp: 8-bit quadrant phase interpolator
* ----------------------------------------------------------------------------
.subckt quad_interp p0 p90 p180 p270 code0 code1 code2 code3 code4 code5 code6 code7 vbias out outb vdd vss

* weight bits, inverted in odd quadrants
* In odd quadrants side b carries the earlier phase, so the inverted code
* again puts w/64 on the later phase, and s6 keeps the 64th unit on the
* earlier one.
xs0    code0 code6 s0   s0b   vdd vss  interp_xor
xs1    code1 code6 s1   s1b   vdd vss  interp_xor
xv2    code2 code6 v2   v2b   vdd vss  interp_xor
xv3    code3 code6 v3   v3b   vdd vss  interp_xor
xv4    code4 code6 v4   v4b   vdd vss  interp_xor
xv5    code5 code6 v5   v5b   vdd vss  interp_xor
xs6    code6 vss   s6   s6b   vdd vss  interp_xor

* thermometer predecode, h(a) = v[5:4] >= a and l(b) = v[3:2] >= b
xh1n   v4    v5    h1b  vdd vss  nor2
xh1    h1b   h1    vdd vss       inv4
xh2    v5b   h2    vdd vss       inv4
xh3n   v4    v5    h3b  vdd vss  nand2
xh3    h3b   h3    vdd vss       inv4
xl1n   v2    v3    l1b  vdd vss  nor2
xl1    l1b   l1    vdd vss       inv4
xl2    v3b   l2    vdd vss       inv4
xl3n   v2    v3    l3b  vdd vss  nand2
xl3    l3b   l3    vdd vss       inv4

* thermometer cells, t(4a+b) = h(a).l(b) + h(a+1)
xt1    vdd   l1    h1   t1  t1b   vdd vss  interp_therm
xt2    vdd   l2    h1   t2  t2b   vdd vss  interp_therm
xt3    vdd   l3    h1   t3  t3b   vdd vss  interp_therm
xt4    h1    vdd   h2   t4  t4b   vdd vss  interp_therm
xt5    h1    l1    h2   t5  t5b   vdd vss  interp_therm
xt6    h1    l2    h2   t6  t6b   vdd vss  interp_therm
xt7    h1    l3    h2   t7  t7b   vdd vss  interp_therm
xt8    h2    vdd   h3   t8  t8b   vdd vss  interp_therm
xt9    h2    l1    h3   t9  t9b   vdd vss  interp_therm
xt10   h2    l2    h3   t10 t10b  vdd vss  interp_therm
xt11   h2    l3    h3   t11 t11b  vdd vss  interp_therm
xt12   h3    vdd   vss  t12 t12b  vdd vss  interp_therm
xt13   h3    l1    vss  t13 t13b  vdd vss  interp_therm
xt14   h3    l2    vss  t14 t14b  vdd vss  interp_therm
xt15   h3    l3    vss  t15 t15b  vdd vss  interp_therm

* quadrant select
xsa    code7 code6 sela selab vdd vss  interp_xor
xsb    code7 vss   selb selbb vdd vss  interp_xor
xma    p0   p180 sela selab an0  vdd vss  interp_mux
xmb    p90  p270 selb selbb bn0  vdd vss  interp_mux
xmac   p180 p0   sela selab anc0 vdd vss  interp_mux
xmbc   p270 p90  selb selbb bnc0 vdd vss  interp_mux

* slew-limited mixer inputs
* The buffers are starved from the slave delay's bias, which the bench sets
* for a quarter period at each corner, so their edges hardly move with it.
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
csa    an    vss   {6f*cscale}
csb    bn    vss   {6f*cscale}
csac   anc   vss   {6f*cscale}
csbc   bnc   vss   {6f*cscale}

* true and complement mixers
xmix   an  bn  s0 s1 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 s6
+      s0b s1b t1b t2b t3b t4b t5b t6b t7b t8b t9b t10b t11b t12b t13b t14b t15b s6b
+      mix  vdd vss interp_mix
xmixc  anc bnc s0 s1 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 s6
+      s0b s1b t1b t2b t3b t4b t5b t6b t7b t8b t9b t10b t11b t12b t13b t14b t15b s6b
+      mixc vdd vss interp_mix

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
