v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_bias.sch: PMOS bias for the starved delay cells} -520 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -520 -340 0 0 {name=p1 lab=vbias}
C {devices/opin.sym} -520 -310 0 0 {name=p2 lab=vbp}
C {devices/iopin.sym} -520 -280 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -520 -250 0 0 {name=p4 lab=vss}
C {devices/nfet.sym} -200 -100 0 0 {name=N1 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} -180 -130 0 0 {name=l1 lab=vbp}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l2 lab=vbias}
C {devices/lab_pin.sym} -180 -70 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} -180 -100 0 0 {name=l4 lab=vss}
T {32 fins, as the starving NMOS: 1:1 copy of its current} -260 -50 0 0 0.2 0.2 {}
C {devices/pfet.sym} 220 -100 0 0 {name=N2 model=pmos_lvt nfin=48}
C {devices/lab_pin.sym} 240 -130 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 240 -70 0 0 {name=l7 lab=vbp}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l8 lab=vdd}
T {48-fin diode, as the starving PMOS: equal rise and fall current} 160 -50 0 0 0.2 0.2 {}
