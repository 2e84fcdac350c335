* ----------------------------------------------------------------------------
* dq_drv.sp: binary-weighted NMOS driver, 31 unit legs
* ----------------------------------------------------------------------------
.subckt dq_drv pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 dq vddq vss

* segment k is 2^k unit legs
Xseg0 pu0 pd0 dq vddq vss drv_leg legs=1
Xseg1 pu1 pd1 dq vddq vss drv_leg legs=2
Xseg2 pu2 pd2 dq vddq vss drv_leg legs=4
Xseg3 pu3 pd3 dq vddq vss drv_leg legs=8
Xseg4 pu4 pd4 dq vddq vss drv_leg legs=16

.ends dq_drv
