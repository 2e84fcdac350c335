* ----------------------------------------------------------------------------
* quad_interp.sp: 8-bit quadrant phase interpolator
* ----------------------------------------------------------------------------
.subckt quad_interp p0 p90 p180 p270 code0 code1 code2 code3 code4 code5 code6 code7 out vdd vss

* weight bits, inverted in odd quadrants
xs0    code0 code6 s0   s0b   vdd vss  interp_xor
xs1    code1 code6 s1   s1b   vdd vss  interp_xor
xs2    code2 code6 s2   s2b   vdd vss  interp_xor
xs3    code3 code6 s3   s3b   vdd vss  interp_xor
xs4    code4 code6 s4   s4b   vdd vss  interp_xor
xs5    code5 code6 s5   s5b   vdd vss  interp_xor
xs6    code6 vss   s6   s6b   vdd vss  interp_xor

* quadrant select
xsa    code7 code6 sela selab vdd vss  interp_xor
xsb    code7 vss   selb selbb vdd vss  interp_xor
xma    p0   p180 sela selab an  vdd vss  interp_mux
xmb    p90  p270 selb selbb bn  vdd vss  interp_mux
xmac   p180 p0   sela selab anc vdd vss  interp_mux
xmbc   p270 p90  selb selbb bnc vdd vss  interp_mux

* true and complement mixers
xmix   an  bn  s0 s1 s2 s3 s4 s5 s6 s0b s1b s2b s3b s4b s5b s6b mix  vdd vss interp_mix
xmixc  anc bnc s0 s1 s2 s3 s4 s5 s6 s0b s1b s2b s3b s4b s5b s6b mixc vdd vss interp_mix

* mixing node load
cmix   mix   vss  {20f*cscale}
cmixc  mixc  vss  {20f*cscale}

* edge restore
* The cross-coupled pair averages each edge of mix with the opposite edge of
* mixc, so the PMOS and NMOS halves of the mixers set both clock edges alike.
xr1    mix   mixb  vdd vss  inv4
xr1c   mixc  mixcb vdd vss  inv4
xk1    mixcb mixb  vdd vss  inv
xk2    mixb  mixcb vdd vss  inv
xk3    mixcb mixb  vdd vss  inv
xk4    mixb  mixcb vdd vss  inv
xk5    mixcb mixb  vdd vss  inv
xk6    mixb  mixcb vdd vss  inv
xr2    mixb  out   vdd vss  inv4
xr2c   mixcb dummy vdd vss  inv4

.ends
