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
rect 94 107 194 195
rect 259 107 359 217
<< mvpmos >>
rect 94 577 194 751
rect 259 577 359 751
<< mvndiff >>
rect 209 195 259 217
rect 37 168 94 195
rect 37 134 49 168
rect 83 134 94 168
rect 37 107 94 134
rect 194 107 259 195
rect 359 179 416 217
rect 359 145 370 179
rect 404 145 416 179
rect 359 107 416 145
<< mvpdiff >>
rect 37 715 94 751
rect 37 681 49 715
rect 83 681 94 715
rect 37 647 94 681
rect 37 613 49 647
rect 83 613 94 647
rect 37 577 94 613
rect 194 715 259 751
rect 194 681 205 715
rect 239 681 259 715
rect 194 647 259 681
rect 194 613 205 647
rect 239 613 259 647
rect 194 577 259 613
rect 359 715 416 751
rect 359 681 370 715
rect 404 681 416 715
rect 359 647 416 681
rect 359 613 370 647
rect 404 613 416 647
rect 359 577 416 613
<< mvndiffc >>
rect 49 134 83 168
rect 370 145 404 179
<< mvpdiffc >>
rect 49 681 83 715
rect 49 613 83 647
rect 205 681 239 715
rect 205 613 239 647
rect 370 681 404 715
rect 370 613 404 647
<< poly >>
rect 94 751 194 777
rect 259 751 359 777
rect 94 289 194 577
rect 94 255 127 289
rect 161 255 194 289
rect 94 195 194 255
rect 259 289 359 577
rect 259 255 292 289
rect 326 255 359 289
rect 259 217 359 255
rect 94 81 194 107
rect 259 81 359 107
<< polycont >>
rect 127 255 161 289
rect 292 255 326 289
<< locali >>
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 480 831
rect 49 715 83 797
rect 49 647 83 681
rect 49 597 83 613
rect 205 715 239 731
rect 205 647 239 681
rect 127 289 161 350
rect 127 239 161 255
rect 205 276 239 613
rect 370 715 404 797
rect 370 647 404 681
rect 370 597 404 613
rect 319 306 353 350
rect 292 289 353 306
rect 205 242 257 276
rect 326 255 353 289
rect 292 242 353 255
rect 205 202 239 242
rect 292 239 326 242
rect 49 168 83 184
rect 205 179 404 202
rect 205 168 370 179
rect 49 17 83 134
rect 370 129 404 145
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
port 3 nsew ground bidirectional
flabel metal1 s 0 766 480 862 0 FreeSans 224 0 0 0 VPWR
port 6 nsew power bidirectional
flabel nwell s 0 303 480 814 0 FreeSans 1344 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell s 0 0 480 303 0 FreeSans 1600 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali s 319 242 353 350 0 FreeSans 54 0 0 0 A
port 1 nsew signal input
flabel locali s 127 239 161 350 0 FreeSans 54 0 0 0 B
port 2 nsew signal input
flabel locali s 223 242 257 276 0 FreeSans 54 0 0 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 480 814
string LEFclass CORE
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI 453 70 480 303 0 0 480 70
string MASKHINTS_HVNTM 0 254 480 303 0 232 172 254 453 70 480 254
string MASKHINTS_NSDM 0 242 480 303 0 220 184 242 0 82 12 220 441 82 480 242 0 38 480 82
string MASKHINTS_PSDM 0 552 12 776 441 552 480 776 0 303 480 552
<< end >>
