v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 60 -440 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} 60 -410 0 0 {name=p2 lab=D}
C {devices/iopin.sym} 60 -380 2 0 {name=p3 lab=VGND}
C {devices/iopin.sym} 60 -350 2 0 {name=p4 lab=VNB}
C {devices/iopin.sym} 60 -320 2 0 {name=p5 lab=VPB}
C {devices/iopin.sym} 60 -290 2 0 {name=p6 lab=VPWR}
C {devices/opin.sym} 60 -260 0 0 {name=p7 lab=Q}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 -320 0 0 {name=MN1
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
C {devices/lab_pin.sym} 220 -320 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 260 -350 2 0 {name=l2 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 260 -320 2 0 {name=l3 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 260 -290 2 0 {name=l4 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -320 0 0 {name=MP1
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
C {devices/lab_pin.sym} 380 -320 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 420 -350 2 0 {name=l6 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 420 -320 2 0 {name=l7 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 420 -290 2 0 {name=l8 sig_type=std_logic lab=clkn}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -320 0 0 {name=MN2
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
C {devices/lab_pin.sym} 540 -320 0 0 {name=l9 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 580 -350 2 0 {name=l10 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 580 -320 2 0 {name=l11 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 580 -290 2 0 {name=l12 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 -320 0 0 {name=MP2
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
C {devices/lab_pin.sym} 700 -320 0 0 {name=l13 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 740 -350 2 0 {name=l14 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 740 -320 2 0 {name=l15 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 740 -290 2 0 {name=l16 sig_type=std_logic lab=clkp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 -320 0 0 {name=MN3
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
C {devices/lab_pin.sym} 860 -320 0 0 {name=l17 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 900 -350 2 0 {name=l18 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 900 -320 2 0 {name=l19 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 900 -290 2 0 {name=l20 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -320 0 0 {name=MP3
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
C {devices/lab_pin.sym} 1020 -320 0 0 {name=l21 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1060 -350 2 0 {name=l22 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1060 -320 2 0 {name=l23 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1060 -290 2 0 {name=l24 sig_type=std_logic lab=d_n}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 -140 0 0 {name=MN4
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
C {devices/lab_pin.sym} 220 -140 0 0 {name=l25 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 260 -170 2 0 {name=l26 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 260 -140 2 0 {name=l27 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 260 -110 2 0 {name=l28 sig_type=std_logic lab=m}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -140 0 0 {name=MP4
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
C {devices/lab_pin.sym} 380 -140 0 0 {name=l29 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 420 -170 2 0 {name=l30 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 420 -140 2 0 {name=l31 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 420 -110 2 0 {name=l32 sig_type=std_logic lab=d_n}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -140 0 0 {name=MN5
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
C {devices/lab_pin.sym} 540 -140 0 0 {name=l33 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 580 -170 2 0 {name=l34 sig_type=std_logic lab=m_n}
C {devices/lab_pin.sym} 580 -140 2 0 {name=l35 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 580 -110 2 0 {name=l36 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 -140 0 0 {name=MP5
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
C {devices/lab_pin.sym} 700 -140 0 0 {name=l37 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 740 -170 2 0 {name=l38 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 740 -140 2 0 {name=l39 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 740 -110 2 0 {name=l40 sig_type=std_logic lab=m_n}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 -140 0 0 {name=MP6
W=0.42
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
C {devices/lab_pin.sym} 860 -140 0 0 {name=l41 sig_type=std_logic lab=m_n}
C {devices/lab_pin.sym} 900 -170 2 0 {name=l42 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 900 -140 2 0 {name=l43 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 900 -110 2 0 {name=l44 sig_type=std_logic lab=mfp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -140 0 0 {name=MP7
W=0.42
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
C {devices/lab_pin.sym} 1020 -140 0 0 {name=l45 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 1060 -170 2 0 {name=l46 sig_type=std_logic lab=mfp}
C {devices/lab_pin.sym} 1060 -140 2 0 {name=l47 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1060 -110 2 0 {name=l48 sig_type=std_logic lab=m}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 40 0 0 {name=MN7
W=0.42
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
C {devices/lab_pin.sym} 220 40 0 0 {name=l49 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 260 10 2 0 {name=l50 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 260 40 2 0 {name=l51 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 260 70 2 0 {name=l52 sig_type=std_logic lab=mfn}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 40 0 0 {name=MN6
W=0.42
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
C {devices/lab_pin.sym} 380 40 0 0 {name=l53 sig_type=std_logic lab=m_n}
C {devices/lab_pin.sym} 420 10 2 0 {name=l54 sig_type=std_logic lab=mfn}
C {devices/lab_pin.sym} 420 40 2 0 {name=l55 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 420 70 2 0 {name=l56 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 40 0 0 {name=MN8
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
C {devices/lab_pin.sym} 540 40 0 0 {name=l57 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 580 10 2 0 {name=l58 sig_type=std_logic lab=m_n}
C {devices/lab_pin.sym} 580 40 2 0 {name=l59 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 580 70 2 0 {name=l60 sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 40 0 0 {name=MP8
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
C {devices/lab_pin.sym} 700 40 0 0 {name=l61 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 740 10 2 0 {name=l62 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 740 40 2 0 {name=l63 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 740 70 2 0 {name=l64 sig_type=std_logic lab=m_n}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 40 0 0 {name=MN9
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
C {devices/lab_pin.sym} 860 40 0 0 {name=l65 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 900 10 2 0 {name=l66 sig_type=std_logic lab=s_n}
C {devices/lab_pin.sym} 900 40 2 0 {name=l67 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 900 70 2 0 {name=l68 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 40 0 0 {name=MP9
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
C {devices/lab_pin.sym} 1020 40 0 0 {name=l69 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1060 10 2 0 {name=l70 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1060 40 2 0 {name=l71 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1060 70 2 0 {name=l72 sig_type=std_logic lab=s_n}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 220 0 0 {name=MP10
W=0.42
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
C {devices/lab_pin.sym} 220 220 0 0 {name=l73 sig_type=std_logic lab=s_n}
C {devices/lab_pin.sym} 260 190 2 0 {name=l74 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 260 220 2 0 {name=l75 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 260 250 2 0 {name=l76 sig_type=std_logic lab=sfp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 220 0 0 {name=MP11
W=0.42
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
C {devices/lab_pin.sym} 380 220 0 0 {name=l77 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 420 190 2 0 {name=l78 sig_type=std_logic lab=sfp}
C {devices/lab_pin.sym} 420 220 2 0 {name=l79 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 420 250 2 0 {name=l80 sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 220 0 0 {name=MN11
W=0.42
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
C {devices/lab_pin.sym} 540 220 0 0 {name=l81 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 580 190 2 0 {name=l82 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 580 220 2 0 {name=l83 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 580 250 2 0 {name=l84 sig_type=std_logic lab=sfn}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 220 0 0 {name=MN10
W=0.42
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
C {devices/lab_pin.sym} 700 220 0 0 {name=l85 sig_type=std_logic lab=s_n}
C {devices/lab_pin.sym} 740 190 2 0 {name=l86 sig_type=std_logic lab=sfn}
C {devices/lab_pin.sym} 740 220 2 0 {name=l87 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 740 250 2 0 {name=l88 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 220 0 0 {name=MN12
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
C {devices/lab_pin.sym} 860 220 0 0 {name=l89 sig_type=std_logic lab=s_n}
C {devices/lab_pin.sym} 900 190 2 0 {name=l90 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 900 220 2 0 {name=l91 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 900 250 2 0 {name=l92 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 220 0 0 {name=MP12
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
C {devices/lab_pin.sym} 1020 220 0 0 {name=l93 sig_type=std_logic lab=s_n}
C {devices/lab_pin.sym} 1060 190 2 0 {name=l94 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1060 220 2 0 {name=l95 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1060 250 2 0 {name=l96 sig_type=std_logic lab=Q}
