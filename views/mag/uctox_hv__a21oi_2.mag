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
rect 94 107 194 195
rect 259 107 359 217
rect 415 107 515 217
rect 580 107 680 195
rect 745 107 845 217
<< mvpmos >>
rect 94 487 194 751
rect 259 487 359 751
rect 415 487 515 751
rect 580 487 680 751
rect 745 487 845 751
rect 901 487 1001 751
<< mvndiff >>
rect 209 195 259 217
rect 37 168 94 195
rect 37 134 49 168
rect 83 134 94 168
rect 37 107 94 134
rect 194 107 259 195
rect 359 179 415 217
rect 359 145 370 179
rect 404 145 415 179
rect 359 107 415 145
rect 515 195 565 217
rect 695 195 745 217
rect 515 107 580 195
rect 680 168 745 195
rect 680 134 691 168
rect 725 134 745 168
rect 680 107 745 134
rect 845 179 902 217
rect 845 145 856 179
rect 890 145 902 179
rect 845 107 902 145
<< mvpdiff >>
rect 37 738 94 751
rect 37 704 49 738
rect 83 704 94 738
rect 37 670 94 704
rect 37 636 49 670
rect 83 636 94 670
rect 37 602 94 636
rect 37 568 49 602
rect 83 568 94 602
rect 37 534 94 568
rect 37 500 49 534
rect 83 500 94 534
rect 37 487 94 500
rect 194 738 259 751
rect 194 704 205 738
rect 239 704 259 738
rect 194 670 259 704
rect 194 636 205 670
rect 239 636 259 670
rect 194 602 259 636
rect 194 568 205 602
rect 239 568 259 602
rect 194 534 259 568
rect 194 500 205 534
rect 239 500 259 534
rect 194 487 259 500
rect 359 738 415 751
rect 359 704 370 738
rect 404 704 415 738
rect 359 670 415 704
rect 359 636 370 670
rect 404 636 415 670
rect 359 602 415 636
rect 359 568 370 602
rect 404 568 415 602
rect 359 534 415 568
rect 359 500 370 534
rect 404 500 415 534
rect 359 487 415 500
rect 515 738 580 751
rect 515 704 526 738
rect 560 704 580 738
rect 515 670 580 704
rect 515 636 526 670
rect 560 636 580 670
rect 515 602 580 636
rect 515 568 526 602
rect 560 568 580 602
rect 515 534 580 568
rect 515 500 526 534
rect 560 500 580 534
rect 515 487 580 500
rect 680 738 745 751
rect 680 704 691 738
rect 725 704 745 738
rect 680 670 745 704
rect 680 636 691 670
rect 725 636 745 670
rect 680 602 745 636
rect 680 568 691 602
rect 725 568 745 602
rect 680 534 745 568
rect 680 500 691 534
rect 725 500 745 534
rect 680 487 745 500
rect 845 738 901 751
rect 845 704 856 738
rect 890 704 901 738
rect 845 670 901 704
rect 845 636 856 670
rect 890 636 901 670
rect 845 602 901 636
rect 845 568 856 602
rect 890 568 901 602
rect 845 534 901 568
rect 845 500 856 534
rect 890 500 901 534
rect 845 487 901 500
rect 1001 738 1058 751
rect 1001 704 1012 738
rect 1046 704 1058 738
rect 1001 670 1058 704
rect 1001 636 1012 670
rect 1046 636 1058 670
rect 1001 602 1058 636
rect 1001 568 1012 602
rect 1046 568 1058 602
rect 1001 534 1058 568
rect 1001 500 1012 534
rect 1046 500 1058 534
rect 1001 487 1058 500
<< mvndiffc >>
rect 49 134 83 168
rect 370 145 404 179
rect 691 134 725 168
rect 856 145 890 179
<< mvpdiffc >>
rect 49 704 83 738
rect 49 636 83 670
rect 49 568 83 602
rect 49 500 83 534
rect 205 704 239 738
rect 205 636 239 670
rect 205 568 239 602
rect 205 500 239 534
rect 370 704 404 738
rect 370 636 404 670
rect 370 568 404 602
rect 370 500 404 534
rect 526 704 560 738
rect 526 636 560 670
rect 526 568 560 602
rect 526 500 560 534
rect 691 704 725 738
rect 691 636 725 670
rect 691 568 725 602
rect 691 500 725 534
rect 856 704 890 738
rect 856 636 890 670
rect 856 568 890 602
rect 856 500 890 534
rect 1012 704 1046 738
rect 1012 636 1046 670
rect 1012 568 1046 602
rect 1012 500 1046 534
<< poly >>
rect 94 751 194 777
rect 259 751 359 777
rect 415 751 515 777
rect 580 751 680 777
rect 745 751 845 777
rect 901 751 1001 777
rect 94 289 194 487
rect 94 255 127 289
rect 161 255 194 289
rect 94 195 194 255
rect 259 299 359 487
rect 415 299 515 487
rect 259 289 515 299
rect 259 255 292 289
rect 326 255 515 289
rect 259 245 515 255
rect 259 217 359 245
rect 415 217 515 245
rect 580 289 680 487
rect 580 255 613 289
rect 647 255 680 289
rect 580 195 680 255
rect 745 299 845 487
rect 901 299 1001 487
rect 745 289 1001 299
rect 745 255 934 289
rect 968 255 1001 289
rect 745 245 1001 255
rect 745 217 845 245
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
rect 49 738 83 754
rect 49 670 83 704
rect 49 602 83 636
rect 49 534 83 568
rect 49 424 83 500
rect 205 738 239 797
rect 205 670 239 704
rect 205 602 239 636
rect 205 534 239 568
rect 205 484 239 500
rect 370 738 404 754
rect 370 670 404 704
rect 370 602 404 636
rect 370 534 404 568
rect 370 498 404 500
rect 526 738 560 797
rect 526 670 560 704
rect 526 602 560 636
rect 526 534 560 568
rect 292 464 448 498
rect 526 484 560 500
rect 691 738 725 754
rect 691 670 725 704
rect 691 602 725 636
rect 691 534 725 568
rect 691 498 725 500
rect 856 738 890 754
rect 856 670 890 704
rect 856 602 890 636
rect 856 534 890 568
rect 856 498 890 500
rect 1012 738 1046 754
rect 1012 670 1046 704
rect 1012 602 1046 636
rect 1012 534 1046 568
rect 1012 498 1046 500
rect 641 464 725 498
rect 778 464 968 498
rect 292 424 326 464
rect 778 424 812 464
rect 49 390 326 424
rect 370 390 812 424
rect 934 424 968 464
rect 934 390 1121 424
rect 127 289 161 306
rect 127 202 161 255
rect 223 276 257 350
rect 292 289 326 306
rect 223 255 292 276
rect 223 242 326 255
rect 292 239 326 242
rect 49 168 83 184
rect 127 168 326 202
rect 49 17 83 134
rect 292 128 326 168
rect 370 179 404 390
rect 613 289 647 306
rect 613 202 647 255
rect 934 289 968 306
rect 968 255 1025 276
rect 934 239 1025 255
rect 370 129 404 145
rect 448 168 647 202
rect 895 195 929 202
rect 691 168 725 184
rect 448 128 482 168
rect 691 17 725 134
rect 856 179 929 195
rect 890 145 929 179
rect 991 168 1025 239
rect 856 128 929 145
rect 1087 128 1121 390
rect 856 94 1121 128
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
rect 448 464 482 498
rect 607 464 641 498
rect 1012 464 1046 498
rect 292 94 326 128
rect 448 94 482 128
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
rect 436 498 1058 504
rect 436 464 448 498
rect 482 464 607 498
rect 641 464 1012 498
rect 1046 464 1058 498
rect 436 458 1058 464
rect 280 128 494 134
rect 280 94 292 128
rect 326 94 448 128
rect 482 94 494 128
rect 280 88 494 94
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
flabel locali s 223 242 257 350 0 FreeSans 54 0 0 0 A1
port 1 nsew signal input
flabel locali s 127 168 161 276 0 FreeSans 54 0 0 0 A2
port 2 nsew signal input
flabel locali s 991 168 1025 276 0 FreeSans 54 0 0 0 B1
port 3 nsew signal input
flabel locali s 895 94 929 202 0 FreeSans 54 0 0 0 Y
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1152 814
string LEFclass CORE
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI 939 70 1152 303 0 0 1152 70
string MASKHINTS_HVNTM 0 254 1152 303 0 232 172 254 939 70 1152 254
string MASKHINTS_NSDM 0 242 1152 303 0 220 184 242 590 220 670 242 0 82 12 220 927 82 1152 242 0 38 1152 82
string MASKHINTS_PSDM 0 462 12 776 1083 462 1152 776 0 303 1152 462
<< end >>
