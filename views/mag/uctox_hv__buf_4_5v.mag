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
rect 259 461 359 751
rect 415 461 515 751
rect 571 461 671 751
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
rect 209 461 259 487
rect 359 725 415 751
rect 359 691 370 725
rect 404 691 415 725
rect 359 657 415 691
rect 359 623 370 657
rect 404 623 415 657
rect 359 589 415 623
rect 359 555 370 589
rect 404 555 415 589
rect 359 521 415 555
rect 359 487 370 521
rect 404 487 415 521
rect 359 461 415 487
rect 515 725 571 751
rect 515 691 526 725
rect 560 691 571 725
rect 515 657 571 691
rect 515 623 526 657
rect 560 623 571 657
rect 515 589 571 623
rect 515 555 526 589
rect 560 555 571 589
rect 515 521 571 555
rect 515 487 526 521
rect 560 487 571 521
rect 515 461 571 487
rect 671 725 728 751
rect 671 691 682 725
rect 716 691 728 725
rect 671 657 728 691
rect 671 623 682 657
rect 716 623 728 657
rect 671 589 728 623
rect 671 555 682 589
rect 716 555 728 589
rect 671 521 728 555
rect 671 487 682 521
rect 716 487 728 521
rect 671 461 728 487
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
rect 370 691 404 725
rect 370 623 404 657
rect 370 555 404 589
rect 370 487 404 521
rect 526 691 560 725
rect 526 623 560 657
rect 526 555 560 589
rect 526 487 560 521
rect 682 691 716 725
rect 682 623 716 657
rect 682 555 716 589
rect 682 487 716 521
<< poly >>
rect 94 751 194 777
rect 259 751 359 777
rect 415 751 515 777
rect 571 751 671 777
rect 94 289 194 487
rect 94 255 127 289
rect 161 255 194 289
rect 94 217 194 255
rect 259 299 359 461
rect 415 299 515 461
rect 571 299 671 461
rect 259 289 827 299
rect 259 255 292 289
rect 326 255 827 289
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
rect 49 424 83 500
rect 205 738 239 797
rect 205 670 239 704
rect 205 602 239 636
rect 205 534 239 568
rect 205 484 239 500
rect 370 725 404 741
rect 370 657 404 691
rect 370 589 404 623
rect 370 521 404 555
rect 49 390 326 424
rect 49 179 83 390
rect 127 289 161 350
rect 127 239 161 255
rect 292 289 326 390
rect 292 239 326 255
rect 370 276 404 487
rect 526 725 560 797
rect 526 657 560 691
rect 526 589 560 623
rect 526 521 560 555
rect 526 471 560 487
rect 682 725 716 741
rect 682 657 716 691
rect 682 589 716 623
rect 682 521 716 555
rect 682 276 716 487
rect 370 242 716 276
rect 49 129 83 145
rect 205 179 239 195
rect 205 17 239 145
rect 370 179 404 242
rect 370 129 404 145
rect 526 179 560 195
rect 526 17 560 145
rect 682 179 716 242
rect 682 129 716 145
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
flabel locali s 415 242 449 276 0 FreeSans 54 0 0 0 X
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 960 814
string LEFclass CORE
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI 921 70 960 303 0 0 960 70
string MASKHINTS_HVNTM 0 254 960 303 921 70 960 254
string MASKHINTS_NSDM 0 242 960 303 0 82 12 242 909 82 960 242 0 38 960 82
string MASKHINTS_PSDM 0 462 12 776 0 436 184 462 753 436 960 776 0 303 960 436
<< end >>
