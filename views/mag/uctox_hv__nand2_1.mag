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
rect 90 545 190 751
rect 255 545 355 751
rect 411 545 511 751
rect 576 545 676 751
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
rect 37 733 90 751
rect 37 699 45 733
rect 79 699 90 733
rect 37 665 90 699
rect 37 631 45 665
rect 79 631 90 665
rect 37 597 90 631
rect 37 563 45 597
rect 79 563 90 597
rect 37 545 90 563
rect 190 733 255 751
rect 190 699 201 733
rect 235 699 255 733
rect 190 665 255 699
rect 190 631 201 665
rect 235 631 255 665
rect 190 597 255 631
rect 190 563 201 597
rect 235 563 255 597
rect 190 545 255 563
rect 355 733 411 751
rect 355 699 366 733
rect 400 699 411 733
rect 355 665 411 699
rect 355 631 366 665
rect 400 631 411 665
rect 355 597 411 631
rect 355 563 366 597
rect 400 563 411 597
rect 355 545 411 563
rect 511 733 576 751
rect 511 699 522 733
rect 556 699 576 733
rect 511 665 576 699
rect 511 631 522 665
rect 556 631 576 665
rect 511 597 576 631
rect 511 563 522 597
rect 556 563 576 597
rect 511 545 576 563
rect 676 733 729 751
rect 676 699 687 733
rect 721 699 729 733
rect 676 665 729 699
rect 676 631 687 665
rect 721 631 729 665
rect 676 597 729 631
rect 676 563 687 597
rect 721 563 729 597
rect 676 545 729 563
<< mvndiffc >>
rect 45 134 79 168
rect 366 145 400 179
rect 687 134 721 168
<< mvpdiffc >>
rect 45 699 79 733
rect 45 631 79 665
rect 45 563 79 597
rect 201 699 235 733
rect 201 631 235 665
rect 201 563 235 597
rect 366 699 400 733
rect 366 631 400 665
rect 366 563 400 597
rect 522 699 556 733
rect 522 631 556 665
rect 522 563 556 597
rect 687 699 721 733
rect 687 631 721 665
rect 687 563 721 597
<< poly >>
rect 90 751 190 777
rect 255 751 355 777
rect 411 751 511 777
rect 576 751 676 777
rect 90 289 190 545
rect 90 255 123 289
rect 157 255 190 289
rect 90 195 190 255
rect 255 299 355 545
rect 411 299 511 545
rect 255 289 511 299
rect 255 255 444 289
rect 478 255 511 289
rect 255 245 511 255
rect 255 217 355 245
rect 411 217 511 245
rect 576 289 676 545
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
rect 45 733 79 797
rect 45 665 79 699
rect 45 597 79 631
rect 45 547 79 563
rect 201 733 235 749
rect 201 665 235 699
rect 201 597 235 631
rect 127 306 161 350
rect 123 289 161 306
rect 157 255 161 289
rect 123 242 161 255
rect 201 276 235 563
rect 366 733 400 797
rect 366 665 400 699
rect 366 597 400 631
rect 366 547 400 563
rect 522 733 556 749
rect 522 665 556 699
rect 522 597 556 631
rect 415 306 449 350
rect 415 289 478 306
rect 201 242 257 276
rect 415 255 444 289
rect 415 242 478 255
rect 45 168 79 184
rect 45 17 79 134
rect 123 128 157 242
rect 201 202 235 242
rect 444 239 478 242
rect 522 202 556 563
rect 687 733 721 797
rect 687 665 721 699
rect 687 597 721 631
rect 687 547 721 563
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
flabel locali s 415 242 449 350 0 FreeSans 54 0 0 0 A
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
string MASKHINTS_PSDM 0 520 12 776 754 520 768 776 0 303 768 520
<< end >>
