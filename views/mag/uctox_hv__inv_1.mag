magic
tech sky130A
magscale 1 2
timestamp 1577836800
<< checkpaint >>
rect -1260 -1308 1548 2122
<< nwell >>
rect 0 303 288 852
<< pwell >>
rect 0 0 288 303
<< mvnmos >>
rect 94 107 194 217
<< mvpmos >>
rect 94 465 194 751
<< mvndiff >>
rect 37 179 94 217
rect 37 145 49 179
rect 83 145 94 179
rect 37 107 94 145
rect 194 179 251 217
rect 194 145 205 179
rect 239 145 251 179
rect 194 107 251 145
<< mvpdiff >>
rect 37 727 94 751
rect 37 693 49 727
rect 83 693 94 727
rect 37 659 94 693
rect 37 625 49 659
rect 83 625 94 659
rect 37 591 94 625
rect 37 557 49 591
rect 83 557 94 591
rect 37 523 94 557
rect 37 489 49 523
rect 83 489 94 523
rect 37 465 94 489
rect 194 727 251 751
rect 194 693 205 727
rect 239 693 251 727
rect 194 659 251 693
rect 194 625 205 659
rect 239 625 251 659
rect 194 591 251 625
rect 194 557 205 591
rect 239 557 251 591
rect 194 523 251 557
rect 194 489 205 523
rect 239 489 251 523
rect 194 465 251 489
<< mvndiffc >>
rect 49 145 83 179
rect 205 145 239 179
<< mvpdiffc >>
rect 49 693 83 727
rect 49 625 83 659
rect 49 557 83 591
rect 49 489 83 523
rect 205 693 239 727
rect 205 625 239 659
rect 205 557 239 591
rect 205 489 239 523
<< poly >>
rect 94 751 194 777
rect 94 289 194 465
rect 94 255 127 289
rect 161 255 194 289
rect 94 217 194 255
rect 94 81 194 107
<< polycont >>
rect 127 255 161 289
<< locali >>
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 288 831
rect 49 727 83 797
rect 49 659 83 693
rect 49 591 83 625
rect 49 523 83 557
rect 49 473 83 489
rect 205 727 257 743
rect 239 693 257 727
rect 205 659 257 693
rect 239 625 257 659
rect 205 591 257 625
rect 239 557 257 591
rect 205 523 257 557
rect 239 489 257 523
rect 127 289 161 306
rect 127 239 161 255
rect 49 179 83 195
rect 49 17 83 145
rect 205 179 257 489
rect 239 145 257 179
rect 205 129 257 145
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 288 17
<< viali >>
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
<< metal1 >>
rect 0 831 288 862
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 288 831
rect 0 766 288 797
rect 0 17 288 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 288 17
rect 0 -48 288 -17
<< labels >>
flabel metal1 s 0 -48 288 48 0 FreeSans 224 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 s 0 766 288 862 0 FreeSans 224 0 0 0 VPWR
port 5 nsew power bidirectional
flabel nwell s 0 303 288 814 0 FreeSans 1344 0 0 0 VPB
port 4 nsew power bidirectional
flabel pwell s 0 0 288 303 0 FreeSans 1600 0 0 0 VNB
port 3 nsew ground bidirectional
flabel locali s 205 129 257 743 0 FreeSans 54 0 0 0 Y
port 6 nsew signal output
flabel locali s 127 239 161 306 0 FreeSans 54 0 0 0 A
port 1 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 288 814
string LEFclass CORE
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI 0 0 288 70
string MASKHINTS_HVNTM 0 254 288 303
string MASKHINTS_NSDM 0 242 288 303 0 82 12 242 276 82 288 242 0 38 288 82
string MASKHINTS_PSDM 0 440 12 776 276 440 288 776 0 303 288 440
<< end >>
