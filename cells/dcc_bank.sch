v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcc_bank.sch: binary MOS-capacitor duty-cycle trim of one phase} -520 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -520 -340 0 0 {name=p1 lab=early}
C {devices/ipin.sym} -520 -310 0 0 {name=p2 lab=late}
C {devices/ipin.sym} -520 -280 0 0 {name=p3 lab=line0}
C {devices/ipin.sym} -520 -250 0 0 {name=p4 lab=line1}
C {devices/ipin.sym} -520 -220 0 0 {name=p5 lab=line2}
C {devices/ipin.sym} -520 -190 0 0 {name=p6 lab=line3}
C {devices/ipin.sym} -520 -160 0 0 {name=p7 lab=line4}
C {devices/ipin.sym} -520 -130 0 0 {name=p8 lab=line5}
C {devices/iopin.sym} -520 -100 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -520 -70 0 0 {name=p10 lab=vss}
C {devices/pfet.sym} 0 -40 0 0 {name=N1 model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l2 lab=line0}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l3 lab=sd0}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l4 lab=vdd}
T {3 fins: matches N2, holds sd0 at vdd for the unloaded state} -60 10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 420 -40 0 0 {name=N2 model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 440 -70 0 0 {name=l5 lab=sd0}
C {devices/lab_pin.sym} 400 -40 0 0 {name=l6 lab=line0}
C {devices/lab_pin.sym} 440 -10 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 440 -40 0 0 {name=l8 lab=vss}
T {3 fins: a quarter of the 12 capacitor fins on sd0, so it stays at vss through an edge} 360 10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 840 -40 0 0 {name=N3 model=nmos_slvt nfin=7}
C {devices/lab_pin.sym} 860 -70 0 0 {name=l9 lab=sd0}
C {devices/lab_pin.sym} 820 -40 0 0 {name=l10 lab=early}
C {devices/lab_pin.sym} 860 -10 0 0 {name=l11 lab=sd0}
C {devices/lab_pin.sym} 860 -40 0 0 {name=l12 lab=vss}
T {7 fins: one unit on the first stage, with N4 about 0.4 ps at tt} 780 10 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1260 -40 0 0 {name=N4 model=nmos_slvt nfin=5}
C {devices/lab_pin.sym} 1280 -70 0 0 {name=l13 lab=sd0}
C {devices/lab_pin.sym} 1240 -40 0 0 {name=l14 lab=late}
C {devices/lab_pin.sym} 1280 -10 0 0 {name=l15 lab=sd0}
C {devices/lab_pin.sym} 1280 -40 0 0 {name=l16 lab=vss}
T {5 fins: one unit on the second stage, which saturates first} 1200 10 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 220 0 0 {name=N5 model=pmos_lvt nfin=6}
C {devices/lab_pin.sym} 20 190 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 lab=line1}
C {devices/lab_pin.sym} 20 250 0 0 {name=l19 lab=sd1}
C {devices/lab_pin.sym} 20 220 0 0 {name=l20 lab=vdd}
T {6 fins: matches N6, holds sd1 at vdd for the unloaded state} -60 270 0 0 0.2 0.2 {}
C {devices/nfet.sym} 420 220 0 0 {name=N6 model=nmos_lvt nfin=6}
C {devices/lab_pin.sym} 440 190 0 0 {name=l21 lab=sd1}
C {devices/lab_pin.sym} 400 220 0 0 {name=l22 lab=line1}
C {devices/lab_pin.sym} 440 250 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 440 220 0 0 {name=l24 lab=vss}
T {6 fins: a quarter of the 24 capacitor fins on sd1, so it stays at vss through an edge} 360 270 0 0 0.2 0.2 {}
C {devices/nfet.sym} 840 220 0 0 {name=N7 model=nmos_slvt nfin=14}
C {devices/lab_pin.sym} 860 190 0 0 {name=l25 lab=sd1}
C {devices/lab_pin.sym} 820 220 0 0 {name=l26 lab=early}
C {devices/lab_pin.sym} 860 250 0 0 {name=l27 lab=sd1}
C {devices/lab_pin.sym} 860 220 0 0 {name=l28 lab=vss}
T {14 fins: 2 units of 7 fins, slvt inverts below VDD/2} 780 270 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1260 220 0 0 {name=N8 model=nmos_slvt nfin=10}
C {devices/lab_pin.sym} 1280 190 0 0 {name=l29 lab=sd1}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l30 lab=late}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l31 lab=sd1}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l32 lab=vss}
T {10 fins: 2 units of 5 fins} 1200 270 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 480 0 0 {name=N9 model=pmos_lvt nfin=12}
C {devices/lab_pin.sym} 20 450 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 480 0 0 {name=l34 lab=line2}
C {devices/lab_pin.sym} 20 510 0 0 {name=l35 lab=sd2}
C {devices/lab_pin.sym} 20 480 0 0 {name=l36 lab=vdd}
T {12 fins: matches N10, holds sd2 at vdd for the unloaded state} -60 530 0 0 0.2 0.2 {}
C {devices/nfet.sym} 420 480 0 0 {name=N10 model=nmos_lvt nfin=12}
C {devices/lab_pin.sym} 440 450 0 0 {name=l37 lab=sd2}
C {devices/lab_pin.sym} 400 480 0 0 {name=l38 lab=line2}
C {devices/lab_pin.sym} 440 510 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 440 480 0 0 {name=l40 lab=vss}
T {12 fins: a quarter of the 48 capacitor fins on sd2, so it stays at vss through an edge} 360 530 0 0 0.2 0.2 {}
C {devices/nfet.sym} 840 480 0 0 {name=N11 model=nmos_slvt nfin=28}
C {devices/lab_pin.sym} 860 450 0 0 {name=l41 lab=sd2}
C {devices/lab_pin.sym} 820 480 0 0 {name=l42 lab=early}
C {devices/lab_pin.sym} 860 510 0 0 {name=l43 lab=sd2}
C {devices/lab_pin.sym} 860 480 0 0 {name=l44 lab=vss}
T {28 fins: 4 units of 7 fins, slvt inverts below VDD/2} 780 530 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1260 480 0 0 {name=N12 model=nmos_slvt nfin=20}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l45 lab=sd2}
C {devices/lab_pin.sym} 1240 480 0 0 {name=l46 lab=late}
C {devices/lab_pin.sym} 1280 510 0 0 {name=l47 lab=sd2}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l48 lab=vss}
T {20 fins: 4 units of 5 fins} 1200 530 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 740 0 0 {name=N13 model=pmos_lvt nfin=24}
C {devices/lab_pin.sym} 20 710 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 740 0 0 {name=l50 lab=line3}
C {devices/lab_pin.sym} 20 770 0 0 {name=l51 lab=sd3}
C {devices/lab_pin.sym} 20 740 0 0 {name=l52 lab=vdd}
T {24 fins: matches N14, holds sd3 at vdd for the unloaded state} -60 790 0 0 0.2 0.2 {}
C {devices/nfet.sym} 420 740 0 0 {name=N14 model=nmos_lvt nfin=24}
C {devices/lab_pin.sym} 440 710 0 0 {name=l53 lab=sd3}
C {devices/lab_pin.sym} 400 740 0 0 {name=l54 lab=line3}
C {devices/lab_pin.sym} 440 770 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 440 740 0 0 {name=l56 lab=vss}
T {24 fins: a quarter of the 96 capacitor fins on sd3, so it stays at vss through an edge} 360 790 0 0 0.2 0.2 {}
C {devices/nfet.sym} 840 740 0 0 {name=N15 model=nmos_slvt nfin=56}
C {devices/lab_pin.sym} 860 710 0 0 {name=l57 lab=sd3}
C {devices/lab_pin.sym} 820 740 0 0 {name=l58 lab=early}
C {devices/lab_pin.sym} 860 770 0 0 {name=l59 lab=sd3}
C {devices/lab_pin.sym} 860 740 0 0 {name=l60 lab=vss}
T {56 fins: 8 units of 7 fins, slvt inverts below VDD/2} 780 790 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1260 740 0 0 {name=N16 model=nmos_slvt nfin=40}
C {devices/lab_pin.sym} 1280 710 0 0 {name=l61 lab=sd3}
C {devices/lab_pin.sym} 1240 740 0 0 {name=l62 lab=late}
C {devices/lab_pin.sym} 1280 770 0 0 {name=l63 lab=sd3}
C {devices/lab_pin.sym} 1280 740 0 0 {name=l64 lab=vss}
T {40 fins: 8 units of 5 fins} 1200 790 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 1000 0 0 {name=N17 model=pmos_lvt nfin=48}
C {devices/lab_pin.sym} 20 970 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l66 lab=line4}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l67 lab=sd4}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l68 lab=vdd}
T {48 fins: matches N18, holds sd4 at vdd for the unloaded state} -60 1050 0 0 0.2 0.2 {}
C {devices/nfet.sym} 420 1000 0 0 {name=N18 model=nmos_lvt nfin=48}
C {devices/lab_pin.sym} 440 970 0 0 {name=l69 lab=sd4}
C {devices/lab_pin.sym} 400 1000 0 0 {name=l70 lab=line4}
C {devices/lab_pin.sym} 440 1030 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 440 1000 0 0 {name=l72 lab=vss}
T {48 fins: a quarter of the 192 capacitor fins on sd4, so it stays at vss through an edge} 360 1050 0 0 0.2 0.2 {}
C {devices/nfet.sym} 840 1000 0 0 {name=N19 model=nmos_slvt nfin=112}
C {devices/lab_pin.sym} 860 970 0 0 {name=l73 lab=sd4}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l74 lab=early}
C {devices/lab_pin.sym} 860 1030 0 0 {name=l75 lab=sd4}
C {devices/lab_pin.sym} 860 1000 0 0 {name=l76 lab=vss}
T {112 fins: 16 units of 7 fins, slvt inverts below VDD/2} 780 1050 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1260 1000 0 0 {name=N20 model=nmos_slvt nfin=80}
C {devices/lab_pin.sym} 1280 970 0 0 {name=l77 lab=sd4}
C {devices/lab_pin.sym} 1240 1000 0 0 {name=l78 lab=late}
C {devices/lab_pin.sym} 1280 1030 0 0 {name=l79 lab=sd4}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l80 lab=vss}
T {80 fins: 16 units of 5 fins} 1200 1050 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 1260 0 0 {name=N21 model=pmos_lvt nfin=96}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} -20 1260 0 0 {name=l82 lab=line5}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l83 lab=sd5}
C {devices/lab_pin.sym} 20 1260 0 0 {name=l84 lab=vdd}
T {96 fins: matches N22, holds sd5 at vdd for the unloaded state} -60 1310 0 0 0.2 0.2 {}
C {devices/nfet.sym} 420 1260 0 0 {name=N22 model=nmos_lvt nfin=96}
C {devices/lab_pin.sym} 440 1230 0 0 {name=l85 lab=sd5}
C {devices/lab_pin.sym} 400 1260 0 0 {name=l86 lab=line5}
C {devices/lab_pin.sym} 440 1290 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 440 1260 0 0 {name=l88 lab=vss}
T {96 fins: a quarter of the 384 capacitor fins on sd5, so it stays at vss through an edge} 360 1310 0 0 0.2 0.2 {}
C {devices/nfet.sym} 840 1260 0 0 {name=N23 model=nmos_slvt nfin=224}
C {devices/lab_pin.sym} 860 1230 0 0 {name=l89 lab=sd5}
C {devices/lab_pin.sym} 820 1260 0 0 {name=l90 lab=early}
C {devices/lab_pin.sym} 860 1290 0 0 {name=l91 lab=sd5}
C {devices/lab_pin.sym} 860 1260 0 0 {name=l92 lab=vss}
T {224 fins: 32 units of 7 fins, slvt inverts below VDD/2} 780 1310 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1260 1260 0 0 {name=N24 model=nmos_slvt nfin=160}
C {devices/lab_pin.sym} 1280 1230 0 0 {name=l93 lab=sd5}
C {devices/lab_pin.sym} 1240 1260 0 0 {name=l94 lab=late}
C {devices/lab_pin.sym} 1280 1290 0 0 {name=l95 lab=sd5}
C {devices/lab_pin.sym} 1280 1260 0 0 {name=l96 lab=vss}
T {160 fins: 32 units of 5 fins} 1200 1310 0 0 0.2 0.2 {}
