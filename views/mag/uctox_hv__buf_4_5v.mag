magic
tech sky130A
magscale 1 2
timestamp 1577836800
<< checkpaint >>
rect -1260 -1308 2220 2122
<< nwell >>
rect 0 303 960 852
<< pwell >>
rect 0 0 960 303
<< mvnmos >>
rect 94 107 194 217
rect 259 107 359 217
rect 415 107 515 217
rect 571 107 671 217
rect 727 107 827 217
<< mvpmos >>
rect 94 487 194 751
rect 259 457 359 751
rect 415 457 515 751
rect 571 457 671 751
<< mvndiff >>
rect 37 179 94 217
rect 37 145 49 179
rect 83 145 94 179
rect 37 107 94 145
rect 194 179 259 217
rect 194 145 205 179
rect 239 145 259 179
rect 194 107 259 145
rect 359 179 415 217
rect 359 145 370 179
rect 404 145 415 179
rect 359 107 415 145
rect 515 179 571 217
rect 515 145 526 179
rect 560 145 571 179
rect 515 107 571 145
rect 671 179 727 217
rect 671 145 682 179
rect 716 145 727 179
rect 671 107 727 145
rect 827 179 884 217
rect 827 145 838 179
rect 872 145 884 179
rect 827 107 884 145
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
rect 209 457 259 487
rect 359 723 415 751
rect 359 689 370 723
rect 404 689 415 723
rect 359 655 415 689
rect 359 621 370 655
rect 404 621 415 655
rect 359 587 415 621
rect 359 553 370 587
rect 404 553 415 587
rect 359 519 415 553
rect 359 485 370 519
rect 404 485 415 519
rect 359 457 415 485
rect 515 723 571 751
rect 515 689 526 723
rect 560 689 571 723
rect 515 655 571 689
rect 515 621 526 655
rect 560 621 571 655
rect 515 587 571 621
rect 515 553 526 587
rect 560 553 571 587
rect 515 519 571 553
rect 515 485 526 519
rect 560 485 571 519
rect 515 457 571 485
rect 671 723 728 751
rect 671 689 682 723
rect 716 689 728 723
rect 671 655 728 689
rect 671 621 682 655
rect 716 621 728 655
rect 671 587 728 621
rect 671 553 682 587
rect 716 553 728 587
rect 671 519 728 553
rect 671 485 682 519
rect 716 485 728 519
rect 671 457 728 485
<< mvndiffc >>
rect 49 145 83 179
rect 205 145 239 179
rect 370 145 404 179
rect 526 145 560 179
rect 682 145 716 179
rect 838 145 872 179
<< mvpdiffc >>
rect 49 704 83 738
rect 49 636 83 670
rect 49 568 83 602
rect 49 500 83 534
rect 205 704 239 738
rect 205 636 239 670
rect 205 568 239 602
rect 205 500 239 534
rect 370 689 404 723
rect 370 621 404 655
rect 370 553 404 587
rect 370 485 404 519
rect 526 689 560 723
rect 526 621 560 655
rect 526 553 560 587
rect 526 485 560 519
rect 682 689 716 723
rect 682 621 716 655
rect 682 553 716 587
rect 682 485 716 519
<< poly >>
rect 94 751 194 777
rect 259 751 359 777
rect 415 751 515 777
rect 571 751 671 777
rect 94 289 194 487
rect 94 255 127 289
rect 161 255 194 289
rect 94 217 194 255
rect 259 299 359 457
rect 415 299 515 457
rect 571 299 671 457
rect 259 289 827 299
rect 259 255 292 289
rect 326 255 760 289
rect 794 255 827 289
rect 259 245 827 255
rect 259 217 359 245
rect 415 217 515 245
rect 571 217 671 245
rect 727 217 827 245
rect 94 81 194 107
rect 259 81 359 107
rect 415 81 515 107
rect 571 81 671 107
rect 727 81 827 107
<< polycont >>
rect 127 255 161 289
rect 292 255 326 289
rect 760 255 794 289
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
rect 929 797 960 831
rect 49 738 83 754
rect 49 670 83 704
rect 49 602 83 636
rect 49 534 83 568
rect 49 179 83 500
rect 205 738 239 797
rect 205 670 239 704
rect 205 602 239 636
rect 205 534 239 568
rect 205 484 239 500
rect 370 723 404 739
rect 370 655 404 689
rect 370 587 404 621
rect 370 519 404 553
rect 370 350 404 485
rect 526 723 560 797
rect 526 655 560 689
rect 526 587 560 621
rect 526 519 560 553
rect 526 469 560 485
rect 682 723 716 739
rect 682 655 716 689
rect 682 587 716 621
rect 682 519 716 553
rect 127 289 161 350
rect 370 316 449 350
rect 127 239 161 255
rect 292 289 326 306
rect 49 128 83 145
rect 205 179 239 195
rect 205 17 239 145
rect 292 128 326 255
rect 370 276 404 316
rect 682 276 716 485
rect 370 242 716 276
rect 370 179 404 242
rect 370 129 404 145
rect 526 179 560 195
rect 526 17 560 145
rect 682 179 716 242
rect 682 129 716 145
rect 760 289 794 306
rect 760 128 794 255
rect 838 179 872 195
rect 838 17 872 145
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
rect 929 -17 960 17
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
rect 49 94 83 128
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
<< metal1 >>
rect 0 831 960 862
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
rect 929 797 960 831
rect 0 766 960 797
rect 37 128 806 134
rect 37 94 49 128
rect 83 94 292 128
rect 326 94 760 128
rect 794 94 806 128
rect 37 88 806 94
rect 0 17 960 48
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
rect 929 -17 960 17
rect 0 -48 960 -17
<< labels >>
flabel metal1 s 0 -48 960 48 0 FreeSans 224 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 s 0 766 960 862 0 FreeSans 224 0 0 0 VPWR
port 5 nsew power bidirectional
flabel nwell s 0 303 960 814 0 FreeSans 1344 0 0 0 VPB
port 4 nsew power bidirectional
flabel pwell s 0 0 960 303 0 FreeSans 1600 0 0 0 VNB
port 3 nsew ground bidirectional
flabel locali s 127 239 161 350 0 FreeSans 54 0 0 0 A
port 1 nsew signal input
flabel locali s 415 316 449 350 0 FreeSans 54 0 0 0 X
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 960 814
string LEFclass CORE
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI 921 70 960 303 0 0 960 70
string MASKHINTS_HVNTM 0 254 960 303 921 70 960 254
string MASKHINTS_NSDM 0 242 960 303 0 82 12 242 909 82 960 242 0 38 960 82
string MASKHINTS_PSDM 0 462 12 776 0 432 184 462 753 432 960 776 0 303 960 432
<< end >>
