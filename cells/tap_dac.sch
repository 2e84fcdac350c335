v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tap_dac.sch: 5-bit constant-sum PMOS tap DAC} -400 -340 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -280 0 0 {name=p1 lab=code0}
C {devices/ipin.sym} -400 -250 0 0 {name=p2 lab=code1}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=code2}
C {devices/ipin.sym} -400 -190 0 0 {name=p4 lab=code3}
C {devices/ipin.sym} -400 -160 0 0 {name=p5 lab=code4}
C {devices/iopin.sym} -400 -130 0 0 {name=p6 lab=iref}
C {devices/opin.sym} -400 -100 0 0 {name=p7 lab=itap}
C {devices/opin.sym} -400 -70 0 0 {name=p8 lab=idummy}
C {devices/iopin.sym} -400 -40 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 -10 0 0 {name=p10 lab=vss}
C {devices/pfet.sym} 0 0 0 0 {name=N1 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {8 fins: four units, 52 uA reference gives 13 uA a unit} -20 45 0 0 0.2 0.2 {}
C {devices/pfet.sym} 360 0 0 0 {name=N2 model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 380 30 0 0 {name=l5 lab=src0}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=vdd}
T {2 fins: bit 0 source, 1 unit} 340 45 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 0 0 0 {name=N3 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 740 30 0 0 {name=l9 lab=src1}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=iref}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 lab=vdd}
T {4 fins: bit 1 source, 2 units} 700 45 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1080 0 0 0 {name=N4 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l13 lab=src2}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=iref}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l16 lab=vdd}
T {8 fins: bit 2 source, 4 units} 1060 45 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 220 0 0 {name=N5 model=pmos_slvt nfin=16}
C {devices/lab_pin.sym} 20 250 0 0 {name=l17 lab=src3}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 lab=iref}
C {devices/lab_pin.sym} 20 190 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 20 220 0 0 {name=l20 lab=vdd}
T {16 fins: bit 3 source, 8 units} -20 265 0 0 0.2 0.2 {}
C {devices/pfet.sym} 360 220 0 0 {name=N6 model=pmos_slvt nfin=32}
C {devices/lab_pin.sym} 380 250 0 0 {name=l21 lab=src4}
C {devices/lab_pin.sym} 340 220 0 0 {name=l22 lab=iref}
C {devices/lab_pin.sym} 380 190 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 380 220 0 0 {name=l24 lab=vdd}
T {32 fins: bit 4 source, 16 units} 340 265 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 220 0 0 {name=N7 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 740 250 0 0 {name=l25 lab=itap}
C {devices/lab_pin.sym} 700 220 0 0 {name=l26 lab=codeb0}
C {devices/lab_pin.sym} 740 190 0 0 {name=l27 lab=src0}
C {devices/lab_pin.sym} 740 220 0 0 {name=l28 lab=vdd}
T {1 fin: bit 0 to itap, scaled with its current} 700 265 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1080 220 0 0 {name=N8 model=pmos_slvt nfin=1}
C {devices/lab_pin.sym} 1100 250 0 0 {name=l29 lab=idummy}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l30 lab=code0}
C {devices/lab_pin.sym} 1100 190 0 0 {name=l31 lab=src0}
C {devices/lab_pin.sym} 1100 220 0 0 {name=l32 lab=vdd}
T {1 fin: bit 0 to idummy, matches the itap switch} 1060 265 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 440 0 0 {name=N9 model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 20 470 0 0 {name=l33 lab=itap}
C {devices/lab_pin.sym} -20 440 0 0 {name=l34 lab=codeb1}
C {devices/lab_pin.sym} 20 410 0 0 {name=l35 lab=src1}
C {devices/lab_pin.sym} 20 440 0 0 {name=l36 lab=vdd}
T {2 fins: bit 1 to itap, scaled with its current} -20 485 0 0 0.2 0.2 {}
C {devices/pfet.sym} 360 440 0 0 {name=N10 model=pmos_slvt nfin=2}
C {devices/lab_pin.sym} 380 470 0 0 {name=l37 lab=idummy}
C {devices/lab_pin.sym} 340 440 0 0 {name=l38 lab=code1}
C {devices/lab_pin.sym} 380 410 0 0 {name=l39 lab=src1}
C {devices/lab_pin.sym} 380 440 0 0 {name=l40 lab=vdd}
T {2 fins: bit 1 to idummy, matches the itap switch} 340 485 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 440 0 0 {name=N11 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 740 470 0 0 {name=l41 lab=itap}
C {devices/lab_pin.sym} 700 440 0 0 {name=l42 lab=codeb2}
C {devices/lab_pin.sym} 740 410 0 0 {name=l43 lab=src2}
C {devices/lab_pin.sym} 740 440 0 0 {name=l44 lab=vdd}
T {4 fins: bit 2 to itap, scaled with its current} 700 485 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1080 440 0 0 {name=N12 model=pmos_slvt nfin=4}
C {devices/lab_pin.sym} 1100 470 0 0 {name=l45 lab=idummy}
C {devices/lab_pin.sym} 1060 440 0 0 {name=l46 lab=code2}
C {devices/lab_pin.sym} 1100 410 0 0 {name=l47 lab=src2}
C {devices/lab_pin.sym} 1100 440 0 0 {name=l48 lab=vdd}
T {4 fins: bit 2 to idummy, matches the itap switch} 1060 485 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 660 0 0 {name=N13 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 20 690 0 0 {name=l49 lab=itap}
C {devices/lab_pin.sym} -20 660 0 0 {name=l50 lab=codeb3}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 lab=src3}
C {devices/lab_pin.sym} 20 660 0 0 {name=l52 lab=vdd}
T {8 fins: bit 3 to itap, scaled with its current} -20 705 0 0 0.2 0.2 {}
C {devices/pfet.sym} 360 660 0 0 {name=N14 model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 380 690 0 0 {name=l53 lab=idummy}
C {devices/lab_pin.sym} 340 660 0 0 {name=l54 lab=code3}
C {devices/lab_pin.sym} 380 630 0 0 {name=l55 lab=src3}
C {devices/lab_pin.sym} 380 660 0 0 {name=l56 lab=vdd}
T {8 fins: bit 3 to idummy, matches the itap switch} 340 705 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 660 0 0 {name=N15 model=pmos_slvt nfin=16}
C {devices/lab_pin.sym} 740 690 0 0 {name=l57 lab=itap}
C {devices/lab_pin.sym} 700 660 0 0 {name=l58 lab=codeb4}
C {devices/lab_pin.sym} 740 630 0 0 {name=l59 lab=src4}
C {devices/lab_pin.sym} 740 660 0 0 {name=l60 lab=vdd}
T {16 fins: bit 4 to itap, scaled with its current} 700 705 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1080 660 0 0 {name=N16 model=pmos_slvt nfin=16}
C {devices/lab_pin.sym} 1100 690 0 0 {name=l61 lab=idummy}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l62 lab=code4}
C {devices/lab_pin.sym} 1100 630 0 0 {name=l63 lab=src4}
C {devices/lab_pin.sym} 1100 660 0 0 {name=l64 lab=vdd}
T {16 fins: bit 4 to idummy, matches the itap switch} 1060 705 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 880 0 0 {name=N17 model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 20 910 0 0 {name=l65 lab=codeb0}
C {devices/lab_pin.sym} -20 880 0 0 {name=l66 lab=code0}
C {devices/lab_pin.sym} 20 850 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 20 880 0 0 {name=l68 lab=vdd}
T {2 fins: static code inverter} -20 925 0 0 0.2 0.2 {}
C {devices/nfet.sym} 360 880 0 0 {name=N18 model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 380 850 0 0 {name=l69 lab=codeb0}
C {devices/lab_pin.sym} 340 880 0 0 {name=l70 lab=code0}
C {devices/lab_pin.sym} 380 910 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 380 880 0 0 {name=l72 lab=vss}
T {2 fins: static code inverter} 340 925 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 880 0 0 {name=N19 model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 740 910 0 0 {name=l73 lab=codeb1}
C {devices/lab_pin.sym} 700 880 0 0 {name=l74 lab=code1}
C {devices/lab_pin.sym} 740 850 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 740 880 0 0 {name=l76 lab=vdd}
T {2 fins: static code inverter} 700 925 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1080 880 0 0 {name=N20 model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 1100 850 0 0 {name=l77 lab=codeb1}
C {devices/lab_pin.sym} 1060 880 0 0 {name=l78 lab=code1}
C {devices/lab_pin.sym} 1100 910 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1100 880 0 0 {name=l80 lab=vss}
T {2 fins: static code inverter} 1060 925 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 1100 0 0 {name=N21 model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l81 lab=codeb2}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l82 lab=code2}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l84 lab=vdd}
T {2 fins: static code inverter} -20 1145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 360 1100 0 0 {name=N22 model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 380 1070 0 0 {name=l85 lab=codeb2}
C {devices/lab_pin.sym} 340 1100 0 0 {name=l86 lab=code2}
C {devices/lab_pin.sym} 380 1130 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l88 lab=vss}
T {2 fins: static code inverter} 340 1145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 1100 0 0 {name=N23 model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 740 1130 0 0 {name=l89 lab=codeb3}
C {devices/lab_pin.sym} 700 1100 0 0 {name=l90 lab=code3}
C {devices/lab_pin.sym} 740 1070 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 740 1100 0 0 {name=l92 lab=vdd}
T {2 fins: static code inverter} 700 1145 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1080 1100 0 0 {name=N24 model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 1100 1070 0 0 {name=l93 lab=codeb3}
C {devices/lab_pin.sym} 1060 1100 0 0 {name=l94 lab=code3}
C {devices/lab_pin.sym} 1100 1130 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1100 1100 0 0 {name=l96 lab=vss}
T {2 fins: static code inverter} 1060 1145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 1320 0 0 {name=N25 model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l97 lab=codeb4}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l98 lab=code4}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l100 lab=vdd}
T {2 fins: static code inverter} -20 1365 0 0 0.2 0.2 {}
C {devices/nfet.sym} 360 1320 0 0 {name=N26 model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 380 1290 0 0 {name=l101 lab=codeb4}
C {devices/lab_pin.sym} 340 1320 0 0 {name=l102 lab=code4}
C {devices/lab_pin.sym} 380 1350 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 380 1320 0 0 {name=l104 lab=vss}
T {2 fins: static code inverter} 340 1365 0 0 0.2 0.2 {}
