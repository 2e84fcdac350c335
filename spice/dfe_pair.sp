* ----------------------------------------------------------------------------
* dfe_pair.sp: two half-rate DFE slices with crossed taps
* ----------------------------------------------------------------------------

* one line, because the wire-load build reads ports from the .subckt line only
.subckt dfe_pair in vref clk_a clk_b code0 code1 code2 code3 code4 ibias_a ibias_b iref_a iref_b qa qa_b qb qb_b vdd vss

* slice A, steered by slice B
Xsum_a  in vref qb qb_b itap_a idum_a_p idum_a_n sum_a_p sum_a_n ibias_a vdd vss rx_summer
Xdac_a  code0 code1 code2 code3 code4 iref_a itap_a idum_a_p idum_a_n vdd vss tap_dac
Xslc_a  sum_a_p sum_a_n clk_a qa qa_b vdd vss slicer

* slice B, steered by slice A
Xsum_b  in vref qa qa_b itap_b idum_b_p idum_b_n sum_b_p sum_b_n ibias_b vdd vss rx_summer
Xdac_b  code0 code1 code2 code3 code4 iref_b itap_b idum_b_p idum_b_n vdd vss tap_dac
Xslc_b  sum_b_p sum_b_n clk_b qb qb_b vdd vss slicer

.ends dfe_pair
