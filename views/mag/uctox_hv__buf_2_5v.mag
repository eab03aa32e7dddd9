magic
tech sky130A
magscale 1 2
timestamp 1577836800
<< checkpaint >>
rect -1260 -1308 1932 2122
<< nwell >>
rect 0 303 672 852
<< pwell >>
rect 0 0 672 303
<< mvnmos >>
rect 94 107 194 191
rect 259 107 359 217
rect 415 107 515 217
<< mvpmos >>
rect 94 549 194 751
rect 259 547 359 751
rect 415 547 515 751
<< mvndiff >>
rect 209 191 259 217
rect 37 166 94 191
rect 37 132 49 166
rect 83 132 94 166
rect 37 107 94 132
rect 194 166 259 191
rect 194 132 205 166
rect 239 132 259 166
rect 194 107 259 132
rect 359 179 415 217
rect 359 145 370 179
rect 404 145 415 179
rect 359 107 415 145
rect 515 179 572 217
rect 515 145 526 179
rect 560 145 572 179
rect 515 107 572 145
<< mvpdiff >>
rect 37 735 94 751
rect 37 701 49 735
rect 83 701 94 735
rect 37 667 94 701
rect 37 633 49 667
rect 83 633 94 667
rect 37 599 94 633
rect 37 565 49 599
rect 83 565 94 599
rect 37 549 94 565
rect 194 735 259 751
rect 194 701 205 735
rect 239 701 259 735
rect 194 667 259 701
rect 194 633 205 667
rect 239 633 259 667
rect 194 599 259 633
rect 194 565 205 599
rect 239 565 259 599
rect 194 549 259 565
rect 209 547 259 549
rect 359 734 415 751
rect 359 700 370 734
rect 404 700 415 734
rect 359 666 415 700
rect 359 632 370 666
rect 404 632 415 666
rect 359 598 415 632
rect 359 564 370 598
rect 404 564 415 598
rect 359 547 415 564
rect 515 734 572 751
rect 515 700 526 734
rect 560 700 572 734
rect 515 666 572 700
rect 515 632 526 666
rect 560 632 572 666
rect 515 598 572 632
rect 515 564 526 598
rect 560 564 572 598
rect 515 547 572 564
<< mvndiffc >>
rect 49 132 83 166
rect 205 132 239 166
rect 370 145 404 179
rect 526 145 560 179
<< mvpdiffc >>
rect 49 701 83 735
rect 49 633 83 667
rect 49 565 83 599
rect 205 701 239 735
rect 205 633 239 667
rect 205 565 239 599
rect 370 700 404 734
rect 370 632 404 666
rect 370 564 404 598
rect 526 700 560 734
rect 526 632 560 666
rect 526 564 560 598
<< poly >>
rect 94 751 194 777
rect 259 751 359 777
rect 415 751 515 777
rect 94 289 194 549
rect 94 255 127 289
rect 161 255 194 289
rect 94 191 194 255
rect 259 299 359 547
rect 415 299 515 547
rect 259 289 515 299
rect 259 255 292 289
rect 326 255 515 289
rect 259 245 515 255
rect 259 217 359 245
rect 415 217 515 245
rect 94 81 194 107
rect 259 81 359 107
rect 415 81 515 107
<< polycont >>
rect 127 255 161 289
rect 292 255 326 289
<< locali >>
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 672 831
rect 49 735 83 751
rect 49 667 83 701
rect 49 599 83 633
rect 49 424 83 565
rect 205 735 239 797
rect 205 667 239 701
rect 205 599 239 633
rect 205 549 239 565
rect 370 734 404 750
rect 370 666 404 700
rect 370 598 404 632
rect 49 390 326 424
rect 49 166 83 390
rect 127 289 161 350
rect 127 239 161 255
rect 292 289 326 390
rect 292 239 326 255
rect 370 350 404 564
rect 526 734 560 797
rect 526 666 560 700
rect 526 598 560 632
rect 526 548 560 564
rect 370 242 449 350
rect 49 116 83 132
rect 205 166 239 182
rect 205 17 239 132
rect 370 179 404 242
rect 370 129 404 145
rect 526 179 560 195
rect 526 17 560 145
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 672 17
<< viali >>
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
rect 511 797 545 831
rect 607 797 641 831
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
<< metal1 >>
rect 0 831 672 862
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 672 831
rect 0 766 672 797
rect 0 17 672 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 672 17
rect 0 -48 672 -17
<< labels >>
flabel metal1 s 0 -48 672 48 0 FreeSans 224 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 s 0 766 672 862 0 FreeSans 224 0 0 0 VPWR
port 5 nsew power bidirectional
flabel nwell s 0 303 672 814 0 FreeSans 1344 0 0 0 VPB
port 4 nsew power bidirectional
flabel pwell s 0 0 672 303 0 FreeSans 1600 0 0 0 VNB
port 3 nsew ground bidirectional
flabel locali s 127 239 161 350 0 FreeSans 54 0 0 0 A
port 1 nsew signal input
flabel locali s 415 242 449 350 0 FreeSans 54 0 0 0 X
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 672 814
string LEFclass CORE
string LEFsite uctox_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI 609 70 672 303 0 0 672 70
string MASKHINTS_HVNTM 0 254 672 303 0 228 172 254 609 70 672 254
string MASKHINTS_NSDM 0 242 672 303 0 216 184 242 0 82 12 216 597 82 672 242 0 38 672 82
string MASKHINTS_PSDM 0 524 12 776 0 522 184 524 597 522 672 776 0 303 672 522
<< end >>
