v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {interp_therm.sch: thermometer decoder gate, a.b+c} -520 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -520 -340 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -520 -310 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -520 -280 0 0 {name=p3 lab=c}
C {devices/opin.sym} -520 -250 0 0 {name=p4 lab=y}
C {devices/opin.sym} -520 -220 0 0 {name=p5 lab=yb}
C {devices/iopin.sym} -520 -190 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -520 -160 0 0 {name=p7 lab=vss}
C {devices/pfet.sym} -200 -10 0 0 {name=N1 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} -180 -40 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -220 -10 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} -180 20 0 0 {name=l3 lab=pu}
C {devices/lab_pin.sym} -180 -10 0 0 {name=l4 lab=vdd}
T {4 fins: parallel pull-up, stack of two with N3} -260 40 0 0 0.2 0.2 {}
C {devices/pfet.sym} 220 -10 0 0 {name=N2 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 240 -40 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 200 -10 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} 240 20 0 0 {name=l7 lab=pu}
C {devices/lab_pin.sym} 240 -10 0 0 {name=l8 lab=vdd}
T {4 fins: same as N1} 160 40 0 0 0.2 0.2 {}
C {devices/pfet.sym} 640 -10 0 0 {name=N3 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 660 -40 0 0 {name=l9 lab=pu}
C {devices/lab_pin.sym} 620 -10 0 0 {name=l10 lab=c}
C {devices/lab_pin.sym} 660 20 0 0 {name=l11 lab=yb}
C {devices/lab_pin.sym} 660 -10 0 0 {name=l12 lab=vdd}
T {4 fins: series pull-up of c} 580 40 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1060 -10 0 0 {name=N4 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1080 -40 0 0 {name=l13 lab=yb}
C {devices/lab_pin.sym} 1040 -10 0 0 {name=l14 lab=c}
C {devices/lab_pin.sym} 1080 20 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1080 -10 0 0 {name=l16 lab=vss}
T {2 fins: single pull-down of c} 1000 40 0 0 0.2 0.2 {}
C {devices/nfet.sym} -200 230 0 0 {name=N5 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} -180 200 0 0 {name=l17 lab=yb}
C {devices/lab_pin.sym} -220 230 0 0 {name=l18 lab=a}
C {devices/lab_pin.sym} -180 260 0 0 {name=l19 lab=nab}
C {devices/lab_pin.sym} -180 230 0 0 {name=l20 lab=vss}
T {4 fins: stack of two matches the 2-fin c device} -260 280 0 0 0.2 0.2 {}
C {devices/nfet.sym} 220 230 0 0 {name=N6 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 240 200 0 0 {name=l21 lab=nab}
C {devices/lab_pin.sym} 200 230 0 0 {name=l22 lab=b}
C {devices/lab_pin.sym} 240 260 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 240 230 0 0 {name=l24 lab=vss}
T {4 fins: same as N5} 160 280 0 0 0.2 0.2 {}
C {devices/pfet.sym} 640 230 0 0 {name=N7 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 660 200 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 620 230 0 0 {name=l26 lab=yb}
C {devices/lab_pin.sym} 660 260 0 0 {name=l27 lab=y}
C {devices/lab_pin.sym} 660 230 0 0 {name=l28 lab=vdd}
T {4 fins: drives 16 enable fins in two mixers} 580 280 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1060 230 0 0 {name=N8 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l29 lab=y}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l30 lab=yb}
C {devices/lab_pin.sym} 1080 260 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1080 230 0 0 {name=l32 lab=vss}
T {4 fins: same load as N7} 1000 280 0 0 0.2 0.2 {}
