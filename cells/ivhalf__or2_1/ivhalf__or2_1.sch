v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 60 -440 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 60 -410 0 0 {name=p2 lab=B}
C {devices/iopin.sym} 60 -380 2 0 {name=p3 lab=VGND}
C {devices/iopin.sym} 60 -350 2 0 {name=p4 lab=VNB}
C {devices/iopin.sym} 60 -320 2 0 {name=p5 lab=VPB}
C {devices/iopin.sym} 60 -290 2 0 {name=p6 lab=VPWR}
C {devices/opin.sym} 60 -260 0 0 {name=p7 lab=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -320 0 0 {name=MP1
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
C {devices/lab_pin.sym} 220 -320 0 0 {name=l1 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 260 -350 2 0 {name=l2 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 260 -320 2 0 {name=l3 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 260 -290 2 0 {name=l4 sig_type=std_logic lab=stack}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -320 0 0 {name=MP2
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
C {devices/lab_pin.sym} 380 -320 0 0 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 420 -350 2 0 {name=l6 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 420 -320 2 0 {name=l7 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 420 -290 2 0 {name=l8 sig_type=std_logic lab=X_N}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -320 0 0 {name=MP3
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
C {devices/lab_pin.sym} 540 -320 0 0 {name=l9 sig_type=std_logic lab=X_N}
C {devices/lab_pin.sym} 580 -350 2 0 {name=l10 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 580 -320 2 0 {name=l11 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 580 -290 2 0 {name=l12 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 -140 0 0 {name=MN1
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
C {devices/lab_pin.sym} 220 -140 0 0 {name=l13 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 260 -170 2 0 {name=l14 sig_type=std_logic lab=X_N}
C {devices/lab_pin.sym} 260 -140 2 0 {name=l15 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 260 -110 2 0 {name=l16 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -140 0 0 {name=MN2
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
C {devices/lab_pin.sym} 380 -140 0 0 {name=l17 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 420 -170 2 0 {name=l18 sig_type=std_logic lab=X_N}
C {devices/lab_pin.sym} 420 -140 2 0 {name=l19 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 420 -110 2 0 {name=l20 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -140 0 0 {name=MN3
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
C {devices/lab_pin.sym} 540 -140 0 0 {name=l21 sig_type=std_logic lab=X_N}
C {devices/lab_pin.sym} 580 -170 2 0 {name=l22 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 580 -140 2 0 {name=l23 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 580 -110 2 0 {name=l24 sig_type=std_logic lab=VGND}
