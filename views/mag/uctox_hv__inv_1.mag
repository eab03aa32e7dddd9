magic
tech sky130A
magscale 1 2
timestamp 1577836800
<< checkpaint >>
rect -1260 -1308 1548 2122
<< nwell >>
rect 0 313 288 852
<< pwell >>
rect 0 0 288 313
<< mvnmos >>
rect 94 107 194 227
<< mvpmos >>
rect 94 439 194 751
<< mvndiff >>
rect 37 218 94 227
rect 37 184 49 218
rect 83 184 94 218
rect 37 150 94 184
rect 37 116 49 150
rect 83 116 94 150
rect 37 107 94 116
rect 194 218 251 227
rect 194 184 205 218
rect 239 184 251 218
rect 194 150 251 184
rect 194 116 205 150
rect 239 116 251 150
rect 194 107 251 116
<< mvpdiff >>
rect 37 714 94 751
rect 37 680 49 714
rect 83 680 94 714
rect 37 646 94 680
rect 37 612 49 646
rect 83 612 94 646
rect 37 578 94 612
rect 37 544 49 578
rect 83 544 94 578
rect 37 510 94 544
rect 37 476 49 510
rect 83 476 94 510
rect 37 439 94 476
rect 194 714 251 751
rect 194 680 205 714
rect 239 680 251 714
rect 194 646 251 680
rect 194 612 205 646
rect 239 612 251 646
rect 194 578 251 612
rect 194 544 205 578
rect 239 544 251 578
rect 194 510 251 544
rect 194 476 205 510
rect 239 476 251 510
rect 194 439 251 476
<< mvndiffc >>
rect 49 184 83 218
rect 49 116 83 150
rect 205 184 239 218
rect 205 116 239 150
<< mvpdiffc >>
rect 49 680 83 714
rect 49 612 83 646
rect 49 544 83 578
rect 49 476 83 510
rect 205 680 239 714
rect 205 612 239 646
rect 205 544 239 578
rect 205 476 239 510
<< poly >>
rect 94 751 194 777
rect 94 299 194 439
rect 94 265 127 299
rect 161 265 194 299
rect 94 227 194 265
rect 94 81 194 107
<< polycont >>
rect 127 265 161 299
<< locali >>
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 288 831
rect 49 714 83 797
rect 49 646 83 680
rect 49 578 83 612
rect 49 510 83 544
rect 49 460 83 476
rect 205 714 257 730
rect 239 680 257 714
rect 205 646 257 680
rect 239 612 257 646
rect 205 578 257 612
rect 239 544 257 578
rect 205 510 257 544
rect 239 476 257 510
rect 127 299 161 316
rect 127 249 161 265
rect 49 218 83 234
rect 49 150 83 184
rect 49 17 83 116
rect 205 218 257 476
rect 239 184 257 218
rect 205 150 257 184
rect 239 116 257 150
rect 205 100 257 116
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
flabel nwell s 0 313 288 814 0 FreeSans 1344 0 0 0 VPB
port 4 nsew power bidirectional
flabel pwell s 0 0 288 313 0 FreeSans 1600 0 0 0 VNB
port 3 nsew ground bidirectional
flabel locali s 205 100 257 730 0 FreeSans 54 0 0 0 Y
port 6 nsew signal output
flabel locali s 127 249 161 316 0 FreeSans 54 0 0 0 A
port 1 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 288 814
string LEFclass CORE
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI 0 0 288 70
string MASKHINTS_HVNTM 0 264 288 313
string MASKHINTS_NSDM 0 252 288 313 0 82 12 252 276 82 288 252 0 38 288 82
string MASKHINTS_PSDM 0 414 12 776 276 414 288 776 0 313 288 414
<< end >>
