v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {interp_mux.sch: inverting phase select} -520 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -520 -340 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -520 -310 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -520 -280 0 0 {name=p3 lab=sel}
C {devices/ipin.sym} -520 -250 0 0 {name=p4 lab=selb}
C {devices/opin.sym} -520 -220 0 0 {name=p5 lab=y}
C {devices/iopin.sym} -520 -190 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -520 -160 0 0 {name=p7 lab=vss}
C {devices/pfet.sym} -200 -10 0 0 {name=N1 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} -180 -40 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -220 -10 0 0 {name=l2 lab=sel}
C {devices/lab_pin.sym} -180 20 0 0 {name=l3 lab=pa}
C {devices/lab_pin.sym} -180 -10 0 0 {name=l4 lab=vdd}
T {4 fins: a branch on while sel is low, matches N2} -260 40 0 0 0.2 0.2 {}
C {devices/pfet.sym} 220 -10 0 0 {name=N2 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 240 -40 0 0 {name=l5 lab=pa}
C {devices/lab_pin.sym} 200 -10 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 240 20 0 0 {name=l7 lab=y}
C {devices/lab_pin.sym} 240 -10 0 0 {name=l8 lab=vdd}
T {4 fins: balances the stacked NMOS edge} 160 40 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 -10 0 0 {name=N3 model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 660 -40 0 0 {name=l9 lab=y}
C {devices/lab_pin.sym} 620 -10 0 0 {name=l10 lab=a}
C {devices/lab_pin.sym} 660 20 0 0 {name=l11 lab=na}
C {devices/lab_pin.sym} 660 -10 0 0 {name=l12 lab=vss}
T {3 fins: drives the 48 switch fins of one slew buffer} 580 40 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1060 -10 0 0 {name=N4 model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 1080 -40 0 0 {name=l13 lab=na}
C {devices/lab_pin.sym} 1040 -10 0 0 {name=l14 lab=selb}
C {devices/lab_pin.sym} 1080 20 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1080 -10 0 0 {name=l16 lab=vss}
T {3 fins: a branch enable, matches N3} 1000 40 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 230 0 0 {name=N5 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} -180 200 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -220 230 0 0 {name=l18 lab=selb}
C {devices/lab_pin.sym} -180 260 0 0 {name=l19 lab=pb}
C {devices/lab_pin.sym} -180 230 0 0 {name=l20 lab=vdd}
T {4 fins: b branch on while sel is high} -260 280 0 0 0.2 0.2 {}
C {devices/pfet.sym} 220 230 0 0 {name=N6 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 240 200 0 0 {name=l21 lab=pb}
C {devices/lab_pin.sym} 200 230 0 0 {name=l22 lab=b}
C {devices/lab_pin.sym} 240 260 0 0 {name=l23 lab=y}
C {devices/lab_pin.sym} 240 230 0 0 {name=l24 lab=vdd}
T {4 fins: balances the stacked NMOS edge} 160 280 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 230 0 0 {name=N7 model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 660 200 0 0 {name=l25 lab=y}
C {devices/lab_pin.sym} 620 230 0 0 {name=l26 lab=b}
C {devices/lab_pin.sym} 660 260 0 0 {name=l27 lab=nb}
C {devices/lab_pin.sym} 660 230 0 0 {name=l28 lab=vss}
T {3 fins: drives the 48 switch fins of one slew buffer} 580 280 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1060 230 0 0 {name=N8 model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l29 lab=nb}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l30 lab=sel}
C {devices/lab_pin.sym} 1080 260 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1080 230 0 0 {name=l32 lab=vss}
T {3 fins: b branch enable} 1000 280 0 0 0.2 0.2 {}
