magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect 0 382 2208 814
<< pwell >>
rect 0 0 2208 382
<< mvnmos >>
rect 94 164 194 314
rect 266 164 366 314
rect 422 164 522 314
rect 590 164 690 248
rect 746 164 846 248
rect 911 164 1011 314
rect 1185 164 1285 314
rect 1350 164 1450 314
rect 1506 164 1606 314
rect 1674 164 1774 248
rect 1830 164 1930 248
rect 1998 164 2098 314
<< mvpmos >>
rect 94 448 194 748
rect 266 664 366 748
rect 422 664 522 748
rect 590 448 690 748
rect 746 448 846 748
rect 911 448 1011 748
rect 1185 448 1285 748
rect 1350 664 1450 748
rect 1506 664 1606 748
rect 1674 448 1774 748
rect 1830 448 1930 748
rect 1998 448 2098 748
<< mvndiff >>
rect 37 276 94 314
rect 37 242 49 276
rect 83 242 94 276
rect 37 208 94 242
rect 37 174 49 208
rect 83 174 94 208
rect 37 164 94 174
rect 194 276 266 314
rect 194 242 213 276
rect 247 242 266 276
rect 194 208 266 242
rect 194 174 213 208
rect 247 174 266 208
rect 194 164 266 174
rect 366 276 422 314
rect 366 242 377 276
rect 411 242 422 276
rect 366 208 422 242
rect 366 174 377 208
rect 411 174 422 208
rect 366 164 422 174
rect 522 248 575 314
rect 861 248 911 314
rect 522 208 590 248
rect 522 174 545 208
rect 579 174 590 208
rect 522 164 590 174
rect 690 164 746 248
rect 846 208 911 248
rect 846 174 864 208
rect 898 174 911 208
rect 846 164 911 174
rect 1011 276 1068 314
rect 1011 242 1022 276
rect 1056 242 1068 276
rect 1011 208 1068 242
rect 1011 174 1022 208
rect 1056 174 1068 208
rect 1011 164 1068 174
rect 1128 276 1185 314
rect 1128 242 1140 276
rect 1174 242 1185 276
rect 1128 208 1185 242
rect 1128 174 1140 208
rect 1174 174 1185 208
rect 1128 164 1185 174
rect 1285 276 1350 314
rect 1285 242 1296 276
rect 1330 242 1350 276
rect 1285 208 1350 242
rect 1285 174 1296 208
rect 1330 174 1350 208
rect 1285 164 1350 174
rect 1450 276 1506 314
rect 1450 242 1461 276
rect 1495 242 1506 276
rect 1450 208 1506 242
rect 1450 174 1461 208
rect 1495 174 1506 208
rect 1450 164 1506 174
rect 1606 248 1659 314
rect 1945 248 1998 314
rect 1606 208 1674 248
rect 1606 174 1629 208
rect 1663 174 1674 208
rect 1606 164 1674 174
rect 1774 164 1830 248
rect 1930 208 1998 248
rect 1930 174 1947 208
rect 1981 174 1998 208
rect 1930 164 1998 174
rect 2098 276 2155 314
rect 2098 242 2109 276
rect 2143 242 2155 276
rect 2098 208 2155 242
rect 2098 174 2109 208
rect 2143 174 2155 208
rect 2098 164 2155 174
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
rect 194 720 266 748
rect 194 686 213 720
rect 247 686 266 720
rect 194 664 266 686
rect 366 664 422 748
rect 522 664 590 748
rect 194 448 251 664
rect 537 498 590 664
rect 537 464 545 498
rect 579 464 590 498
rect 537 448 590 464
rect 690 720 746 748
rect 690 686 701 720
rect 735 686 746 720
rect 690 646 746 686
rect 690 612 701 646
rect 735 612 746 646
rect 690 572 746 612
rect 690 538 701 572
rect 735 538 746 572
rect 690 448 746 538
rect 846 720 911 748
rect 846 686 864 720
rect 898 686 911 720
rect 846 646 911 686
rect 846 612 864 646
rect 898 612 911 646
rect 846 572 911 612
rect 846 538 864 572
rect 898 538 911 572
rect 846 448 911 538
rect 1011 720 1068 748
rect 1011 686 1022 720
rect 1056 686 1068 720
rect 1011 646 1068 686
rect 1011 612 1022 646
rect 1056 612 1068 646
rect 1011 572 1068 612
rect 1011 538 1022 572
rect 1056 538 1068 572
rect 1011 498 1068 538
rect 1011 464 1022 498
rect 1056 464 1068 498
rect 1011 448 1068 464
rect 1128 720 1185 748
rect 1128 686 1140 720
rect 1174 686 1185 720
rect 1128 646 1185 686
rect 1128 612 1140 646
rect 1174 612 1185 646
rect 1128 572 1185 612
rect 1128 538 1140 572
rect 1174 538 1185 572
rect 1128 498 1185 538
rect 1128 464 1140 498
rect 1174 464 1185 498
rect 1128 448 1185 464
rect 1285 720 1350 748
rect 1285 686 1296 720
rect 1330 686 1350 720
rect 1285 664 1350 686
rect 1450 664 1506 748
rect 1606 720 1674 748
rect 1606 686 1629 720
rect 1663 686 1674 720
rect 1606 664 1674 686
rect 1285 448 1335 664
rect 1621 646 1674 664
rect 1621 612 1629 646
rect 1663 612 1674 646
rect 1621 572 1674 612
rect 1621 538 1629 572
rect 1663 538 1674 572
rect 1621 498 1674 538
rect 1621 464 1629 498
rect 1663 464 1674 498
rect 1621 448 1674 464
rect 1774 720 1830 748
rect 1774 686 1785 720
rect 1819 686 1830 720
rect 1774 646 1830 686
rect 1774 612 1785 646
rect 1819 612 1830 646
rect 1774 572 1830 612
rect 1774 538 1785 572
rect 1819 538 1830 572
rect 1774 498 1830 538
rect 1774 464 1785 498
rect 1819 464 1830 498
rect 1774 448 1830 464
rect 1930 720 1998 748
rect 1930 686 1947 720
rect 1981 686 1998 720
rect 1930 646 1998 686
rect 1930 612 1947 646
rect 1981 612 1998 646
rect 1930 572 1998 612
rect 1930 538 1947 572
rect 1981 538 1998 572
rect 1930 448 1998 538
rect 2098 720 2155 748
rect 2098 686 2109 720
rect 2143 686 2155 720
rect 2098 646 2155 686
rect 2098 612 2109 646
rect 2143 612 2155 646
rect 2098 572 2155 612
rect 2098 538 2109 572
rect 2143 538 2155 572
rect 2098 498 2155 538
rect 2098 464 2109 498
rect 2143 464 2155 498
rect 2098 448 2155 464
<< mvndiffc >>
rect 49 242 83 276
rect 49 174 83 208
rect 213 242 247 276
rect 213 174 247 208
rect 377 242 411 276
rect 377 174 411 208
rect 545 174 579 208
rect 864 174 898 208
rect 1022 242 1056 276
rect 1022 174 1056 208
rect 1140 242 1174 276
rect 1140 174 1174 208
rect 1296 242 1330 276
rect 1296 174 1330 208
rect 1461 242 1495 276
rect 1461 174 1495 208
rect 1629 174 1663 208
rect 1947 174 1981 208
rect 2109 242 2143 276
rect 2109 174 2143 208
<< mvpdiffc >>
rect 49 686 83 720
rect 49 612 83 646
rect 49 538 83 572
rect 49 464 83 498
rect 213 686 247 720
rect 545 464 579 498
rect 701 686 735 720
rect 701 612 735 646
rect 701 538 735 572
rect 864 686 898 720
rect 864 612 898 646
rect 864 538 898 572
rect 1022 686 1056 720
rect 1022 612 1056 646
rect 1022 538 1056 572
rect 1022 464 1056 498
rect 1140 686 1174 720
rect 1140 612 1174 646
rect 1140 538 1174 572
rect 1140 464 1174 498
rect 1296 686 1330 720
rect 1629 686 1663 720
rect 1629 612 1663 646
rect 1629 538 1663 572
rect 1629 464 1663 498
rect 1785 686 1819 720
rect 1785 612 1819 646
rect 1785 538 1819 572
rect 1785 464 1819 498
rect 1947 686 1981 720
rect 1947 612 1981 646
rect 1947 538 1981 572
rect 2109 686 2143 720
rect 2109 612 2143 646
rect 2109 538 2143 572
rect 2109 464 2143 498
<< poly >>
rect 94 748 194 774
rect 266 748 366 774
rect 422 748 522 774
rect 590 748 690 774
rect 746 748 846 774
rect 911 748 1011 774
rect 1185 748 1285 774
rect 1350 748 1450 774
rect 1506 748 1606 774
rect 1674 748 1774 774
rect 1830 748 1930 774
rect 1998 748 2098 774
rect 266 572 366 664
rect 266 538 299 572
rect 333 538 366 572
rect 266 522 366 538
rect 422 498 522 664
rect 422 464 455 498
rect 489 464 522 498
rect 94 314 194 448
rect 266 314 366 340
rect 422 314 522 464
rect 1350 572 1450 664
rect 1350 538 1383 572
rect 1417 538 1450 572
rect 1350 522 1450 538
rect 1506 572 1606 664
rect 1506 538 1539 572
rect 1573 538 1606 572
rect 590 394 690 448
rect 590 360 623 394
rect 657 360 690 394
rect 590 248 690 360
rect 746 394 846 448
rect 746 360 779 394
rect 813 360 846 394
rect 746 350 846 360
rect 911 394 1011 448
rect 911 360 944 394
rect 978 360 1011 394
rect 911 314 1011 360
rect 1185 394 1285 448
rect 1185 360 1218 394
rect 1252 360 1285 394
rect 1185 314 1285 360
rect 1350 394 1450 410
rect 1350 360 1383 394
rect 1417 360 1450 394
rect 1350 314 1450 360
rect 1506 314 1606 538
rect 1674 394 1774 448
rect 1674 360 1707 394
rect 1741 360 1774 394
rect 746 248 846 274
rect 1674 248 1774 360
rect 1830 394 1930 448
rect 1830 360 1863 394
rect 1897 360 1930 394
rect 1830 350 1930 360
rect 1998 394 2098 448
rect 1998 360 2031 394
rect 2065 360 2098 394
rect 1998 314 2098 360
rect 1830 248 1930 274
rect 94 119 194 164
rect 94 85 127 119
rect 161 85 194 119
rect 94 69 194 85
rect 266 119 366 164
rect 422 138 522 164
rect 590 138 690 164
rect 266 85 299 119
rect 333 85 366 119
rect 266 69 366 85
rect 746 119 846 164
rect 911 138 1011 164
rect 1185 138 1285 164
rect 1350 138 1450 164
rect 1506 138 1606 164
rect 1674 138 1774 164
rect 746 85 779 119
rect 813 85 846 119
rect 746 69 846 85
rect 1830 119 1930 164
rect 1998 138 2098 164
rect 1830 85 1863 119
rect 1897 85 1930 119
rect 1830 69 1930 85
<< polycont >>
rect 299 538 333 572
rect 455 464 489 498
rect 1383 538 1417 572
rect 1539 538 1573 572
rect 623 360 657 394
rect 779 360 813 394
rect 944 360 978 394
rect 1218 360 1252 394
rect 1383 360 1417 394
rect 1707 360 1741 394
rect 1863 360 1897 394
rect 2031 360 2065 394
rect 127 85 161 119
rect 299 85 333 119
rect 779 85 813 119
rect 1863 85 1897 119
<< locali >>
rect 0 831 2208 865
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
rect 2177 797 2208 831
rect 0 763 2208 797
rect 213 720 247 763
rect 864 720 898 763
rect 1296 720 1330 763
rect 1947 720 1981 763
rect 33 686 49 720
rect 83 686 99 720
rect 197 686 213 720
rect 247 686 263 720
rect 685 686 701 720
rect 735 686 751 720
rect 1006 686 1022 720
rect 1056 686 1072 720
rect 1124 686 1140 720
rect 1174 686 1190 720
rect 1280 686 1296 720
rect 1330 686 1346 720
rect 1613 686 1629 720
rect 1663 686 1679 720
rect 1769 686 1785 720
rect 1819 686 1835 720
rect 2093 686 2109 720
rect 2143 686 2159 720
rect 49 646 83 686
rect 701 646 735 686
rect 49 572 83 612
rect 377 612 701 646
rect 49 498 83 538
rect 49 276 83 464
rect 299 572 333 588
rect 49 208 83 242
rect 213 276 247 292
rect 299 276 333 538
rect 377 276 411 612
rect 701 572 735 612
rect 455 498 489 514
rect 455 448 489 464
rect 545 498 579 514
rect 213 208 247 242
rect 377 208 411 242
rect 545 394 579 464
rect 545 208 579 360
rect 623 394 657 538
rect 701 522 735 538
rect 864 646 898 686
rect 864 572 898 612
rect 864 522 898 538
rect 1022 646 1056 686
rect 1022 572 1056 612
rect 1022 498 1056 538
rect 623 344 657 360
rect 779 394 813 410
rect 779 350 813 360
rect 695 316 813 350
rect 944 394 978 464
rect 944 344 978 360
rect 33 174 49 208
rect 83 174 99 208
rect 361 174 377 208
rect 411 174 427 208
rect 529 174 545 208
rect 579 174 595 208
rect 111 119 177 128
rect 111 85 127 119
rect 161 85 177 119
rect 213 51 247 174
rect 695 128 729 316
rect 1022 276 1056 464
rect 779 128 813 242
rect 864 208 898 224
rect 283 119 729 128
rect 283 85 299 119
rect 333 94 729 119
rect 763 119 829 128
rect 333 85 349 94
rect 763 85 779 119
rect 813 85 829 119
rect 864 51 898 174
rect 1022 208 1056 242
rect 1140 646 1174 686
rect 1140 572 1174 612
rect 1629 646 1663 686
rect 1629 572 1663 612
rect 1174 538 1383 572
rect 1417 538 1433 572
rect 1523 538 1539 572
rect 1573 538 1589 572
rect 1140 498 1174 538
rect 1629 498 1663 538
rect 1785 646 1819 686
rect 1785 572 1819 612
rect 1785 498 1819 538
rect 1947 646 1981 686
rect 1947 572 1981 612
rect 1947 522 1981 538
rect 2109 646 2143 686
rect 2109 572 2143 612
rect 1140 276 1174 464
rect 1218 464 1629 498
rect 1218 394 1252 464
rect 1218 344 1252 360
rect 1383 394 1417 410
rect 1383 344 1417 360
rect 1140 208 1174 242
rect 1296 276 1330 292
rect 1296 208 1330 242
rect 1124 174 1140 208
rect 1174 174 1190 208
rect 1022 158 1056 174
rect 1296 51 1330 174
rect 1461 276 1495 292
rect 1461 208 1495 242
rect 1629 208 1663 464
rect 1707 394 1741 464
rect 1707 344 1741 360
rect 1785 276 1819 464
rect 2109 498 2143 538
rect 1863 394 1897 410
rect 1863 344 1897 360
rect 2031 394 2065 410
rect 1947 208 1981 224
rect 1613 174 1629 208
rect 1663 174 1679 208
rect 1863 202 1897 208
rect 1461 158 1495 174
rect 1863 128 1897 168
rect 1847 119 1913 128
rect 1847 85 1863 119
rect 1897 85 1913 119
rect 1947 51 1981 174
rect 2031 202 2065 360
rect 2109 276 2143 464
rect 2109 208 2143 242
rect 2109 128 2143 174
rect 2109 94 2177 128
rect 0 17 2208 51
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
rect 2177 -17 2208 17
rect 0 -51 2208 -17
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
rect 49 464 83 498
rect 299 242 333 276
rect 623 538 657 572
rect 455 464 489 498
rect 545 360 579 394
rect 1022 538 1056 572
rect 944 464 978 498
rect 779 242 813 276
rect 1539 538 1573 572
rect 1383 360 1417 394
rect 1140 174 1174 202
rect 1140 168 1174 174
rect 1461 242 1495 276
rect 1707 464 1741 498
rect 1863 360 1897 394
rect 1785 242 1819 276
rect 1863 168 1897 202
rect 2031 168 2065 202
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
<< metal1 >>
rect 0 831 2208 865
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
rect 2177 797 2208 831
rect 0 763 2208 797
rect 611 572 1585 578
rect 611 538 623 572
rect 657 538 1022 572
rect 1056 538 1539 572
rect 1573 538 1585 572
rect 611 532 1585 538
rect 37 498 1753 504
rect 37 464 49 498
rect 83 464 455 498
rect 489 464 944 498
rect 978 464 1707 498
rect 1741 464 1753 498
rect 37 458 1753 464
rect 533 394 1909 400
rect 533 360 545 394
rect 579 360 1383 394
rect 1417 360 1863 394
rect 1897 360 1909 394
rect 533 354 1909 360
rect 287 276 1831 282
rect 287 242 299 276
rect 333 242 779 276
rect 813 242 1461 276
rect 1495 242 1785 276
rect 1819 242 1831 276
rect 287 236 1831 242
rect 1128 202 2077 208
rect 1128 168 1140 202
rect 1174 168 1863 202
rect 1897 168 2031 202
rect 2065 168 2077 202
rect 1128 162 2077 168
rect 0 17 2208 51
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
rect 2177 -17 2208 17
rect 0 -51 2208 -17
<< labels >>
flabel nwell 20 754 40 774 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell 20 60 40 80 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel metal1 0 -51 2208 51 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel metal1 0 763 2208 865 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali 111 85 177 128 0 FreeSans 320 0 0 0 CLK
port 1 nsew signal input
flabel locali 283 94 729 128 0 FreeSans 320 0 0 0 D
port 2 nsew signal input
flabel locali 2109 94 2177 128 0 FreeSans 320 0 0 0 Q
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2208 814
string LEFclass CORE
string LEFsite ivhalf_site
string LEFsymmetry X Y
string MASKHINTS_PSDM 0 0 2208 114 0 382 2208 814
string MASKHINTS_NSDM 0 114 2208 382
string MASKHINTS_HVNTM 0 127 2208 351
string MASKHINTS_HVI 0 0 2208 814
<< end >>
