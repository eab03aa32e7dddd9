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
rect 94 447 194 751
rect 259 417 359 751
rect 415 417 515 751
rect 571 417 671 751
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
rect 37 718 94 751
rect 37 684 49 718
rect 83 684 94 718
rect 37 650 94 684
rect 37 616 49 650
rect 83 616 94 650
rect 37 582 94 616
rect 37 548 49 582
rect 83 548 94 582
rect 37 514 94 548
rect 37 480 49 514
rect 83 480 94 514
rect 37 447 94 480
rect 194 718 259 751
rect 194 684 205 718
rect 239 684 259 718
rect 194 650 259 684
rect 194 616 205 650
rect 239 616 259 650
rect 194 582 259 616
rect 194 548 205 582
rect 239 548 259 582
rect 194 514 259 548
rect 194 480 205 514
rect 239 480 259 514
rect 194 447 259 480
rect 209 417 259 447
rect 359 737 415 751
rect 359 703 370 737
rect 404 703 415 737
rect 359 669 415 703
rect 359 635 370 669
rect 404 635 415 669
rect 359 601 415 635
rect 359 567 370 601
rect 404 567 415 601
rect 359 533 415 567
rect 359 499 370 533
rect 404 499 415 533
rect 359 465 415 499
rect 359 431 370 465
rect 404 431 415 465
rect 359 417 415 431
rect 515 737 571 751
rect 515 703 526 737
rect 560 703 571 737
rect 515 669 571 703
rect 515 635 526 669
rect 560 635 571 669
rect 515 601 571 635
rect 515 567 526 601
rect 560 567 571 601
rect 515 533 571 567
rect 515 499 526 533
rect 560 499 571 533
rect 515 465 571 499
rect 515 431 526 465
rect 560 431 571 465
rect 515 417 571 431
rect 671 737 728 751
rect 671 703 682 737
rect 716 703 728 737
rect 671 669 728 703
rect 671 635 682 669
rect 716 635 728 669
rect 671 601 728 635
rect 671 567 682 601
rect 716 567 728 601
rect 671 533 728 567
rect 671 499 682 533
rect 716 499 728 533
rect 671 465 728 499
rect 671 431 682 465
rect 716 431 728 465
rect 671 417 728 431
<< mvndiffc >>
rect 49 145 83 179
rect 205 145 239 179
rect 370 145 404 179
rect 526 145 560 179
rect 682 145 716 179
rect 838 145 872 179
<< mvpdiffc >>
rect 49 684 83 718
rect 49 616 83 650
rect 49 548 83 582
rect 49 480 83 514
rect 205 684 239 718
rect 205 616 239 650
rect 205 548 239 582
rect 205 480 239 514
rect 370 703 404 737
rect 370 635 404 669
rect 370 567 404 601
rect 370 499 404 533
rect 370 431 404 465
rect 526 703 560 737
rect 526 635 560 669
rect 526 567 560 601
rect 526 499 560 533
rect 526 431 560 465
rect 682 703 716 737
rect 682 635 716 669
rect 682 567 716 601
rect 682 499 716 533
rect 682 431 716 465
<< poly >>
rect 94 751 194 777
rect 259 751 359 777
rect 415 751 515 777
rect 571 751 671 777
rect 94 289 194 447
rect 94 255 127 289
rect 161 255 194 289
rect 94 217 194 255
rect 259 299 359 417
rect 415 299 515 417
rect 571 299 671 417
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
rect 49 718 83 734
rect 49 650 83 684
rect 49 582 83 616
rect 49 514 83 548
rect 49 179 83 480
rect 205 718 239 797
rect 205 650 239 684
rect 205 582 239 616
rect 205 514 239 548
rect 205 464 239 480
rect 370 737 404 753
rect 370 669 404 703
rect 370 601 404 635
rect 370 533 404 567
rect 370 465 404 499
rect 370 350 404 431
rect 526 737 560 797
rect 526 669 560 703
rect 526 601 560 635
rect 526 533 560 567
rect 526 465 560 499
rect 526 415 560 431
rect 682 737 716 753
rect 682 669 716 703
rect 682 601 716 635
rect 682 533 716 567
rect 682 465 716 499
rect 127 289 161 350
rect 370 316 449 350
rect 127 239 161 255
rect 292 289 326 306
rect 49 128 83 145
rect 205 179 239 195
rect 205 17 239 145
rect 292 128 326 255
rect 370 276 404 316
rect 682 276 716 431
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
string MASKHINTS_PSDM 0 422 12 776 0 392 184 422 753 392 960 776 0 303 960 392
<< end >>
