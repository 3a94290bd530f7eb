v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
T {rails, wells and markers only, no devices} 40 -160 0 0 0.3 0.3 {}
E {}
C {devices/iopin.sym} 60 -60 2 0 {name=p1 lab=VGND}
C {devices/iopin.sym} 60 -80 2 0 {name=p2 lab=VNB}
C {devices/iopin.sym} 60 -120 2 0 {name=p3 lab=VPB}
C {devices/iopin.sym} 60 -100 2 0 {name=p4 lab=VPWR}
