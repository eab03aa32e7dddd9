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
rect 90 107 190 195
rect 255 107 355 217
rect 411 107 511 217
rect 576 107 676 195
<< mvpmos >>
rect 90 559 190 751
rect 255 559 355 751
rect 411 559 511 751
rect 576 559 676 751
<< mvndiff >>
rect 205 195 255 217
rect 37 168 90 195
rect 37 134 45 168
rect 79 134 90 168
rect 37 107 90 134
rect 190 107 255 195
rect 355 179 411 217
rect 355 145 366 179
rect 400 145 411 179
rect 355 107 411 145
rect 511 195 561 217
rect 511 107 576 195
rect 676 168 729 195
rect 676 134 687 168
rect 721 134 729 168
rect 676 107 729 134
<< mvpdiff >>
rect 37 706 90 751
rect 37 672 45 706
rect 79 672 90 706
rect 37 638 90 672
rect 37 604 45 638
rect 79 604 90 638
rect 37 559 90 604
rect 190 740 255 751
rect 190 706 201 740
rect 235 706 255 740
rect 190 672 255 706
rect 190 638 201 672
rect 235 638 255 672
rect 190 604 255 638
rect 190 570 201 604
rect 235 570 255 604
rect 190 559 255 570
rect 355 740 411 751
rect 355 706 366 740
rect 400 706 411 740
rect 355 672 411 706
rect 355 638 366 672
rect 400 638 411 672
rect 355 604 411 638
rect 355 570 366 604
rect 400 570 411 604
rect 355 559 411 570
rect 511 740 576 751
rect 511 706 522 740
rect 556 706 576 740
rect 511 672 576 706
rect 511 638 522 672
rect 556 638 576 672
rect 511 604 576 638
rect 511 570 522 604
rect 556 570 576 604
rect 511 559 576 570
rect 676 706 729 751
rect 676 672 687 706
rect 721 672 729 706
rect 676 638 729 672
rect 676 604 687 638
rect 721 604 729 638
rect 676 559 729 604
<< mvndiffc >>
rect 45 134 79 168
rect 366 145 400 179
rect 687 134 721 168
<< mvpdiffc >>
rect 45 672 79 706
rect 45 604 79 638
rect 201 706 235 740
rect 201 638 235 672
rect 201 570 235 604
rect 366 706 400 740
rect 366 638 400 672
rect 366 570 400 604
rect 522 706 556 740
rect 522 638 556 672
rect 522 570 556 604
rect 687 672 721 706
rect 687 604 721 638
<< poly >>
rect 90 751 190 777
rect 255 751 355 777
rect 411 751 511 777
rect 576 751 676 777
rect 90 289 190 559
rect 90 255 123 289
rect 157 255 190 289
rect 90 195 190 255
rect 255 299 355 559
rect 411 299 511 559
rect 255 289 511 299
rect 255 255 444 289
rect 478 255 511 289
rect 255 245 511 255
rect 255 217 355 245
rect 411 217 511 245
rect 576 289 676 559
rect 576 255 609 289
rect 643 255 676 289
rect 576 195 676 255
rect 90 81 190 107
rect 255 81 355 107
rect 411 81 511 107
rect 576 81 676 107
<< polycont >>
rect 123 255 157 289
rect 444 255 478 289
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
rect 45 706 79 797
rect 45 638 79 672
rect 45 588 79 604
rect 201 740 235 756
rect 201 672 235 706
rect 201 604 235 638
rect 127 306 161 350
rect 123 289 161 306
rect 157 255 161 289
rect 123 242 161 255
rect 201 276 235 570
rect 366 740 400 797
rect 366 672 400 706
rect 366 604 400 638
rect 366 554 400 570
rect 522 740 556 756
rect 522 672 556 706
rect 522 604 556 638
rect 687 706 721 797
rect 687 638 721 672
rect 687 588 721 604
rect 319 276 353 350
rect 444 289 478 306
rect 201 242 257 276
rect 319 255 444 276
rect 319 242 478 255
rect 45 168 79 184
rect 45 17 79 134
rect 123 128 157 242
rect 201 202 235 242
rect 444 239 478 242
rect 522 202 556 570
rect 201 179 556 202
rect 201 168 366 179
rect 400 168 556 179
rect 609 289 643 306
rect 366 129 400 145
rect 609 128 643 255
rect 687 168 721 184
rect 687 17 721 134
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
rect 123 94 157 128
rect 609 94 643 128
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
rect 111 128 655 134
rect 111 94 123 128
rect 157 94 609 128
rect 643 94 655 128
rect 111 88 655 94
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
flabel locali s 319 242 353 350 0 FreeSans 54 0 0 0 A
port 1 nsew signal input
flabel locali s 127 242 161 350 0 FreeSans 54 0 0 0 B
port 2 nsew signal input
flabel locali s 223 242 257 276 0 FreeSans 54 0 0 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 768 814
string LEFclass CORE
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI 766 70 768 303 0 0 768 70
string MASKHINTS_HVNTM 0 254 768 303 0 232 168 254 598 232 768 254 766 70 768 232
string MASKHINTS_NSDM 0 242 768 303 0 220 180 242 586 220 768 242 0 82 12 220 754 82 768 220 0 38 768 82
string MASKHINTS_PSDM 0 534 12 776 754 534 768 776 0 303 768 534
<< end >>
