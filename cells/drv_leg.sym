v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname legs=@legs"
template="name=x1 legs=1"}
V {}
S {}
E {}
B 4 -60 -70 60 70 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=pu dir=in}
L 4 -80 -50 -60 -50 {}
T {pu} -55 -55 0 0 0.2 0.2 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=pd dir=in}
L 4 -80 -30 -60 -30 {}
T {pd} -55 -35 0 0 0.2 0.2 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=dq dir=inout}
L 4 -80 -10 -60 -10 {}
T {dq} -55 -15 0 0 0.2 0.2 {}
B 5 -62.5 7.5 -57.5 12.5 {name=vddq dir=inout}
L 4 -80 10 -60 10 {}
T {vddq} -55 5 0 0 0.2 0.2 {}
B 5 -62.5 27.5 -57.5 32.5 {name=vss dir=inout}
L 4 -80 30 -60 30 {}
T {vss} -55 25 0 0 0.2 0.2 {}
T {@symname} -40 -90 0 0 0.3 0.3 {}
T {legs=@legs} -40 75 0 0 0.2 0.2 {}
