magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect 0 382 1632 814
<< pwell >>
rect 0 0 1632 382
<< mvnmos >>
rect 102 164 202 314
rect 258 164 358 314
rect 414 164 514 314
rect 688 164 788 314
rect 844 164 944 314
rect 1118 164 1218 314
rect 1274 164 1374 314
rect 1430 164 1530 314
<< mvpmos >>
rect 102 448 202 748
rect 258 448 358 748
rect 414 448 514 748
rect 688 448 788 748
rect 844 448 944 748
rect 1118 448 1218 748
rect 1274 448 1374 748
rect 1430 448 1530 748
<< mvndiff >>
rect 45 276 102 314
rect 45 242 57 276
rect 91 242 102 276
rect 45 208 102 242
rect 45 174 57 208
rect 91 174 102 208
rect 45 164 102 174
rect 202 276 258 314
rect 202 242 213 276
rect 247 242 258 276
rect 202 208 258 242
rect 202 174 213 208
rect 247 174 258 208
rect 202 164 258 174
rect 358 164 414 314
rect 514 276 571 314
rect 514 242 525 276
rect 559 242 571 276
rect 514 164 571 242
rect 631 208 688 314
rect 631 174 643 208
rect 677 174 688 208
rect 631 164 688 174
rect 788 164 844 314
rect 944 276 1001 314
rect 944 242 955 276
rect 989 242 1001 276
rect 944 208 1001 242
rect 944 174 955 208
rect 989 174 1001 208
rect 944 164 1001 174
rect 1061 276 1118 314
rect 1061 242 1073 276
rect 1107 242 1118 276
rect 1061 164 1118 242
rect 1218 276 1274 314
rect 1218 242 1229 276
rect 1263 242 1274 276
rect 1218 208 1274 242
rect 1218 174 1229 208
rect 1263 174 1274 208
rect 1218 164 1274 174
rect 1374 276 1430 314
rect 1374 242 1385 276
rect 1419 242 1430 276
rect 1374 208 1430 242
rect 1374 174 1385 208
rect 1419 174 1430 208
rect 1374 164 1430 174
rect 1530 208 1587 314
rect 1530 174 1541 208
rect 1575 174 1587 208
rect 1530 164 1587 174
<< mvpdiff >>
rect 45 720 102 748
rect 45 686 57 720
rect 91 686 102 720
rect 45 646 102 686
rect 45 612 57 646
rect 91 612 102 646
rect 45 572 102 612
rect 45 538 57 572
rect 91 538 102 572
rect 45 498 102 538
rect 45 464 57 498
rect 91 464 102 498
rect 45 448 102 464
rect 202 720 258 748
rect 202 686 213 720
rect 247 686 258 720
rect 202 646 258 686
rect 202 612 213 646
rect 247 612 258 646
rect 202 572 258 612
rect 202 538 213 572
rect 247 538 258 572
rect 202 498 258 538
rect 202 464 213 498
rect 247 464 258 498
rect 202 448 258 464
rect 358 720 414 748
rect 358 686 369 720
rect 403 686 414 720
rect 358 646 414 686
rect 358 612 369 646
rect 403 612 414 646
rect 358 572 414 612
rect 358 538 369 572
rect 403 538 414 572
rect 358 498 414 538
rect 358 464 369 498
rect 403 464 414 498
rect 358 448 414 464
rect 514 720 571 748
rect 514 686 525 720
rect 559 686 571 720
rect 514 646 571 686
rect 514 612 525 646
rect 559 612 571 646
rect 514 572 571 612
rect 514 538 525 572
rect 559 538 571 572
rect 514 448 571 538
rect 631 720 688 748
rect 631 686 643 720
rect 677 686 688 720
rect 631 646 688 686
rect 631 612 643 646
rect 677 612 688 646
rect 631 572 688 612
rect 631 538 643 572
rect 677 538 688 572
rect 631 498 688 538
rect 631 464 643 498
rect 677 464 688 498
rect 631 448 688 464
rect 788 498 844 748
rect 788 464 799 498
rect 833 464 844 498
rect 788 448 844 464
rect 944 720 1001 748
rect 944 686 955 720
rect 989 686 1001 720
rect 944 646 1001 686
rect 944 612 955 646
rect 989 612 1001 646
rect 944 572 1001 612
rect 944 538 955 572
rect 989 538 1001 572
rect 944 498 1001 538
rect 944 464 955 498
rect 989 464 1001 498
rect 944 448 1001 464
rect 1061 720 1118 748
rect 1061 686 1073 720
rect 1107 686 1118 720
rect 1061 646 1118 686
rect 1061 612 1073 646
rect 1107 612 1118 646
rect 1061 572 1118 612
rect 1061 538 1073 572
rect 1107 538 1118 572
rect 1061 498 1118 538
rect 1061 464 1073 498
rect 1107 464 1118 498
rect 1061 448 1118 464
rect 1218 720 1274 748
rect 1218 686 1229 720
rect 1263 686 1274 720
rect 1218 646 1274 686
rect 1218 612 1229 646
rect 1263 612 1274 646
rect 1218 572 1274 612
rect 1218 538 1229 572
rect 1263 538 1274 572
rect 1218 448 1274 538
rect 1374 448 1430 748
rect 1530 720 1587 748
rect 1530 686 1541 720
rect 1575 686 1587 720
rect 1530 646 1587 686
rect 1530 612 1541 646
rect 1575 612 1587 646
rect 1530 572 1587 612
rect 1530 538 1541 572
rect 1575 538 1587 572
rect 1530 498 1587 538
rect 1530 464 1541 498
rect 1575 464 1587 498
rect 1530 448 1587 464
<< mvndiffc >>
rect 57 242 91 276
rect 57 174 91 208
rect 213 242 247 276
rect 213 174 247 208
rect 525 242 559 276
rect 643 174 677 208
rect 955 242 989 276
rect 955 174 989 208
rect 1073 242 1107 276
rect 1229 242 1263 276
rect 1229 174 1263 208
rect 1385 242 1419 276
rect 1385 174 1419 208
rect 1541 174 1575 208
<< mvpdiffc >>
rect 57 686 91 720
rect 57 612 91 646
rect 57 538 91 572
rect 57 464 91 498
rect 213 686 247 720
rect 213 612 247 646
rect 213 538 247 572
rect 213 464 247 498
rect 369 686 403 720
rect 369 612 403 646
rect 369 538 403 572
rect 369 464 403 498
rect 525 686 559 720
rect 525 612 559 646
rect 525 538 559 572
rect 643 686 677 720
rect 643 612 677 646
rect 643 538 677 572
rect 643 464 677 498
rect 799 464 833 498
rect 955 686 989 720
rect 955 612 989 646
rect 955 538 989 572
rect 955 464 989 498
rect 1073 686 1107 720
rect 1073 612 1107 646
rect 1073 538 1107 572
rect 1073 464 1107 498
rect 1229 686 1263 720
rect 1229 612 1263 646
rect 1229 538 1263 572
rect 1541 686 1575 720
rect 1541 612 1575 646
rect 1541 538 1575 572
rect 1541 464 1575 498
<< poly >>
rect 102 748 202 774
rect 258 748 358 774
rect 414 748 514 774
rect 688 748 788 774
rect 844 748 944 774
rect 1118 748 1218 774
rect 1274 748 1374 774
rect 1430 748 1530 774
rect 102 402 202 448
rect 258 402 358 448
rect 102 352 358 402
rect 102 314 202 352
rect 258 314 358 352
rect 414 314 514 448
rect 688 394 788 448
rect 688 360 721 394
rect 755 360 788 394
rect 688 314 788 360
rect 844 394 944 448
rect 844 360 877 394
rect 911 360 944 394
rect 844 314 944 360
rect 1118 394 1218 448
rect 1118 360 1151 394
rect 1185 360 1218 394
rect 1118 314 1218 360
rect 1274 314 1374 448
rect 1430 394 1530 448
rect 1430 360 1463 394
rect 1497 360 1530 394
rect 1430 314 1530 360
rect 102 138 202 164
rect 258 119 358 164
rect 258 85 291 119
rect 325 85 358 119
rect 258 69 358 85
rect 414 119 514 164
rect 414 85 447 119
rect 481 85 514 119
rect 414 69 514 85
rect 688 96 788 164
rect 844 138 944 164
rect 1118 138 1218 164
rect 1274 96 1374 164
rect 1430 138 1530 164
rect 688 66 1374 96
<< polycont >>
rect 721 360 755 394
rect 877 360 911 394
rect 1151 360 1185 394
rect 1463 360 1497 394
rect 291 85 325 119
rect 447 85 481 119
<< locali >>
rect 0 831 1632 865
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
rect 1601 797 1632 831
rect 0 763 1632 797
rect 213 720 247 763
rect 525 720 559 763
rect 1229 720 1263 763
rect 41 686 57 720
rect 91 686 107 720
rect 353 686 369 720
rect 403 686 419 720
rect 627 686 643 720
rect 677 686 693 720
rect 939 686 955 720
rect 989 686 1005 720
rect 1057 686 1073 720
rect 1107 686 1123 720
rect 1525 686 1541 720
rect 1575 686 1591 720
rect 57 646 91 686
rect 57 572 91 612
rect 57 498 91 538
rect 57 394 91 464
rect 213 646 247 686
rect 213 572 247 612
rect 213 498 247 538
rect 213 448 247 464
rect 369 646 403 686
rect 369 572 403 612
rect 525 646 559 686
rect 525 572 559 612
rect 643 646 677 686
rect 643 572 677 612
rect 955 646 989 686
rect 955 572 989 612
rect 509 538 525 572
rect 559 538 575 572
rect 677 538 955 572
rect 369 498 403 538
rect 643 498 677 538
rect 955 498 989 538
rect 403 464 643 498
rect 783 464 799 498
rect 833 464 849 498
rect 369 448 403 464
rect 643 448 677 464
rect 721 394 755 410
rect 57 360 721 394
rect 57 276 91 360
rect 721 344 755 360
rect 57 208 91 242
rect 213 276 247 292
rect 799 276 833 464
rect 955 448 989 464
rect 1073 646 1107 686
rect 1073 572 1107 612
rect 1229 646 1263 686
rect 1229 572 1263 612
rect 1541 646 1575 686
rect 1541 572 1575 612
rect 1213 538 1229 572
rect 1263 538 1279 572
rect 1073 498 1107 538
rect 1541 498 1575 538
rect 1107 464 1497 498
rect 877 394 911 410
rect 1073 394 1107 464
rect 911 360 1107 394
rect 877 344 911 360
rect 955 276 989 292
rect 509 242 525 276
rect 559 242 955 276
rect 213 208 247 242
rect 955 208 989 242
rect 1073 276 1107 360
rect 1073 226 1107 242
rect 1151 394 1185 410
rect 57 158 91 174
rect 135 174 213 208
rect 247 174 643 208
rect 677 174 693 208
rect 939 174 955 208
rect 989 174 1005 208
rect 135 51 169 174
rect 1151 128 1185 360
rect 1463 394 1497 464
rect 1463 344 1497 360
rect 213 119 353 128
rect 213 85 291 119
rect 325 85 353 119
rect 431 119 1185 128
rect 431 85 447 119
rect 481 85 1185 119
rect 1229 276 1263 292
rect 1385 276 1419 292
rect 1541 276 1575 464
rect 1375 242 1385 276
rect 1419 242 1575 276
rect 1229 208 1263 242
rect 1229 51 1263 174
rect 1385 208 1419 242
rect 1525 174 1541 208
rect 1575 174 1591 208
rect 1385 158 1419 174
rect 1541 51 1575 174
rect 0 17 1632 51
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
rect 1601 -17 1632 17
rect 0 -51 1632 -17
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
<< metal1 >>
rect 0 831 1632 865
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
rect 1601 797 1632 831
rect 0 763 1632 797
rect 0 17 1632 51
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
rect 1601 -17 1632 17
rect 0 -51 1632 -17
<< labels >>
flabel nwell 20 754 40 774 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell 20 60 40 80 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel metal1 0 -51 1632 51 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel metal1 0 763 1632 865 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali 213 85 353 128 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 431 85 1185 128 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel locali 525 242 989 276 0 FreeSans 320 0 0 0 S
port 7 nsew signal output
flabel locali 1375 242 1575 276 0 FreeSans 320 0 0 0 CO
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1632 814
string LEFclass CORE
string LEFsite ivhalf_site
string LEFsymmetry X Y
string MASKHINTS_PSDM 0 0 1632 114 0 382 1632 814
string MASKHINTS_NSDM 0 114 1632 382
string MASKHINTS_HVNTM 0 127 1632 351
string MASKHINTS_HVI 0 0 1632 814
<< end >>
