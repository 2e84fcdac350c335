v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {interp_restore.sch: restoring inverter after a mixing node} -520 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -520 -340 0 0 {name=p1 lab=a}
C {devices/opin.sym} -520 -310 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -520 -280 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -520 -250 0 0 {name=p4 lab=vss}
C {devices/pfet.sym} -200 -100 0 0 {name=N1 model=pmos_lvt nfin=64}
C {devices/lab_pin.sym} -180 -130 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} -180 -70 0 0 {name=l3 lab=y}
C {devices/lab_pin.sym} -180 -100 0 0 {name=l4 lab=vdd}
T {64 fins: 1.77 mV trip-point sigma with N2, DCD share under 1.8 ps} -260 -50 0 0 0.2 0.2 {}
C {devices/nfet.sym} 220 -100 0 0 {name=N2 model=nmos_lvt nfin=64}
C {devices/lab_pin.sym} 240 -130 0 0 {name=l5 lab=y}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 240 -70 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l8 lab=vss}
T {64 fins: 2.5 mV threshold sigma, as N1} 160 -50 0 0 0.2 0.2 {}
