magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect 0 382 288 814
<< pwell >>
rect 0 0 288 382
<< mvnmos >>
rect 94 164 194 314
<< mvpmos >>
rect 94 448 194 748
<< mvndiff >>
rect 41 290 94 314
rect 41 256 49 290
rect 83 256 94 290
rect 41 222 94 256
rect 41 188 49 222
rect 83 188 94 222
rect 41 164 94 188
rect 194 290 247 314
rect 194 256 205 290
rect 239 256 247 290
rect 194 222 247 256
rect 194 188 205 222
rect 239 188 247 222
rect 194 164 247 188
<< mvpdiff >>
rect 41 713 94 748
rect 41 679 49 713
rect 83 679 94 713
rect 41 645 94 679
rect 41 611 49 645
rect 83 611 94 645
rect 41 577 94 611
rect 41 543 49 577
rect 83 543 94 577
rect 41 509 94 543
rect 41 475 49 509
rect 83 475 94 509
rect 41 448 94 475
rect 194 713 247 748
rect 194 679 205 713
rect 239 679 247 713
rect 194 645 247 679
rect 194 611 205 645
rect 239 611 247 645
rect 194 577 247 611
rect 194 543 205 577
rect 239 543 247 577
rect 194 509 247 543
rect 194 475 205 509
rect 239 475 247 509
rect 194 448 247 475
<< mvndiffc >>
rect 49 256 83 290
rect 49 188 83 222
rect 205 256 239 290
rect 205 188 239 222
<< mvpdiffc >>
rect 49 679 83 713
rect 49 611 83 645
rect 49 543 83 577
rect 49 475 83 509
rect 205 679 239 713
rect 205 611 239 645
rect 205 543 239 577
rect 205 475 239 509
<< poly >>
rect 94 748 194 774
rect 94 398 194 448
rect 94 364 127 398
rect 161 364 194 398
rect 94 314 194 364
rect 94 138 194 164
<< polycont >>
rect 127 364 161 398
<< locali >>
rect 0 831 288 865
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 288 831
rect 0 763 288 797
rect 49 713 83 763
rect 49 645 83 679
rect 49 577 83 611
rect 49 509 83 543
rect 49 459 83 475
rect 205 713 257 729
rect 239 679 257 713
rect 205 645 257 679
rect 239 611 257 645
rect 205 577 257 611
rect 239 543 257 577
rect 205 509 257 543
rect 239 475 257 509
rect 127 398 161 429
rect 127 331 161 364
rect 49 290 83 306
rect 49 222 83 256
rect 49 51 83 188
rect 205 290 257 475
rect 239 256 257 290
rect 205 222 257 256
rect 239 188 257 222
rect 205 172 257 188
rect 0 17 288 51
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 288 17
rect 0 -51 288 -17
<< viali >>
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
<< metal1 >>
rect 0 831 288 865
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 288 831
rect 0 763 288 797
rect 0 17 288 51
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 288 17
rect 0 -51 288 -17
<< labels >>
flabel nwell 20 754 40 774 0 FreeSans 320 0 0 0 VPB
port 4 nsew power bidirectional
flabel pwell 20 60 40 80 0 FreeSans 320 0 0 0 VNB
port 3 nsew ground bidirectional
flabel metal1 0 -51 288 51 0 FreeSans 320 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel metal1 0 763 288 865 0 FreeSans 320 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel locali 205 172 257 729 0 FreeSans 320 0 0 0 Y
port 6 nsew signal output
flabel locali 127 331 161 429 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 288 814
string LEFclass CORE
string LEFsite ivhalf_site
string LEFsymmetry X Y
string MASKHINTS_PSDM 0 0 288 114 0 382 288 814
string MASKHINTS_NSDM 0 114 288 382
string MASKHINTS_HVNTM 0 127 288 351
string MASKHINTS_HVI 0 0 288 814
<< end >>
