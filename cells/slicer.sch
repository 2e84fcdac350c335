v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slicer.sch: PMOS StrongARM with NOR holding latch} -400 -340 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -280 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -400 -250 0 0 {name=p2 lab=in_n}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 -190 0 0 {name=p4 lab=q}
C {devices/opin.sym} -400 -160 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -400 -130 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -100 0 0 {name=p7 lab=vss}
C {devices/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt nfin=24}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=clkb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {24 fins: clock inverter drives the tail and resets, scaled with them} -20 45 0 0 0.2 0.2 {}
C {devices/nfet.sym} 360 0 0 0 {name=N2 model=nmos_lvt nfin=18}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l5 lab=clkb}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 380 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {18 fins: clock inverter} 340 45 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 0 0 0 {name=N3 model=pmos_slvt nfin=72}
C {devices/lab_pin.sym} 740 30 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=clkb}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 lab=vdd}
T {72 fins: tail, on while clk is high, 3x with the pair} 700 45 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1080 0 0 0 {name=N4 model=pmos_slvt nfin=96}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l13 lab=xn}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=in_p}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l16 lab=vdd}
T {96 fins: input pair, 2.1 mV input share per side (ss_hot)} 1060 45 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 220 0 0 {name=N5 model=pmos_slvt nfin=96}
C {devices/lab_pin.sym} 20 250 0 0 {name=l17 lab=xp}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 lab=in_n}
C {devices/lab_pin.sym} 20 190 0 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} 20 220 0 0 {name=l20 lab=vdd}
T {96 fins: matches N4} -20 265 0 0 0.2 0.2 {}
C {devices/pfet.sym} 360 220 0 0 {name=N6 model=pmos_slvt nfin=48}
C {devices/lab_pin.sym} 380 250 0 0 {name=l21 lab=op}
C {devices/lab_pin.sym} 340 220 0 0 {name=l22 lab=on}
C {devices/lab_pin.sym} 380 190 0 0 {name=l23 lab=xp}
C {devices/lab_pin.sym} 380 220 0 0 {name=l24 lab=vdd}
T {48 fins: PMOS cross pair, 1.6 mV input share per side (ss_hot)} 340 265 0 0 0.2 0.2 {}
C {devices/pfet.sym} 720 220 0 0 {name=N7 model=pmos_slvt nfin=48}
C {devices/lab_pin.sym} 740 250 0 0 {name=l25 lab=on}
C {devices/lab_pin.sym} 700 220 0 0 {name=l26 lab=op}
C {devices/lab_pin.sym} 740 190 0 0 {name=l27 lab=xn}
C {devices/lab_pin.sym} 740 220 0 0 {name=l28 lab=vdd}
T {48 fins: matches N6} 700 265 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1080 220 0 0 {name=N8 model=nmos_slvt nfin=16}
C {devices/lab_pin.sym} 1100 190 0 0 {name=l29 lab=op}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l30 lab=on}
C {devices/lab_pin.sym} 1100 250 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1100 220 0 0 {name=l32 lab=vss}
T {16 fins: NMOS cross pair, 1.1 mV input share per side (ss_hot)} 1060 265 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 440 0 0 {name=N9 model=nmos_slvt nfin=16}
C {devices/lab_pin.sym} 20 410 0 0 {name=l33 lab=on}
C {devices/lab_pin.sym} -20 440 0 0 {name=l34 lab=op}
C {devices/lab_pin.sym} 20 470 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 440 0 0 {name=l36 lab=vss}
T {16 fins: matches N8} -20 485 0 0 0.2 0.2 {}
C {devices/nfet.sym} 360 440 0 0 {name=N10 model=nmos_lvt nfin=6}
C {devices/lab_pin.sym} 380 410 0 0 {name=l37 lab=op}
C {devices/lab_pin.sym} 340 440 0 0 {name=l38 lab=clkb}
C {devices/lab_pin.sym} 380 470 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 380 440 0 0 {name=l40 lab=vss}
T {6 fins: reset to VSS while clk is low, 3x with the pair} 340 485 0 0 0.2 0.2 {}
C {devices/nfet.sym} 720 440 0 0 {name=N11 model=nmos_lvt nfin=6}
C {devices/lab_pin.sym} 740 410 0 0 {name=l41 lab=on}
C {devices/lab_pin.sym} 700 440 0 0 {name=l42 lab=clkb}
C {devices/lab_pin.sym} 740 470 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 740 440 0 0 {name=l44 lab=vss}
T {6 fins: reset} 700 485 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1080 440 0 0 {name=N12 model=nmos_lvt nfin=6}
C {devices/lab_pin.sym} 1100 410 0 0 {name=l45 lab=xp}
C {devices/lab_pin.sym} 1060 440 0 0 {name=l46 lab=clkb}
C {devices/lab_pin.sym} 1100 470 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1100 440 0 0 {name=l48 lab=vss}
T {6 fins: reset} 1060 485 0 0 0.2 0.2 {}
C {devices/nfet.sym} 0 660 0 0 {name=N13 model=nmos_lvt nfin=6}
C {devices/lab_pin.sym} 20 630 0 0 {name=l49 lab=xn}
C {devices/lab_pin.sym} -20 660 0 0 {name=l50 lab=clkb}
C {devices/lab_pin.sym} 20 690 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 660 0 0 {name=l52 lab=vss}
T {6 fins: reset} -20 705 0 0 0.2 0.2 {}
C {devices/nfet.sym} 360 660 0 0 {name=N14 model=nmos_rvt nfin=12}
C {devices/lab_pin.sym} 380 630 0 0 {name=l53 lab=qb}
C {devices/lab_pin.sym} 340 660 0 0 {name=l54 lab=op}
C {devices/lab_pin.sym} 380 690 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 380 660 0 0 {name=l56 lab=vss}
T {12 fins: rvt set device ignores the losing side's bump, sized for the 64-fin tap gates} 340 705 0 0 0.2 0.2 {}
C {devices/nfet.sym} 720 660 0 0 {name=N15 model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 740 630 0 0 {name=l57 lab=qb}
C {devices/lab_pin.sym} 700 660 0 0 {name=l58 lab=q}
C {devices/lab_pin.sym} 740 690 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 740 660 0 0 {name=l60 lab=vss}
T {4 fins: latch hold} 700 705 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1080 660 0 0 {name=N16 model=pmos_lvt nfin=16}
C {devices/lab_pin.sym} 1100 690 0 0 {name=l61 lab=mqb}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l62 lab=op}
C {devices/lab_pin.sym} 1100 630 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1100 660 0 0 {name=l64 lab=vdd}
T {16 fins: NOR stack, input side at VDD, sized with N14 for the tap gates} 1060 705 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 880 0 0 {name=N17 model=pmos_lvt nfin=16}
C {devices/lab_pin.sym} 20 910 0 0 {name=l65 lab=qb}
C {devices/lab_pin.sym} -20 880 0 0 {name=l66 lab=q}
C {devices/lab_pin.sym} 20 850 0 0 {name=l67 lab=mqb}
C {devices/lab_pin.sym} 20 880 0 0 {name=l68 lab=vdd}
T {16 fins: NOR stack} -20 925 0 0 0.2 0.2 {}
C {devices/nfet.sym} 360 880 0 0 {name=N18 model=nmos_rvt nfin=12}
C {devices/lab_pin.sym} 380 850 0 0 {name=l69 lab=q}
C {devices/lab_pin.sym} 340 880 0 0 {name=l70 lab=on}
C {devices/lab_pin.sym} 380 910 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 380 880 0 0 {name=l72 lab=vss}
T {12 fins: matches N14} 340 925 0 0 0.2 0.2 {}
C {devices/nfet.sym} 720 880 0 0 {name=N19 model=nmos_rvt nfin=4}
C {devices/lab_pin.sym} 740 850 0 0 {name=l73 lab=q}
C {devices/lab_pin.sym} 700 880 0 0 {name=l74 lab=qb}
C {devices/lab_pin.sym} 740 910 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 740 880 0 0 {name=l76 lab=vss}
T {4 fins: latch hold} 700 925 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1080 880 0 0 {name=N20 model=pmos_lvt nfin=16}
C {devices/lab_pin.sym} 1100 910 0 0 {name=l77 lab=mq}
C {devices/lab_pin.sym} 1060 880 0 0 {name=l78 lab=on}
C {devices/lab_pin.sym} 1100 850 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1100 880 0 0 {name=l80 lab=vdd}
T {16 fins: NOR stack} 1060 925 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 1100 0 0 {name=N21 model=pmos_lvt nfin=16}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l81 lab=q}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l82 lab=qb}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l83 lab=mq}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l84 lab=vdd}
T {16 fins: NOR stack} -20 1145 0 0 0.2 0.2 {}
