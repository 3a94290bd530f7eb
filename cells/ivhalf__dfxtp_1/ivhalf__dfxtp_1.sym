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
L 4 -60 20 -40 20 {}
L 4 40 -20 60 -20 {}
L 4 -20 -60 -20 -40 {}
L 4 0 -60 0 -40 {}
L 4 -20 40 -20 60 {}
L 4 0 40 0 60 {}
L 4 -40 10 -30 20 {}
L 4 -30 20 -40 30 {}
B 5 -62.5 17.5 -57.5 22.5 {name=CLK dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=D dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=VGND dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VNB dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VPB dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VPWR dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=Q dir=out}
T {DFF} -15 -5 0 0 0.3 0.3 {}
T {D} -35 -27 0 0 0.15 0.15 {}
T {CLK} -25 13 0 0 0.15 0.15 {}
T {Q} 25 -27 0 0 0.15 0.15 {}
T {@symname} -40 -80 0 0 0.2 0.2 {}
T {@name} -40 70 0 0 0.2 0.2 {}
