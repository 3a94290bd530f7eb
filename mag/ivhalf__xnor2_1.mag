magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect 0 382 1248 814
<< pwell >>
rect 0 0 1248 382
<< mvnmos >>
rect 94 164 194 314
rect 286 164 386 314
rect 568 164 668 314
rect 724 164 824 314
rect 880 164 980 314
rect 1036 164 1136 314
<< mvpmos >>
rect 94 448 194 748
rect 286 448 386 748
rect 568 448 668 748
rect 724 448 824 748
rect 880 448 980 748
rect 1036 448 1136 748
<< mvndiff >>
rect 41 290 94 314
rect 41 256 49 290
rect 83 256 94 290
rect 41 222 94 256
rect 41 188 49 222
rect 83 188 94 222
rect 41 164 94 188
rect 194 290 286 314
rect 194 256 205 290
rect 239 256 286 290
rect 194 222 286 256
rect 194 188 205 222
rect 239 188 286 222
rect 194 164 286 188
rect 386 290 439 314
rect 386 256 397 290
rect 431 256 439 290
rect 386 222 439 256
rect 386 188 397 222
rect 431 188 439 222
rect 386 164 439 188
rect 515 290 568 314
rect 515 256 523 290
rect 557 256 568 290
rect 515 222 568 256
rect 515 188 523 222
rect 557 188 568 222
rect 515 164 568 188
rect 668 290 724 314
rect 668 256 679 290
rect 713 256 724 290
rect 668 164 724 256
rect 824 164 880 314
rect 980 222 1036 314
rect 980 188 991 222
rect 1025 188 1036 222
rect 980 164 1036 188
rect 1136 290 1189 314
rect 1136 256 1147 290
rect 1181 256 1189 290
rect 1136 222 1189 256
rect 1136 188 1147 222
rect 1181 188 1189 222
rect 1136 164 1189 188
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
rect 194 713 286 748
rect 194 679 205 713
rect 239 679 286 713
rect 194 448 286 679
rect 386 577 439 748
rect 386 543 397 577
rect 431 543 439 577
rect 386 509 439 543
rect 386 475 397 509
rect 431 475 439 509
rect 386 448 439 475
rect 515 713 568 748
rect 515 679 523 713
rect 557 679 568 713
rect 515 448 568 679
rect 668 577 724 748
rect 668 543 679 577
rect 713 543 724 577
rect 668 509 724 543
rect 668 475 679 509
rect 713 475 724 509
rect 668 448 724 475
rect 824 509 880 748
rect 824 475 835 509
rect 869 475 880 509
rect 824 448 880 475
rect 980 577 1036 748
rect 980 543 991 577
rect 1025 543 1036 577
rect 980 509 1036 543
rect 980 475 991 509
rect 1025 475 1036 509
rect 980 448 1036 475
rect 1136 713 1189 748
rect 1136 679 1147 713
rect 1181 679 1189 713
rect 1136 645 1189 679
rect 1136 611 1147 645
rect 1181 611 1189 645
rect 1136 577 1189 611
rect 1136 543 1147 577
rect 1181 543 1189 577
rect 1136 509 1189 543
rect 1136 475 1147 509
rect 1181 475 1189 509
rect 1136 448 1189 475
<< mvndiffc >>
rect 49 256 83 290
rect 49 188 83 222
rect 205 256 239 290
rect 205 188 239 222
rect 397 256 431 290
rect 397 188 431 222
rect 523 256 557 290
rect 523 188 557 222
rect 679 256 713 290
rect 991 188 1025 222
rect 1147 256 1181 290
rect 1147 188 1181 222
<< mvpdiffc >>
rect 49 679 83 713
rect 49 611 83 645
rect 49 543 83 577
rect 49 475 83 509
rect 205 679 239 713
rect 397 543 431 577
rect 397 475 431 509
rect 523 679 557 713
rect 679 543 713 577
rect 679 475 713 509
rect 835 475 869 509
rect 991 543 1025 577
rect 991 475 1025 509
rect 1147 679 1181 713
rect 1147 611 1181 645
rect 1147 543 1181 577
rect 1147 475 1181 509
<< poly >>
rect 94 748 194 774
rect 286 748 386 774
rect 568 748 668 774
rect 724 748 824 774
rect 880 748 980 774
rect 1036 748 1136 774
rect 94 398 194 448
rect 94 364 127 398
rect 161 364 194 398
rect 94 314 194 364
rect 286 400 386 448
rect 568 400 668 448
rect 286 398 668 400
rect 286 364 319 398
rect 353 364 668 398
rect 286 346 668 364
rect 286 314 386 346
rect 568 314 668 346
rect 724 398 824 448
rect 724 364 757 398
rect 791 364 824 398
rect 724 314 824 364
rect 880 314 980 448
rect 1036 398 1136 448
rect 1036 364 1077 398
rect 1111 364 1136 398
rect 1036 314 1136 364
rect 94 96 194 164
rect 286 138 386 164
rect 568 138 668 164
rect 724 138 824 164
rect 880 96 980 164
rect 1036 138 1136 164
rect 94 30 980 96
<< polycont >>
rect 127 364 161 398
rect 319 364 353 398
rect 757 364 791 398
rect 1077 364 1111 398
<< locali >>
rect 0 831 1248 865
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 703 831
rect 737 797 799 831
rect 833 797 895 831
rect 929 797 991 831
rect 1025 797 1087 831
rect 1121 797 1183 831
rect 1217 797 1248 831
rect 0 763 1248 797
rect 49 713 83 729
rect 205 713 239 763
rect 523 713 557 763
rect 1147 713 1181 763
rect 189 679 205 713
rect 239 679 255 713
rect 507 679 523 713
rect 557 679 573 713
rect 49 645 83 679
rect 1147 645 1181 679
rect 83 611 1111 645
rect 49 577 83 611
rect 381 543 397 577
rect 431 543 447 577
rect 663 543 679 577
rect 713 543 991 577
rect 1025 543 1041 577
rect 49 509 83 543
rect 49 290 83 475
rect 397 509 431 543
rect 49 222 83 256
rect 127 398 161 424
rect 127 242 161 364
rect 319 398 353 424
rect 205 290 239 306
rect 49 172 83 188
rect 205 222 239 256
rect 319 242 353 364
rect 397 398 431 475
rect 679 509 713 543
rect 991 509 1025 543
rect 819 475 835 509
rect 869 475 929 509
rect 679 459 713 475
rect 757 398 791 414
rect 397 364 757 398
rect 397 290 431 364
rect 757 348 791 364
rect 835 324 929 475
rect 991 459 1025 475
rect 1077 398 1111 611
rect 1147 577 1181 611
rect 1147 509 1181 543
rect 1147 459 1181 475
rect 1077 348 1111 364
rect 205 51 239 188
rect 397 222 431 256
rect 397 172 431 188
rect 523 290 557 306
rect 835 290 869 324
rect 1147 290 1181 306
rect 663 256 679 290
rect 713 256 869 290
rect 905 256 1147 290
rect 523 222 557 256
rect 905 222 939 256
rect 1147 222 1181 256
rect 557 188 939 222
rect 975 188 991 222
rect 1025 188 1041 222
rect 523 172 557 188
rect 991 51 1025 188
rect 1147 172 1181 188
rect 0 17 1248 51
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1183 17
rect 1217 -17 1248 17
rect 0 -51 1248 -17
<< viali >>
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
rect 511 797 545 831
rect 607 797 641 831
rect 703 797 737 831
rect 799 797 833 831
rect 895 797 929 831
rect 991 797 1025 831
rect 1087 797 1121 831
rect 1183 797 1217 831
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
rect 799 -17 833 17
rect 895 -17 929 17
rect 991 -17 1025 17
rect 1087 -17 1121 17
rect 1183 -17 1217 17
<< metal1 >>
rect 0 831 1248 865
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 703 831
rect 737 797 799 831
rect 833 797 895 831
rect 929 797 991 831
rect 1025 797 1087 831
rect 1121 797 1183 831
rect 1217 797 1248 831
rect 0 763 1248 797
rect 0 17 1248 51
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1183 17
rect 1217 -17 1248 17
rect 0 -51 1248 -17
<< labels >>
flabel nwell 20 754 40 774 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell 20 60 40 80 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel metal1 0 -51 1248 51 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel metal1 0 763 1248 865 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali 835 324 929 509 0 FreeSans 320 0 0 0 Y
port 7 nsew signal output
flabel locali 127 242 161 424 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel locali 319 242 353 424 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 1248 814
string LEFclass CORE
string LEFsite ivhalf_site
string LEFsymmetry X Y
string MASKHINTS_PSDM 0 0 1248 114 0 382 1248 814
string MASKHINTS_NSDM 0 114 1248 382
string MASKHINTS_HVNTM 0 127 1248 351
string MASKHINTS_HVI 0 0 1248 814
<< end >>
