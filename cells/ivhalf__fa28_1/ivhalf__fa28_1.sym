v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -40 40 40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 -20 -60 -20 -40 {}
L 4 0 -60 0 -40 {}
L 4 -20 40 -20 60 {}
L 4 0 40 0 60 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=B dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=CI dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=VGND dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VNB dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VPB dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VPWR dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=S dir=out}
B 5 57.5 17.5 62.5 22.5 {name=CO dir=out}
T {FA} -10 -5 0 0 0.3 0.3 {}
T {A} -35 -27 0 0 0.15 0.15 {}
T {B} -35 -7 0 0 0.15 0.15 {}
T {CI} -35 13 0 0 0.15 0.15 {}
T {S} 25 -27 0 0 0.15 0.15 {}
T {CO} 18 13 0 0 0.15 0.15 {}
T {@symname} -40 -80 0 0 0.2 0.2 {}
T {@name} -40 70 0 0 0.2 0.2 {}
