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
rect 90 387 190 751
rect 255 387 355 751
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
rect 37 722 90 751
rect 37 688 45 722
rect 79 688 90 722
rect 37 654 90 688
rect 37 620 45 654
rect 79 620 90 654
rect 37 586 90 620
rect 37 552 45 586
rect 79 552 90 586
rect 37 518 90 552
rect 37 484 45 518
rect 79 484 90 518
rect 37 450 90 484
rect 37 416 45 450
rect 79 416 90 450
rect 37 387 90 416
rect 190 722 255 751
rect 190 688 201 722
rect 235 688 255 722
rect 190 654 255 688
rect 190 620 201 654
rect 235 620 255 654
rect 190 586 255 620
rect 190 552 201 586
rect 235 552 255 586
rect 190 518 255 552
rect 190 484 201 518
rect 235 484 255 518
rect 190 450 255 484
rect 190 416 201 450
rect 235 416 255 450
rect 190 387 255 416
rect 355 722 408 751
rect 355 688 366 722
rect 400 688 408 722
rect 355 654 408 688
rect 355 620 366 654
rect 400 620 408 654
rect 355 586 408 620
rect 355 552 366 586
rect 400 552 408 586
rect 355 518 408 552
rect 355 484 366 518
rect 400 484 408 518
rect 355 450 408 484
rect 355 416 366 450
rect 400 416 408 450
rect 355 387 408 416
<< mvndiffc >>
rect 45 134 79 168
rect 366 145 400 179
rect 687 134 721 168
<< mvpdiffc >>
rect 45 688 79 722
rect 45 620 79 654
rect 45 552 79 586
rect 45 484 79 518
rect 45 416 79 450
rect 201 688 235 722
rect 201 620 235 654
rect 201 552 235 586
rect 201 484 235 518
rect 201 416 235 450
rect 366 688 400 722
rect 366 620 400 654
rect 366 552 400 586
rect 366 484 400 518
rect 366 416 400 450
<< poly >>
rect 90 751 190 777
rect 255 751 355 777
rect 90 289 190 387
rect 90 255 123 289
rect 157 255 190 289
rect 90 195 190 255
rect 255 299 355 387
rect 255 289 511 299
rect 255 255 444 289
rect 478 255 511 289
rect 255 245 511 255
rect 255 217 355 245
rect 411 217 511 245
rect 576 289 676 299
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
rect 45 722 79 797
rect 45 654 79 688
rect 45 586 79 620
rect 45 518 79 552
rect 45 450 79 484
rect 45 400 79 416
rect 201 722 235 738
rect 201 654 235 688
rect 201 586 235 620
rect 201 518 235 552
rect 201 450 235 484
rect 127 306 161 350
rect 123 289 161 306
rect 157 255 161 289
rect 123 242 161 255
rect 201 276 235 416
rect 366 722 400 797
rect 366 654 400 688
rect 366 586 400 620
rect 366 518 400 552
rect 366 450 400 484
rect 366 400 400 416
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
rect 609 289 643 306
rect 201 179 400 202
rect 201 168 366 179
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
string MASKHINTS_PSDM 0 362 12 776 433 362 768 776 0 303 768 362
<< end >>
