* ----------------------------------------------------------------------------
* dqs_odt.sp: strobe pad termination from the ODT code
* ----------------------------------------------------------------------------
.subckt dqs_odt odt0 odt1 odt2 odt3 odt4 odt_en pad vddq vdd vss

* leg enables
xn0 odt0 odt_en on_b0 vdd vss nand2
xi0 on_b0 on0 vdd vss inv
xn1 odt1 odt_en on_b1 vdd vss nand2
xi1 on_b1 on1 vdd vss inv
xn2 odt2 odt_en on_b2 vdd vss nand2
xi2 on_b2 on2 vdd vss inv
xn3 odt3 odt_en on_b3 vdd vss nand2
xi3 on_b3 on3 vdd vss inv
xn4 odt4 odt_en on_b4 vdd vss nand2
xi4 on_b4 on4 vdd vss inv

* pull-down legs only, the same driver as DQ
xdrv vss vss vss vss vss on0 on1 on2 on3 on4 pad vddq vss dq_drv

.ends dqs_odt
