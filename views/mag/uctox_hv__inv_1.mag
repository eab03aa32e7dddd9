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
rect 94 447 194 751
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
rect 194 718 251 751
rect 194 684 205 718
rect 239 684 251 718
rect 194 650 251 684
rect 194 616 205 650
rect 239 616 251 650
rect 194 582 251 616
rect 194 548 205 582
rect 239 548 251 582
rect 194 514 251 548
rect 194 480 205 514
rect 239 480 251 514
rect 194 447 251 480
<< mvndiffc >>
rect 49 145 83 179
rect 205 145 239 179
<< mvpdiffc >>
rect 49 684 83 718
rect 49 616 83 650
rect 49 548 83 582
rect 49 480 83 514
rect 205 684 239 718
rect 205 616 239 650
rect 205 548 239 582
rect 205 480 239 514
<< poly >>
rect 94 751 194 777
rect 94 289 194 447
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
rect 49 718 83 797
rect 49 650 83 684
rect 49 582 83 616
rect 49 514 83 548
rect 49 464 83 480
rect 205 718 239 734
rect 205 650 239 684
rect 205 582 239 616
rect 205 514 239 548
rect 205 350 239 480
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
string MASKHINTS_PSDM 0 422 12 776 276 422 288 776 0 303 288 422
<< end >>
