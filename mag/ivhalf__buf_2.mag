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
rect 312 164 412 314
rect 468 164 568 314
<< mvpmos >>
rect 94 448 194 748
rect 312 448 412 748
rect 468 448 568 748
<< mvndiff >>
rect 41 290 94 314
rect 41 256 49 290
rect 83 256 94 290
rect 41 222 94 256
rect 41 188 49 222
rect 83 188 94 222
rect 41 164 94 188
rect 194 290 312 314
rect 194 256 267 290
rect 301 256 312 290
rect 194 222 312 256
rect 194 188 267 222
rect 301 188 312 222
rect 194 164 312 188
rect 412 290 468 314
rect 412 256 423 290
rect 457 256 468 290
rect 412 222 468 256
rect 412 188 423 222
rect 457 188 468 222
rect 412 164 468 188
rect 568 290 621 314
rect 568 256 579 290
rect 613 256 621 290
rect 568 222 621 256
rect 568 188 579 222
rect 613 188 621 222
rect 568 164 621 188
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
rect 194 713 312 748
rect 194 679 267 713
rect 301 679 312 713
rect 194 645 312 679
rect 194 611 267 645
rect 301 611 312 645
rect 194 577 312 611
rect 194 543 267 577
rect 301 543 312 577
rect 194 509 312 543
rect 194 475 267 509
rect 301 475 312 509
rect 194 448 312 475
rect 412 713 468 748
rect 412 679 423 713
rect 457 679 468 713
rect 412 645 468 679
rect 412 611 423 645
rect 457 611 468 645
rect 412 577 468 611
rect 412 543 423 577
rect 457 543 468 577
rect 412 509 468 543
rect 412 475 423 509
rect 457 475 468 509
rect 412 448 468 475
rect 568 713 621 748
rect 568 679 579 713
rect 613 679 621 713
rect 568 645 621 679
rect 568 611 579 645
rect 613 611 621 645
rect 568 577 621 611
rect 568 543 579 577
rect 613 543 621 577
rect 568 509 621 543
rect 568 475 579 509
rect 613 475 621 509
rect 568 448 621 475
<< mvndiffc >>
rect 49 256 83 290
rect 49 188 83 222
rect 267 256 301 290
rect 267 188 301 222
rect 423 256 457 290
rect 423 188 457 222
rect 579 256 613 290
rect 579 188 613 222
<< mvpdiffc >>
rect 49 679 83 713
rect 49 611 83 645
rect 49 543 83 577
rect 49 475 83 509
rect 267 679 301 713
rect 267 611 301 645
rect 267 543 301 577
rect 267 475 301 509
rect 423 679 457 713
rect 423 611 457 645
rect 423 543 457 577
rect 423 475 457 509
rect 579 679 613 713
rect 579 611 613 645
rect 579 543 613 577
rect 579 475 613 509
<< poly >>
rect 94 748 194 774
rect 312 748 412 774
rect 468 748 568 774
rect 94 386 194 448
rect 94 352 127 386
rect 161 352 194 386
rect 94 314 194 352
rect 312 396 412 448
rect 468 396 568 448
rect 312 386 568 396
rect 312 352 345 386
rect 379 352 568 386
rect 312 342 568 352
rect 312 314 412 342
rect 468 314 568 342
rect 94 138 194 164
rect 312 138 412 164
rect 468 138 568 164
<< polycont >>
rect 127 352 161 386
rect 345 352 379 386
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
rect 49 713 83 729
rect 49 645 83 679
rect 267 713 301 763
rect 49 577 83 611
rect 49 509 83 543
rect 49 302 83 475
rect 127 386 161 646
rect 267 645 301 679
rect 267 577 301 611
rect 267 509 301 543
rect 267 459 301 475
rect 415 713 457 729
rect 415 679 423 713
rect 415 645 457 679
rect 415 611 423 645
rect 415 577 457 611
rect 415 543 423 577
rect 415 509 457 543
rect 415 475 423 509
rect 345 386 379 402
rect 127 336 161 352
rect 195 352 345 386
rect 195 302 229 352
rect 345 336 379 352
rect 49 290 229 302
rect 83 268 229 290
rect 267 290 301 306
rect 49 222 83 256
rect 49 172 83 188
rect 267 222 301 256
rect 267 51 301 188
rect 415 290 457 475
rect 579 713 613 763
rect 579 645 613 679
rect 579 577 613 611
rect 579 509 613 543
rect 579 459 613 475
rect 415 256 423 290
rect 415 222 457 256
rect 415 188 423 222
rect 415 172 457 188
rect 579 290 613 306
rect 579 222 613 256
rect 579 51 613 188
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
port 4 nsew power bidirectional
flabel pwell 20 60 40 80 0 FreeSans 320 0 0 0 VNB
port 3 nsew ground bidirectional
flabel metal1 0 -51 672 51 0 FreeSans 320 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel metal1 0 763 672 865 0 FreeSans 320 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel locali 415 172 457 729 0 FreeSans 320 0 0 0 X
port 6 nsew signal output
flabel locali 127 336 161 646 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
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
