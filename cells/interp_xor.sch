v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {interp_xor.sch: code XOR with complement output} -520 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -520 -340 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -520 -310 0 0 {name=p2 lab=b}
C {devices/opin.sym} -520 -280 0 0 {name=p3 lab=y}
C {devices/opin.sym} -520 -250 0 0 {name=p4 lab=yb}
C {devices/iopin.sym} -520 -220 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -520 -190 0 0 {name=p6 lab=vss}
C {devices/pfet.sym} -200 -40 0 0 {name=N1 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} -180 -70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -220 -40 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} -180 -10 0 0 {name=l3 lab=ab}
C {devices/lab_pin.sym} -180 -40 0 0 {name=l4 lab=vdd}
T {2 fins: drives the 4-fin stack within 208 ps at ss_hot} -260 10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 220 -40 0 0 {name=N2 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 240 -70 0 0 {name=l5 lab=ab}
C {devices/lab_pin.sym} 200 -40 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 240 -10 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 240 -40 0 0 {name=l8 lab=vss}
T {2 fins: drives the 4-fin stack within 208 ps at ss_hot} 160 10 0 0 0.2 0.2 {}
C {devices/pfet.sym} 640 -40 0 0 {name=N3 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 660 -70 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 620 -40 0 0 {name=l10 lab=b}
C {devices/lab_pin.sym} 660 -10 0 0 {name=l11 lab=bb}
C {devices/lab_pin.sym} 660 -40 0 0 {name=l12 lab=vdd}
T {2 fins: drives the 4-fin stack within 208 ps at ss_hot} 580 10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1060 -40 0 0 {name=N4 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1080 -70 0 0 {name=l13 lab=bb}
C {devices/lab_pin.sym} 1040 -40 0 0 {name=l14 lab=b}
C {devices/lab_pin.sym} 1080 -10 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1080 -40 0 0 {name=l16 lab=vss}
T {2 fins: drives the 4-fin stack within 208 ps at ss_hot} 1000 10 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 200 0 0 {name=N5 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} -180 170 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -220 200 0 0 {name=l18 lab=a}
C {devices/lab_pin.sym} -180 230 0 0 {name=l19 lab=pu}
C {devices/lab_pin.sym} -180 200 0 0 {name=l20 lab=vdd}
T {4 fins: weight nets settle within one strobe period at ss_hot} -260 250 0 0 0.2 0.2 {}
C {devices/pfet.sym} 220 200 0 0 {name=N6 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 240 170 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 200 200 0 0 {name=l22 lab=b}
C {devices/lab_pin.sym} 240 230 0 0 {name=l23 lab=pu}
C {devices/lab_pin.sym} 240 200 0 0 {name=l24 lab=vdd}
T {4 fins: same as N5} 160 250 0 0 0.2 0.2 {}
C {devices/pfet.sym} 640 200 0 0 {name=N7 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 660 170 0 0 {name=l25 lab=pu}
C {devices/lab_pin.sym} 620 200 0 0 {name=l26 lab=ab}
C {devices/lab_pin.sym} 660 230 0 0 {name=l27 lab=y}
C {devices/lab_pin.sym} 660 200 0 0 {name=l28 lab=vdd}
T {4 fins: same as N5} 580 250 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1060 200 0 0 {name=N8 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1080 170 0 0 {name=l29 lab=pu}
C {devices/lab_pin.sym} 1040 200 0 0 {name=l30 lab=bb}
C {devices/lab_pin.sym} 1080 230 0 0 {name=l31 lab=y}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l32 lab=vdd}
T {4 fins: same as N5} 1000 250 0 0 0.2 0.2 {}
C {devices/nfet.sym} -200 440 0 0 {name=N9 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} -180 410 0 0 {name=l33 lab=y}
C {devices/lab_pin.sym} -220 440 0 0 {name=l34 lab=a}
C {devices/lab_pin.sym} -180 470 0 0 {name=l35 lab=nu}
C {devices/lab_pin.sym} -180 440 0 0 {name=l36 lab=vss}
T {4 fins: stacked pull-down, matches the pull-up} -260 490 0 0 0.2 0.2 {}
C {devices/nfet.sym} 220 440 0 0 {name=N10 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 240 410 0 0 {name=l37 lab=nu}
C {devices/lab_pin.sym} 200 440 0 0 {name=l38 lab=b}
C {devices/lab_pin.sym} 240 470 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 240 440 0 0 {name=l40 lab=vss}
T {4 fins: stacked pull-down, matches the pull-up} 160 490 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 440 0 0 {name=N11 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 660 410 0 0 {name=l41 lab=y}
C {devices/lab_pin.sym} 620 440 0 0 {name=l42 lab=ab}
C {devices/lab_pin.sym} 660 470 0 0 {name=l43 lab=nv}
C {devices/lab_pin.sym} 660 440 0 0 {name=l44 lab=vss}
T {4 fins: stacked pull-down, matches the pull-up} 580 490 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1060 440 0 0 {name=N12 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1080 410 0 0 {name=l45 lab=nv}
C {devices/lab_pin.sym} 1040 440 0 0 {name=l46 lab=bb}
C {devices/lab_pin.sym} 1080 470 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1080 440 0 0 {name=l48 lab=vss}
T {4 fins: stacked pull-down, matches the pull-up} 1000 490 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 680 0 0 {name=N13 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} -180 650 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -220 680 0 0 {name=l50 lab=y}
C {devices/lab_pin.sym} -180 710 0 0 {name=l51 lab=yb}
C {devices/lab_pin.sym} -180 680 0 0 {name=l52 lab=vdd}
T {4 fins: complement for the slice enables} -260 730 0 0 0.2 0.2 {}
C {devices/nfet.sym} 220 680 0 0 {name=N14 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 240 650 0 0 {name=l53 lab=yb}
C {devices/lab_pin.sym} 200 680 0 0 {name=l54 lab=y}
C {devices/lab_pin.sym} 240 710 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 240 680 0 0 {name=l56 lab=vss}
T {4 fins: complement for the slice enables} 160 730 0 0 0.2 0.2 {}
