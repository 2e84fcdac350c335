v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {interp_mix.sch: binary-weighted mixer of two phases} -520 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -520 -340 0 0 {name=p1 lab=an}
C {devices/ipin.sym} -520 -310 0 0 {name=p2 lab=bn}
C {devices/ipin.sym} -520 -280 0 0 {name=p3 lab=s0}
C {devices/ipin.sym} -520 -250 0 0 {name=p4 lab=s1}
C {devices/ipin.sym} -520 -220 0 0 {name=p5 lab=s2}
C {devices/ipin.sym} -520 -190 0 0 {name=p6 lab=s3}
C {devices/ipin.sym} -520 -160 0 0 {name=p7 lab=s4}
C {devices/ipin.sym} -520 -130 0 0 {name=p8 lab=s5}
C {devices/ipin.sym} -520 -100 0 0 {name=p9 lab=s6}
C {devices/ipin.sym} -520 -70 0 0 {name=p10 lab=s0b}
C {devices/ipin.sym} -520 -40 0 0 {name=p11 lab=s1b}
C {devices/ipin.sym} -520 -10 0 0 {name=p12 lab=s2b}
C {devices/ipin.sym} -520 20 0 0 {name=p13 lab=s3b}
C {devices/ipin.sym} -520 50 0 0 {name=p14 lab=s4b}
C {devices/ipin.sym} -520 80 0 0 {name=p15 lab=s5b}
C {devices/ipin.sym} -520 110 0 0 {name=p16 lab=s6b}
C {devices/opin.sym} -520 140 0 0 {name=p17 lab=mix}
C {devices/iopin.sym} -520 170 0 0 {name=p18 lab=vdd}
C {devices/iopin.sym} -520 200 0 0 {name=p19 lab=vss}
C {devices/pfet.sym} -200 350 0 0 {name=N1 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} -180 320 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -220 350 0 0 {name=l2 lab=s0}
C {devices/lab_pin.sym} -180 380 0 0 {name=l3 lab=pa0}
C {devices/lab_pin.sym} -180 350 0 0 {name=l4 lab=vdd}
T {1 fins: slice 0 a enable, same as its phase device} -260 400 0 0 0.2 0.2 {}
C {devices/pfet.sym} 220 350 0 0 {name=N2 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 240 320 0 0 {name=l5 lab=pa0}
C {devices/lab_pin.sym} 200 350 0 0 {name=l6 lab=an}
C {devices/lab_pin.sym} 240 380 0 0 {name=l7 lab=mix}
C {devices/lab_pin.sym} 240 350 0 0 {name=l8 lab=vdd}
T {weight 1: 1 fins} 160 400 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 350 0 0 {name=N3 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 660 320 0 0 {name=l9 lab=mix}
C {devices/lab_pin.sym} 620 350 0 0 {name=l10 lab=an}
C {devices/lab_pin.sym} 660 380 0 0 {name=l11 lab=na0}
C {devices/lab_pin.sym} 660 350 0 0 {name=l12 lab=vss}
T {weight 1: 1 fins} 580 400 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1060 350 0 0 {name=N4 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1080 320 0 0 {name=l13 lab=na0}
C {devices/lab_pin.sym} 1040 350 0 0 {name=l14 lab=s0b}
C {devices/lab_pin.sym} 1080 380 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l16 lab=vss}
T {1 fins: slice 0 a enable, same as its phase device} 1000 400 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1480 350 0 0 {name=N5 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1500 320 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1460 350 0 0 {name=l18 lab=s0b}
C {devices/lab_pin.sym} 1500 380 0 0 {name=l19 lab=pb0}
C {devices/lab_pin.sym} 1500 350 0 0 {name=l20 lab=vdd}
T {1 fins: slice 0 b enable, same as its phase device} 1420 400 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1900 350 0 0 {name=N6 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1920 320 0 0 {name=l21 lab=pb0}
C {devices/lab_pin.sym} 1880 350 0 0 {name=l22 lab=bn}
C {devices/lab_pin.sym} 1920 380 0 0 {name=l23 lab=mix}
C {devices/lab_pin.sym} 1920 350 0 0 {name=l24 lab=vdd}
T {weight 1: 1 fins} 1840 400 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2320 350 0 0 {name=N7 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 2340 320 0 0 {name=l25 lab=mix}
C {devices/lab_pin.sym} 2300 350 0 0 {name=l26 lab=bn}
C {devices/lab_pin.sym} 2340 380 0 0 {name=l27 lab=nb0}
C {devices/lab_pin.sym} 2340 350 0 0 {name=l28 lab=vss}
T {weight 1: 1 fins} 2260 400 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2740 350 0 0 {name=N8 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 2760 320 0 0 {name=l29 lab=nb0}
C {devices/lab_pin.sym} 2720 350 0 0 {name=l30 lab=s0}
C {devices/lab_pin.sym} 2760 380 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2760 350 0 0 {name=l32 lab=vss}
T {1 fins: slice 0 b enable, same as its phase device} 2680 400 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 590 0 0 {name=N9 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} -180 560 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -220 590 0 0 {name=l34 lab=s1}
C {devices/lab_pin.sym} -180 620 0 0 {name=l35 lab=pa1}
C {devices/lab_pin.sym} -180 590 0 0 {name=l36 lab=vdd}
T {2 fins: slice 1 a enable, same as its phase device} -260 640 0 0 0.2 0.2 {}
C {devices/pfet.sym} 220 590 0 0 {name=N10 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 240 560 0 0 {name=l37 lab=pa1}
C {devices/lab_pin.sym} 200 590 0 0 {name=l38 lab=an}
C {devices/lab_pin.sym} 240 620 0 0 {name=l39 lab=mix}
C {devices/lab_pin.sym} 240 590 0 0 {name=l40 lab=vdd}
T {weight 2: 2 fins} 160 640 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 590 0 0 {name=N11 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 660 560 0 0 {name=l41 lab=mix}
C {devices/lab_pin.sym} 620 590 0 0 {name=l42 lab=an}
C {devices/lab_pin.sym} 660 620 0 0 {name=l43 lab=na1}
C {devices/lab_pin.sym} 660 590 0 0 {name=l44 lab=vss}
T {weight 2: 2 fins} 580 640 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1060 590 0 0 {name=N12 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1080 560 0 0 {name=l45 lab=na1}
C {devices/lab_pin.sym} 1040 590 0 0 {name=l46 lab=s1b}
C {devices/lab_pin.sym} 1080 620 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1080 590 0 0 {name=l48 lab=vss}
T {2 fins: slice 1 a enable, same as its phase device} 1000 640 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1480 590 0 0 {name=N13 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 1500 560 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1460 590 0 0 {name=l50 lab=s1b}
C {devices/lab_pin.sym} 1500 620 0 0 {name=l51 lab=pb1}
C {devices/lab_pin.sym} 1500 590 0 0 {name=l52 lab=vdd}
T {2 fins: slice 1 b enable, same as its phase device} 1420 640 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1900 590 0 0 {name=N14 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 1920 560 0 0 {name=l53 lab=pb1}
C {devices/lab_pin.sym} 1880 590 0 0 {name=l54 lab=bn}
C {devices/lab_pin.sym} 1920 620 0 0 {name=l55 lab=mix}
C {devices/lab_pin.sym} 1920 590 0 0 {name=l56 lab=vdd}
T {weight 2: 2 fins} 1840 640 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2320 590 0 0 {name=N15 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 2340 560 0 0 {name=l57 lab=mix}
C {devices/lab_pin.sym} 2300 590 0 0 {name=l58 lab=bn}
C {devices/lab_pin.sym} 2340 620 0 0 {name=l59 lab=nb1}
C {devices/lab_pin.sym} 2340 590 0 0 {name=l60 lab=vss}
T {weight 2: 2 fins} 2260 640 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2740 590 0 0 {name=N16 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 2760 560 0 0 {name=l61 lab=nb1}
C {devices/lab_pin.sym} 2720 590 0 0 {name=l62 lab=s1}
C {devices/lab_pin.sym} 2760 620 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2760 590 0 0 {name=l64 lab=vss}
T {2 fins: slice 1 b enable, same as its phase device} 2680 640 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 830 0 0 {name=N17 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} -180 800 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -220 830 0 0 {name=l66 lab=s2}
C {devices/lab_pin.sym} -180 860 0 0 {name=l67 lab=pa2}
C {devices/lab_pin.sym} -180 830 0 0 {name=l68 lab=vdd}
T {4 fins: slice 2 a enable, same as its phase device} -260 880 0 0 0.2 0.2 {}
C {devices/pfet.sym} 220 830 0 0 {name=N18 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 240 800 0 0 {name=l69 lab=pa2}
C {devices/lab_pin.sym} 200 830 0 0 {name=l70 lab=an}
C {devices/lab_pin.sym} 240 860 0 0 {name=l71 lab=mix}
C {devices/lab_pin.sym} 240 830 0 0 {name=l72 lab=vdd}
T {weight 4: 4 fins} 160 880 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 830 0 0 {name=N19 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 660 800 0 0 {name=l73 lab=mix}
C {devices/lab_pin.sym} 620 830 0 0 {name=l74 lab=an}
C {devices/lab_pin.sym} 660 860 0 0 {name=l75 lab=na2}
C {devices/lab_pin.sym} 660 830 0 0 {name=l76 lab=vss}
T {weight 4: 4 fins} 580 880 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1060 830 0 0 {name=N20 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l77 lab=na2}
C {devices/lab_pin.sym} 1040 830 0 0 {name=l78 lab=s2b}
C {devices/lab_pin.sym} 1080 860 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1080 830 0 0 {name=l80 lab=vss}
T {4 fins: slice 2 a enable, same as its phase device} 1000 880 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1480 830 0 0 {name=N21 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1500 800 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1460 830 0 0 {name=l82 lab=s2b}
C {devices/lab_pin.sym} 1500 860 0 0 {name=l83 lab=pb2}
C {devices/lab_pin.sym} 1500 830 0 0 {name=l84 lab=vdd}
T {4 fins: slice 2 b enable, same as its phase device} 1420 880 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1900 830 0 0 {name=N22 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1920 800 0 0 {name=l85 lab=pb2}
C {devices/lab_pin.sym} 1880 830 0 0 {name=l86 lab=bn}
C {devices/lab_pin.sym} 1920 860 0 0 {name=l87 lab=mix}
C {devices/lab_pin.sym} 1920 830 0 0 {name=l88 lab=vdd}
T {weight 4: 4 fins} 1840 880 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2320 830 0 0 {name=N23 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 2340 800 0 0 {name=l89 lab=mix}
C {devices/lab_pin.sym} 2300 830 0 0 {name=l90 lab=bn}
C {devices/lab_pin.sym} 2340 860 0 0 {name=l91 lab=nb2}
C {devices/lab_pin.sym} 2340 830 0 0 {name=l92 lab=vss}
T {weight 4: 4 fins} 2260 880 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2740 830 0 0 {name=N24 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 2760 800 0 0 {name=l93 lab=nb2}
C {devices/lab_pin.sym} 2720 830 0 0 {name=l94 lab=s2}
C {devices/lab_pin.sym} 2760 860 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2760 830 0 0 {name=l96 lab=vss}
T {4 fins: slice 2 b enable, same as its phase device} 2680 880 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 1070 0 0 {name=N25 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} -180 1040 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} -220 1070 0 0 {name=l98 lab=s3}
C {devices/lab_pin.sym} -180 1100 0 0 {name=l99 lab=pa3}
C {devices/lab_pin.sym} -180 1070 0 0 {name=l100 lab=vdd}
T {8 fins: slice 3 a enable, same as its phase device} -260 1120 0 0 0.2 0.2 {}
C {devices/pfet.sym} 220 1070 0 0 {name=N26 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 240 1040 0 0 {name=l101 lab=pa3}
C {devices/lab_pin.sym} 200 1070 0 0 {name=l102 lab=an}
C {devices/lab_pin.sym} 240 1100 0 0 {name=l103 lab=mix}
C {devices/lab_pin.sym} 240 1070 0 0 {name=l104 lab=vdd}
T {weight 8: 8 fins} 160 1120 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 1070 0 0 {name=N27 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 660 1040 0 0 {name=l105 lab=mix}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l106 lab=an}
C {devices/lab_pin.sym} 660 1100 0 0 {name=l107 lab=na3}
C {devices/lab_pin.sym} 660 1070 0 0 {name=l108 lab=vss}
T {weight 8: 8 fins} 580 1120 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1060 1070 0 0 {name=N28 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 1080 1040 0 0 {name=l109 lab=na3}
C {devices/lab_pin.sym} 1040 1070 0 0 {name=l110 lab=s3b}
C {devices/lab_pin.sym} 1080 1100 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1080 1070 0 0 {name=l112 lab=vss}
T {8 fins: slice 3 a enable, same as its phase device} 1000 1120 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1480 1070 0 0 {name=N29 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 1500 1040 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1460 1070 0 0 {name=l114 lab=s3b}
C {devices/lab_pin.sym} 1500 1100 0 0 {name=l115 lab=pb3}
C {devices/lab_pin.sym} 1500 1070 0 0 {name=l116 lab=vdd}
T {8 fins: slice 3 b enable, same as its phase device} 1420 1120 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1900 1070 0 0 {name=N30 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 1920 1040 0 0 {name=l117 lab=pb3}
C {devices/lab_pin.sym} 1880 1070 0 0 {name=l118 lab=bn}
C {devices/lab_pin.sym} 1920 1100 0 0 {name=l119 lab=mix}
C {devices/lab_pin.sym} 1920 1070 0 0 {name=l120 lab=vdd}
T {weight 8: 8 fins} 1840 1120 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2320 1070 0 0 {name=N31 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 2340 1040 0 0 {name=l121 lab=mix}
C {devices/lab_pin.sym} 2300 1070 0 0 {name=l122 lab=bn}
C {devices/lab_pin.sym} 2340 1100 0 0 {name=l123 lab=nb3}
C {devices/lab_pin.sym} 2340 1070 0 0 {name=l124 lab=vss}
T {weight 8: 8 fins} 2260 1120 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2740 1070 0 0 {name=N32 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 2760 1040 0 0 {name=l125 lab=nb3}
C {devices/lab_pin.sym} 2720 1070 0 0 {name=l126 lab=s3}
C {devices/lab_pin.sym} 2760 1100 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2760 1070 0 0 {name=l128 lab=vss}
T {8 fins: slice 3 b enable, same as its phase device} 2680 1120 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 1310 0 0 {name=N33 model=pmos_lvt nfin=16}
C {devices/lab_pin.sym} -180 1280 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} -220 1310 0 0 {name=l130 lab=s4}
C {devices/lab_pin.sym} -180 1340 0 0 {name=l131 lab=pa4}
C {devices/lab_pin.sym} -180 1310 0 0 {name=l132 lab=vdd}
T {16 fins: slice 4 a enable, same as its phase device} -260 1360 0 0 0.2 0.2 {}
C {devices/pfet.sym} 220 1310 0 0 {name=N34 model=pmos_lvt nfin=16}
C {devices/lab_pin.sym} 240 1280 0 0 {name=l133 lab=pa4}
C {devices/lab_pin.sym} 200 1310 0 0 {name=l134 lab=an}
C {devices/lab_pin.sym} 240 1340 0 0 {name=l135 lab=mix}
C {devices/lab_pin.sym} 240 1310 0 0 {name=l136 lab=vdd}
T {weight 16: 16 fins} 160 1360 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 1310 0 0 {name=N35 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 660 1280 0 0 {name=l137 lab=mix}
C {devices/lab_pin.sym} 620 1310 0 0 {name=l138 lab=an}
C {devices/lab_pin.sym} 660 1340 0 0 {name=l139 lab=na4}
C {devices/lab_pin.sym} 660 1310 0 0 {name=l140 lab=vss}
T {weight 16: 16 fins} 580 1360 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1060 1310 0 0 {name=N36 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 1080 1280 0 0 {name=l141 lab=na4}
C {devices/lab_pin.sym} 1040 1310 0 0 {name=l142 lab=s4b}
C {devices/lab_pin.sym} 1080 1340 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1080 1310 0 0 {name=l144 lab=vss}
T {16 fins: slice 4 a enable, same as its phase device} 1000 1360 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1480 1310 0 0 {name=N37 model=pmos_lvt nfin=16}
C {devices/lab_pin.sym} 1500 1280 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 1460 1310 0 0 {name=l146 lab=s4b}
C {devices/lab_pin.sym} 1500 1340 0 0 {name=l147 lab=pb4}
C {devices/lab_pin.sym} 1500 1310 0 0 {name=l148 lab=vdd}
T {16 fins: slice 4 b enable, same as its phase device} 1420 1360 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1900 1310 0 0 {name=N38 model=pmos_lvt nfin=16}
C {devices/lab_pin.sym} 1920 1280 0 0 {name=l149 lab=pb4}
C {devices/lab_pin.sym} 1880 1310 0 0 {name=l150 lab=bn}
C {devices/lab_pin.sym} 1920 1340 0 0 {name=l151 lab=mix}
C {devices/lab_pin.sym} 1920 1310 0 0 {name=l152 lab=vdd}
T {weight 16: 16 fins} 1840 1360 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2320 1310 0 0 {name=N39 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 2340 1280 0 0 {name=l153 lab=mix}
C {devices/lab_pin.sym} 2300 1310 0 0 {name=l154 lab=bn}
C {devices/lab_pin.sym} 2340 1340 0 0 {name=l155 lab=nb4}
C {devices/lab_pin.sym} 2340 1310 0 0 {name=l156 lab=vss}
T {weight 16: 16 fins} 2260 1360 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2740 1310 0 0 {name=N40 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 2760 1280 0 0 {name=l157 lab=nb4}
C {devices/lab_pin.sym} 2720 1310 0 0 {name=l158 lab=s4}
C {devices/lab_pin.sym} 2760 1340 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2760 1310 0 0 {name=l160 lab=vss}
T {16 fins: slice 4 b enable, same as its phase device} 2680 1360 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 1550 0 0 {name=N41 model=pmos_lvt nfin=32}
C {devices/lab_pin.sym} -180 1520 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} -220 1550 0 0 {name=l162 lab=s5}
C {devices/lab_pin.sym} -180 1580 0 0 {name=l163 lab=pa5}
C {devices/lab_pin.sym} -180 1550 0 0 {name=l164 lab=vdd}
T {32 fins: slice 5 a enable, same as its phase device} -260 1600 0 0 0.2 0.2 {}
C {devices/pfet.sym} 220 1550 0 0 {name=N42 model=pmos_lvt nfin=32}
C {devices/lab_pin.sym} 240 1520 0 0 {name=l165 lab=pa5}
C {devices/lab_pin.sym} 200 1550 0 0 {name=l166 lab=an}
C {devices/lab_pin.sym} 240 1580 0 0 {name=l167 lab=mix}
C {devices/lab_pin.sym} 240 1550 0 0 {name=l168 lab=vdd}
T {weight 32: 32 fins} 160 1600 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 1550 0 0 {name=N43 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 660 1520 0 0 {name=l169 lab=mix}
C {devices/lab_pin.sym} 620 1550 0 0 {name=l170 lab=an}
C {devices/lab_pin.sym} 660 1580 0 0 {name=l171 lab=na5}
C {devices/lab_pin.sym} 660 1550 0 0 {name=l172 lab=vss}
T {weight 32: 32 fins} 580 1600 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1060 1550 0 0 {name=N44 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 1080 1520 0 0 {name=l173 lab=na5}
C {devices/lab_pin.sym} 1040 1550 0 0 {name=l174 lab=s5b}
C {devices/lab_pin.sym} 1080 1580 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1080 1550 0 0 {name=l176 lab=vss}
T {32 fins: slice 5 a enable, same as its phase device} 1000 1600 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1480 1550 0 0 {name=N45 model=pmos_lvt nfin=32}
C {devices/lab_pin.sym} 1500 1520 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 1460 1550 0 0 {name=l178 lab=s5b}
C {devices/lab_pin.sym} 1500 1580 0 0 {name=l179 lab=pb5}
C {devices/lab_pin.sym} 1500 1550 0 0 {name=l180 lab=vdd}
T {32 fins: slice 5 b enable, same as its phase device} 1420 1600 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1900 1550 0 0 {name=N46 model=pmos_lvt nfin=32}
C {devices/lab_pin.sym} 1920 1520 0 0 {name=l181 lab=pb5}
C {devices/lab_pin.sym} 1880 1550 0 0 {name=l182 lab=bn}
C {devices/lab_pin.sym} 1920 1580 0 0 {name=l183 lab=mix}
C {devices/lab_pin.sym} 1920 1550 0 0 {name=l184 lab=vdd}
T {weight 32: 32 fins} 1840 1600 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2320 1550 0 0 {name=N47 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 2340 1520 0 0 {name=l185 lab=mix}
C {devices/lab_pin.sym} 2300 1550 0 0 {name=l186 lab=bn}
C {devices/lab_pin.sym} 2340 1580 0 0 {name=l187 lab=nb5}
C {devices/lab_pin.sym} 2340 1550 0 0 {name=l188 lab=vss}
T {weight 32: 32 fins} 2260 1600 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2740 1550 0 0 {name=N48 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 2760 1520 0 0 {name=l189 lab=nb5}
C {devices/lab_pin.sym} 2720 1550 0 0 {name=l190 lab=s5}
C {devices/lab_pin.sym} 2760 1580 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 2760 1550 0 0 {name=l192 lab=vss}
T {32 fins: slice 5 b enable, same as its phase device} 2680 1600 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 1790 0 0 {name=N49 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} -180 1760 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} -220 1790 0 0 {name=l194 lab=s6}
C {devices/lab_pin.sym} -180 1820 0 0 {name=l195 lab=pa6}
C {devices/lab_pin.sym} -180 1790 0 0 {name=l196 lab=vdd}
T {1 fins: slice 6 a enable, same as its phase device} -260 1840 0 0 0.2 0.2 {}
C {devices/pfet.sym} 220 1790 0 0 {name=N50 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 240 1760 0 0 {name=l197 lab=pa6}
C {devices/lab_pin.sym} 200 1790 0 0 {name=l198 lab=an}
C {devices/lab_pin.sym} 240 1820 0 0 {name=l199 lab=mix}
C {devices/lab_pin.sym} 240 1790 0 0 {name=l200 lab=vdd}
T {fixed unit on the earlier phase: 64 units in all} 160 1840 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 1790 0 0 {name=N51 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 660 1760 0 0 {name=l201 lab=mix}
C {devices/lab_pin.sym} 620 1790 0 0 {name=l202 lab=an}
C {devices/lab_pin.sym} 660 1820 0 0 {name=l203 lab=na6}
C {devices/lab_pin.sym} 660 1790 0 0 {name=l204 lab=vss}
T {fixed unit on the earlier phase: 64 units in all} 580 1840 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1060 1790 0 0 {name=N52 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1080 1760 0 0 {name=l205 lab=na6}
C {devices/lab_pin.sym} 1040 1790 0 0 {name=l206 lab=s6b}
C {devices/lab_pin.sym} 1080 1820 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1080 1790 0 0 {name=l208 lab=vss}
T {1 fins: slice 6 a enable, same as its phase device} 1000 1840 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1480 1790 0 0 {name=N53 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1500 1760 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 1460 1790 0 0 {name=l210 lab=s6b}
C {devices/lab_pin.sym} 1500 1820 0 0 {name=l211 lab=pb6}
C {devices/lab_pin.sym} 1500 1790 0 0 {name=l212 lab=vdd}
T {1 fins: slice 6 b enable, same as its phase device} 1420 1840 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1900 1790 0 0 {name=N54 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1920 1760 0 0 {name=l213 lab=pb6}
C {devices/lab_pin.sym} 1880 1790 0 0 {name=l214 lab=bn}
C {devices/lab_pin.sym} 1920 1820 0 0 {name=l215 lab=mix}
C {devices/lab_pin.sym} 1920 1790 0 0 {name=l216 lab=vdd}
T {fixed unit on the earlier phase: 64 units in all} 1840 1840 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2320 1790 0 0 {name=N55 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 2340 1760 0 0 {name=l217 lab=mix}
C {devices/lab_pin.sym} 2300 1790 0 0 {name=l218 lab=bn}
C {devices/lab_pin.sym} 2340 1820 0 0 {name=l219 lab=nb6}
C {devices/lab_pin.sym} 2340 1790 0 0 {name=l220 lab=vss}
T {fixed unit on the earlier phase: 64 units in all} 2260 1840 0 0 0.2 0.2 {}
C {devices/nfet.sym} 2740 1790 0 0 {name=N56 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 2760 1760 0 0 {name=l221 lab=nb6}
C {devices/lab_pin.sym} 2720 1790 0 0 {name=l222 lab=s6}
C {devices/lab_pin.sym} 2760 1820 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 2760 1790 0 0 {name=l224 lab=vss}
T {1 fins: slice 6 b enable, same as its phase device} 2680 1840 0 0 0.2 0.2 {}
