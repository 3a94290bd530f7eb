* reference circuit of ivhalf__dfxtp_1, the schematic that the cell draws
.subckt ivhalf__dfxtp_1 CLK D VGND VNB VPB VPWR Q
* clock inverters: clkn = !CLK, clkp = CLK
XMN1 clkn CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.75 nf=1 m=1
XMP1 clkn CLK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1.5 nf=1 m=1
XMN2 clkp clkn VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.75 nf=1 m=1
XMP2 clkp clkn VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1.5 nf=1 m=1
* D inverter
XMN3 d_n D VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.75 nf=1 m=1
XMP3 d_n D VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1.5 nf=1 m=1
* master transmission gate, open while CLK is low
XMN4 d_n clkn m VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.75 nf=1 m=1
XMP4 d_n clkp m VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1.5 nf=1 m=1
* master inverter
XMN5 m_n m VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.75 nf=1 m=1
XMP5 m_n m VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1.5 nf=1 m=1
* master feedback, a clocked inverter from m_n to m, on while CLK is high
XMP6 mfp m_n VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMP7 m clkn mfp VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMN7 m clkp mfn VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMN6 mfn m_n VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
* slave transmission gate, open while CLK is high
XMN8 m_n clkp s VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.75 nf=1 m=1
XMP8 m_n clkn s VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1.5 nf=1 m=1
* slave inverter
XMN9 s_n s VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.75 nf=1 m=1
XMP9 s_n s VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1.5 nf=1 m=1
* slave feedback, a clocked inverter from s_n to s, on while CLK is low
XMP10 sfp s_n VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMP11 s clkp sfp VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMN11 s clkn sfn VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMN10 sfn s_n VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
* output inverter, Q = s
XMN12 Q s_n VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.75 nf=1 m=1
XMP12 Q s_n VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1.5 nf=1 m=1
.ends
