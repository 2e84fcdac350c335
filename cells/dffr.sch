v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dffr.sch: D flip-flop with asynchronous reset to q=0} -520 -360 0 0 0.3 0.3 {}
C {devices/ipin.sym} -520 -300 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -520 -270 0 0 {name=p2 lab=clk}
C {devices/ipin.sym} -520 -240 0 0 {name=p3 lab=rst}
C {devices/opin.sym} -520 -210 0 0 {name=p4 lab=q}
C {devices/opin.sym} -520 -180 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -520 -150 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -520 -120 0 0 {name=p7 lab=vss}
C {devices/pfet.sym} 0 -200 0 0 {name=N1 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=clkn}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {2 fins: clkn, the one local phase} 60 -160 0 0 0.2 0.2 {}
C {devices/nfet.sym} 480 -200 0 0 {name=N2 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l5 lab=clkn}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l8 lab=vss}
T {2 fins: clkn, the one local phase} 540 -160 0 0 0.2 0.2 {}
C {devices/nfet.sym} 960 -200 0 0 {name=N3 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 980 -230 0 0 {name=l9 lab=mx}
C {devices/lab_pin.sym} 940 -200 0 0 {name=l10 lab=clkn}
C {devices/lab_pin.sym} 980 -170 0 0 {name=l11 lab=d}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l12 lab=vss}
T {2 fins: master pass gate, open while clk is low} 1020 -160 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1440 -200 0 0 {name=N4 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 1460 -230 0 0 {name=l13 lab=d}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 1460 -170 0 0 {name=l15 lab=mx}
C {devices/lab_pin.sym} 1460 -200 0 0 {name=l16 lab=vdd}
T {2 fins: master pass gate, open while clk is low} 1500 -160 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 0 0 0 {name=N5 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 lab=mx}
C {devices/lab_pin.sym} 20 30 0 0 {name=l19 lab=my}
C {devices/lab_pin.sym} 20 0 0 0 {name=l20 lab=vdd}
T {4 fins: drives the slave pass gate} 60 40 0 0 0.2 0.2 {}
C {devices/pfet.sym} 480 0 0 0 {name=N6 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 460 0 0 0 {name=l22 lab=rstn}
C {devices/lab_pin.sym} 500 30 0 0 {name=l23 lab=my}
C {devices/lab_pin.sym} 500 0 0 0 {name=l24 lab=vdd}
T {2 fins: reset pulls my high} 540 40 0 0 0.2 0.2 {}
C {devices/nfet.sym} 960 0 0 0 {name=N7 model=nmos_lvt nfin=6}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l25 lab=my}
C {devices/lab_pin.sym} 940 0 0 0 {name=l26 lab=mx}
C {devices/lab_pin.sym} 980 30 0 0 {name=l27 lab=mstack}
C {devices/lab_pin.sym} 980 0 0 0 {name=l28 lab=vss}
T {6 fins: NAND stack near 4-fin drive} 1020 40 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1440 0 0 0 {name=N8 model=nmos_lvt nfin=6}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l29 lab=mstack}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l30 lab=rstn}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l32 lab=vss}
T {6 fins: NAND stack near 4-fin drive} 1500 40 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 200 0 0 {name=N9 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 170 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=my}
C {devices/lab_pin.sym} 20 230 0 0 {name=l35 lab=mhp}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 lab=vdd}
T {1 fin: master keeper} 60 240 0 0 0.2 0.2 {}
C {devices/pfet.sym} 480 200 0 0 {name=N10 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 500 170 0 0 {name=l37 lab=mhp}
C {devices/lab_pin.sym} 460 200 0 0 {name=l38 lab=clkn}
C {devices/lab_pin.sym} 500 230 0 0 {name=l39 lab=mx}
C {devices/lab_pin.sym} 500 200 0 0 {name=l40 lab=vdd}
T {1 fin: keeper on while clk is high} 540 240 0 0 0.2 0.2 {}
C {devices/nfet.sym} 960 200 0 0 {name=N11 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 980 170 0 0 {name=l41 lab=mx}
C {devices/lab_pin.sym} 940 200 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 980 230 0 0 {name=l43 lab=mhn}
C {devices/lab_pin.sym} 980 200 0 0 {name=l44 lab=vss}
T {1 fin: keeper on while clk is high} 1020 240 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1440 200 0 0 {name=N12 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1460 170 0 0 {name=l45 lab=mhn}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l46 lab=my}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l48 lab=vss}
T {1 fin: master keeper} 1500 240 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 400 0 0 {name=N13 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 370 0 0 {name=l49 lab=sx}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=clk}
C {devices/lab_pin.sym} 20 430 0 0 {name=l51 lab=my}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 lab=vss}
T {4 fins: slave pass gate sets clk-to-q} 60 440 0 0 0.2 0.2 {}
C {devices/pfet.sym} 480 400 0 0 {name=N14 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 500 370 0 0 {name=l53 lab=my}
C {devices/lab_pin.sym} 460 400 0 0 {name=l54 lab=clkn}
C {devices/lab_pin.sym} 500 430 0 0 {name=l55 lab=sx}
C {devices/lab_pin.sym} 500 400 0 0 {name=l56 lab=vdd}
T {4 fins: slave pass gate sets clk-to-q} 540 440 0 0 0.2 0.2 {}
C {devices/pfet.sym} 960 400 0 0 {name=N15 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 980 370 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 940 400 0 0 {name=l58 lab=rst}
C {devices/lab_pin.sym} 980 430 0 0 {name=l59 lab=sstack}
C {devices/lab_pin.sym} 980 400 0 0 {name=l60 lab=vdd}
T {4 fins: NOR stack near 2-fin drive} 1020 440 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1440 400 0 0 {name=N16 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1460 370 0 0 {name=l61 lab=sstack}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l62 lab=sx}
C {devices/lab_pin.sym} 1460 430 0 0 {name=l63 lab=sy}
C {devices/lab_pin.sym} 1460 400 0 0 {name=l64 lab=vdd}
T {4 fins: NOR stack near 2-fin drive} 1500 440 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 600 0 0 {name=N17 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 570 0 0 {name=l65 lab=sy}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 lab=sx}
C {devices/lab_pin.sym} 20 630 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l68 lab=vss}
T {2 fins: storage loop} 60 640 0 0 0.2 0.2 {}
C {devices/nfet.sym} 480 600 0 0 {name=N18 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 500 570 0 0 {name=l69 lab=sy}
C {devices/lab_pin.sym} 460 600 0 0 {name=l70 lab=rst}
C {devices/lab_pin.sym} 500 630 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 500 600 0 0 {name=l72 lab=vss}
T {2 fins: reset pulls sy low} 540 640 0 0 0.2 0.2 {}
C {devices/pfet.sym} 960 600 0 0 {name=N19 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 980 570 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 940 600 0 0 {name=l74 lab=sy}
C {devices/lab_pin.sym} 980 630 0 0 {name=l75 lab=shp}
C {devices/lab_pin.sym} 980 600 0 0 {name=l76 lab=vdd}
T {1 fin: slave keeper} 1020 640 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1440 600 0 0 {name=N20 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1460 570 0 0 {name=l77 lab=shp}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l78 lab=clk}
C {devices/lab_pin.sym} 1460 630 0 0 {name=l79 lab=sx}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l80 lab=vdd}
T {1 fin: keeper on while clk is low} 1500 640 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 800 0 0 {name=N21 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 770 0 0 {name=l81 lab=sx}
C {devices/lab_pin.sym} -20 800 0 0 {name=l82 lab=clkn}
C {devices/lab_pin.sym} 20 830 0 0 {name=l83 lab=shn}
C {devices/lab_pin.sym} 20 800 0 0 {name=l84 lab=vss}
T {1 fin: keeper on while clk is low} 60 840 0 0 0.2 0.2 {}
C {devices/nfet.sym} 480 800 0 0 {name=N22 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 500 770 0 0 {name=l85 lab=shn}
C {devices/lab_pin.sym} 460 800 0 0 {name=l86 lab=sy}
C {devices/lab_pin.sym} 500 830 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 500 800 0 0 {name=l88 lab=vss}
T {1 fin: slave keeper} 540 840 0 0 0.2 0.2 {}
C {devices/pfet.sym} 960 800 0 0 {name=N23 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 980 770 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 940 800 0 0 {name=l90 lab=sx}
C {devices/lab_pin.sym} 980 830 0 0 {name=l91 lab=q}
C {devices/lab_pin.sym} 980 800 0 0 {name=l92 lab=vdd}
T {4 fins: FO4 output, one stage from sx} 1020 840 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1440 800 0 0 {name=N24 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1460 770 0 0 {name=l93 lab=q}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l94 lab=sx}
C {devices/lab_pin.sym} 1460 830 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1460 800 0 0 {name=l96 lab=vss}
T {4 fins: FO4 output, one stage from sx} 1500 840 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 1000 0 0 {name=N25 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 970 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l98 lab=sy}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l99 lab=qb}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l100 lab=vdd}
T {4 fins: FO4 output} 60 1040 0 0 0.2 0.2 {}
C {devices/nfet.sym} 480 1000 0 0 {name=N26 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 500 970 0 0 {name=l101 lab=qb}
C {devices/lab_pin.sym} 460 1000 0 0 {name=l102 lab=sy}
C {devices/lab_pin.sym} 500 1030 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l104 lab=vss}
T {4 fins: FO4 output} 540 1040 0 0 0.2 0.2 {}
C {devices/pfet.sym} 960 1000 0 0 {name=N27 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 980 970 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l106 lab=rst}
C {devices/lab_pin.sym} 980 1030 0 0 {name=l107 lab=rstn}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l108 lab=vdd}
T {2 fins: reset is static} 1020 1040 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1440 1000 0 0 {name=N28 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1460 970 0 0 {name=l109 lab=rstn}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l110 lab=rst}
C {devices/lab_pin.sym} 1460 1030 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1460 1000 0 0 {name=l112 lab=vss}
T {2 fins: reset is static} 1500 1040 0 0 0.2 0.2 {}
