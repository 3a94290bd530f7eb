magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect 0 382 2400 814
<< pwell >>
rect 0 0 2400 382
<< mvnmos >>
rect 94 164 194 314
rect 250 164 350 314
rect 406 164 506 314
rect 562 164 662 314
rect 718 164 818 314
rect 874 164 974 314
rect 1016 164 1116 314
rect 1158 164 1258 314
rect 1314 164 1414 314
rect 1470 164 1570 314
rect 1744 164 1844 314
rect 1900 164 2000 314
rect 2042 164 2142 314
rect 2198 164 2298 314
<< mvpmos >>
rect 94 448 194 748
rect 250 448 350 748
rect 406 448 506 748
rect 562 448 662 748
rect 718 448 818 748
rect 874 448 974 748
rect 1016 448 1116 748
rect 1158 448 1258 748
rect 1314 448 1414 748
rect 1470 448 1570 748
rect 1744 448 1844 748
rect 1900 448 2000 748
rect 2042 448 2142 748
rect 2198 448 2298 748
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
rect 350 208 406 314
rect 350 174 361 208
rect 395 174 406 208
rect 350 164 406 174
rect 506 276 562 314
rect 506 242 517 276
rect 551 242 562 276
rect 506 164 562 242
rect 662 208 718 314
rect 662 174 673 208
rect 707 174 718 208
rect 662 164 718 174
rect 818 276 874 314
rect 818 242 829 276
rect 863 242 874 276
rect 818 208 874 242
rect 818 174 829 208
rect 863 174 874 208
rect 818 164 874 174
rect 974 164 1016 314
rect 1116 164 1158 314
rect 1258 208 1314 314
rect 1258 174 1269 208
rect 1303 174 1314 208
rect 1258 164 1314 174
rect 1414 276 1470 314
rect 1414 242 1425 276
rect 1459 242 1470 276
rect 1414 208 1470 242
rect 1414 174 1425 208
rect 1459 174 1470 208
rect 1414 164 1470 174
rect 1570 276 1627 314
rect 1570 242 1581 276
rect 1615 242 1627 276
rect 1570 164 1627 242
rect 1687 208 1744 314
rect 1687 174 1699 208
rect 1733 174 1744 208
rect 1687 164 1744 174
rect 1844 276 1900 314
rect 1844 242 1855 276
rect 1889 242 1900 276
rect 1844 208 1900 242
rect 1844 174 1855 208
rect 1889 174 1900 208
rect 1844 164 1900 174
rect 2000 164 2042 314
rect 2142 276 2198 314
rect 2142 242 2153 276
rect 2187 242 2198 276
rect 2142 208 2198 242
rect 2142 174 2153 208
rect 2187 174 2198 208
rect 2142 164 2198 174
rect 2298 276 2355 314
rect 2298 242 2309 276
rect 2343 242 2355 276
rect 2298 208 2355 242
rect 2298 174 2309 208
rect 2343 174 2355 208
rect 2298 164 2355 174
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
rect 350 646 406 686
rect 350 612 361 646
rect 395 612 406 646
rect 350 448 406 612
rect 506 646 562 748
rect 506 612 517 646
rect 551 612 562 646
rect 506 572 562 612
rect 506 538 517 572
rect 551 538 562 572
rect 506 448 562 538
rect 662 720 718 748
rect 662 686 673 720
rect 707 686 718 720
rect 662 448 718 686
rect 818 720 874 748
rect 818 686 829 720
rect 863 686 874 720
rect 818 646 874 686
rect 818 612 829 646
rect 863 612 874 646
rect 818 448 874 612
rect 974 448 1016 748
rect 1116 448 1158 748
rect 1258 720 1314 748
rect 1258 686 1269 720
rect 1303 686 1314 720
rect 1258 448 1314 686
rect 1414 498 1470 748
rect 1414 464 1425 498
rect 1459 464 1470 498
rect 1414 448 1470 464
rect 1570 572 1627 748
rect 1570 538 1581 572
rect 1615 538 1627 572
rect 1570 448 1627 538
rect 1687 498 1744 748
rect 1687 464 1699 498
rect 1733 464 1744 498
rect 1687 448 1744 464
rect 1844 572 1900 748
rect 1844 538 1855 572
rect 1889 538 1900 572
rect 1844 498 1900 538
rect 1844 464 1855 498
rect 1889 464 1900 498
rect 1844 448 1900 464
rect 2000 448 2042 748
rect 2142 720 2198 748
rect 2142 686 2153 720
rect 2187 686 2198 720
rect 2142 448 2198 686
rect 2298 720 2355 748
rect 2298 686 2309 720
rect 2343 686 2355 720
rect 2298 646 2355 686
rect 2298 612 2309 646
rect 2343 612 2355 646
rect 2298 572 2355 612
rect 2298 538 2309 572
rect 2343 538 2355 572
rect 2298 498 2355 538
rect 2298 464 2309 498
rect 2343 464 2355 498
rect 2298 448 2355 464
<< mvndiffc >>
rect 49 242 83 276
rect 49 174 83 208
rect 205 174 239 208
rect 361 174 395 208
rect 517 242 551 276
rect 673 174 707 208
rect 829 242 863 276
rect 829 174 863 208
rect 1269 174 1303 208
rect 1425 242 1459 276
rect 1425 174 1459 208
rect 1581 242 1615 276
rect 1699 174 1733 208
rect 1855 242 1889 276
rect 1855 174 1889 208
rect 2153 242 2187 276
rect 2153 174 2187 208
rect 2309 242 2343 276
rect 2309 174 2343 208
<< mvpdiffc >>
rect 49 686 83 720
rect 49 612 83 646
rect 49 538 83 572
rect 49 464 83 498
rect 205 686 239 720
rect 205 612 239 646
rect 361 686 395 720
rect 361 612 395 646
rect 517 612 551 646
rect 517 538 551 572
rect 673 686 707 720
rect 829 686 863 720
rect 829 612 863 646
rect 1269 686 1303 720
rect 1425 464 1459 498
rect 1581 538 1615 572
rect 1699 464 1733 498
rect 1855 538 1889 572
rect 1855 464 1889 498
rect 2153 686 2187 720
rect 2309 686 2343 720
rect 2309 612 2343 646
rect 2309 538 2343 572
rect 2309 464 2343 498
<< poly >>
rect 94 748 194 774
rect 250 748 350 774
rect 406 748 506 774
rect 562 748 662 774
rect 718 748 818 774
rect 874 748 974 774
rect 1016 748 1116 774
rect 1158 748 1258 774
rect 1314 748 1414 774
rect 1470 748 1570 774
rect 1744 748 1844 774
rect 1900 748 2000 774
rect 2042 748 2142 774
rect 2198 748 2298 774
rect 94 402 194 448
rect 250 402 350 448
rect 94 394 350 402
rect 94 360 283 394
rect 317 360 350 394
rect 94 352 350 360
rect 94 314 194 352
rect 250 314 350 352
rect 406 394 506 448
rect 406 360 439 394
rect 473 360 506 394
rect 406 314 506 360
rect 562 394 662 448
rect 562 360 595 394
rect 629 360 662 394
rect 562 314 662 360
rect 718 402 818 448
rect 874 402 974 448
rect 718 394 974 402
rect 718 360 907 394
rect 941 360 974 394
rect 718 352 974 360
rect 718 314 818 352
rect 874 314 974 352
rect 1016 314 1116 448
rect 1158 402 1258 448
rect 1314 402 1414 448
rect 1158 394 1414 402
rect 1158 360 1191 394
rect 1225 360 1414 394
rect 1158 352 1414 360
rect 1158 314 1258 352
rect 1314 314 1414 352
rect 1470 314 1570 448
rect 1744 402 1844 448
rect 1900 402 2000 448
rect 1744 394 2000 402
rect 1744 360 1777 394
rect 1811 360 2000 394
rect 1744 352 2000 360
rect 1744 314 1844 352
rect 1900 314 2000 352
rect 2042 314 2142 448
rect 2198 394 2298 448
rect 2198 360 2231 394
rect 2265 360 2298 394
rect 2198 314 2298 360
rect 94 138 194 164
rect 250 138 350 164
rect 406 96 506 164
rect 562 138 662 164
rect 718 138 818 164
rect 874 138 974 164
rect 1016 96 1116 164
rect 1158 138 1258 164
rect 1314 138 1414 164
rect 1470 96 1570 164
rect 1744 138 1844 164
rect 1900 138 2000 164
rect 2042 96 2142 164
rect 2198 138 2298 164
rect 406 66 2142 96
<< polycont >>
rect 283 360 317 394
rect 439 360 473 394
rect 595 360 629 394
rect 907 360 941 394
rect 1191 360 1225 394
rect 1777 360 1811 394
rect 2231 360 2265 394
<< locali >>
rect 0 831 2400 865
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
rect 1793 797 1855 831
rect 1889 797 1951 831
rect 1985 797 2047 831
rect 2081 797 2143 831
rect 2177 797 2239 831
rect 2273 797 2335 831
rect 2369 797 2400 831
rect 0 763 2400 797
rect 205 720 239 763
rect 1269 720 1303 763
rect 2153 720 2187 763
rect 33 686 49 720
rect 83 686 99 720
rect 345 686 361 720
rect 395 686 673 720
rect 707 686 723 720
rect 813 686 829 720
rect 863 686 879 720
rect 1253 686 1269 720
rect 1303 686 1319 720
rect 2293 686 2309 720
rect 2343 686 2359 720
rect 49 646 83 686
rect 205 646 239 686
rect 361 646 395 686
rect 829 646 863 686
rect 2153 670 2187 686
rect 2309 646 2343 686
rect 189 612 205 646
rect 239 612 255 646
rect 345 612 361 646
rect 395 612 411 646
rect 501 612 517 646
rect 551 612 829 646
rect 863 612 2109 646
rect 49 572 83 612
rect 517 572 551 612
rect 595 572 629 612
rect 2075 572 2109 612
rect 2309 572 2343 612
rect 49 498 83 538
rect 49 276 83 464
rect 205 538 517 572
rect 551 538 629 572
rect 673 538 1581 572
rect 1615 538 1855 572
rect 1889 538 1905 572
rect 2075 538 2265 572
rect 205 276 239 538
rect 673 498 707 538
rect 1855 498 1889 538
rect 361 464 707 498
rect 751 464 1225 498
rect 1409 464 1425 498
rect 1459 464 1699 498
rect 1733 464 1749 498
rect 361 424 395 464
rect 751 424 785 464
rect 283 394 395 424
rect 317 390 395 394
rect 439 394 473 424
rect 283 316 317 360
rect 439 350 473 360
rect 361 316 473 350
rect 595 394 785 424
rect 629 390 785 394
rect 907 394 941 424
rect 595 316 629 360
rect 907 350 941 360
rect 1191 394 1225 464
rect 829 316 1012 350
rect 1191 316 1225 360
rect 1777 394 1811 424
rect 1777 350 1811 360
rect 1269 316 1811 350
rect 978 276 1012 316
rect 1269 276 1303 316
rect 1855 276 1889 464
rect 2231 394 2265 538
rect 2231 316 2265 360
rect 2309 498 2343 538
rect 205 242 517 276
rect 551 242 829 276
rect 863 242 879 276
rect 978 242 1303 276
rect 1409 242 1425 276
rect 1459 242 1475 276
rect 1565 242 1581 276
rect 1615 242 1855 276
rect 49 208 83 242
rect 829 208 863 242
rect 1425 208 1459 242
rect 1855 208 1889 242
rect 189 174 205 208
rect 239 174 255 208
rect 345 174 361 208
rect 395 174 673 208
rect 707 174 723 208
rect 1253 174 1269 208
rect 1303 174 1319 208
rect 1459 174 1699 208
rect 1733 174 1749 208
rect 49 128 83 174
rect 49 94 161 128
rect 205 51 239 174
rect 829 158 863 174
rect 1269 51 1303 174
rect 1425 158 1459 174
rect 1855 158 1889 174
rect 2153 276 2187 292
rect 2153 208 2187 242
rect 2153 51 2187 174
rect 2309 276 2343 464
rect 2309 208 2343 242
rect 2309 128 2343 174
rect 2231 94 2343 128
rect 0 17 2400 51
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
rect 1793 -17 1855 17
rect 1889 -17 1951 17
rect 1985 -17 2047 17
rect 2081 -17 2143 17
rect 2177 -17 2239 17
rect 2273 -17 2335 17
rect 2369 -17 2400 17
rect 0 -51 2400 -17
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
rect 1855 797 1889 831
rect 1951 797 1985 831
rect 2047 797 2081 831
rect 2143 797 2177 831
rect 2239 797 2273 831
rect 2335 797 2369 831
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
rect 1855 -17 1889 17
rect 1951 -17 1985 17
rect 2047 -17 2081 17
rect 2143 -17 2177 17
rect 2239 -17 2273 17
rect 2335 -17 2369 17
<< metal1 >>
rect 0 831 2400 865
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
rect 1793 797 1855 831
rect 1889 797 1951 831
rect 1985 797 2047 831
rect 2081 797 2143 831
rect 2177 797 2239 831
rect 2273 797 2335 831
rect 2369 797 2400 831
rect 0 763 2400 797
rect 0 17 2400 51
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
rect 1793 -17 1855 17
rect 1889 -17 1951 17
rect 1985 -17 2047 17
rect 2081 -17 2143 17
rect 2177 -17 2239 17
rect 2273 -17 2335 17
rect 2369 -17 2400 17
rect 0 -51 2400 -17
<< labels >>
flabel nwell 20 754 40 774 0 FreeSans 320 0 0 0 VPB
port 6 nsew power bidirectional
flabel pwell 20 60 40 80 0 FreeSans 320 0 0 0 VNB
port 5 nsew ground bidirectional
flabel metal1 0 -51 2400 51 0 FreeSans 320 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel metal1 0 763 2400 865 0 FreeSans 320 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali 361 316 473 350 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 1269 316 1811 350 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel locali 751 464 1225 498 0 FreeSans 320 0 0 0 CI
port 3 nsew signal input
flabel locali 2231 94 2343 128 0 FreeSans 320 0 0 0 S
port 8 nsew signal output
flabel locali 49 94 161 128 0 FreeSans 320 0 0 0 CO
port 9 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2400 814
string LEFclass CORE
string LEFsite ivhalf_site
string LEFsymmetry X Y
string MASKHINTS_PSDM 0 0 2400 114 0 382 2400 814
string MASKHINTS_NSDM 0 114 2400 382
string MASKHINTS_HVNTM 0 127 2400 351
string MASKHINTS_HVI 0 0 2400 814
<< end >>
