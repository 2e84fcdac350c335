v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {predriver.sch: gate drive of legs driver legs} -200 -320 0 0 0.3 0.3 {}
T {fins are per unit leg, times legs} -200 -290 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -280 0 0 {name=p1 lab=data}
C {devices/ipin.sym} -60 -280 0 0 {name=p2 lab=datab}
C {devices/ipin.sym} 80 -280 0 0 {name=p3 lab=pu_en}
C {devices/ipin.sym} 220 -280 0 0 {name=p4 lab=pd_en}
C {devices/ipin.sym} 360 -280 0 0 {name=p5 lab=odt_on}
C {devices/opin.sym} 500 -280 0 0 {name=p6 lab=pu_gate}
C {devices/opin.sym} 640 -280 0 0 {name=p7 lab=pd_gate}
C {devices/iopin.sym} 780 -280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 920 -280 0 0 {name=p9 lab=vss}
C {devices/pfet.sym} 0 0 0 0 {name=N1 model=pmos_slvt nfin=1*legs}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=data}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=pu_t}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1 fin: AOI with c held off, so both paths see one gate type} 50 60 0 0 0.2 0.2 {}
C {devices/pfet.sym} 260 0 0 0 {name=N2 model=pmos_slvt nfin=1*legs}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=pu_en}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 lab=pu_t}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
C {devices/pfet.sym} 520 0 0 0 {name=N3 model=pmos_slvt nfin=1*legs}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=pu_t}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 lab=pu_n}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
C {devices/nfet.sym} 780 0 0 0 {name=N4 model=nmos_slvt nfin=1*legs}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=pu_n}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=data}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 lab=pu_m}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
C {devices/nfet.sym} 1040 0 0 0 {name=N5 model=nmos_slvt nfin=1*legs}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=pu_m}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=pu_en}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
C {devices/nfet.sym} 1300 0 0 0 {name=N6 model=nmos_slvt nfin=1*legs}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=pu_n}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
C {devices/pfet.sym} 0 200 0 0 {name=N7 model=pmos_slvt nfin=1*legs}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=pu_n}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 lab=pu_a}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
T {1 fin} 50 260 0 0 0.2 0.2 {}
C {devices/nfet.sym} 260 200 0 0 {name=N8 model=nmos_slvt nfin=1*legs}
C {devices/lab_pin.sym} 280 170 0 0 {name=l29 lab=pu_a}
C {devices/lab_pin.sym} 240 200 0 0 {name=l30 lab=pu_n}
C {devices/lab_pin.sym} 280 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 280 200 0 0 {name=l32 lab=vss}
C {devices/pfet.sym} 520 200 0 0 {name=N9 model=pmos_slvt nfin=2*legs}
C {devices/lab_pin.sym} 540 170 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 500 200 0 0 {name=l34 lab=pu_a}
C {devices/lab_pin.sym} 540 230 0 0 {name=l35 lab=pu_b}
C {devices/lab_pin.sym} 540 200 0 0 {name=l36 lab=vdd}
T {2 fins: fanout 3} 570 260 0 0 0.2 0.2 {}
C {devices/nfet.sym} 780 200 0 0 {name=N10 model=nmos_slvt nfin=2*legs}
C {devices/lab_pin.sym} 800 170 0 0 {name=l37 lab=pu_b}
C {devices/lab_pin.sym} 760 200 0 0 {name=l38 lab=pu_a}
C {devices/lab_pin.sym} 800 230 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 800 200 0 0 {name=l40 lab=vss}
C {devices/pfet.sym} 1040 200 0 0 {name=N11 model=pmos_slvt nfin=6*legs}
C {devices/lab_pin.sym} 1060 170 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l42 lab=pu_b}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l43 lab=pu_gate}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l44 lab=vdd}
T {6 fins: fanout 4 on 48 fins} 1090 260 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1300 200 0 0 {name=N12 model=nmos_slvt nfin=6*legs}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l45 lab=pu_gate}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l46 lab=pu_b}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l48 lab=vss}
C {devices/pfet.sym} 0 400 0 0 {name=N13 model=pmos_slvt nfin=1*legs}
C {devices/lab_pin.sym} 20 370 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=datab}
C {devices/lab_pin.sym} 20 430 0 0 {name=l51 lab=pd_t}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 lab=vdd}
T {1 fin: data low or termination on} 50 460 0 0 0.2 0.2 {}
C {devices/pfet.sym} 260 400 0 0 {name=N14 model=pmos_slvt nfin=1*legs}
C {devices/lab_pin.sym} 280 370 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 240 400 0 0 {name=l54 lab=pd_en}
C {devices/lab_pin.sym} 280 430 0 0 {name=l55 lab=pd_t}
C {devices/lab_pin.sym} 280 400 0 0 {name=l56 lab=vdd}
C {devices/pfet.sym} 520 400 0 0 {name=N15 model=pmos_slvt nfin=1*legs}
C {devices/lab_pin.sym} 540 370 0 0 {name=l57 lab=pd_t}
C {devices/lab_pin.sym} 500 400 0 0 {name=l58 lab=odt_on}
C {devices/lab_pin.sym} 540 430 0 0 {name=l59 lab=pd_n}
C {devices/lab_pin.sym} 540 400 0 0 {name=l60 lab=vdd}
C {devices/nfet.sym} 780 400 0 0 {name=N16 model=nmos_slvt nfin=1*legs}
C {devices/lab_pin.sym} 800 370 0 0 {name=l61 lab=pd_n}
C {devices/lab_pin.sym} 760 400 0 0 {name=l62 lab=datab}
C {devices/lab_pin.sym} 800 430 0 0 {name=l63 lab=pd_m}
C {devices/lab_pin.sym} 800 400 0 0 {name=l64 lab=vss}
C {devices/nfet.sym} 1040 400 0 0 {name=N17 model=nmos_slvt nfin=1*legs}
C {devices/lab_pin.sym} 1060 370 0 0 {name=l65 lab=pd_m}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l66 lab=pd_en}
C {devices/lab_pin.sym} 1060 430 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l68 lab=vss}
C {devices/nfet.sym} 1300 400 0 0 {name=N18 model=nmos_slvt nfin=1*legs}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l69 lab=pd_n}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l70 lab=odt_on}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l72 lab=vss}
C {devices/pfet.sym} 0 600 0 0 {name=N19 model=pmos_slvt nfin=1*legs}
C {devices/lab_pin.sym} 20 570 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 lab=pd_n}
C {devices/lab_pin.sym} 20 630 0 0 {name=l75 lab=pd_a}
C {devices/lab_pin.sym} 20 600 0 0 {name=l76 lab=vdd}
T {1 fin} 50 660 0 0 0.2 0.2 {}
C {devices/nfet.sym} 260 600 0 0 {name=N20 model=nmos_slvt nfin=1*legs}
C {devices/lab_pin.sym} 280 570 0 0 {name=l77 lab=pd_a}
C {devices/lab_pin.sym} 240 600 0 0 {name=l78 lab=pd_n}
C {devices/lab_pin.sym} 280 630 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 280 600 0 0 {name=l80 lab=vss}
C {devices/pfet.sym} 520 600 0 0 {name=N21 model=pmos_slvt nfin=1*legs}
C {devices/lab_pin.sym} 540 570 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 500 600 0 0 {name=l82 lab=pd_a}
C {devices/lab_pin.sym} 540 630 0 0 {name=l83 lab=pd_b}
C {devices/lab_pin.sym} 540 600 0 0 {name=l84 lab=vdd}
T {1 fin} 570 660 0 0 0.2 0.2 {}
C {devices/nfet.sym} 780 600 0 0 {name=N22 model=nmos_slvt nfin=1*legs}
C {devices/lab_pin.sym} 800 570 0 0 {name=l85 lab=pd_b}
C {devices/lab_pin.sym} 760 600 0 0 {name=l86 lab=pd_a}
C {devices/lab_pin.sym} 800 630 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 800 600 0 0 {name=l88 lab=vss}
C {devices/pfet.sym} 1040 600 0 0 {name=N23 model=pmos_slvt nfin=2*legs}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l90 lab=pd_b}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l91 lab=pd_gate}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l92 lab=vdd}
T {2 fins: fanout 4 on 17 fins} 1090 660 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1300 600 0 0 {name=N24 model=nmos_slvt nfin=2*legs}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l93 lab=pd_gate}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l94 lab=pd_b}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l96 lab=vss}
