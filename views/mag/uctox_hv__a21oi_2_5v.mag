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
rect 94 525 194 751
rect 259 525 359 751
rect 415 525 515 751
rect 580 525 680 751
rect 745 525 845 751
rect 901 525 1001 751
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
rect 37 723 94 751
rect 37 689 49 723
rect 83 689 94 723
rect 37 655 94 689
rect 37 621 49 655
rect 83 621 94 655
rect 37 587 94 621
rect 37 553 49 587
rect 83 553 94 587
rect 37 525 94 553
rect 194 723 259 751
rect 194 689 205 723
rect 239 689 259 723
rect 194 655 259 689
rect 194 621 205 655
rect 239 621 259 655
rect 194 587 259 621
rect 194 553 205 587
rect 239 553 259 587
rect 194 525 259 553
rect 359 723 415 751
rect 359 689 370 723
rect 404 689 415 723
rect 359 655 415 689
rect 359 621 370 655
rect 404 621 415 655
rect 359 587 415 621
rect 359 553 370 587
rect 404 553 415 587
rect 359 525 415 553
rect 515 723 580 751
rect 515 689 526 723
rect 560 689 580 723
rect 515 655 580 689
rect 515 621 526 655
rect 560 621 580 655
rect 515 587 580 621
rect 515 553 526 587
rect 560 553 580 587
rect 515 525 580 553
rect 680 723 745 751
rect 680 689 691 723
rect 725 689 745 723
rect 680 655 745 689
rect 680 621 691 655
rect 725 621 745 655
rect 680 587 745 621
rect 680 553 691 587
rect 725 553 745 587
rect 680 525 745 553
rect 845 723 901 751
rect 845 689 856 723
rect 890 689 901 723
rect 845 655 901 689
rect 845 621 856 655
rect 890 621 901 655
rect 845 587 901 621
rect 845 553 856 587
rect 890 553 901 587
rect 845 525 901 553
rect 1001 723 1058 751
rect 1001 689 1012 723
rect 1046 689 1058 723
rect 1001 655 1058 689
rect 1001 621 1012 655
rect 1046 621 1058 655
rect 1001 587 1058 621
rect 1001 553 1012 587
rect 1046 553 1058 587
rect 1001 525 1058 553
<< mvndiffc >>
rect 49 134 83 168
rect 370 145 404 179
rect 691 134 725 168
rect 856 145 890 179
<< mvpdiffc >>
rect 49 689 83 723
rect 49 621 83 655
rect 49 553 83 587
rect 205 689 239 723
rect 205 621 239 655
rect 205 553 239 587
rect 370 689 404 723
rect 370 621 404 655
rect 370 553 404 587
rect 526 689 560 723
rect 526 621 560 655
rect 526 553 560 587
rect 691 689 725 723
rect 691 621 725 655
rect 691 553 725 587
rect 856 689 890 723
rect 856 621 890 655
rect 856 553 890 587
rect 1012 689 1046 723
rect 1012 621 1046 655
rect 1012 553 1046 587
<< poly >>
rect 94 751 194 777
rect 259 751 359 777
rect 415 751 515 777
rect 580 751 680 777
rect 745 751 845 777
rect 901 751 1001 777
rect 94 289 194 525
rect 94 255 127 289
rect 161 255 194 289
rect 94 195 194 255
rect 259 299 359 525
rect 415 299 515 525
rect 259 289 515 299
rect 259 255 448 289
rect 482 255 515 289
rect 259 245 515 255
rect 259 217 359 245
rect 415 217 515 245
rect 580 289 680 525
rect 580 255 613 289
rect 647 255 680 289
rect 580 195 680 255
rect 745 299 845 525
rect 901 299 1001 525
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
rect 448 255 482 289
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
rect 49 723 83 739
rect 49 655 83 689
rect 49 587 83 621
rect 49 498 83 553
rect 205 723 239 797
rect 205 655 239 689
rect 205 587 239 621
rect 205 537 239 553
rect 370 723 404 739
rect 370 655 404 689
rect 370 587 404 621
rect 370 498 404 553
rect 526 723 560 797
rect 526 655 560 689
rect 526 587 560 621
rect 526 537 560 553
rect 691 723 725 739
rect 691 655 725 689
rect 856 723 890 739
rect 856 655 890 689
rect 691 587 725 621
rect 778 572 812 612
rect 725 553 812 572
rect 691 538 812 553
rect 1012 723 1046 739
rect 1012 655 1046 689
rect 856 587 890 621
rect 968 621 1012 646
rect 968 612 1046 621
rect 1012 587 1046 612
rect 890 553 968 572
rect 856 538 968 553
rect 691 498 737 538
rect 856 537 890 538
rect 49 464 737 498
rect 934 424 968 538
rect 1012 537 1046 553
rect 127 390 641 424
rect 934 390 1121 424
rect 127 289 161 390
rect 49 168 83 184
rect 127 168 161 255
rect 319 316 482 350
rect 319 242 353 316
rect 448 289 482 316
rect 448 239 482 255
rect 607 306 641 390
rect 607 289 647 306
rect 607 255 613 289
rect 607 242 647 255
rect 613 239 647 242
rect 934 289 968 306
rect 968 255 1025 276
rect 934 239 1025 255
rect 895 195 929 202
rect 370 179 404 195
rect 49 17 83 134
rect 370 128 404 145
rect 691 168 725 184
rect 370 94 613 128
rect 691 17 725 134
rect 856 179 929 195
rect 890 145 929 179
rect 991 168 1025 239
rect 856 128 929 145
rect 1087 128 1121 390
rect 812 94 1121 128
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
rect 778 612 812 646
rect 934 612 968 646
rect 613 94 647 128
rect 778 94 812 128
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
rect 766 646 980 652
rect 766 612 778 646
rect 812 612 934 646
rect 968 612 980 646
rect 766 606 980 612
rect 601 128 824 134
rect 601 94 613 128
rect 647 94 778 128
rect 812 94 824 128
rect 601 88 824 94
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
flabel locali s 319 242 353 350 0 FreeSans 54 0 0 0 A1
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
string MASKHINTS_PSDM 0 500 12 776 1083 500 1152 776 0 303 1152 500
<< end >>
