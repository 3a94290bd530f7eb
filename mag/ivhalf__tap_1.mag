magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -43 382 139 814
<< pwell >>
rect 0 0 96 382
<< mvpsubdiff >>
rect 0 73 96 85
rect 0 39 31 73
rect 65 39 96 73
rect 0 27 96 39
<< mvnsubdiff >>
rect 27 642 69 713
rect 27 608 31 642
rect 65 608 69 642
rect 27 574 69 608
rect 27 540 31 574
rect 65 540 69 574
rect 27 506 69 540
rect 27 472 31 506
rect 65 472 69 506
rect 27 448 69 472
<< mvpsubdiffcont >>
rect 31 39 65 73
<< mvnsubdiffcont >>
rect 31 608 65 642
rect 31 540 65 574
rect 31 472 65 506
<< locali >>
rect 0 831 96 865
rect 0 797 31 831
rect 65 797 96 831
rect 0 763 96 797
rect 31 642 65 763
rect 31 574 65 608
rect 31 506 65 540
rect 31 456 65 472
rect 31 73 65 89
rect 0 39 31 51
rect 65 39 96 51
rect 0 17 96 39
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
flabel pwell 20 120 40 140 0 FreeSans 320 0 0 0 VNB
port 2 nsew ground bidirectional
flabel metal1 0 -51 96 51 0 FreeSans 320 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 0 763 96 865 0 FreeSans 320 0 0 0 VPWR
port 4 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 96 814
string LEFclass CORE WELLTAP
string LEFsite ivhalf_site
string LEFsymmetry X Y
string MASKHINTS_PSDM 0 0 96 114 0 738 96 814 -25 0 121 114
string MASKHINTS_NSDM 0 114 96 382 0 382 96 738
string MASKHINTS_HVNTM 0 127 96 351
string MASKHINTS_HVI 0 0 96 814
<< end >>
