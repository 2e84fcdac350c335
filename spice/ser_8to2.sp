* ----------------------------------------------------------------------------
* ser_8to2.sp: 8:2 serialiser, tree of retimed 2:1 muxes
* ----------------------------------------------------------------------------
.subckt ser_8to2 d0 d1 d2 d3 d4 d5 d6 d7 clk clk2 clk4 even evenb odd oddb vdd vss

* local clock complements
Xclk4_inv clk4    clk4_b  vdd vss inv
Xclk2_inv clk2    clk2_b  vdd vss inv
Xclk_inv  clk     clk_b   vdd vss inv

* 8:4 on clk4
* Input a goes out in the low half of clk4 and b, held by its latch,
* in the high half that follows.
Xff_s1wa  d0      clk4    s1w_a   s1w_ab  vdd vss dff
Xff_s1wb  d4      clk4    s1w_b   s1w_bb  vdd vss dff
Xlat_s1w  s1w_b   clk4_b  s1w_bl  s1w_blb vdd vss dlatch
Xmux_s1w  s1w_a   s1w_bl  clk4    s1_w    vdd vss mux2
Xff_s1xa  d2      clk4    s1x_a   s1x_ab  vdd vss dff
Xff_s1xb  d6      clk4    s1x_b   s1x_bb  vdd vss dff
Xlat_s1x  s1x_b   clk4_b  s1x_bl  s1x_blb vdd vss dlatch
Xmux_s1x  s1x_a   s1x_bl  clk4    s1_x    vdd vss mux2
Xff_s1ya  d1      clk4    s1y_a   s1y_ab  vdd vss dff
Xff_s1yb  d5      clk4    s1y_b   s1y_bb  vdd vss dff
Xlat_s1y  s1y_b   clk4_b  s1y_bl  s1y_blb vdd vss dlatch
Xmux_s1y  s1y_a   s1y_bl  clk4    s1_y    vdd vss mux2
Xff_s1za  d3      clk4    s1z_a   s1z_ab  vdd vss dff
Xff_s1zb  d7      clk4    s1z_b   s1z_bb  vdd vss dff
Xlat_s1z  s1z_b   clk4_b  s1z_bl  s1z_blb vdd vss dlatch
Xmux_s1z  s1z_a   s1z_bl  clk4    s1_z    vdd vss mux2

* 4:2 on clk2
Xff_s2ea  s1_w    clk2    s2e_a   s2e_ab  vdd vss dff
Xff_s2eb  s1_x    clk2    s2e_b   s2e_bb  vdd vss dff
Xlat_s2e  s2e_b   clk2_b  s2e_bl  s2e_blb vdd vss dlatch
Xmux_s2e  s2e_a   s2e_bl  clk2    s2_even vdd vss mux2
Xff_s2oa  s1_y    clk2    s2o_a   s2o_ab  vdd vss dff
Xff_s2ob  s1_z    clk2    s2o_b   s2o_bb  vdd vss dff
Xlat_s2o  s2o_b   clk2_b  s2o_bl  s2o_blb vdd vss dlatch
Xmux_s2o  s2o_a   s2o_bl  clk2    s2_odd  vdd vss mux2

* retiming for tx_mux2
* tx_mux2 sends even while clk is low and odd while it is high, so odd is
* held through the high half by a latch that is open while clk is low.
Xff_even  s2_even clk     even    evenb   vdd vss dff
Xff_odd   s2_odd  clk     odd_r   odd_rb  vdd vss dff
Xlat_odd  odd_r   clk_b   odd     oddb    vdd vss dlatch

.ends ser_8to2
