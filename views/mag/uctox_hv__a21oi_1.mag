magic
tech sky130A
magscale 1 2
timestamp 1577836800
<< checkpaint >>
rect -1260 -1308 2412 2122
<< nwell >>
rect 0 303 1152 852
<< pwell >>
rect 0 0 1152 303
<< mvnmos >>
rect 94 107 194 191
rect 259 107 359 211
rect 415 107 515 211
rect 580 107 680 191
rect 745 107 845 211
<< mvpmos >>
rect 94 503 194 751
rect 259 503 359 751
rect 415 503 515 751
rect 580 503 680 751
rect 745 503 845 751
rect 901 503 1001 751
<< mvndiff >>
rect 209 191 259 211
rect 37 166 94 191
rect 37 132 49 166
rect 83 132 94 166
rect 37 107 94 132
rect 194 107 259 191
rect 359 176 415 211
rect 359 142 370 176
rect 404 142 415 176
rect 359 107 415 142
rect 515 191 565 211
rect 695 191 745 211
rect 515 107 580 191
rect 680 166 745 191
rect 680 132 691 166
rect 725 132 745 166
rect 680 107 745 132
rect 845 176 902 211
rect 845 142 856 176
rect 890 142 902 176
rect 845 107 902 142
<< mvpdiff >>
rect 37 712 94 751
rect 37 678 49 712
rect 83 678 94 712
rect 37 644 94 678
rect 37 610 49 644
rect 83 610 94 644
rect 37 576 94 610
rect 37 542 49 576
rect 83 542 94 576
rect 37 503 94 542
rect 194 712 259 751
rect 194 678 205 712
rect 239 678 259 712
rect 194 644 259 678
rect 194 610 205 644
rect 239 610 259 644
rect 194 576 259 610
rect 194 542 205 576
rect 239 542 259 576
rect 194 503 259 542
rect 359 712 415 751
rect 359 678 370 712
rect 404 678 415 712
rect 359 644 415 678
rect 359 610 370 644
rect 404 610 415 644
rect 359 576 415 610
rect 359 542 370 576
rect 404 542 415 576
rect 359 503 415 542
rect 515 712 580 751
rect 515 678 526 712
rect 560 678 580 712
rect 515 644 580 678
rect 515 610 526 644
rect 560 610 580 644
rect 515 576 580 610
rect 515 542 526 576
rect 560 542 580 576
rect 515 503 580 542
rect 680 712 745 751
rect 680 678 691 712
rect 725 678 745 712
rect 680 644 745 678
rect 680 610 691 644
rect 725 610 745 644
rect 680 576 745 610
rect 680 542 691 576
rect 725 542 745 576
rect 680 503 745 542
rect 845 712 901 751
rect 845 678 856 712
rect 890 678 901 712
rect 845 644 901 678
rect 845 610 856 644
rect 890 610 901 644
rect 845 576 901 610
rect 845 542 856 576
rect 890 542 901 576
rect 845 503 901 542
rect 1001 712 1058 751
rect 1001 678 1012 712
rect 1046 678 1058 712
rect 1001 644 1058 678
rect 1001 610 1012 644
rect 1046 610 1058 644
rect 1001 576 1058 610
rect 1001 542 1012 576
rect 1046 542 1058 576
rect 1001 503 1058 542
<< mvndiffc >>
rect 49 132 83 166
rect 370 142 404 176
rect 691 132 725 166
rect 856 142 890 176
<< mvpdiffc >>
rect 49 678 83 712
rect 49 610 83 644
rect 49 542 83 576
rect 205 678 239 712
rect 205 610 239 644
rect 205 542 239 576
rect 370 678 404 712
rect 370 610 404 644
rect 370 542 404 576
rect 526 678 560 712
rect 526 610 560 644
rect 526 542 560 576
rect 691 678 725 712
rect 691 610 725 644
rect 691 542 725 576
rect 856 678 890 712
rect 856 610 890 644
rect 856 542 890 576
rect 1012 678 1046 712
rect 1012 610 1046 644
rect 1012 542 1046 576
<< poly >>
rect 94 751 194 777
rect 259 751 359 777
rect 415 751 515 777
rect 580 751 680 777
rect 745 751 845 777
rect 901 751 1001 777
rect 94 289 194 503
rect 94 255 127 289
rect 161 255 194 289
rect 94 191 194 255
rect 259 299 359 503
rect 415 299 515 503
rect 259 289 515 299
rect 259 255 292 289
rect 326 255 515 289
rect 259 245 515 255
rect 259 211 359 245
rect 415 211 515 245
rect 580 289 680 503
rect 580 255 613 289
rect 647 255 680 289
rect 580 191 680 255
rect 745 299 845 503
rect 901 299 1001 503
rect 745 289 1001 299
rect 745 255 934 289
rect 968 255 1001 289
rect 745 245 1001 255
rect 745 211 845 245
rect 94 81 194 107
rect 259 81 359 107
rect 415 81 515 107
rect 580 81 680 107
rect 745 81 845 107
<< polycont >>
rect 127 255 161 289
rect 292 255 326 289
rect 613 255 647 289
rect 934 255 968 289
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
rect 1121 797 1152 831
rect 49 712 83 728
rect 49 644 83 678
rect 49 576 83 610
rect 49 424 83 542
rect 205 712 239 797
rect 205 644 239 678
rect 205 576 239 610
rect 205 526 239 542
rect 370 712 404 728
rect 370 644 404 678
rect 370 576 404 610
rect 370 498 404 542
rect 526 712 560 797
rect 526 644 560 678
rect 526 576 560 610
rect 526 526 560 542
rect 691 712 725 728
rect 691 644 725 678
rect 691 576 725 610
rect 691 498 725 542
rect 856 712 890 728
rect 856 644 890 678
rect 856 576 890 610
rect 1012 712 1046 728
rect 1012 644 1046 678
rect 1012 576 1046 610
rect 890 542 929 572
rect 856 498 929 542
rect 292 464 482 498
rect 292 424 326 464
rect 49 390 326 424
rect 448 424 482 464
rect 613 464 737 498
rect 613 424 647 464
rect 448 390 647 424
rect 703 350 737 464
rect 127 316 223 350
rect 482 316 641 350
rect 778 464 929 498
rect 127 289 161 316
rect 607 306 641 316
rect 292 289 326 306
rect 49 166 83 182
rect 127 168 161 255
rect 223 255 292 276
rect 607 289 647 306
rect 223 242 326 255
rect 49 17 83 132
rect 223 94 257 242
rect 292 239 326 242
rect 415 242 511 276
rect 607 255 613 289
rect 778 276 812 464
rect 1012 424 1046 542
rect 856 390 1046 424
rect 856 350 890 390
rect 991 306 1025 350
rect 607 242 647 255
rect 725 242 812 276
rect 415 192 449 242
rect 613 239 647 242
rect 370 176 449 192
rect 778 202 812 242
rect 934 289 1025 306
rect 968 255 1025 289
rect 934 242 1025 255
rect 934 239 968 242
rect 404 142 449 176
rect 370 94 449 142
rect 691 166 725 182
rect 778 176 890 202
rect 778 168 856 176
rect 691 17 725 132
rect 856 126 890 142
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
rect 1121 -17 1152 17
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
rect 223 316 257 350
rect 448 316 482 350
rect 703 316 737 350
rect 511 242 545 276
rect 856 316 890 350
rect 691 242 725 276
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
<< metal1 >>
rect 0 831 1152 862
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
rect 1121 797 1152 831
rect 0 766 1152 797
rect 211 350 494 356
rect 211 316 223 350
rect 257 316 448 350
rect 482 316 494 350
rect 211 310 494 316
rect 691 350 902 356
rect 691 316 703 350
rect 737 316 856 350
rect 890 316 902 350
rect 691 310 902 316
rect 499 276 737 282
rect 499 242 511 276
rect 545 242 691 276
rect 725 242 737 276
rect 499 236 737 242
rect 0 17 1152 48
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
rect 1121 -17 1152 17
rect 0 -48 1152 -17
<< labels >>
flabel metal1 s 0 -48 1152 48 0 FreeSans 224 0 0 0 VGND
port 4 nsew ground bidirectional
flabel metal1 s 0 766 1152 862 0 FreeSans 224 0 0 0 VPWR
port 7 nsew power bidirectional
flabel nwell s 0 303 1152 814 0 FreeSans 1344 0 0 0 VPB
port 6 nsew power bidirectional
flabel pwell s 0 0 1152 303 0 FreeSans 1600 0 0 0 VNB
port 5 nsew ground bidirectional
flabel locali s 223 94 257 202 0 FreeSans 54 0 0 0 A1
port 1 nsew signal input
flabel locali s 127 168 161 276 0 FreeSans 54 0 0 0 A2
port 2 nsew signal input
flabel locali s 991 242 1025 350 0 FreeSans 54 0 0 0 B1
port 3 nsew signal input
flabel locali s 895 464 929 572 0 FreeSans 54 0 0 0 Y
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1152 814
string LEFclass CORE
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI 939 70 1152 303 0 0 1152 70
string MASKHINTS_HVNTM 0 248 1152 303 0 228 172 248 939 70 1152 248
string MASKHINTS_NSDM 0 236 1152 303 0 216 184 236 590 216 670 236 0 82 12 216 927 82 1152 236 0 38 1152 82
string MASKHINTS_PSDM 0 478 12 776 1083 478 1152 776 0 303 1152 478
<< end >>
