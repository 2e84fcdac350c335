v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dqs_rx.sch: differential strobe receiver with read gate} -520 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -520 -340 0 0 {name=p1 lab=dqs_t}
C {devices/ipin.sym} -520 -310 0 0 {name=p2 lab=dqs_c}
C {devices/ipin.sym} -520 -280 0 0 {name=p3 lab=rd_gate}
C {devices/opin.sym} -520 -250 0 0 {name=p4 lab=out}
C {devices/opin.sym} -520 -220 0 0 {name=p5 lab=outb}
C {devices/iopin.sym} -520 -190 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -520 -160 0 0 {name=p7 lab=vss}
C {devices/pfet.sym} -200 -10 0 0 {name=N1 model=pmos_slvt nfin=48}
C {devices/lab_pin.sym} -180 -40 0 0 {name=l1 lab=bdeg}
C {devices/lab_pin.sym} -220 -10 0 0 {name=l2 lab=tbias}
C {devices/lab_pin.sym} -180 20 0 0 {name=l3 lab=tbias}
C {devices/lab_pin.sym} -180 -10 0 0 {name=l4 lab=vdd}
T {48 fins slvt diode: a tenth of each tail, 20 uA at tt} -260 40 0 0 0.2 0.2 {}
C {devices/res.sym} 220 -10 0 0 {name=R1 value="\{4000*rscale\}"}
C {devices/lab_pin.sym} 220 -40 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 220 20 0 0 {name=l6 lab=bdeg}
T {4 kohm: ten times R3, so the tails copy N1 at 10:1} 160 40 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 -10 0 0 {name=N2 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 660 -40 0 0 {name=l7 lab=tbias}
C {devices/lab_pin.sym} 620 -10 0 0 {name=l8 lab=rd_gate}
C {devices/lab_pin.sym} 660 20 0 0 {name=l9 lab=bref}
C {devices/lab_pin.sym} 660 -10 0 0 {name=l10 lab=vss}
T {4 fins: reference on while rd_gate is high} 580 40 0 0 0.2 0.2 {}
C {devices/res.sym} 1060 -10 0 0 {name=R2 value="\{17000*rscale\}"}
C {devices/lab_pin.sym} 1060 -40 0 0 {name=l11 lab=bref}
C {devices/lab_pin.sym} 1060 20 0 0 {name=l12 lab=vss}
T {17 kohm: reference current, so the drop on R6 and R7 tracks rscale} 1000 40 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 230 0 0 {name=N3 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} -180 200 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -220 230 0 0 {name=l14 lab=rd_gate}
C {devices/lab_pin.sym} -180 260 0 0 {name=l15 lab=tbias}
C {devices/lab_pin.sym} -180 230 0 0 {name=l16 lab=vdd}
T {2 fins: holds the tails off while the gate is closed} -260 280 0 0 0.2 0.2 {}
C {devices/pfet.sym} 220 230 0 0 {name=N4 model=pmos_slvt nfin=480}
C {devices/lab_pin.sym} 240 200 0 0 {name=l17 lab=tdt}
C {devices/lab_pin.sym} 200 230 0 0 {name=l18 lab=tbias}
C {devices/lab_pin.sym} 240 260 0 0 {name=l19 lab=srct}
C {devices/lab_pin.sym} 240 230 0 0 {name=l20 lab=vdd}
T {480 fins slvt, sized like the pair: 0.91 mV threshold sigma} 160 280 0 0 0.2 0.2 {}
C {devices/res.sym} 640 230 0 0 {name=R3 value="\{400*rscale\}"}
C {devices/lab_pin.sym} 640 200 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 640 260 0 0 {name=l22 lab=tdt}
T {400 ohm: raises the tail's output resistance, cuts its mismatch 3 times} 580 280 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1060 230 0 0 {name=N5 model=pmos_slvt nfin=480}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l23 lab=tdc}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l24 lab=tbias}
C {devices/lab_pin.sym} 1080 260 0 0 {name=l25 lab=srcc}
C {devices/lab_pin.sym} 1080 230 0 0 {name=l26 lab=vdd}
T {480 fins: matches N4} 1000 280 0 0 0.2 0.2 {}
C {devices/res.sym} -200 470 0 0 {name=R4 value="\{400*rscale\}"}
C {devices/lab_pin.sym} -200 440 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} -200 500 0 0 {name=l28 lab=tdc}
T {400 ohm: matches R3} -260 520 0 0 0.2 0.2 {}
C {devices/res.sym} 220 470 0 0 {name=R5 value="\{6000*rscale\}"}
C {devices/lab_pin.sym} 220 440 0 0 {name=l29 lab=srct}
C {devices/lab_pin.sym} 220 500 0 0 {name=l30 lab=srcc}
T {6 kohm: DC gain 8 to 12 times below the gain at 4.8 GHz} 160 520 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 470 0 0 {name=C1 value="\{0.4p*cscale\}"}
C {devices/lab_pin.sym} 640 440 0 0 {name=l31 lab=srct}
C {devices/lab_pin.sym} 640 500 0 0 {name=l32 lab=srcc}
T {0.4 pF: shelf zero at 66 MHz with R5} 580 520 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1060 470 0 0 {name=N6 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 1080 440 0 0 {name=l33 lab=srct}
C {devices/lab_pin.sym} 1040 470 0 0 {name=l34 lab=q}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l35 lab=srcc}
C {devices/lab_pin.sym} 1080 470 0 0 {name=l36 lab=vss}
T {32 fins: ties the sources until the first strobe edge, within 16 mV at ss_hot} 1000 520 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 710 0 0 {name=N7 model=pmos_lvt nfin=32}
C {devices/lab_pin.sym} -180 680 0 0 {name=l37 lab=srct}
C {devices/lab_pin.sym} -220 710 0 0 {name=l38 lab=qb}
C {devices/lab_pin.sym} -180 740 0 0 {name=l39 lab=srcc}
C {devices/lab_pin.sym} -180 710 0 0 {name=l40 lab=vdd}
T {32 fins: PMOS half of the tie, the sources sit at 0.35 to 0.45 V} -260 760 0 0 0.2 0.2 {}
C {devices/pfet.sym} 220 710 0 0 {name=N8 model=pmos_rvt nfin=480}
C {devices/lab_pin.sym} 240 680 0 0 {name=l41 lab=srct}
C {devices/lab_pin.sym} 200 710 0 0 {name=l42 lab=dqs_t}
C {devices/lab_pin.sym} 240 740 0 0 {name=l43 lab=s1b}
C {devices/lab_pin.sym} 240 710 0 0 {name=l44 lab=vdd}
T {480 fins rvt: 0.91 mV sigma; rvt lifts the sources so the pair saturates} 160 760 0 0 0.2 0.2 {}
C {devices/pfet.sym} 640 710 0 0 {name=N9 model=pmos_rvt nfin=480}
C {devices/lab_pin.sym} 660 680 0 0 {name=l45 lab=srcc}
C {devices/lab_pin.sym} 620 710 0 0 {name=l46 lab=dqs_c}
C {devices/lab_pin.sym} 660 740 0 0 {name=l47 lab=s1}
C {devices/lab_pin.sym} 660 710 0 0 {name=l48 lab=vdd}
T {480 fins rvt: matches N8} 580 760 0 0 0.2 0.2 {}
C {devices/res.sym} 1060 710 0 0 {name=R6 value="\{1100*rscale\}"}
C {devices/lab_pin.sym} 1060 680 0 0 {name=l49 lab=s1}
C {devices/lab_pin.sym} 1060 740 0 0 {name=l50 lab=vss}
T {1.1 kohm: no mismatch, common mode 0.19 to 0.23 V} 1000 760 0 0 0.2 0.2 {}
C {devices/res.sym} -200 950 0 0 {name=R7 value="\{1100*rscale\}"}
C {devices/lab_pin.sym} -200 920 0 0 {name=l51 lab=s1b}
C {devices/lab_pin.sym} -200 980 0 0 {name=l52 lab=vss}
T {1.1 kohm: matches R6} -260 1000 0 0 0.2 0.2 {}
C {devices/nfet.sym} 220 950 0 0 {name=N10 model=nmos_slvt nfin=32}
C {devices/lab_pin.sym} 240 920 0 0 {name=l53 lab=tail2}
C {devices/lab_pin.sym} 200 950 0 0 {name=l54 lab=rd_gate}
C {devices/lab_pin.sym} 240 980 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 240 950 0 0 {name=l56 lab=vss}
T {32 fins: second stage switches fully} 160 1000 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 950 0 0 {name=N11 model=nmos_slvt nfin=32}
C {devices/lab_pin.sym} 660 920 0 0 {name=l57 lab=s2b}
C {devices/lab_pin.sym} 620 950 0 0 {name=l58 lab=s1}
C {devices/lab_pin.sym} 660 980 0 0 {name=l59 lab=tail2}
C {devices/lab_pin.sym} 660 950 0 0 {name=l60 lab=vss}
T {32 fins slvt: input CM is only 0.19 V, 2.5 mV sigma} 580 1000 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1060 950 0 0 {name=N12 model=nmos_slvt nfin=32}
C {devices/lab_pin.sym} 1080 920 0 0 {name=l61 lab=s2}
C {devices/lab_pin.sym} 1040 950 0 0 {name=l62 lab=s1b}
C {devices/lab_pin.sym} 1080 980 0 0 {name=l63 lab=tail2}
C {devices/lab_pin.sym} 1080 950 0 0 {name=l64 lab=vss}
T {32 fins slvt: matches N11} 1000 1000 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 1190 0 0 {name=N13 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} -180 1160 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -220 1190 0 0 {name=l66 lab=s2}
C {devices/lab_pin.sym} -180 1220 0 0 {name=l67 lab=s2}
C {devices/lab_pin.sym} -180 1190 0 0 {name=l68 lab=vdd}
T {8 fins: scaled with N11, low level near 0.13 V} -260 1240 0 0 0.2 0.2 {}
C {devices/pfet.sym} 220 1190 0 0 {name=N14 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 240 1160 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 200 1190 0 0 {name=l70 lab=s2b}
C {devices/lab_pin.sym} 240 1220 0 0 {name=l71 lab=s2b}
C {devices/lab_pin.sym} 240 1190 0 0 {name=l72 lab=vdd}
T {8 fins: matches N13} 160 1240 0 0 0.2 0.2 {}
C {devices/pfet.sym} 640 1190 0 0 {name=N15 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 660 1160 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 620 1190 0 0 {name=l74 lab=s2b}
C {devices/lab_pin.sym} 660 1220 0 0 {name=l75 lab=s2}
C {devices/lab_pin.sym} 660 1190 0 0 {name=l76 lab=vdd}
T {4 fins, half the diode: gain} 580 1240 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1060 1190 0 0 {name=N16 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1080 1160 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1040 1190 0 0 {name=l78 lab=s2}
C {devices/lab_pin.sym} 1080 1220 0 0 {name=l79 lab=s2b}
C {devices/lab_pin.sym} 1080 1190 0 0 {name=l80 lab=vdd}
T {4 fins: matches N15} 1000 1240 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 1430 0 0 {name=N17 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} -180 1400 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} -220 1430 0 0 {name=l82 lab=rd_gate}
C {devices/lab_pin.sym} -180 1460 0 0 {name=l83 lab=q}
C {devices/lab_pin.sym} -180 1430 0 0 {name=l84 lab=vdd}
T {4 fins: sets q while the gate is closed, overpowers N24} -260 1480 0 0 0.2 0.2 {}
C {devices/nfet.sym} 220 1430 0 0 {name=N18 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 240 1400 0 0 {name=l85 lab=q}
C {devices/lab_pin.sym} 200 1430 0 0 {name=l86 lab=out}
C {devices/lab_pin.sym} 240 1460 0 0 {name=l87 lab=qm}
C {devices/lab_pin.sym} 240 1430 0 0 {name=l88 lab=vss}
T {2 fins: clears q on the first rising out} 160 1480 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 1430 0 0 {name=N19 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 660 1400 0 0 {name=l89 lab=qm}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l90 lab=rd_gate}
C {devices/lab_pin.sym} 660 1460 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 660 1430 0 0 {name=l92 lab=vss}
T {2 fins: stacked with N18, only while the gate is open} 580 1480 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1060 1430 0 0 {name=N20 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1080 1400 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 1040 1430 0 0 {name=l94 lab=outb}
C {devices/lab_pin.sym} 1080 1460 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1080 1430 0 0 {name=l96 lab=vss}
T {2 fins: dummy gate, loads outb as N18 loads out} 1000 1480 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 1670 0 0 {name=N21 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} -180 1640 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} -220 1670 0 0 {name=l98 lab=q}
C {devices/lab_pin.sym} -180 1700 0 0 {name=l99 lab=qb}
C {devices/lab_pin.sym} -180 1670 0 0 {name=l100 lab=vdd}
T {1 fin: qb for N7} -260 1720 0 0 0.2 0.2 {}
C {devices/nfet.sym} 220 1670 0 0 {name=N22 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 240 1640 0 0 {name=l101 lab=qb}
C {devices/lab_pin.sym} 200 1670 0 0 {name=l102 lab=q}
C {devices/lab_pin.sym} 240 1700 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 240 1670 0 0 {name=l104 lab=vss}
T {1 fin: qb for N7} 160 1720 0 0 0.2 0.2 {}
C {devices/pfet.sym} 640 1670 0 0 {name=N23 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 660 1640 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 620 1670 0 0 {name=l106 lab=qb}
C {devices/lab_pin.sym} 660 1700 0 0 {name=l107 lab=q}
C {devices/lab_pin.sym} 660 1670 0 0 {name=l108 lab=vdd}
T {1 fin keeper: weaker than N18 and N19} 580 1720 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1060 1670 0 0 {name=N24 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1080 1640 0 0 {name=l109 lab=q}
C {devices/lab_pin.sym} 1040 1670 0 0 {name=l110 lab=qb}
C {devices/lab_pin.sym} 1080 1700 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1080 1670 0 0 {name=l112 lab=vss}
T {1 fin keeper: weaker than N17} 1000 1720 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 1910 0 0 {name=N25 model=pmos_lvt nfin=6}
C {devices/lab_pin.sym} -180 1880 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} -220 1910 0 0 {name=l114 lab=s2b}
C {devices/lab_pin.sym} -180 1940 0 0 {name=l115 lab=x}
C {devices/lab_pin.sym} -180 1910 0 0 {name=l116 lab=vdd}
T {6 fins, 3:2 with N26: twice the 2-fin cross pair, so x flips on the first strobe edges} -260 1960 0 0 0.2 0.2 {}
C {devices/nfet.sym} 220 1910 0 0 {name=N26 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 240 1880 0 0 {name=l117 lab=x}
C {devices/lab_pin.sym} 200 1910 0 0 {name=l118 lab=s2b}
C {devices/lab_pin.sym} 240 1940 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 240 1910 0 0 {name=l120 lab=vss}
T {4 fins: twice the cross pair, as N25} 160 1960 0 0 0.2 0.2 {}
C {devices/pfet.sym} 640 1910 0 0 {name=N27 model=pmos_lvt nfin=6}
C {devices/lab_pin.sym} 660 1880 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 620 1910 0 0 {name=l122 lab=s2}
C {devices/lab_pin.sym} 660 1940 0 0 {name=l123 lab=y}
C {devices/lab_pin.sym} 660 1910 0 0 {name=l124 lab=vdd}
T {6 fins: matches N25} 580 1960 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1060 1910 0 0 {name=N28 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1080 1880 0 0 {name=l125 lab=y}
C {devices/lab_pin.sym} 1040 1910 0 0 {name=l126 lab=s2}
C {devices/lab_pin.sym} 1080 1940 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1080 1910 0 0 {name=l128 lab=vss}
T {4 fins: matches N26} 1000 1960 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 2150 0 0 {name=N29 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} -180 2120 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} -220 2150 0 0 {name=l130 lab=y}
C {devices/lab_pin.sym} -180 2180 0 0 {name=l131 lab=x}
C {devices/lab_pin.sym} -180 2150 0 0 {name=l132 lab=vdd}
T {2 fins cross-coupled: keeps x and y complementary} -260 2200 0 0 0.2 0.2 {}
C {devices/nfet.sym} 220 2150 0 0 {name=N30 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 240 2120 0 0 {name=l133 lab=x}
C {devices/lab_pin.sym} 200 2150 0 0 {name=l134 lab=y}
C {devices/lab_pin.sym} 240 2180 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 240 2150 0 0 {name=l136 lab=vss}
T {2 fins: weaker than N25 and N26} 160 2200 0 0 0.2 0.2 {}
C {devices/pfet.sym} 640 2150 0 0 {name=N31 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 660 2120 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 620 2150 0 0 {name=l138 lab=x}
C {devices/lab_pin.sym} 660 2180 0 0 {name=l139 lab=y}
C {devices/lab_pin.sym} 660 2150 0 0 {name=l140 lab=vdd}
T {2 fins: matches N29} 580 2200 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1060 2150 0 0 {name=N32 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1080 2120 0 0 {name=l141 lab=y}
C {devices/lab_pin.sym} 1040 2150 0 0 {name=l142 lab=x}
C {devices/lab_pin.sym} 1080 2180 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1080 2150 0 0 {name=l144 lab=vss}
T {2 fins: matches N30} 1000 2200 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 2390 0 0 {name=N33 model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} -180 2360 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} -220 2390 0 0 {name=l146 lab=x}
C {devices/lab_pin.sym} -180 2420 0 0 {name=l147 lab=xg}
C {devices/lab_pin.sym} -180 2390 0 0 {name=l148 lab=vdd}
T {3 fins: NAND with rd_gate parks out low} -260 2440 0 0 0.2 0.2 {}
C {devices/pfet.sym} 220 2390 0 0 {name=N34 model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 240 2360 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 200 2390 0 0 {name=l150 lab=rd_gate}
C {devices/lab_pin.sym} 240 2420 0 0 {name=l151 lab=xg}
C {devices/lab_pin.sym} 240 2390 0 0 {name=l152 lab=vdd}
T {3 fins: parallel pull-up, same as N33} 160 2440 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 2390 0 0 {name=N35 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 660 2360 0 0 {name=l153 lab=xg}
C {devices/lab_pin.sym} 620 2390 0 0 {name=l154 lab=x}
C {devices/lab_pin.sym} 660 2420 0 0 {name=l155 lab=xstack}
C {devices/lab_pin.sym} 660 2390 0 0 {name=l156 lab=vss}
T {4 fins: stacked pull-down matches 3-fin pull-up} 580 2440 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1060 2390 0 0 {name=N36 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1080 2360 0 0 {name=l157 lab=xstack}
C {devices/lab_pin.sym} 1040 2390 0 0 {name=l158 lab=rd_gate}
C {devices/lab_pin.sym} 1080 2420 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1080 2390 0 0 {name=l160 lab=vss}
T {4 fins: stacked, same as N35} 1000 2440 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 2630 0 0 {name=N37 model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} -180 2600 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} -220 2630 0 0 {name=l162 lab=y}
C {devices/lab_pin.sym} -180 2660 0 0 {name=l163 lab=yg}
C {devices/lab_pin.sym} -180 2630 0 0 {name=l164 lab=vdd}
T {3 fins: NAND with rd_gate parks outb low} -260 2680 0 0 0.2 0.2 {}
C {devices/pfet.sym} 220 2630 0 0 {name=N38 model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 240 2600 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 200 2630 0 0 {name=l166 lab=rd_gate}
C {devices/lab_pin.sym} 240 2660 0 0 {name=l167 lab=yg}
C {devices/lab_pin.sym} 240 2630 0 0 {name=l168 lab=vdd}
T {3 fins: parallel pull-up, same as N33} 160 2680 0 0 0.2 0.2 {}
C {devices/nfet.sym} 640 2630 0 0 {name=N39 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 660 2600 0 0 {name=l169 lab=yg}
C {devices/lab_pin.sym} 620 2630 0 0 {name=l170 lab=y}
C {devices/lab_pin.sym} 660 2660 0 0 {name=l171 lab=ystack}
C {devices/lab_pin.sym} 660 2630 0 0 {name=l172 lab=vss}
T {4 fins: matches N35} 580 2680 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1060 2630 0 0 {name=N40 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1080 2600 0 0 {name=l173 lab=ystack}
C {devices/lab_pin.sym} 1040 2630 0 0 {name=l174 lab=rd_gate}
C {devices/lab_pin.sym} 1080 2660 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1080 2630 0 0 {name=l176 lab=vss}
T {4 fins: stacked, same as N35} 1000 2680 0 0 0.2 0.2 {}
C {devices/pfet.sym} -200 2870 0 0 {name=N41 model=pmos_lvt nfin=6}
C {devices/lab_pin.sym} -180 2840 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} -220 2870 0 0 {name=l178 lab=xg}
C {devices/lab_pin.sym} -180 2900 0 0 {name=l179 lab=out}
C {devices/lab_pin.sym} -180 2870 0 0 {name=l180 lab=vdd}
T {6 fins: drives slave delay and phase mux} -260 2920 0 0 0.2 0.2 {}
C {devices/nfet.sym} 220 2870 0 0 {name=N42 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 240 2840 0 0 {name=l181 lab=out}
C {devices/lab_pin.sym} 200 2870 0 0 {name=l182 lab=xg}
C {devices/lab_pin.sym} 240 2900 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 240 2870 0 0 {name=l184 lab=vss}
T {4 fins: rise and fall matched} 160 2920 0 0 0.2 0.2 {}
C {devices/pfet.sym} 640 2870 0 0 {name=N43 model=pmos_lvt nfin=6}
C {devices/lab_pin.sym} 660 2840 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 620 2870 0 0 {name=l186 lab=yg}
C {devices/lab_pin.sym} 660 2900 0 0 {name=l187 lab=outb}
C {devices/lab_pin.sym} 660 2870 0 0 {name=l188 lab=vdd}
T {6 fins: matches N41} 580 2920 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1060 2870 0 0 {name=N44 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1080 2840 0 0 {name=l189 lab=outb}
C {devices/lab_pin.sym} 1040 2870 0 0 {name=l190 lab=yg}
C {devices/lab_pin.sym} 1080 2900 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1080 2870 0 0 {name=l192 lab=vss}
T {4 fins: matches N42} 1000 2920 0 0 0.2 0.2 {}
