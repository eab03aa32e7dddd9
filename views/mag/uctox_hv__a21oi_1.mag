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
rect 727 107 827 217
rect 892 107 992 195
<< mvpmos >>
rect 94 493 194 751
rect 259 493 359 751
rect 415 493 515 751
rect 571 493 671 751
rect 727 493 827 751
rect 892 493 992 751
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
rect 515 179 572 217
rect 515 145 526 179
rect 560 145 572 179
rect 515 107 572 145
rect 670 179 727 217
rect 670 145 682 179
rect 716 145 727 179
rect 670 107 727 145
rect 827 195 877 217
rect 827 107 892 195
rect 992 168 1049 195
rect 992 134 1003 168
rect 1037 134 1049 168
rect 992 107 1049 134
<< mvpdiff >>
rect 37 741 94 751
rect 37 707 49 741
rect 83 707 94 741
rect 37 673 94 707
rect 37 639 49 673
rect 83 639 94 673
rect 37 605 94 639
rect 37 571 49 605
rect 83 571 94 605
rect 37 537 94 571
rect 37 503 49 537
rect 83 503 94 537
rect 37 493 94 503
rect 194 741 259 751
rect 194 707 205 741
rect 239 707 259 741
rect 194 673 259 707
rect 194 639 205 673
rect 239 639 259 673
rect 194 605 259 639
rect 194 571 205 605
rect 239 571 259 605
rect 194 537 259 571
rect 194 503 205 537
rect 239 503 259 537
rect 194 493 259 503
rect 359 741 415 751
rect 359 707 370 741
rect 404 707 415 741
rect 359 673 415 707
rect 359 639 370 673
rect 404 639 415 673
rect 359 605 415 639
rect 359 571 370 605
rect 404 571 415 605
rect 359 537 415 571
rect 359 503 370 537
rect 404 503 415 537
rect 359 493 415 503
rect 515 741 571 751
rect 515 707 526 741
rect 560 707 571 741
rect 515 673 571 707
rect 515 639 526 673
rect 560 639 571 673
rect 515 605 571 639
rect 515 571 526 605
rect 560 571 571 605
rect 515 537 571 571
rect 515 503 526 537
rect 560 503 571 537
rect 515 493 571 503
rect 671 741 727 751
rect 671 707 682 741
rect 716 707 727 741
rect 671 673 727 707
rect 671 639 682 673
rect 716 639 727 673
rect 671 605 727 639
rect 671 571 682 605
rect 716 571 727 605
rect 671 537 727 571
rect 671 503 682 537
rect 716 503 727 537
rect 671 493 727 503
rect 827 741 892 751
rect 827 707 838 741
rect 872 707 892 741
rect 827 673 892 707
rect 827 639 838 673
rect 872 639 892 673
rect 827 605 892 639
rect 827 571 838 605
rect 872 571 892 605
rect 827 537 892 571
rect 827 503 838 537
rect 872 503 892 537
rect 827 493 892 503
rect 992 741 1049 751
rect 992 707 1003 741
rect 1037 707 1049 741
rect 992 673 1049 707
rect 992 639 1003 673
rect 1037 639 1049 673
rect 992 605 1049 639
rect 992 571 1003 605
rect 1037 571 1049 605
rect 992 537 1049 571
rect 992 503 1003 537
rect 1037 503 1049 537
rect 992 493 1049 503
<< mvndiffc >>
rect 49 134 83 168
rect 370 145 404 179
rect 526 145 560 179
rect 682 145 716 179
rect 1003 134 1037 168
<< mvpdiffc >>
rect 49 707 83 741
rect 49 639 83 673
rect 49 571 83 605
rect 49 503 83 537
rect 205 707 239 741
rect 205 639 239 673
rect 205 571 239 605
rect 205 503 239 537
rect 370 707 404 741
rect 370 639 404 673
rect 370 571 404 605
rect 370 503 404 537
rect 526 707 560 741
rect 526 639 560 673
rect 526 571 560 605
rect 526 503 560 537
rect 682 707 716 741
rect 682 639 716 673
rect 682 571 716 605
rect 682 503 716 537
rect 838 707 872 741
rect 838 639 872 673
rect 838 571 872 605
rect 838 503 872 537
rect 1003 707 1037 741
rect 1003 639 1037 673
rect 1003 571 1037 605
rect 1003 503 1037 537
<< poly >>
rect 94 751 194 777
rect 259 751 359 777
rect 415 751 515 777
rect 571 751 671 777
rect 727 751 827 777
rect 892 751 992 777
rect 94 289 194 493
rect 94 255 127 289
rect 161 255 194 289
rect 94 195 194 255
rect 259 289 359 493
rect 259 255 292 289
rect 326 255 359 289
rect 259 217 359 255
rect 415 299 515 493
rect 571 299 671 493
rect 415 289 671 299
rect 415 255 604 289
rect 638 255 671 289
rect 415 245 671 255
rect 727 289 827 493
rect 727 255 760 289
rect 794 255 827 289
rect 415 217 515 245
rect 727 217 827 255
rect 892 289 992 493
rect 892 255 925 289
rect 959 255 992 289
rect 892 195 992 255
rect 94 81 194 107
rect 259 81 359 107
rect 415 81 515 107
rect 727 81 827 107
rect 892 81 992 107
<< polycont >>
rect 127 255 161 289
rect 292 255 326 289
rect 604 255 638 289
rect 760 255 794 289
rect 925 255 959 289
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
rect 49 741 83 757
rect 49 673 83 707
rect 49 605 83 639
rect 49 537 83 538
rect 49 487 83 503
rect 205 741 239 797
rect 205 673 239 707
rect 205 605 239 639
rect 205 537 239 571
rect 205 487 239 503
rect 370 741 404 757
rect 370 673 404 707
rect 370 605 404 639
rect 370 537 404 538
rect 370 487 404 503
rect 526 741 560 757
rect 526 673 560 707
rect 526 605 560 639
rect 526 537 560 571
rect 127 289 161 464
rect 526 424 560 503
rect 682 741 716 757
rect 682 673 716 707
rect 682 605 716 639
rect 682 537 716 538
rect 682 487 716 503
rect 838 741 872 797
rect 838 673 872 707
rect 838 605 872 639
rect 838 537 872 571
rect 838 487 872 503
rect 1003 741 1037 757
rect 1003 673 1037 707
rect 1003 605 1037 639
rect 1003 537 1037 538
rect 1003 487 1037 503
rect 370 390 716 424
rect 127 239 161 255
rect 292 289 326 306
rect 49 168 83 184
rect 49 17 83 134
rect 292 128 326 255
rect 370 276 404 390
rect 607 306 641 350
rect 604 289 641 306
rect 370 242 449 276
rect 638 255 641 289
rect 604 242 641 255
rect 370 179 404 242
rect 604 239 638 242
rect 370 129 404 145
rect 526 179 560 195
rect 526 17 560 145
rect 682 179 716 390
rect 682 129 716 145
rect 760 289 794 306
rect 925 289 959 464
rect 794 255 833 276
rect 760 168 833 255
rect 925 239 959 255
rect 1003 168 1037 184
rect 760 128 794 168
rect 1003 17 1037 134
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
rect 49 571 83 572
rect 49 538 83 571
rect 127 464 161 498
rect 370 571 404 572
rect 370 538 404 571
rect 682 571 716 572
rect 682 538 716 571
rect 1003 571 1037 572
rect 1003 538 1037 571
rect 925 464 959 498
rect 292 94 326 128
rect 760 94 794 128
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
rect 37 572 416 578
rect 37 538 49 572
rect 83 538 370 572
rect 404 538 416 572
rect 37 532 416 538
rect 670 572 1049 578
rect 670 538 682 572
rect 716 538 1003 572
rect 1037 538 1049 572
rect 670 532 1049 538
rect 115 498 971 504
rect 115 464 127 498
rect 161 464 925 498
rect 959 464 971 498
rect 115 458 971 464
rect 280 128 806 134
rect 280 94 292 128
rect 326 94 760 128
rect 794 94 806 128
rect 280 88 806 94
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
flabel locali s 799 168 833 276 0 FreeSans 54 0 0 0 A1
port 1 nsew signal input
flabel locali s 127 242 161 276 0 FreeSans 54 0 0 0 A2
port 2 nsew signal input
flabel locali s 607 242 641 350 0 FreeSans 54 0 0 0 B1
port 3 nsew signal input
flabel locali s 415 242 449 276 0 FreeSans 54 0 0 0 Y
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1152 814
string LEFclass CORE
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI 1086 70 1152 303 0 0 1152 70
string MASKHINTS_HVNTM 0 254 1152 303 0 232 172 254 914 232 1152 254 1086 70 1152 232
string MASKHINTS_NSDM 0 242 1152 303 0 220 184 242 902 220 1152 242 0 82 12 220 1074 82 1152 220 0 38 1152 82
string MASKHINTS_PSDM 0 468 12 776 1074 468 1152 776 0 303 1152 468
<< end >>
