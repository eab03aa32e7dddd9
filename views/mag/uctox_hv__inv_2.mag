magic
tech sky130A
magscale 1 2
timestamp 1577836800
<< checkpaint >>
rect -1260 -1308 1740 2122
<< nwell >>
rect 0 303 480 852
<< pwell >>
rect 0 0 480 303
<< mvnmos >>
rect 94 107 194 217
rect 250 107 350 217
<< mvpmos >>
rect 94 431 194 751
rect 250 431 350 751
<< mvndiff >>
rect 37 179 94 217
rect 37 145 49 179
rect 83 145 94 179
rect 37 107 94 145
rect 194 179 250 217
rect 194 145 205 179
rect 239 145 250 179
rect 194 107 250 145
rect 350 179 407 217
rect 350 145 361 179
rect 395 145 407 179
rect 350 107 407 145
<< mvpdiff >>
rect 37 710 94 751
rect 37 676 49 710
rect 83 676 94 710
rect 37 642 94 676
rect 37 608 49 642
rect 83 608 94 642
rect 37 574 94 608
rect 37 540 49 574
rect 83 540 94 574
rect 37 506 94 540
rect 37 472 49 506
rect 83 472 94 506
rect 37 431 94 472
rect 194 710 250 751
rect 194 676 205 710
rect 239 676 250 710
rect 194 642 250 676
rect 194 608 205 642
rect 239 608 250 642
rect 194 574 250 608
rect 194 540 205 574
rect 239 540 250 574
rect 194 506 250 540
rect 194 472 205 506
rect 239 472 250 506
rect 194 431 250 472
rect 350 710 407 751
rect 350 676 361 710
rect 395 676 407 710
rect 350 642 407 676
rect 350 608 361 642
rect 395 608 407 642
rect 350 574 407 608
rect 350 540 361 574
rect 395 540 407 574
rect 350 506 407 540
rect 350 472 361 506
rect 395 472 407 506
rect 350 431 407 472
<< mvndiffc >>
rect 49 145 83 179
rect 205 145 239 179
rect 361 145 395 179
<< mvpdiffc >>
rect 49 676 83 710
rect 49 608 83 642
rect 49 540 83 574
rect 49 472 83 506
rect 205 676 239 710
rect 205 608 239 642
rect 205 540 239 574
rect 205 472 239 506
rect 361 676 395 710
rect 361 608 395 642
rect 361 540 395 574
rect 361 472 395 506
<< poly >>
rect 94 751 194 777
rect 250 751 350 777
rect 94 299 194 431
rect 250 299 350 431
rect 94 289 350 299
rect 94 255 127 289
rect 161 255 350 289
rect 94 245 350 255
rect 94 217 194 245
rect 250 217 350 245
rect 94 81 194 107
rect 250 81 350 107
<< polycont >>
rect 127 255 161 289
<< locali >>
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 480 831
rect 49 710 83 797
rect 49 642 83 676
rect 49 574 83 608
rect 49 506 83 540
rect 49 456 83 472
rect 205 710 239 726
rect 205 642 239 676
rect 205 574 239 608
rect 205 506 239 540
rect 205 350 239 472
rect 361 710 395 797
rect 361 642 395 676
rect 361 574 395 608
rect 361 506 395 540
rect 361 456 395 472
rect 127 289 161 350
rect 127 239 161 255
rect 205 242 257 350
rect 49 179 83 195
rect 49 17 83 145
rect 205 179 239 242
rect 205 129 239 145
rect 361 179 395 195
rect 361 17 395 145
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 480 17
<< viali >>
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
<< metal1 >>
rect 0 831 480 862
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 480 831
rect 0 766 480 797
rect 0 17 480 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 480 17
rect 0 -48 480 -17
<< labels >>
flabel metal1 s 0 -48 480 48 0 FreeSans 224 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 s 0 766 480 862 0 FreeSans 224 0 0 0 VPWR
port 5 nsew power bidirectional
flabel nwell s 0 303 480 814 0 FreeSans 1344 0 0 0 VPB
port 4 nsew power bidirectional
flabel pwell s 0 0 480 303 0 FreeSans 1600 0 0 0 VNB
port 3 nsew ground bidirectional
flabel locali s 127 239 161 350 0 FreeSans 54 0 0 0 A
port 1 nsew signal input
flabel locali s 223 242 257 350 0 FreeSans 54 0 0 0 Y
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 480 814
string LEFclass CORE
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI 444 70 480 303 0 0 480 70
string MASKHINTS_HVNTM 0 254 480 303 444 70 480 254
string MASKHINTS_NSDM 0 242 480 303 0 82 12 242 432 82 480 242 0 38 480 82
string MASKHINTS_PSDM 0 406 12 776 432 406 480 776 0 303 480 406
<< end >>
