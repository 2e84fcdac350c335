v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname legs=@legs"
template="name=x1 legs=1"}
V {}
S {}
E {}
B 4 -60 -110 60 110 {}
B 5 -62.5 -92.5 -57.5 -87.5 {name=data dir=in}
L 4 -80 -90 -60 -90 {}
T {data} -55 -95 0 0 0.2 0.2 {}
B 5 -62.5 -72.5 -57.5 -67.5 {name=datab dir=in}
L 4 -80 -70 -60 -70 {}
T {datab} -55 -75 0 0 0.2 0.2 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=pu_en dir=in}
L 4 -80 -50 -60 -50 {}
T {pu_en} -55 -55 0 0 0.2 0.2 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=pd_en dir=in}
L 4 -80 -30 -60 -30 {}
T {pd_en} -55 -35 0 0 0.2 0.2 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=odt_on dir=in}
L 4 -80 -10 -60 -10 {}
T {odt_on} -55 -15 0 0 0.2 0.2 {}
B 5 -62.5 7.5 -57.5 12.5 {name=pu_gate dir=out}
L 4 -80 10 -60 10 {}
T {pu_gate} -55 5 0 0 0.2 0.2 {}
B 5 -62.5 27.5 -57.5 32.5 {name=pd_gate dir=out}
L 4 -80 30 -60 30 {}
T {pd_gate} -55 25 0 0 0.2 0.2 {}
B 5 -62.5 47.5 -57.5 52.5 {name=vdd dir=inout}
L 4 -80 50 -60 50 {}
T {vdd} -55 45 0 0 0.2 0.2 {}
B 5 -62.5 67.5 -57.5 72.5 {name=vss dir=inout}
L 4 -80 70 -60 70 {}
T {vss} -55 65 0 0 0.2 0.2 {}
T {@symname} -40 -130 0 0 0.3 0.3 {}
T {legs=@legs} -40 115 0 0 0.2 0.2 {}
