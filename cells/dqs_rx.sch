v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dqs_rx.sch: differential strobe receiver with read gate} -520 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -520 -340 0 0 {name=p1 lab=dqs_t}
C {devices/ipin.sym} -520 -310 0 0 {name=p2 lab=dqs_c}
C {devices/ipin.sym} -520 -280 0 0 {name=p3 lab=rd_gate}
C {devices/opin.sym} -520 -250 0 0 {name=p4 lab=out}
C {devices/opin.sym} -520 -220 0 0 {name=p5 lab=outb}
C {devices/iopin.sym} -520 -190 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -520 -160 0 0 {name=p7 lab=vss}
C {devices/pfet.sym} -200 -10 0 0 {name=N1 model=pmos_slvt nfin=16}
C {devices/lab_pin.sym} -180 -40 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -220 -10 0 0 {name=l2 lab=gateb}
C {devices/lab_pin.sym} -180 20 0 0 {name=l3 lab=tail1}
C {devices/lab_pin.sym} -180 -10 0 0 {name=l4 lab=vdd}
T {16 fins: 0.57 mA at tt, the current density of the 240-fin design} -260 40 0 0 0.2 0.2 {}
C {devices/pfet.sym} 220 -10 0 0 {name=N2 model=pmos_slvt nfin=480}
C {devices/lab_pin.sym} 240 -40 0 0 {name=l5 lab=tail1}
C {devices/lab_pin.sym} 200 -10 0 0 {name=l6 lab=dqs_t}
C {devices/lab_pin.sym} 240 20 0 0 {name=l7 lab=s1b}
C {devices/lab_pin.sym} 240 -10 0 0 {name=l8 lab=vdd}
T {480 fins slvt: 0.91 mV threshold sigma, 2.0 ps DCD share at 3 sigma} 160 40 0 0 0.2 0.2 {}
C {devices/pfet.sym} 640 -10 0 0 {name=N3 model=pmos_slvt nfin=480}
C {devices/lab_pin.sym} 660 -40 0 0 {name=l9 lab=tail1}
C {devices/lab_pin.sym} 620 -10 0 0 {name=l10 lab=dqs_c}
C {devices/lab_pin.sym} 660 20 0 0 {name=l11 lab=s1}
C {devices/lab_pin.sym} 660 -10 0 0 {name=l12 lab=vdd}
T {480 fins slvt: matches N2} 580 40 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1060 -10 0 0 {name=N4 model=nmos_slvt nfin=40}
C {devices/lab_pin.sym} 1080 -40 0 0 {name=l13 lab=s1}
C {devices/lab_pin.sym} 1040 -10 0 0 {name=l14 lab=s1}
C {devices/lab_pin.sym} 1080 20 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1080 -10 0 0 {name=l16 lab=vss}
T {40 fins slvt diode: scaled with the pair, CM 0.27 V at tt, 0.25 V at ss_hot} 1000 40 0 0 0.2 0.2 {}
C {devices/nfet.sym} -200 230 0 0 {name=N5 model=nmos_slvt nfin=40}
C {devices/lab_pin.sym} -180 200 0 0 {name=l17 lab=s1b}
C {devices/lab_pin.sym} -220 230 0 0 {name=l18 lab=s1b}
C {devices/lab_pin.sym} -180 260 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} -180 230 0 0 {name=l20 lab=vss}
T {40 fins slvt diode: matches N4} -260 280 0 0 0.2 0.2 {}
C {devices/nfet.sym} 220 230 0 0 {name=N6 model=nmos_slvt nfin=20}
C {devices/lab_pin.sym} 240 200 0 0 {name=l21 lab=s1}
C {devices/lab_pin.sym} 200 230 0 0 {name=l22 lab=s1b}
C {devices/lab_pin.sym} 240 260 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 240 230 0 0 {name=l24 lab=vss}
T {20 fins, half the diode: doubles gain, no hysteresis} 160 280 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 230 0 0 {name=N7 model=nmos_slvt nfin=20}
C {devices/lab_pin.sym} 660 200 0 0 {name=l25 lab=s1b}
C {devices/lab_pin.sym} 620 230 0 0 {name=l26 lab=s1}
C {devices/lab_pin.sym} 660 260 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 660 230 0 0 {name=l28 lab=vss}
T {20 fins: matches N6} 580 280 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1060 230 0 0 {name=N8 model=nmos_slvt nfin=16}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l29 lab=tail2}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l30 lab=rd_gate}
C {devices/lab_pin.sym} 1080 260 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1080 230 0 0 {name=l32 lab=vss}
T {16 fins: second stage switches fully} 1000 280 0 0 0.2 0.2 {}
C {devices/nfet.sym} -200 470 0 0 {name=N9 model=nmos_slvt nfin=16}
C {devices/lab_pin.sym} -180 440 0 0 {name=l33 lab=s2b}
C {devices/lab_pin.sym} -220 470 0 0 {name=l34 lab=s1}
C {devices/lab_pin.sym} -180 500 0 0 {name=l35 lab=tail2}
C {devices/lab_pin.sym} -180 470 0 0 {name=l36 lab=vss}
T {16 fins slvt: input CM is only 0.22 V} -260 520 0 0 0.2 0.2 {}
C {devices/nfet.sym} 220 470 0 0 {name=N10 model=nmos_slvt nfin=16}
C {devices/lab_pin.sym} 240 440 0 0 {name=l37 lab=s2}
C {devices/lab_pin.sym} 200 470 0 0 {name=l38 lab=s1b}
C {devices/lab_pin.sym} 240 500 0 0 {name=l39 lab=tail2}
C {devices/lab_pin.sym} 240 470 0 0 {name=l40 lab=vss}
T {16 fins slvt: matches N9} 160 520 0 0 0.2 0.2 {}
C {devices/pfet.sym} 640 470 0 0 {name=N11 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 660 440 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 620 470 0 0 {name=l42 lab=s2}
C {devices/lab_pin.sym} 660 500 0 0 {name=l43 lab=s2}
C {devices/lab_pin.sym} 660 470 0 0 {name=l44 lab=vdd}
T {4 fins: low level near 0.13 V} 580 520 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1060 470 0 0 {name=N12 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1080 440 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1040 470 0 0 {name=l46 lab=s2b}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l47 lab=s2b}
C {devices/lab_pin.sym} 1080 470 0 0 {name=l48 lab=vdd}
T {4 fins: matches N11} 1000 520 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 710 0 0 {name=N13 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} -180 680 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -220 710 0 0 {name=l50 lab=s2b}
C {devices/lab_pin.sym} -180 740 0 0 {name=l51 lab=s2}
C {devices/lab_pin.sym} -180 710 0 0 {name=l52 lab=vdd}
T {2 fins, half the diode: gain} -260 760 0 0 0.2 0.2 {}
C {devices/pfet.sym} 220 710 0 0 {name=N14 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 240 680 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 200 710 0 0 {name=l54 lab=s2}
C {devices/lab_pin.sym} 240 740 0 0 {name=l55 lab=s2b}
C {devices/lab_pin.sym} 240 710 0 0 {name=l56 lab=vdd}
T {2 fins: matches N13} 160 760 0 0 0.2 0.2 {}
C {devices/pfet.sym} 640 710 0 0 {name=N15 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 660 680 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 620 710 0 0 {name=l58 lab=rd_gate}
C {devices/lab_pin.sym} 660 740 0 0 {name=l59 lab=gateb}
C {devices/lab_pin.sym} 660 710 0 0 {name=l60 lab=vdd}
T {2 fins: drives the N1 gate only} 580 760 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1060 710 0 0 {name=N16 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1080 680 0 0 {name=l61 lab=gateb}
C {devices/lab_pin.sym} 1040 710 0 0 {name=l62 lab=rd_gate}
C {devices/lab_pin.sym} 1080 740 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1080 710 0 0 {name=l64 lab=vss}
T {2 fins: drives the N1 gate only} 1000 760 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 950 0 0 {name=N17 model=pmos_lvt nfin=6}
C {devices/lab_pin.sym} -180 920 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -220 950 0 0 {name=l66 lab=s2b}
C {devices/lab_pin.sym} -180 980 0 0 {name=l67 lab=x}
C {devices/lab_pin.sym} -180 950 0 0 {name=l68 lab=vdd}
T {6 fins, 3:2 with N18: twice the 2-fin cross pair, so x flips on the first strobe edges} -260 1000 0 0 0.2 0.2 {}
C {devices/nfet.sym} 220 950 0 0 {name=N18 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 240 920 0 0 {name=l69 lab=x}
C {devices/lab_pin.sym} 200 950 0 0 {name=l70 lab=s2b}
C {devices/lab_pin.sym} 240 980 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 240 950 0 0 {name=l72 lab=vss}
T {4 fins: twice the cross pair, as N17} 160 1000 0 0 0.2 0.2 {}
C {devices/pfet.sym} 640 950 0 0 {name=N19 model=pmos_lvt nfin=6}
C {devices/lab_pin.sym} 660 920 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 620 950 0 0 {name=l74 lab=s2}
C {devices/lab_pin.sym} 660 980 0 0 {name=l75 lab=y}
C {devices/lab_pin.sym} 660 950 0 0 {name=l76 lab=vdd}
T {6 fins: matches N17} 580 1000 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1060 950 0 0 {name=N20 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1080 920 0 0 {name=l77 lab=y}
C {devices/lab_pin.sym} 1040 950 0 0 {name=l78 lab=s2}
C {devices/lab_pin.sym} 1080 980 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1080 950 0 0 {name=l80 lab=vss}
T {4 fins: matches N18} 1000 1000 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 1190 0 0 {name=N21 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} -180 1160 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} -220 1190 0 0 {name=l82 lab=y}
C {devices/lab_pin.sym} -180 1220 0 0 {name=l83 lab=x}
C {devices/lab_pin.sym} -180 1190 0 0 {name=l84 lab=vdd}
T {2 fins cross-coupled: keeps x and y complementary} -260 1240 0 0 0.2 0.2 {}
C {devices/nfet.sym} 220 1190 0 0 {name=N22 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 240 1160 0 0 {name=l85 lab=x}
C {devices/lab_pin.sym} 200 1190 0 0 {name=l86 lab=y}
C {devices/lab_pin.sym} 240 1220 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 240 1190 0 0 {name=l88 lab=vss}
T {2 fins: weaker than N17 and N18} 160 1240 0 0 0.2 0.2 {}
C {devices/pfet.sym} 640 1190 0 0 {name=N23 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 660 1160 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 620 1190 0 0 {name=l90 lab=x}
C {devices/lab_pin.sym} 660 1220 0 0 {name=l91 lab=y}
C {devices/lab_pin.sym} 660 1190 0 0 {name=l92 lab=vdd}
T {2 fins: matches N21} 580 1240 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1060 1190 0 0 {name=N24 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1080 1160 0 0 {name=l93 lab=y}
C {devices/lab_pin.sym} 1040 1190 0 0 {name=l94 lab=x}
C {devices/lab_pin.sym} 1080 1220 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1080 1190 0 0 {name=l96 lab=vss}
T {2 fins: matches N22} 1000 1240 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 1430 0 0 {name=N25 model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} -180 1400 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} -220 1430 0 0 {name=l98 lab=x}
C {devices/lab_pin.sym} -180 1460 0 0 {name=l99 lab=xg}
C {devices/lab_pin.sym} -180 1430 0 0 {name=l100 lab=vdd}
T {3 fins: NAND with rd_gate parks out low} -260 1480 0 0 0.2 0.2 {}
C {devices/pfet.sym} 220 1430 0 0 {name=N26 model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 240 1400 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 200 1430 0 0 {name=l102 lab=rd_gate}
C {devices/lab_pin.sym} 240 1460 0 0 {name=l103 lab=xg}
C {devices/lab_pin.sym} 240 1430 0 0 {name=l104 lab=vdd}
T {3 fins: parallel pull-up, same as N25} 160 1480 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 1430 0 0 {name=N27 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 660 1400 0 0 {name=l105 lab=xg}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l106 lab=x}
C {devices/lab_pin.sym} 660 1460 0 0 {name=l107 lab=xstack}
C {devices/lab_pin.sym} 660 1430 0 0 {name=l108 lab=vss}
T {4 fins: stacked pull-down matches 3-fin pull-up} 580 1480 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1060 1430 0 0 {name=N28 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1080 1400 0 0 {name=l109 lab=xstack}
C {devices/lab_pin.sym} 1040 1430 0 0 {name=l110 lab=rd_gate}
C {devices/lab_pin.sym} 1080 1460 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1080 1430 0 0 {name=l112 lab=vss}
T {4 fins: stacked, same as N27} 1000 1480 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 1670 0 0 {name=N29 model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} -180 1640 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} -220 1670 0 0 {name=l114 lab=y}
C {devices/lab_pin.sym} -180 1700 0 0 {name=l115 lab=yg}
C {devices/lab_pin.sym} -180 1670 0 0 {name=l116 lab=vdd}
T {3 fins: NAND with rd_gate parks outb low} -260 1720 0 0 0.2 0.2 {}
C {devices/pfet.sym} 220 1670 0 0 {name=N30 model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 240 1640 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 200 1670 0 0 {name=l118 lab=rd_gate}
C {devices/lab_pin.sym} 240 1700 0 0 {name=l119 lab=yg}
C {devices/lab_pin.sym} 240 1670 0 0 {name=l120 lab=vdd}
T {3 fins: parallel pull-up, same as N25} 160 1720 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 1670 0 0 {name=N31 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 660 1640 0 0 {name=l121 lab=yg}
C {devices/lab_pin.sym} 620 1670 0 0 {name=l122 lab=y}
C {devices/lab_pin.sym} 660 1700 0 0 {name=l123 lab=ystack}
C {devices/lab_pin.sym} 660 1670 0 0 {name=l124 lab=vss}
T {4 fins: matches N27} 580 1720 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1060 1670 0 0 {name=N32 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1080 1640 0 0 {name=l125 lab=ystack}
C {devices/lab_pin.sym} 1040 1670 0 0 {name=l126 lab=rd_gate}
C {devices/lab_pin.sym} 1080 1700 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1080 1670 0 0 {name=l128 lab=vss}
T {4 fins: stacked, same as N27} 1000 1720 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 1910 0 0 {name=N33 model=pmos_lvt nfin=6}
C {devices/lab_pin.sym} -180 1880 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} -220 1910 0 0 {name=l130 lab=xg}
C {devices/lab_pin.sym} -180 1940 0 0 {name=l131 lab=out}
C {devices/lab_pin.sym} -180 1910 0 0 {name=l132 lab=vdd}
T {6 fins: drives slave delay and phase mux} -260 1960 0 0 0.2 0.2 {}
C {devices/nfet.sym} 220 1910 0 0 {name=N34 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 240 1880 0 0 {name=l133 lab=out}
C {devices/lab_pin.sym} 200 1910 0 0 {name=l134 lab=xg}
C {devices/lab_pin.sym} 240 1940 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 240 1910 0 0 {name=l136 lab=vss}
T {4 fins: rise and fall matched} 160 1960 0 0 0.2 0.2 {}
C {devices/pfet.sym} 640 1910 0 0 {name=N35 model=pmos_lvt nfin=6}
C {devices/lab_pin.sym} 660 1880 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 620 1910 0 0 {name=l138 lab=yg}
C {devices/lab_pin.sym} 660 1940 0 0 {name=l139 lab=outb}
C {devices/lab_pin.sym} 660 1910 0 0 {name=l140 lab=vdd}
T {6 fins: matches N33} 580 1960 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1060 1910 0 0 {name=N36 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1080 1880 0 0 {name=l141 lab=outb}
C {devices/lab_pin.sym} 1040 1910 0 0 {name=l142 lab=yg}
C {devices/lab_pin.sym} 1080 1940 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1080 1910 0 0 {name=l144 lab=vss}
T {4 fins: matches N34} 1000 1960 0 0 0.2 0.2 {}
