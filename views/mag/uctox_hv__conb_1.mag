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
rect 250 107 350 217
<< mvpmos >>
rect 94 465 194 751
<< mvndiff >>
rect 193 179 250 217
rect 193 145 205 179
rect 239 145 250 179
rect 193 107 250 145
rect 350 179 407 217
rect 350 145 361 179
rect 395 145 407 179
rect 350 107 407 145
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
rect 205 145 239 179
rect 361 145 395 179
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
rect 94 245 194 255
rect 250 289 350 299
rect 250 255 283 289
rect 317 255 350 289
rect 250 217 350 255
rect 250 81 350 107
<< polycont >>
rect 127 255 161 289
rect 283 255 317 289
<< locali >>
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 480 831
rect 49 727 83 797
rect 49 659 83 693
rect 49 591 83 625
rect 49 523 83 557
rect 49 473 83 489
rect 205 727 239 743
rect 205 659 239 693
rect 205 591 239 625
rect 205 523 239 557
rect 205 424 239 489
rect 205 390 257 424
rect 127 289 161 306
rect 127 202 161 255
rect 205 276 239 390
rect 283 289 317 306
rect 205 255 283 276
rect 205 242 317 255
rect 283 239 317 242
rect 127 179 239 202
rect 127 168 205 179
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
port 1 nsew ground bidirectional
flabel metal1 s 0 766 480 862 0 FreeSans 224 0 0 0 VPWR
port 4 nsew power bidirectional
flabel nwell s 0 303 480 814 0 FreeSans 1344 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell s 0 0 480 303 0 FreeSans 1600 0 0 0 VNB
port 2 nsew ground bidirectional
flabel locali s 223 390 257 424 0 FreeSans 54 0 0 0 HI
port 5 nsew signal output
flabel locali s 127 242 161 276 0 FreeSans 54 0 0 0 LO
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 480 814
string LEFclass CORE
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI 0 70 156 303 444 70 480 303 0 0 480 70
string MASKHINTS_HVNTM 0 254 480 303 0 70 156 254 444 70 480 254
string MASKHINTS_NSDM 0 242 480 303 0 82 168 242 432 82 480 242 0 38 480 82
string MASKHINTS_PSDM 0 440 12 776 276 440 480 776 0 303 480 440
<< end >>
