magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect 0 382 96 814
<< pwell >>
rect 0 0 96 382
<< locali >>
rect 0 831 96 865
rect 0 797 31 831
rect 65 797 96 831
rect 0 763 96 797
rect 0 17 96 51
rect 0 -17 31 17
rect 65 -17 96 17
rect 0 -51 96 -17
<< viali >>
rect 31 797 65 831
rect 31 -17 65 17
<< metal1 >>
rect 0 831 96 865
rect 0 797 31 831
rect 65 797 96 831
rect 0 763 96 797
rect 0 17 96 51
rect 0 -17 31 17
rect 65 -17 96 17
rect 0 -51 96 -17
<< labels >>
flabel nwell 20 754 40 774 0 FreeSans 320 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 20 60 40 80 0 FreeSans 320 0 0 0 VNB
port 2 nsew ground bidirectional
flabel metal1 0 -51 96 51 0 FreeSans 320 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 0 763 96 865 0 FreeSans 320 0 0 0 VPWR
port 4 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 96 814
string LEFclass CORE SPACER
string LEFsite ivhalf_site
string LEFsymmetry X Y
string MASKHINTS_PSDM 0 0 96 114 0 382 96 814
string MASKHINTS_NSDM 0 114 96 382
string MASKHINTS_HVNTM 0 127 96 351
string MASKHINTS_HVI 0 0 96 814
<< end >>
