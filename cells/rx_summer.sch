v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_summer.sch: PMOS summer with tap and split dummy pairs} -400 -340 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -280 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 -250 0 0 {name=p2 lab=vref}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=tap_p}
C {devices/ipin.sym} -400 -190 0 0 {name=p4 lab=tap_n}
C {devices/ipin.sym} -400 -160 0 0 {name=p5 lab=itap}
C {devices/ipin.sym} -400 -130 0 0 {name=p6 lab=idum_p}
C {devices/ipin.sym} -400 -100 0 0 {name=p7 lab=idum_n}
C {devices/opin.sym} -400 -70 0 0 {name=p8 lab=out_p}
C {devices/opin.sym} -400 -40 0 0 {name=p9 lab=out_n}
C {devices/iopin.sym} -400 -10 0 0 {name=p10 lab=ibias}
C {devices/iopin.sym} -400 20 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 50 0 0 {name=p12 lab=vss}
C {devices/pfet.sym} 0 0 0 0 {name=N1 model=pmos_slvt nfin=24}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {24 fins: mirror diode, 1:10 to the tail} -20 45 0 0 0.2 0.2 {}
C {devices/pfet.sym} 360 0 0 0 {name=N2 model=pmos_slvt nfin=240}
C {devices/lab_pin.sym} 380 30 0 0 {name=l5 lab=cs}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=vdd}
T {240 fins: 1 mA tail, 0.82 mA with 0.13 V across it at the upper trip of code 31 (ss_cold)} 340 45 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 0 0 0 {name=N3 model=pmos_rvt nfin=256}
C {devices/lab_pin.sym} 740 30 0 0 {name=l9 lab=out_n}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l11 lab=cs}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 lab=vdd}
T {256 fins rvt: lifts cs, 0.21 V across the pair at Vref-70 mV (ss_hot); 1.8 mV sigma as a pair} 700 45 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1080 0 0 0 {name=N4 model=pmos_rvt nfin=256}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l13 lab=out_p}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=vref}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l15 lab=cs}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l16 lab=vdd}
T {256 fins rvt: matches N3} 1060 45 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 220 0 0 {name=N5 model=pmos_slvt nfin=64}
C {devices/lab_pin.sym} 20 250 0 0 {name=l17 lab=out_p}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 lab=tap_p}
C {devices/lab_pin.sym} 20 190 0 0 {name=l19 lab=itap}
C {devices/lab_pin.sym} 20 220 0 0 {name=l20 lab=vdd}
T {64 fins: tap switch, itap 0.15 to 0.17 V above out at 0.4 mA (ss)} -20 265 0 0 0.2 0.2 {}
C {devices/pfet.sym} 360 220 0 0 {name=N6 model=pmos_slvt nfin=64}
C {devices/lab_pin.sym} 380 250 0 0 {name=l21 lab=out_n}
C {devices/lab_pin.sym} 340 220 0 0 {name=l22 lab=tap_n}
C {devices/lab_pin.sym} 380 190 0 0 {name=l23 lab=itap}
C {devices/lab_pin.sym} 380 220 0 0 {name=l24 lab=vdd}
T {64 fins: matches N5} 340 265 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 220 0 0 {name=N7 model=pmos_slvt nfin=32}
C {devices/lab_pin.sym} 740 250 0 0 {name=l25 lab=out_p}
C {devices/lab_pin.sym} 700 220 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 740 190 0 0 {name=l27 lab=idum_p}
C {devices/lab_pin.sym} 740 220 0 0 {name=l28 lab=vdd}
T {32 fins: dummy half to out_p, half of N5 for the same drop} 700 265 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1080 220 0 0 {name=N8 model=pmos_slvt nfin=32}
C {devices/lab_pin.sym} 1100 250 0 0 {name=l29 lab=out_n}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1100 190 0 0 {name=l31 lab=idum_n}
C {devices/lab_pin.sym} 1100 220 0 0 {name=l32 lab=vdd}
T {32 fins: dummy half to out_n, matches N7} 1060 265 0 0 0.2 0.2 {}
C {devices/res.sym} 0 440 0 0 {name=R1 value="\{280*rscale\}"}
C {devices/lab_pin.sym} 0 410 0 0 {name=l33 lab=out_p}
C {devices/lab_pin.sym} 0 470 0 0 {name=l34 lab=vss}
T {280 ohm: common mode near 0.2 V at 1.4 mA} -20 485 0 0 0.2 0.2 {}
C {devices/res.sym} 360 440 0 0 {name=R2 value="\{280*rscale\}"}
C {devices/lab_pin.sym} 360 410 0 0 {name=l35 lab=out_n}
C {devices/lab_pin.sym} 360 470 0 0 {name=l36 lab=vss}
T {280 ohm: matches R1} 340 485 0 0 0.2 0.2 {}
