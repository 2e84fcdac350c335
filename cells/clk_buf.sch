v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clk_buf.sch: complementary sampling clocks of one bit} -520 -360 0 0 0.3 0.3 {}
C {devices/ipin.sym} -520 -300 0 0 {name=p1 lab=clk_in}
C {devices/opin.sym} -520 -270 0 0 {name=p2 lab=clk_a}
C {devices/opin.sym} -520 -240 0 0 {name=p3 lab=clk_b}
C {devices/iopin.sym} -520 -210 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -520 -180 0 0 {name=p5 lab=vss}
C {devices/pfet.sym} 0 -200 0 0 {name=N1 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=clk_in}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=a1}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {4 fins: FO4 into the output driver} 60 -160 0 0 0.2 0.2 {}
C {devices/nfet.sym} 480 -200 0 0 {name=N2 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l5 lab=a1}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l6 lab=clk_in}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l8 lab=vss}
T {4 fins: FO4 into the output driver} 540 -160 0 0 0.2 0.2 {}
C {devices/nfet.sym} 960 -200 0 0 {name=N3 model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 980 -230 0 0 {name=l9 lab=b1}
C {devices/lab_pin.sym} 940 -200 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 980 -170 0 0 {name=l11 lab=clk_in}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l12 lab=vss}
T {3 fins: pass gate, delay matched to N1/N2} 1020 -160 0 0 0.2 0.2 {}
C {devices/pfet.sym} 1440 -200 0 0 {name=N4 model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 1460 -230 0 0 {name=l13 lab=clk_in}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1460 -170 0 0 {name=l15 lab=b1}
C {devices/lab_pin.sym} 1460 -200 0 0 {name=l16 lab=vdd}
T {3 fins: pass gate, delay matched to N1/N2} 1500 -160 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 0 0 0 {name=N5 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 lab=a1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l19 lab=b1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l20 lab=vdd}
T {1 fin: aligns b1 to a1} 60 40 0 0 0.2 0.2 {}
C {devices/nfet.sym} 480 0 0 0 {name=N6 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l21 lab=b1}
C {devices/lab_pin.sym} 460 0 0 0 {name=l22 lab=a1}
C {devices/lab_pin.sym} 500 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 500 0 0 0 {name=l24 lab=vss}
T {1 fin: aligns b1 to a1} 540 40 0 0 0.2 0.2 {}
C {devices/pfet.sym} 960 0 0 0 {name=N7 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 940 0 0 0 {name=l26 lab=b1}
C {devices/lab_pin.sym} 980 30 0 0 {name=l27 lab=a1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l28 lab=vdd}
T {1 fin: aligns a1 to b1} 1020 40 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1440 0 0 0 {name=N8 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l29 lab=a1}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l30 lab=b1}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l32 lab=vss}
T {1 fin: aligns a1 to b1} 1500 40 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 200 0 0 {name=N9 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 20 170 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=a1}
C {devices/lab_pin.sym} 20 230 0 0 {name=l35 lab=clk_a}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 lab=vdd}
T {8 fins: 3 fF slicer pin and flops} 60 240 0 0 0.2 0.2 {}
C {devices/nfet.sym} 480 200 0 0 {name=N10 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 500 170 0 0 {name=l37 lab=clk_a}
C {devices/lab_pin.sym} 460 200 0 0 {name=l38 lab=a1}
C {devices/lab_pin.sym} 500 230 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 500 200 0 0 {name=l40 lab=vss}
T {8 fins: 3 fF slicer pin and flops} 540 240 0 0 0.2 0.2 {}
C {devices/pfet.sym} 960 200 0 0 {name=N11 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 980 170 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 940 200 0 0 {name=l42 lab=b1}
C {devices/lab_pin.sym} 980 230 0 0 {name=l43 lab=clk_b}
C {devices/lab_pin.sym} 980 200 0 0 {name=l44 lab=vdd}
T {8 fins: 3 fF slicer pin and flops} 1020 240 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1440 200 0 0 {name=N12 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 1460 170 0 0 {name=l45 lab=clk_b}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l46 lab=b1}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l48 lab=vss}
T {8 fins: 3 fF slicer pin and flops} 1500 240 0 0 0.2 0.2 {}
C {devices/pfet.sym} 0 400 0 0 {name=N13 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 370 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=clk_a}
C {devices/lab_pin.sym} 20 430 0 0 {name=l51 lab=clk_b}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 lab=vdd}
T {2 fins: pulls the crossings together} 60 440 0 0 0.2 0.2 {}
C {devices/nfet.sym} 480 400 0 0 {name=N14 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 500 370 0 0 {name=l53 lab=clk_b}
C {devices/lab_pin.sym} 460 400 0 0 {name=l54 lab=clk_a}
C {devices/lab_pin.sym} 500 430 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 500 400 0 0 {name=l56 lab=vss}
T {2 fins: pulls the crossings together} 540 440 0 0 0.2 0.2 {}
C {devices/pfet.sym} 960 400 0 0 {name=N15 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 980 370 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 940 400 0 0 {name=l58 lab=clk_b}
C {devices/lab_pin.sym} 980 430 0 0 {name=l59 lab=clk_a}
C {devices/lab_pin.sym} 980 400 0 0 {name=l60 lab=vdd}
T {2 fins: pulls the crossings together} 1020 440 0 0 0.2 0.2 {}
C {devices/nfet.sym} 1440 400 0 0 {name=N16 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1460 370 0 0 {name=l61 lab=clk_a}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l62 lab=clk_b}
C {devices/lab_pin.sym} 1460 430 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1460 400 0 0 {name=l64 lab=vss}
T {2 fins: pulls the crossings together} 1500 440 0 0 0.2 0.2 {}
