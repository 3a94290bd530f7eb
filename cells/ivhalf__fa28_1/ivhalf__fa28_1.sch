v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 60 -200 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 60 -180 0 0 {name=p2 lab=B}
C {devices/ipin.sym} 60 -160 0 0 {name=p3 lab=CI}
C {devices/iopin.sym} 60 -60 2 0 {name=p4 lab=VGND}
C {devices/iopin.sym} 60 -40 2 0 {name=p5 lab=VNB}
C {devices/iopin.sym} 60 -360 2 0 {name=p6 lab=VPB}
C {devices/iopin.sym} 60 -380 2 0 {name=p7 lab=VPWR}
C {devices/opin.sym} 3100 -200 0 0 {name=p8 lab=S}
C {devices/opin.sym} 3100 -180 0 0 {name=p9 lab=CO}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -280 0 0 {name=MP1
W=1.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -280 0 0 {name=l1 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 260 -310 2 0 {name=l2 sig_type=std_logic lab=PU1}
C {devices/lab_pin.sym} 260 -280 2 0 {name=l3 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 260 -250 2 0 {name=l4 sig_type=std_logic lab=CO_N}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 -120 0 0 {name=MN1
W=0.75
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l5 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 260 -150 2 0 {name=l6 sig_type=std_logic lab=CO_N}
C {devices/lab_pin.sym} 260 -120 2 0 {name=l7 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 260 -90 2 0 {name=l8 sig_type=std_logic lab=ND1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 -280 0 0 {name=MP2
W=1.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l9 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 460 -310 2 0 {name=l10 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 460 -280 2 0 {name=l11 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 460 -250 2 0 {name=l12 sig_type=std_logic lab=PU1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 -120 0 0 {name=MN2
W=0.75
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l13 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 460 -150 2 0 {name=l14 sig_type=std_logic lab=ND1}
C {devices/lab_pin.sym} 460 -120 2 0 {name=l15 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 460 -90 2 0 {name=l16 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -280 0 0 {name=MP3
W=1.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -280 0 0 {name=l17 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 660 -310 2 0 {name=l18 sig_type=std_logic lab=PU2}
C {devices/lab_pin.sym} 660 -280 2 0 {name=l19 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 660 -250 2 0 {name=l20 sig_type=std_logic lab=CO_N}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 -120 0 0 {name=MN3
W=0.75
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l21 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 660 -150 2 0 {name=l22 sig_type=std_logic lab=CO_N}
C {devices/lab_pin.sym} 660 -120 2 0 {name=l23 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 660 -90 2 0 {name=l24 sig_type=std_logic lab=ND2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -280 0 0 {name=MP4
W=1.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -280 0 0 {name=l25 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 860 -310 2 0 {name=l26 sig_type=std_logic lab=PU2}
C {devices/lab_pin.sym} 860 -280 2 0 {name=l27 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 860 -250 2 0 {name=l28 sig_type=std_logic lab=CO_N}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 -120 0 0 {name=MN4
W=0.75
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l29 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 860 -150 2 0 {name=l30 sig_type=std_logic lab=CO_N}
C {devices/lab_pin.sym} 860 -120 2 0 {name=l31 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 860 -90 2 0 {name=l32 sig_type=std_logic lab=ND2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -280 0 0 {name=MP5
W=1.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -280 0 0 {name=l33 sig_type=std_logic lab=CI}
C {devices/lab_pin.sym} 1060 -310 2 0 {name=l34 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1060 -280 2 0 {name=l35 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1060 -250 2 0 {name=l36 sig_type=std_logic lab=PU2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 -120 0 0 {name=MN5
W=0.75
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -120 0 0 {name=l37 sig_type=std_logic lab=CI}
C {devices/lab_pin.sym} 1060 -150 2 0 {name=l38 sig_type=std_logic lab=ND2}
C {devices/lab_pin.sym} 1060 -120 2 0 {name=l39 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1060 -90 2 0 {name=l40 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 -280 0 0 {name=MP6
W=1.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -280 0 0 {name=l41 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1260 -310 2 0 {name=l42 sig_type=std_logic lab=PU3}
C {devices/lab_pin.sym} 1260 -280 2 0 {name=l43 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1260 -250 2 0 {name=l44 sig_type=std_logic lab=S_N}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 -120 0 0 {name=MN6
W=0.75
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l45 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1260 -150 2 0 {name=l46 sig_type=std_logic lab=S_N}
C {devices/lab_pin.sym} 1260 -120 2 0 {name=l47 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1260 -90 2 0 {name=l48 sig_type=std_logic lab=ND3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 -280 0 0 {name=MP7
W=1.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -280 0 0 {name=l49 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1460 -310 2 0 {name=l50 sig_type=std_logic lab=PU4}
C {devices/lab_pin.sym} 1460 -280 2 0 {name=l51 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1460 -250 2 0 {name=l52 sig_type=std_logic lab=PU3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 -120 0 0 {name=MN7
W=0.75
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -120 0 0 {name=l53 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1460 -150 2 0 {name=l54 sig_type=std_logic lab=ND3}
C {devices/lab_pin.sym} 1460 -120 2 0 {name=l55 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1460 -90 2 0 {name=l56 sig_type=std_logic lab=ND4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1640 -280 0 0 {name=MP8
W=1.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -280 0 0 {name=l57 sig_type=std_logic lab=CI}
C {devices/lab_pin.sym} 1660 -310 2 0 {name=l58 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1660 -280 2 0 {name=l59 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1660 -250 2 0 {name=l60 sig_type=std_logic lab=PU4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 -120 0 0 {name=MN8
W=0.75
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -120 0 0 {name=l61 sig_type=std_logic lab=CI}
C {devices/lab_pin.sym} 1660 -150 2 0 {name=l62 sig_type=std_logic lab=ND4}
C {devices/lab_pin.sym} 1660 -120 2 0 {name=l63 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1660 -90 2 0 {name=l64 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1840 -280 0 0 {name=MP9
W=1.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -280 0 0 {name=l65 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1860 -310 2 0 {name=l66 sig_type=std_logic lab=PU5}
C {devices/lab_pin.sym} 1860 -280 2 0 {name=l67 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1860 -250 2 0 {name=l68 sig_type=std_logic lab=S_N}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1840 -120 0 0 {name=MN9
W=0.75
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -120 0 0 {name=l69 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1860 -150 2 0 {name=l70 sig_type=std_logic lab=S_N}
C {devices/lab_pin.sym} 1860 -120 2 0 {name=l71 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1860 -90 2 0 {name=l72 sig_type=std_logic lab=ND5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2040 -280 0 0 {name=MP10
W=1.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -280 0 0 {name=l73 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 2060 -310 2 0 {name=l74 sig_type=std_logic lab=PU5}
C {devices/lab_pin.sym} 2060 -280 2 0 {name=l75 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2060 -250 2 0 {name=l76 sig_type=std_logic lab=S_N}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2040 -120 0 0 {name=MN10
W=0.75
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -120 0 0 {name=l77 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 2060 -150 2 0 {name=l78 sig_type=std_logic lab=S_N}
C {devices/lab_pin.sym} 2060 -120 2 0 {name=l79 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2060 -90 2 0 {name=l80 sig_type=std_logic lab=ND5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 -280 0 0 {name=MP11
W=1.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -280 0 0 {name=l81 sig_type=std_logic lab=CI}
C {devices/lab_pin.sym} 2260 -310 2 0 {name=l82 sig_type=std_logic lab=PU5}
C {devices/lab_pin.sym} 2260 -280 2 0 {name=l83 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2260 -250 2 0 {name=l84 sig_type=std_logic lab=S_N}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2240 -120 0 0 {name=MN11
W=0.75
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -120 0 0 {name=l85 sig_type=std_logic lab=CI}
C {devices/lab_pin.sym} 2260 -150 2 0 {name=l86 sig_type=std_logic lab=S_N}
C {devices/lab_pin.sym} 2260 -120 2 0 {name=l87 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2260 -90 2 0 {name=l88 sig_type=std_logic lab=ND5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2440 -280 0 0 {name=MP12
W=1.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -280 0 0 {name=l89 sig_type=std_logic lab=CO_N}
C {devices/lab_pin.sym} 2460 -310 2 0 {name=l90 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2460 -280 2 0 {name=l91 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2460 -250 2 0 {name=l92 sig_type=std_logic lab=PU5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2440 -120 0 0 {name=MN12
W=0.75
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -120 0 0 {name=l93 sig_type=std_logic lab=CO_N}
C {devices/lab_pin.sym} 2460 -150 2 0 {name=l94 sig_type=std_logic lab=ND5}
C {devices/lab_pin.sym} 2460 -120 2 0 {name=l95 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2460 -90 2 0 {name=l96 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2640 -280 0 0 {name=MP13
W=1.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -280 0 0 {name=l97 sig_type=std_logic lab=CO_N}
C {devices/lab_pin.sym} 2660 -310 2 0 {name=l98 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2660 -280 2 0 {name=l99 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2660 -250 2 0 {name=l100 sig_type=std_logic lab=CO}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2640 -120 0 0 {name=MN13
W=0.75
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -120 0 0 {name=l101 sig_type=std_logic lab=CO_N}
C {devices/lab_pin.sym} 2660 -150 2 0 {name=l102 sig_type=std_logic lab=CO}
C {devices/lab_pin.sym} 2660 -120 2 0 {name=l103 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2660 -90 2 0 {name=l104 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2840 -280 0 0 {name=MP14
W=1.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -280 0 0 {name=l105 sig_type=std_logic lab=S_N}
C {devices/lab_pin.sym} 2860 -310 2 0 {name=l106 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2860 -280 2 0 {name=l107 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2860 -250 2 0 {name=l108 sig_type=std_logic lab=S}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2840 -120 0 0 {name=MN14
W=0.75
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -120 0 0 {name=l109 sig_type=std_logic lab=S_N}
C {devices/lab_pin.sym} 2860 -150 2 0 {name=l110 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 2860 -120 2 0 {name=l111 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 2860 -90 2 0 {name=l112 sig_type=std_logic lab=VGND}
