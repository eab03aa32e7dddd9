magic
tech sky130A
magscale 1 2
timestamp 1577836800
<< checkpaint >>
rect -1260 -1308 2028 2122
<< nwell >>
rect 0 303 768 852
<< pwell >>
rect 0 0 768 303
<< mvnmos >>
rect 90 107 190 217
rect 255 107 355 217
<< mvpmos >>
rect 90 567 190 751
rect 255 473 355 751
rect 411 473 511 751
rect 576 567 676 751
<< mvndiff >>
rect 37 179 90 217
rect 37 145 45 179
rect 79 145 90 179
rect 37 107 90 145
rect 190 179 255 217
rect 190 145 201 179
rect 235 145 255 179
rect 190 107 255 145
rect 355 179 408 217
rect 355 145 366 179
rect 400 145 408 179
rect 355 107 408 145
<< mvpdiff >>
rect 37 710 90 751
rect 37 676 45 710
rect 79 676 90 710
rect 37 642 90 676
rect 37 608 45 642
rect 79 608 90 642
rect 37 567 90 608
rect 190 567 255 751
rect 205 473 255 567
rect 355 731 411 751
rect 355 697 366 731
rect 400 697 411 731
rect 355 663 411 697
rect 355 629 366 663
rect 400 629 411 663
rect 355 595 411 629
rect 355 561 366 595
rect 400 561 411 595
rect 355 527 411 561
rect 355 493 366 527
rect 400 493 411 527
rect 355 473 411 493
rect 511 567 576 751
rect 676 710 729 751
rect 676 676 687 710
rect 721 676 729 710
rect 676 642 729 676
rect 676 608 687 642
rect 721 608 729 642
rect 676 567 729 608
rect 511 473 561 567
<< mvndiffc >>
rect 45 145 79 179
rect 201 145 235 179
rect 366 145 400 179
<< mvpdiffc >>
rect 45 676 79 710
rect 45 608 79 642
rect 366 697 400 731
rect 366 629 400 663
rect 366 561 400 595
rect 366 493 400 527
rect 687 676 721 710
rect 687 608 721 642
<< poly >>
rect 90 751 190 777
rect 255 751 355 777
rect 411 751 511 777
rect 576 751 676 777
rect 90 289 190 567
rect 90 255 123 289
rect 157 255 190 289
rect 90 217 190 255
rect 255 299 355 473
rect 411 299 511 473
rect 255 289 511 299
rect 255 255 288 289
rect 322 255 511 289
rect 255 245 511 255
rect 576 289 676 567
rect 576 255 609 289
rect 643 255 676 289
rect 576 245 676 255
rect 255 217 355 245
rect 90 81 190 107
rect 255 81 355 107
<< polycont >>
rect 123 255 157 289
rect 288 255 322 289
rect 609 255 643 289
<< locali >>
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 703 831
rect 737 797 768 831
rect 45 710 79 797
rect 45 642 79 676
rect 45 592 79 608
rect 366 731 400 747
rect 366 663 400 697
rect 366 595 400 629
rect 687 710 721 797
rect 687 642 721 676
rect 687 592 721 608
rect 366 527 400 561
rect 366 424 400 493
rect 123 350 157 390
rect 201 390 400 424
rect 123 289 161 350
rect 157 255 161 289
rect 123 242 161 255
rect 123 239 157 242
rect 201 202 235 390
rect 288 289 322 306
rect 609 289 643 390
rect 322 255 545 276
rect 288 242 545 255
rect 288 239 322 242
rect 45 179 79 195
rect 45 17 79 145
rect 201 179 257 202
rect 235 145 257 179
rect 201 129 257 145
rect 223 94 257 129
rect 366 179 400 195
rect 511 168 545 242
rect 609 239 643 255
rect 366 17 400 145
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 768 17
<< viali >>
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
rect 511 797 545 831
rect 607 797 641 831
rect 703 797 737 831
rect 123 390 157 424
rect 609 390 643 424
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
<< metal1 >>
rect 0 831 768 862
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 703 831
rect 737 797 768 831
rect 0 766 768 797
rect 111 424 655 430
rect 111 390 123 424
rect 157 390 609 424
rect 643 390 655 424
rect 111 384 655 390
rect 0 17 768 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 768 17
rect 0 -48 768 -17
<< labels >>
flabel metal1 s 0 -48 768 48 0 FreeSans 224 0 0 0 VGND
port 3 nsew ground bidirectional
flabel metal1 s 0 766 768 862 0 FreeSans 224 0 0 0 VPWR
port 6 nsew power bidirectional
flabel nwell s 0 303 768 814 0 FreeSans 1344 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell s 0 0 768 303 0 FreeSans 1600 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali s 511 168 545 276 0 FreeSans 54 0 0 0 A
port 1 nsew signal input
flabel locali s 127 242 161 350 0 FreeSans 54 0 0 0 B
port 2 nsew signal input
flabel locali s 223 94 257 202 0 FreeSans 54 0 0 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 768 814
string LEFclass CORE
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI 445 70 768 303 0 0 768 70
string MASKHINTS_HVNTM 0 254 768 303 445 70 768 254
string MASKHINTS_NSDM 0 242 768 303 0 82 12 242 433 82 768 242 0 38 768 82
string MASKHINTS_PSDM 0 542 12 776 754 542 768 776 0 448 180 542 586 448 768 542 0 303 768 448
<< end >>
