v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inv.sch: static CMOS inverter, 2-fin unit} -200 -260 0 0 0.3 0.3 {}
T {2 fins: FO4 edges below 10 ps on 1 fF} 80 -110 0 0 0.2 0.2 {}
T {2 fins: pmos_rvt about matches nmos_rvt drive} 80 70 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=a}
C {devices/opin.sym} -120 -200 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -200 -170 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 -140 0 0 {name=p4 lab=vss}
C {devices/pfet.sym} 0 -60 0 0 {name=N1 model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=y}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l4 lab=vdd}
C {devices/nfet.sym} 0 60 0 0 {name=N2 model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 lab=y}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 20 90 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 60 0 0 {name=l8 lab=vss}
