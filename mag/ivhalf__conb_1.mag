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
rect 250 164 350 314
<< mvpmos >>
rect 94 448 194 748
rect 250 448 350 748
<< mvndiff >>
rect 41 290 94 314
rect 41 256 49 290
rect 83 256 94 290
rect 41 222 94 256
rect 41 188 49 222
rect 83 188 94 222
rect 41 164 94 188
rect 194 290 250 314
rect 194 256 205 290
rect 239 256 250 290
rect 194 222 250 256
rect 194 188 205 222
rect 239 188 250 222
rect 194 164 250 188
rect 350 290 403 314
rect 350 256 361 290
rect 395 256 403 290
rect 350 222 403 256
rect 350 188 361 222
rect 395 188 403 222
rect 350 164 403 188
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
rect 194 713 250 748
rect 194 679 205 713
rect 239 679 250 713
rect 194 645 250 679
rect 194 611 205 645
rect 239 611 250 645
rect 194 577 250 611
rect 194 543 205 577
rect 239 543 250 577
rect 194 509 250 543
rect 194 475 205 509
rect 239 475 250 509
rect 194 448 250 475
rect 350 713 403 748
rect 350 679 361 713
rect 395 679 403 713
rect 350 645 403 679
rect 350 611 361 645
rect 395 611 403 645
rect 350 577 403 611
rect 350 543 361 577
rect 395 543 403 577
rect 350 509 403 543
rect 350 475 361 509
rect 395 475 403 509
rect 350 448 403 475
<< mvndiffc >>
rect 49 256 83 290
rect 49 188 83 222
rect 205 256 239 290
rect 205 188 239 222
rect 361 256 395 290
rect 361 188 395 222
<< mvpdiffc >>
rect 49 679 83 713
rect 49 611 83 645
rect 49 543 83 577
rect 49 475 83 509
rect 205 679 239 713
rect 205 611 239 645
rect 205 543 239 577
rect 205 475 239 509
rect 361 679 395 713
rect 361 611 395 645
rect 361 543 395 577
rect 361 475 395 509
<< poly >>
rect 94 748 194 774
rect 250 748 350 774
rect 94 386 194 448
rect 94 352 127 386
rect 161 352 194 386
rect 94 314 194 352
rect 250 386 350 448
rect 250 352 283 386
rect 317 352 350 386
rect 250 314 350 352
rect 94 138 194 164
rect 250 138 350 164
<< polycont >>
rect 127 352 161 386
rect 283 352 317 386
<< locali >>
rect 0 831 480 865
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 480 831
rect 0 763 480 797
rect 31 713 83 729
rect 31 679 49 713
rect 31 645 83 679
rect 31 611 49 645
rect 31 577 83 611
rect 31 543 49 577
rect 31 509 83 543
rect 31 475 49 509
rect 31 459 83 475
rect 205 713 239 763
rect 205 645 239 679
rect 205 577 239 611
rect 205 509 239 543
rect 205 459 239 475
rect 361 713 395 729
rect 361 645 395 679
rect 361 577 395 611
rect 361 509 395 543
rect 361 386 395 475
rect 49 352 127 386
rect 161 352 177 386
rect 267 352 283 386
rect 317 352 395 386
rect 49 290 83 352
rect 49 222 83 256
rect 49 172 83 188
rect 205 290 239 306
rect 205 222 239 256
rect 205 51 239 188
rect 361 290 449 306
rect 395 256 449 290
rect 361 222 449 256
rect 395 188 449 222
rect 361 168 449 188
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
port 3 nsew power bidirectional
flabel pwell 20 60 40 80 0 FreeSans 320 0 0 0 VNB
port 2 nsew ground bidirectional
flabel metal1 0 -51 480 51 0 FreeSans 320 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 0 763 480 865 0 FreeSans 320 0 0 0 VPWR
port 4 nsew power bidirectional abutment
flabel locali 31 459 83 729 0 FreeSans 320 0 0 0 HI
port 5 nsew signal output
flabel locali 361 168 449 306 0 FreeSans 320 0 0 0 LO
port 6 nsew signal output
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
