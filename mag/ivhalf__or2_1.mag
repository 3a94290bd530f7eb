magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect 0 382 672 814
<< pwell >>
rect 0 0 672 382
<< mvnmos >>
rect 94 164 194 314
rect 286 164 386 314
rect 478 164 578 314
<< mvpmos >>
rect 94 448 194 748
rect 286 448 386 748
rect 478 448 578 748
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
rect 386 290 478 314
rect 386 256 397 290
rect 431 256 478 290
rect 386 222 478 256
rect 386 188 397 222
rect 431 188 478 222
rect 386 164 478 188
rect 578 290 631 314
rect 578 256 589 290
rect 623 256 631 290
rect 578 222 631 256
rect 578 188 589 222
rect 623 188 631 222
rect 578 164 631 188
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
rect 194 448 286 748
rect 386 713 478 748
rect 386 679 397 713
rect 431 679 478 713
rect 386 645 478 679
rect 386 611 397 645
rect 431 611 478 645
rect 386 577 478 611
rect 386 543 397 577
rect 431 543 478 577
rect 386 509 478 543
rect 386 475 397 509
rect 431 475 478 509
rect 386 448 478 475
rect 578 713 631 748
rect 578 679 589 713
rect 623 679 631 713
rect 578 645 631 679
rect 578 611 589 645
rect 623 611 631 645
rect 578 577 631 611
rect 578 543 589 577
rect 623 543 631 577
rect 578 509 631 543
rect 578 475 589 509
rect 623 475 631 509
rect 578 448 631 475
<< mvndiffc >>
rect 49 256 83 290
rect 49 188 83 222
rect 205 256 239 290
rect 205 188 239 222
rect 397 256 431 290
rect 397 188 431 222
rect 589 256 623 290
rect 589 188 623 222
<< mvpdiffc >>
rect 49 679 83 713
rect 49 611 83 645
rect 49 543 83 577
rect 49 475 83 509
rect 397 679 431 713
rect 397 611 431 645
rect 397 543 431 577
rect 397 475 431 509
rect 589 679 623 713
rect 589 611 623 645
rect 589 543 623 577
rect 589 475 623 509
<< poly >>
rect 94 748 194 774
rect 286 748 386 774
rect 478 748 578 774
rect 94 398 194 448
rect 94 364 127 398
rect 161 364 194 398
rect 94 314 194 364
rect 286 314 386 448
rect 478 398 578 448
rect 478 364 511 398
rect 545 364 578 398
rect 478 314 578 364
rect 94 138 194 164
rect 286 119 386 164
rect 478 138 578 164
rect 286 85 311 119
rect 345 85 386 119
rect 286 69 386 85
<< polycont >>
rect 127 364 161 398
rect 511 364 545 398
rect 311 85 345 119
<< locali >>
rect 0 831 672 865
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 672 831
rect 0 763 672 797
rect 49 713 239 729
rect 83 679 239 713
rect 49 645 239 679
rect 83 611 239 645
rect 49 577 239 611
rect 83 543 239 577
rect 49 509 239 543
rect 83 475 239 509
rect 49 459 239 475
rect 397 713 431 763
rect 397 645 431 679
rect 397 577 431 611
rect 397 509 431 543
rect 397 459 431 475
rect 589 713 641 729
rect 623 679 641 713
rect 589 645 641 679
rect 623 611 641 645
rect 589 577 641 611
rect 623 543 641 577
rect 589 509 641 543
rect 623 475 641 509
rect 127 398 161 424
rect 49 290 83 306
rect 49 222 83 256
rect 127 242 161 364
rect 205 398 239 459
rect 511 398 545 414
rect 205 364 511 398
rect 205 290 239 364
rect 511 348 545 364
rect 49 51 83 188
rect 205 222 239 256
rect 205 172 239 188
rect 397 290 431 306
rect 397 222 431 256
rect 295 119 361 128
rect 295 85 311 119
rect 345 85 361 119
rect 397 51 431 188
rect 589 290 641 475
rect 623 256 641 290
rect 589 222 641 256
rect 623 188 641 222
rect 589 172 641 188
rect 0 17 672 51
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 672 17
rect 0 -51 672 -17
<< viali >>
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
rect 511 797 545 831
rect 607 797 641 831
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
<< metal1 >>
rect 0 831 672 865
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 672 831
rect 0 763 672 797
rect 0 17 672 51
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 672 17
rect 0 -51 672 -17
<< labels >>
flabel nwell 20 754 40 774 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell 20 60 40 80 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel metal1 0 -51 672 51 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel metal1 0 763 672 865 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali 589 172 641 729 0 FreeSans 320 0 0 0 X
port 7 nsew signal output
flabel locali 127 242 161 424 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 295 85 361 128 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 672 814
string LEFclass CORE
string LEFsite ivhalf_site
string LEFsymmetry X Y
string MASKHINTS_PSDM 0 0 672 114 0 382 672 814
string MASKHINTS_NSDM 0 114 672 382
string MASKHINTS_HVNTM 0 127 672 351
string MASKHINTS_HVI 0 0 672 814
<< end >>
