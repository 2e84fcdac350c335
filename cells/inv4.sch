v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inv4.sch: inverter, 4x drive of inv} -520 -360 0 0 0.3 0.3 {}
C {devices/ipin.sym} -520 -300 0 0 {name=p1 lab=a}
C {devices/opin.sym} -520 -270 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -520 -240 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -520 -210 0 0 {name=p4 lab=vss}
C {devices/pfet.sym} 0 -200 0 0 {name=N1 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=y}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {8 fins: 4x the 2-fin inv} 60 -160 0 0 0.2 0.2 {}
C {devices/nfet.sym} 480 -200 0 0 {name=N2 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l5 lab=y}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l8 lab=vss}
T {8 fins: 4x the 2-fin inv} 540 -160 0 0 0.2 0.2 {}
