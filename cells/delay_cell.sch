v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_cell.sch: current-starved inverter} -520 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -520 -340 0 0 {name=p1 lab=in}
C {devices/opin.sym} -520 -310 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -520 -280 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -520 -250 0 0 {name=p4 lab=vbp}
C {devices/iopin.sym} -520 -220 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -520 -190 0 0 {name=p6 lab=vss}
C {devices/pfet.sym} -200 -40 0 0 {name=N1 model=pmos_lvt nfin=48}
C {devices/lab_pin.sym} -180 -70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -220 -40 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} -180 -10 0 0 {name=l3 lab=ptop}
C {devices/lab_pin.sym} -180 -40 0 0 {name=l4 lab=vdd}
T {48 fins, 1:1 mirror of the 48-fin diode: PMOS is weaker, so it keeps the NMOS current at ss_hot} -260 10 0 0 0.2 0.2 {}
C {devices/pfet.sym} 220 -40 0 0 {name=N2 model=pmos_lvt nfin=32}
C {devices/lab_pin.sym} 240 -70 0 0 {name=l5 lab=ptop}
C {devices/lab_pin.sym} 200 -40 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 240 -10 0 0 {name=l7 lab=out}
C {devices/lab_pin.sym} 240 -40 0 0 {name=l8 lab=vdd}
T {32 fins: 3.5 mV trip sigma on the slow starved edge it takes} 160 10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 -40 0 0 {name=N3 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 660 -70 0 0 {name=l9 lab=out}
C {devices/lab_pin.sym} 620 -40 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 660 -10 0 0 {name=l11 lab=nbot}
C {devices/lab_pin.sym} 660 -40 0 0 {name=l12 lab=vss}
T {32 fins: matches N2} 580 10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1060 -40 0 0 {name=N4 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 1080 -70 0 0 {name=l13 lab=nbot}
C {devices/lab_pin.sym} 1040 -40 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 1080 -10 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1080 -40 0 0 {name=l16 lab=vss}
T {32 fins at the bench vbias: gm/Id about 10 /V at tt, 3.5 mV threshold sigma} 1000 10 0 0 0.2 0.2 {}
