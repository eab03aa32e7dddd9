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
rect 94 487 194 751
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
rect 194 738 251 751
rect 194 704 205 738
rect 239 704 251 738
rect 194 670 251 704
rect 194 636 205 670
rect 239 636 251 670
rect 194 602 251 636
rect 194 568 205 602
rect 239 568 251 602
rect 194 534 251 568
rect 194 500 205 534
rect 239 500 251 534
rect 194 487 251 500
<< mvndiffc >>
rect 49 145 83 179
rect 205 145 239 179
<< mvpdiffc >>
rect 49 704 83 738
rect 49 636 83 670
rect 49 568 83 602
rect 49 500 83 534
rect 205 704 239 738
rect 205 636 239 670
rect 205 568 239 602
rect 205 500 239 534
<< poly >>
rect 94 751 194 777
rect 94 289 194 487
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
rect 49 738 83 797
rect 49 670 83 704
rect 49 602 83 636
rect 49 534 83 568
rect 49 484 83 500
rect 205 738 239 754
rect 205 670 239 704
rect 205 602 239 636
rect 205 534 239 568
rect 205 350 239 500
rect 127 289 161 350
rect 127 239 161 255
rect 205 242 257 350
rect 49 179 83 195
rect 49 17 83 145
rect 205 179 239 242
rect 205 129 239 145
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
flabel locali s 127 239 161 350 0 FreeSans 54 0 0 0 A
port 1 nsew signal input
flabel locali s 223 242 257 350 0 FreeSans 54 0 0 0 Y
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 288 814
string LEFclass CORE
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI 0 0 288 70
string MASKHINTS_HVNTM 0 254 288 303
string MASKHINTS_NSDM 0 242 288 303 0 82 12 242 276 82 288 242 0 38 288 82
string MASKHINTS_PSDM 0 462 12 776 276 462 288 776 0 303 288 462
<< end >>
