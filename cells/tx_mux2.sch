v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tx_mux2.sch: 9.6 Gb/s clocked 2:1 mux, complementary} -200 -320 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -280 0 0 {name=p1 lab=even}
C {devices/ipin.sym} -60 -280 0 0 {name=p2 lab=evenb}
C {devices/ipin.sym} 80 -280 0 0 {name=p3 lab=odd}
C {devices/ipin.sym} 220 -280 0 0 {name=p4 lab=oddb}
C {devices/ipin.sym} 360 -280 0 0 {name=p5 lab=clk}
C {devices/opin.sym} 500 -280 0 0 {name=p6 lab=y}
C {devices/opin.sym} 640 -280 0 0 {name=p7 lab=yb}
C {devices/iopin.sym} 780 -280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 920 -280 0 0 {name=p9 lab=vss}
C {devices/pfet.sym} 0 0 0 0 {name=N1 model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=clk_a}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins: splitter input} 50 60 0 0 0.2 0.2 {}
C {devices/nfet.sym} 260 0 0 0 {name=N2 model=nmos_slvt nfin=2}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=clk_a}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
C {devices/pfet.sym} 520 0 0 0 {name=N3 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=clk_a}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 lab=clk_p}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {4 fins: drives four tristate gates} 570 60 0 0 0.2 0.2 {}
C {devices/nfet.sym} 780 0 0 0 {name=N4 model=nmos_slvt nfin=4}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=clk_p}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=clk_a}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
C {devices/nfet.sym} 0 200 0 0 {name=N5 model=nmos_slvt nfin=2}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 lab=clk_t}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 lab=clk}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
T {2 fins: pass gate delay equals one inverter} 50 260 0 0 0.2 0.2 {}
C {devices/pfet.sym} 260 200 0 0 {name=N6 model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 280 170 0 0 {name=l21 lab=clk}
C {devices/lab_pin.sym} 240 200 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 280 230 0 0 {name=l23 lab=clk_t}
C {devices/lab_pin.sym} 280 200 0 0 {name=l24 lab=vdd}
C {devices/pfet.sym} 520 200 0 0 {name=N7 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 540 170 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 500 200 0 0 {name=l26 lab=clk_t}
C {devices/lab_pin.sym} 540 230 0 0 {name=l27 lab=clk_n}
C {devices/lab_pin.sym} 540 200 0 0 {name=l28 lab=vdd}
T {4 fins: as clk_p} 570 260 0 0 0.2 0.2 {}
C {devices/nfet.sym} 780 200 0 0 {name=N8 model=nmos_slvt nfin=4}
C {devices/lab_pin.sym} 800 170 0 0 {name=l29 lab=clk_n}
C {devices/lab_pin.sym} 760 200 0 0 {name=l30 lab=clk_t}
C {devices/lab_pin.sym} 800 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 800 200 0 0 {name=l32 lab=vss}
C {devices/pfet.sym} 0 400 0 0 {name=N9 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 20 370 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=even}
C {devices/lab_pin.sym} 20 430 0 0 {name=l35 lab=xe_p}
C {devices/lab_pin.sym} 20 400 0 0 {name=l36 lab=vdd}
T {4 fins: even on x while clk is low} 50 460 0 0 0.2 0.2 {}
C {devices/pfet.sym} 260 400 0 0 {name=N10 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 280 370 0 0 {name=l37 lab=xe_p}
C {devices/lab_pin.sym} 240 400 0 0 {name=l38 lab=clk_p}
C {devices/lab_pin.sym} 280 430 0 0 {name=l39 lab=x}
C {devices/lab_pin.sym} 280 400 0 0 {name=l40 lab=vdd}
C {devices/nfet.sym} 520 400 0 0 {name=N11 model=nmos_slvt nfin=4}
C {devices/lab_pin.sym} 540 370 0 0 {name=l41 lab=x}
C {devices/lab_pin.sym} 500 400 0 0 {name=l42 lab=clk_n}
C {devices/lab_pin.sym} 540 430 0 0 {name=l43 lab=xe_n}
C {devices/lab_pin.sym} 540 400 0 0 {name=l44 lab=vss}
C {devices/nfet.sym} 780 400 0 0 {name=N12 model=nmos_slvt nfin=4}
C {devices/lab_pin.sym} 800 370 0 0 {name=l45 lab=xe_n}
C {devices/lab_pin.sym} 760 400 0 0 {name=l46 lab=even}
C {devices/lab_pin.sym} 800 430 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 800 400 0 0 {name=l48 lab=vss}
C {devices/pfet.sym} 0 600 0 0 {name=N13 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=odd}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 lab=xo_p}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 lab=vdd}
T {4 fins: odd on x while clk is high} 50 660 0 0 0.2 0.2 {}
C {devices/pfet.sym} 260 600 0 0 {name=N14 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 280 570 0 0 {name=l53 lab=xo_p}
C {devices/lab_pin.sym} 240 600 0 0 {name=l54 lab=clk_n}
C {devices/lab_pin.sym} 280 630 0 0 {name=l55 lab=x}
C {devices/lab_pin.sym} 280 600 0 0 {name=l56 lab=vdd}
C {devices/nfet.sym} 520 600 0 0 {name=N15 model=nmos_slvt nfin=4}
C {devices/lab_pin.sym} 540 570 0 0 {name=l57 lab=x}
C {devices/lab_pin.sym} 500 600 0 0 {name=l58 lab=clk_p}
C {devices/lab_pin.sym} 540 630 0 0 {name=l59 lab=xo_n}
C {devices/lab_pin.sym} 540 600 0 0 {name=l60 lab=vss}
C {devices/nfet.sym} 780 600 0 0 {name=N16 model=nmos_slvt nfin=4}
C {devices/lab_pin.sym} 800 570 0 0 {name=l61 lab=xo_n}
C {devices/lab_pin.sym} 760 600 0 0 {name=l62 lab=odd}
C {devices/lab_pin.sym} 800 630 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 800 600 0 0 {name=l64 lab=vss}
C {devices/pfet.sym} 0 800 0 0 {name=N17 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 20 770 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l66 lab=evenb}
C {devices/lab_pin.sym} 20 830 0 0 {name=l67 lab=xbe_p}
C {devices/lab_pin.sym} 20 800 0 0 {name=l68 lab=vdd}
T {4 fins: complement half, same as x} 50 860 0 0 0.2 0.2 {}
C {devices/pfet.sym} 260 800 0 0 {name=N18 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 280 770 0 0 {name=l69 lab=xbe_p}
C {devices/lab_pin.sym} 240 800 0 0 {name=l70 lab=clk_p}
C {devices/lab_pin.sym} 280 830 0 0 {name=l71 lab=xb}
C {devices/lab_pin.sym} 280 800 0 0 {name=l72 lab=vdd}
C {devices/nfet.sym} 520 800 0 0 {name=N19 model=nmos_slvt nfin=4}
C {devices/lab_pin.sym} 540 770 0 0 {name=l73 lab=xb}
C {devices/lab_pin.sym} 500 800 0 0 {name=l74 lab=clk_n}
C {devices/lab_pin.sym} 540 830 0 0 {name=l75 lab=xbe_n}
C {devices/lab_pin.sym} 540 800 0 0 {name=l76 lab=vss}
C {devices/nfet.sym} 780 800 0 0 {name=N20 model=nmos_slvt nfin=4}
C {devices/lab_pin.sym} 800 770 0 0 {name=l77 lab=xbe_n}
C {devices/lab_pin.sym} 760 800 0 0 {name=l78 lab=evenb}
C {devices/lab_pin.sym} 800 830 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 800 800 0 0 {name=l80 lab=vss}
C {devices/pfet.sym} 0 1000 0 0 {name=N21 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 20 970 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l82 lab=oddb}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l83 lab=xbo_p}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l84 lab=vdd}
T {4 fins: complement half, same as x} 50 1060 0 0 0.2 0.2 {}
C {devices/pfet.sym} 260 1000 0 0 {name=N22 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 280 970 0 0 {name=l85 lab=xbo_p}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l86 lab=clk_n}
C {devices/lab_pin.sym} 280 1030 0 0 {name=l87 lab=xb}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l88 lab=vdd}
C {devices/nfet.sym} 520 1000 0 0 {name=N23 model=nmos_slvt nfin=4}
C {devices/lab_pin.sym} 540 970 0 0 {name=l89 lab=xb}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l90 lab=clk_p}
C {devices/lab_pin.sym} 540 1030 0 0 {name=l91 lab=xbo_n}
C {devices/lab_pin.sym} 540 1000 0 0 {name=l92 lab=vss}
C {devices/nfet.sym} 780 1000 0 0 {name=N24 model=nmos_slvt nfin=4}
C {devices/lab_pin.sym} 800 970 0 0 {name=l93 lab=xbo_n}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l94 lab=oddb}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 800 1000 0 0 {name=l96 lab=vss}
C {devices/pfet.sym} 0 1200 0 0 {name=N25 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 lab=x}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l99 lab=y}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l100 lab=vdd}
T {8 fins: drives 31 predriver gates} 50 1260 0 0 0.2 0.2 {}
C {devices/nfet.sym} 260 1200 0 0 {name=N26 model=nmos_slvt nfin=8}
C {devices/lab_pin.sym} 280 1170 0 0 {name=l101 lab=y}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l102 lab=x}
C {devices/lab_pin.sym} 280 1230 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l104 lab=vss}
C {devices/pfet.sym} 520 1200 0 0 {name=N27 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l106 lab=xb}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l107 lab=yb}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l108 lab=vdd}
T {8 fins: as y} 570 1260 0 0 0.2 0.2 {}
C {devices/nfet.sym} 780 1200 0 0 {name=N28 model=nmos_slvt nfin=8}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l109 lab=yb}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l110 lab=xb}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 800 1200 0 0 {name=l112 lab=vss}
