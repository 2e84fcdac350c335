v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mux2.sch: 2:1 multiplexer, y = b while sel is high} -520 -360 0 0 0.3 0.3 {}
C {devices/ipin.sym} -520 -300 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -520 -270 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -520 -240 0 0 {name=p3 lab=sel}
C {devices/opin.sym} -520 -210 0 0 {name=p4 lab=y}
C {devices/iopin.sym} -520 -180 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -520 -150 0 0 {name=p6 lab=vss}
C {devices/pfet.sym} 0 -200 0 0 {name=N1 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=sel}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=seln}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {2 fins: drives two select gates} 60 -160 0 0 0.2 0.2 {}
C {devices/nfet.sym} 480 -200 0 0 {name=N2 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l5 lab=seln}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l6 lab=sel}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l8 lab=vss}
T {2 fins: drives two select gates} 540 -160 0 0 0.2 0.2 {}
C {devices/pfet.sym} 960 -200 0 0 {name=N3 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 980 -230 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 940 -200 0 0 {name=l10 lab=a}
C {devices/lab_pin.sym} 980 -170 0 0 {name=l11 lab=pa}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l12 lab=vdd}
T {4 fins: stacked tristate, unit drive} 1020 -160 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1440 -200 0 0 {name=N4 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1460 -230 0 0 {name=l13 lab=pa}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l14 lab=sel}
C {devices/lab_pin.sym} 1460 -170 0 0 {name=l15 lab=x}
C {devices/lab_pin.sym} 1460 -200 0 0 {name=l16 lab=vdd}
T {4 fins: a path on while sel is low} 1500 -160 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 0 0 0 {name=N5 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l17 lab=x}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 lab=seln}
C {devices/lab_pin.sym} 20 30 0 0 {name=l19 lab=na}
C {devices/lab_pin.sym} 20 0 0 0 {name=l20 lab=vss}
T {4 fins: a path on while sel is low} 60 40 0 0 0.2 0.2 {}
C {devices/nfet.sym} 480 0 0 0 {name=N6 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l21 lab=na}
C {devices/lab_pin.sym} 460 0 0 0 {name=l22 lab=a}
C {devices/lab_pin.sym} 500 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 500 0 0 0 {name=l24 lab=vss}
T {4 fins: stacked tristate, unit drive} 540 40 0 0 0.2 0.2 {}
C {devices/pfet.sym} 960 0 0 0 {name=N7 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 940 0 0 0 {name=l26 lab=b}
C {devices/lab_pin.sym} 980 30 0 0 {name=l27 lab=pb}
C {devices/lab_pin.sym} 980 0 0 0 {name=l28 lab=vdd}
T {4 fins: stacked tristate, unit drive} 1020 40 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1440 0 0 0 {name=N8 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l29 lab=pb}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l30 lab=seln}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l31 lab=x}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l32 lab=vdd}
T {4 fins: b path on while sel is high} 1500 40 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 200 0 0 {name=N9 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 170 0 0 {name=l33 lab=x}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=sel}
C {devices/lab_pin.sym} 20 230 0 0 {name=l35 lab=nb}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
T {4 fins: b path on while sel is high} 60 240 0 0 0.2 0.2 {}
C {devices/nfet.sym} 480 200 0 0 {name=N10 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 500 170 0 0 {name=l37 lab=nb}
C {devices/lab_pin.sym} 460 200 0 0 {name=l38 lab=b}
C {devices/lab_pin.sym} 500 230 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 500 200 0 0 {name=l40 lab=vss}
T {4 fins: stacked tristate, unit drive} 540 240 0 0 0.2 0.2 {}
C {devices/pfet.sym} 960 200 0 0 {name=N11 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 980 170 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 940 200 0 0 {name=l42 lab=x}
C {devices/lab_pin.sym} 980 230 0 0 {name=l43 lab=y}
C {devices/lab_pin.sym} 980 200 0 0 {name=l44 lab=vdd}
T {4 fins: 2x output drive} 1020 240 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1440 200 0 0 {name=N12 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1460 170 0 0 {name=l45 lab=y}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l46 lab=x}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l48 lab=vss}
T {4 fins: 2x output drive} 1500 240 0 0 0.2 0.2 {}
