v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 60 -200 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 60 -180 0 0 {name=p2 lab=B}
C {devices/iopin.sym} 60 -60 2 0 {name=p3 lab=VGND}
C {devices/iopin.sym} 60 -40 2 0 {name=p4 lab=VNB}
C {devices/iopin.sym} 60 -360 2 0 {name=p5 lab=VPB}
C {devices/iopin.sym} 60 -380 2 0 {name=p6 lab=VPWR}
C {devices/opin.sym} 2100 -200 0 0 {name=p7 lab=S}
C {devices/opin.sym} 2100 -180 0 0 {name=p8 lab=CO}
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
C {devices/lab_pin.sym} 220 -280 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 260 -310 2 0 {name=l2 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 260 -280 2 0 {name=l3 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 260 -250 2 0 {name=l4 sig_type=std_logic lab=A_N}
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
C {devices/lab_pin.sym} 220 -120 0 0 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 260 -150 2 0 {name=l6 sig_type=std_logic lab=A_N}
C {devices/lab_pin.sym} 260 -120 2 0 {name=l7 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 260 -90 2 0 {name=l8 sig_type=std_logic lab=VGND}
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
C {devices/lab_pin.sym} 420 -280 0 0 {name=l9 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 460 -310 2 0 {name=l10 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 460 -280 2 0 {name=l11 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 460 -250 2 0 {name=l12 sig_type=std_logic lab=B_N}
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
C {devices/lab_pin.sym} 420 -120 0 0 {name=l13 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 460 -150 2 0 {name=l14 sig_type=std_logic lab=B_N}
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
C {devices/lab_pin.sym} 660 -310 2 0 {name=l18 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 660 -280 2 0 {name=l19 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 660 -250 2 0 {name=l20 sig_type=std_logic lab=PU}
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
C {devices/lab_pin.sym} 660 -150 2 0 {name=l22 sig_type=std_logic lab=S_N}
C {devices/lab_pin.sym} 660 -120 2 0 {name=l23 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 660 -90 2 0 {name=l24 sig_type=std_logic lab=ND1}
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
C {devices/lab_pin.sym} 820 -280 0 0 {name=l25 sig_type=std_logic lab=B_N}
C {devices/lab_pin.sym} 860 -310 2 0 {name=l26 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 860 -280 2 0 {name=l27 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 860 -250 2 0 {name=l28 sig_type=std_logic lab=PU}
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
C {devices/lab_pin.sym} 820 -120 0 0 {name=l29 sig_type=std_logic lab=B_N}
C {devices/lab_pin.sym} 860 -150 2 0 {name=l30 sig_type=std_logic lab=ND1}
C {devices/lab_pin.sym} 860 -120 2 0 {name=l31 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 860 -90 2 0 {name=l32 sig_type=std_logic lab=VGND}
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
C {devices/lab_pin.sym} 1020 -280 0 0 {name=l33 sig_type=std_logic lab=A_N}
C {devices/lab_pin.sym} 1060 -310 2 0 {name=l34 sig_type=std_logic lab=PU}
C {devices/lab_pin.sym} 1060 -280 2 0 {name=l35 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1060 -250 2 0 {name=l36 sig_type=std_logic lab=S_N}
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
C {devices/lab_pin.sym} 1020 -120 0 0 {name=l37 sig_type=std_logic lab=A_N}
C {devices/lab_pin.sym} 1060 -150 2 0 {name=l38 sig_type=std_logic lab=S_N}
C {devices/lab_pin.sym} 1060 -120 2 0 {name=l39 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1060 -90 2 0 {name=l40 sig_type=std_logic lab=ND2}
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
C {devices/lab_pin.sym} 1260 -310 2 0 {name=l42 sig_type=std_logic lab=PU}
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
C {devices/lab_pin.sym} 1260 -150 2 0 {name=l46 sig_type=std_logic lab=ND2}
C {devices/lab_pin.sym} 1260 -120 2 0 {name=l47 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1260 -90 2 0 {name=l48 sig_type=std_logic lab=VGND}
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
C {devices/lab_pin.sym} 1420 -280 0 0 {name=l49 sig_type=std_logic lab=S_N}
C {devices/lab_pin.sym} 1460 -310 2 0 {name=l50 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1460 -280 2 0 {name=l51 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1460 -250 2 0 {name=l52 sig_type=std_logic lab=S}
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
C {devices/lab_pin.sym} 1420 -120 0 0 {name=l53 sig_type=std_logic lab=S_N}
C {devices/lab_pin.sym} 1460 -150 2 0 {name=l54 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1460 -120 2 0 {name=l55 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1460 -90 2 0 {name=l56 sig_type=std_logic lab=VGND}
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
C {devices/lab_pin.sym} 1620 -280 0 0 {name=l57 sig_type=std_logic lab=A_N}
C {devices/lab_pin.sym} 1660 -310 2 0 {name=l58 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1660 -280 2 0 {name=l59 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1660 -250 2 0 {name=l60 sig_type=std_logic lab=PN}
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
C {devices/lab_pin.sym} 1620 -120 0 0 {name=l61 sig_type=std_logic lab=A_N}
C {devices/lab_pin.sym} 1660 -150 2 0 {name=l62 sig_type=std_logic lab=CO}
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
C {devices/lab_pin.sym} 1820 -280 0 0 {name=l65 sig_type=std_logic lab=B_N}
C {devices/lab_pin.sym} 1860 -310 2 0 {name=l66 sig_type=std_logic lab=PN}
C {devices/lab_pin.sym} 1860 -280 2 0 {name=l67 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1860 -250 2 0 {name=l68 sig_type=std_logic lab=CO}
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
C {devices/lab_pin.sym} 1820 -120 0 0 {name=l69 sig_type=std_logic lab=B_N}
C {devices/lab_pin.sym} 1860 -150 2 0 {name=l70 sig_type=std_logic lab=CO}
C {devices/lab_pin.sym} 1860 -120 2 0 {name=l71 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1860 -90 2 0 {name=l72 sig_type=std_logic lab=VGND}
