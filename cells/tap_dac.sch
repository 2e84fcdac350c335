v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tap_dac.sch: 5-bit constant-sum PMOS tap DAC, split dummy} -400 -340 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -280 0 0 {name=p1 lab=code0}
C {devices/ipin.sym} -400 -250 0 0 {name=p2 lab=code1}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=code2}
C {devices/ipin.sym} -400 -190 0 0 {name=p4 lab=code3}
C {devices/ipin.sym} -400 -160 0 0 {name=p5 lab=code4}
C {devices/iopin.sym} -400 -130 0 0 {name=p6 lab=iref}
C {devices/opin.sym} -400 -100 0 0 {name=p7 lab=itap}
C {devices/opin.sym} -400 -70 0 0 {name=p8 lab=idum_p}
C {devices/opin.sym} -400 -40 0 0 {name=p9 lab=idum_n}
C {devices/iopin.sym} -400 -10 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 20 0 0 {name=p11 lab=vss}
C {devices/pfet.sym} 0 0 0 0 {name=N1 model=pmos_slvt nfin=24}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {24 fins: diode, four 6-fin units, 52 uA gives 13 uA a unit at 2.2 uA a fin} -20 45 0 0 0.2 0.2 {}
C {devices/pfet.sym} 360 0 0 0 {name=N2 model=pmos_slvt nfin=3}
C {devices/lab_pin.sym} 380 30 0 0 {name=l5 lab=src0p}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=vdd}
T {3 fins: bit 0 half source, half a unit} 340 45 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 0 0 0 {name=N3 model=pmos_slvt nfin=3}
C {devices/lab_pin.sym} 740 30 0 0 {name=l9 lab=itap}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=codeb0}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l11 lab=src0p}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 lab=vdd}
T {3 fins: to itap, as wide as its source; sources within 25 mV of the diode at ss} 700 45 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1080 0 0 0 {name=N4 model=pmos_slvt nfin=3}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l13 lab=idum_p}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=code0}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l15 lab=src0p}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l16 lab=vdd}
T {3 fins: to idum_p while bit 0 is low, matches the itap switch} 1060 45 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 220 0 0 {name=N5 model=pmos_slvt nfin=3}
C {devices/lab_pin.sym} 20 250 0 0 {name=l17 lab=src0n}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 lab=iref}
C {devices/lab_pin.sym} 20 190 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 20 220 0 0 {name=l20 lab=vdd}
T {3 fins: matches N2} -20 265 0 0 0.2 0.2 {}
C {devices/pfet.sym} 360 220 0 0 {name=N6 model=pmos_slvt nfin=3}
C {devices/lab_pin.sym} 380 250 0 0 {name=l21 lab=itap}
C {devices/lab_pin.sym} 340 220 0 0 {name=l22 lab=codeb0}
C {devices/lab_pin.sym} 380 190 0 0 {name=l23 lab=src0n}
C {devices/lab_pin.sym} 380 220 0 0 {name=l24 lab=vdd}
T {3 fins: to itap, as wide as its source} 340 265 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 220 0 0 {name=N7 model=pmos_slvt nfin=3}
C {devices/lab_pin.sym} 740 250 0 0 {name=l25 lab=idum_n}
C {devices/lab_pin.sym} 700 220 0 0 {name=l26 lab=code0}
C {devices/lab_pin.sym} 740 190 0 0 {name=l27 lab=src0n}
C {devices/lab_pin.sym} 740 220 0 0 {name=l28 lab=vdd}
T {3 fins: to idum_n while bit 0 is low, matches the itap switch} 700 265 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1080 220 0 0 {name=N8 model=pmos_slvt nfin=6}
C {devices/lab_pin.sym} 1100 250 0 0 {name=l29 lab=src1p}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l30 lab=iref}
C {devices/lab_pin.sym} 1100 190 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1100 220 0 0 {name=l32 lab=vdd}
T {6 fins: bit 1 half source, 1 unit} 1060 265 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 440 0 0 {name=N9 model=pmos_slvt nfin=6}
C {devices/lab_pin.sym} 20 470 0 0 {name=l33 lab=itap}
C {devices/lab_pin.sym} -20 440 0 0 {name=l34 lab=codeb1}
C {devices/lab_pin.sym} 20 410 0 0 {name=l35 lab=src1p}
C {devices/lab_pin.sym} 20 440 0 0 {name=l36 lab=vdd}
T {6 fins: to itap, as wide as its source} -20 485 0 0 0.2 0.2 {}
C {devices/pfet.sym} 360 440 0 0 {name=N10 model=pmos_slvt nfin=6}
C {devices/lab_pin.sym} 380 470 0 0 {name=l37 lab=idum_p}
C {devices/lab_pin.sym} 340 440 0 0 {name=l38 lab=code1}
C {devices/lab_pin.sym} 380 410 0 0 {name=l39 lab=src1p}
C {devices/lab_pin.sym} 380 440 0 0 {name=l40 lab=vdd}
T {6 fins: to idum_p while bit 1 is low, matches the itap switch} 340 485 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 440 0 0 {name=N11 model=pmos_slvt nfin=6}
C {devices/lab_pin.sym} 740 470 0 0 {name=l41 lab=src1n}
C {devices/lab_pin.sym} 700 440 0 0 {name=l42 lab=iref}
C {devices/lab_pin.sym} 740 410 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 740 440 0 0 {name=l44 lab=vdd}
T {6 fins: matches N8} 700 485 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1080 440 0 0 {name=N12 model=pmos_slvt nfin=6}
C {devices/lab_pin.sym} 1100 470 0 0 {name=l45 lab=itap}
C {devices/lab_pin.sym} 1060 440 0 0 {name=l46 lab=codeb1}
C {devices/lab_pin.sym} 1100 410 0 0 {name=l47 lab=src1n}
C {devices/lab_pin.sym} 1100 440 0 0 {name=l48 lab=vdd}
T {6 fins: to itap, as wide as its source} 1060 485 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 660 0 0 {name=N13 model=pmos_slvt nfin=6}
C {devices/lab_pin.sym} 20 690 0 0 {name=l49 lab=idum_n}
C {devices/lab_pin.sym} -20 660 0 0 {name=l50 lab=code1}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 lab=src1n}
C {devices/lab_pin.sym} 20 660 0 0 {name=l52 lab=vdd}
T {6 fins: to idum_n while bit 1 is low, matches the itap switch} -20 705 0 0 0.2 0.2 {}
C {devices/pfet.sym} 360 660 0 0 {name=N14 model=pmos_slvt nfin=12}
C {devices/lab_pin.sym} 380 690 0 0 {name=l53 lab=src2p}
C {devices/lab_pin.sym} 340 660 0 0 {name=l54 lab=iref}
C {devices/lab_pin.sym} 380 630 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 380 660 0 0 {name=l56 lab=vdd}
T {12 fins: bit 2 half source, 2 units} 340 705 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 660 0 0 {name=N15 model=pmos_slvt nfin=12}
C {devices/lab_pin.sym} 740 690 0 0 {name=l57 lab=itap}
C {devices/lab_pin.sym} 700 660 0 0 {name=l58 lab=codeb2}
C {devices/lab_pin.sym} 740 630 0 0 {name=l59 lab=src2p}
C {devices/lab_pin.sym} 740 660 0 0 {name=l60 lab=vdd}
T {12 fins: to itap, as wide as its source} 700 705 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1080 660 0 0 {name=N16 model=pmos_slvt nfin=12}
C {devices/lab_pin.sym} 1100 690 0 0 {name=l61 lab=idum_p}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l62 lab=code2}
C {devices/lab_pin.sym} 1100 630 0 0 {name=l63 lab=src2p}
C {devices/lab_pin.sym} 1100 660 0 0 {name=l64 lab=vdd}
T {12 fins: to idum_p while bit 2 is low, matches the itap switch} 1060 705 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 880 0 0 {name=N17 model=pmos_slvt nfin=12}
C {devices/lab_pin.sym} 20 910 0 0 {name=l65 lab=src2n}
C {devices/lab_pin.sym} -20 880 0 0 {name=l66 lab=iref}
C {devices/lab_pin.sym} 20 850 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 20 880 0 0 {name=l68 lab=vdd}
T {12 fins: matches N14} -20 925 0 0 0.2 0.2 {}
C {devices/pfet.sym} 360 880 0 0 {name=N18 model=pmos_slvt nfin=12}
C {devices/lab_pin.sym} 380 910 0 0 {name=l69 lab=itap}
C {devices/lab_pin.sym} 340 880 0 0 {name=l70 lab=codeb2}
C {devices/lab_pin.sym} 380 850 0 0 {name=l71 lab=src2n}
C {devices/lab_pin.sym} 380 880 0 0 {name=l72 lab=vdd}
T {12 fins: to itap, as wide as its source} 340 925 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 880 0 0 {name=N19 model=pmos_slvt nfin=12}
C {devices/lab_pin.sym} 740 910 0 0 {name=l73 lab=idum_n}
C {devices/lab_pin.sym} 700 880 0 0 {name=l74 lab=code2}
C {devices/lab_pin.sym} 740 850 0 0 {name=l75 lab=src2n}
C {devices/lab_pin.sym} 740 880 0 0 {name=l76 lab=vdd}
T {12 fins: to idum_n while bit 2 is low, matches the itap switch} 700 925 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1080 880 0 0 {name=N20 model=pmos_slvt nfin=24}
C {devices/lab_pin.sym} 1100 910 0 0 {name=l77 lab=src3p}
C {devices/lab_pin.sym} 1060 880 0 0 {name=l78 lab=iref}
C {devices/lab_pin.sym} 1100 850 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1100 880 0 0 {name=l80 lab=vdd}
T {24 fins: bit 3 half source, 4 units} 1060 925 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 1100 0 0 {name=N21 model=pmos_slvt nfin=24}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l81 lab=itap}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l82 lab=codeb3}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l83 lab=src3p}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l84 lab=vdd}
T {24 fins: to itap, as wide as its source} -20 1145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 360 1100 0 0 {name=N22 model=pmos_slvt nfin=24}
C {devices/lab_pin.sym} 380 1130 0 0 {name=l85 lab=idum_p}
C {devices/lab_pin.sym} 340 1100 0 0 {name=l86 lab=code3}
C {devices/lab_pin.sym} 380 1070 0 0 {name=l87 lab=src3p}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l88 lab=vdd}
T {24 fins: to idum_p while bit 3 is low, matches the itap switch} 340 1145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 1100 0 0 {name=N23 model=pmos_slvt nfin=24}
C {devices/lab_pin.sym} 740 1130 0 0 {name=l89 lab=src3n}
C {devices/lab_pin.sym} 700 1100 0 0 {name=l90 lab=iref}
C {devices/lab_pin.sym} 740 1070 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 740 1100 0 0 {name=l92 lab=vdd}
T {24 fins: matches N20} 700 1145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1080 1100 0 0 {name=N24 model=pmos_slvt nfin=24}
C {devices/lab_pin.sym} 1100 1130 0 0 {name=l93 lab=itap}
C {devices/lab_pin.sym} 1060 1100 0 0 {name=l94 lab=codeb3}
C {devices/lab_pin.sym} 1100 1070 0 0 {name=l95 lab=src3n}
C {devices/lab_pin.sym} 1100 1100 0 0 {name=l96 lab=vdd}
T {24 fins: to itap, as wide as its source} 1060 1145 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 1320 0 0 {name=N25 model=pmos_slvt nfin=24}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l97 lab=idum_n}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l98 lab=code3}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l99 lab=src3n}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l100 lab=vdd}
T {24 fins: to idum_n while bit 3 is low, matches the itap switch} -20 1365 0 0 0.2 0.2 {}
C {devices/pfet.sym} 360 1320 0 0 {name=N26 model=pmos_slvt nfin=48}
C {devices/lab_pin.sym} 380 1350 0 0 {name=l101 lab=src4p}
C {devices/lab_pin.sym} 340 1320 0 0 {name=l102 lab=iref}
C {devices/lab_pin.sym} 380 1290 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 380 1320 0 0 {name=l104 lab=vdd}
T {48 fins: bit 4 half source, 8 units} 340 1365 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 1320 0 0 {name=N27 model=pmos_slvt nfin=48}
C {devices/lab_pin.sym} 740 1350 0 0 {name=l105 lab=itap}
C {devices/lab_pin.sym} 700 1320 0 0 {name=l106 lab=codeb4}
C {devices/lab_pin.sym} 740 1290 0 0 {name=l107 lab=src4p}
C {devices/lab_pin.sym} 740 1320 0 0 {name=l108 lab=vdd}
T {48 fins: to itap, as wide as its source} 700 1365 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1080 1320 0 0 {name=N28 model=pmos_slvt nfin=48}
C {devices/lab_pin.sym} 1100 1350 0 0 {name=l109 lab=idum_p}
C {devices/lab_pin.sym} 1060 1320 0 0 {name=l110 lab=code4}
C {devices/lab_pin.sym} 1100 1290 0 0 {name=l111 lab=src4p}
C {devices/lab_pin.sym} 1100 1320 0 0 {name=l112 lab=vdd}
T {48 fins: to idum_p while bit 4 is low, matches the itap switch} 1060 1365 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 1540 0 0 {name=N29 model=pmos_slvt nfin=48}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l113 lab=src4n}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l114 lab=iref}
C {devices/lab_pin.sym} 20 1510 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 20 1540 0 0 {name=l116 lab=vdd}
T {48 fins: matches N26} -20 1585 0 0 0.2 0.2 {}
C {devices/pfet.sym} 360 1540 0 0 {name=N30 model=pmos_slvt nfin=48}
C {devices/lab_pin.sym} 380 1570 0 0 {name=l117 lab=itap}
C {devices/lab_pin.sym} 340 1540 0 0 {name=l118 lab=codeb4}
C {devices/lab_pin.sym} 380 1510 0 0 {name=l119 lab=src4n}
C {devices/lab_pin.sym} 380 1540 0 0 {name=l120 lab=vdd}
T {48 fins: to itap, as wide as its source} 340 1585 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 1540 0 0 {name=N31 model=pmos_slvt nfin=48}
C {devices/lab_pin.sym} 740 1570 0 0 {name=l121 lab=idum_n}
C {devices/lab_pin.sym} 700 1540 0 0 {name=l122 lab=code4}
C {devices/lab_pin.sym} 740 1510 0 0 {name=l123 lab=src4n}
C {devices/lab_pin.sym} 740 1540 0 0 {name=l124 lab=vdd}
T {48 fins: to idum_n while bit 4 is low, matches the itap switch} 700 1585 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1080 1540 0 0 {name=N32 model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 1100 1570 0 0 {name=l125 lab=codeb0}
C {devices/lab_pin.sym} 1060 1540 0 0 {name=l126 lab=code0}
C {devices/lab_pin.sym} 1100 1510 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1100 1540 0 0 {name=l128 lab=vdd}
T {2 fins: static code inverter} 1060 1585 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 1760 0 0 {name=N33 model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l129 lab=codeb0}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l130 lab=code0}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 20 1760 0 0 {name=l132 lab=vss}
T {2 fins: static code inverter} -20 1805 0 0 0.2 0.2 {}
C {devices/pfet.sym} 360 1760 0 0 {name=N34 model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 380 1790 0 0 {name=l133 lab=codeb1}
C {devices/lab_pin.sym} 340 1760 0 0 {name=l134 lab=code1}
C {devices/lab_pin.sym} 380 1730 0 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 380 1760 0 0 {name=l136 lab=vdd}
T {2 fins: static code inverter} 340 1805 0 0 0.2 0.2 {}
C {devices/nfet.sym} 720 1760 0 0 {name=N35 model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 740 1730 0 0 {name=l137 lab=codeb1}
C {devices/lab_pin.sym} 700 1760 0 0 {name=l138 lab=code1}
C {devices/lab_pin.sym} 740 1790 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 740 1760 0 0 {name=l140 lab=vss}
T {2 fins: static code inverter} 700 1805 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1080 1760 0 0 {name=N36 model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 1100 1790 0 0 {name=l141 lab=codeb2}
C {devices/lab_pin.sym} 1060 1760 0 0 {name=l142 lab=code2}
C {devices/lab_pin.sym} 1100 1730 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 1100 1760 0 0 {name=l144 lab=vdd}
T {2 fins: static code inverter} 1060 1805 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 1980 0 0 {name=N37 model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l145 lab=codeb2}
C {devices/lab_pin.sym} -20 1980 0 0 {name=l146 lab=code2}
C {devices/lab_pin.sym} 20 2010 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 20 1980 0 0 {name=l148 lab=vss}
T {2 fins: static code inverter} -20 2025 0 0 0.2 0.2 {}
C {devices/pfet.sym} 360 1980 0 0 {name=N38 model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 380 2010 0 0 {name=l149 lab=codeb3}
C {devices/lab_pin.sym} 340 1980 0 0 {name=l150 lab=code3}
C {devices/lab_pin.sym} 380 1950 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 380 1980 0 0 {name=l152 lab=vdd}
T {2 fins: static code inverter} 340 2025 0 0 0.2 0.2 {}
C {devices/nfet.sym} 720 1980 0 0 {name=N39 model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 740 1950 0 0 {name=l153 lab=codeb3}
C {devices/lab_pin.sym} 700 1980 0 0 {name=l154 lab=code3}
C {devices/lab_pin.sym} 740 2010 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 740 1980 0 0 {name=l156 lab=vss}
T {2 fins: static code inverter} 700 2025 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1080 1980 0 0 {name=N40 model=pmos_rvt nfin=2}
C {devices/lab_pin.sym} 1100 2010 0 0 {name=l157 lab=codeb4}
C {devices/lab_pin.sym} 1060 1980 0 0 {name=l158 lab=code4}
C {devices/lab_pin.sym} 1100 1950 0 0 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1100 1980 0 0 {name=l160 lab=vdd}
T {2 fins: static code inverter} 1060 2025 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 2200 0 0 {name=N41 model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l161 lab=codeb4}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l162 lab=code4}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l164 lab=vss}
T {2 fins: static code inverter} -20 2245 0 0 0.2 0.2 {}
