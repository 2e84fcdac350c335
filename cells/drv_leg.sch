v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drv_leg.sch: legs unit segments of the DQ driver in parallel} -200 -260 0 0 0.3 0.3 {}
T {fins are per unit leg, times legs; the resistor is per leg, over legs} -200 -230 0 0 0.2 0.2 {}
T {48 fins slvt: 340 ohm at Vgs 0.37 V, leg 640 ohm at pad VDDQ/2} 80 -110 0 0 0.2 0.2 {}
T {17 fins slvt: leg 630 ohm to VSS at pad VDDQ/2} 80 70 0 0 0.2 0.2 {}
T {300 ohm: half the leg in a linear part} 240 -20 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=pu}
C {devices/ipin.sym} -200 -170 0 0 {name=p2 lab=pd}
C {devices/iopin.sym} -120 -200 0 0 {name=p3 lab=dq}
C {devices/iopin.sym} -120 -170 0 0 {name=p4 lab=vddq}
C {devices/iopin.sym} -120 -140 0 0 {name=p5 lab=vss}
C {devices/nfet.sym} 0 -60 0 0 {name=N1 model=nmos_slvt nfin=48*legs}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l1 lab=vddq}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=pu}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=leg}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l4 lab=vss}
C {devices/nfet.sym} 0 60 0 0 {name=N2 model=nmos_slvt nfin=17*legs}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 lab=leg}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=pd}
C {devices/lab_pin.sym} 20 90 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 60 0 0 {name=l8 lab=vss}
C {devices/res.sym} 200 0 0 0 {name=R1 value="\{300*rscale/legs\}" m=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l9 lab=leg}
C {devices/lab_pin.sym} 200 30 0 0 {name=l10 lab=dq}
