magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect 0 382 1824 814
<< pwell >>
rect 0 0 1824 382
<< mvnmos >>
rect 94 164 194 314
rect 250 164 350 314
rect 544 164 644 314
rect 700 164 800 314
rect 856 164 956 314
rect 1012 164 1112 314
rect 1286 164 1386 314
rect 1442 164 1542 314
rect 1610 164 1710 314
<< mvpmos >>
rect 94 448 194 748
rect 250 448 350 748
rect 544 448 644 748
rect 700 448 800 748
rect 856 448 956 748
rect 1012 448 1112 748
rect 1286 448 1386 748
rect 1442 448 1542 748
rect 1610 448 1710 748
<< mvndiff >>
rect 37 276 94 314
rect 37 242 49 276
rect 83 242 94 276
rect 37 208 94 242
rect 37 174 49 208
rect 83 174 94 208
rect 37 164 94 174
rect 194 208 250 314
rect 194 174 205 208
rect 239 174 250 208
rect 194 164 250 174
rect 350 276 407 314
rect 350 242 361 276
rect 395 242 407 276
rect 350 164 407 242
rect 487 208 544 314
rect 487 174 499 208
rect 533 174 544 208
rect 487 164 544 174
rect 644 164 700 314
rect 800 276 856 314
rect 800 242 811 276
rect 845 242 856 276
rect 800 164 856 242
rect 956 164 1012 314
rect 1112 208 1169 314
rect 1112 174 1123 208
rect 1157 174 1169 208
rect 1112 164 1169 174
rect 1229 276 1286 314
rect 1229 242 1241 276
rect 1275 242 1286 276
rect 1229 208 1286 242
rect 1229 174 1241 208
rect 1275 174 1286 208
rect 1229 164 1286 174
rect 1386 208 1442 314
rect 1386 174 1397 208
rect 1431 174 1442 208
rect 1386 164 1442 174
rect 1542 276 1610 314
rect 1542 242 1559 276
rect 1593 242 1610 276
rect 1542 208 1610 242
rect 1542 174 1559 208
rect 1593 174 1610 208
rect 1542 164 1610 174
rect 1710 208 1767 314
rect 1710 174 1721 208
rect 1755 174 1767 208
rect 1710 164 1767 174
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
rect 350 720 407 748
rect 350 686 361 720
rect 395 686 407 720
rect 350 646 407 686
rect 350 612 361 646
rect 395 612 407 646
rect 350 572 407 612
rect 350 538 361 572
rect 395 538 407 572
rect 350 498 407 538
rect 350 464 361 498
rect 395 464 407 498
rect 350 448 407 464
rect 487 720 544 748
rect 487 686 499 720
rect 533 686 544 720
rect 487 646 544 686
rect 487 612 499 646
rect 533 612 544 646
rect 487 572 544 612
rect 487 538 499 572
rect 533 538 544 572
rect 487 448 544 538
rect 644 720 700 748
rect 644 686 655 720
rect 689 686 700 720
rect 644 448 700 686
rect 800 720 856 748
rect 800 686 811 720
rect 845 686 856 720
rect 800 646 856 686
rect 800 612 811 646
rect 845 612 856 646
rect 800 448 856 612
rect 956 498 1012 748
rect 956 464 967 498
rect 1001 464 1012 498
rect 956 448 1012 464
rect 1112 720 1169 748
rect 1112 686 1123 720
rect 1157 686 1169 720
rect 1112 448 1169 686
rect 1229 498 1286 748
rect 1229 464 1241 498
rect 1275 464 1286 498
rect 1229 448 1286 464
rect 1386 720 1442 748
rect 1386 686 1397 720
rect 1431 686 1442 720
rect 1386 448 1442 686
rect 1542 448 1610 748
rect 1710 720 1767 748
rect 1710 686 1721 720
rect 1755 686 1767 720
rect 1710 646 1767 686
rect 1710 612 1721 646
rect 1755 612 1767 646
rect 1710 572 1767 612
rect 1710 538 1721 572
rect 1755 538 1767 572
rect 1710 498 1767 538
rect 1710 464 1721 498
rect 1755 464 1767 498
rect 1710 448 1767 464
<< mvndiffc >>
rect 49 242 83 276
rect 49 174 83 208
rect 205 174 239 208
rect 361 242 395 276
rect 499 174 533 208
rect 811 242 845 276
rect 1123 174 1157 208
rect 1241 242 1275 276
rect 1241 174 1275 208
rect 1397 174 1431 208
rect 1559 242 1593 276
rect 1559 174 1593 208
rect 1721 174 1755 208
<< mvpdiffc >>
rect 49 686 83 720
rect 49 612 83 646
rect 49 538 83 572
rect 49 464 83 498
rect 205 686 239 720
rect 205 612 239 646
rect 361 686 395 720
rect 361 612 395 646
rect 361 538 395 572
rect 361 464 395 498
rect 499 686 533 720
rect 499 612 533 646
rect 499 538 533 572
rect 655 686 689 720
rect 811 686 845 720
rect 811 612 845 646
rect 967 464 1001 498
rect 1123 686 1157 720
rect 1241 464 1275 498
rect 1397 686 1431 720
rect 1721 686 1755 720
rect 1721 612 1755 646
rect 1721 538 1755 572
rect 1721 464 1755 498
<< poly >>
rect 94 748 194 774
rect 250 748 350 774
rect 544 748 644 774
rect 700 748 800 774
rect 856 748 956 774
rect 1012 748 1112 774
rect 1286 748 1386 774
rect 1442 748 1542 774
rect 1610 748 1710 774
rect 94 394 194 448
rect 94 360 127 394
rect 161 360 194 394
rect 94 314 194 360
rect 250 394 350 448
rect 250 360 283 394
rect 317 360 350 394
rect 250 314 350 360
rect 544 394 644 448
rect 544 360 577 394
rect 611 360 644 394
rect 544 314 644 360
rect 700 314 800 448
rect 856 314 956 448
rect 1012 394 1112 448
rect 1012 360 1045 394
rect 1079 360 1112 394
rect 1012 314 1112 360
rect 1286 394 1386 448
rect 1286 360 1319 394
rect 1353 360 1386 394
rect 1286 314 1386 360
rect 1442 314 1542 448
rect 1610 394 1710 448
rect 1610 360 1643 394
rect 1677 360 1710 394
rect 1610 314 1710 360
rect 94 96 194 164
rect 250 138 350 164
rect 544 138 644 164
rect 700 96 800 164
rect 94 66 800 96
rect 856 119 956 164
rect 1012 138 1112 164
rect 1286 138 1386 164
rect 856 85 889 119
rect 923 96 956 119
rect 1442 96 1542 164
rect 1610 138 1710 164
rect 923 85 1542 96
rect 856 66 1542 85
<< polycont >>
rect 127 360 161 394
rect 283 360 317 394
rect 577 360 611 394
rect 1045 360 1079 394
rect 1319 360 1353 394
rect 1643 360 1677 394
rect 889 85 923 119
<< locali >>
rect 0 831 1824 865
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
rect 1697 797 1759 831
rect 1793 797 1824 831
rect 0 763 1824 797
rect 205 720 239 763
rect 655 720 689 763
rect 1397 720 1431 763
rect 33 686 49 720
rect 83 686 99 720
rect 345 686 361 720
rect 395 686 411 720
rect 483 686 499 720
rect 533 686 549 720
rect 639 686 655 720
rect 689 686 705 720
rect 795 686 811 720
rect 845 686 1123 720
rect 1157 686 1173 720
rect 1381 686 1397 720
rect 1431 686 1447 720
rect 1705 686 1721 720
rect 1755 686 1771 720
rect 49 646 83 686
rect 49 572 83 612
rect 205 646 239 686
rect 205 596 239 612
rect 361 646 395 686
rect 49 498 83 538
rect 361 572 395 612
rect 361 498 395 538
rect 499 646 533 686
rect 811 646 845 686
rect 1721 646 1755 686
rect 533 612 811 646
rect 499 572 533 612
rect 811 596 845 612
rect 889 612 1079 646
rect 499 522 533 538
rect 889 498 923 612
rect 1045 572 1079 612
rect 1721 572 1755 612
rect 1045 538 1593 572
rect 49 276 83 464
rect 205 464 361 498
rect 127 394 161 424
rect 127 316 161 360
rect 205 276 239 464
rect 361 424 395 464
rect 811 464 923 498
rect 967 498 1001 514
rect 1001 464 1157 498
rect 1225 464 1241 498
rect 1275 464 1431 498
rect 811 424 845 464
rect 967 448 1001 464
rect 283 394 317 410
rect 361 394 845 424
rect 1123 424 1157 464
rect 361 390 577 394
rect 283 350 317 360
rect 611 390 845 394
rect 1045 394 1079 410
rect 283 316 533 350
rect 577 344 611 360
rect 1045 350 1079 360
rect 499 276 533 316
rect 655 316 1079 350
rect 1123 394 1353 424
rect 1123 390 1319 394
rect 655 276 689 316
rect 1123 276 1157 390
rect 1319 344 1353 360
rect 205 242 361 276
rect 395 242 411 276
rect 499 242 689 276
rect 795 242 811 276
rect 845 242 1157 276
rect 1241 276 1275 292
rect 1397 276 1431 464
rect 1559 424 1593 538
rect 1721 498 1755 538
rect 1559 394 1677 424
rect 1559 390 1643 394
rect 1643 344 1677 360
rect 1275 242 1431 276
rect 1559 276 1593 292
rect 1721 276 1755 464
rect 1593 242 1755 276
rect 49 208 83 242
rect 1241 208 1275 242
rect 1559 208 1593 242
rect 189 174 205 208
rect 239 174 499 208
rect 533 174 1123 208
rect 1157 174 1173 208
rect 1381 174 1397 208
rect 1431 174 1509 208
rect 49 128 83 174
rect 49 119 939 128
rect 49 94 889 119
rect 873 85 889 94
rect 923 85 939 119
rect 1123 51 1157 174
rect 1241 158 1275 174
rect 1475 51 1509 174
rect 1705 174 1721 208
rect 1755 174 1771 208
rect 1559 158 1593 174
rect 1721 51 1755 174
rect 0 17 1824 51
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
rect 1697 -17 1759 17
rect 1793 -17 1824 17
rect 0 -51 1824 -17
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
rect 1759 797 1793 831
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
rect 1759 -17 1793 17
<< metal1 >>
rect 0 831 1824 865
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
rect 1697 797 1759 831
rect 1793 797 1824 831
rect 0 763 1824 797
rect 0 17 1824 51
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
rect 1697 -17 1759 17
rect 1793 -17 1824 17
rect 0 -51 1824 -17
<< labels >>
flabel nwell 20 754 40 774 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell 20 60 40 80 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel metal1 0 -51 1824 51 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel metal1 0 763 1824 865 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali 127 316 161 424 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 655 316 1079 350 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel locali 1225 464 1431 498 0 FreeSans 320 0 0 0 S
port 7 nsew signal output
flabel locali 1559 242 1755 276 0 FreeSans 320 0 0 0 CO
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1824 814
string LEFclass CORE
string LEFsite ivhalf_site
string LEFsymmetry X Y
string MASKHINTS_PSDM 0 0 1824 114 0 382 1824 814
string MASKHINTS_NSDM 0 114 1824 382
string MASKHINTS_HVNTM 0 127 1824 351
string MASKHINTS_HVI 0 0 1824 814
<< end >>
