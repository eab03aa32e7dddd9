magic
tech sky130A
magscale 1 2
timestamp 1577836800
<< checkpaint >>
rect -1260 -1308 3660 2122
<< nwell >>
rect 0 303 2400 852
<< pwell >>
rect 0 0 2400 303
<< mvnmos >>
rect 1030 107 1130 217
rect 1186 107 1286 217
rect 1342 107 1442 217
rect 1498 107 1598 217
rect 1654 107 1754 217
rect 1810 107 1910 217
rect 1966 107 2066 217
rect 2122 107 2222 217
<< mvpmos >>
rect 94 369 194 751
rect 250 369 350 751
rect 406 369 506 751
rect 562 369 662 751
rect 718 369 818 751
rect 874 369 974 751
<< mvndiff >>
rect 973 179 1030 217
rect 973 145 985 179
rect 1019 145 1030 179
rect 973 107 1030 145
rect 1130 179 1186 217
rect 1130 145 1141 179
rect 1175 145 1186 179
rect 1130 107 1186 145
rect 1286 179 1342 217
rect 1286 145 1297 179
rect 1331 145 1342 179
rect 1286 107 1342 145
rect 1442 179 1498 217
rect 1442 145 1453 179
rect 1487 145 1498 179
rect 1442 107 1498 145
rect 1598 179 1654 217
rect 1598 145 1609 179
rect 1643 145 1654 179
rect 1598 107 1654 145
rect 1754 179 1810 217
rect 1754 145 1765 179
rect 1799 145 1810 179
rect 1754 107 1810 145
rect 1910 179 1966 217
rect 1910 145 1921 179
rect 1955 145 1966 179
rect 1910 107 1966 145
rect 2066 179 2122 217
rect 2066 145 2077 179
rect 2111 145 2122 179
rect 2066 107 2122 145
rect 2222 179 2279 217
rect 2222 145 2233 179
rect 2267 145 2279 179
rect 2222 107 2279 145
<< mvpdiff >>
rect 37 713 94 751
rect 37 679 49 713
rect 83 679 94 713
rect 37 645 94 679
rect 37 611 49 645
rect 83 611 94 645
rect 37 577 94 611
rect 37 543 49 577
rect 83 543 94 577
rect 37 509 94 543
rect 37 475 49 509
rect 83 475 94 509
rect 37 441 94 475
rect 37 407 49 441
rect 83 407 94 441
rect 37 369 94 407
rect 194 713 250 751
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
rect 194 441 250 475
rect 194 407 205 441
rect 239 407 250 441
rect 194 369 250 407
rect 350 713 406 751
rect 350 679 361 713
rect 395 679 406 713
rect 350 645 406 679
rect 350 611 361 645
rect 395 611 406 645
rect 350 577 406 611
rect 350 543 361 577
rect 395 543 406 577
rect 350 509 406 543
rect 350 475 361 509
rect 395 475 406 509
rect 350 441 406 475
rect 350 407 361 441
rect 395 407 406 441
rect 350 369 406 407
rect 506 713 562 751
rect 506 679 517 713
rect 551 679 562 713
rect 506 645 562 679
rect 506 611 517 645
rect 551 611 562 645
rect 506 577 562 611
rect 506 543 517 577
rect 551 543 562 577
rect 506 509 562 543
rect 506 475 517 509
rect 551 475 562 509
rect 506 441 562 475
rect 506 407 517 441
rect 551 407 562 441
rect 506 369 562 407
rect 662 713 718 751
rect 662 679 673 713
rect 707 679 718 713
rect 662 645 718 679
rect 662 611 673 645
rect 707 611 718 645
rect 662 577 718 611
rect 662 543 673 577
rect 707 543 718 577
rect 662 509 718 543
rect 662 475 673 509
rect 707 475 718 509
rect 662 441 718 475
rect 662 407 673 441
rect 707 407 718 441
rect 662 369 718 407
rect 818 713 874 751
rect 818 679 829 713
rect 863 679 874 713
rect 818 645 874 679
rect 818 611 829 645
rect 863 611 874 645
rect 818 577 874 611
rect 818 543 829 577
rect 863 543 874 577
rect 818 509 874 543
rect 818 475 829 509
rect 863 475 874 509
rect 818 441 874 475
rect 818 407 829 441
rect 863 407 874 441
rect 818 369 874 407
rect 974 713 1031 751
rect 974 679 985 713
rect 1019 679 1031 713
rect 974 645 1031 679
rect 974 611 985 645
rect 1019 611 1031 645
rect 974 577 1031 611
rect 974 543 985 577
rect 1019 543 1031 577
rect 974 509 1031 543
rect 974 475 985 509
rect 1019 475 1031 509
rect 974 441 1031 475
rect 974 407 985 441
rect 1019 407 1031 441
rect 974 369 1031 407
<< mvndiffc >>
rect 985 145 1019 179
rect 1141 145 1175 179
rect 1297 145 1331 179
rect 1453 145 1487 179
rect 1609 145 1643 179
rect 1765 145 1799 179
rect 1921 145 1955 179
rect 2077 145 2111 179
rect 2233 145 2267 179
<< mvpdiffc >>
rect 49 679 83 713
rect 49 611 83 645
rect 49 543 83 577
rect 49 475 83 509
rect 49 407 83 441
rect 205 679 239 713
rect 205 611 239 645
rect 205 543 239 577
rect 205 475 239 509
rect 205 407 239 441
rect 361 679 395 713
rect 361 611 395 645
rect 361 543 395 577
rect 361 475 395 509
rect 361 407 395 441
rect 517 679 551 713
rect 517 611 551 645
rect 517 543 551 577
rect 517 475 551 509
rect 517 407 551 441
rect 673 679 707 713
rect 673 611 707 645
rect 673 543 707 577
rect 673 475 707 509
rect 673 407 707 441
rect 829 679 863 713
rect 829 611 863 645
rect 829 543 863 577
rect 829 475 863 509
rect 829 407 863 441
rect 985 679 1019 713
rect 985 611 1019 645
rect 985 543 1019 577
rect 985 475 1019 509
rect 985 407 1019 441
<< poly >>
rect 94 751 194 777
rect 250 751 350 777
rect 406 751 506 777
rect 562 751 662 777
rect 718 751 818 777
rect 874 751 974 777
rect 94 299 194 369
rect 250 299 350 369
rect 406 299 506 369
rect 562 299 662 369
rect 718 299 818 369
rect 874 299 974 369
rect 94 289 974 299
rect 94 255 127 289
rect 161 255 974 289
rect 94 245 974 255
rect 1030 289 2222 299
rect 1030 255 1063 289
rect 1097 255 2222 289
rect 1030 245 2222 255
rect 1030 217 1130 245
rect 1186 217 1286 245
rect 1342 217 1442 245
rect 1498 217 1598 245
rect 1654 217 1754 245
rect 1810 217 1910 245
rect 1966 217 2066 245
rect 2122 217 2222 245
rect 1030 81 1130 107
rect 1186 81 1286 107
rect 1342 81 1442 107
rect 1498 81 1598 107
rect 1654 81 1754 107
rect 1810 81 1910 107
rect 1966 81 2066 107
rect 2122 81 2222 107
<< polycont >>
rect 127 255 161 289
rect 1063 255 1097 289
<< locali >>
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
rect 49 713 83 729
rect 49 645 83 679
rect 49 577 83 611
rect 49 509 83 543
rect 49 441 83 475
rect 49 350 83 407
rect 205 713 239 797
rect 205 645 239 679
rect 205 577 239 611
rect 205 509 239 543
rect 205 441 239 475
rect 205 391 239 407
rect 361 713 395 729
rect 361 645 395 679
rect 361 577 395 611
rect 361 509 395 543
rect 361 441 395 475
rect 361 350 395 407
rect 517 713 551 797
rect 517 645 551 679
rect 517 577 551 611
rect 517 509 551 543
rect 517 441 551 475
rect 517 391 551 407
rect 673 713 707 729
rect 673 645 707 679
rect 673 577 707 611
rect 673 509 707 543
rect 673 441 707 475
rect 673 350 707 407
rect 829 713 863 797
rect 829 645 863 679
rect 829 577 863 611
rect 829 509 863 543
rect 829 441 863 475
rect 829 391 863 407
rect 985 713 1019 729
rect 985 645 1019 679
rect 985 577 1019 611
rect 985 509 1019 543
rect 985 441 1019 475
rect 985 350 1019 407
rect 127 289 161 306
rect 1063 289 1097 316
rect 127 239 161 242
rect 985 179 1019 242
rect 1063 239 1097 255
rect 985 129 1019 145
rect 1141 179 1175 195
rect 1141 17 1175 145
rect 1297 179 1331 242
rect 1297 129 1331 145
rect 1453 179 1487 195
rect 1453 17 1487 145
rect 1609 179 1643 242
rect 1609 129 1643 145
rect 1765 179 1799 195
rect 1765 17 1799 145
rect 1921 179 1955 242
rect 1921 129 1955 145
rect 2077 179 2111 195
rect 2077 17 2111 145
rect 2233 179 2267 242
rect 2233 129 2267 145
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
rect 49 316 83 350
rect 361 316 395 350
rect 673 316 707 350
rect 985 316 1019 350
rect 1063 316 1097 350
rect 127 255 161 276
rect 127 242 161 255
rect 985 242 1019 276
rect 1297 242 1331 276
rect 1609 242 1643 276
rect 1921 242 1955 276
rect 2233 242 2267 276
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
rect 0 831 2400 862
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
rect 0 766 2400 797
rect 37 350 1109 356
rect 37 316 49 350
rect 83 316 361 350
rect 395 316 673 350
rect 707 316 985 350
rect 1019 316 1063 350
rect 1097 316 1109 350
rect 37 310 1109 316
rect 115 276 2279 282
rect 115 242 127 276
rect 161 242 985 276
rect 1019 242 1297 276
rect 1331 242 1609 276
rect 1643 242 1921 276
rect 1955 242 2233 276
rect 2267 242 2279 276
rect 115 236 2279 242
rect 0 17 2400 48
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
rect 0 -48 2400 -17
<< labels >>
flabel metal1 s 0 -48 2400 48 0 FreeSans 224 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 s 0 766 2400 862 0 FreeSans 224 0 0 0 VPWR
port 4 nsew power bidirectional
flabel nwell s 0 303 2400 814 0 FreeSans 1344 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell s 0 0 2400 303 0 FreeSans 1600 0 0 0 VNB
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2400 814
string LEFclass CORE SPACER
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI 0 70 936 303 2316 70 2400 303 0 0 2400 70
string MASKHINTS_HVNTM 0 254 2400 303 0 70 936 254 2316 70 2400 254
string MASKHINTS_NSDM 0 242 2400 303 0 82 948 242 2304 82 2400 242 0 38 2400 82
string MASKHINTS_PSDM 0 344 12 776 1056 344 2400 776 0 303 2400 344
<< end >>
