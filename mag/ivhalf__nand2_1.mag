magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect 0 382 480 814
<< pwell >>
rect 0 0 480 382
<< mvnmos >>
rect 94 164 194 314
rect 286 164 386 314
<< mvpmos >>
rect 94 448 194 748
rect 286 448 386 748
<< mvndiff >>
rect 41 290 94 314
rect 41 256 49 290
rect 83 256 94 290
rect 41 222 94 256
rect 41 188 49 222
rect 83 188 94 222
rect 41 164 94 188
rect 194 164 286 314
rect 386 290 439 314
rect 386 256 397 290
rect 431 256 439 290
rect 386 222 439 256
rect 386 188 397 222
rect 431 188 439 222
rect 386 164 439 188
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
rect 194 645 286 679
rect 194 611 205 645
rect 239 611 286 645
rect 194 577 286 611
rect 194 543 205 577
rect 239 543 286 577
rect 194 509 286 543
rect 194 475 205 509
rect 239 475 286 509
rect 194 448 286 475
rect 386 713 439 748
rect 386 679 397 713
rect 431 679 439 713
rect 386 645 439 679
rect 386 611 397 645
rect 431 611 439 645
rect 386 577 439 611
rect 386 543 397 577
rect 431 543 439 577
rect 386 509 439 543
rect 386 475 397 509
rect 431 475 439 509
rect 386 448 439 475
<< mvndiffc >>
rect 49 256 83 290
rect 49 188 83 222
rect 397 256 431 290
rect 397 188 431 222
<< mvpdiffc >>
rect 49 679 83 713
rect 49 611 83 645
rect 49 543 83 577
rect 49 475 83 509
rect 205 679 239 713
rect 205 611 239 645
rect 205 543 239 577
rect 205 475 239 509
rect 397 679 431 713
rect 397 611 431 645
rect 397 543 431 577
rect 397 475 431 509
<< poly >>
rect 94 748 194 774
rect 286 748 386 774
rect 94 398 194 448
rect 94 364 127 398
rect 161 364 194 398
rect 94 314 194 364
rect 286 398 386 448
rect 286 364 319 398
rect 353 364 386 398
rect 286 314 386 364
rect 94 138 194 164
rect 286 138 386 164
<< polycont >>
rect 127 364 161 398
rect 319 364 353 398
<< locali >>
rect 0 831 480 865
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 480 831
rect 0 763 480 797
rect 49 713 83 763
rect 49 645 83 679
rect 49 577 83 611
rect 205 713 257 729
rect 239 679 257 713
rect 205 645 257 679
rect 239 611 257 645
rect 205 577 257 611
rect 49 509 83 543
rect 49 459 83 475
rect 127 398 161 572
rect 127 348 161 364
rect 239 543 257 577
rect 397 713 431 763
rect 397 645 431 679
rect 397 577 431 611
rect 205 509 257 543
rect 239 475 257 509
rect 205 306 257 475
rect 319 398 353 572
rect 397 509 431 543
rect 397 459 431 475
rect 319 348 353 364
rect 49 290 83 306
rect 49 222 83 256
rect 49 51 83 188
rect 205 290 431 306
rect 205 256 397 290
rect 205 222 431 256
rect 205 188 397 222
rect 205 172 431 188
rect 0 17 480 51
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 480 17
rect 0 -51 480 -17
<< viali >>
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
<< metal1 >>
rect 0 831 480 865
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 480 831
rect 0 763 480 797
rect 0 17 480 51
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 480 17
rect 0 -51 480 -17
<< labels >>
flabel nwell 20 754 40 774 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell 20 60 40 80 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel metal1 0 -51 480 51 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel metal1 0 763 480 865 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali 205 172 257 729 0 FreeSans 320 0 0 0 Y
port 7 nsew signal output
flabel locali 127 348 161 572 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 319 348 353 572 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 480 814
string LEFclass CORE
string LEFsite ivhalf_site
string LEFsymmetry X Y
string MASKHINTS_PSDM 0 0 480 114 0 382 480 814
string MASKHINTS_NSDM 0 114 480 382
string MASKHINTS_HVNTM 0 127 480 351
string MASKHINTS_HVI 0 0 480 814
<< end >>
