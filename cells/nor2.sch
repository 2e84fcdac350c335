v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nor2.sch: two-input NOR, unit drive} -520 -360 0 0 0.3 0.3 {}
C {devices/ipin.sym} -520 -300 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -520 -270 0 0 {name=p2 lab=b}
C {devices/opin.sym} -520 -240 0 0 {name=p3 lab=y}
C {devices/iopin.sym} -520 -210 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -520 -180 0 0 {name=p5 lab=vss}
C {devices/pfet.sym} 0 -200 0 0 {name=N1 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=stack}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {4 fins: stack of two matches unit} 60 -160 0 0 0.2 0.2 {}
C {devices/pfet.sym} 480 -200 0 0 {name=N2 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l5 lab=stack}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l7 lab=y}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l8 lab=vdd}
T {4 fins: stack of two matches unit} 540 -160 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 0 0 0 {name=N3 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 lab=y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
T {2 fins: unit pull-down} 60 40 0 0 0.2 0.2 {}
C {devices/nfet.sym} 480 0 0 0 {name=N4 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l13 lab=y}
C {devices/lab_pin.sym} 460 0 0 0 {name=l14 lab=b}
C {devices/lab_pin.sym} 500 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 500 0 0 0 {name=l16 lab=vss}
T {2 fins: unit pull-down} 540 40 0 0 0.2 0.2 {}
