magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect 0 382 1728 814
<< pwell >>
rect 0 0 1728 382
<< mvnmos >>
rect 94 164 194 314
rect 250 164 350 314
rect 406 164 506 314
rect 574 164 674 314
rect 734 164 834 314
rect 910 164 1010 314
rect 1066 164 1166 314
rect 1340 164 1440 314
rect 1508 164 1608 314
<< mvpmos >>
rect 94 448 194 748
rect 250 448 350 748
rect 406 448 506 748
rect 574 448 674 748
rect 734 448 834 748
rect 910 448 1010 748
rect 1066 448 1166 748
rect 1340 448 1440 748
rect 1508 448 1608 748
<< mvndiff >>
rect 37 276 94 314
rect 37 242 49 276
rect 83 242 94 276
rect 37 208 94 242
rect 37 174 49 208
rect 83 174 94 208
rect 37 164 94 174
rect 194 276 250 314
rect 194 242 205 276
rect 239 242 250 276
rect 194 208 250 242
rect 194 174 205 208
rect 239 174 250 208
rect 194 164 250 174
rect 350 164 406 314
rect 506 276 574 314
rect 506 242 523 276
rect 557 242 574 276
rect 506 164 574 242
rect 674 164 734 314
rect 834 208 910 314
rect 834 174 855 208
rect 889 174 910 208
rect 834 164 910 174
rect 1010 164 1066 314
rect 1166 276 1223 314
rect 1166 242 1177 276
rect 1211 242 1223 276
rect 1166 208 1223 242
rect 1166 174 1177 208
rect 1211 174 1223 208
rect 1166 164 1223 174
rect 1283 276 1340 314
rect 1283 242 1295 276
rect 1329 242 1340 276
rect 1283 164 1340 242
rect 1440 208 1508 314
rect 1440 174 1457 208
rect 1491 174 1508 208
rect 1440 164 1508 174
rect 1608 276 1665 314
rect 1608 242 1619 276
rect 1653 242 1665 276
rect 1608 208 1665 242
rect 1608 174 1619 208
rect 1653 174 1665 208
rect 1608 164 1665 174
<< mvpdiff >>
rect 37 720 94 748
rect 37 686 49 720
rect 83 686 94 720
rect 37 646 94 686
rect 37 612 49 646
rect 83 612 94 646
rect 37 572 94 612
rect 37 538 49 572
rect 83 538 94 572
rect 37 498 94 538
rect 37 464 49 498
rect 83 464 94 498
rect 37 448 94 464
rect 194 720 250 748
rect 194 686 205 720
rect 239 686 250 720
rect 194 646 250 686
rect 194 612 205 646
rect 239 612 250 646
rect 194 448 250 612
rect 350 720 406 748
rect 350 686 361 720
rect 395 686 406 720
rect 350 448 406 686
rect 506 720 574 748
rect 506 686 523 720
rect 557 686 574 720
rect 506 448 574 686
rect 674 498 734 748
rect 674 464 687 498
rect 721 464 734 498
rect 674 448 734 464
rect 834 720 910 748
rect 834 686 855 720
rect 889 686 910 720
rect 834 448 910 686
rect 1010 720 1066 748
rect 1010 686 1021 720
rect 1055 686 1066 720
rect 1010 448 1066 686
rect 1166 572 1223 748
rect 1166 538 1177 572
rect 1211 538 1223 572
rect 1166 448 1223 538
rect 1283 498 1340 748
rect 1283 464 1295 498
rect 1329 464 1340 498
rect 1283 448 1340 464
rect 1440 720 1508 748
rect 1440 686 1457 720
rect 1491 686 1508 720
rect 1440 448 1508 686
rect 1608 720 1665 748
rect 1608 686 1619 720
rect 1653 686 1665 720
rect 1608 646 1665 686
rect 1608 612 1619 646
rect 1653 612 1665 646
rect 1608 572 1665 612
rect 1608 538 1619 572
rect 1653 538 1665 572
rect 1608 498 1665 538
rect 1608 464 1619 498
rect 1653 464 1665 498
rect 1608 448 1665 464
<< mvndiffc >>
rect 49 242 83 276
rect 49 174 83 208
rect 205 242 239 276
rect 205 174 239 208
rect 523 242 557 276
rect 855 174 889 208
rect 1177 242 1211 276
rect 1177 174 1211 208
rect 1295 242 1329 276
rect 1457 174 1491 208
rect 1619 242 1653 276
rect 1619 174 1653 208
<< mvpdiffc >>
rect 49 686 83 720
rect 49 612 83 646
rect 49 538 83 572
rect 49 464 83 498
rect 205 686 239 720
rect 205 612 239 646
rect 361 686 395 720
rect 523 686 557 720
rect 687 464 721 498
rect 855 686 889 720
rect 1021 686 1055 720
rect 1177 538 1211 572
rect 1295 464 1329 498
rect 1457 686 1491 720
rect 1619 686 1653 720
rect 1619 612 1653 646
rect 1619 538 1653 572
rect 1619 464 1653 498
<< poly >>
rect 94 748 194 774
rect 250 748 350 774
rect 406 748 506 774
rect 574 748 674 774
rect 734 748 834 774
rect 910 748 1010 774
rect 1066 748 1166 774
rect 1340 748 1440 774
rect 1508 748 1608 774
rect 94 314 194 448
rect 250 394 350 448
rect 250 360 283 394
rect 317 360 350 394
rect 250 314 350 360
rect 406 394 506 448
rect 406 360 439 394
rect 473 360 506 394
rect 406 314 506 360
rect 574 394 674 448
rect 574 360 607 394
rect 641 360 674 394
rect 574 314 674 360
rect 734 394 834 448
rect 734 360 767 394
rect 801 360 834 394
rect 734 314 834 360
rect 910 314 1010 448
rect 1066 394 1166 448
rect 1066 360 1099 394
rect 1133 360 1166 394
rect 1066 314 1166 360
rect 1340 314 1440 448
rect 1508 394 1608 448
rect 1508 360 1541 394
rect 1575 360 1608 394
rect 1508 314 1608 360
rect 94 96 194 164
rect 250 138 350 164
rect 406 96 506 164
rect 574 138 674 164
rect 734 138 834 164
rect 94 66 506 96
rect 910 119 1010 164
rect 1066 138 1166 164
rect 910 85 943 119
rect 977 96 1010 119
rect 1340 96 1440 164
rect 1508 138 1608 164
rect 977 85 1440 96
rect 910 66 1440 85
<< polycont >>
rect 283 360 317 394
rect 439 360 473 394
rect 607 360 641 394
rect 767 360 801 394
rect 1099 360 1133 394
rect 1541 360 1575 394
rect 943 85 977 119
<< locali >>
rect 0 831 1728 865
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
rect 1217 797 1279 831
rect 1313 797 1375 831
rect 1409 797 1471 831
rect 1505 797 1567 831
rect 1601 797 1663 831
rect 1697 797 1728 831
rect 0 763 1728 797
rect 49 720 83 763
rect 361 720 395 763
rect 1021 720 1055 763
rect 1457 720 1491 763
rect 189 686 205 720
rect 239 686 255 720
rect 345 686 361 720
rect 395 686 411 720
rect 507 686 523 720
rect 557 686 855 720
rect 889 686 905 720
rect 1005 686 1021 720
rect 1055 686 1071 720
rect 1441 686 1457 720
rect 1491 686 1507 720
rect 1603 686 1619 720
rect 1653 686 1669 720
rect 49 646 83 686
rect 49 572 83 612
rect 205 646 239 686
rect 1619 646 1653 686
rect 239 612 1491 646
rect 205 596 239 612
rect 49 498 83 538
rect 523 538 1177 572
rect 1211 538 1227 572
rect 523 498 557 538
rect 49 448 83 464
rect 205 464 557 498
rect 671 464 687 498
rect 721 464 737 498
rect 1021 464 1295 498
rect 1329 464 1345 498
rect 205 424 239 464
rect 523 424 557 464
rect 127 390 239 424
rect 283 394 395 424
rect 49 276 83 292
rect 127 276 161 390
rect 317 390 395 394
rect 439 394 473 410
rect 83 242 161 276
rect 205 276 239 292
rect 283 276 317 360
rect 523 394 641 424
rect 523 390 607 394
rect 439 350 473 360
rect 361 316 473 350
rect 607 344 641 360
rect 283 242 395 276
rect 49 208 83 242
rect 49 158 83 174
rect 205 208 239 242
rect 239 174 317 208
rect 205 158 239 174
rect 283 51 317 174
rect 361 128 395 242
rect 439 208 473 316
rect 687 276 721 464
rect 1021 424 1055 464
rect 767 394 1055 424
rect 801 390 1055 394
rect 1099 394 1133 410
rect 767 344 801 360
rect 1099 350 1133 360
rect 943 316 1133 350
rect 943 276 977 316
rect 507 242 523 276
rect 557 242 721 276
rect 767 242 977 276
rect 1177 276 1211 292
rect 767 208 801 242
rect 1177 208 1211 242
rect 1295 276 1329 464
rect 1457 350 1491 612
rect 1619 572 1653 612
rect 1619 498 1653 538
rect 1541 394 1575 410
rect 1541 350 1575 360
rect 1457 316 1575 350
rect 1457 276 1491 316
rect 1619 276 1653 464
rect 1295 226 1329 242
rect 1373 242 1491 276
rect 1541 242 1619 276
rect 1653 242 1697 276
rect 439 174 801 208
rect 839 174 855 208
rect 889 174 1133 208
rect 361 119 993 128
rect 361 94 943 119
rect 927 85 943 94
rect 977 85 993 119
rect 1099 51 1133 174
rect 1177 128 1211 174
rect 1373 128 1407 242
rect 1619 208 1653 242
rect 1441 174 1457 208
rect 1491 174 1507 208
rect 1177 94 1407 128
rect 1457 51 1491 174
rect 1619 158 1653 174
rect 0 17 1728 51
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
rect 1217 -17 1279 17
rect 1313 -17 1375 17
rect 1409 -17 1471 17
rect 1505 -17 1567 17
rect 1601 -17 1663 17
rect 1697 -17 1728 17
rect 0 -51 1728 -17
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
rect 1279 797 1313 831
rect 1375 797 1409 831
rect 1471 797 1505 831
rect 1567 797 1601 831
rect 1663 797 1697 831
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
rect 1279 -17 1313 17
rect 1375 -17 1409 17
rect 1471 -17 1505 17
rect 1567 -17 1601 17
rect 1663 -17 1697 17
<< metal1 >>
rect 0 831 1728 865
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
rect 1217 797 1279 831
rect 1313 797 1375 831
rect 1409 797 1471 831
rect 1505 797 1567 831
rect 1601 797 1663 831
rect 1697 797 1728 831
rect 0 763 1728 797
rect 0 17 1728 51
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
rect 1217 -17 1279 17
rect 1313 -17 1375 17
rect 1409 -17 1471 17
rect 1505 -17 1567 17
rect 1601 -17 1663 17
rect 1697 -17 1728 17
rect 0 -51 1728 -17
<< labels >>
flabel nwell 20 754 40 774 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell 20 60 40 80 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel metal1 0 -51 1728 51 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel metal1 0 763 1728 865 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali 943 316 1133 350 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 283 390 395 424 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel locali 507 242 721 276 0 FreeSans 320 0 0 0 S
port 7 nsew signal output
flabel locali 1541 242 1697 276 0 FreeSans 320 0 0 0 CO
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1728 814
string LEFclass CORE
string LEFsite ivhalf_site
string LEFsymmetry X Y
string MASKHINTS_PSDM 0 0 1728 114 0 382 1728 814
string MASKHINTS_NSDM 0 114 1728 382
string MASKHINTS_HVNTM 0 127 1728 351
string MASKHINTS_HVI 0 0 1728 814
<< end >>
