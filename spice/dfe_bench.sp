* ----------------------------------------------------------------------------
* dfe_bench.sp: testbench circuits around the DFE slice pair
* ----------------------------------------------------------------------------
* The resolve bench and the block characterisation both instantiate these.
* Every bias sink is ideal with a 1 Mohm shunt, because the first Newton
* steps at the mirror diode met a singular matrix at ss_cold without it.

* clock driver: two lvt inverters
.subckt bench_clock_driver a y vdd vss
N1 mid a   vdd vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07
N2 mid a   vss vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07
N3 y   mid vdd vdd pmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=3.04e-07 pdej=3.04e-07
N4 y   mid vss vss nmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=3.04e-07 pdej=3.04e-07
.ends bench_clock_driver

* dff input stage: pass gate into a 4-fin inverter
.subckt bench_deserialiser_input d vdd vss
N1 x vdd d   vss nmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07
N2 x vss d   vdd pmos_lvt l=20n nfin=2 asej=2.376e-15 adej=2.376e-15 psej=1.96e-07 pdej=1.96e-07
N3 y x   vdd vdd pmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=3.04e-07 pdej=3.04e-07
N4 y x   vss vss nmos_lvt l=20n nfin=4 asej=4.752e-15 adej=4.752e-15 psej=3.04e-07 pdej=3.04e-07
.ends bench_deserialiser_input

* ----------------------------------------------------------------------------
* Trip points
* ----------------------------------------------------------------------------
* summer and tap DAC with the tap gates held
.subckt trip_cell in vref tap_p tap_n code0 code1 code2 code3 code4 out_p out_n vdd vss
Iibias ibias vss 100u
Ribias ibias vss 1meg
Iiref  iref  vss 52u
Riref  iref  vss 1meg
Xsum   in vref tap_p tap_n itap idum_p idum_n out_p out_n ibias vdd vss rx_summer
Xdac   code0 code1 code2 code3 code4 iref itap idum_p idum_n vdd vss tap_dac
.ends trip_cell

* Every code at both previous-bit states, so that no source changes between
* sweeps: lo is a previous 0 (tap current to out_p, the lower trip point)
* and hi a previous 1. Code bits run from code0 to code4.
.subckt trip_bank in vdd vss
Vvref  vref_src 0    0.125
Rvref  vref_src vref 100
Vhigh  high_src 0    {vdd}
Rhigh  high_src high 200
Rlow   low      0    200

xlo0   in vref low  high low  low  low  low  low  p_lo0  n_lo0  vdd vss trip_cell
xhi0   in vref high low  low  low  low  low  low  p_hi0  n_hi0  vdd vss trip_cell
xlo1   in vref low  high high low  low  low  low  p_lo1  n_lo1  vdd vss trip_cell
xhi1   in vref high low  high low  low  low  low  p_hi1  n_hi1  vdd vss trip_cell
xlo2   in vref low  high low  high low  low  low  p_lo2  n_lo2  vdd vss trip_cell
xhi2   in vref high low  low  high low  low  low  p_hi2  n_hi2  vdd vss trip_cell
xlo3   in vref low  high high high low  low  low  p_lo3  n_lo3  vdd vss trip_cell
xhi3   in vref high low  high high low  low  low  p_hi3  n_hi3  vdd vss trip_cell
xlo4   in vref low  high low  low  high low  low  p_lo4  n_lo4  vdd vss trip_cell
xhi4   in vref high low  low  low  high low  low  p_hi4  n_hi4  vdd vss trip_cell
xlo5   in vref low  high high low  high low  low  p_lo5  n_lo5  vdd vss trip_cell
xhi5   in vref high low  high low  high low  low  p_hi5  n_hi5  vdd vss trip_cell
xlo6   in vref low  high low  high high low  low  p_lo6  n_lo6  vdd vss trip_cell
xhi6   in vref high low  low  high high low  low  p_hi6  n_hi6  vdd vss trip_cell
xlo7   in vref low  high high high high low  low  p_lo7  n_lo7  vdd vss trip_cell
xhi7   in vref high low  high high high low  low  p_hi7  n_hi7  vdd vss trip_cell
xlo8   in vref low  high low  low  low  high low  p_lo8  n_lo8  vdd vss trip_cell
xhi8   in vref high low  low  low  low  high low  p_hi8  n_hi8  vdd vss trip_cell
xlo9   in vref low  high high low  low  high low  p_lo9  n_lo9  vdd vss trip_cell
xhi9   in vref high low  high low  low  high low  p_hi9  n_hi9  vdd vss trip_cell
xlo10  in vref low  high low  high low  high low  p_lo10 n_lo10 vdd vss trip_cell
xhi10  in vref high low  low  high low  high low  p_hi10 n_hi10 vdd vss trip_cell
xlo11  in vref low  high high high low  high low  p_lo11 n_lo11 vdd vss trip_cell
xhi11  in vref high low  high high low  high low  p_hi11 n_hi11 vdd vss trip_cell
xlo12  in vref low  high low  low  high high low  p_lo12 n_lo12 vdd vss trip_cell
xhi12  in vref high low  low  low  high high low  p_hi12 n_hi12 vdd vss trip_cell
xlo13  in vref low  high high low  high high low  p_lo13 n_lo13 vdd vss trip_cell
xhi13  in vref high low  high low  high high low  p_hi13 n_hi13 vdd vss trip_cell
xlo14  in vref low  high low  high high high low  p_lo14 n_lo14 vdd vss trip_cell
xhi14  in vref high low  low  high high high low  p_hi14 n_hi14 vdd vss trip_cell
xlo15  in vref low  high high high high high low  p_lo15 n_lo15 vdd vss trip_cell
xhi15  in vref high low  high high high high low  p_hi15 n_hi15 vdd vss trip_cell
xlo16  in vref low  high low  low  low  low  high p_lo16 n_lo16 vdd vss trip_cell
xhi16  in vref high low  low  low  low  low  high p_hi16 n_hi16 vdd vss trip_cell
xlo17  in vref low  high high low  low  low  high p_lo17 n_lo17 vdd vss trip_cell
xhi17  in vref high low  high low  low  low  high p_hi17 n_hi17 vdd vss trip_cell
xlo18  in vref low  high low  high low  low  high p_lo18 n_lo18 vdd vss trip_cell
xhi18  in vref high low  low  high low  low  high p_hi18 n_hi18 vdd vss trip_cell
xlo19  in vref low  high high high low  low  high p_lo19 n_lo19 vdd vss trip_cell
xhi19  in vref high low  high high low  low  high p_hi19 n_hi19 vdd vss trip_cell
xlo20  in vref low  high low  low  high low  high p_lo20 n_lo20 vdd vss trip_cell
xhi20  in vref high low  low  low  high low  high p_hi20 n_hi20 vdd vss trip_cell
xlo21  in vref low  high high low  high low  high p_lo21 n_lo21 vdd vss trip_cell
xhi21  in vref high low  high low  high low  high p_hi21 n_hi21 vdd vss trip_cell
xlo22  in vref low  high low  high high low  high p_lo22 n_lo22 vdd vss trip_cell
xhi22  in vref high low  low  high high low  high p_hi22 n_hi22 vdd vss trip_cell
xlo23  in vref low  high high high high low  high p_lo23 n_lo23 vdd vss trip_cell
xhi23  in vref high low  high high high low  high p_hi23 n_hi23 vdd vss trip_cell
xlo24  in vref low  high low  low  low  high high p_lo24 n_lo24 vdd vss trip_cell
xhi24  in vref high low  low  low  low  high high p_hi24 n_hi24 vdd vss trip_cell
xlo25  in vref low  high high low  low  high high p_lo25 n_lo25 vdd vss trip_cell
xhi25  in vref high low  high low  low  high high p_hi25 n_hi25 vdd vss trip_cell
xlo26  in vref low  high low  high low  high high p_lo26 n_lo26 vdd vss trip_cell
xhi26  in vref high low  low  high low  high high p_hi26 n_hi26 vdd vss trip_cell
xlo27  in vref low  high high high low  high high p_lo27 n_lo27 vdd vss trip_cell
xhi27  in vref high low  high high low  high high p_hi27 n_hi27 vdd vss trip_cell
xlo28  in vref low  high low  low  high high high p_lo28 n_lo28 vdd vss trip_cell
xhi28  in vref high low  low  low  high high high p_hi28 n_hi28 vdd vss trip_cell
xlo29  in vref low  high high low  high high high p_lo29 n_lo29 vdd vss trip_cell
xhi29  in vref high low  high low  high high high p_hi29 n_hi29 vdd vss trip_cell
xlo30  in vref low  high low  high high high high p_lo30 n_lo30 vdd vss trip_cell
xhi30  in vref high low  low  high high high high p_hi30 n_hi30 vdd vss trip_cell
xlo31  in vref low  high high high high high high p_lo31 n_lo31 vdd vss trip_cell
xhi31  in vref high low  high high high high high p_hi31 n_hi31 vdd vss trip_cell
.ends trip_bank

* ----------------------------------------------------------------------------
* Loop case
* ----------------------------------------------------------------------------
* Pad, Vref, code, bias and clocks of one pair. The pad moves at every UI
* boundary with 20 ps ramps, around the trip points lo (previous 0) and hi
* (previous 1) that the DC sweep found: slicer A decides 1 after clk_a edge
* 1 and 0 after edge 2, and slicer B answers each with the opposite bit,
* always 20 mV from the trip point of its tap state. clk_a's first edge at
* the pad is edge0, and clk_b leads its ideal complement by lead.
.subckt loop_stimulus in vref clk_a clk_b code0 code1 code2 code3 code4 ibias_a ibias_b iref_a iref_b vdd vss params: code=0 lo=0.1 hi=0.15 lead=0
.param ui    = {1/9.6g}
.param edge0 = 100p
.param edge1 = {edge0 + 2*ui}
.param edge2 = {edge0 + 4*ui}
.param edge3 = {edge0 + 6*ui}
.param low   = {min(lo, hi) - 40m}

* pad through 20 ohm into its 250 fF
Vpad   in_src 0 pwl(0 {low}
+      {edge0+ui/2-10p}  {low}     {edge0+ui/2+10p}  {low}
+      {edge1-ui/2-10p}  {low}     {edge1-ui/2+10p}  {lo+20m}
+      {edge1+ui/2-10p}  {lo+20m}  {edge1+ui/2+10p}  {hi-20m}
+      {edge2-ui/2-10p}  {hi-20m}  {edge2-ui/2+10p}  {lo-20m}
+      {edge2+ui/2-10p}  {lo-20m}  {edge2+ui/2+10p}  {lo+20m}
+      {edge3-ui/2-10p}  {lo+20m}  {edge3-ui/2+10p}  {hi-20m}
+      {edge3+ui/2-10p}  {hi-20m}  {edge3+ui/2+10p}  {low})
Rpad   in_src in 20
Cpad   in     0  {250f*cscale}
Vvref  vref_src 0 0.125
Rvref  vref_src vref 100

* tap code
Vcode0 code0_src 0 {(code - 2*floor(code/2))*vdd}
Vcode1 code1_src 0 {(floor(code/2) - 2*floor(code/4))*vdd}
Vcode2 code2_src 0 {(floor(code/4) - 2*floor(code/8))*vdd}
Vcode3 code3_src 0 {(floor(code/8) - 2*floor(code/16))*vdd}
Vcode4 code4_src 0 {(floor(code/16) - 2*floor(code/32))*vdd}
Rcode0 code0_src code0 200
Rcode1 code1_src code1 200
Rcode2 code2_src code2 200
Rcode3 code3_src code3 200
Rcode4 code4_src code4 200

* bias
Iibias_a ibias_a 0 100u
Iibias_b ibias_b 0 100u
Iiref_a  iref_a  0 52u
Iiref_b  iref_b  0 52u
Ribias_a ibias_a 0 1meg
Ribias_b ibias_b 0 1meg
Riref_a  iref_a  0 1meg
Riref_b  iref_b  0 1meg

* clocks: 20 ps pulse edges through 100 ohm and a driver
Vclk_a clk_a_src 0 pulse(0 {vdd} {edge0-35p} {20p} {20p} {ui-20p} {2*ui})
Vclk_b clk_b_src 0 pulse({vdd} 0 {edge0-35p-lead} {20p} {20p} {ui-20p} {2*ui})
Rclk_a clk_a_src clk_a_in 100
Rclk_b clk_b_src clk_b_in 100
Xclk_a clk_a_in clk_a vdd vss bench_clock_driver
Xclk_b clk_b_in clk_b vdd vss bench_clock_driver
.ends loop_stimulus

* dfe_pair in the loop, each slicer output loaded by a deserialiser input
.subckt loop_case vdd params: code=0 lo=0.1 hi=0.15 lead=0
xstim   in vref clk_a clk_b code0 code1 code2 code3 code4 ibias_a ibias_b iref_a iref_b vdd 0 loop_stimulus code={code} lo={lo} hi={hi} lead={lead}
xpair   in vref clk_a clk_b code0 code1 code2 code3 code4 ibias_a ibias_b iref_a iref_b qa qa_b qb qb_b vdd 0 dfe_pair
xdes_qa   qa   vdd 0 bench_deserialiser_input
xdes_qa_b qa_b vdd 0 bench_deserialiser_input
xdes_qb   qb   vdd 0 bench_deserialiser_input
xdes_qb_b qb_b vdd 0 bench_deserialiser_input
.ends loop_case

* The same pair built from its cells with one supply per kind of block, for
* the energy of each. Its clocks and deserialiser inputs draw from vdd.
.subckt energy_pair vdd params: code=0 lo=0.1 hi=0.15 lead=0
Vdd_sum vdd_sum 0 {vdd}
Vdd_dac vdd_dac 0 {vdd}
Vdd_slc vdd_slc 0 {vdd}
xstim   in vref clk_a clk_b code0 code1 code2 code3 code4 ibias_a ibias_b iref_a iref_b vdd 0 loop_stimulus code={code} lo={lo} hi={hi} lead={lead}

* slice A, steered by slice B
xsum_a  in vref qb qb_b itap_a idum_a_p idum_a_n sum_a_p sum_a_n ibias_a vdd_sum 0 rx_summer
xdac_a  code0 code1 code2 code3 code4 iref_a itap_a idum_a_p idum_a_n vdd_dac 0 tap_dac
xslc_a  sum_a_p sum_a_n clk_a qa qa_b vdd_slc 0 slicer

* slice B, steered by slice A
xsum_b  in vref qa qa_b itap_b idum_b_p idum_b_n sum_b_p sum_b_n ibias_b vdd_sum 0 rx_summer
xdac_b  code0 code1 code2 code3 code4 iref_b itap_b idum_b_p idum_b_n vdd_dac 0 tap_dac
xslc_b  sum_b_p sum_b_n clk_b qb qb_b vdd_slc 0 slicer

xdes_qa   qa   vdd 0 bench_deserialiser_input
xdes_qa_b qa_b vdd 0 bench_deserialiser_input
xdes_qb   qb   vdd 0 bench_deserialiser_input
xdes_qb_b qb_b vdd 0 bench_deserialiser_input
.ends energy_pair
