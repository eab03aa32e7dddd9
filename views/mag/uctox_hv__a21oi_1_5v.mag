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
rect 94 527 194 751
rect 259 527 359 751
rect 415 527 515 751
rect 571 527 671 751
rect 727 527 827 751
rect 892 527 992 751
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
rect 37 724 94 751
rect 37 690 49 724
rect 83 690 94 724
rect 37 656 94 690
rect 37 622 49 656
rect 83 622 94 656
rect 37 588 94 622
rect 37 554 49 588
rect 83 554 94 588
rect 37 527 94 554
rect 194 724 259 751
rect 194 690 205 724
rect 239 690 259 724
rect 194 656 259 690
rect 194 622 205 656
rect 239 622 259 656
rect 194 588 259 622
rect 194 554 205 588
rect 239 554 259 588
rect 194 527 259 554
rect 359 724 415 751
rect 359 690 370 724
rect 404 690 415 724
rect 359 656 415 690
rect 359 622 370 656
rect 404 622 415 656
rect 359 588 415 622
rect 359 554 370 588
rect 404 554 415 588
rect 359 527 415 554
rect 515 724 571 751
rect 515 690 526 724
rect 560 690 571 724
rect 515 656 571 690
rect 515 622 526 656
rect 560 622 571 656
rect 515 588 571 622
rect 515 554 526 588
rect 560 554 571 588
rect 515 527 571 554
rect 671 724 727 751
rect 671 690 682 724
rect 716 690 727 724
rect 671 656 727 690
rect 671 622 682 656
rect 716 622 727 656
rect 671 588 727 622
rect 671 554 682 588
rect 716 554 727 588
rect 671 527 727 554
rect 827 724 892 751
rect 827 690 838 724
rect 872 690 892 724
rect 827 656 892 690
rect 827 622 838 656
rect 872 622 892 656
rect 827 588 892 622
rect 827 554 838 588
rect 872 554 892 588
rect 827 527 892 554
rect 992 724 1049 751
rect 992 690 1003 724
rect 1037 690 1049 724
rect 992 656 1049 690
rect 992 622 1003 656
rect 1037 622 1049 656
rect 992 588 1049 622
rect 992 554 1003 588
rect 1037 554 1049 588
rect 992 527 1049 554
<< mvndiffc >>
rect 49 134 83 168
rect 370 145 404 179
rect 526 145 560 179
rect 682 145 716 179
rect 1003 134 1037 168
<< mvpdiffc >>
rect 49 690 83 724
rect 49 622 83 656
rect 49 554 83 588
rect 205 690 239 724
rect 205 622 239 656
rect 205 554 239 588
rect 370 690 404 724
rect 370 622 404 656
rect 370 554 404 588
rect 526 690 560 724
rect 526 622 560 656
rect 526 554 560 588
rect 682 690 716 724
rect 682 622 716 656
rect 682 554 716 588
rect 838 690 872 724
rect 838 622 872 656
rect 838 554 872 588
rect 1003 690 1037 724
rect 1003 622 1037 656
rect 1003 554 1037 588
<< poly >>
rect 94 751 194 777
rect 259 751 359 777
rect 415 751 515 777
rect 571 751 671 777
rect 727 751 827 777
rect 892 751 992 777
rect 94 289 194 527
rect 94 255 127 289
rect 161 255 194 289
rect 94 195 194 255
rect 259 289 359 527
rect 259 255 292 289
rect 326 255 359 289
rect 259 217 359 255
rect 415 299 515 527
rect 571 299 671 527
rect 415 289 671 299
rect 415 255 604 289
rect 638 255 671 289
rect 415 245 671 255
rect 727 289 827 527
rect 727 255 760 289
rect 794 255 827 289
rect 415 217 515 245
rect 727 217 827 255
rect 892 289 992 527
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
rect 49 724 83 740
rect 49 656 83 690
rect 49 588 83 622
rect 205 724 239 797
rect 205 656 239 690
rect 205 588 239 622
rect 205 538 239 554
rect 370 724 404 740
rect 370 656 404 690
rect 370 588 404 622
rect 526 724 560 740
rect 526 656 560 690
rect 526 588 560 622
rect 127 289 161 464
rect 526 424 560 554
rect 682 724 716 740
rect 682 656 716 690
rect 682 588 716 622
rect 838 724 872 797
rect 838 656 872 690
rect 838 588 872 622
rect 838 538 872 554
rect 1003 724 1037 740
rect 1003 656 1037 690
rect 1003 588 1037 622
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
rect 49 554 83 572
rect 49 538 83 554
rect 370 554 404 572
rect 370 538 404 554
rect 127 464 161 498
rect 682 554 716 572
rect 682 538 716 554
rect 1003 554 1037 572
rect 1003 538 1037 554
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
string MASKHINTS_PSDM 0 502 12 776 1074 502 1152 776 0 303 1152 502
<< end >>
