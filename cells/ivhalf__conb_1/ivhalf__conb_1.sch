v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
T {each output is driven from a diode-connected device, so both settle from any start} 40 -460 0 0 0.3 0.3 {}
E {}
C {devices/iopin.sym} 60 -60 2 0 {name=p1 lab=VGND}
C {devices/iopin.sym} 60 -40 2 0 {name=p2 lab=VNB}
C {devices/iopin.sym} 60 -360 2 0 {name=p3 lab=VPB}
C {devices/iopin.sym} 60 -380 2 0 {name=p4 lab=VPWR}
C {devices/opin.sym} 700 -280 0 0 {name=p5 lab=HI}
C {devices/opin.sym} 700 -120 0 0 {name=p6 lab=LO}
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
C {devices/lab_pin.sym} 220 -280 0 0 {name=l1 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l2 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 260 -310 2 0 {name=l3 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 260 -280 2 0 {name=l4 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 260 -250 2 0 {name=l5 sig_type=std_logic lab=HI}
C {devices/lab_pin.sym} 260 -150 2 0 {name=l6 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 260 -120 2 0 {name=l7 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 260 -90 2 0 {name=l8 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 -280 0 0 {name=MP2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 -120 0 0 {name=MN2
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
C {devices/lab_pin.sym} 460 -280 0 0 {name=l9 sig_type=std_logic lab=px}
C {devices/lab_pin.sym} 460 -120 0 0 {name=l10 sig_type=std_logic lab=px}
C {devices/lab_pin.sym} 500 -310 2 0 {name=l11 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 500 -280 2 0 {name=l12 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 500 -250 2 0 {name=l13 sig_type=std_logic lab=px}
C {devices/lab_pin.sym} 500 -150 2 0 {name=l14 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 500 -120 2 0 {name=l15 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 500 -90 2 0 {name=l16 sig_type=std_logic lab=VGND}
