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
rect 94 479 194 751
rect 250 479 350 751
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
rect 37 734 94 751
rect 37 700 49 734
rect 83 700 94 734
rect 37 666 94 700
rect 37 632 49 666
rect 83 632 94 666
rect 37 598 94 632
rect 37 564 49 598
rect 83 564 94 598
rect 37 530 94 564
rect 37 496 49 530
rect 83 496 94 530
rect 37 479 94 496
rect 194 734 250 751
rect 194 700 205 734
rect 239 700 250 734
rect 194 666 250 700
rect 194 632 205 666
rect 239 632 250 666
rect 194 598 250 632
rect 194 564 205 598
rect 239 564 250 598
rect 194 530 250 564
rect 194 496 205 530
rect 239 496 250 530
rect 194 479 250 496
rect 350 734 407 751
rect 350 700 361 734
rect 395 700 407 734
rect 350 666 407 700
rect 350 632 361 666
rect 395 632 407 666
rect 350 598 407 632
rect 350 564 361 598
rect 395 564 407 598
rect 350 530 407 564
rect 350 496 361 530
rect 395 496 407 530
rect 350 479 407 496
<< mvndiffc >>
rect 49 145 83 179
rect 205 145 239 179
rect 361 145 395 179
<< mvpdiffc >>
rect 49 700 83 734
rect 49 632 83 666
rect 49 564 83 598
rect 49 496 83 530
rect 205 700 239 734
rect 205 632 239 666
rect 205 564 239 598
rect 205 496 239 530
rect 361 700 395 734
rect 361 632 395 666
rect 361 564 395 598
rect 361 496 395 530
<< poly >>
rect 94 751 194 777
rect 250 751 350 777
rect 94 299 194 479
rect 250 299 350 479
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
rect 49 734 83 797
rect 49 666 83 700
rect 49 598 83 632
rect 49 530 83 564
rect 49 480 83 496
rect 205 734 239 750
rect 205 666 239 700
rect 205 598 239 632
rect 205 530 239 564
rect 205 350 239 496
rect 361 734 395 797
rect 361 666 395 700
rect 361 598 395 632
rect 361 530 395 564
rect 361 480 395 496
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
string MASKHINTS_PSDM 0 454 12 776 432 454 480 776 0 303 480 454
<< end >>
